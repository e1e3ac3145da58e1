"""Random jitter at 800 MHz from simulated sensitivities and device noise, shaped by the fitted loop."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from allstow import fit, model
from allstow.deck import restore_top
from allstow.loop import band_tuning, lock_band, lock_point
from allstow.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = model.REFERENCE_HZ
RATIO = 6
BAND_LOW_HZ, BAND_HIGH_HZ = 10e3, 40e6
GRID_POINTS = 241
SOURCES = ("ring", "pumps", "bias", "divider", "pfd", "outbuf")
RING_NODES = 6                 # three stages, two outputs each, alike by symmetry
FIT_WORKERS = 2                # the kicked transient runs beside them, so three ngspice at most

KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 10e-12
KICK_PHASES = 24
HALF_KICKS = (0, 4, 8, 12, 16, 20)     # phases repeated at half the charge, for linearity
KICK_FIRST_S = 60e-9
KICK_SPACING_S = 20e-9                 # sixteen cycles at 800 MHz, for the swing to recover
NOMINAL_PERIOD_S = 1 / (RATIO * REFERENCE_HZ)
ISF_STEP_S = 10e-12
LINEARITY_LIMIT = 0.2                  # largest deviation of a half kick's shift from half the full one's

STATE_POINTS = 8                       # bias points of a stage over its cycle
STATES_STOP_S = 60e-9
NOISE_SWEEP = "dec 10 1e4 1e9"
WHITE_HZ = 1e9                         # the stage's noise taken as white there, above its flicker corner
EDGE_NOISE_TOP_HZ = 1e11
STEP_PS = 200.0
STEP_CYCLES = 400

FORCED_STEP_V = 10e-3                  # step of vbn and vbp about their lock levels
FORCED_RUNS = (("lock", 0, 0), ("vbn_up", 1, 0), ("vbn_down", -1, 0), ("vbp_up", 0, 1), ("vbp_down", 0, -1))
FORCED_PERIODS = 19
C1_UNITS = 10

ESTIMATE = ("budget: an estimate from simulated sensitivities and device noise; ngspice has no periodic noise "
            "analysis and its devices are silent in transient")


class BudgetError(RuntimeError):
    pass


# SPECTRA

def integrate(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a positive one-sided density from low to high, piecewise power law between the points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("a spectrum needs two or more points of frequency and density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density is negative or not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum must rise through {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[values <= 1e-299] = 0.0
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_s(frequency, phase_density, carrier_hz):
    """Rms jitter (s) of a carrier from its one-sided phase noise density S_phi (rad^2/Hz)."""
    return math.sqrt(integrate(frequency, phase_density)) / (2 * math.pi * carrier_hz)


def phase_density_from_dbc(level_dbc):
    """S_phi (rad^2/Hz) from L(f) (dBc/Hz), S_phi = 2 L."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def on_grid(frequency, values, grid):
    """Log-log interpolation of a positive spectrum onto grid, flat beyond its ends."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("a noise density is negative or not a number")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, 1e-300))))


# IMPULSE SENSITIVITY

def kick_plan(period=NOMINAL_PERIOD_S):
    """(time, charge) of each kick: KICK_PHASES of the full charge spread over a cycle, then the half kicks."""
    plan = [(KICK_FIRST_S + k * KICK_SPACING_S + k / KICK_PHASES * period, KICK_CHARGE_C) for k in range(KICK_PHASES)]
    for index, k in enumerate(HALF_KICKS, KICK_PHASES):
        plan.append((KICK_FIRST_S + index * KICK_SPACING_S + k / KICK_PHASES * period, KICK_CHARGE_C / 2))
    return plan


def kick_source(plan, width=KICK_WIDTH_S):
    """A PWL current of triangles of the given charges, scaled by {kicked}."""
    points = ["0 0"]
    for moment, charge in plan:
        peak = 2 * charge / width
        points += [f"{moment:.5e} 0", f"{moment + width / 2:.5e} {{{peak:.5e}*kicked}}", f"{moment + width:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def ring_edges(time_s, difference):
    """Both crossings of the ring's difference, in time order."""
    edges = np.concatenate([crossings(time_s, difference, 0.0, "rise"), crossings(time_s, difference, 0.0, "fall")])
    return np.sort(edges)


