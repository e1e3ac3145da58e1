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
    assert budget.jitter_s(frequency, density, F0) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(17.79e-12, rel=1e-3, abs=0)


def test_one_over_f_squared_integrates_to_its_closed_form():
    frequency = np.geomspace(1e3, 1e8, 11)
    density = budget.phase_density_from_dbc(-80.0 - 20 * np.log10(frequency / 100e3))
    area = 2 * 1e-8 * (100e3) ** 2 * (1 / 10e3 - 1 / 40e6)
    assert budget.integrate(frequency, density) == pytest.approx(area, rel=1e-9, abs=0)
    # a straight trapezoid on so coarse a grid reads far more
    assert np.trapezoid(density[(frequency >= 10e3) & (frequency <= 40e6)],
                        frequency[(frequency >= 10e3) & (frequency <= 40e6)]) > 1.5 * area


def test_integration_takes_only_the_band():
    frequency = np.array([1e3, 1e4, 4e7, 1e9])
    density = np.array([1.0, 1.0, 1.0, 1.0])
    assert budget.integrate(frequency, density) == pytest.approx(4e7 - 1e4, rel=1e-9, abs=0)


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
    assert density == pytest.approx(expected, rel=1e-12, abs=0)


def test_ring_density_takes_flicker_through_the_mean_sensitivity():
    grid = np.array([1e5])
    white = np.zeros(4)
    flicker = np.full((4, 1), 1e-20)
    balanced = budget.ring_density(grid, np.array([1e13, -1e13, 1e13, -1e13]), flicker, white)
    one_sided = budget.ring_density(grid, np.full(4, 1e13), flicker, white)
    assert balanced[0] == pytest.approx(0.0, abs=1e-30)
    assert one_sided[0] == pytest.approx(budget.RING_NODES * 1e26 * 1e-20 / (2 * np.pi * 1e5) ** 2, rel=1e-9, abs=0)


def test_sinusoidal_sensitivity_with_white_current_noise_gives_hajimiris_density():
    # Gamma(x) = 0.6 cos(2 pi x), so Gamma_rms^2 = 0.18, q_max = 40 fC and 2 pA/sqrt(Hz) into each of the six
    # nodes: L(1 MHz) = 6 * 0.18 * 4e-24 / (2 * (40 fC)^2 * (2 pi 1 MHz)^2) = 3.4196e-11, -104.66 dBc/Hz
    grid = np.geomspace(10e3, 40e6, 61)
    q_max = 40e-15
    h = 0.6 * np.cos(2 * np.pi * np.arange(8) / 8) / q_max
    white = np.full(8, 4e-24)
    density = budget.ring_density(grid, h, np.tile(white[:, None], (1, grid.size)), white)
    at_megahertz = budget.ring_density([1e6], h, white[:, None], white)[0]
    assert 10 * math.log10(at_megahertz / 2) == pytest.approx(-104.660, abs=0.005)
    assert budget.jitter_s(grid, density, F0) == pytest.approx(16.450e-12, rel=1e-3, abs=0)


# SOURCES AT THE OUTPUT

def bias_file(path, gain_ghz_per_v, volts_per_root_hz, frequency):
    """A bias deck's spectrum: the ring's frequency in GHz/sqrt(Hz), then the density referred to vctrl."""
    np.savetxt(path, np.column_stack([frequency, np.full(frequency.size, gain_ghz_per_v * volts_per_root_hz),
                                      frequency, np.full(frequency.size, volts_per_root_hz)]))


def test_ring_with_white_noise_at_its_control(tmp_path):
    # K = 3 GHz/V and 20 nV/sqrt(Hz) give S_f = K^2 S_v = 3600 Hz^2/Hz and S_phi = 3600 / f^2,
    # so L(1 MHz) = 1.8e-9 (-87.447 dBc/Hz) and over 10 kHz to 40 MHz
    # sigma = sqrt(3600 (1 / 10 kHz - 1 / 40 MHz)) / (2 pi 800 MHz) = 119.35 ps
    frequency = np.geomspace(1e4, 1e9, 51)
    bias_file(tmp_path / "bias.dat", 3.0, 20e-9, frequency)
    grid = np.geomspace(10e3, 40e6, 61)
    frequency_noise, gain = budget.bias_spectrum(tmp_path / "bias.dat", grid)
    assert gain == pytest.approx(3e9, rel=1e-9, abs=0)
    assert frequency_noise == pytest.approx(np.full(grid.size, 3600.0), rel=1e-9, abs=0)
    density = budget.phase_from_frequency(grid, frequency_noise)
    at_megahertz = budget.phase_from_frequency(np.array([1e6]), frequency_noise[:1])[0]
    assert 10 * math.log10(at_megahertz / 2) == pytest.approx(-87.447, abs=0.005)
    assert budget.jitter_s(grid, density, F0) == pytest.approx(119.35e-12, rel=1e-3, abs=0)


