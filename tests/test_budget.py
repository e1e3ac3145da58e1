import math

import numpy as np
import pytest

from allstow import budget
from allstow.measure import MeasureError

F0 = 800e6


# INTEGRATION

def test_flat_phase_noise_integrates_to_its_closed_form():
    frequency = np.geomspace(10e3, 40e6, 50)
    density = budget.phase_density_from_dbc(np.full(frequency.size, -100.0))
    expected = math.sqrt(2 * 1e-10 * (40e6 - 10e3)) / (2 * math.pi * F0)
    assert budget.jitter_s(frequency, density, F0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(17.79e-12, rel=1e-3)


def test_one_over_f_squared_integrates_to_its_closed_form():
    frequency = np.geomspace(1e3, 1e8, 11)
    density = budget.phase_density_from_dbc(-80.0 - 20 * np.log10(frequency / 100e3))
    area = 2 * 1e-8 * (100e3) ** 2 * (1 / 10e3 - 1 / 40e6)
    assert budget.integrate(frequency, density) == pytest.approx(area, rel=1e-9)
    # a straight trapezoid on so coarse a grid reads far more
    assert np.trapezoid(density[(frequency >= 10e3) & (frequency <= 40e6)],
                        frequency[(frequency >= 10e3) & (frequency <= 40e6)]) > 1.5 * area


def test_integration_takes_only_the_band():
    frequency = np.array([1e3, 1e4, 4e7, 1e9])
    density = np.array([1.0, 1.0, 1.0, 1.0])
    assert budget.integrate(frequency, density) == pytest.approx(4e7 - 1e4)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 4e7], [1.0, -1.0]),
    ([1e4, 4e7], [1.0, float("nan")]),
    ([2e4, 4e7], [1.0, 1.0]),
    ([1e4, 2e7], [1.0, 1.0]),
    ([4e7, 1e4], [1.0, 1.0]),
    ([1e4], [1.0]),
])
def test_integration_refuses_a_bad_spectrum(frequency, density):
    with pytest.raises(MeasureError):
        budget.integrate(np.array(frequency), np.array(density))


# RING

def test_ring_density_adds_white_noise_by_its_mean_square_sensitivity():
    grid = np.array([1e5, 1e6])
    h = np.array([1e13, -1e13, 0.0, 0.0])
    white = np.full(4, 1e-22)
    density = budget.ring_density(grid, h, np.tile(white[:, None], (1, 2)), white)
    expected = budget.RING_NODES * 0.5 * 1e26 * 1e-22 / (2 * np.pi * grid) ** 2
    assert density == pytest.approx(expected, rel=1e-12)


def test_ring_density_takes_flicker_through_the_mean_sensitivity():
    grid = np.array([1e5])
    white = np.zeros(4)
    flicker = np.full((4, 1), 1e-20)
    balanced = budget.ring_density(grid, np.array([1e13, -1e13, 1e13, -1e13]), flicker, white)
    one_sided = budget.ring_density(grid, np.full(4, 1e13), flicker, white)
    assert balanced[0] == pytest.approx(0.0, abs=1e-30)
    assert one_sided[0] == pytest.approx(budget.RING_NODES * 1e26 * 1e-20 / (2 * np.pi * 1e5) ** 2)


# IMPULSE SENSITIVITY

def kick_runs(plan, gamma, period=1.25e-9, q_max=50e-15, capacitance=80e-15, step=2e-12):
    """Twin and kicked records of a ring of a known sensitivity gamma(phase) (Gamma, normalized to q_max):
    each kick advances the kicked ring by gamma * q / q_max radians and lifts the node by q / C."""
    stop = plan[-1][0] + budget.KICK_SPACING_S + 2e-9
    t = np.arange(0.0, stop, step)
    lag = np.zeros_like(t)
    lift = np.zeros_like(t)
    for moment, charge in plan:
        phase = ((moment + budget.KICK_WIDTH_S / 2) / period) % 1.0
        shift = -gamma(phase) * charge / q_max / (2 * np.pi) * period
        lag += np.where(t > moment + budget.KICK_WIDTH_S, shift, 0.0)
        lift += np.where((t > moment + budget.KICK_WIDTH_S) & (t < moment + 50e-12), charge / capacitance, 0.0)
    swing = 0.3 * np.sin(2 * np.pi * t / period)
    twin = np.column_stack([t, np.sin(2 * np.pi * t / period), t, 0.9 + swing])
    kicked = np.column_stack([t, np.sin(2 * np.pi * (t - lag) / period), t, 0.9 + swing + lift])
    return twin, kicked, q_max, capacitance


