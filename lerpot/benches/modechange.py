from lerpot.benches.column import EDGE, GAINS, Column, figure, run
from lerpot.measure import MeasureError, excursion, settling_time
from lerpot.spice import SpiceError
from lerpot.trim import NOMINAL_CODE, unit_ratio

CHANNEL = 0
AMPS = 0.5e-6
CHANGE = 5e-6         # settled stretch before each change
BAND = 1e-3           # OUT within 1 mV of its final value
TAIL = 50e-6
STILL = 20e-6         # volts that OUT may still move over the last TAIL of a run
TRIM_GAP = 2e-6
LARGEST = 0.25e-6

# CHANGES
# Each runs from a settled (gain, code) to another, and its run is long enough to leave OUT
# well inside STILL at the end.
CHANGES = [
    ("gain_down", (1e6, NOMINAL_CODE), (100e3, NOMINAL_CODE), 100e-6),
    ("gain_up", (100e3, NOMINAL_CODE), (1e6, NOMINAL_CODE), 300e-6),
    ("trim", (1e6, NOMINAL_CODE), (1e6, NOMINAL_CODE - 1), 200e-6),
]


def trim_steps(old, new):
    """A trim change one bit at a time from TRIM4 down, TRIM_GAP apart. Bits that switch
    together add their kicks on IN."""
    steps = []
    for bit in range(4, -1, -1):
        if (old ^ new) >> bit & 1:
            steps.append((len(steps) * TRIM_GAP, {f"trim{CHANNEL}_{bit}": bool(new >> bit & 1)}))
    return steps


def sequence(before, after):
    """Pin steps from one setting to another as (delay, pins). Both gain pins switch together."""
    (ohms, code), (new_ohms, new_code) = before, after
    steps = []
    if new_ohms != ohms:
        high1, high0 = GAINS[new_ohms]
        steps.append((0, {"gain1": bool(high1), "gain0": bool(high0)}))
    offset = TRIM_GAP if steps else 0
    return steps + [(offset + delay, pins) for delay, pins in trim_steps(code, new_code)]


def response(column, before, after, length):
    """IN and OUT of the channel through one change, made CHANGE after a settled start."""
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
    time, waves = column.transient([electrode, "out"], stop, 10e-9, LARGEST)
    return time, waves[electrode], waves["out"]


def main():
    column = Column("modechange.ngspice.log", single=True)
    column.row(CHANNEL)
    column.current(CHANNEL, AMPS)

    for name, before, after, length in CHANGES:
        time, electrode, out = response(column, before, after, length)
        stop = CHANGE + length
        try:
            early = excursion(time, out, 0, CHANGE)
            late = excursion(time, out, stop - TAIL, stop)
            peak = excursion(time, electrode, CHANGE)
            settle = settling_time(time, out, CHANGE, BAND)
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


if __name__ == "__main__":
    run(main, "modechange")
