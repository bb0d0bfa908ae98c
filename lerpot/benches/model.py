import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from lerpot.benches.column import GAINS, ROOT, environment, figure, run
from lerpot.measure import MeasureError
from lerpot.model import SWITCHES, Channel, ModelError, load
from lerpot.spice import Session, SpiceError, joined
from lerpot.trim import CODES

CHECKS = {100e3: 2e-6, 1e6: 0.2e-6}     # input current each way, as the trim bench uses
BANDWIDTHS = (100e3, 1e6)
LOOP_GAIN = 100e3             # the op-amp's load in its loop run
LOOP_CODE = 16
SOURCE_OHMS = 1e3             # logic pins, VREF and IREF
IREF = 10e-6
TEST_VOLTS = 20e-3            # each way across a unit or a TG
CF_HZ = 1e3
LOOP_HZ = (0.01, 1e9)
FIT_HZ = (1e3, 1e6)           # a decade round the closed-loop corners, 9 kHz to 75 kHz
NOISE_HZ = (1.0, 1e6)
ELEMENTARY_CHARGE = 1.602176634e-19
TRIM_PINS = [f"trim{bit}" for bit in range(4, -1, -1)]
TRIMB_PINS = [f"trimb{bit}" for bit in range(4, -1, -1)]
UNIT_PORTS = ["A", "B"] + [pin.upper() for pin in TRIM_PINS + TRIMB_PINS] + ["VDD", "VSS"]
TRANSISTOR = re.compile(r"mos", re.I)
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15,
            "a": -18}      # powers of ten
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?(meg|[tgkmunpfa])?[a-z]*", re.I)


# NETLIST TEXT
def spice_number(text):
    """A SPICE value such as 3.2k, 0.75n or 10meg."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    mantissa, exponent, suffix = match.groups()
    power = int(exponent or 0) + (SUFFIXES[suffix.lower()] if suffix else 0)
    return float(f"{mantissa}e{power}")


def subckt(text, name):
    """Ports and element lines of one .subckt, continuation lines joined."""
    ports, body = None, []
    for line in joined(line.strip() for line in text.splitlines()):
        if not line:
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = words[2:]
        elif ports is not None and keyword.startswith(".ends"):
            return ports, body
        elif ports is not None and not keyword.startswith(("*", ".")):
            body.append(line)
    raise MeasureError(f"no complete .subckt {name}")


def subckt_parameters(text, name):
    """Default parameters on a .subckt line, as numbers."""
    ports, _ = subckt(text, name)
    values = {}
    for word in ports:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = spice_number(value)
    return values


def instance(line):
    """Name, nodes and cell of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3 or not words[0].lower().startswith("x"):
        raise MeasureError(f"not a subcircuit instance: {line}")
    return words[0], words[1:-1], words[-1]


def base_elements(lines):
    """The rppd bodies of a unit's base and the two ends of their chain.

    A trim element has a TG at both of its terminals. Every rppd with a terminal that no
    transistor touches is part of the base."""
    touched, resistors = set(), []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        name, nodes, cell = instance(line)
        if TRANSISTOR.search(cell):
            touched.update(node.lower() for node in nodes)
        elif cell.lower() == "rppd":
            if len(nodes) != 3:
                raise MeasureError(f"rppd {name} has {len(nodes)} nodes, not 3")
            resistors.append((line, nodes))

    base = [(line, nodes) for line, nodes in resistors
            if nodes[0].lower() not in touched or nodes[1].lower() not in touched]
    switched = len(resistors) - len(base)
    if switched != SWITCHES:
        raise MeasureError(f"the unit has {switched} switched rppd elements, not {SWITCHES}, so "
                           f"ohms at code 0 is no longer the base and {SWITCHES} switches")
    if not base:
        raise MeasureError("the unit has no rppd base")

    degree, spelling = {}, {}
    for _, nodes in base:
        for node in nodes[:2]:
            degree[node.lower()] = degree.get(node.lower(), 0) + 1
            spelling.setdefault(node.lower(), node)
    ends = [spelling[node] for node, count in degree.items() if count == 1]
    chain = len(ends) == 2 and max(degree.values()) <= 2 and len(degree) == len(base) + 1
    if not chain:
        raise MeasureError("the unit's base is not one chain of rppd bodies")
    return [line for line, _ in base], ends, sorted({nodes[2] for _, nodes in base})


