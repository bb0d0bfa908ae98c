import math

import pytest

from lerpot.benches.function import row_waveform
from lerpot.benches.modechange import GAIN_GAP, TRIM_GAP, sequence, trim_steps
from lerpot.measure import MeasureError, at, excursion, largest_step, mean_after, settling_time

RAMP_TIME = [0.0, 1e-6, 2e-6, 3e-6]
RAMP = [0.0, 1.0, 2.0, 3.0]


# INTERPOLATION
def test_value_between_points():
    assert at(RAMP_TIME, RAMP, 1.5e-6) == pytest.approx(1.5)
    assert at(RAMP_TIME, RAMP, 0.25e-6) == pytest.approx(0.25)


def test_end_of_run_takes_the_last_point():
    assert at(RAMP_TIME, RAMP, 3e-6) == 3.0


@pytest.mark.parametrize("instant", [-1e-6, 4e-6])
def test_instant_outside_the_run_fails(instant):
    with pytest.raises(MeasureError, match="outside the run"):
        at(RAMP_TIME, RAMP, instant)


def test_empty_or_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="empty"):
        at([], [], 0.0)
    with pytest.raises(MeasureError, match="not a finite number"):
        at(RAMP_TIME, [0.0, math.nan, 2.0, 3.0], 1e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        at([0.0, 2e-6, 1e-6, 3e-6], RAMP, 1e-6)


# AVERAGE
def test_mean_of_a_step():
    # 1 V for 1 us, then 3 V for 3 us: trapezoids over the edge give 2.5 V from 1 us on
    time = [0.0, 1e-6, 1e-6 + 1e-12, 4e-6]
    values = [1.0, 1.0, 3.0, 3.0]
    assert mean_after(time, values, 0.0) == pytest.approx(2.5, rel=1e-5)
    assert mean_after(time, values, 1e-6 + 1e-12) == pytest.approx(3.0)


def test_mean_needs_two_points():
    with pytest.raises(MeasureError, match="fewer than two"):
        mean_after(RAMP_TIME, RAMP, 3e-6)


# CODE SWEEP
def test_largest_step_picks_the_worst_in_either_order():
    rising = [1e6 + 15e3 * code for code in range(8)]
    early = rising[:]
    early[3] += 4e3                                    # step 2 to 3 is 19 k
    late = rising[:]
    late[6] += 4e3                                     # step 5 to 6 is 19 k
    for ohms in (early, late):
        step, monotonic = largest_step(ohms, 1e6, range(0, 8))
        assert step == pytest.approx(0.019)
        assert monotonic


def test_steps_outside_the_window_are_not_judged_but_break_monotonicity():
    ohms = [1e6 + 15e3 * code for code in range(8)]
    ohms[1] = ohms[0] - 1e3
    step, monotonic = largest_step(ohms, 1e6, range(2, 8))
    assert step == pytest.approx(0.015)
    assert not monotonic


# ROW SELECTS
def test_rows_make_before_break():
    first, second = row_waveform(0), row_waveform(1)
    rise = next(time for time, high in second if high)
    fall = next(time for time, high in first[1:] if not high)
    assert rise < 1.5625e-6 <= fall
    assert fall - rise == pytest.approx(30e-9)
    assert first[0] == (0, True) and second[0] == (0, False)


# EXCURSION
KICK_TIME = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]


def test_excursion_keeps_the_larger_side_with_its_sign():
    up_first = [1.65, 1.65, 1.692, 1.62, 1.65, 1.65]        # +42 mV, then -30 mV
    down_first = [1.65, 1.65, 1.608, 1.68, 1.65, 1.65]      # -42 mV, then +30 mV
    assert excursion(KICK_TIME, up_first, 1e-6) == pytest.approx(0.042)
    assert excursion(KICK_TIME, down_first, 1e-6) == pytest.approx(-0.042)
    late = [1.65, 1.65, 1.62, 1.692, 1.65, 1.65]            # -30 mV, then +42 mV
    assert excursion(KICK_TIME, late, 1e-6) == pytest.approx(0.042)


