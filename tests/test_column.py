import pytest

from lerpot.benches.column import Meter, resample, slots
from lerpot.benches.drift import errors
from lerpot.benches.trim import sweep
from lerpot.measure import MeasureError
from lerpot.spice import SpiceError
from lerpot.trim import TrimError, trim


# PLANS
def test_current_order_turns_at_every_other_code():
    assert slots([15, 16, 17], 0.2) == [(15, 0.2), (15, -0.2), (16, -0.2), (16, 0.2),
                                        (17, 0.2), (17, -0.2)]


def test_zero_only_where_asked():
    assert slots([16], 0.2, zero=[16]) == [(16, 0.2), (16, 0.0), (16, -0.2)]
    assert slots([15, 16], 0.2, zero=[16]) == [(15, 0.2), (15, -0.2), (16, -0.2), (16, 0.0),
                                               (16, 0.2)]


class LineColumn:
    """readings() of a channel whose transimpedance is 1 M x (0.75 + code / 64) x spread."""

    def __init__(self, spread, broken=False):
        self.spread = spread
        self.plans = []
        self.broken = broken

    def readings(self, channel, plan):
        if self.broken:
            raise SpiceError("timestep too small")
        self.plans.append(plan)
        return [(1.65 - amps * 1e6 * self.spread * (0.75 + code / 64), 1.65) for code, amps in plan]


@pytest.mark.parametrize("spread, code", [(1.12, 9), (0.90, 23), (1.0, 16)])
def test_first_reading_at_code_16_then_the_candidates(spread, code):
    column = LineColumn(spread)
    meter = Meter(column, 0)
    meter.read([16], 0.2e-6)
    assert trim(meter, 1e6).code == code
    assert [sorted({slot[0] for slot in plan}) for plan in column.plans] == [
        [16], [code - 1, code, code + 1]]


def test_a_failed_transient_fails_the_trim():
    with pytest.raises(TrimError, match="readings at codes 16 to 18: timestep too small"):
        trim(Meter(LineColumn(1.0, broken=True), 0), 1e6)


def test_sweep_writes_every_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sweep(Meter(LineColumn(1.0), 0))
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == "code,ohms_1m" and len(lines) == 33
    assert lines[17] == "16,1000000.00"
    assert capsys.readouterr().out == "step_max_pct = 1.5625\nmonotonic = 1\n"


def test_sweep_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        sweep(Meter(LineColumn(1.0), 0))


# RESAMPLING
def test_resample_of_a_ramp():
    points = resample([0.0, 1e-6, 3e-6], [0.0, 1.0, 2.0], 0.5e-6)
    assert [time for time, _ in points] == pytest.approx([0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6])
    assert [value for _, value in points] == pytest.approx([0, 0.5, 1, 1.25, 1.5, 1.75, 2])


def test_resample_without_values_fails():
    with pytest.raises(MeasureError):
        resample([0.0, 1e-6], [0.0], 0.5e-6)
    with pytest.raises(MeasureError):
        resample([], [], 0.5e-6)


# DRIFT CHECKS
class GainColumn:
    """readings() of a channel that is off by a known share at each gain."""

    def __init__(self, shares):
        self.shares = shares

    def readings(self, channel, plan):
        return [(1.65 - amps * ohms * (1 + self.shares[ohms]), None) for _, amps, ohms in plan]


@pytest.mark.parametrize("gains", [[1e6, 100e3], [100e3, 1e6]])
def test_errors_at_both_gains_from_one_plan(gains):
    found = errors(GainColumn({1e6: 0.004, 100e3: -0.002}), 16, gains)
    assert found == pytest.approx({1e6: 0.004, 100e3: -0.002})


def test_errors_need_both_currents():
    class Half(GainColumn):
        def readings(self, channel, plan):
            return super().readings(channel, plan)[:1]
    with pytest.raises(SpiceError, match="1 readings for a plan of 2 slots"):
        errors(Half({1e6: 0.0}), 16, [1e6])
