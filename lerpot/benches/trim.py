import csv
import os
from pathlib import Path

from lerpot.benches.column import CODES, Column, Meter, environment, figure, run, transimpedance_error
from lerpot.measure import largest_step
from lerpot.trim import NOMINAL_CODE, trim

CHANNEL = 0
SWEEP = range(8, 25)


def sweep(meter):
    """Largest step between codes 8 and 24 at 1 M, as a share of nominal, and monotonicity."""
    # Eight codes a transient: longer runs drifted numerically after about 20 ms.
    for first in range(0, CODES, 8):
        meter.read(range(first, first + 8), 0.2e-6)
    ohms = [1e6 * (1 + transimpedance_error(meter, code, 0.2e-6, 1e6)) for code in range(CODES)]
    with open(Path(environment("SIGNOFF_DIR")) / "sweep.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "ohms_1m"])
        writer.writerows((code, f"{value:.2f}") for code, value in enumerate(ohms))
    step, monotonic = largest_step(ohms, 1e6, SWEEP)
    figure("step_max_pct", 100 * step)
    figure("monotonic", int(monotonic))


def main():
    column = Column("trim.ngspice.log", single=True)
    column.temperature(27)
    column.row(CHANNEL)
    column.gain(1e6)

    # The first sample of each corner reads every code, for the code sweep. The others read
    # only the codes that the procedure asks for and their neighbours.
    meter = Meter(column, CHANNEL)
    if os.environ.get("SIGNOFF_SEED") == "1":
        sweep(meter)

    # OFFSET BEFORE TRIM
    # The procedure's first readings at code 16 come from the same transient.
    meter.read([NOMINAL_CODE], 0.2e-6, zero=[NOMINAL_CODE])
    figure("offset_mv", 1e3 * (meter(NOMINAL_CODE, 0.0) - column.vref))

    # TRIM AT 1 M
    result = trim(meter, 1e6)
    figure("code", result.code)

    # CHECK AT BOTH GAINS
    # Both read OUT within VREF +-0.2 V: +-0.2 uA at 1 M and +-2 uA at 100 k.
    figure("error_1m_pct", 100 * transimpedance_error(meter, result.code, 0.2e-6, 1e6))
    figure("error_1m_outch_pct",
           100 * transimpedance_error(meter, result.code, 0.2e-6, 1e6, at_outch=True))
    column.gain(100e3)
    meter = Meter(column, CHANNEL, ahead=0)
    figure("error_100k_pct", 100 * transimpedance_error(meter, result.code, 2e-6, 100e3))
    figure("error_100k_outch_pct",
           100 * transimpedance_error(meter, result.code, 2e-6, 100e3, at_outch=True))


if __name__ == "__main__":
    run(main, "trim")