def test_excursion_counts_from_the_value_at_its_start():
    values = [1.0, 1.1, 1.2, 1.3, 1.2, 1.1]
    assert excursion(KICK_TIME, values, 0.5e-6) == pytest.approx(0.25)
    assert excursion(KICK_TIME, values, 3.5e-6) == pytest.approx(-0.15)


def test_excursion_stays_inside_its_window():
    values = [1.0, 1.0, 1.5, 1.0, 1.1, 1.0]
    assert excursion(KICK_TIME, values, 3e-6, 5e-6) == pytest.approx(0.1)
    assert excursion(KICK_TIME, values, 0.0, 1.5e-6) == pytest.approx(0.25)


def test_excursion_of_a_bad_waveform_fails():
    with pytest.raises(MeasureError, match="empty"):
        excursion([], [], 0.0)
    with pytest.raises(MeasureError, match="not a finite number"):
        excursion(KICK_TIME, [1.0, math.inf, 1.0, 1.0, 1.0, 1.0], 0.0)
    with pytest.raises(MeasureError, match="outside the run"):
        excursion(KICK_TIME, [1.0] * 6, -1e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        excursion(KICK_TIME, [1.0] * 6, 0.0, 6e-6)
    with pytest.raises(MeasureError, match="not after its start"):
        excursion(KICK_TIME, [1.0] * 6, 3e-6, 2e-6)


# SETTLING
def test_settling_of_a_ramp():
    # 0 to 10 mV over 10 us, then flat: within 1 mV of the end from 9 us on
    time = [0.0, 10e-6, 50e-6]
    rising = [0.0, 0.010, 0.010]
    falling = [0.010, 0.0, 0.0]
    assert settling_time(time, rising, 0.0, 1e-3) == pytest.approx(9e-6)
    assert settling_time(time, falling, 0.0, 1e-3) == pytest.approx(9e-6)
    assert settling_time(time, rising, 2e-6, 1e-3) == pytest.approx(7e-6)
    assert settling_time(time, rising, 0.0, 2e-3) == pytest.approx(8e-6)


def test_settling_ends_at_the_last_exit_from_the_band():
    # +2 mV over, back inside, then 1.5 mV under until it crosses -1 mV at 8.333 us
    time = [0.0, 5e-6, 6e-6, 8e-6, 9e-6, 20e-6]
    values = [0.0, 0.012, 0.0105, 0.0085, 0.010, 0.010]
    assert settling_time(time, values, 0.0, 1e-3) == pytest.approx(8e-6 + 1e-6 / 3)


def test_a_settled_waveform_takes_no_time():
    assert settling_time(KICK_TIME, [1.0, 1.0005, 1.0, 0.9995, 1.0, 1.0], 0.0, 1e-3) == 0.0


def test_settling_of_a_bad_waveform_fails():
    with pytest.raises(MeasureError, match="not positive"):
        settling_time(KICK_TIME, [1.0] * 6, 0.0, 0.0)
    with pytest.raises(MeasureError, match="not a finite number"):
        settling_time(KICK_TIME, [1.0, 1.0, math.nan, 1.0, 1.0, 1.0], 0.0, 1e-3)
    with pytest.raises(MeasureError, match="times against"):
        settling_time(KICK_TIME, [1.0] * 5, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="not after its start"):
        settling_time(KICK_TIME, [1.0] * 6, 5e-6, 1e-3)


# TRIM SEQUENCE
def test_trim_bits_change_one_at_a_time_from_the_top():
    steps = trim_steps(16, 15)
    assert [delay for delay, _ in steps] == [index * TRIM_GAP for index in range(5)]
    assert [pins for _, pins in steps] == [{"trim0_4": False}, {"trim0_3": True}, {"trim0_2": True},
                                           {"trim0_1": True}, {"trim0_0": True}]
    assert trim_steps(20, 17) == [(0, {"trim0_2": False}), (TRIM_GAP, {"trim0_0": True})]
    assert trim_steps(9, 9) == []


def test_gain_pins_switch_together_ahead_of_the_trim():
    assert sequence((1e6, 16), (100e3, 16)) == [(0, {"gain1": False, "gain0": False})]
    assert sequence((200e3, 16), (500e3, 17)) == [(0, {"gain1": True, "gain0": False}),
                                                  (GAIN_GAP, {"trim0_0": True})]
