import json
import math

import numpy as np
import pytest

from lerpot.model import Channel, ModelError, load

BASE = 76e3
STEPS = [1.56e3, 3.13e3, 6.25e3, 12.5e3, 25.1e3]


def unit_table(base=BASE, steps=STEPS):
    return [base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
            for code in range(32)]


def parameters(**changes):
    """An ideal op-amp, a string without capacitance, a silent buffer and an electrode that
    draws nothing, unless changed."""
    data = {
        "corner": "tt", "vdd": 3.3, "temp": 27.0,
        "unit": {"ohms": unit_table(), "poly_ohms": BASE - 5 * 400.0, "switch_ohms": 400.0,
                 "farads": 1e-24},
        "taps": {"force_ohms": 1e-6, "sense_ohms": 300.0},
        "opamp": {"a0": 1e12, "gbw_hz": 1e15, "p2_hz": 1e16, "offset_v": 0.0,
                  "noise_freq_hz": [1.0, 1e6], "en_v": [1e-30, 1e-30], "in_a": [0.0, 0.0]},
        "buffer": {"noise_freq_hz": [1.0, 1e6], "en_v": [1e-30, 1e-30]},
        "cf_farads": 5e-12,
        "electrode": {"rs": 1.0, "cdl": 1e-21, "rct": 1e21},
    }
    for path, value in changes.items():
        table = data
        *sections, key = path.split(".")
        for section in sections:
            table = table[section]
        table[key] = value
    if "unit.poly_ohms" not in changes:
        unit = data["unit"]
        unit["poly_ohms"] = unit["ohms"][0] - 5 * unit["switch_ohms"]
    return data


def channel(tmp_path, **changes):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameters(**changes)))
    return Channel(load(path))


# KNOWN ANSWERS
def test_string_thermal_noise_of_one_megaohm(tmp_path):
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32})
    density = model.noise_density(1e6, 16, [1e3])[0]
    assert density == pytest.approx(0.129e-12, rel=0.005, abs=0)


def test_unit_table_gives_its_code_steps(tmp_path):
    model = channel(tmp_path)
    assert model.steps == pytest.approx(STEPS)
    for code in range(31):
        step = model.transimpedance(1e6, code + 1) - model.transimpedance(1e6, code)
        expected = 10 * (unit_table()[code + 1] - unit_table()[code])
        assert step == pytest.approx(expected, rel=1e-6)

    # 15 to 16 is the largest carry, and negative steps would show a swapped bit
    carry = model.transimpedance(1e6, 16) - model.transimpedance(1e6, 15)
    assert carry == pytest.approx(10 * (STEPS[4] - sum(STEPS[:4])), rel=1e-6)
    assert model.transimpedance(100e3, 16) == pytest.approx(BASE + STEPS[4], rel=1e-9)


def test_feedback_pole_from_string_and_cf(tmp_path):
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32})
    assert model.bandwidth(1e6, 16) == pytest.approx(1 / (2 * math.pi * 1e6 * 5e-12), rel=0.002)
    assert model.bandwidth(100e3, 16) == pytest.approx(1 / (2 * math.pi * 1e5 * 5e-12), rel=0.002)


def test_finite_loop_gain_lowers_the_transimpedance(tmp_path):
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "opamp.a0": 1e4, "opamp.gbw_hz": 5e6,
                                 "taps.force_ohms": 500.0})
    assert model.transimpedance(1e6, 16) == pytest.approx(1e6 - (1e6 + 500) / (1 + 1e4), rel=1e-9)


def test_output_falls_as_current_flows_in(tmp_path):
    model = channel(tmp_path, **{"opamp.offset_v": 2e-3})
    current = np.full(64, 0.2e-6)
    out = model.output(1e6, 16, current, rate=1e6)
    assert out == pytest.approx(2e-3 - 0.2e-6 * model.transimpedance(1e6, 16))
    assert model.offset(1e6) == pytest.approx(2e-3, rel=1e-9)


def test_electrode_dc_path_raises_the_offset(tmp_path):
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "opamp.offset_v": -1e-3,
                                 "electrode.rs": 3.2e3, "electrode.rct": 10e6})
    assert model.offset(1e6) == pytest.approx(-1e-3 * (1 + 1e6 / (10e6 + 3.2e3)), rel=1e-6)


def test_voltage_noise_across_the_electrode(tmp_path):
    # At 10 kHz the 0.75 nF double layer dominates the admittance on IN
    model = channel(tmp_path, **{"unit.ohms": [1e7] * 32, "opamp.en_v": [20e-9, 20e-9],
                                 "electrode.cdl": 0.75e-9, "electrode.rct": 1e21})
    density = model.noise_density(1e6, 16, [1e4])[0]
    assert density == pytest.approx(20e-9 * 2 * math.pi * 1e4 * (0.75e-9 + 5e-12), rel=0.01,
                                   abs=0)


def test_voltage_noise_across_the_string(tmp_path):
    # At 10 Hz the 1 M string is most of the admittance on IN, beside its own 0.129 pA/rtHz
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "opamp.en_v": [1e-6, 1e-6]})
    density = model.noise_density(1e6, 16, [10.0])[0]
    assert density == pytest.approx(math.hypot(1e-12, 0.129e-12), rel=0.005, abs=0)


