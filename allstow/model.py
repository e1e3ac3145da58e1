"""The real-number model around the logic: block fits at the corner, then loop figures, cold start and relock,
or the relock after a temperature move in standby."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from allstow import fit, sizing
from allstow.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 133.33e6
RATIOS = (4, 5, 6)
NSEL = {4: 0, 5: 1, 6: 2}
# Phase step of the bandwidth reading, taken both ways. At 200 ps the first correction puts 12 fC
# of cp_prop (60 uA) into vbp, 1.5 mV on C2, well inside the pulse widths over which the fits find
# the ring's gain per charge constant (0.3 to 1.5 ns), so the loop is linear. The model's phase
# error moves in whole picoseconds and dithers by one about its static offset, which is 0.5 % of a
# 200 ps step and 2 % of a 50 ps one: at typical, steps of 50 ps read 0.85 to 1.15 dB of peaking
# where 200 ps steps read 0.84 to 0.88 dB, both signs and N = 4, 5, 6 (own runs of the model).
STEP_PS = 200.0
DRIFT_TEMPS = (-40.0, 105.0)


class ModelError(RuntimeError):
    pass


# PARAMETER FILES

def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return params


def tuning(params, band, volts):
    """The ring's frequency in a band at vbp = volts, interpolated as the model does."""
    points = sorted(int(key[6:]) for key in params if key.startswith("tune_v"))
    if len(points) < 2:
        raise ModelError("the parameters hold no tuning table")
    v = np.array([params[f"tune_v{k}"] for k in points])
    f = np.array([params[f"tune_f{band}_{k}"] for k in points])
    k = int(np.clip(np.searchsorted(v, volts) - 1, 0, len(v) - 2))
    return float(f[k] + (f[k + 1] - f[k]) * (volts - v[k]) / (v[k + 1] - v[k]))


def kvco(params, band, volts):
    return (tuning(params, band, volts + 1e-3) - tuning(params, band, volts - 1e-3)) / 2e-3


# RUNS

def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    models = sorted(str(path) for path in (ROOT / "model").glob("allstow_model_*.sv") if "_tb" not in path.name)
    built = {}
    for bench in ("allstow_model_tb", "allstow_model_step_tb"):
        target = folder / f"{bench}.vvp"
        extra = sources if bench == "allstow_model_tb" else []
        command = ["iverilog", "-g2012", "-s", bench, "-o", str(target), *extra, *models,
                   str(ROOT / "model" / "allstow_pll_model.sv"), str(ROOT / "model" / f"{bench}.sv")]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed for {bench}:\n{done.stdout}{done.stderr}")
        built[bench] = target
    return built


def parse_run(text):
    """Figures, records and failures from the bench's output.

    Lines are 'figure NAME VALUE', 'RECORD K VALUE', 'FAIL ...' and 'failures N'.
    """
    figures, records, failed, count = {}, {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "figure":
            if len(words) != 3:
                raise ModelError(f"garbled figure line: {line!r}")
            try:
                figures.setdefault(words[1], []).append(float(words[2]))
            except ValueError:
                raise ModelError(f"garbled figure line: {line!r}") from None
        elif words[0] == "FAIL" or words[0].startswith("FAIL"):
            failed.append(line)
        elif words[0] == "failures" and len(words) == 2:
            count = int(words[1])
        elif len(words) == 3 and words[0] in ("settled", "phase", "phase_back", "frequency", "frequency_back", "step"):
            try:
                index, value = int(words[1]), float(words[2])
            except ValueError:
                raise ModelError(f"garbled record line: {line!r}") from None
            record = records.setdefault(words[0], [])
            if index != len(record):
                raise ModelError(f"record {words[0]} skips from {len(record)} to {index}")
            record.append(value)
    return figures, {name: np.array(values) for name, values in records.items()}, failed, count


def run_bench(vvp, plusargs, folder, name):
    log = folder / f"{name}.log"
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, cwd=ROOT)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout + done.stderr)
    cpu = (ended.ru_utime - started.ru_utime) + (ended.ru_stime - started.ru_stime)
    figures, records, failed, count = parse_run(done.stdout)
    if count is None:
        failed.append(f"{name}: the bench stopped before its end (exit {done.returncode}); see {log}")
    return figures, records, failed, cpu