def test_bias_spectrum_refuses_a_file_without_its_input_referred_density(tmp_path):
    path = tmp_path / "bias.dat"
    np.savetxt(path, np.column_stack([[1e4, 1e6, 1e8], [1e-6] * 3]))
    with pytest.raises(MeasureError):
        budget.bias_spectrum(path, np.array([1e5]))


def forced_lines(gain_n, gain_p, coupling=-0.017, centre=(0.59, 0.49), step=budget.FORCED_STEP_V):
    """forced lines of a ring f = 800 MHz + K_n dvbn + K_p dvbp whose vbp follows a step of vbn by coupling."""
    lines = ["forced garbage before the runs is not a run"]
    for name, way_n, way_p in budget.FORCED_RUNS:
        vbn = centre[0] + way_n * step
        vbp = centre[1] + way_p * step + coupling * way_n * step
        hertz = 800e6 + gain_n * (vbn - centre[0]) + gain_p * (vbp - centre[1])
        lines.append(f"forced {name} {hertz:.9e} {vbn:.9f} {vbp:.9f}")
    return "\n".join(lines)


def test_bias_gains_recover_the_ring_sensitivities():
    gain_n, gain_p, centre = budget.bias_gains(forced_lines(2.5e9, -1.1e9))
    assert gain_n == pytest.approx(2.5e9, rel=1e-6, abs=0)
    assert gain_p == pytest.approx(-1.1e9, rel=1e-6, abs=0)
    assert centre == pytest.approx(800e6, rel=1e-9, abs=0)


def test_bias_gains_refuse_a_missing_garbled_or_unheld_run():
    lines = forced_lines(2.5e9, -1.1e9).splitlines()
    with pytest.raises(MeasureError):
        budget.bias_gains("\n".join(line for line in lines if "vbp_down" not in line))
    with pytest.raises(MeasureError):
        budget.bias_gains("\n".join(lines).replace("forced vbn_up 8", "forced vbn_up x"))
    with pytest.raises(MeasureError):
        budget.bias_gains(forced_lines(2.5e9, -1.1e9, coupling=-0.5))


def test_pump_noise_at_its_conducting_share():
    # 10 pA/sqrt(Hz) of white noise on a pump of 50 uA that conducts for 8 % of each reference cycle, inside the
    # loop's band (H = 1) with N = 6: S_phi = 36 (2 pi / 50 uA)^2 * 0.08 * 1e-22 = 4.5479e-12 (-116.43 dBc/Hz),
    # so 2.683 ps over 10 kHz to 40 MHz
    grid = np.geomspace(10e3, 40e6, 61)
    frequency = np.geomspace(1e3, 1e9, 31)
    passed = budget.gated(frequency, np.full(frequency.size, 1e-22), 0.08, grid)
    assert passed == pytest.approx(np.full(grid.size, 0.08e-22), rel=1e-9, abs=0)
    density = budget.pump_density(np.ones(grid.size), [(1.0, 50e-6)], [passed])
    assert 10 * math.log10(density[0] / 2) == pytest.approx(-116.432, abs=0.005)
    assert budget.jitter_s(grid, density, F0) == pytest.approx(2.683e-12, rel=1e-3, abs=0)


def test_pump_noise_follows_each_pumps_share_of_the_loop_gain():
    closed = np.array([1.0, 0.5j])
    alone = budget.pump_density(closed, [(1.0, 50e-6)], [np.full(2, 1e-24)])
    split = budget.pump_density(closed, [(0.25, 50e-6), (0.75, 50e-6)], [np.full(2, 1e-24)] * 2)
    assert split == pytest.approx((0.25 ** 2 + 0.75 ** 2) * alone, rel=1e-12, abs=0)
    assert alone[1] == pytest.approx(0.25 * alone[0], rel=1e-12, abs=0)


def test_pump_density_refuses_a_missing_spectrum_or_current():
    with pytest.raises(MeasureError):
        budget.pump_density(np.ones(2), [(1.0, 50e-6), (1.0, 50e-6)], [np.ones(2)])
    with pytest.raises(MeasureError):
        budget.pump_density(np.ones(2), [(1.0, 0.0)], [np.ones(2)])


