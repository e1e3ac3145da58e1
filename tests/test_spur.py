import numpy as np
import pytest

from allstow.measure import MeasureError, bessel, spur_dbc

REFERENCE_HZ = 133.33e6
RATIO = 6


def clock(periods=40, points=200, beta=0.0, modulation_hz=REFERENCE_HZ, ratio=RATIO, drift_s=0.0):
    """A limited sine at ratio times the reference, phase-modulated by beta (rad peak) at modulation_hz."""
    carrier = ratio * REFERENCE_HZ
    time = np.linspace(0, periods / REFERENCE_HZ, periods * RATIO * points + 1)
    phase = 2 * np.pi * carrier * (time + drift_s * time / time[-1]) + beta * np.sin(2 * np.pi * modulation_hz * time)
    value = 0.6 + 0.6 * np.tanh(3 * np.sin(phase))
    edges = np.arange(periods + 1) / REFERENCE_HZ
    return time, value, edges


def test_phase_modulation_gives_the_bessel_ratio():
    beta = 0.04
    time, value, edges = clock(beta=beta)
    expected = 20 * np.log10(bessel(1, beta) / bessel(0, beta))
    assert expected == pytest.approx(-33.98, abs=0.01)
    assert spur_dbc(time, value, 0.6, edges, RATIO) == pytest.approx(expected, abs=0.05)


def test_twice_the_modulation_reads_6_db_higher():
    time, value, edges = clock(beta=0.01)
    once = spur_dbc(time, value, 0.6, edges, RATIO)
    time, value, edges = clock(beta=0.02)
    assert spur_dbc(time, value, 0.6, edges, RATIO) - once == pytest.approx(6.02, abs=0.05)


def test_modulation_at_twice_the_reference_is_no_reference_spur():
    time, value, edges = clock(beta=0.04, modulation_hz=2 * REFERENCE_HZ)
    assert spur_dbc(time, value, 0.6, edges, RATIO) < -80


def test_a_slow_drift_of_the_phase_leaves_the_spur_low():
    time, value, edges = clock(drift_s=20e-12)
    assert spur_dbc(time, value, 0.6, edges, RATIO) < -60


def test_a_clock_at_another_ratio_fails():
    time, value, edges = clock(ratio=5)
    with pytest.raises(MeasureError):
        spur_dbc(time, value, 0.6, edges, RATIO)


def test_a_short_record_fails():
    time, value, edges = clock(periods=10)
    with pytest.raises(MeasureError):
        spur_dbc(time, value, 0.6, edges, RATIO, periods=32)


def test_a_garbled_record_fails():
    time, value, edges = clock()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        spur_dbc(time, value, 0.6, edges, RATIO)
    with pytest.raises(MeasureError):
        spur_dbc(time[:-1], value, 0.6, edges, RATIO)