def read_isf(twin, kicked, plan):
    """Phase of each kick in the ring's cycle (0 to 1 from a rising crossing of outp - outn), its edge shift (s,
    positive late), its charge, the ring's period, the node's capacitance and its peak-to-peak swing.

    twin and kicked are wrdata columns (time, outp - outn, time, outp) of the same deck run without and with
    the kicks. A kick's shift is the change of the kicked run's lag on the twin, each taken over the four
    edges before the kick and before the next one.
    """
    for data in (twin, kicked):
        if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
            raise MeasureError("a kick run's data has the wrong shape or holds a value that is not a number")
    first = plan[0][0]
    rises = crossings(twin[:, 0], twin[:, 1], 0.0, "rise")
    before = rises[(rises > first - 20e-9) & (rises < first)]
    if before.size < 8:
        raise MeasureError(f"too few ring edges before the first kick ({before.size})")
    period = float(np.mean(np.diff(before)))
    edges_twin, edges_kicked = ring_edges(twin[:, 0], twin[:, 1]), ring_edges(kicked[:, 0], kicked[:, 1])
    if abs(edges_twin.size - edges_kicked.size) > 2:
        raise MeasureError(f"the kicked run has {edges_kicked.size} ring edges and its twin {edges_twin.size}")
    count = min(edges_twin.size, edges_kicked.size)
    edges_twin, edges_kicked = edges_twin[:count], edges_kicked[:count]
    if np.max(np.abs(edges_kicked[edges_twin < first] - edges_twin[edges_twin < first])) > 1e-14:
        raise MeasureError("the kicked run and its twin differ before the first kick")
    lags = edges_kicked - edges_twin

    def lag_at(moment):
        index = np.nonzero(edges_twin < moment - 0.2e-9)[0][-4:]
        if index.size < 4:
            raise MeasureError(f"too few ring edges before {moment:.4g} s")
        return float(np.mean(lags[index]))

    ends = [moment for moment, _ in plan[1:]] + [plan[-1][0] + KICK_SPACING_S]
    if ends[-1] > min(twin[-1, 0], kicked[-1, 0]):
        raise MeasureError("the runs end before the last kick has settled")
    phases, shifts, charges, steps = [], [], [], []
    step_at = KICK_WIDTH_S + 2e-12
    for (moment, charge), end in zip(plan, ends):
        last = rises[rises <= moment]
        if last.size == 0:
            raise MeasureError("a kick comes before the ring's first edge")
        phases.append(((moment + KICK_WIDTH_S / 2 - last[-1]) / period) % 1.0)
        shifts.append(lag_at(end) - lag_at(moment))
        charges.append(charge)
        jump = np.interp(moment + step_at, kicked[:, 2], kicked[:, 3]) - np.interp(moment + step_at, twin[:, 2], twin[:, 3])
        steps.append(jump / charge)
    swing = twin[(twin[:, 2] > first - 20e-9) & (twin[:, 2] < first), 3]
    volts_per_coulomb = float(np.median(steps[:KICK_PHASES]))
    if volts_per_coulomb <= 0:
        raise MeasureError("a kick of charge into the node did not raise it")
    return (np.array(phases), np.array(shifts), np.array(charges), period, 1 / volts_per_coulomb,
            float(np.ptp(swing)))


def isf_figures(phases, shifts, charges, period, capacitance, swing, full=KICK_PHASES, half=HALF_KICKS):
    """Sensitivity h (rad/C, positive advance) at each full kick's phase, sorted by phase, and its figures:
    q_max, Gamma_rms, Gamma_dc and the linearity of the half kicks."""
    phases, shifts, charges = (np.asarray(values, dtype=float) for values in (phases, shifts, charges))
    if phases.size != full + len(half) or shifts.size != phases.size or charges.size != phases.size:
        raise MeasureError(f"{full + len(half)} kicks were planned and {phases.size} read")
    sensitivity = -2 * math.pi * shifts / period / charges
    largest = np.max(np.abs(sensitivity[:full]))
    if not largest > 0:
        raise MeasureError("no kick moved the ring's phase")
    order = np.argsort(phases[:full])
    # The ring's period is not the plan's, so a half kick is judged against the full kicks at its own phase.
    deviations = []
    for index in range(full, phases.size):
        whole = periodic_interp(phases[index], phases[:full][order], sensitivity[:full][order])
        if abs(whole) > 0.3 * largest:
            deviations.append(abs(sensitivity[index] / whole - 1))
    if not deviations:
        raise MeasureError("no half kick fell where the sensitivity is large enough to judge its linearity")
    q_max = capacitance * swing
    gamma = sensitivity[:full][order] * q_max
    uniform = np.linspace(0, 1, 240, endpoint=False)
    curve = periodic_interp(uniform, phases[:full][order], gamma)
    return {
        "phases": phases[:full][order],
        "h": sensitivity[:full][order],
        "q_max": q_max,
        "gamma_rms": float(np.sqrt(np.mean(curve ** 2))),
        "gamma_dc": float(np.mean(curve)),
        "linearity": float(max(deviations)),
    }


def periodic_interp(x, points, values):
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.asarray(x) % 1.0, np.concatenate((points - 1, points, points + 1)), np.tile(values, 3))


