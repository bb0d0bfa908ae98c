import csv
from pathlib import Path

from lerpot.benches.column import CHANNELS, EDGE, Column, Meter, environment, figure, resample, run
from lerpot.measure import at, mean_after
from lerpot.trim import NOMINAL_CODE, TRIM_CURRENTS, trim

SLOT = 1.5625e-6
OVERLAP = 20e-9
READ_AT = 1.2e-6
FRAMES = 2
INPUTS = (0.8e-6, -0.4e-6, 0.2e-6, -0.6e-6)
FULL_SCALE = 1.0
PLOT_STEP = 5e-9


def row_waveform(channel):
    """Row select of one channel: make before break, so each row rises OVERLAP before its slot."""
    points = []
    for frame in range(FRAMES):
        start = (frame * CHANNELS + channel) * SLOT
        rise, fall = start - OVERLAP, start + SLOT
        if rise <= 0:
            points += [(0, True)]
        else:
            points += [(rise - EDGE, False), (rise, True)]
        points += [(fall, True), (fall + EDGE, False)]
    if points[0][0] != 0:
        points.insert(0, (0, False))
    return points


def main():
    column = Column("function.ngspice.log")
    column.gain(1e6)
    for channel in range(CHANNELS):
        column.code(channel, NOMINAL_CODE)

    # TRIM AT 27 C
    column.temperature(27)
    codes = []
    for channel in range(CHANNELS):
        column.row(channel)
        meter = Meter(column, channel)
        meter.read([NOMINAL_CODE], TRIM_CURRENTS[0])
        codes.append(trim(meter, 1e6).code)
    for channel, code in enumerate(codes):
        column.code(channel, code)
        figure(f"code{channel}", code)

    # TWO FRAMES AT THE CORNER
    column.temperature(column.temp)
    for channel, amps in enumerate(INPUTS):
        column.current(channel, amps)
    rows = [f"row{channel}" for channel in range(CHANNELS)]
    column.hold(except_pins=rows)
    for channel in range(CHANNELS):
        column.waveform(f"row{channel}", row_waveform(channel))
    stop = FRAMES * CHANNELS * SLOT

    # The time step is limited to 20 ns. A 5 ns limit read the same errors to 1e-5 % FS at tt
    # with 1.9 times the points and 1.3 times the run time.
    time, waves = column.transient(["out", "vdd#branch"], stop, 2e-9, 20e-9)
    out, supply = waves["out"], waves["vdd#branch"]

    for frame in range(FRAMES):
        for channel, amps in enumerate(INPUTS):
            start = (frame * CHANNELS + channel) * SLOT
            ideal = column.vref - amps * 1e6
            figure("error_pct", 100 * abs(at(time, out, start + READ_AT) - ideal) / FULL_SCALE)

    # SUPPLY CURRENT, SECOND FRAME
    figure("idd_ua", -1e6 * mean_after(time, supply, CHANNELS * SLOT))

    # OUT FOR THE DATASHEET
    with open(Path(environment("SIGNOFF_DIR")) / "out.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["time_s", "out_v"])
        writer.writerows((f"{instant:.4e}", f"{volts:.6f}")
                         for instant, volts in resample(time, out, PLOT_STEP))


if __name__ == "__main__":
    run(main, "function")