# READINGS
def two_point_ohms(volts, amps):
    """Resistance from two drive levels and the currents that they push into the part."""
    (v_low, v_high), (i_low, i_high) = volts, amps
    values = (v_low, v_high, i_low, i_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"no usable two-point reading: {values}")
    if i_high == i_low:
        raise MeasureError("the two currents are equal")
    ohms = (v_high - v_low) / (i_high - i_low)
    if not ohms > 0:
        raise MeasureError(f"{ohms:.4g} ohm is no resistance")
    return ohms


def two_pole_fit(freq, gain, a0, band=FIT_HZ):
    """GBW and second pole of a0 / ((1 + s/p1)(1 + s/p2)) fitted to an open loop over a band.

    a0 / A - 1 = s (1/p1 + 1/p2) + s^2 / (p1 p2) is linear in its two coefficients, which a
    least-squares fit weighted to the relative error of A finds."""
    if len(freq) != len(gain):
        raise MeasureError("the gain and its frequencies do not match")
    low, high = band
    points = [(value, complex(point)) for value, point in zip(freq, gain) if low <= value <= high]
    if len(points) < 3:
        raise MeasureError(f"fewer than 3 points of the open loop from {low:g} to {high:g} Hz")
    s = np.array([2j * math.pi * value for value, _ in points])
    gain = np.array([point for _, point in points])
    if not np.all(np.isfinite(gain) & (gain != 0)):
        raise MeasureError("the open loop is not a finite, nonzero gain over the fitted band")

    ratio = a0 / gain
    weight = 1 / np.abs(ratio)
    terms = np.column_stack([s * weight, s ** 2 * weight])
    target = (ratio - 1) * weight
    (first, second), *_ = np.linalg.lstsq(np.vstack([terms.real, terms.imag]),
                                          np.concatenate([target.real, target.imag]), rcond=None)
    discriminant = first * first - 4 * second
    if not (first > 0 and second > 0 and discriminant > 0):
        raise MeasureError(f"the open loop from {low:g} to {high:g} Hz has no two real poles")
    root = math.sqrt(discriminant)
    pole1, pole2 = 2 / (first + root), (first + root) / (2 * second)
    return a0 * pole1 / (2 * math.pi), pole2 / (2 * math.pi)