def test_trim_follows_the_sheet_resistance(tmp_path):
    high = channel(tmp_path, **{"unit.ohms": [1.1 * ohms for ohms in unit_table()]})
    low = channel(tmp_path, **{"unit.ohms": [0.9 * ohms for ohms in unit_table()]})
    assert high.trim() < 16 < low.trim()
    for model in (high, low):
        assert abs(model.transimpedance(1e6, model.trim()) / 1e6 - 1) < 0.0086


def ladder(ohms, farads, s, sections=400):
    """A uniform RC line as a ladder of pi sections, driven at one end and shorted at the other."""
    step, shunt = ohms / sections, s * farads / sections
    inner = sections - 1
    matrix = np.zeros((inner, inner), dtype=complex)
    for node in range(inner):
        matrix[node, node] = 2 / step + shunt
        if node:
            matrix[node, node - 1] = matrix[node - 1, node] = -1 / step
    drive = np.zeros(inner, dtype=complex)
    drive[0] = 1 / step
    volts = np.linalg.solve(matrix, drive)
    return (1 - volts[0]) / step + shunt / 2, volts[-1] / step


def test_string_is_a_uniform_rc_line(tmp_path):
    # 1 M of ten units with 1 pF each, at omega R C = 10
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "unit.farads": 1e-12})
    s = 1j * 10 / (1e6 * 10e-12)
    own, through = model.string_admittances(1e6, 16, s)
    expected_own, expected_through = ladder(1e6, 10e-12, s)
    assert own == pytest.approx(expected_own, rel=1e-4, abs=0)
    assert through == pytest.approx(expected_through, rel=1e-4, abs=0)
    assert model.string_admittances(1e6, 16, 0.0) == pytest.approx((1e-6, 1e-6), rel=1e-12, abs=0)


def test_series_and_closed_forms_meet(tmp_path):
    # The string switches forms at |gamma| = 1e-3, where gamma^2 / 3 is 3e-7
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "unit.farads": 1e-12})
    below, above = (1j * edge ** 2 / (1e6 * 10e-12) for edge in (0.999999e-3, 1.000001e-3))
    for series, closed in zip(model.string_admittances(1e6, 16, below),
                              model.string_admittances(1e6, 16, above)):
        assert series == pytest.approx(closed, rel=1e-9, abs=0)


def test_string_capacitance_raises_the_bandwidth(tmp_path):
    # A sixth of the string's 1.2 pF takes away from Cf's 5 pF at low omega R C
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "unit.farads": 0.12e-12})
    assert model.bandwidth(1e6, 16) == pytest.approx(1 / (2 * math.pi * 1e6 * 4.8e-12), rel=0.005)


def test_buffer_noise_through_the_transimpedance(tmp_path):
    model = channel(tmp_path, **{"unit.ohms": [1e5] * 32, "buffer.en_v": [1e-6, 1e-6]})
    corner = 1 / (2 * math.pi * 1e6 * 5e-12)
    density = model.noise_density(1e6, 16, [10.0, math.sqrt(3) * corner])
    assert density == pytest.approx([1e-12, 2e-12], rel=0.01, abs=0)


def test_seeded_noise_repeats(tmp_path):
    model = channel(tmp_path, **{"opamp.en_v": [20e-9, 20e-9]})
    current = np.zeros(4096)
    first = model.output(1e6, 16, current, rate=1e6, seed=3)
    assert np.array_equal(first, model.output(1e6, 16, current, rate=1e6, seed=3))
    assert not np.array_equal(first, model.output(1e6, 16, current, rate=1e6, seed=4))


# BROKEN FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "unit": ')
    with pytest.raises(ModelError, match="not a parameter file"):
        load(path)


@pytest.mark.parametrize("key, value, message", [
    ("opamp.a0", "high", "a0 is not a number"),
    ("unit.ohms", [1e5] * 31, "31 values"),
    ("cf_farads", -1.0, "above zero"),
    ("opamp.noise_freq_hz", [1e6, 1.0], "does not rise"),
    ("buffer.en_v", [1e-6], "1 values, not 2"),
    ("buffer.noise_freq_hz", [1e6, 1e3], "buffer: noise_freq_hz does not rise"),
    ("unit.farads", 0.0, "above zero"),
])
def test_garbled_value_fails(tmp_path, key, value, message):
    with pytest.raises(ModelError, match=message):
        channel(tmp_path, **{key: value})


def test_unit_parts_must_add_up(tmp_path):
    with pytest.raises(ModelError, match="switch"):
        channel(tmp_path, **{"unit.poly_ohms": BASE})


@pytest.mark.parametrize("section, key, message", [
    ("taps", "force_ohms", "no force_ohms"),
    ("unit", "farads", "no farads"),
    (None, "buffer", "no buffer section"),
])
def test_missing_key_fails(tmp_path, section, key, message):
    data = parameters()
    del (data[section] if section else data)[key]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        load(path)
