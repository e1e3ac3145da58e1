import numpy as np
import pytest

from allstow.loop import HOLD_CYCLES, REFERENCE_HZ, judge, reference_pwl
from allstow.measure import MeasureError, crossings

VDD = 1.2
PERIOD = 1 / REFERENCE_HZ


def square(time, edges, width):
    """A clock of the given rising edges and high time, with 20 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - width) / 20e-12, 0, 1)
    return VDD * value


def loop_data(error_of_cycle, lock_at, cycles=120, enable_at=None):
    """wrdata columns (time, ref, time, div, time, lock, time, vctrl, time, late[, time, en_out]) of a made-up run."""
    time = np.arange(0, (cycles + 1) * PERIOD, 10e-12)
    reference = 2e-9 + PERIOD * np.arange(cycles)
    divided = reference + np.array([error_of_cycle(k) for k in range(cycles)])
    lock = VDD * (time > lock_at)
    columns = [square(time, reference, PERIOD / 2), square(time, divided, 1e-9), lock, np.full_like(time, 0.53),
               np.zeros_like(time)]
    if enable_at is not None:
        columns.append(VDD * (time > enable_at))
    return np.column_stack([column for series in columns for column in (time, series)])


def test_settling_loop_is_locked_with_its_lock_time():
    step_at = 10 * PERIOD
    data = loop_data(lambda k: 1.5e-9 * np.exp(-(k - 10) / 8) if k >= 10 else 0.0, lock_at=60 * PERIOD)
    figures = judge(data, VDD, step_at)
    assert figures["locked"] == 1
    assert figures["initial_error_ps"] == pytest.approx(1500, rel=0.02)
    assert figures["lock_time_us"] == pytest.approx(50 * PERIOD * 1e6, abs=0.01)
    assert abs(figures["phase_error_ps"]) < 10
    # 1.5 ns exp(-n/8) is within 20 ps of its final value from n = 35 on
    assert figures["settle_us"] == pytest.approx(35 * PERIOD * 1e6, abs=0.01)


def test_late_divided_clock_has_positive_error():
    data = loop_data(lambda k: 0.3e-9 if k >= 10 else 0.0, lock_at=40 * PERIOD)
    early = loop_data(lambda k: -0.3e-9 if k >= 10 else 0.0, lock_at=40 * PERIOD)
    assert judge(data, VDD, 10 * PERIOD)["phase_error_ps"] == pytest.approx(300, rel=0.02)
    assert judge(early, VDD, 10 * PERIOD)["phase_error_ps"] == pytest.approx(-300, rel=0.02)


def test_unsettled_error_is_not_locked():
    data = loop_data(lambda k: 0.3e-9 * np.sin(k / 3) if k >= 10 else 0.0, lock_at=40 * PERIOD)
    figures = judge(data, VDD, 10 * PERIOD)
    assert figures["locked"] == 0
    assert "settle_us" not in figures


def test_lock_flag_needed_and_held():
    settled = lambda k: 0.0
    never = judge(loop_data(settled, lock_at=1.0), VDD, 10 * PERIOD)
    assert never["locked"] == 0 and "lock_time_us" not in never
    late = judge(loop_data(settled, lock_at=(120 - HOLD_CYCLES + 5) * PERIOD), VDD, 10 * PERIOD)
    assert late["locked"] == 0


def test_garbled_data_fails():
    with pytest.raises(MeasureError):
        judge(np.zeros((50, 10)), VDD, 0)
    with pytest.raises(MeasureError):
        judge(np.zeros((1000, 4)), VDD, 0)


def test_reference_phase_step_moves_the_edges_early():
    words = reference_pwl(VDD, 40e-9, step_at=20e-9, step=-1.2e-9).split()
    time = np.array([float(word) for word in words[0::2]])
    value = np.array([float(word) for word in words[1::2]])
    edges = crossings(time, value, VDD / 2)
    periods = np.diff(edges)
    assert periods[0] == pytest.approx(PERIOD, rel=1e-6)
    assert np.min(periods) == pytest.approx(PERIOD - 1.2e-9, rel=1e-6)
    assert np.count_nonzero(np.abs(periods - PERIOD) > 1e-12) == 1


def test_static_offset_is_settled_inside_the_window_only():
    inside = judge(loop_data(lambda k: 0.2e-9 if k >= 10 else 0.0, lock_at=40 * PERIOD), VDD, 10 * PERIOD)
    assert inside["locked"] == 1
    assert inside["static_offset_ps"] == pytest.approx(200, rel=0.02)
    outside = judge(loop_data(lambda k: -0.4e-9 if k >= 10 else 0.0, lock_at=40 * PERIOD), VDD, 10 * PERIOD)
    assert outside["locked"] == 0
    assert outside["static_offset_ps"] == pytest.approx(400, rel=0.02)
    assert outside["phase_error_ps"] == pytest.approx(-400, rel=0.02)


def test_slow_drift_is_not_settled():
    # 2 ps a cycle stays within 100 ps of zero but moves 40 ps over the last 20 cycles
    figures = judge(loop_data(lambda k: 2e-12 * (k - 70) if k >= 10 else 0.0, lock_at=40 * PERIOD), VDD, 10 * PERIOD)
    assert figures["locked"] == 0


def test_output_enable_kick_is_the_largest_move_either_sign():
    for sign in (1, -1):
        kick = lambda k: sign * (30e-12 if 80 <= k < 84 else 10e-12 if k >= 84 else 0.0)
        figures = judge(loop_data(kick, lock_at=40 * PERIOD, enable_at=79.5 * PERIOD + 2e-9), VDD, 10 * PERIOD)
        assert figures["en_out_kick_ps"] == pytest.approx(30, abs=1)
    quiet = judge(loop_data(lambda k: 0.0, lock_at=40 * PERIOD, enable_at=79.5 * PERIOD + 2e-9), VDD, 10 * PERIOD)
    assert quiet["en_out_kick_ps"] == pytest.approx(0, abs=1)


def test_model_error_is_the_largest_gap_over_the_first_error():
    from allstow.loop import model_error
    transistor = np.array([1.0e-9, 0.6e-9, 0.3e-9, 0.1e-9])
    assert model_error(transistor, np.array([1.0e-9, 0.5e-9, 0.3e-9, 0.15e-9, 0.0])) == pytest.approx(10.0)
    assert model_error(-transistor, np.array([-1.0e-9, -0.6e-9, -0.1e-9, -0.1e-9])) == pytest.approx(20.0)
    # a model twice as slow is far off
    assert model_error(transistor, 2 * transistor) == pytest.approx(100.0)


def test_model_error_refuses_short_or_garbled_input():
    from allstow.loop import model_error
    with pytest.raises(MeasureError):
        model_error(np.array([1e-9, 0.5e-9, 0.2e-9]), np.array([1e-9, 0.5e-9]))
    with pytest.raises(MeasureError):
        model_error(np.array([1e-9, np.nan]), np.array([1e-9, 0.5e-9]))
    with pytest.raises(MeasureError):
        model_error(np.array([10e-12, 5e-12]), np.array([10e-12, 5e-12]))


def test_lock_point_finds_the_vctrl_of_a_falling_tuning_line():
    from allstow.loop import LoopError, lock_point
    params = {"tune_v0": 0.3, "tune_v1": 0.7, "tune_f2_0": 1.2e9, "tune_f2_1": 0.4e9}
    assert lock_point(params, 2, 800e6) == pytest.approx(0.5, abs=1e-6)
    assert lock_point(params, 2, 1.0e9) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(LoopError):
        lock_point(params, 2, 2.0e9)
