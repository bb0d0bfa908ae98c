from lerpot.benches.column import Column, Meter, environment, figure, run, transimpedance_error
from lerpot.spice import SpiceError
from lerpot.trim import NOMINAL_CODE, TRIM_CURRENTS, transimpedance, trim

CHANNEL = 0
CHECKS = {100e3: 2e-6, 1e6: 0.2e-6}
LABELS = {100e3: "100k", 1e6: "1m"}
TRIM_SUPPLY = 3.3       # the datasheet's trim condition
TRIM_TEMP = 27
SUPPLIES = (3.0, 3.6)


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


def read(column, code, volts, celsius):
    column.supply(volts)
    column.temperature(celsius)
    return errors(column, code, list(CHECKS))


def main():
    # A run at the trim's own temperature has no drift, and its coefficient would divide by zero.
    if float(environment("SIGNOFF_TEMP")) == TRIM_TEMP:
        raise SystemExit(f"drift bench failed: the run is at {TRIM_TEMP} C, where the trim is made, so "
                         "there is no drift to read. Run it at another temperature, as the rows do.")

    column = Column("drift.ngspice.log", single=True)
    column.row(CHANNEL)
    own_supply = column.vdd

    # TRIM ONCE, AT 27 C AND 3.3 V
    # The 1 M check is read from the trim's own transient.
    column.supply(TRIM_SUPPLY)
    column.temperature(TRIM_TEMP)
    column.gain(1e6)
    meter = Meter(column, CHANNEL)
    meter.read([NOMINAL_CODE], TRIM_CURRENTS[0])
    code = trim(meter, 1e6).code
    figure("code", code)
    trimmed = {1e6: transimpedance_error(meter, code, CHECKS[1e6], 1e6)}
    trimmed.update(errors(column, code, [100e3]))

    # 27 C AT THE CORNER'S OWN SUPPLY
    reference = trimmed if own_supply == TRIM_SUPPLY else read(column, code, own_supply, TRIM_TEMP)

    # THE SAME DIE AT THE RUN'S TEMPERATURE
    readings = {volts: read(column, code, volts, column.temp)
                for volts in sorted({own_supply, *SUPPLIES})}

    for ohms, label in LABELS.items():
        error = readings[own_supply][ohms]
        drift = (1 + error) / (1 + reference[ohms]) - 1
        figure(f"drift_{label}_pct", 100 * drift)
        figure(f"error_{label}_pct", 100 * error)
        figure(f"tc_{label}_ppm_per_k", 1e6 * drift / (column.temp - TRIM_TEMP))
        low, high = (readings[volts][ohms] for volts in SUPPLIES)
        figure(f"supply_{label}_pct_per_v", 100 * (high - low) / (SUPPLIES[1] - SUPPLIES[0]))
        for volts in SUPPLIES:
            figure(f"once_{label}_pct", 100 * readings[volts][ohms])


if __name__ == "__main__":
    run(main, "drift")
