import os
import re
import sys
from pathlib import Path
from time import perf_counter

from lerpot.measure import MeasureError, at
from lerpot.spice import Session, SpiceError
from lerpot.trim import TrimError, transimpedance

CHANNELS = 4
CODES = 32
GAINS = {100e3: (0, 0), 200e3: (0, 1), 500e3: (1, 0), 1e6: (1, 1)}
EDGE = 10e-9          # logic pins
RAMP = 1e-6           # input currents
SOURCE_OHMS = 1e3     # logic pins and VREF
SLOT = 600e-6         # 30 time constants of the 1 M loop
CHECK = 100e-6
SETTLED = 5e-6        # volts that OUT may still move over the last CHECK of a slot

ROOT = Path(__file__).resolve().parents[2]
START = ROOT / "benches" / "start"


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


class Column:
    """The column with its bench sources: supplies, electrodes, input currents, logic pins.

    With single set, channels 1 to 3 are left out (lerpot_column_single), for benches that
    read channel 0 alone. lines then gives that level's select line loads by parameter name
    (gsel3, gsel, gselb3, gselb, selwire), in farads; its own defaults hold otherwise."""

    def __init__(self, log_name, start=True, single=False, lines=None):
        self.line_loads = lines
        if lines is not None and not single:
            raise SpiceError("the select lines' loads can be set on the single channel only")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.vref = self.vdd / 2
        self.channels = range(1) if single else range(CHANNELS)
        pins = ["gain1", "gain0"] + [f"row{channel}" for channel in self.channels]
        pins += [f"trim{channel}_{bit}" for channel in self.channels for bit in range(4, -1, -1)]
        self.levels = dict.fromkeys(pins, 0.0)
        self.amps = [0.0] * len(self.channels)
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
        self.corner = environment("SIGNOFF_CORNER")
        self.session = Session(self._deck(header, netlist, start), folder / log_name)
        self.transients = 0

    def _deck(self, header, netlist, start):
        # signoff writes a row's at values into the header as parameters, and a word such as
        # lines=four stops the deck from loading. The bench takes it from the environment.
        if self.line_loads is not None:
            header = re.sub(r"(?im)^\.param\s+lines\s*=.*$", "", header)
        parts = [f"lerpot column, {Path(environment('SIGNOFF_DIR')).name}", header, netlist]
        level = "lerpot_column_single" if len(self.channels) == 1 else "lerpot_column"
        levels = [f"cir/{level}.spice", "benches/randles.spice"]
        for cell in ("lerpot_channel", "lerpot_foot"):
            if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.I | re.M):
                levels.insert(0, f"cir/{cell}.spice")
        for name in levels:
            parts.append((ROOT / name).read_text())
        parts.append(self._fixture(level))

        # A saved operating point of the corner cuts the first solution from about 30 s of
        # gmin stepping to a few seconds. Corners without one start from zero.
        saved = START / f"{self.corner}.spice"
        if start and saved.exists():
            parts.append(saved.read_text())

        # KLU more than halves the operating point here. It is kept out of the .noise
        # benches, where it breaks the analysis. The 1 Tohm shunt on every node keeps the
        # transient's steps long where the TGs leave nodes on off devices alone. It draws
        # 1.65 pA at VREF, 1e-5 of the smallest trim current.
        parts.append(".option klu rshunt=1e12")
        return "\n".join(parts) + "\n.end\n"

    def _fixture(self, level):
        # The supply is stiff. With 1 ohm in series the time step collapsed on the
        # supply node at some code edges.
        lines = ["* SUPPLIES",
                 f"vdd vdd 0 {self.vdd}",
                 f"vref vref_source 0 {self.vref}",
                 f"rref vref_source vref {SOURCE_OHMS}",
                 "iref vdd iref 10u",
                 "* ELECTRODES",
                 f"vre re 0 {self.vref}"]
        for channel in self.channels:
            lines += [f"xel{channel} in{channel} re randles",
                      f"iin{channel} 0 in{channel} pwl(0 0 1 0)"]
        lines.append("* LOGIC PINS")
        for pin in self.levels:
            lines += [f"v{pin} {pin}_source 0 pwl(0 0 1 0)",
                      f"r{pin} {pin}_source {pin} {SOURCE_OHMS}"]
        ports = ["vdd", "0", "vref", "iref"] + [f"in{channel}" for channel in self.channels]
        ports += ["gain1", "gain0"]
        ports += [f"trim{channel}_{bit}" for channel in self.channels for bit in range(4, -1, -1)]
        ports += [f"row{channel}" for channel in self.channels] + ["out"]
        loads = "".join(f" {name}={farads:.6g}" for name, farads in (self.line_loads or {}).items())
        lines += ["* COLUMN", "xcol " + " ".join(ports) + f" {level}{loads}", "cout out 0 10p"]
        return "\n".join(lines)

    # STEADY SETTINGS
    # These hold from the start of the next transient.
    def level(self, pin, high):
        if pin not in self.levels:
            raise SpiceError(f"the fixture has no pin {pin}")
        self.levels[pin] = self.vdd if high else 0.0

    def gain(self, ohms):
        high1, high0 = GAINS[ohms]
        self.level("gain1", high1)
        self.level("gain0", high0)

    def code(self, channel, code):
        for bit in range(5):
            self.level(f"trim{channel}_{bit}", code >> bit & 1)

    def row(self, selected):
        for channel in self.channels:
            self.level(f"row{channel}", channel == selected)

    def current(self, channel, amps):
        self.amps[channel] = amps

    def temperature(self, celsius):
        self.session.command(f"option temp={celsius:g}")

    def supply(self, volts):
        """VDD, with VREF, RE and every high pin following it."""
        self.session.command(f"alter vdd dc = {volts:.6g}")
        self.session.command(f"alter vref dc = {volts / 2:.6g}")
        self.session.command(f"alter vre dc = {volts / 2:.6g}")
        self.levels = {pin: volts if value else 0.0 for pin, value in self.levels.items()}
        self.vdd = volts
        self.vref = volts / 2

    # WAVEFORMS
    def _pwl(self, source, points):
        text = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        self.session.command(f"alter @{source}[pwl] = [ {text} ]")

    def hold(self, except_pins=()):
        """Every pin and input current at its steady setting."""
        for pin, value in self.levels.items():
            if pin not in except_pins:
                self._pwl(f"v{pin}", [(0, value), (1, value)])
        for channel, amps in enumerate(self.amps):
            self._pwl(f"iin{channel}", [(0, amps), (1, amps)])

    def waveform(self, pin, points):
        """A logic pin's own sequence: (time, high) pairs."""
        self._pwl(f"v{pin}", [(time, self.vdd if high else 0.0) for time, high in points])

    def _plan(self, channel, plan):
        """Trim pins and input current of one channel stepped through (code, amps) slots. A
        slot may name a gain as well, (code, amps, ohms), which then sets the gain pins."""
        pins = {f"trim{channel}_{bit}": [code >> bit & 1 for code, *_ in plan] for bit in range(5)}
        if any(len(slot) > 2 for slot in plan):
            pins["gain1"] = [GAINS[slot[2]][0] for slot in plan]
            pins["gain0"] = [GAINS[slot[2]][1] for slot in plan]
        for pin, highs in pins.items():
            points = [(0, highs[0])]
            for index in range(1, len(plan)):
                if highs[index] != highs[index - 1]:
                    points += [(index * SLOT, highs[index - 1]), (index * SLOT + EDGE, highs[index])]
            self.waveform(pin, points + [(len(plan) * SLOT + 1, highs[-1])])
        amps = [(0, plan[0][1])]
        for index in range(1, len(plan)):
            if plan[index][1] != plan[index - 1][1]:
                start = index * SLOT
                amps += [(start, plan[index - 1][1]), (start + RAMP, plan[index][1])]
        self._pwl(f"iin{channel}", amps + [(len(plan) * SLOT + 1, amps[-1][1])])

    def transient(self, saved, stop, step, largest):
        self.session.command("delete all")
        self.session.command("save " + " ".join(saved))
        began = perf_counter()
        self.session.command(f"tran {step:.6g} {stop:.12g} 0 {largest:.6g}")
        self.transients += 1
        time = self.session.vector("time")
        self.session.command(f"echo transient {self.transients}: {stop * 1e3:.4g} ms "
                             f"{len(time)} points {perf_counter() - began:.1f} s")
        return time, {name: self.session.vector(name) for name in saved}

    # READINGS
    # A new operating point costs 15 to 30 s on the whole column and a few seconds on the
    # single channel, so one transient steps through a whole plan of codes and currents,
    # each held for a slot.
    # Pins and currents change only where the plan says, with edges that the sources
    # announce as breakpoints. Changes made to a stopped and resumed transient collapsed
    # its time step instead.
    def readings(self, channel, plan):
        """Settled OUT and OUT_CH of one channel at the end of every (code, amps) slot."""
        self.hold()
        self._plan(channel, plan)
        outch = f"xcol.xch{channel}.outch"
        time, waves = self.transient(["out", outch], len(plan) * SLOT, 1e-6, SLOT / 15)

        results = []
        try:
            for index in range(len(plan)):
                end = (index + 1) * SLOT
                settled = at(time, waves["out"], end)
                moving = settled - at(time, waves["out"], end - CHECK)
                if abs(moving) > SETTLED:
                    raise SpiceError(f"OUT still moved {moving * 1e6:.1f} uV over the last "
                                     f"{CHECK * 1e6:.0f} us of slot {index} {plan[index]}")
                results.append((settled, at(time, waves[outch], end)))
        except MeasureError as error:
            raise SpiceError(f"the transient cannot be read: {error}") from None
        return results


