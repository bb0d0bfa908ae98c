import math
import random

import pytest

from lerpot.benches.model import (base_elements, spice_number, subckt, subckt_parameters,
                                  transimpedance, two_point_ohms, two_pole_fit)
from lerpot.measure import MeasureError

ELECTRODE = """* a bench electrode
.subckt randles WE RE rs=3.2k cdl=0.75n
+ rct=10meg
rsol WE MID {rs}
.ends randles
"""

# Five elements, each with a series and a bypass TG, then a base of three bodies
UNIT = """.subckt unit A B T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VDD VSS
XR0 A E0 VSS rppd w=1.5e-6 l=8.8e-6 m=1 b=0
XMS0 E0 T0 N1 VSS sg13_hv_nmos w=10u l=0.45u
XMB0 A TB0 N1 VSS sg13_hv_nmos w=10u l=0.45u
XR1 N1 E1 VSS rppd w=1.5e-6 l=17.9e-6 m=1 b=0
XMS1 E1 T1 N2 VSS sg13_hv_nmos w=10u l=0.45u
XMB1 N1 TB1 N2 VSS sg13_hv_nmos w=10u l=0.45u
XR2 N2 E2 VSS rppd w=1.5e-6 l=36e-6 m=1 b=0
XMS2 E2 T2 N3 VSS sg13_hv_nmos w=10u l=0.45u
XMB2 N2 TB2 N3 VSS sg13_hv_nmos w=10u l=0.45u
XR3 N3 E3 VSS rppd w=1.5e-6 l=72e-6 m=1 b=0
XMS3 E3 T3 N4 VSS sg13_hv_nmos w=10u l=0.45u
XMB3 N3 TB3 N4 VSS sg13_hv_nmos w=10u l=0.45u
XR4 N4 E4 VSS rppd w=1.5e-6 l=145e-6 m=1 b=0
XMS4 E4 T4 N5 VSS sg13_hv_nmos w=10u l=0.45u
XMB4 N4 TB4 N5 VSS sg13_hv_nmos w=10u l=0.45u
XRB0 N5 BS1 VSS rppd w=1.5e-6 l=142e-6 m=1 b=0
XRB1 BS1 BS2 VSS rppd w=1.5e-6 l=142e-6 m=1 b=0
XRB2 BS2 B VSS rppd w=1.5e-6 l=142e-6 m=1 b=0
.ends
"""


def unit_lines():
    return subckt(UNIT, "unit")[1]


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [("3.2k", 3.2e3), ("0.75n", 0.75e-9), ("10meg", 10e6),
                                         ("10M", 10e-3), ("1e3", 1e3), ("2.5uF", 2.5e-6),
                                         ("-4.7e-1", -0.47), (".5p", 0.5e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "k3", "1..2", "{rs}", "3.2 k"])
