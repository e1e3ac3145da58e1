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


# TWO RUNS

def test_lock_point_reads_the_last_point_near_800_mhz():
    from allstow.loop import LoopError, read_lock_point
    text = "point 0.53 8.2e8\npoint 0.535 8.0e8\npoint 0.5349 8.0001e8\n"
    volts, slope = read_lock_point(text)
    assert volts == pytest.approx(0.5349)
    assert slope == pytest.approx(-4e9)
    with pytest.raises(LoopError):
        read_lock_point("point 0.53 7.8e8\npoint 0.535 7.9e8\npoint 0.5382 8.0001e8\n")
    with pytest.raises(LoopError):
        read_lock_point("point 0.53 7.8e8\npoint 0.535 7.9e8\n")
    with pytest.raises(LoopError):
        read_lock_point("point 0.53 8.0e8\n")


def test_ring_counts_edges_between_divided_edges():
    from allstow.loop import ring_counts
    time = np.arange(0, 30e-9, 5e-12)
    ring = np.sin(2 * np.pi * 800e6 * time + 0.3)
    divided = np.array([1e-9, 1e-9 + 7.5e-9, 1e-9 + 15e-9, 1e-9 + 22.5e-9])
    assert ring_counts(time, ring, -ring, divided) == [6, 6, 6]
    # a divider that slips one ring cycle shows it
    assert ring_counts(time, ring, -ring, divided + np.array([0, 0, 1.25e-9, 1.25e-9])) == [6, 7, 6]


def test_correction_must_shrink_the_error_from_the_first_cycle():
    from allstow.loop import corrected
    assert corrected([200e-12, 150e-12, 100e-12, 60e-12])
    assert corrected([-200e-12, -150e-12, -100e-12, -60e-12])
    assert not corrected([200e-12, 250e-12, 300e-12, 350e-12])
    assert not corrected([-200e-12, -150e-12, -100e-12, -250e-12])


def test_release_offset_is_the_first_divided_edge_against_the_reference_before_it():
    from allstow.loop import release_offset
    data = loop_data(lambda k: 0.9e-9, lock_at=1.0, cycles=20)
    release = 2e-9 + 8 * PERIOD + 0.2e-9
    assert release_offset(data, VDD, release) == pytest.approx(0.9e-9, abs=5e-12)
    with pytest.raises(MeasureError):
        release_offset(data, VDD, 1.0)


def test_ten_cycles_gives_ten_errors_after_the_step():
    from allstow.loop import ten_cycles
    data = loop_data(lambda k: 200e-12 * 0.8 ** max(k - 10, 0), lock_at=1.0, cycles=30)
    ring = np.sin(2 * np.pi * 800e6 * (data[:, 0] - 2e-9 - 0.2e-9))
    data = np.column_stack([data] + [np.column_stack([data[:, 0], 0 * data[:, 0]])] * 4 +
                           [np.column_stack([data[:, 0], ring, data[:, 0], -ring])])
    errors, counts = ten_cycles(data, VDD, 10.5 * PERIOD)
    assert errors.size == 10
    assert errors[0] == pytest.approx(200e-12 * 0.8, abs=2e-12)
    assert counts == [6] * 10
    with pytest.raises(MeasureError):
        ten_cycles(data, VDD, 25 * PERIOD)


def test_settling_cells_replace_the_ring_core_only():
    from allstow.loop import LoopError, settling_cells
    params = {"vbp_tau_s": 8e-9, "c2": 16e-12, "kq_low_hz": 4.4e8, "kq_high_hz": 9.1e8, "kq_low_cycles_per_c": 2.7e11,
              "kq_high_cycles_per_c": 5.9e11, "kq_low_out_cycles_per_c": 3.5e11, "kq_high_out_cycles_per_c": 7.5e11, "tune_v0": 0.43, "tune_v1": 0.58}
    params.update({f"tune_f{band}_{point}": (2.0 - 0.2 * band - 0.5 * point) * 1e9 for band in range(8) for point in (0, 1)})
    cells = "\n".join([".subckt vco vdd vss vctrl vbp vbn band[2] band[1] band[0] en outp outn", "XMLV vbp vbp vdd vdd m",
                       "xstage1 vdd vss vbp vbn en outn outp n8 n9 vco_stage", "xband1p n8 band[2] band[1] band[0] vss vco_band",
                       "cwn1p n8 vss 8f", ".ends", ".subckt divider vdd vss inp inn nsel[1] nsel[0] en rst div", "x1 a b c",
                       ".ends", ".subckt outbuf vdd vss inp inn en en_bias clk_out", ".ends", ".subckt pfd a b", ".ends"])
    text = settling_cells(cells, params)
    assert "XMLV vbp vbp vdd vdd m" in text
    assert "xstage1" not in text and "xband1p" not in text and "cwn1p" not in text
    assert "xcore vss vctrl vbp band[2] band[1] band[0] en outp outn vco_core" in text
    assert ".subckt pfd a b" in text
    assert text.lower().count(".subckt divider") == 1 and "bdiv div" in text
    # 8e-9 / 16e-12 = 500 ohm
    assert "/ 500 *" in text
    with pytest.raises(LoopError):
        settling_cells(cells.replace("xstage1", "xother").replace("xband1p", "xo2").replace("cwn1p", "co3"), params)


def test_ring_frequency_from_the_top_deck_and_refused_while_settling():
    from allstow.loop import ring_frequency
    time = np.arange(0, 60e-9, 5e-12)
    ring = np.sin(2 * np.pi * 790e6 * time)
    columns = [time] * 19 + [ring, time, -ring]
    data = np.column_stack(columns)
    assert ring_frequency(data, 20e-9, 55e-9) == pytest.approx(790e6, rel=1e-4)
    chirp = np.sin(2 * np.pi * (700e6 * time + 2e15 * time ** 2))
    with pytest.raises(MeasureError):
        ring_frequency(np.column_stack([time] * 19 + [chirp, time, -chirp]), 20e-9, 55e-9)
    with pytest.raises(MeasureError):
        ring_frequency(data, 20e-9, 22e-9)