def ring_density(grid, h_at_states, stage_noise, white):
    """S_phi (rad^2/Hz) of the free-running ring from every node's sensitivity at the states and its noise.

    h_at_states (rad/C) and the rows of stage_noise (A^2/Hz on grid) and white (A^2/Hz) are at the same
    bias points, spread evenly over the cycle. The white part adds as mean(h^2 S), the flicker part,
    one process modulated by the bias, as mean(h sqrt(S_1/f))^2.
    """
    h = np.asarray(h_at_states, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.maximum(np.asarray(stage_noise, dtype=float) - white[:, None], 0.0)
    rate = np.mean(h ** 2 * white) + np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return RING_NODES * rate / (2 * np.pi * np.asarray(grid)) ** 2


# SOURCES AT THE OUTPUT

def phase_from_frequency(grid, frequency_noise):
    """S_phi (rad^2/Hz) of a free-running ring from the one-sided density of its frequency (Hz^2/Hz), S_f / f^2."""
    frequency_noise = np.asarray(frequency_noise, dtype=float)
    if not np.all(np.isfinite(frequency_noise)) or np.any(frequency_noise < 0):
        raise MeasureError("a noise density is negative or not a number")
    return frequency_noise / np.asarray(grid, dtype=float) ** 2


def pump_density(closed, branches, current_noise, ratio=RATIO):
    """S_phi at the output from each pump's current noise as the pump passes it (A^2/Hz), referred to the
    reference's phase by 2 pi / I and carried by the pump's share of the loop gain and N H.

    branches holds (share, current) of each pump, as branch_shares gives them.
    """
    if len(branches) != len(current_noise):
        raise MeasureError(f"{len(branches)} pumps and {len(current_noise)} noise spectra")
    density = np.zeros(np.shape(closed))
    for (share, current), noise in zip(branches, current_noise):
        if not current > 0:
            raise MeasureError("a pump's current must be positive")
        density = density + np.abs(ratio * closed * share) ** 2 * (2 * np.pi / current) ** 2 * np.asarray(noise)
    return density


def edge_density(grid, sigma_s, rate_hz, carrier_hz, shape=1.0):
    """S_phi at the carrier from an edge's white timing jitter, spread evenly over the Nyquist band of its edge
    rate and shaped by shape (|H|^2 for an edge inside the loop)."""
    if not sigma_s >= 0 or not rate_hz > 0:
        raise MeasureError("an edge needs a jitter and a rate")
    return (2 * np.pi * carrier_hz) ** 2 * sigma_s ** 2 / (rate_hz / 2) * shape * np.ones(np.shape(grid))


def assemble(grid, densities, carrier_hz, sources=SOURCES):
    """Each source's jitter (s), their sum in power and each source's share of that power."""
    missing = [name for name in sources if name not in densities]
    if missing:
        raise MeasureError(f"no density of {', '.join(missing)}")
    jitters = {name: jitter_s(grid, densities[name], carrier_hz) for name in sources}
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    if not total > 0:
        raise MeasureError("the sources add to no jitter")
    return jitters, total, {name: jitters[name] ** 2 / total ** 2 for name in sources}


# DECKS

def stage_netlist():
    path = ROOT / "build" / "netlist" / "vco_stage.spice"
    if not path.is_file():
        raise BudgetError(f"no netlist at {path}; run make netlists")
    return restore_top(path.read_text()).replace(".subckt vco_stage", ".subckt budget_stage").replace(".end\n", "\n")


def quiet_control(body):
    """The fixture with vctrl set through a wide rppd of a few ohms, whose own noise is negligible."""
    narrow = "xrctl vctrl_src vctrl 0 rppd w=0.5e-6 l=2e-6 b=0 m=1"
    if narrow not in body:
        raise BudgetError("the ring fixture no longer sets vctrl through the rppd that the budget replaces")
    return body.replace(narrow, "xrctl vctrl_src vctrl 0 rppd w=20e-6 l=0.5e-6 b=0 m=1")


def isf_body(band, vctrl, plan):
    stop = plan[-1][0] + KICK_SPACING_S + 2e-9
    return "\n".join([
        fit.ring_fixture(f"{vctrl:.5g}", band),
        ".param kicked=0",
        f"ikick 0 outp {kick_source(plan)}",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 {ISF_STEP_S:.3g}",
        "wrdata isf_twin.dat v(outp)-v(outn) v(outp)",
        "destroy all",
        "alterparam kicked=1",
        "reset",
        f"tran 5p {stop:.4e} 0 {ISF_STEP_S:.3g}",
        "wrdata isf_kicked.dat v(outp)-v(outn) v(outp)",
        ".endc",
    ])


STATE_NODES = ["v(xdut.net11)", "v(xdut.net10)", "v(outp)", "v(outn)", "v(vbp)", "v(vbn)", "v(xbuffer.oa)", "v(xdivider.ck)", "v(xdivider.ckb)"]


def states_body(band, vctrl):
    return "\n".join([
        fit.ring_fixture(f"{vctrl:.5g}", band),
        ".control",
        "set num_threads=1",
        f"tran 5p {STATES_STOP_S:.4e} 0 {ISF_STEP_S:.3g}",
        "wrdata states.dat v(outp)-v(outn) " + " ".join(STATE_NODES),
        ".endc",
    ])


def read_states(data, count=STATE_POINTS):
    """Stage bias points at count phases of the last whole cycle, the ring's period, the mean levels of the
    outputs, vbp and vbn over its last cycles, and the slew of the first switching stage of outbuf and of the
    divider: {"states": rows of inp inn outp outn vbp vbn, "period", "common", "vbp", "vbn", "outbuf_slew",
    "divider_slew"}."""
    if data.ndim != 2 or data.shape[1] < 2 * (len(STATE_NODES) + 1) or data.shape[0] < 100:
        raise MeasureError("the states run's data has the wrong shape")
    time_s, difference = data[:, 0], data[:, 1]
    rises = crossings(time_s, difference, 0.0, "rise")
    rises = rises[rises > STATES_STOP_S / 2]
    if rises.size < 4:
        raise MeasureError("the ring runs too few cycles in the states run")
    start, stop = rises[-2], rises[-1]
    moments = start + (stop - start) * np.arange(count) / count
    columns = [data[:, 2 * k + 3] for k in range(len(STATE_NODES))]
    states = np.array([[np.interp(moment, time_s, column) for column in columns[:6]] for moment in moments])
    last = (time_s > rises[-4]) & (time_s < stop)
    result = {"states": states, "period": float(stop - start), "common": float(np.mean(columns[2][last])),
              "vbp": float(np.mean(columns[4][last])), "vbn": float(np.mean(columns[5][last]))}
    for name, column in (("outbuf_slew", columns[6]), ("divider_slew", columns[7] - columns[8])):
        result[name] = output_slew(time_s, column, time_s[time_s > STATES_STOP_S / 2][0])
    return result


def output_slew(time_s, value, after):
    """Mean magnitude of dv/dt at the crossings of the middle of the swing after a time, both directions."""
    keep = time_s >= after
    time_s, value = time_s[keep], value[keep]
    middle = (np.max(value) + np.min(value)) / 2
    slopes = []
    for edge in ("rise", "fall"):
        for moment in crossings(time_s, value, middle, edge):
            index = int(np.searchsorted(time_s, moment))
            if 2 <= index < time_s.size - 2:
                slopes.append(abs((value[index + 1] - value[index - 2]) / (time_s[index + 1] - time_s[index - 2])))
    if len(slopes) < 2:
        raise MeasureError("too few output edges for a slew")
    return float(np.mean(slopes))


def noise_readout(source):
    """An ammeter's current as a voltage on nread for .noise (a controlled source, itself silent)."""
    return f"hread_{source} nread_{source} 0 {source} 1"


def stage_noise_body(states):
    """The ring stage held at each bias point, its noise current into outp over the noise sweep."""
    lines = [stage_netlist(), "vsup vdd 0 {vdd}", "ven en 0 {vdd}"]
    names = ["inp", "inn", "outp_src", "outn", "vbp", "vbn"]
    for name, value in zip(names, states[0]):
        lines.append(f"v{name} {name} 0 {value:.6g}" + (" ac 1" if name == "inp" else ""))
    lines += ["vmeas outp_src outp 0", noise_readout("vmeas"),
              "xstage vdd 0 vbp vbn en inp inn outp outn budget_stage", ".control", "set num_threads=1"]
    for index, state in enumerate(states):
        lines += [f"alter v{name} dc = {value:.6g}" for name, value in zip(names, state)]
        lines += [f"noise v(nread_vmeas) vinp {NOISE_SWEEP}", "setplot previous", f"wrdata stage_{index}.dat onoise_spectrum", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def pump_noise_body(band, vctrl):
    """Both pumps' up and dn sides on, each into a node held at the lock point, biased from the running vco;
    their output current noise."""
    fixture = fit.ring_fixture(f"{vctrl:.5g}", band).split("\n")
    lines = [line for line in fixture if not line.startswith(("xinteg", "xprop", "vcharge"))]
    lines.append(f"vhold held 0 {vctrl:.5g} ac 1")
    outputs = []
    for cell in ("integ", "prop"):
        for way in ("up", "dn"):
            on = ("high", "low", "low", "high") if way == "up" else ("low", "high", "high", "low")
            lines.append(fit.pump(f"x{cell}_{way}", f"cp_{cell}", *on, "high", f"{cell}_{way}_out"))
            lines.append(f"vm_{cell}_{way} {cell}_{way}_out held 0")
            lines.append(noise_readout(f"vm_{cell}_{way}"))
            outputs.append(f"vm_{cell}_{way}")
    lines += [".control", "set num_threads=1"]
    for name in outputs:
        lines += [f"noise v(nread_{name}) vhold {NOISE_SWEEP}", "setplot previous", f"wrdata pump_{name[3:]}.dat onoise_spectrum",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def forced_bias_body(band, vctrl, vbn, vbp, step_v=FORCED_STEP_V, runs=FORCED_RUNS):
    """The vco in its fixture at the lock point with vbn and vbp forced through wide rppd, at their lock levels
    and a step up and down of each. Each run's frequency is counted as the tuning sweep counts it, on its time
    step, and printed with the mean vbn and vbp over the count, as forced NAME HZ VBN VBP."""
    f0 = RATIO * REFERENCE_HZ
    step_s = 1 / (30 * f0)
    span = fit.TUNING_LAST_CROSSING - fit.TUNING_FIRST_CROSSING
    lines = [
        fit.ring_fixture(f"{vctrl:.5g}", band),
        f"vforce_n vbn_src 0 {vbn:.6g}",
        "xrforce_n vbn_src vbn 0 rppd w=20e-6 l=0.5e-6 b=0 m=1",
        f"vforce_p vbp_src 0 {vbp:.6g}",
        "xrforce_p vbp_src vbp 0 rppd w=20e-6 l=0.5e-6 b=0 m=1",
        ".control",
        "set num_threads=1",
    ]
    for name, way_n, way_p in runs:
        lines += [
            f"alter vforce_n dc = {vbn + way_n * step_v:.6g}",
            f"alter vforce_p dc = {vbp + way_p * step_v:.6g}",
            f"tran {step_s:.4e} {FORCED_PERIODS / (0.9 * f0):.4e} 0 {step_s:.4e}",
            "let diff = v(outp) - v(outn)",
            f"meas tran ta when diff=0 rise={fit.TUNING_FIRST_CROSSING}",
            f"meas tran tb when diff=0 rise={fit.TUNING_LAST_CROSSING}",
            "meas tran nmean avg v(vbn) from=$&ta to=$&tb",
            "meas tran pmean avg v(vbp) from=$&ta to=$&tb",
            f"let fmeas = {span} / (tb - ta)",
            f"echo forced {name} $&fmeas $&nmean $&pmean",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def bias_gains(text, step_v=FORCED_STEP_V, runs=FORCED_RUNS):
    """K_n and K_p (Hz/V), the ring's sensitivities to vbn and vbp, and its frequency at the forced lock levels,
    by a least-squares plane through the forced runs' frequencies against their measured vbn and vbp."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "forced":
            try:
                found[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise MeasureError(f"garbled forced-bias line: {line!r}") from None
    missing = [name for name, _, _ in runs if name not in found]
    if missing:
        raise MeasureError(f"the forced-bias deck printed no run {', '.join(missing)}")
    rows = np.array([found[name] for name, _, _ in runs])
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 0] <= 0):
        raise MeasureError("a forced-bias run has no frequency")
    moves = rows[:, 1:] - rows[0, 1:]
    # The amplifier and the vbp driver still pull on the forced nodes, so each run's measured levels are used.
    planned = np.array([[way_n, way_p] for _, way_n, way_p in runs], dtype=float) * step_v
    if np.any(np.abs(moves - planned) > 0.3 * step_v):
        raise MeasureError("the forced runs did not hold vbn and vbp at their steps")
    design = np.column_stack([np.ones(len(rows)), moves])
    solution = np.linalg.lstsq(design, rows[:, 0], rcond=None)[0]
    return float(solution[1]), float(solution[2]), float(solution[0])


def bias_noise_body(band, vctrl, gain_n, gain_p):
    """The vco in its fixture at the lock point, vctrl held through a wide rppd and C1 as the closed hold arms
    hold it in lock. The noise of the ring's frequency K_n v(vbn) + K_p v(vbp), in GHz, is read as the
    difference of two scaled copies of vbn and vbp outside the blocks."""
    fixture = quiet_control(fit.ring_fixture(f"{vctrl:.5g}", band)).replace(".ic v(outp)=0.9 v(outn)=0.7", "")
    source = f"vctl vctrl_src 0 {vctrl:.5g}"
    if source not in fixture:
        raise BudgetError("the ring fixture no longer sets vctrl from the source vctl")
    return "\n".join([
        fixture.replace(source, source + " ac 1"),
        *[f"xc1{index} vctrl 0 cap_cmim w=63.2e-6 l=63.2e-6 m=1" for index in range(C1_UNITS)],
        f"esense_n sense_n 0 vbn 0 {gain_n / 1e9:.6g}",
        f"esense_p sense_p 0 vbp 0 {-gain_p / 1e9:.6g}",
        ".control",
        "set num_threads=1",
        f"noise v(sense_n,sense_p) vctl {NOISE_SWEEP}",
        "setplot previous",
        "wrdata bias.dat onoise_spectrum inoise_spectrum",
        ".endc",
    ])


def bias_spectrum(path, grid):
    """S_f (Hz^2/Hz) on grid from the bias deck's spectrum of the ring's frequency in GHz, and the gain from
    vctrl to the ring's frequency at the spectrum's lowest point (Hz/V)."""
    frequency, density = read_spectrum(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or not data[0, 3] > 0:
        raise MeasureError(f"{path} holds no input-referred spectrum")
    return 1e18 * on_grid(frequency, density, grid), 1e9 * data[0, 1] / data[0, 3]


EDGE_NODES = {"outbuf": "v(xbuffer.oa)", "divider": "v(xdivider.ck,xdivider.ckb)", "pfd_ref": "v(xpfd.xrefgate.clkb)",
              "pfd_div": "v(xpfd.xdivgate.clkb)"}


def edge_noise_body(common, vdd):
    """outbuf and divider with their inputs at the ring's common level, and the pfd with ref and div at the trip
    point of its clock inverters, every input through a wide rppd. The voltage noise of each block's first switching stage, which this
    point holds at its threshold: outbuf's self-biased inverter, the divider's clock buffer and the inverter at
    the clock input of each of the pfd's gates."""
    lines = [
        "vsup vdd 0 {vdd}",
        f"vcm cm_src 0 {common:.5g} ac 1",
        "xrcmp cm_src inp 0 rppd w=20e-6 l=0.5e-6 b=0 m=1",
        "xrcmn cm_src inn 0 rppd w=20e-6 l=0.5e-6 b=0 m=1",
        "ven en_src 0 {vdd}",
        "xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        fit.instance("xbuffer", "outbuf", {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "en": "en",
                                           "en_bias": "en", "clk_out": "clk_out"}),
        "xclk_load clk_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1",
        "vratio ratio_src 0 {vdd}",
        "xrratio ratio_src ratio 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        fit.instance("xdivider", "divider", {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "nsel[1]": "ratio",
                                             "nsel[0]": "0", "en": "en", "rst": "0", "div": "div"}),
        "xdiv_load div_load div vdd 0 sg13g2_buf_1",
        f"vhalf half_src 0 {vdd / 2:.5g}",
        "xrref half_src ref_in 0 rppd w=20e-6 l=0.5e-6 b=0 m=1",
        "xrdiv half_src div_in 0 rppd w=20e-6 l=0.5e-6 b=0 m=1",
        fit.instance("xpfd", "pfd", {"vdd": "vdd", "vss": "0", "ref": "ref_in", "div": "div_in", "en": "en",
                                     "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "late": "late"}),
        ".control",
        "set num_threads=1",
        # the pfd's clock inverters trip below half the supply, so their input is set at the trip first
        f"dc vhalf {0.25 * vdd:.4g} {0.75 * vdd:.4g} 1m",
        f"meas dc trip when v(xpfd.xrefgate.clkb)={vdd / 2:.4g}",
        "alter vhalf dc = $&trip",
        "destroy all",
        "op",
        "echo level outbuf $&v(xbuffer.oa)",
        "let divider_difference = v(xdivider.ck) - v(xdivider.ckb)",
        "echo level divider $&divider_difference",
        "echo level pfd_ref $&v(xpfd.xrefgate.clkb)",
        "echo level pfd_div $&v(xpfd.xdivgate.clkb)",
    ]
    for name, node in EDGE_NODES.items():
        lines += [f"noise {node} vcm dec 10 1e4 {EDGE_NOISE_TOP_HZ:g}", "setplot previous",
                  f"wrdata edge_{name}.dat onoise_spectrum", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def threshold_levels(text, vdd):
    """The levels that the edge deck printed, each checked to sit at its stage's threshold."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "level":
            try:
                levels[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"garbled level line: {line!r}") from None
    missing = [name for name in EDGE_NODES if name not in levels]
    if missing:
        raise MeasureError(f"the edge noise deck printed no level of {', '.join(missing)}")
    for name, level in levels.items():
        off = abs(level) / vdd if name == "divider" else abs(level / vdd - 0.5)
        if off > 0.1:
            raise MeasureError(f"the threshold point leaves {name} at {level:.3g} V, not at its threshold")
    return levels


def pfd_slew_body():
    """The pfd driven at 133.33 MHz on both inputs through rppd, the edges at its gates' clock inverters."""
    period = 1 / REFERENCE_HZ
    edge = 60e-12
    source = f"pulse(0 {{vdd}} 1n {edge:g} {edge:g} {period / 2 - edge:.5e} {period:.5e})"
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        f"vref ref_src 0 {source}",
        "xrref ref_src ref_in 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        f"vdiv div_src 0 {source}",
        "xrdiv div_src div_in 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        fit.instance("xpfd", "pfd", {"vdd": "vdd", "vss": "0", "ref": "ref_in", "div": "div_in", "en": "en",
                                     "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "late": "late"}),
        ".control",
        "set num_threads=1",
        f"tran 2p {4 * period:.4e} 0 5p",
        "wrdata pfd_edges.dat v(xpfd.xrefgate.clkb) v(xpfd.xdivgate.clkb)",
        ".endc",
    ])


def read_spectrum(path, grid=None):
    """(frequency, density squared) of a wrdata noise spectrum, on grid where it is given."""
    if not Path(path).is_file():
        raise MeasureError(f"no noise spectrum at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 3:
        raise MeasureError(f"{path} holds no noise spectrum")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] < 0):
        raise MeasureError(f"{path}: a noise density is negative or not a number (the kit's trap of a fully-on "
                           "nfet_g5v0d10v5 gives such values)")
    frequency, density = data[:, 0], data[:, 1] ** 2
    if grid is None:
        return frequency, density
    return grid, on_grid(frequency, density, grid)