def test_garbled_number_fails(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        spice_number(text)


def test_electrode_parameters_across_a_continuation():
    assert subckt_parameters(ELECTRODE, "randles") == pytest.approx(
        {"rs": 3.2e3, "cdl": 0.75e-9, "rct": 10e6})


def test_missing_or_unfinished_subckt_fails():
    with pytest.raises(MeasureError, match="no complete .subckt"):
        subckt_parameters(ELECTRODE, "electrode")
    with pytest.raises(MeasureError, match="no complete .subckt"):
        subckt(ELECTRODE.replace(".ends randles", ""), "randles")


# UNIT BASE
def test_base_is_the_chain_that_no_transistor_touches():
    lines, ends, bodies = base_elements(unit_lines())
    assert [line.split()[0] for line in lines] == ["XRB0", "XRB1", "XRB2"]
    assert sorted(ends) == ["B", "N5"]
    assert bodies == ["VSS"]


def test_base_does_not_depend_on_line_order():
    lines = unit_lines()
    random.Random(3).shuffle(lines)
    found, ends, _ = base_elements(lines)
    assert sorted(line.split()[0] for line in found) == ["XRB0", "XRB1", "XRB2"]
    assert sorted(ends) == ["B", "N5"]


def test_unit_with_a_plain_bypass_fails():
    # Element 4 loses its series TG, so it joins the base and four switched elements remain
    lines = [line for line in unit_lines() if not line.startswith("XMS4")]
    with pytest.raises(MeasureError, match="4 switched rppd elements"):
        base_elements(lines)


def test_branched_base_fails():
    lines = unit_lines() + ["XRB3 BS1 SPUR VSS rppd w=1.5e-6 l=10e-6 m=1 b=0"]
    with pytest.raises(MeasureError, match="not one chain"):
        base_elements(lines)


# TWO-POINT READINGS
def test_resistance_from_two_points_in_either_order():
    assert two_point_ohms((1.63, 1.67), (-0.2e-6, 0.2e-6)) == pytest.approx(100e3)
    assert two_point_ohms((1.67, 1.63), (0.2e-6, -0.2e-6)) == pytest.approx(100e3)


def test_reversed_current_or_garbled_reading_fails():
    with pytest.raises(MeasureError, match="no resistance"):
        two_point_ohms((1.63, 1.67), (0.2e-6, -0.2e-6))
    with pytest.raises(MeasureError, match="equal"):
        two_point_ohms((1.63, 1.67), (0.2e-6, 0.2e-6))
    with pytest.raises(MeasureError, match="no usable"):
        two_point_ohms((1.63, math.nan), (-0.2e-6, 0.2e-6))


def test_output_falls_as_current_flows_in():
    # 1 M: OUT_CH at VREF + 0.2 V with -0.2 uA and VREF - 0.2 V with +0.2 uA
    assert transimpedance([1.85, 1.65, 1.45], 0.2e-6) == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        transimpedance([1.45, 1.65, 1.85], 0.2e-6)


# OPEN LOOP
def two_poles(a0, gbw, p2, freq):
    return [a0 / ((1 + 1j * f * a0 / gbw) * (1 + 1j * f / p2)) for f in freq]


FREQ = [10 ** (exponent / 20) for exponent in range(-40, 181)]


@pytest.mark.parametrize("gbw, p2", [(5.7e6, 14e6), (5.7e6, 2.7e6), (3e6, 30e6)])
def test_two_pole_fit_finds_gbw_and_second_pole(gbw, p2):
    assert two_pole_fit(FREQ, two_poles(3e4, gbw, p2, FREQ), 3e4) == pytest.approx((gbw, p2),
                                                                                    rel=1e-6)


def test_two_pole_fit_reads_the_band_alone():
    # Outside 1 kHz to 1 MHz the gain is doubled and a third pole sits at 3 MHz
    gain = two_poles(3e4, 5.7e6, 14e6, FREQ)
    gain = [value if 1e3 <= f <= 1e6 else 2 * value / (1 + 1j * f / 3e6)
            for f, value in zip(FREQ, gain)]
    assert two_pole_fit(FREQ, gain, 3e4) == pytest.approx((5.7e6, 14e6), rel=1e-6)


def test_unity_crossing_is_not_the_gbw():
    # With p2 under the GBW the gain falls through 1 near 3.5 MHz, well short of 5.7 MHz
    gain = two_poles(3e4, 5.7e6, 2.7e6, FREQ)
    crossing = next(f for f, value in zip(FREQ, gain) if abs(value) < 1)
    assert crossing < 4e6
    assert two_pole_fit(FREQ, gain, 3e4)[0] == pytest.approx(5.7e6, rel=1e-6)


def test_inverted_gain_or_a_zero_fails():
    gain = two_poles(3e4, 5.7e6, 14e6, FREQ)
    with pytest.raises(MeasureError, match="no two real poles"):
        two_pole_fit(FREQ, [-value for value in gain], 3e4)
    with pytest.raises(MeasureError, match="no two real poles"):
        two_pole_fit(FREQ, [value * (1 + 1j * f / 1e5) for f, value in zip(FREQ, gain)], 3e4)


def test_garbled_open_loop_fails():
    gain = two_poles(3e4, 5.7e6, 14e6, FREQ)
    with pytest.raises(MeasureError, match="do not match"):
        two_pole_fit(FREQ, gain[:-1], 3e4)
    with pytest.raises(MeasureError, match="fewer than 3 points"):
        two_pole_fit(FREQ, gain, 3e4, band=(1e3, 1.1e3))
    with pytest.raises(MeasureError, match="not a finite, nonzero gain"):
        two_pole_fit(FREQ, [0.0 if f == 1e4 else value for f, value in zip(FREQ, gain)], 3e4)
