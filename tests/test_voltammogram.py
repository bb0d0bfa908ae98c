from pathlib import Path

import numpy as np
import pytest

from lerpot import voltammogram as scan
from lerpot.model import Channel, load

PARAMETERS = Path(__file__).parent / "cases" / "model_tt.json"
RS = 3.2e3
CDL = 0.75e-9


@pytest.fixture(scope="module")
def channel():
    return Channel(load(PARAMETERS))


@pytest.fixture(scope="module")
def quiet(channel):
    return scan.run(channel, concentration=1.0, seed=None)


@pytest.fixture(scope="module")
def noisy(channel):
    return scan.run(channel, concentration=1.0, seed=1)


# SCAN TIMING
def test_scan_turns_at_its_times():
    assert scan.TURN == pytest.approx(4.25e-3)
    assert scan.SCAN == pytest.approx(8.5e-3)
    times = np.array([0.0, 2e-3, 4.25e-3, 6e-3, 8.5e-3, 20e-3, 99.9e-3])
    assert scan.potential(times) == pytest.approx([-0.4, 0.4, 1.3, 0.6, -0.4, -0.4, -0.4], abs=1e-9)


def test_scan_rate_is_400_v_per_s_both_ways():
    time = scan.record_times(1e6)
    slope = np.diff(scan.potential(time)) * 1e6
    assert slope[100:4000] == pytest.approx(400.0, rel=1e-6)
    assert slope[4500:8000] == pytest.approx(-400.0, rel=1e-6)
    assert slope[9000:] == pytest.approx(0.0, abs=1e-6)


# CHARGING CURRENT
def test_charging_current_is_cdl_times_scan_rate():
    time = np.array([1e-3, 3e-3, 5e-3, 8e-3, 9e-3, 50e-3])
    current = scan.charging(time, RS, CDL)
    assert current[:2] == pytest.approx(0.3e-6, rel=0.01)
    assert current[2:4] == pytest.approx(-0.3e-6, rel=0.01)
    assert current[4:] == pytest.approx(0.0, abs=1e-12)


def test_charging_current_has_the_rs_cdl_edge():
    tau = RS * CDL
    time = np.array([tau, scan.TURN + tau, scan.SCAN + tau])
    edge = 1 - np.exp(-1)
    expected = [0.3e-6 * edge, 0.3e-6 * (1 - 2 * edge), -0.3e-6 * (1 - edge)]
    assert scan.charging(time, RS, CDL) == pytest.approx(expected, rel=1e-6)


def test_out_rises_on_the_forward_scan(channel):
    # the charging current leaves IN, so OUT_CH rises by 0.3 uA x 1 M, plus the surface wave
    out = scan.column_output(channel, 16, 0.0) - channel.offset(1e6, 16)
    time = scan.sample_times(0)
    forward = (time > 1e-3) & (time < 4e-3)
    reverse = (time > 5.25e-3) & (time < 8e-3)
    assert np.all((out[forward] > 0.29) & (out[forward] < 0.33))
    assert np.all((out[reverse] < -0.29) & (out[reverse] > -0.33))


# REDOX PEAKS
def test_dopamine_peaks_at_their_potentials_with_their_signs():
    time = scan.record_times(1e6)
    voltage = scan.potential(time)
    dopamine = scan.faradaic(time, 1.0) - scan.faradaic(time, 0.0)
    forward = time < scan.TURN
    reverse = (time >= scan.TURN) & (time < scan.SCAN)

    top = np.argmax(dopamine * forward)
    bottom = np.argmin(dopamine * reverse)
    assert voltage[top] == pytest.approx(0.6, abs=0.002)
    assert dopamine[top] == pytest.approx(51.9e-9, rel=1e-3)
    assert voltage[bottom] == pytest.approx(-0.2, abs=0.002)
    assert dopamine[bottom] == pytest.approx(-0.6 * 51.9e-9, rel=1e-3)
    assert dopamine[forward].min() > -1e-15
    assert dopamine[reverse].max() < 1e-15


def test_peak_width_at_half_height():
    voltage = np.linspace(0.0, 1.2, 120001)
    shape = scan.adsorption_peak(voltage, 0.6, 0.25)
    above = voltage[shape >= 0.5]
    assert above[-1] - above[0] == pytest.approx(0.25, abs=1e-4)


def test_peaks_through_the_channel(quiet, channel):
    transimpedance = channel.transimpedance(1e6, quiet.code) / 1e6
    oxidation, oxidation_at = quiet.oxidation_peak()
    reduction, reduction_at = quiet.reduction_peak()
    assert oxidation == pytest.approx(51.9e-9 * transimpedance, rel=0.01)
    assert oxidation_at == pytest.approx(0.6, abs=0.03)
    assert reduction == pytest.approx(-0.6 * 51.9e-9 * transimpedance, rel=0.02)
    assert reduction_at == pytest.approx(-0.2, abs=0.03)


def test_peaks_scale_with_concentration(channel, quiet):
    double = scan.run(channel, concentration=2.0, seed=None)
    assert double.oxidation_peak()[0] == pytest.approx(2 * quiet.oxidation_peak()[0], rel=1e-6)


def test_background_subtracts_to_nothing_without_noise(quiet):
    assert np.abs(quiet.current[quiet.hold]).max() < 1e-15


def test_hold_noise_is_seeded_and_plausible(channel, noisy):
    again = scan.run(channel, concentration=1.0, seed=1)
    assert np.array_equal(again.current, noisy.current)
    assert 20e-12 < noisy.hold_noise() < 2e-9
    assert noisy.oxidation_peak()[0] == pytest.approx(51.9e-9, rel=0.05)


# SAMPLING
def test_column_reads_every_50_us_in_the_channel_slot():
    first = scan.sample_times(0)
    assert first.size == 2000
    assert np.diff(first) == pytest.approx(50e-6, rel=1e-9)
    assert first[0] == pytest.approx(1.2e-6)
    assert scan.sample_times(3)[0] == pytest.approx(3 * 1.5625e-6 + 1.2e-6)


def test_trace_holds_the_column_samples(quiet):
    assert np.diff(quiet.time) == pytest.approx(50e-6, rel=1e-9)
    assert np.count_nonzero(quiet.forward) == np.count_nonzero(quiet.reverse) == 85


def test_row_outside_the_frame_fails(channel):
    with pytest.raises(scan.ModelError, match="no row 32"):
        scan.run(channel, seed=None, row=32)


# COMMAND
def test_command_writes_a_small_plot(tmp_path, capsys):
    out = tmp_path / "voltammogram.png"
    scan.main([str(PARAMETERS), str(out), "--seed", "3"])
    printed = capsys.readouterr().out
    assert "from the model, tt parameters" in printed
    assert "oxidation peak" in printed and "hold noise" in printed

    data = out.read_bytes()
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert width <= 640 and height <= 480
    assert len(data) < 100e3


def test_missing_parameter_file_fails(tmp_path):
    out = tmp_path / "voltammogram.png"
    with pytest.raises(SystemExit, match="cannot read the model's parameters"):
        scan.main([str(tmp_path / "absent.json"), str(out)])
    assert not out.exists()


def test_garbled_parameter_file_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(PARAMETERS.read_text().replace('"cdl"', '"cdl_farads"'))
    with pytest.raises(SystemExit, match="no cdl"):
        scan.main([str(broken), str(tmp_path / "voltammogram.png")])
