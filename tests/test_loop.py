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


# START IN LOCK

def test_release_latency_is_the_first_divided_edge_from_its_reference_edge():
    from allstow.loop import release_latency
    reference = 2e-9 + PERIOD * np.arange(30)
    release = reference[20]
    divided = reference[20:] + 1.1e-9
    assert release_latency(reference, divided, release) == pytest.approx(1.1e-9, abs=1e-15)
    # an edge early of its reference edge reads negative, and edges before the release are not counted
    early = np.concatenate(([reference[5] + 0.2e-9], reference[21:] - 0.3e-9))
    assert release_latency(reference, early, release) == pytest.approx(-0.3e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        release_latency(reference, reference[:10] + 1e-9, release)


def test_quiet_drift_is_the_slope_of_the_last_cycles():
    from allstow.loop import QUIET_CYCLES, quiet_drift
    k = np.arange(60)
    assert quiet_drift(5e-12 + 0.3e-12 * k) == pytest.approx(0.3e-12, rel=1e-6)
    assert quiet_drift(5e-12 - 0.3e-12 * k) == pytest.approx(-0.3e-12, rel=1e-6)
    # a transient before the stretch does not count
    settled = np.where(k < 60 - QUIET_CYCLES, 200e-12, 4e-12)
    assert quiet_drift(settled) == pytest.approx(0.0, abs=1e-16)
    with pytest.raises(MeasureError):
        quiet_drift(k[:QUIET_CYCLES - 1] * 1e-12)
    with pytest.raises(MeasureError):
        quiet_drift(np.where(k == 55, np.nan, 0.0))


def test_quiet_stretch_needs_lock_and_the_output_enable_settled():
    from allstow.loop import ENABLE_CYCLES, QUIET_CYCLES, quiet_stretch
    divided = PERIOD * np.arange(80)
    errors = 1e-12 * np.arange(80)
    enable = divided[80 - ENABLE_CYCLES - QUIET_CYCLES] - 1e-9
    assert quiet_stretch(divided, errors, enable - 1e-9, enable) == pytest.approx(errors[-QUIET_CYCLES:])
    assert quiet_stretch(divided, errors, None, enable) is None
    assert quiet_stretch(divided, errors, enable - 1e-9, None) is None
    assert quiet_stretch(divided, errors, enable - 1e-9, enable + PERIOD) is None


def gains(kq=2.5e12, slope_hz_per_v=-4e9, integral=8e-6, proportional=56e-6):
    """A parameter set of one band (band 1) whose tuning line has the given slope through 800 MHz at 0.5 V, with
    the gain per charge fitted at N = 6."""
    return {"kq_low_hz": 0.0, "kq_low_cycles_per_c": 0.0, "kq_low_out_cycles_per_c": 0.0,
            "kq_high_hz": 6 * REFERENCE_HZ, "kq_high_cycles_per_c": kq * 1.2, "kq_high_out_cycles_per_c": kq * 0.8,
            "i_integral_n6": integral, "i_proportional_n6": proportional, "c1": 60e-12,
            "tune_v0": 0.4, "tune_v1": 0.6, "tune_f1_0": 800e6 - 0.1 * slope_hz_per_v,
            "tune_f1_1": 800e6 + 0.1 * slope_hz_per_v}


def test_loop_constants_from_the_fitted_gains():
    from allstow.loop import loop_constants
    volts_per_second, proportional_cycles, integral_cycles = loop_constants(gains(), 1)
    # 2.5e12 cycles/C times 56 uA corrects 1.4e8 ring cycles a second of error, against 4 GHz/V over 7.5 ns
    assert volts_per_second == pytest.approx(1.4e8 * REFERENCE_HZ / 4e9, rel=1e-6)
    assert proportional_cycles == pytest.approx(6 * REFERENCE_HZ / 1.4e8, rel=1e-6)
    assert integral_cycles == pytest.approx(volts_per_second * 60e-12 / 8e-6, rel=1e-6)
    # the gain per charge follows the ring's frequency, so N = 6 at half the fitted point's frequency doubles it
    doubled = dict(gains(), kq_high_hz=12 * REFERENCE_HZ)
    assert loop_constants(doubled, 1)[0] == pytest.approx(volts_per_second / 2, rel=1e-6)
    with pytest.raises(MeasureError):
        loop_constants(gains(integral=0.0), 1)
    with pytest.raises(MeasureError):
        loop_constants({key: value for key, value in gains().items() if key != "c1"}, 1)


def test_offset_response_rises_to_the_held_share_and_decays():
    from allstow.loop import offset_response
    alone = offset_response(5.0, 1e9, 40)
    assert alone[0] == 0.0
    assert alone == pytest.approx(1 - 0.8 ** np.arange(40), rel=1e-6)
    integral = offset_response(5.0, 40.0, 200)
    assert integral[10] < alone[10] and abs(integral[-1]) < 0.05
    with pytest.raises(MeasureError):
        offset_response(0.5, 40.0, 10)
    with pytest.raises(MeasureError):
        offset_response(5.0, -1.0, 10)


def test_preset_correction_lowers_c1_for_a_slow_ring():
    from allstow.loop import PRE_WINDOW_CYCLES, offset_response, preset_correction
    constants = (4.5e6, 5.0, 40.0)
    share = float(np.mean(offset_response(5.0, 40.0, 24)[-PRE_WINDOW_CYCLES:]))
    late = np.concatenate(([1.1e-9], np.full(23, 20e-12)))
    assert preset_correction(late, constants) == pytest.approx(-20e-12 * 4.5e6 / share, rel=1e-6)
    assert preset_correction(-late, constants) == pytest.approx(20e-12 * 4.5e6 / share, rel=1e-6)
    # a C1 start off by 0.2 mV gives the errors of the sampled loop, and the correction takes it back
    offset = 0.2e-3
    errors = offset / 4.5e6 * offset_response(5.0, 40.0, 24)
    assert preset_correction(errors, constants) == pytest.approx(-offset, rel=1e-6)
    with pytest.raises(MeasureError):
        preset_correction(late[:PRE_WINDOW_CYCLES + 1], constants)
    with pytest.raises(MeasureError):
        preset_correction(np.where(np.arange(24) == 20, np.nan, late), constants)


# STEPS OF BOTH SIGNS

def test_record_difference_and_half_sum():
    from allstow.loop import half_sum, record_difference
    k = np.arange(70)
    shared = -100e-12 * np.exp(-k / 4)
    response = 300e-12 * np.exp(-k / 10)
    unstepped = 5e-12 + shared
    plus, minus = unstepped - response, unstepped + 0.9 * response
    assert record_difference(plus, unstepped, 64) == pytest.approx(-response[:64])
    # what both signs share is taken out by the unstepped run, and only the signs' difference is left
    assert half_sum(plus, minus, unstepped, 64) == pytest.approx(-0.05 * response[:64])
    assert half_sum(unstepped + shared - response, unstepped + shared + response, unstepped, 64) == pytest.approx(
        shared[:64])
    with pytest.raises(MeasureError):
        record_difference(plus[:60], unstepped, 64)
    with pytest.raises(MeasureError):
        record_difference(np.where(k == 3, np.nan, plus), unstepped, 64)


def test_each_sign_reads_its_own_bandwidth_against_the_unstepped_run():
    from allstow.loop import PHASE_STEP_S, record_difference
    from allstow.model import transfer
    k = np.arange(70)
    unstepped = 5e-12 - 120e-12 * np.exp(-k / 3)
    for sign, bandwidth in ((1, 5e6), (-1, 8e6)):
        response = sign * PHASE_STEP_S * np.exp(-2 * np.pi * bandwidth * k * PERIOD)
        difference = record_difference(unstepped - response, unstepped, 64)
        assert transfer(difference, sign * PHASE_STEP_S)[0] == pytest.approx(bandwidth, rel=0.05)
        # read with the wrong sign, the response starts at twice the step
        with pytest.raises(MeasureError):
            transfer(difference, -sign * PHASE_STEP_S)


def test_quiet_level_reading_of_a_step_from_lock():
    from allstow.loop import PHASE_STEP_S
    from allstow.model import transfer
    k = np.arange(64)
    level = 6e-12
    errors = level - PHASE_STEP_S * np.exp(-2 * np.pi * 6e6 * k * PERIOD)
    assert transfer(errors, PHASE_STEP_S, baseline_s=level)[0] == pytest.approx(6e6, rel=0.05)
    # half the rate at half the bandwidth
    slower = level - PHASE_STEP_S * np.exp(-2 * np.pi * 3e6 * k * PERIOD)
    assert transfer(slower, PHASE_STEP_S, baseline_s=level)[0] == pytest.approx(3e6, rel=0.05)


def test_bandwidth_difference_in_both_orders():
    from allstow.loop import bandwidth_difference_pct
    assert bandwidth_difference_pct(11e6, 10e6) == pytest.approx(10.0)
    assert bandwidth_difference_pct(10e6, 11e6) == pytest.approx(100 / 11)
    assert bandwidth_difference_pct(5e6, 10e6) == pytest.approx(50.0)
    for bad in ((0.0, 10e6), (10e6, 0.0), (np.nan, 10e6), (10e6, -1e6)):
        with pytest.raises(MeasureError):
            bandwidth_difference_pct(*bad)


def test_sources_carry_the_ratio():
    from allstow.loop import logic_fragment
    four = logic_fragment("sources", VDD, 6, 13, ratio=4).splitlines()
    assert "vnsel1 nsel1 0 0" in four and "vnsel0 nsel0 0 0" in four
    six = logic_fragment("sources", VDD, 6, 13).splitlines()
    assert f"vnsel1 nsel1 0 {VDD:g}" in six and "vnsel0 nsel0 0 0" in six


def test_band_tuning_takes_the_band_alone():
    from types import SimpleNamespace
    from allstow.loop import band_tuning
    table = np.array([[9.0e8, 8.0e8, 7.0e8]])
    params, (fractions, kept) = band_tuning(SimpleNamespace(vdd=1.2), [0.36, 0.42, 0.48], table, 3)
    assert params["tune_v1"] == pytest.approx(0.504)
    assert [params[f"tune_f3_{point}"] for point in range(3)] == pytest.approx([9.0e8, 8.0e8, 7.0e8])
    assert "tune_f0_0" not in params
    assert kept is table and fractions == [0.36, 0.42, 0.48]
