import pytest

from lerpot.benches.drift import main


def test_a_run_at_27_c_stops_with_its_cause(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="the run is at 27 C, where the trim is made"):
        main()


@pytest.mark.parametrize("celsius", ["0", "70"])
def test_a_run_away_from_27_c_goes_on_to_the_column(monkeypatch, celsius):
    monkeypatch.setenv("SIGNOFF_TEMP", celsius)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD is not set"):
        main()