def test_edge_with_white_timing_jitter():
    # 200 fs of white timing spread over the Nyquist band of the edge rate: over 10 kHz to 40 MHz an 800 MHz
    # edge keeps 200 fs * sqrt(39.99 MHz / 400 MHz) = 63.24 fs, a 133.33 MHz edge 154.9 fs
    grid = np.geomspace(10e3, 40e6, 61)
    outbuf = budget.edge_density(grid, 200e-15, F0, F0)
    divider = budget.edge_density(grid, 200e-15, 133.33e6, F0)
    assert budget.jitter_s(grid, outbuf, F0) == pytest.approx(63.24e-15, rel=1e-3, abs=0)
    assert budget.jitter_s(grid, divider, F0) == pytest.approx(154.9e-15, rel=1e-3, abs=0)
    nyquist = np.geomspace(1.0, F0 / 2, 11)
    whole = budget.integrate(nyquist, budget.edge_density(nyquist, 200e-15, F0, F0), 1.0, F0 / 2)
    assert math.sqrt(whole) / (2 * math.pi * F0) == pytest.approx(200e-15, rel=1e-6, abs=0)


def test_edge_density_refuses_an_edge_without_a_rate():
    with pytest.raises(MeasureError):
        budget.edge_density(np.array([1e4]), 200e-15, 0.0, F0)


def test_sources_add_in_power():
    # flat densities of 3 and 4 ps over the band add to 5 ps, 36 % and 64 % of the power
    grid = np.geomspace(10e3, 40e6, 21)
    level = lambda sigma: np.full(grid.size, (2 * np.pi * F0 * sigma) ** 2 / (40e6 - 10e3))
    densities = {name: np.zeros(grid.size) for name in budget.SOURCES}
    densities.update(ring=level(3e-12), bias=level(4e-12))
    jitters, total, shares = budget.assemble(grid, densities, F0)
    assert jitters["ring"] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert total == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert shares["ring"] == pytest.approx(0.36, rel=1e-9, abs=0)
    assert shares["bias"] == pytest.approx(0.64, rel=1e-9, abs=0)
    assert budget.phase_density_from_dbc(-100.0) == pytest.approx(2e-10, rel=1e-12, abs=0)


def test_assembly_refuses_a_missing_or_garbled_source():
    grid = np.geomspace(10e3, 40e6, 21)
    densities = {name: np.full(grid.size, 1e-12) for name in budget.SOURCES if name != "pumps"}
    with pytest.raises(MeasureError):
        budget.assemble(grid, densities, F0)
    densities["pumps"] = np.full(grid.size, np.nan)
    with pytest.raises(MeasureError):
        budget.assemble(grid, densities, F0)
    with pytest.raises(MeasureError):
        budget.phase_from_frequency(grid, np.full(grid.size, -1.0))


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
    assert period == pytest.approx(1.25e-9, rel=1e-4, abs=0)
    assert found_capacitance == pytest.approx(capacitance, rel=0.02, abs=0)
    assert swing == pytest.approx(0.6, rel=0.01, abs=0)
    figures = budget.isf_figures(phases, shifts, charges, period, capacitance, q_max / capacitance)
    assert figures["q_max"] == pytest.approx(q_max, rel=1e-9, abs=0)
    assert figures["gamma_dc"] == pytest.approx(0.2, abs=0.02)
    assert figures["gamma_rms"] == pytest.approx(math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2), rel=0.03, abs=0)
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
    assert density == pytest.approx([4e-18] * 3, rel=1e-9, abs=0)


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
    assert budget.edge_jitter(path, 1e10) == pytest.approx(sigma / 1e10, rel=1e-9, abs=0)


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
    assert shape == pytest.approx(expected, rel=1e-6, abs=0)


def test_closed_loop_refuses_a_step_of_the_wrong_sign():
    response = 1 - 0.8 ** np.arange(1, 201)
    with pytest.raises(MeasureError):
        budget.closed_loop((response - 1) * 200e-12, np.zeros(200), -200e-12, np.array([1e4]))


def test_gated_noise_keeps_white_by_duty_and_flicker_by_its_square():
    # the floor is read at the top of the spectrum, where the flicker part is a millionth of the white
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e10])
    white = 1e-24
    density = white + 1e-20 / frequency
    found = budget.gated(frequency, density, 0.1, frequency)
    assert found == pytest.approx(0.1 * white + 0.01 * 1e-20 / frequency, rel=1e-5, abs=0)
