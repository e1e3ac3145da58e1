import math

import pytest

from allstow.sizing import closed_loop_figures, damping, equivalent_resistance, natural_frequency


def textbook_bandwidth(omega_n, zeta):
    a = 1 + 2 * zeta ** 2
    return omega_n / 2 / math.pi * math.sqrt(a + math.sqrt(a * a + 1))


def test_second_order_loop_matches_the_textbook():
    integral, kvco, ratio, c_one = 28e-6, 1e9, 6, 30e-12
    resistance = 7.4e3
    omega_n = natural_frequency(integral, kvco, ratio, c_one)
    assert omega_n / 2 / math.pi == pytest.approx(2.0e6, rel=0.01)
    zeta = damping(resistance, c_one, omega_n)
    assert zeta == pytest.approx(1.39, rel=0.01)
    # proportional pump equal to the integral one, so R_b is the whole resistance; C2 vanishing
    bandwidth, peaking = closed_loop_figures(integral, integral, kvco, kvco, resistance, c_one, 1e-18, ratio)
    assert bandwidth == pytest.approx(textbook_bandwidth(omega_n, zeta), rel=0.01)
    assert 0.6 < peaking < 0.9  # about 0.74 dB at this damping


def test_less_damping_peaks_more():
    args = dict(kvco=1e9, kbias=1e9, rbias=2e3, c_one=30e-12, c_two=1e-18, ratio=6)
    _, low = closed_loop_figures(28e-6, 28e-6 * 1.5, **args)
    _, high = closed_loop_figures(28e-6, 28e-6 * 6, **args)
    assert low > high


def test_equivalent_resistance_scales_with_the_pump_ratio_and_gains():
    assert equivalent_resistance(25e-6, 150e-6, 1e9, 0.5e9, 2e3) == pytest.approx(6e3)
    assert equivalent_resistance(150e-6, 25e-6, 1e9, 0.5e9, 2e3) == pytest.approx(2e3 / 6 / 2)
