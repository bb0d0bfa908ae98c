import math
import os

from lerpot.benches.column import EDGE, GAINS, Column, figure, run
from lerpot.measure import MeasureError, at, excursion, settling_time
from lerpot.spice import SpiceError
from lerpot.trim import NOMINAL_CODE, unit_ratio

CHANNEL = 0
AMPS = 0.5e-6
CHANGE = 5e-6         # settled stretch before each change
BAND = 1e-3           # OUT within 1 mV of its final value
TAIL = 50e-6
STILL = 20e-6         # volts that OUT may still move over the last TAIL of a run
TRIM_GAP = 2e-6
GAIN_GAP = 16e-6      # gain bits to the first trim bit, as the controller applies them
LARGEST = 0.25e-6
LEVEL = 0.05          # share of VDD within which a line must end at its rail

# CHANGES
# Each runs from a settled (gain, code) to another, and its run is long enough to leave OUT
# well inside STILL at the end.
CHANGES = [
    ("gain_down", (1e6, NOMINAL_CODE), (100e3, NOMINAL_CODE), 100e-6),
    ("gain_up", (100e3, NOMINAL_CODE), (1e6, NOMINAL_CODE), 300e-6),
    ("trim", (1e6, NOMINAL_CODE), (1e6, NOMINAL_CODE - 1), 200e-6),
    ("combined", (1e6, NOMINAL_CODE), (100e3, NOMINAL_CODE - 1), 100e-6),
]

# SELECT LINE LOADS
# Gate loads of one idle extracted channel, tap off and tap on (see lerpot_column_single).
# Four drawn rows are the light end, with every tap off and no wire beyond the rows' own.
# 32 rows are the heavy end, with every line loaded as a tap that is on and the 3.2 mm line.
GATES_OFF = {"gsel": 21e-15, "gselb": 35e-15}
GATES_ON = {"gsel": 36e-15, "gselb": 66e-15}
WIRE_32 = 0.54e-12


def idle_loads(channels, gates, wire):
    loads = {name + suffix: channels * farads for name, farads in gates.items() for suffix in ("3", "")}
    return loads | {"selwire": wire}


LOADS = {
    "four": idle_loads(3, GATES_OFF, 0.0),
    "full": idle_loads(31, GATES_ON, WIRE_32),
}
SELECTS = [f"gsel{tap}" for tap in range(4)] + [f"gselb{tap}" for tap in range(4)]


def line_loads():
    name = os.environ.get("SIGNOFF_LINES")
    if name is None:
        raise SystemExit("SIGNOFF_LINES is not set: run this bench through signoff, whose rows "
                         "give lines = four or full")
    if name not in LOADS:
        raise SystemExit(f"SIGNOFF_LINES is {name!r}, not one of {', '.join(LOADS)}")
    return LOADS[name]


def trim_steps(old, new):
    """A trim change one bit at a time from TRIM4 down, TRIM_GAP apart. Bits that switch
    together add their kicks on IN."""
    steps = []
    for bit in range(4, -1, -1):
        if (old ^ new) >> bit & 1:
            steps.append((len(steps) * TRIM_GAP, {f"trim{CHANNEL}_{bit}": bool(new >> bit & 1)}))
    return steps


def sequence(before, after):
    """Pin steps from one setting to another as (delay, pins). Both gain pins switch together,
    and trim bits follow GAIN_GAP later."""
    (ohms, code), (new_ohms, new_code) = before, after
    steps = []
    if new_ohms != ohms:
        high1, high0 = GAINS[new_ohms]
        steps.append((0, {"gain1": bool(high1), "gain0": bool(high0)}))
    offset = GAIN_GAP if steps else 0
    return steps + [(offset + delay, pins) for delay, pins in trim_steps(code, new_code)]


def selected(ohms):
    """Levels of the select lines at a gain, as booleans by line name."""
    high1, high0 = GAINS[ohms]
    tap = 2 * high1 + high0
    return {line: (int(line[-1]) == tap) != line.startswith("gselb") for line in SELECTS}


# LINE READINGS
def _check_line(name, time, values):
    if len(values) == 0 or len(values) != len(time):
        raise MeasureError(f"{name} holds {len(values)} values against {len(time)} times")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"{name} holds a value that is not a finite number")


def beyond_rails(time, lines, low, high):
    """Largest excursion of any line above high or below low over the run, negative where
    every line stays inside."""
    if not lines:
        raise MeasureError("no select line was read")
    worst = -math.inf
    for name, values in lines.items():
        _check_line(name, time, values)
        worst = max(worst, max(values) - high, low - min(values))
    return worst