class Meter:
    """measure(code, current) for the trim procedure: one channel, row and gain as set.

    A reading that is not held yet is made in one transient together with the next ahead
    codes, at +current and -current. The procedure asks for its three candidates in rising
    order, so they come from one transient."""

    def __init__(self, column, channel, ahead=2):
        self.column = column
        self.channel = channel
        self.ahead = ahead
        self.readings = {}

    def read(self, codes, size, zero=()):
        """Readings at these codes, at +size and -size (and zero at the codes in zero), in one
        transient."""
        plan = slots(codes, size, zero)
        try:
            results = self.column.readings(self.channel, plan)
        except SpiceError as error:
            raise TrimError(f"readings at codes {codes[0]} to {codes[-1]}: {error}") from None
        for (code, amps), volts in zip(plan, results):
            self.readings[(code, round(amps * 1e12))] = volts

    def reading(self, code, current):
        key = (code, round(current * 1e12))
        if key not in self.readings:
            self.read(window(code, self.ahead), abs(current) or 0.2e-6, [code] if current == 0 else [])
        return self.readings[key]

    def __call__(self, code, current):
        return self.reading(code, current)[0]

    def outch(self, code, current):
        return self.reading(code, current)[1]


def slots(codes, size, zero=()):
    """(code, amps) slots at +size and -size for every code, and at zero for those in zero.
    The current's order turns at every other code, so that a code changes alone."""
    plan = []
    for index, code in enumerate(codes):
        levels = (size, 0.0, -size) if code in zero else (size, -size)
        plan += [(code, amps) for amps in (levels if index % 2 == 0 else levels[::-1])]
    return plan


def window(code, count):
    return range(code, min(code + count, CODES - 1) + 1)


def resample(time, values, step):
    """(instant, value) pairs every step from the start to the end of a run, interpolated."""
    if len(time) < 2 or len(time) != len(values):
        raise MeasureError(f"{len(time)} times against {len(values)} values")
    points, index = [], 1
    for number in range(int((time[-1] - time[0]) / step * (1 + 1e-9)) + 1):
        instant = time[0] + number * step
        while index < len(time) - 1 and time[index] < instant:
            index += 1
        t0, t1 = time[index - 1], time[index]
        share = min(max((instant - t0) / (t1 - t0), 0.0), 1.0)
        points.append((instant, values[index - 1] + (values[index] - values[index - 1]) * share))
    return points


def transimpedance_error(meter, code, amps, ohms, at_outch=False):
    """Share of nominal, from two readings at +-amps."""
    read = meter.outch if at_outch else meter
    return transimpedance(read, code, (amps, -amps)) / ohms - 1


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(main, bench):
    """A command bench's entry: a failed simulation or reading exits non-zero with its cause."""
    try:
        main()
    except (SpiceError, TrimError, MeasureError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
