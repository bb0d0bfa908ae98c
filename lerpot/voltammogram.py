import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lerpot.model import Channel, ModelError, load

# SCAN
LOW = -0.4                              # holding potential, V against Ag|AgCl
HIGH = 1.3                              # switching potential, V
SCAN_RATE = 400.0                       # V/s
TURN = (HIGH - LOW) / SCAN_RATE         # 4.25 ms
SCAN = 2 * TURN                         # 8.5 ms
PERIOD = 100e-3
RATE = 10e6                             # record rate, Hz

# COLUMN SAMPLING
ROWS = 32
SLOT = 1.5625e-6
FRAME = ROWS * SLOT                     # 50 us, 20 kS/s a channel
READ = 1.2e-6                           # OUT is read this far into the channel's slot
GAIN = 1e6
SETTLED = 10e-3                         # noise is taken from here to the end of the hold

# DOPAMINE
# The peak oxidation current per uM is the carbon-fiber sensitivity at 400 V/s, 51.9 nA/uM,
# from A 128-ch Area-Efficient Neurochemical-Sensing Front-End for FSCV Recordings of Dopamine,
# Section IV-C, for the same 3100 um2 fiber as the Randles electrode. That section shows the
# subtracted peaks at 0.4 V and -0.1 V against its own reference. The peak potentials, widths
# and the reduction share below are assumed.
SENSITIVITY = 51.9e-9                   # A per uM
OXIDATION = 0.6                         # V
REDUCTION = -0.2                        # V
REDUCTION_SHARE = 0.6                   # reduction peak over oxidation peak
OXIDATION_WIDTH = 0.25                  # full width at half height, V
REDUCTION_WIDTH = 0.2

# SURFACE LAYER
# A quinone-like couple on the carbon surface, present with and without dopamine. Assumed.
SURFACE = 0.2                           # V
SURFACE_PEAK = 15e-9                    # A
SURFACE_WIDTH = 0.4                     # V

# A nernstian adsorbed layer gives i proportional to sech^2(nF(E - E0)/2RT), whose full width
# at half height is 3.53 RT/nF, or 45 mV for n = 2 (Bard and Faulkner, Electrochemical
# Methods, 2nd ed., Chapter 14). FSCV peaks on carbon fibers are several times wider because
# their electron transfer is slow, so each peak's width is set directly.
HALF_HEIGHT = 2 * math.acosh(math.sqrt(2))


def record_times(rate=RATE):
    return np.arange(round(PERIOD * rate)) / rate


def potential(time):
    """Electrode potential V(IN) - V(RE) against Ag|AgCl.

    IN stays at VREF and the ramp drives RE, so this is VREF - V(RE)."""
    time = np.mod(np.asarray(time, dtype=float), PERIOD)
    rising = LOW + SCAN_RATE * time
    falling = HIGH - SCAN_RATE * (time - TURN)
    return np.where(time < TURN, rising, np.where(time < SCAN, falling, LOW))


def charging(time, rs, cdl):
    """Double-layer current through rs, anodic positive.

    Each change of slope settles with a time constant of rs cdl."""
    time = np.mod(np.asarray(time, dtype=float), PERIOD)
    current = np.zeros_like(time)
    for start, change in ((0.0, SCAN_RATE), (TURN, -2 * SCAN_RATE), (SCAN, SCAN_RATE)):
        elapsed = np.clip(time - start, 0.0, None)
        current -= cdl * change * np.expm1(-elapsed / (rs * cdl))
    return current


def adsorption_peak(voltage, centre, width):
    return np.cosh(HALF_HEIGHT * (voltage - centre) / width) ** -2


def faradaic(time, concentration):
    """Surface and dopamine currents at the electrode potential, anodic positive."""
    time = np.mod(np.asarray(time, dtype=float), PERIOD)
    voltage = potential(time)
    forward = time < TURN
    reverse = (time >= TURN) & (time < SCAN)

    surface = SURFACE_PEAK * adsorption_peak(voltage, SURFACE, SURFACE_WIDTH)
    peak = concentration * SENSITIVITY
    oxidation = peak * adsorption_peak(voltage, OXIDATION, OXIDATION_WIDTH)
    reduction = REDUCTION_SHARE * peak * adsorption_peak(voltage, REDUCTION, REDUCTION_WIDTH)
    return np.where(forward, surface + oxidation, 0.0) - np.where(reverse, surface + reduction, 0.0)