def test_isf_reader_recovers_a_known_sensitivity():
    plan = budget.kick_plan(1.25e-9)
    gamma = lambda phase: 0.2 + 0.8 * np.sin(2 * np.pi * phase)
    twin, kicked, q_max, capacitance = kick_runs(plan, gamma)
    phases, shifts, charges, period, found_capacitance, swing = budget.read_isf(twin, kicked, plan)
    assert period == pytest.approx(1.25e-9, rel=1e-4)
    assert found_capacitance == pytest.approx(capacitance, rel=0.02)
    assert swing == pytest.approx(0.6, rel=0.01)
    figures = budget.isf_figures(phases, shifts, charges, period, capacitance, q_max / capacitance)
    assert figures["q_max"] == pytest.approx(q_max)
    assert figures["gamma_dc"] == pytest.approx(0.2, abs=0.02)
    assert figures["gamma_rms"] == pytest.approx(math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2), rel=0.03)
    assert figures["linearity"] < 0.02
    positive = figures["phases"][np.argmax(figures["h"])]
    assert positive == pytest.approx(0.25, abs=0.05)


def test_isf_reader_reports_a_kick_that_is_not_linear():
    plan = budget.kick_plan(1.25e-9)
    twin, kicked, q_max, capacitance = kick_runs(plan, lambda phase: np.sin(2 * np.pi * phase))
    halves = [moment for moment, charge in plan if charge < budget.KICK_CHARGE_C]
    doubled = [(moment, 2 * charge if moment in halves else charge) for moment, charge in plan]
    _, kicked, _, _ = kick_runs(doubled, lambda phase: np.sin(2 * np.pi * phase))
    figures = budget.isf_figures(*budget.read_isf(twin, kicked, plan))
    assert figures["linearity"] == pytest.approx(1.0, abs=0.05)


def test_isf_reader_refuses_a_short_or_garbled_record():
    plan = budget.kick_plan(1.25e-9)
    twin, kicked, _, _ = kick_runs(plan, lambda phase: np.sin(2 * np.pi * phase))
    with pytest.raises(MeasureError):
        budget.read_isf(twin[: twin.shape[0] // 2], kicked[: kicked.shape[0] // 2], plan)
    garbled = kicked.copy()
    garbled[100, 1] = np.nan
    with pytest.raises(MeasureError):
        budget.read_isf(twin, garbled, plan)
    with pytest.raises(MeasureError):
        budget.read_isf(twin[:, :2], kicked[:, :2], plan)


# NOISE FILES

def test_spectrum_reader_squares_the_density(tmp_path):
    path = tmp_path / "noise.dat"
    np.savetxt(path, np.column_stack([[1e4, 1e6, 1e8], [2e-9, 2e-9, 2e-9]]))
    frequency, density = budget.read_spectrum(path)
    assert density == pytest.approx([4e-18] * 3)


@pytest.mark.parametrize("content", ["", "1e4 nan\n1e6 1e-9\n1e8 1e-9\n", "1e4 -1e-9\n1e6 1e-9\n1e8 1e-9\n",
                                     "1e4 1e-9 x\n"])
def test_spectrum_reader_refuses_a_bad_file(tmp_path, content):
    path = tmp_path / "noise.dat"
    path.write_text(content)
    with pytest.raises((MeasureError, ValueError)):
        budget.read_spectrum(path)


def test_spectrum_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        budget.read_spectrum(tmp_path / "none.dat")


def test_edge_jitter_is_noise_over_slew(tmp_path):
    path = tmp_path / "edge.dat"
    frequency = np.geomspace(1e4, 1e10, 61)
    np.savetxt(path, np.column_stack([frequency, np.full(frequency.size, 1e-8)]))
    sigma = math.sqrt(1e-16 * (1e10 - 1e4))
    assert budget.edge_jitter(path, 1e10) == pytest.approx(sigma / 1e10, rel=1e-9)


# LOOP

def test_closed_loop_of_a_first_order_step():
    cycles = 200
    response = 1 - 0.8 ** np.arange(1, cycles + 1)
    step = 200e-12
    baseline = np.zeros(cycles)
    errors = (response - 1) * step
    grid = np.array([1e4, 1e6, 2e7])
    shape = budget.closed_loop(errors, baseline, step, grid)
    period = 1 / budget.REFERENCE_HZ
    z = np.exp(2j * np.pi * grid * period)
    expected = 0.2 / (1 - 0.8 / z)
    assert shape == pytest.approx(expected, rel=1e-6)


def test_closed_loop_refuses_a_step_of_the_wrong_sign():
    response = 1 - 0.8 ** np.arange(1, 201)
    with pytest.raises(MeasureError):
        budget.closed_loop((response - 1) * 200e-12, np.zeros(200), -200e-12, np.array([1e4]))


def test_gated_noise_keeps_white_by_duty_and_flicker_by_its_square():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    white = 1e-24
    density = white + 1e-20 / frequency
    found = budget.gated(frequency, density, 0.1, frequency)
    assert found == pytest.approx(0.1 * white + 0.01 * 1e-20 / frequency, rel=1e-9)