# LOOP FIGURES

def transfer(errors_s, step_s, period_s=1 / REFERENCE_HZ, baseline_s=0.0):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop from its response to a reference phase step.

    errors_s holds the phase error (divided minus reference) at each reference cycle from the
    first one after a step of step_s (reference late). The output's step response is
    1 + (error - baseline) / step, which must start near 0 and stay within 0.1 of 1 over its
    last ten cycles.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 50 or not np.all(np.isfinite(errors)):
        raise MeasureError("the step response must be 50 or more finite samples")
    if step_s == 0 or not math.isfinite(step_s):
        raise MeasureError("the phase step must be a non-zero number")
    response = 1.0 + (errors - baseline_s) / step_s
    if abs(response[0]) > 0.5:
        raise MeasureError(f"the response starts at {response[0]:.3g} of the step, not near 0: wrong sign or step")
    end = response[-10:]
    if np.max(np.abs(end - 1.0)) > 0.1:
        raise MeasureError(f"the response ends between {end.min():.3g} and {end.max():.3g} of the step, "
                           "not settled near 1")
    impulse = np.diff(np.concatenate(([0.0], response)))
    frequency = np.logspace(4, math.log10(0.5 / period_s), 4000)
    k = np.arange(impulse.size)
    closed = np.abs(np.exp(-2j * np.pi * np.outer(frequency, k) * period_s) @ impulse)
    closed /= closed[0]
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("the response does not fall 3 dB below the reference's Nyquist frequency")
    i = below[0]
    f0, f1, c0, c1 = frequency[i - 1], frequency[i], closed[i - 1], closed[i]
    bandwidth = math.exp(math.log(f0) + (1 / math.sqrt(2) - c0) / (c1 - c0) * (math.log(f1) - math.log(f0)))
    return bandwidth, max(0.0, 20 * math.log10(float(closed.max())))


def step_figures(figures, records):
    """Bandwidth (Hz) and peaking (dB) of the reference's step late and of its step back, each from its
    phase record and taken from the static offset: {"late": (bw, peaking), "early": (bw, peaking)}.

    The offset is the mean that the bench printed once the error stopped moving, not the whole
    settled record, whose start can still carry the tail of the cold start.
    """
    if "static_offset_ps" not in figures:
        raise ModelError("the bench printed a phase record but no static_offset_ps to take it from")
    missing = [name for name in ("phase", "phase_back") if name not in records]
    if missing:
        raise ModelError(f"the bench printed no {' or '.join(missing)} record")
    baseline = figures["static_offset_ps"][-1] * 1e-12
    return {"late": transfer(records["phase"] * 1e-12, STEP_PS * 1e-12, baseline_s=baseline),
            "early": transfer(records["phase_back"] * 1e-12, -STEP_PS * 1e-12, baseline_s=baseline)}


def analytic(params, band, ratio, vctrl):
    """zeta and f_-3dB of the continuous-time loop with the fitted gains."""
    rbias = params["vbp_tau_s"] / params["c2"]
    f_ring = tuning(params, band, vctrl)
    # the mean of the gains for charge into and out of vbp, with the kick's tail, whose delay is left out here
    low = (params["kq_low_cycles_per_c"] + params["kq_low_out_cycles_per_c"]) / 2 + params.get("kq_low_tail_cycles_per_c", 0.0)
    high = (params["kq_high_cycles_per_c"] + params["kq_high_out_cycles_per_c"]) / 2 + params.get("kq_high_tail_cycles_per_c", 0.0)
    span = params["kq_high_hz"] - params["kq_low_hz"]
    kq = low + (high - low) * (f_ring - params["kq_low_hz"]) / span if span > 0 else low
    kbias = max(kq, 0.0) / rbias
    figures = sizing.report(params[f"i_integral_n{ratio}"], params[f"i_proportional_n{ratio}"],
                            abs(kvco(params, band, vctrl)), kbias, rbias, params["c1"], params["c2"], ratio)
    return figures["zeta"], figures["bw_mhz"]


# TRANSISTOR LOOP COMPARISON