def gated(frequency, density, duty, grid):
    """Low-frequency density of a noise current passed for duty of every reference cycle. The white part, the
    spectrum's floor, is kept as duty times its level, and the flicker part above it, which hardly changes
    within a cycle, as duty squared."""
    white = float(np.min(density))
    return on_grid(frequency, duty * white + duty ** 2 * (density - white), grid)


def edge_jitter(path, slew):
    """Rms jitter (s) of one edge from an output's voltage noise at its threshold point and its slew there."""
    frequency, density = read_spectrum(path)
    sigma = math.sqrt(integrate(frequency, density, frequency[0], frequency[-1]))
    if not slew > 0:
        raise MeasureError("an edge has no slew")
    return sigma / slew


# LOOP SHAPES

def closed_loop(errors_s, baseline_s, step_s, grid, period_s=1 / REFERENCE_HZ):
    """Complex H(f) of the closed loop (reference to divided phase) from a locked phase step against its
    unstepped twin, by the DTFT of the impulse response, as model.transfer reads it."""
    errors, baseline = np.asarray(errors_s, dtype=float), np.asarray(baseline_s, dtype=float)
    if errors.shape != baseline.shape or errors.size < 50:
        raise MeasureError("the stepped and unstepped records must be 50 or more cycles each")
    response = 1.0 + (errors - baseline) / step_s
    if abs(response[0]) > 0.5 or np.max(np.abs(response[-10:] - 1)) > 0.1:
        raise MeasureError("the locked step response does not run from 0 to 1")
    impulse = np.diff(np.concatenate(([0.0], response)))
    k = np.arange(impulse.size)
    shape = np.exp(-2j * np.pi * np.outer(grid, k) * period_s) @ impulse
    return shape / abs(np.sum(impulse))