def anodic_current(rs, cdl, concentration, rate=RATE):
    """Electrode current over one period, anodic positive.

    Anodic current leaves IN for the electrode, so the current into IN is its negative."""
    time = record_times(rate)

    # The faradaic current flows beside Cdl, so it reaches IN through the same rs cdl lag.
    # The record is one period of a repeating scan, which the FFT takes as periodic.
    freq = np.fft.rfftfreq(time.size, 1 / rate)
    lag = 1 / (1 + 2j * math.pi * freq * rs * cdl)
    lagged = np.fft.irfft(np.fft.rfft(faradaic(time, concentration)) * lag, time.size)

    # The bench electrode's rct stands in for the gigaohms of a polarizable interface and
    # would leak 130 nA at 1.3 V, so it is left out here.
    return charging(time, rs, cdl) + lagged


def sample_times(row=0):
    if not 0 <= row < ROWS:
        raise ModelError(f"no row {row} in a {ROWS}-row frame")
    return row * SLOT + READ + FRAME * np.arange(round(PERIOD / FRAME))


@dataclass
class Voltammogram:
    corner: str
    code: int
    concentration: float     # uM
    time: np.ndarray         # sample instants, s
    potential: np.ndarray    # V
    current: np.ndarray      # background subtracted, anodic positive, A

    @property
    def forward(self):
        return self.time < TURN

    @property
    def reverse(self):
        return (self.time >= TURN) & (self.time < SCAN)

    @property
    def hold(self):
        return self.time >= SETTLED

    def _extreme(self, scan, pick):
        index = np.flatnonzero(scan)[pick(self.current[scan])]
        return float(self.current[index]), float(self.potential[index])

    def oxidation_peak(self):
        return self._extreme(self.forward, np.argmax)

    def reduction_peak(self):
        return self._extreme(self.reverse, np.argmin)

    def hold_noise(self):
        return float(np.std(self.current[self.hold]))


def column_output(channel, code, concentration, seed=None, row=0, rate=RATE):
    """OUT - VREF at the column's reading instants, with OUT taken as OUT_CH."""
    into_in = -anodic_current(channel.p.rs, channel.p.cdl, concentration, rate)
    out = channel.output(GAIN, code, into_in, rate, seed)
    return np.interp(sample_times(row), record_times(rate), out)


def run(channel, concentration=1.0, seed=1, row=0, rate=RATE):
    """Scans with and without dopamine through the channel at 1 M and its own trim code."""
    code = channel.trim()
    instants = sample_times(row)
    background_seed = None if seed is None else seed + 1
    difference = (column_output(channel, code, concentration, seed, row, rate)
                  - column_output(channel, code, 0.0, background_seed, row, rate))
    return Voltammogram(corner=channel.p.corner, code=code, concentration=concentration,
                        time=instants, potential=potential(instants), current=difference / GAIN)


def report(result):
    oxidation, oxidation_at = result.oxidation_peak()
    reduction, reduction_at = result.reduction_peak()
    return "\n".join([
        f"voltammogram from the model, {result.corner} parameters, 1 M at code {result.code}, "
        f"{result.concentration:g} uM dopamine",
        f"  oxidation peak  {oxidation * 1e9:+8.2f} nA at {oxidation_at:+.3f} V",
        f"  reduction peak  {reduction * 1e9:+8.2f} nA at {reduction_at:+.3f} V",
        f"  hold noise      {result.hold_noise() * 1e9:8.3f} nA rms "
        f"({SETTLED * 1e3:g} to {PERIOD * 1e3:g} ms, {np.count_nonzero(result.hold)} samples)",
    ])


def plot(result, path, source=None):
    from matplotlib.figure import Figure

    source = source or f"model, {result.corner} parameters"
    figure = Figure(figsize=(6.4, 4.8), dpi=100)
    axes = figure.add_subplot()
    for scan, style, name in ((result.forward, "-", "forward"), (result.reverse, "--", "reverse")):
        axes.plot(result.potential[scan], result.current[scan] * 1e9, style, label=name)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("Electrode potential against Ag|AgCl (V)")
    axes.set_ylabel("Current, oxidation positive (nA)")
    axes.set_title(f"Dopamine {result.concentration:g} uM, background subtracted ({source})")
    axes.text(0.02, 0.03, f"1 M at code {result.code}, read every {FRAME * 1e6:g} us, "
              f"{READ * 1e6:g} us into the slot", transform=axes.transAxes, fontsize=8)
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lerpot.voltammogram",
        description="Background-subtracted FSCV of dopamine through the channel model.")
    parser.add_argument("parameters", help="model parameter file of one corner (JSON)")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--concentration", type=float, default=1.0, help="dopamine, uM")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of the dopamine scan")
    parser.add_argument("--row", type=int, default=0, help="the channel's row in the frame")
    args = parser.parse_args(argv)
    if not args.concentration >= 0:
        parser.error("the concentration must be zero or more")

    try:
        result = run(Channel(load(args.parameters)), args.concentration, args.seed, args.row)
    except ModelError as error:
        sys.exit(f"voltammogram: {error}")
    print(report(result))
    plot(result, args.out)


if __name__ == "__main__":
    main()