def phase_step(params, band, nsel, vctrl, step_s, cycles, folder=None, initial_error_s=None, frequency_step=0.0,
               frequency_cycle=0, locked=False):
    """Phase error (s) at each reference cycle after a reference phase step, from the loop bench's start state.

    params is a parameter file, band and nsel the codes, vctrl the start voltage on C1. The
    pumps and pfd start 0.1 ns after a reference edge, the divider is released 0.1 ns after
    the next one with vbp at its equilibrium, and the reference comes step_s late from the next edge on (positive: divided
    clock early). The first value is the error at the first divided edge after realignment,
    which also holds the ring's phase at the release. Where initial_error_s is given, the step is
    chosen so that this first error equals it, for a start from the same error as a transistor run.
    With frequency_step, the reference's frequency rises by that fraction from the edge of value
    frequency_cycle on, so that the period after it is the first at the new frequency. With locked,
    the run starts in lock instead: the divider runs with the pumps off, the pfd opens half a cycle
    before the first value, and no pulse of a release reaches the loop.
    """
    folder = Path(folder or ROOT / "build" / "model" / "step")
    built = build(folder)

    def run(step, count):
        plusargs = [f"+params={Path(params).resolve()}", f"+band={band}", f"+nsel={nsel}", f"+vctrl={vctrl}",
                    f"+step_ps={step * 1e12}", f"+cycles={count}", f"+frequency_step={frequency_step}",
                    f"+frequency_cycle={frequency_cycle}", f"+locked={int(locked)}"]
        _, records, failed, _ = run_bench(built["allstow_model_step_tb"], plusargs, folder, "phase_step")
        if failed or "step" not in records or records["step"].size != count:
            raise ModelError("the model's phase step did not run: " + "; ".join(failed))
        return records["step"] * 1e-12

    if initial_error_s is not None:
        step_s = float(run(0.0, 1)[0]) - initial_error_s
        if locked:
            # In lock an edge pairs with the nearest reference edge, so the step is taken within half a period.
            period = 1 / REFERENCE_HZ
            step_s = (step_s + period / 2) % period - period / 2
    errors = run(step_s, cycles)
    if initial_error_s is not None and locked and abs(errors[0] - initial_error_s) > 5e-12:
        raise ModelError(f"the model's locked start gave a first error of {errors[0] * 1e12:.4g} ps, "
                         f"not {initial_error_s * 1e12:.4g} ps")
    return errors


def frequency_step(params, band, nsel, vctrl, step, cycles, folder=None, initial_error_s=0.0, settle_cycles=0):
    """Phase error (s) at each reference cycle from a rise of the reference's frequency by the fraction step, in lock.

    The model starts in lock at vctrl with the first error initial_error_s, and runs settle_cycles
    before the step, so that with enough of them it reaches its own lock first. The first value
    is the error at the last edge before the first period at the new frequency.
    """
    errors = phase_step(params, band, nsel, vctrl, 0.0, settle_cycles + cycles, folder, initial_error_s, step,
                        settle_cycles, locked=True)
    return errors[settle_cycles:]


# COMMAND BENCHES

def ratio_figures(built, params_path, ratio, folder, drift=None, name=None):
    plusargs = [f"+params={params_path}", f"+ratio={ratio}", f"+step_ps={STEP_PS}"]
    if drift:
        plusargs.append(f"+drift={drift}")
    return run_bench(built["allstow_model_tb"], plusargs, folder, name or f"n{ratio}")


