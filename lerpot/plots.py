import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter

from lerpot import voltammogram
from lerpot.model import UNITS, Channel, ModelError, load
from lerpot.trim import CODES
from lerpot.voltammogram import READ, SLOT

SOURCES = ("schematic", "extracted layout")


class PlotError(RuntimeError):
    pass


# INPUTS
def read_table(path, columns):
    """Columns of a CSV file as arrays. A missing, empty or garbled file fails."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(line for line in file if not line.startswith("#")))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")

    table = {name: [] for name in columns}
    for number, row in enumerate(rows, start=1):
        for name in columns:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise PlotError(f"{path} row {number}: {name} is not a number: {row[name]!r}")
            table[name].append(value)
    return {name: np.array(values) for name, values in table.items()}


def gain_name(gain):
    return f"{gain / 1e6:g} M" if gain >= 1e6 else f"{gain / 1e3:g} k"


def model_label(channel):
    return f"model, {channel.p.corner} parameters"


def run_label(source, corner):
    return f"{source}, {corner}"


def figure():
    canvas = Figure(figsize=(6.4, 4.8), dpi=100)
    return canvas, canvas.add_subplot()


def save(canvas, path):
    canvas.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(path)


# TRANSIMPEDANCE
def response_plot(channel, path):
    code = channel.trim()
    freq = np.logspace(1, 7, 601)
    canvas, axes = figure()
    for gain in sorted(UNITS):
        magnitude = np.abs(channel.response(gain, code, freq))
        bandwidth = channel.bandwidth(gain, code)
        axes.loglog(freq, magnitude, label=f"{gain_name(gain)}, -3 dB at {bandwidth / 1e3:.1f} kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (ohm)")
    axes.set_title(f"Transimpedance at code {code} ({model_label(channel)})")
    axes.legend(loc="lower left")
    axes.grid(which="both", alpha=0.3)
    save(canvas, path)


# TRIM SWEEP
def trim_plot(channel, path, sweep=None, label=None):
    codes = np.arange(CODES)
    model = [channel.transimpedance(1e6, int(code)) for code in codes]
    canvas, axes = figure()
    axes.plot(codes, np.array(model) / 1e3, "-", label=model_label(channel))
    if sweep is not None:
        axes.plot(sweep["code"], sweep["ohms_1m"] / 1e3, "o", markersize=4, label=label)
    axes.axhline(1e3, color="grey", linewidth=0.8)
    axes.axhspan(985, 1015, color="grey", alpha=0.15, label="1 M +-1.5%")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Transimpedance at 1 M (kohm)")
    axes.set_title("Trim code sweep at 1 M")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    save(canvas, path)


# NOISE
def noise_plot(channel, path):
    code = channel.trim()
    freq = np.logspace(0, 6, 601)
    density = channel.noise_density(1e6, code, freq)
    rms = channel.noise_rms(1e6, code)
    canvas, axes = figure()
    axes.loglog(freq, density * 1e12)
    axes.axvspan(10, 5e3, color="grey", alpha=0.15)
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.text(0.03, 0.93, f"{rms * 1e12:.0f} pA rms from 10 Hz to 5 kHz",
              transform=axes.transAxes)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.set_title(f"Noise at 1 M, code {code}, with the electrode ({model_label(channel)})")
    axes.grid(which="both", alpha=0.3)
    save(canvas, path)


# ROW CYCLE
def row_plot(table, path, label, rows=4, first_slot=0.0):
    time = table["time_s"]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise PlotError("the row cycle's time_s must rise")
    canvas, axes = figure()
    axes.plot(time * 1e6, table["out_v"], linewidth=1)

    # Slots and reading instants
    starts = np.arange(first_slot, time[-1], SLOT)
    for index, start in enumerate(starts):
        if start >= time[0]:
            axes.axvline(start * 1e6, color="grey", linewidth=0.5)
            axes.text((start + SLOT / 2) * 1e6, 0.97, f"ROW{index % rows}",
                      transform=axes.get_xaxis_transform(), ha="center", va="top", fontsize=7)
    instants = starts + READ
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    axes.plot(instants * 1e6, np.interp(instants, time, table["out_v"]), "x")

    axes.margins(y=0.12)
    axes.set_xlabel(f"Time (us), x read at {READ * 1e6:g} us into each slot")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"Column output over a row cycle ({label})")
    axes.grid(axis="y", alpha=0.3)
    save(canvas, path)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerpot.plots",
                                     description="Datasheet plots as small PNG files.")
    plots = parser.add_subparsers(dest="plot", required=True)

    for name, text in (("response", "transimpedance against frequency at the four gains"),
                       ("noise", "input-referred noise density at 1 M"),
                       ("trim", "transimpedance at 1 M against trim code"),
                       ("voltammogram", "background-subtracted voltammogram")):
        command = plots.add_parser(name, help=text)
        command.add_argument("parameters", help="model parameter file of one corner (JSON)")
        command.add_argument("out", help="PNG to write")
        if name == "trim":
            command.add_argument("--sweep",
                                 help="CSV with columns code, ohms_1m from the trim bench")
            command.add_argument("--source", choices=SOURCES, help="what the sweep simulated")
            command.add_argument("--corner", help="the sweep's corner")
        if name == "voltammogram":
            command.add_argument("--concentration", type=float, default=1.0, help="dopamine, uM")
            command.add_argument("--seed", type=int, default=1)

    row = plots.add_parser("row", help="column output over a row cycle")
    row.add_argument("table", help="CSV with columns time_s, out_v from the function bench")
    row.add_argument("out", help="PNG to write")
    row.add_argument("--source", choices=SOURCES, required=True, help="what the bench simulated")
    row.add_argument("--corner", required=True)
    row.add_argument("--rows", type=int, default=4, help="rows in the cycle")
    row.add_argument("--first-slot", type=float, default=0.0,
                     help="start of ROW0's first slot, us")

    args = parser.parse_args(argv)
    if args.plot == "trim":
        given = [args.sweep is not None, args.source is not None, args.corner is not None]
        if any(given) and not all(given):
            parser.error("--sweep, --source and --corner go together")
    if args.plot == "row" and args.rows < 1:
        parser.error("--rows must be 1 or more")

    try:
        if args.plot == "row":
            table = read_table(args.table, ("time_s", "out_v"))
            row_plot(table, args.out, run_label(args.source, args.corner), args.rows,
                     args.first_slot * 1e-6)
            return
        channel = Channel(load(args.parameters))
        if args.plot == "response":
            response_plot(channel, args.out)
        elif args.plot == "noise":
            noise_plot(channel, args.out)
        elif args.plot == "trim":
            sweep = label = None
            if args.sweep:
                sweep = read_table(args.sweep, ("code", "ohms_1m"))
                codes = sweep["code"]
                if np.any((codes != np.round(codes)) | (codes < 0) | (codes >= CODES)):
                    raise PlotError(f"{args.sweep}: a code lies outside 0 to {CODES - 1}")
                label = run_label(args.source, args.corner)
            trim_plot(channel, args.out, sweep, label)
        else:
            result = voltammogram.run(channel, args.concentration, args.seed)
            print(voltammogram.report(result))
            voltammogram.plot(result, args.out)
    except (ModelError, PlotError) as error:
        sys.exit(f"plots {args.plot}: {error}")


if __name__ == "__main__":
    main()