# BENCH
class Bench:
    """Block decks and the channel deck, loaded into one ngspice session in turn."""

    def __init__(self):
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.corner = environment("SIGNOFF_CORNER")
        self.vref = self.vdd / 2
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = Path(environment("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
        self.session = None

    def load(self, name, parts):
        """A block's deck becomes the session's circuit. Each deck is kept for review."""
        text = "\n".join([f"lerpot model, {name} at {self.corner}", self.header, self.netlist]
                         + parts + [".end", ""])
        path = self.folder / f"model_{name}.spice"
        path.write_text(text)
        if self.session is None:
            self.session = Session(text, self.folder / "model.ngspice.log")
        else:
            self.session.command(f"source {path}")

    def level(self, pin, high):
        self.session.command(f"alter v{pin} dc = {self.vdd if high else 0.0}")

    def code(self, code):
        for bit in range(5):
            self.level(f"trim{bit}", code >> bit & 1)

    def gain(self, ohms):
        high1, high0 = GAINS[ohms]
        self.level("gain1", high1)
        self.level("gain0", high0)

    def resistance(self, source, node):
        """Ohms seen by a source that swings its node VREF +-TEST_VOLTS against a node at VREF."""
        low, high = self.vref - TEST_VOLTS, self.vref + TEST_VOLTS
        self.session.command(f"dc {source} {low:.6f} {high:.6f} {high - low:.6f}")
        volts = self.session.vector(node)
        amps = [-value for value in self.session.vector(f"{source}#branch")]
        if len(volts) != 2 or len(amps) != 2:
            raise SpiceError(f"the sweep of {source} gave {len(volts)} points, not 2")
        return two_point_ohms(volts, amps)

    # FIXTURES
    def supply(self):
        return ["* SUPPLY AND BIAS",
                f"vdd vdd 0 {self.vdd}",
                f"iref 0 iref_source {IREF}",
                f"riref iref_source iref {SOURCE_OHMS}",
                "xbias iref vbn vbp vbnc vbpc vdd 0 lerpot_bias"]

    def pins(self, names, high=()):
        lines = []
        for pin in names:
            level = self.vdd if pin in high else 0.0
            lines += [f"v{pin} {pin}_source 0 {level}",
                      f"r{pin} {pin}_source {pin} {SOURCE_OHMS}"]
        return lines

    def decoder(self):
        return ["xdec gain1 gain0 gsel3 gsel2 gsel1 gsel0 gselb3 gselb2 gselb1 gselb0 vdd 0 "
                "lerpot_gaindec"]

    def base_cell(self):
        """The unit's base bodies alone, copied from the leaf, with their bodies tied as there."""
        ports, lines = subckt(self.netlist, "lerpot_unit")
        ports = [port for port in ports if "=" not in port]
        if [port.upper() for port in ports] != UNIT_PORTS:
            raise MeasureError(f"lerpot_unit has the ports {' '.join(ports)}")
        bases, ends, bodies = base_elements(lines)
        fixture = dict(zip((port.lower() for port in ports), ["a", "b"] + TRIM_PINS + TRIMB_PINS
                           + ["vdd", "0"]))
        for body in bodies:
            if body.lower() not in fixture:
                raise MeasureError(f"the base's body is tied to the inner net {body}")
        cell = [f".subckt lerpot_unit_base {' '.join(ends + bodies)}"] + bases + [".ends"]
        return cell, [fixture[body.lower()] for body in bodies], len(bases)

    def blocks(self):
        """Unit, base, taps and Cf, each held at VREF by its own sources. Both ends of the unit
        swing together in the AC run, so its current is its capacitance alone."""
        base, bodies, count = self.base_cell()
        unit = "xunit a b " + " ".join(TRIM_PINS + TRIMB_PINS) + " vdd 0 lerpot_unit"
        parts = [f"vdd vdd 0 {self.vdd}",
                 "* TRIM PINS AND DRIVERS", *self.pins(TRIM_PINS),
                 "xdrv " + " ".join(TRIM_PINS + TRIMB_PINS) + " vdd 0 lerpot_trimdrv",
                 "* UNIT", f"va a 0 dc {self.vref} ac 1", f"vb b 0 dc {self.vref} ac 1", unit,
                 f"* BASE BODIES, {count} IN SERIES", *base,
                 f"vc c 0 {self.vref}", f"vd d 0 {self.vref}",
                 "xbase c d " + " ".join(bodies) + " lerpot_unit_base",
                 "* TAPS AT 100 K", *self.pins(["gain1", "gain0"]), *self.decoder(),
                 f"vo o 0 {self.vref}", f"vtap tap1 0 {self.vref}",
                 f"vsense outch 0 {self.vref}", f"vrest rest 0 {self.vref}",
                 "xtaps o tap1 rest rest rest outch gsel3 gsel2 gsel1 gsel0 gselb3 gselb2 gselb1 "
                 "gselb0 vdd 0 lerpot_taps",
                 "* FEEDBACK CAPACITOR", f"vcin cin 0 dc {self.vref} ac 1",
                 f"vco co 0 dc {self.vref}", "xcf cin co lerpot_cf"]
        self.load("blocks", parts)

    def follower(self):
        # The input's source resistor is made silent, so the input-referred noise is the
        # op-amp's own.
        parts = self.supply() + [
            "* FOLLOWER",
            f"vfol follower_source 0 dc {self.vref} ac 1",
            f"rfol follower_source follower_in {SOURCE_OHMS} noisy=0",
            "xamp follower_in follower_out follower_out vbp vbn vdd 0 lerpot_opamp"]
        self.load("follower", parts)

    def buffer(self):
        """The column buffer as a follower: one mux half with its row on, and the shared half."""
        parts = self.supply() + [
            "* FOLLOWER",
            f"vbuf buffer_source 0 dc {self.vref} ac 1",
            f"rbuf buffer_source buffer_in {SOURCE_OHMS} noisy=0",
            *self.pins(["row"], high=("row",)),
            "xhalf buffer_in row sn dn sp dp vbn vbp vdd 0 lerpot_muxhalf",
            "xbuf sn dn sp dp out vbn vbp vbnc vbpc vdd 0 lerpot_colbuf",
            "cout out 0 10p"]
        self.load("buffer", parts)

    def opamp(self):
        """The op-amp loaded as in the channel at 100 k, code 16.

        Cf and the string run from O to IN, which the closed loop holds at VREF, so here a
        source holds it. A 1 Gohm and 1 F servo make the op-amp a follower at DC and leave its
        loop open from 1 mHz up, and the test signal reaches INN through the 1 F."""
        string = ["in", "tap1", "tap2", "s3", "s4", "tap5", "s6", "s7", "s8", "s9", "tap10"]
        units = [f"xu{index + 1} {string[index]} {string[index + 1]} "
                 + " ".join(TRIM_PINS + TRIMB_PINS) + " vdd 0 lerpot_unit"
                 for index in range(len(string) - 1)]
        parts = self.supply() + [
            f"vref vref_source 0 {self.vref}",
            f"rref vref_source vref {SOURCE_OHMS}",
            "* LOGIC PINS", *self.pins(["gain1", "gain0"] + TRIM_PINS), *self.decoder(),
            "xdrv " + " ".join(TRIM_PINS + TRIMB_PINS) + " vdd 0 lerpot_trimdrv",
            "* OP-AMP AND SERVO",
            "xamp vref inn o vbp vbn vdd 0 lerpot_opamp",
            "rservo o inn 1g",
            "cservo inn test 1",
            "vtest test 0 dc 0 ac 1",
            "* CHANNEL LOAD",
            f"vin in 0 {self.vref}",
            "xcf in o lerpot_cf",
            *units,
            "xtaps o tap1 tap2 tap5 tap10 outch gsel3 gsel2 gsel1 gsel0 gselb3 gselb2 gselb1 "
            "gselb0 vdd 0 lerpot_taps"]
        self.load("opamp", parts)

    def channel(self, levels):
        """The channel with its electrode, bias, decoder and column buffer."""
        parts = levels + [(ROOT / "benches" / "randles.spice").read_text()] + self.supply() + [
            "* REFERENCE AND ELECTRODE",
            f"vref vref_source 0 {self.vref}",
            f"rref vref_source vref {SOURCE_OHMS}",
            f"vre re 0 {self.vref}",
            "xel in re randles",
            "iin 0 in dc 0 ac 1",
            "* LOGIC PINS", *self.pins(["gain1", "gain0", "row", "trim4"], high=("row",)),
            "vtrimlow trimlow_source 0 0",
            *(f"r{pin} trimlow_source {pin} {SOURCE_OHMS}" for pin in TRIM_PINS[1:]),
            *self.decoder(),
            "* CHANNEL AND COLUMN BUFFER",
            "xch in vref row gsel3 gsel2 gsel1 gsel0 gselb3 gselb2 gselb1 gselb0",
            "+ " + " ".join(TRIM_PINS) + " sn dn sp dp vbn vbp vdd 0 lerpot_channel",
            "xbuf sn dn sp dp out vbn vbp vbnc vbpc vdd 0 lerpot_colbuf",
            "cout out 0 10p",
            # KLU more than halves the operating points. The .noise run turns it off.
            ".option klu"]
        self.load("channel", parts)

    # BLOCK RUNS
    def unit_runs(self):
        self.blocks()
        ohms = []
        for code in range(CODES):
            self.code(code)
            ohms.append(self.resistance("va", "a"))
        poly = self.resistance("vc", "c")
        if not poly < ohms[0]:
            raise MeasureError(f"the base alone ({poly:.6g} ohm) is no less than the unit at "
                               f"code 0 ({ohms[0]:.6g} ohm)")
        self.gain(100e3)
        taps = {"force_ohms": self.resistance("vo", "o"),
                "sense_ohms": self.resistance("vsense", "outch")}

        self.code(LOOP_CODE)
        self.session.command(f"ac lin 1 {CF_HZ:g} {CF_HZ:g}")
        self.session.command(f"let cf_farads = imag(i(vco)) / (2 * pi * {CF_HZ:g})")
        self.session.command(f"let unit_farads = -imag(i(va) + i(vb)) / (2 * pi * {CF_HZ:g})")
        cf = self.session.value("cf_farads")
        farads = self.session.value("unit_farads")
        for name, value in (("Cf", cf), ("the unit's capacitance", farads)):
            if not value > 0:
                raise MeasureError(f"{name} reads {value:.4g} F")
        unit = {"ohms": ohms, "poly_ohms": poly, "switch_ohms": (ohms[0] - poly) / SWITCHES,
                "farads": farads}
        return unit, taps, cf

    def input_noise(self, output, source):
        """A follower's input-referred noise spectrum."""
        start, stop = NOISE_HZ
        self.session.command(f"noise v({output}) {source} dec 10 {start:g} {stop:g}")
        # The spectra sit in the plot before the integrated noise, whose name counts on
        # across the session's circuits.
        self.session.command("setplot previous")
        freq = self.session.vector("frequency")
        en = self.session.vector("inoise_spectrum")
        if len(freq) != len(en) or not all(value > 0 for value in en):
            raise MeasureError(f"the input noise at {output} is not a positive spectrum")
        if any(high <= low for low, high in zip(freq, freq[1:])):
            raise MeasureError("the noise frequencies do not rise")
        return freq, en

    def noise_runs(self):
        self.follower()
        self.session.command("op")
        gate_amps = abs(self.session.value("vfol#branch"))
        freq, en = self.input_noise("follower_out", "vfol")

        # The input pair's gates draw only leakage. Its shot noise stands for the current noise.
        shot = math.sqrt(2 * ELEMENTARY_CHARGE * gate_amps)
        return freq, en, [shot] * len(freq)

    def buffer_runs(self):
        self.buffer()
        freq, en = self.input_noise("out", "vbuf")
        return {"noise_freq_hz": freq, "en_v": en}

    def loop_runs(self):
        """Open-loop gain of the op-amp with its channel load, and its systematic offset."""
        self.opamp()
        self.gain(LOOP_GAIN)
        self.code(LOOP_CODE)

        self.session.command("op")
        offset = self.session.value("inn") - self.session.value("vref")

        start, stop = LOOP_HZ
        self.session.command(f"ac dec 20 {start:g} {stop:g}")
        self.session.command("let open_loop = v(o) / (v(vref) - v(inn))")
        self.session.command("let open_real = real(open_loop)")
        self.session.command("let open_imag = imag(open_loop)")
        self.session.command("let hz = real(frequency)")
        freq = self.session.vector("hz")
        gain = [complex(real, imag) for real, imag in zip(self.session.vector("open_real"),
                                                           self.session.vector("open_imag"))]
        if len(gain) != len(freq) or len(gain) < 2:
            raise MeasureError("the open loop and its frequencies do not match")
        if abs(math.degrees(np.angle(gain[0]))) > 1 or abs(abs(gain[1]) / abs(gain[0]) - 1) > 1e-3:
            raise MeasureError(f"the open loop is not flat and in phase at {freq[0]:g} Hz")
        a0 = abs(gain[0])
        gbw, p2 = two_pole_fit(freq, gain, a0)
        return {"a0": a0, "gbw_hz": gbw, "p2_hz": p2, "offset_v": offset}

    def block_runs(self):
        unit, taps, cf = self.unit_runs()
        freq, en, current = self.noise_runs()
        buffer = self.buffer_runs()
        opamp = self.loop_runs()
        opamp.update({"noise_freq_hz": freq, "en_v": en, "in_a": current})
        randles = subckt_parameters((ROOT / "benches" / "randles.spice").read_text(), "randles")
        try:
            electrode = {key: randles[key] for key in ("rs", "cdl", "rct")}
        except KeyError as error:
            raise MeasureError(f"the Randles electrode has no parameter {error}") from None
        return {"corner": self.corner, "vdd": self.vdd, "temp": self.temp, "unit": unit,
                "taps": taps, "opamp": opamp, "buffer": buffer, "cf_farads": cf,
                "electrode": electrode}

    # TRANSISTOR RUN
    def channel_runs(self):
        """OUT_CH of the drawn channel at +-current for each checked gain and code.

        Each sweep steps the current (-, 0, +) inside and trim bits 3 to 0 together outside, so
        one operating point from zero serves the readings at codes 0 and 15, or 16 and 31."""
        levels = []
        if not re.search(r"^\.subckt\s+lerpot_channel\s", self.netlist, re.I | re.M):
            levels.append((ROOT / "cir" / "lerpot_channel.spice").read_text())
        self.channel(levels)
        self.session.command("save v(xch.outch)")
        readings = {}
        for gain, amps in CHECKS.items():
            self.gain(gain)
            for high in (0, 1):
                self.level("trim4", high)
                self.session.command(f"dc iin {-amps:g} {amps:g} {amps:g} "
                                     f"vtrimlow 0 {self.vdd:g} {self.vdd:g}")
                outch = self.session.vector("xch.outch")
                if len(outch) != 6:
                    raise SpiceError(f"the sweep gave {len(outch)} points, not 6")
                for low in (0, 1):
                    readings[(gain, 16 * high + 15 * low)] = outch[3 * low:3 * low + 3]
        return readings

    def channel_response(self):
        """Bandwidth at 100 k and 1 M and input-referred noise at 1 M, at code 16 and read at
        OUT, with the loop and noise benches' sweeps and measures."""
        # A 1 Tohm shunt on every node spares each operating point seconds of gmin stepping
        # on the trim nodes that off switches leave alone. It comes after every DC reading.
        self.session.command("option rshunt=1e12")
        self.level("trim4", 1)
        self.session.command("alter vtrimlow dc = 0")
        self.session.command("save v(out)")
        bandwidth = {}
        for gain in BANDWIDTHS:
            self.gain(gain)
            name = f"{gain / 1e3:g}k"
            # A command's meas takes at=10 without spaces. A failed one leaves no vector.
            self.session.command("ac dec 40 10 1meg")
            self.session.command("let z_db = db(v(out))")
            self.session.command(f"meas ac z10_{name} find z_db at=10")
            self.session.command(f"let z_limit = z10_{name} - 3")
            self.session.command(f"meas ac f3db_{name} when z_db=z_limit fall=1")
            bandwidth[gain] = self.session.value(f"f3db_{name}")

        # KLU breaks .noise, so the noise run goes back to the default solver
        self.gain(1e6)
        self.session.command("delete all")
        self.session.command("option sparse")
        # The grid's last point lies at 4.79 kHz, so the band is finished to 5 kHz at that
        # point's density, as the noise bench does.
        self.session.command("noise v(out) iin dec 50 10 5k")
        total = self.session.value("inoise_total")
        self.session.command("setplot previous")
        freq = self.session.vector("frequency")
        density = self.session.vector("inoise_spectrum")
        if len(freq) != len(density) or not total > 0 or not 4e3 < freq[-1] <= 5e3:
            raise MeasureError(f"the channel's noise reads {total:.4g} A up to {freq[-1]:.4g} Hz")
        noise = math.sqrt(total ** 2 + density[-1] ** 2 * (5e3 - freq[-1]))
        return bandwidth, noise


def transimpedance(outch, amps):
    """Ohms from OUT_CH at -amps, zero and +amps. OUT_CH falls as current flows into IN."""
    return two_point_ohms((-outch[0], -outch[-1]), (-amps, amps))


def main():
    bench = Bench()
    parameters = bench.block_runs()
    path = bench.folder / "model.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    readings = bench.channel_runs()

    # MODEL AGAINST TRANSISTORS
    model = Channel(load(path))
    measured = {}
    for (gain, code), outch in readings.items():
        measured[(gain, code)] = transimpedance(outch, CHECKS[gain])
        predicted = model.transimpedance(gain, code)
        print(f"{gain / 1e3:g} k, code {code}: model {predicted:.7g} ohm, "
              f"transistors {measured[(gain, code)]:.7g} ohm", file=sys.stderr)
        figure("error_pct", 100 * (predicted / measured[(gain, code)] - 1))
    figure("ohms_100k", measured[(100e3, 16)])
    figure("ohms_1m", measured[(1e6, 16)])
    figure("offset_mv", 1e3 * (readings[(1e6, 16)][1] - bench.vref))

    # MODEL AGAINST THE LOOP AND NOISE BENCHES
    bandwidth, noise = bench.channel_response()
    pairs = [("bw_100k", "khz", model.bandwidth(100e3, 16) / 1e3, bandwidth[100e3] / 1e3),
             ("bw_1m", "khz", model.bandwidth(1e6, 16) / 1e3, bandwidth[1e6] / 1e3),
             ("noise", "pa", model.noise_rms(1e6, 16) * 1e12, noise * 1e12)]
    for name, unit, predicted, transistors in pairs:
        figure(f"model_{name}_{unit}", predicted)
        figure(f"channel_{name}_{unit}", transistors)
        figure(f"{name}_diff_pct", 100 * (predicted / transistors - 1))

    # MODEL FIGURES
    figure("model_offset_mv", model.offset(1e6, 16) * 1e3)
    figure("model_code", model.trim(1e6))


def guarded():
    try:
        main()
    except ModelError as error:
        raise MeasureError(f"the model: {error}") from None


if __name__ == "__main__":
    run(guarded, "model")