def loop_lines(built, params_path, folder):
    """Cold start, bandwidth and peaking of both step signs, relock and static offset at N = 4, 5, 6."""
    params = read_params(params_path)
    lines, problems, cpu = [], [], 0.0
    for ratio in RATIOS:
        figures, records, failed, seconds = ratio_figures(built, params_path, ratio, folder)
        cpu += seconds
        problems += [f"N = {ratio}: {line}" for line in failed]
        for name in ("coldstart_us", "band", "vctrl_v"):
            if name not in figures:
                raise ModelError(f"N = {ratio}: the bench printed no {name}; " + "; ".join(failed))
        band = int(figures["band"][0])
        vctrl = figures["vctrl_v"][0]
        lines.append(f"coldstart_us = {figures['coldstart_us'][0]:.4g}")
        if "phase" in records or "phase_back" in records:
            for sign, (bandwidth, peaking) in step_figures(figures, records).items():
                lines.append(f"bw_mhz = {bandwidth / 1e6:.4g}")
                lines.append(f"peaking_db = {peaking:.3g}")
                lines.append(f"bw_n{ratio}_ref_{sign}_mhz = {bandwidth / 1e6:.4g}")
                lines.append(f"peaking_n{ratio}_ref_{sign}_db = {peaking:.3g}")
        zeta, f3db = analytic(params, band, ratio, vctrl)
        lines.append(f"band_n{ratio} = {band}")
        lines.append(f"vctrl_n{ratio}_v = {vctrl:.4g}")
        lines.append(f"zeta_analytic_n{ratio} = {zeta:.3g}")
        lines.append(f"bw_analytic_n{ratio}_mhz = {f3db:.4g}")
        for name in ("relock_us", "relock_short_us", "static_offset_ps"):
            if name in figures:
                lines.append(f"{name} = {figures[name][0]:.4g}")
    return lines, problems, cpu


def drift_lines(built, files, folder):
    """Relock after standby with the band and vctrl held at one temperature extreme and the die at the
    other, both ways, N = 4, 5, 6. files maps each temperature to its parameter file."""
    lines, problems, cpu = [], [], 0.0
    for ratio in RATIOS:
        for cold, hot in (DRIFT_TEMPS, DRIFT_TEMPS[::-1]):
            figures, _, failed, seconds = ratio_figures(built, files[cold], ratio, folder, drift=files[hot],
                                                        name=f"drift_n{ratio}_{cold:g}_to_{hot:g}")
            cpu += seconds
            if "drift_relock_us" not in figures or figures["drift_relock_us"][0] <= 0:
                raise ModelError(f"N = {ratio}, {cold:g} C to {hot:g} C: no lock within 20 us of the wake; "
                                 + "; ".join(failed))
            lines.append(f"relock_us = {figures['drift_relock_us'][0]:.4g}")
            problems += [f"N = {ratio}, {cold:g} C to {hot:g} C: {line}" for line in failed]
    return lines, problems, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.model")
    parser.add_argument("--params", nargs="+", metavar="FILE",
                        help="use these parameter files instead of fitting the blocks (with --drift, one for "
                             f"{DRIFT_TEMPS[0]:g} C and one for {DRIFT_TEMPS[1]:g} C)")
    parser.add_argument("--drift", action="store_true",
                        help="relock after a temperature move in standby, from fits at both extremes")
    parser.add_argument("--strict", action="store_true", help="exit non-zero on any failed check of the bench")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    wanted = len(DRIFT_TEMPS) if arguments.drift else 1
    if arguments.params and len(arguments.params) != wanted:
        print(f"model: --params takes {wanted} file{'s' if wanted > 1 else ''} here", file=sys.stderr)
        return 2

    try:
        fit_cpu = 0.0
        if arguments.params:
            files = dict(zip(DRIFT_TEMPS if arguments.drift else [None], (Path(path).resolve() for path in arguments.params)))
        else:
            corner = fit.corner_from_environment()
            if corner is None:
                raise ModelError("no corner: run under signoff or give --params")
            temps = DRIFT_TEMPS if arguments.drift else (corner.temp,)
            results, fit_cpu = fit.fit_corner(corner, folder / "fit", tuning_temps=temps)
            files = {}
            for temp in temps:
                if arguments.drift:
                    path = folder / f"{corner.name}_{temp:g}C.txt"
                    note = f"allstow.fit at the {corner.name} corner's process and supply, {temp:g} C (drift bench)"
                else:
                    path = folder / f"{corner.name}.txt"
                    note = f"allstow.fit at the {corner.name} corner (model bench)"
                fit.write_params(results[temp], path, note)
                files[temp if arguments.drift else None] = path
        built = build(folder / "vvp")
        if arguments.drift:
            lines, problems, sim_cpu = drift_lines(built, files, folder)
        else:
            lines, problems, sim_cpu = loop_lines(built, files[None], folder)
    except (ModelError, MeasureError, fit.FitError, OSError, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    cpu = time.process_time() - started + fit_cpu + sim_cpu
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return 1 if problems and arguments.strict else 0


if __name__ == "__main__":
    sys.exit(main())
