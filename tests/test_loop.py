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


# START POINT

def test_calibration_band_is_the_count_nearest_256():
    from allstow.loop import calibration_band
    bands = [1.27e9, 0.961e9, 0.614e9, 0.441e9, 0.347e9, 0.282e9, 0.241e9, 0.208e9]
    assert calibration_band(bands) == 1
    # 805 MHz counts 257, 780 MHz counts 249: the nearer count wins, not the nearer to the middle of a list
    assert calibration_band([1.6e9, 0.805e9, 0.780e9, 0.5e9]) == 1
    assert calibration_band([1.6e9, 0.83e9, 0.79e9, 0.5e9]) == 2
    # equally near counts (263 and 249) go to the faster band
    assert calibration_band([0.822e9, 0.78e9]) == 0
    assert calibration_band([0.822e9, 0.78e9], ratio=5) == 1


@pytest.mark.parametrize("bad", [[], [0.8e9, 0.0], [0.8e9, np.nan], [[0.8e9]]])
def test_calibration_band_refuses_garbled_frequencies(bad):
    from allstow.loop import calibration_band
    with pytest.raises(MeasureError):
        calibration_band(bad)


# RING AND RELEASE

def ring_wave(frequencies, at, stop=40e-9, step=5e-12):
    """outp - outn of a ring that runs at frequencies[0] before at and at frequencies[1] after it."""
    time = np.arange(0, stop, step)
    phase = np.where(time < at, frequencies[0] * time, frequencies[0] * at + frequencies[1] * (time - at))
    return time, 0.4 * np.sin(2 * np.pi * phase)


def test_ring_frequency_counts_the_cycles_just_before():
    from allstow.loop import ring_frequency
    time, wave = ring_wave((800e6, 760e6), at=20e-9)
    assert ring_frequency(time, wave, 20e-9) == pytest.approx(800e6, rel=2e-4)
    assert ring_frequency(time, wave, 39e-9) == pytest.approx(760e6, rel=2e-4)
    # the other phase of the pair runs at the same frequency
    assert ring_frequency(time, -wave, 39e-9) == pytest.approx(760e6, rel=2e-4)


def test_ring_frequency_needs_its_cycles():
    from allstow.loop import ring_frequency
    time, wave = ring_wave((800e6, 800e6), at=0.0)
    with pytest.raises(MeasureError):
        ring_frequency(time, wave, 6e-9)
    with pytest.raises(MeasureError):
        ring_frequency(time, np.zeros_like(time) - 0.4, 39e-9)


