import pytest

from lerpot.benches import antenna
from lerpot.benches.antenna import AntennaError, check, drawn_cells, violations
from lerpot.benches.column import ROOT

CASES = ROOT / "tests" / "cases"


# REPORTS
def test_every_marker_is_counted_with_its_rule():
    found = violations(CASES / "antenna_three.lyrdb", "lerpot_channel")
    assert sorted(found) == ["Ant.a", "Ant.b_Metal1", "Ant.b_Metal1"]


def test_a_clean_report_has_no_violation():
    assert violations(CASES / "antenna_none.lyrdb", "lerpot_channel") == []


@pytest.mark.parametrize("name", ["antenna_garbled.lyrdb", "antenna_missing.lyrdb"])
def test_a_garbled_or_missing_report_fails(name):
    with pytest.raises(AntennaError, match="cannot be read"):
        violations(CASES / name, "lerpot_channel")


def test_another_cells_report_fails():
    with pytest.raises(AntennaError, match="reports on lerpot_channel, not lerpot_foot"):
        violations(CASES / "antenna_three.lyrdb", "lerpot_foot")


# DRAWN CELLS
def test_drawn_cells_are_those_with_a_layout_in_order():
    assert drawn_cells("tests/cases/antenna_drawn.toml") == [
        ("lerpot_opamp", ROOT / "build/gds/lerpot_opamp.gds"),
        ("lerpot_foot", ROOT / "build/gds/foot_drawn.gds")]


def test_the_column_configuration_lists_the_drawn_channel():
    assert ("lerpot_channel", ROOT / "build/gds/lerpot_channel.gds") in drawn_cells(antenna.CONFIG)


def test_no_drawn_cell_or_no_configuration_fails():
    with pytest.raises(AntennaError, match="gives no cell a layout"):
        drawn_cells("tests/cases/antenna_undrawn.toml")
    with pytest.raises(AntennaError, match="cannot be read"):
        drawn_cells("tests/cases/antenna_missing.toml")


# DECK RUNS
@pytest.fixture
def deck(tmp_path, monkeypatch):
    """A stand-in deck, and a GDS for it to be given."""
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    monkeypatch.setattr(antenna, "DECK", "antenna_deck.py")
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")

    def run(report, code):
        if report:
            monkeypatch.setenv("ANTENNA_REPORT", str(CASES / report))
        else:
            monkeypatch.delenv("ANTENNA_REPORT", raising=False)
        monkeypatch.setenv("ANTENNA_EXIT", str(code))
        return check("lerpot_channel", gds, tmp_path / "run")

    return run


def test_the_deck_runs_its_antenna_rules_alone_on_the_cell(deck, tmp_path):
    assert deck("antenna_none.lyrdb", 0) == []
    command = (tmp_path / "run" / "command.txt").read_text().split()
    assert {"--antenna_only", "--mp=1", "--density_thr=1", "--topcell=lerpot_channel"} <= set(command)


def test_violations_stand_although_the_deck_exits_with_1(deck):
    assert len(deck("antenna_three.lyrdb", 1)) == 3


def test_a_failed_deck_with_a_clean_report_fails(deck):
    with pytest.raises(AntennaError, match="exited with 1 on lerpot_channel"):
        deck("antenna_none.lyrdb", 1)


def test_a_deck_that_writes_no_report_fails(deck):
    with pytest.raises(AntennaError, match="wrote 0 reports"):
        deck(None, 0)


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(AntennaError, match="has no GDS"):
        check("lerpot_foot", tmp_path / "lerpot_foot.gds", tmp_path / "run")


# OUTPUT
def test_one_count_for_every_drawn_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["antenna", "tests/cases/antenna_drawn.toml"])
    counts = {"lerpot_opamp": ["Ant.a", "Ant.b_Metal1", "Ant.b_Metal1"], "lerpot_foot": []}
    monkeypatch.setattr(antenna, "check", lambda cell, gds, folder: counts[cell])
    antenna.main()
    assert capsys.readouterr().out.splitlines() == [
        "lerpot_opamp (build/gds/lerpot_opamp.gds)", "  Ant.a: 1", "  Ant.b_Metal1: 2",
        "violations = 3",
        "lerpot_foot (build/gds/foot_drawn.gds)", "violations = 0"]