def branch_shares(params, band, vctrl, grid, ratio=RATIO):
    """Each pump's share of the open-loop gain at the frequencies, integral then proportional, with its current."""
    rbias = params["vbp_tau_s"] / params["c2"]
    low = (params["kq_low_cycles_per_c"] + params["kq_low_out_cycles_per_c"]) / 2 + params.get("kq_low_tail_cycles_per_c", 0.0)
    high = (params["kq_high_cycles_per_c"] + params["kq_high_out_cycles_per_c"]) / 2 + params.get("kq_high_tail_cycles_per_c", 0.0)
    span = params["kq_high_hz"] - params["kq_low_hz"]
    f_ring = model.tuning(params, band, vctrl)
    kq = low + (high - low) * (f_ring - params["kq_low_hz"]) / span if span > 0 else low
    kbias = kq / rbias
    slope = abs(model.kvco(params, band, vctrl))
    s = 2j * np.pi * np.asarray(grid)
    integral = params[f"i_integral_n{ratio}"] * slope / (s * params["c1"])
    proportional = params[f"i_proportional_n{ratio}"] * kbias * rbias / (1 + s * rbias * params["c2"])
    total = integral + proportional
    return ((integral / total, params[f"i_integral_n{ratio}"]), (proportional / total, params[f"i_proportional_n{ratio}"]),
            slope)