def edge_time(time, values, begin, low, high):
    """10 to 90% time of a line's swing between low and high after begin, either way."""
    _check_line("the line", time, values)
    start = at(time, values, begin)
    rising = start < (low + high) / 2
    first, last = (low, high) if rising else (high, low)
    if abs(values[-1] - last) > 0.1 * abs(high - low):
        raise MeasureError(f"the line ends at {values[-1]:.3f} V, not near {last:.3f} V")
    crossings = []
    for share in (0.1, 0.9):
        level = first + share * (last - first)
        for index in range(1, len(time)):
            if time[index] <= begin:
                continue
            v0, v1 = values[index - 1], values[index]
            if (v1 - level) * (1 if rising else -1) >= 0:
                t0, t1 = time[index - 1], time[index]
                crossings.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0) if v1 != v0 else t1)
                break
        else:
            raise MeasureError(f"the line never crosses {level:.3f} V after {begin:g} s")
    return crossings[1] - crossings[0]


def response(column, before, after, length):
    """IN, OUT and the select lines through one change, made CHANGE after a settled start."""
    ohms, code = before
    column.gain(ohms)
    column.code(CHANNEL, code)
    column.hold()

    stop = CHANGE + length
    waveforms = {}
    for delay, pins in sequence(before, after):
        for pin, high in pins.items():
            points = waveforms.setdefault(pin, [(0, column.levels[pin] > 0)])
            instant = CHANGE + delay
            points += [(instant, points[-1][1]), (instant + EDGE, high)]
    for pin, points in waveforms.items():
        column.waveform(pin, points + [(stop + 1, points[-1][1])])

    electrode = f"in{CHANNEL}"
    lines = [f"xcol.{line}" for line in SELECTS]
    time, waves = column.transient([electrode, "out"] + lines, stop, 10e-9, LARGEST)
    return time, waves[electrode], waves["out"], {line: waves[f"xcol.{line}"] for line in SELECTS}


def main():
    column = Column("modechange.ngspice.log", single=True, lines=line_loads())
    column.row(CHANNEL)
    column.current(CHANNEL, AMPS)

    beyond, edges = -math.inf, []
    for name, before, after, length in CHANGES:
        time, electrode, out, lines = response(column, before, after, length)
        stop = CHANGE + length
        try:
            early = excursion(time, out, 0, CHANGE)
            late = excursion(time, out, stop - TAIL, stop)
            peak = excursion(time, electrode, CHANGE)
            settle = settling_time(time, out, CHANGE, BAND)
            beyond = max(beyond, beyond_rails(time, lines, 0.0, column.vdd))
            levels = selected(after[0])
            for line, high in levels.items():
                if abs(lines[line][-1] - (column.vdd if high else 0.0)) > LEVEL * column.vdd:
                    raise SpiceError(f"{name}: {line} ends at {lines[line][-1]:.3f} V")
                if high != selected(before[0])[line]:
                    edges.append(edge_time(time, lines[line], CHANGE, 0.0, column.vdd))
        except MeasureError as error:
            raise SpiceError(f"{name}: the transient cannot be read: {error}") from None

        # CHECKS
        # A pin that never switched would read as no excursion and no settling, so OUT must
        # also have moved by about the nominal step.
        if abs(early) > STILL:
            raise SpiceError(f"{name}: OUT moved {early * 1e6:.1f} uV before the change")
        if abs(late) > STILL:
            raise SpiceError(f"{name}: OUT still moved {late * 1e6:.1f} uV over the last "
                             f"{TAIL * 1e6:.0f} us")
        nominal = -AMPS * (after[0] * unit_ratio(after[1]) - before[0] * unit_ratio(before[1]))
        step = out[-1] - out[0]
        if not 0.5 < step / nominal < 1.5:
            raise SpiceError(f"{name}: OUT moved {step * 1e3:.2f} mV against a nominal "
                             f"{nominal * 1e3:.2f} mV")

        figure(f"{name}_in_mv", 1e3 * abs(peak))
        figure(f"{name}_settle_us", 1e6 * settle)

    if not edges:
        raise SpiceError("no select line switched")
    figure("lines_beyond_v", beyond)
    figure("lines_edge_min_us", 1e6 * min(edges))
    figure("lines_edge_max_us", 1e6 * max(edges))


if __name__ == "__main__":
    run(main, "modechange")
