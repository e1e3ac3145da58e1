import numpy as np
import pytest

from allstow.measure import (MeasureError, band_figures, crossings, duty_cycle, frequency, phase_errors,
                             read_band_log, settle_time)


def square(frequency_hz, duty, cycles, points=200, delay=0.0):
    time = np.linspace(0, cycles / frequency_hz, cycles * points + 1)
    phase = ((time - delay) * frequency_hz) % 1.0
    return time, np.where(phase < duty, 1.2, 0.0) + 1e-9 * time


# EDGES

def test_frequency_of_a_sine():
    time = np.linspace(0, 20e-9, 20001)
    value = 0.6 + 0.4 * np.sin(2 * np.pi * 800e6 * time)
    assert frequency(time, value, 0.6) == pytest.approx(800e6, rel=1e-4)


def test_frequency_is_not_doubled_by_falling_edges():
    time, value = square(533.3e6, 0.5, 12)
    assert frequency(time, value, 0.6) == pytest.approx(533.3e6, rel=1e-3)


def test_rising_and_falling_edges_are_told_apart():
    time = np.linspace(0, 1, 11)
    value = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1], dtype=float)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.15, 0.75])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([0.45])


def test_repeated_time_points_are_merged():
    assert crossings([0, 1, 1, 2], [0, 0, 1, 1], 0.5) == pytest.approx([1.0])


def test_duty_cycle_of_a_known_square():
    time, value = square(800e6, 0.47, 10, points=1000)
    assert duty_cycle(time, value, 0.6, start=1e-9) == pytest.approx(0.47, abs=2e-3)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasureError):
        frequency([0, 1, 2, 3], [0, 0, 0, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "both")


# PHASE AND LOCK

def test_phase_error_sign_follows_the_late_clock():
    reference = np.arange(10) * 7.5e-9
    late, _ = phase_errors(reference, reference[2:] + 0.3e-9)
    early, _ = phase_errors(reference, reference[2:] - 0.3e-9)
    assert np.all(late == pytest.approx(0.3e-9))
    assert np.all(early == pytest.approx(-0.3e-9))


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        phase_errors([1e-9], [1e-9])
    with pytest.raises(MeasureError):
        phase_errors([2e-9, 1e-9], [1e-9])


def test_settle_time_is_after_the_last_excursion():
    times = np.arange(10.0)
    errors = np.array([5, -4, 3, 0.1, 2, 0.05, -0.05, 0.02, 0.01, 0.0])
    assert settle_time(times, errors, 0.5, hold=3) == 5.0
    assert settle_time(times, errors, 0.5, hold=6) is None


# RING BANDS

def bands_from(lo, hi):
    return {**{(band, "lo"): value for band, value in enumerate(lo)}, **{(band, "hi"): value for band, value in enumerate(hi)}}


def test_band_figures_by_hand():
    lo = [1200e6, 1000e6, 850e6, 720e6, 620e6, 540e6, 470e6, 420e6]
    hi = [900e6, 760e6, 640e6, 550e6, 470e6, 410e6, 360e6, 320e6]
    figures = band_figures(bands_from(lo, hi))
    assert figures["fmin"] == 320e6
    assert figures["fmax"] == 1200e6
    # bands 3 and 4: (620 - 550) / min(170, 150)
    assert figures["overlaps_pct"][3] == pytest.approx(100 * 70 / 150)
    # bands 0 and 1: (1000 - 900) / min(300, 240), the least of the seven
    assert figures["overlap_pct"] == pytest.approx(100 * 100 / 240)


def test_overlap_takes_the_worst_pair_in_either_order():
    lo = [1200e6, 1000e6, 850e6, 720e6, 620e6, 540e6, 470e6, 420e6]
    hi = [900e6, 760e6, 640e6, 550e6, 470e6, 410e6, 360e6, 320e6]
    first = band_figures(bands_from(lo, hi))["overlap_pct"]
    hi_gap = list(hi)
    hi_gap[0] = 990e6  # bands 0 and 1 now barely overlap
    assert band_figures(bands_from(lo, hi_gap))["overlap_pct"] == pytest.approx(100 * 10 / 210)
    hi_gap = list(hi)
    hi_gap[6] = 445e6  # bands 6 and 7 barely overlap, at the other end
    assert band_figures(bands_from(lo, hi_gap))["overlap_pct"] == pytest.approx(100 * -25 / 25)
    assert first > 40


def test_a_gap_between_bands_is_negative_overlap():
    lo = [1000e6, 700e6]
    hi = [800e6, 600e6]
    assert band_figures(bands_from(lo, hi), bands=2)["overlap_pct"] == pytest.approx(-100 * 100 / 100)


def test_swapped_window_ends_fail():
    lo = [1000e6, 700e6]
    hi = [800e6, 600e6]
    with pytest.raises(MeasureError):
        band_figures(bands_from(hi, lo), bands=2)


def test_missing_band_fails():
    frequencies = bands_from([1e9] * 8, [0.8e9] * 8)
    del frequencies[5, "hi"]
    with pytest.raises(MeasureError, match="band 5 at V_hi"):
        band_figures(frequencies)


def test_band_log_is_read_and_garble_fails():
    text = "f_b0_lo = 1.2e9\nf_b0_hi   =  9.0e+08\nother = 3\n"
    assert read_band_log(text) == {(0, "lo"): 1.2e9, (0, "hi"): 0.9e9}
    with pytest.raises(MeasureError):
        read_band_log("f_b0_lo = nan(ind)\n")
    with pytest.raises(MeasureError):
        read_band_log("nothing here\n")