# BENCH

def lock_setting(runner, corner):
    """The band that calibration picks at 800 MHz from every band at mid-window, vctrl at its lock point on that
    band's three window points, and the band's (fractions, table) as the fits take it."""
    band, fractions, table = lock_band(runner, corner, RATIO)
    params, tuning = band_tuning(corner, fractions, table, band)
    return band, lock_point(params, band, RATIO * REFERENCE_HZ), tuning


def sensitivity(runner, band, vctrl):
    """The ring's impulse sensitivity at the lock point, from one kicked transient and its twin."""
    plan = kick_plan()
    runner.run("isf", isf_body(band, vctrl, plan), data="isf_kicked.dat")
    twin = np.loadtxt(runner.folder / "isf_twin.dat", ndmin=2)
    kicked = np.loadtxt(runner.folder / "isf_kicked.dat", ndmin=2)
    return isf_figures(*read_isf(twin, kicked, plan))


def budget(corner, folder, workers=FIT_WORKERS):
    folder.mkdir(parents=True, exist_ok=True)
    cells = fit.cells_netlist(folder)
    fit.learn_ports(cells)
    runner = fit.Runner(folder, corner, cells)
    grid = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, GRID_POINTS)
    f0 = RATIO * REFERENCE_HZ
    figures = {}

    # LOOP AT THE CORNER
    band, vctrl, tuning = lock_setting(runner, corner)
    fraction = round(vctrl / corner.vdd, 4)
    with ThreadPoolExecutor(1) as pool:
        isf_job = pool.submit(sensitivity, runner, band, vctrl)
        results, fit_cpu = fit.fit_corner(corner, folder / "fit", workers=workers, bands=[band],
                                          kq_points=[(band, fraction)], pump_fraction=fraction,
                                          known_tuning={corner.temp: tuning})
        params_path = folder / f"{corner.name}.txt"
        fit.write_params(results[corner.temp], params_path, f"allstow.fit at the {corner.name} corner, budget bench")
        params = model.read_params(params_path)
        step_folder = folder / "step"
        baseline = model.phase_step(params_path, band, RATIO - 4, vctrl, 0.0, STEP_CYCLES, step_folder, locked=True)
        stepped = model.phase_step(params_path, band, RATIO - 4, vctrl, STEP_PS * 1e-12, STEP_CYCLES, step_folder,
                                   locked=True)
        closed = closed_loop(stepped, baseline, STEP_PS * 1e-12, grid)
        high_pass = np.abs(1 - closed) ** 2
        shares = branch_shares(params, band, vctrl, grid)
        figures.update(band=band, vctrl_v=vctrl, kvco_ghz_per_v=shares[2] / 1e9)
        densities = {}

        # BIAS THROUGH THE RING'S SENSITIVITIES TO VBN AND VBP
        runner.run("states", states_body(band, vctrl), data="states.dat")
        states = read_states(np.loadtxt(folder / "states.dat", ndmin=2))
        text = runner.run("forced_bias", forced_bias_body(band, vctrl, states["vbn"], states["vbp"]))
        gain_n, gain_p, forced_hz = bias_gains(text)
        runner.run("bias_noise", bias_noise_body(band, vctrl, gain_n, gain_p), data="bias.dat")
        frequency_noise, bias_gain = bias_spectrum(folder / "bias.dat", grid)
        densities["bias"] = phase_from_frequency(grid, frequency_noise) * high_pass
        figures.update(vbn_v=states["vbn"], vbp_v=states["vbp"], kn_ghz_per_v=gain_n / 1e9, kp_ghz_per_v=gain_p / 1e9,
                       forced_mhz=forced_hz / 1e6, bias_kvco_ghz_per_v=bias_gain / 1e9)

        # PUMPS, WEIGHTED BY THEIR CONDUCTING SHARE OF THE REFERENCE CYCLE
        runner.run("pump_noise", pump_noise_body(band, vctrl), data="pump_prop_dn.dat")
        duty = params["pfd_reset_delay_s"] * REFERENCE_HZ
        current_noise = [sum(gated(*read_spectrum(folder / f"pump_{cell}_{way}.dat"), duty, grid) for way in ("up", "dn"))
                         for cell in ("integ", "prop")]
        densities["pumps"] = pump_density(closed, shares[:2], current_noise)

        # EDGES: DIVIDER, PFD, OUTBUF
        text = runner.run("edge_noise", edge_noise_body(states["common"], corner.vdd), data="edge_pfd_div.dat")
        threshold_levels(text, corner.vdd)
        runner.run("pfd_edges", pfd_slew_body(), data="pfd_edges.dat")
        pfd_data = np.loadtxt(folder / "pfd_edges.dat", ndmin=2)
        slews = {"outbuf": states["outbuf_slew"], "divider": states["divider_slew"],
                 "pfd_ref": output_slew(pfd_data[:, 0], pfd_data[:, 1], 2e-9),
                 "pfd_div": output_slew(pfd_data[:, 0], pfd_data[:, 3], 2e-9)}
        first = {name: edge_jitter(folder / f"edge_{name}.dat", slews[name]) for name in EDGE_NODES}
        edges = {"outbuf": first["outbuf"], "divider": first["divider"], "pfd": math.hypot(first["pfd_ref"], first["pfd_div"])}
        for name, rate in (("divider", REFERENCE_HZ), ("pfd", REFERENCE_HZ), ("outbuf", f0)):
            shape = np.abs(closed) ** 2 if name != "outbuf" else 1.0
            densities[name] = edge_density(grid, edges[name], rate, f0, shape)
            figures[f"edge_{name}_fs"] = edges[name] * 1e15

        # RING
        runner.run("stage_noise", stage_noise_body(states["states"]), data=f"stage_{STATE_POINTS - 1}.dat")
        noise = np.array([read_spectrum(folder / f"stage_{k}.dat", grid)[1] for k in range(STATE_POINTS)])
        white = np.array([on_grid(*read_spectrum(folder / f"stage_{k}.dat"), [WHITE_HZ])[0] for k in range(STATE_POINTS)])
        isf = isf_job.result()
    if isf["linearity"] > LINEARITY_LIMIT:
        raise BudgetError(f"half a kick moved the ring by {100 * isf['linearity']:.0f} % more or less than half a "
                          "whole one's shift: the kicks are not small")
    h_states = periodic_interp(np.arange(STATE_POINTS) / STATE_POINTS, isf["phases"], isf["h"])
    densities["ring"] = ring_density(grid, h_states, noise, white) * high_pass

    # SUMS
    jitters, total, power_shares = assemble(grid, densities, f0)
    figures["jitter_ps"] = total * 1e12
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = jitters[name] * 1e12
        figures[f"share_{name}_pct"] = 100 * power_shares[name]
    figures.update(gamma_rms=isf["gamma_rms"], gamma_dc=isf["gamma_dc"], q_max_fc=isf["q_max"] * 1e15,
                   isf_linearity_pct=100 * isf["linearity"], pump_duty_pct=100 * duty, fit_cpu_s=fit_cpu)
    np.savez(folder / "budget.npz", frequency=grid, **{name: densities[name] for name in SOURCES})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.budget")
    parser.add_argument("--corner", help="corner of the limits (default: signoff's)")
    parser.add_argument("--workers", type=int, default=FIT_WORKERS)
    arguments = parser.parse_args(argv)
    started = time.process_time()
    before = os.times()
    corner = fit.corner_from_limits(arguments.corner) if arguments.corner else fit.corner_from_environment()
    if corner is None:
        print("budget: no corner given and no SIGNOFF_ corner set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/budget/{corner.name}")).resolve()
    try:
        figures = budget(corner, folder, arguments.workers)
    except (BudgetError, MeasureError, model.ModelError, fit.FitError, OSError, ValueError) as problem:
        print(f"budget: {problem}", file=sys.stderr)
        return 1
    print(ESTIMATE)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    after = os.times()
    children = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"cpu_s = {time.process_time() - started + children:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
