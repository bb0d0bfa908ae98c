import math

import pytest

from lerpot.benches.column import Column
from lerpot.benches.modechange import (LOADS, beyond_rails, edge_time, line_loads, selected,
                                       sequence)
from lerpot.measure import MeasureError
from lerpot.spice import SpiceError

TIME = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]


# LINES BEYOND THE RAILS
def test_a_kick_above_the_supply():
    lines = {"gsel3": [3.3, 3.45, 3.3, 3.3, 3.3], "gsel0": [0.0, 0.0, 0.0, 0.0, 0.0]}
    assert beyond_rails(TIME, lines, 0.0, 3.3) == pytest.approx(0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_of_two_kicks_either_way(order):
    high = ("gsel3", [3.3, 3.35, 3.3, 3.3, 3.3])
    low = ("gselb3", [0.0, -0.2, 0.0, 0.0, 0.0])
    assert beyond_rails(TIME, dict([high, low][::order]), 0.0, 3.3) == pytest.approx(0.2)
    high = ("gsel3", [3.3, 3.6, 3.3, 3.3, 3.3])
    assert beyond_rails(TIME, dict([high, low][::order]), 0.0, 3.3) == pytest.approx(0.3)


def test_lines_inside_the_rails_read_negative():
    lines = {"gsel1": [0.1, 1.0, 3.2, 3.2, 3.2]}
    assert beyond_rails(TIME, lines, 0.0, 3.3) == pytest.approx(-0.1)


@pytest.mark.parametrize("lines", [
    {},
    {"gsel3": []},
    {"gsel3": [3.3, 3.3, 3.3]},
    {"gsel3": [3.3, math.nan, 3.3, 3.3, 3.3]},
    {"gsel3": [3.3, None, 3.3, 3.3, 3.3]},
])
def test_missing_or_garbled_lines_fail(lines):
    with pytest.raises(MeasureError):
        beyond_rails(TIME, lines, 0.0, 3.3)


def test_a_missing_line_vector_fails_the_transient():
    class Session:
        def command(self, text):
            pass

        def vector(self, name):
            if name == "xcol.gsel3":
                raise SpiceError(f"no vector {name}")
            return [0.0, 1.0]

    column = object.__new__(Column)
    column.session, column.transients = Session(), 0
    with pytest.raises(SpiceError, match="no vector xcol.gsel3"):
        column.transient(["in0", "out", "xcol.gsel3"], 1e-6, 1e-9, 1e-7)


# EDGE TIME
def test_edge_of_a_ramp_both_ways():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    assert edge_time(time, [0.0, 0.0, 3.3, 3.3], 1e-6, 0.0, 3.3) == pytest.approx(0.8e-6)
    assert edge_time(time, [3.3, 3.3, 0.0, 0.0], 1e-6, 0.0, 3.3) == pytest.approx(0.8e-6)


def test_a_line_that_never_switches_fails():
    with pytest.raises(MeasureError, match="ends at"):
        edge_time([0.0, 1e-6, 2e-6], [0.0, 0.1, 0.0], 0.5e-6, 0.0, 3.3)
    with pytest.raises(MeasureError):
        edge_time([0.0, 1e-6, 2e-6], [0.0, 3.3], 0.5e-6, 0.0, 3.3)


# LOADS AND ORDER
def test_line_loads_come_from_the_row(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LINES", "full")
    loads = line_loads()
    assert loads["gselb3"] + loads["selwire"] == pytest.approx(2.586e-12)
    assert loads["gsel"] + loads["selwire"] == pytest.approx(1.656e-12)
    assert LOADS["four"]["selwire"] == 0


@pytest.mark.parametrize("value, message", [(None, "is not set"), ("thirty", "not one of")])
def test_a_missing_or_unknown_load_fails(monkeypatch, value, message):
    if value is None:
        monkeypatch.delenv("SIGNOFF_LINES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LINES", value)
    with pytest.raises(SystemExit, match=message):
        line_loads()


def test_combined_change_in_the_controllers_order():
    steps = sequence((1e6, 16), (100e3, 15))
    assert steps[0] == (0, {"gain1": False, "gain0": False})
    assert [delay for delay, _ in steps[1:]] == pytest.approx([16e-6, 18e-6, 20e-6, 22e-6, 24e-6])
    assert [next(iter(pins)) for _, pins in steps[1:]] == [f"trim0_{bit}" for bit in range(4, -1, -1)]


def test_one_tap_selected():
    levels = selected(100e3)
    assert levels["gsel0"] and not levels["gselb0"]
    assert not any(levels[f"gsel{tap}"] for tap in (1, 2, 3))
    assert all(levels[f"gselb{tap}"] for tap in (1, 2, 3))