def test_release_is_the_last_fall_of_div_rst():
    from allstow.loop import fall_time
    time = np.arange(0, 200e-9, 10e-12)
    level = VDD * ((time < 50e-9) | ((time > 80e-9) & (time < 107e-9)))
    assert fall_time(time, level, VDD) == pytest.approx(107e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        fall_time(time, VDD - level, VDD)
    with pytest.raises(MeasureError):
        fall_time(time, np.zeros_like(time), VDD)


# STEPS

def test_reference_edges_and_pulse_keep_the_pwl_timing():
    from allstow.loop import LoopError, reference_edges, reference_pulse
    edges = reference_edges(40e-9, step_at=20e-9, step=-0.6e-9)
    assert np.diff(edges)[0] == pytest.approx(PERIOD, rel=1e-9)
    assert np.min(np.diff(edges)) == pytest.approx(PERIOD - 0.6e-9, rel=1e-9)
    assert edges[edges > 20e-9][0] == pytest.approx(2e-9 + 3 * PERIOD - 0.6e-9, rel=1e-9)
    words = reference_pulse(VDD, 100e-9, PERIOD / 1.0075).strip("[] ").split()
    low, high, first, rise, fall, width, period = (float(word) for word in words)
    assert (low, high, first) == (0.0, VDD, pytest.approx(100e-9))
    assert period == pytest.approx(PERIOD / 1.0075, rel=1e-6)
    assert rise + width == pytest.approx(period / 2, rel=1e-6)
    with pytest.raises(LoopError):
        reference_pulse(VDD, 100e-9, 100e-12)


def test_settling_and_drift_rules():
    from allstow.loop import drift, lock_held, ready_to_end, ready_to_step, settled
    k = np.arange(120)
    decay = 1.3e-9 * np.exp(-k / 8) + 30e-12
    assert settled(decay) and not settled(decay[:30])
    assert drift(decay) == pytest.approx(0.0, abs=1e-13)
    # a tail that moves 10 ps a cycle is neither settled nor still
    ramp = 10e-12 * k
    assert not settled(ramp)
    assert drift(ramp) == pytest.approx(160e-12, rel=1e-6)
    assert drift(-ramp) == pytest.approx(160e-12, rel=1e-6)
    # 0.5 ps a cycle stays within 20 ps over 20 cycles, but drifts 8 ps
    creep = 0.5e-12 * k
    assert settled(creep) and drift(creep) == pytest.approx(8e-12, rel=1e-6)
    divided = k * PERIOD
    assert lock_held(divided, 99.5 * PERIOD) and not lock_held(divided, 100.5 * PERIOD) and not lock_held(divided, None)
    assert ready_to_step(divided, decay, 10 * PERIOD)
    assert not ready_to_step(divided[:50], decay[:50], 10 * PERIOD)
    assert not ready_to_step(divided, ramp, 10 * PERIOD) and not ready_to_step(divided, decay, 110 * PERIOD)
    # settled, but still creeping 8 ps over the last 20 cycles
    assert not ready_to_step(divided, creep, 10 * PERIOD)
    # the frequency step's record ends after its count, with lock high from before the step
    frequency_at = 50 * PERIOD
    assert ready_to_end(decay[:60], 10 * PERIOD, frequency_at) and not ready_to_end(decay[:59], 10 * PERIOD, frequency_at)
    assert not ready_to_end(decay[:60], 55 * PERIOD, frequency_at) and not ready_to_end(decay[:60], None, frequency_at)
    with pytest.raises(MeasureError):
        drift(decay[:10])


def test_detrended_takes_out_the_creep_before_the_step():
    from allstow.loop import detrended
    before = 300e-12 - 1.5e-12 * np.arange(40)
    response = 200e-12 * (1 - np.exp(-np.arange(30) / 3)) * np.exp(-np.arange(30) / 60)
    after = before[-1] - 1.5e-12 * (1 + np.arange(30)) + response
    moves = detrended(before, after)
    assert moves == pytest.approx(response - response[0], abs=0.2e-12)
    # a creep upwards is taken out the other way
    assert detrended(-before, -after) == pytest.approx(-(response - response[0]), abs=0.2e-12)
    with pytest.raises(MeasureError):
        detrended(before[:10], after)
    with pytest.raises(MeasureError):
        detrended(before, after[:1])


def test_frequency_model_error_is_the_largest_gap_over_the_move():
    from allstow.loop import frequency_model_error
    transistor = np.array([30e-12, 130e-12, 230e-12, 180e-12, 100e-12])
    # each is taken from its own error at the step, so a model in its own lock 30 ps lower agrees
    assert frequency_model_error(transistor, transistor - 30e-12) == pytest.approx(0.0, abs=1e-9)
    assert frequency_model_error(transistor, transistor + np.array([0, 0, 20e-12, 0, 0])) == pytest.approx(10.0)
    # the same move downwards, and a model that moves twice as far
    assert frequency_model_error(-transistor, -transistor) == pytest.approx(0.0, abs=1e-9)
    assert frequency_model_error(transistor, 2 * transistor) == pytest.approx(100.0)
    assert frequency_model_error(transistor, 60e-12 - transistor) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        frequency_model_error(transistor, transistor[:3])
    with pytest.raises(MeasureError):
        frequency_model_error(np.full(5, 30e-12), np.full(5, 30e-12))
    with pytest.raises(MeasureError):
        frequency_model_error(transistor, np.array([0, np.nan, 0, 0, 0]))


def first_order_errors(bandwidth, first, offset, cycles=300):
    """A first-order loop's phase error from first at its first cycle down to offset."""
    return offset + (first - offset) * np.exp(-2 * np.pi * bandwidth * np.arange(cycles) * PERIOD)


def test_step_transfer_reads_bandwidth_from_the_first_error():
    from allstow.loop import step_transfer
    for first, offset in ((1.3e-9, 30e-12), (-1.3e-9, -20e-12)):
        bandwidth, peaking = step_transfer(first_order_errors(5e6, first, offset))
        assert bandwidth == pytest.approx(5e6, rel=0.05)
        assert peaking < 0.05
    assert step_transfer(first_order_errors(10e6, 1.3e-9, 0.0))[0] == pytest.approx(10e6, rel=0.05)
    with pytest.raises(MeasureError):
        step_transfer(first_order_errors(5e6, 1.3e-9, 0.0, cycles=30))
    with pytest.raises(MeasureError):
        step_transfer(np.full(100, 30e-12))


def test_step_records_split_at_the_frequency_step():
    from allstow.loop import first_edge, step_records
    data = loop_data(lambda k: 0.5e-9 if k >= 10 else 0.1e-9, lock_at=40 * PERIOD)
    divided, errors, paired, reference = step_records(data, VDD, 10 * PERIOD)
    assert errors[0] == pytest.approx(0.5e-9, rel=0.02)
    at = first_edge(reference, 2e-9 + 50.5 * PERIOD)
    assert at == pytest.approx(2e-9 + 51 * PERIOD, abs=20e-12)
    assert np.count_nonzero(paired >= at) == 120 - 51
    with pytest.raises(MeasureError):
        first_edge(reference, 1.0)


def test_judge_takes_lock_from_the_phase_step_before_the_frequency_step():
    # 1.2 ns exp(-n/5) is within 20 ps from cycle 31 on; after cycle 70 a frequency step's 200 ps
    # tail is still moving when the run ends, and lock and the offset come from before it
    def error(k):
        if k < 10:
            return 0.0
        if k < 70:
            return 1.2e-9 * np.exp(-(k - 10) / 5)
        return 200e-12 * np.exp(-(k - 70) / 40)
    frequency_at = 2e-9 + 69.75 * PERIOD
    figures = judge(loop_data(error, lock_at=30 * PERIOD), VDD, 10 * PERIOD, frequency_at)
    assert figures["locked"] == 1
    assert figures["settle_us"] == pytest.approx((2e-9 + 21 * PERIOD) * 1e6, abs=0.002)
    assert figures["static_offset_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["frequency_record_us"] > 0
    # judged at the end instead, the tail has not settled
    assert judge(loop_data(error, lock_at=30 * PERIOD), VDD, 10 * PERIOD)["locked"] == 0
    # lock that drops in the frequency step and rises again is not held
    assert judge(loop_data(error, lock_at=80 * PERIOD), VDD, 10 * PERIOD, frequency_at)["locked"] == 0


def test_model_frequency_step_moves_the_error_with_its_sign(tmp_path):
    from pathlib import Path
    from allstow.loop import FREQUENCY_STEP, MODEL_LOCK_CYCLES, RATIO, lock_point
    from allstow.model import frequency_step, read_params
    params = Path(__file__).resolve().parent.parent / "model" / "params" / "typical.txt"
    vctrl = lock_point(read_params(params), 1, RATIO * REFERENCE_HZ)
    moves = {}
    for step in (FREQUENCY_STEP, -FREQUENCY_STEP):
        errors = frequency_step(params, 1, RATIO - 4, vctrl, step, 60, folder=tmp_path, initial_error_s=30e-12,
                                settle_cycles=MODEL_LOCK_CYCLES)
        moves[step] = errors - errors[0]
    # the reference gains 60 ps a cycle, so the divided clock falls behind and the error rises
    rise, fall = moves[FREQUENCY_STEP], moves[-FREQUENCY_STEP]
    assert rise[1] == pytest.approx(FREQUENCY_STEP / REFERENCE_HZ, rel=0.2)
    assert 150e-12 < np.max(rise) < 300e-12
    assert -300e-12 < np.min(fall) < -150e-12
    # with no step, the locked start holds its first error and the loop takes it back to its own
    # small offset, with no drift of its own (C1 is not moved by a hold it never had)
    resting = frequency_step(params, 1, RATIO - 4, vctrl, 0.0, 20, folder=tmp_path, initial_error_s=30e-12)
    assert resting[0] == pytest.approx(30e-12, abs=2e-12) and abs(resting[-1]) < 10e-12


def test_controls_high_in_reset_are_held_until_the_first_clock_edge():
    from allstow.loop import COSIM_OUTPUTS, PLL_CONTROLS, logic_fragment, reset_high

    assert reset_high(5, ratio=6) == {"band2", "band0", "nsel1", "en_analog", "div_rst"}
    assert reset_high(0, ratio=4) == {"en_analog", "div_rst"}
    lines = logic_fragment("cosim", VDD, 5, 13, "bench.so").splitlines()
    held = [line for line in lines if line.split(" ")[0].endswith("_held")]
    assert sorted(line.split(" ")[0] for line in held) == sorted(f"a{name}_held" for name in reset_high(5))
    assert all("reset_levels_d" in line for line in held)
    # every control still reaches the pll through one dac, the held ones from their OR
    for name in COSIM_OUTPUTS:
        if name in PLL_CONTROLS:
            source = f"{name}_held_d" if name in reset_high(5) else f"{name}_d"
            assert f"a{name}_out [{source}] [{name}] logic_dac" in lines
    level = next(line for line in lines if line.startswith("vreset_levels"))
    # high through the first edge at 2 ns and low half a reference cycle after it
    assert f"pwl(0 {VDD:g} 5.7501e-09 {VDD:g}" in level
