from lerpot.benches.column import Column, Meter, figure, run, transimpedance_error
from lerpot.spice import SpiceError
from lerpot.trim import NOMINAL_CODE, TRIM_CURRENTS, transimpedance, trim

CHANNEL = 0
CHECKS = {100e3: 2e-6, 1e6: 0.2e-6}


def errors(column, code, gains):
    """Transimpedance error at each gain, all from one transient."""
    plan = [(code, sign * CHECKS[ohms], ohms) for ohms in gains for sign in (1, -1)]
    results = column.readings(CHANNEL, plan)
    if len(results) != len(plan):
        raise SpiceError(f"{len(results)} readings for a plan of {len(plan)} slots")
    table = {slot: volts for slot, (volts, _) in zip(plan, results)}
    return {ohms: transimpedance(lambda code, amps: table[(code, amps, ohms)], code,
                                 (CHECKS[ohms], -CHECKS[ohms])) / ohms - 1
            for ohms in gains}


def main():
    column = Column("drift.ngspice.log", single=True)
    column.row(CHANNEL)

    # TRIM AT 27 C
    # The 1 M check at 27 C is read from the trim's own transient.
    column.temperature(27)
    column.gain(1e6)
    meter = Meter(column, CHANNEL)
    meter.read([NOMINAL_CODE], TRIM_CURRENTS[0])
    code = trim(meter, 1e6).code
    figure("code", code)
    reference = {1e6: transimpedance_error(meter, code, CHECKS[1e6], 1e6)}
    reference.update(errors(column, code, [100e3]))

    # BOTH GAINS AT THE RUN'S TEMPERATURE
    column.temperature(column.temp)
    corner = errors(column, code, [1e6, 100e3])

    for ohms in CHECKS:
        label = "1m" if ohms == 1e6 else "100k"
        drift = (1 + corner[ohms]) / (1 + reference[ohms]) - 1
        figure(f"drift_{label}_pct", 100 * drift)


if __name__ == "__main__":
    run(main, "drift")
