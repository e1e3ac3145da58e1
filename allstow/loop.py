"""The whole closed loop at 800 MHz on transistors, and the model's phase step from the same start."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from allstow.deck import DeckError, subcircuits, top_netlist
from allstow import fit
from allstow.fit import FitError
from allstow.measure import MeasureError, crossings, phase_errors, settle_time
from allstow.model import ModelError, phase_step, read_params, tuning

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vco", "cp_integ", "cp_prop", "loop_filter", "divider", "pfd", "outbuf"]
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 133.33e6
RATIO = 6
PHASE_STEP_S = -0.6e-9      # reference phase step after the divider's release, early, added to its latency
# The ring runs from the deck's start, and its start-up lifts vbp on C2 by 0.13 to 0.21 V, which
# then decays with the replica's time constant (13 ns at slow). Released at the eighth edge, the
# divider met vbp still 10 mV high at slow, which slowed the first corrections by about 200 ps
# against the model's start from equilibrium. Reset after the seventh edge puts the release at
# 107 ns, where vbp is within 1 mV of its equilibrium at every corner.
RESET_EDGE = 7

# Band and vctrl that hold 800 MHz at each corner, from the locked end of the loop bench (schematic)
PRESETS = {"typical": (1, 0.5266), "slow": (0, 0.5102), "fast": (4, 0.5117)}
SETTLED_S = 20e-12          # distance from the final phase error, for settled
LOCK_WINDOW_S = 0.284e-9    # narrowest lock window of the pfd bench over the corners (fast)
# Transient options of the loop decks. KLU solves the same equations about 15 % faster than the
# sparse solver; reltol of 2e-3 takes about 20 % fewer time points (150 ns of the whole loop at
# typical: 211 s default, 179 s with KLU, 172 s with reltol 2e-3). The loop bench's figures with
# them are compared with the default's in the loop design notes.
TRAN_OPTIONS = "method=trap klu reltol=2e-3"
HOLD_CYCLES = 20            # reference cycles that lock and settling must hold
FINAL_CYCLES = 4            # last reference cycles whose mean is the final phase error


class LoopError(RuntimeError):
    pass


# STIMULUS

def reference_pwl(vdd, stop, step_at, step, period=1 / REFERENCE_HZ, edge=60e-12, start=2e-9):
    """A reference with real edges whose phase moves late by step from the edge at step_at on."""
    points, time, shift = [(0.0, 0.0)], start, 0.0
    while time + shift < stop:
        if time >= step_at:
            shift = step
        rise = time + shift
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        time += period
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# DECK

COSIM_INPUTS = ["clk_ref", "rst_n", "sleep", "reg_we", "reg_addr2", "reg_addr1", "reg_addr0"] + [
    f"reg_wdata{bit}" for bit in range(7, -1, -1)] + ["div_clk", "late"]
COSIM_OUTPUTS = [f"reg_rdata{bit}" for bit in range(7, -1, -1)] + [
    "band2", "band1", "band0", "nsel1", "nsel0", "en_analog", "en_pump", "en_pfd", "hold", "preset", "psel1", "psel0",
    "div_rst", "en_out", "lock", "lock_lost", "cal_error"]
PLL_CONTROLS = ["band2", "band1", "band0", "nsel1", "nsel0", "en_analog", "en_pump", "en_pfd", "en_out", "hold", "preset",
                "psel1", "psel0", "div_rst"]


def edge_time(index, period=1 / REFERENCE_HZ, start=2e-9):
    return start + index * period


def logic_fragment(mode, vdd, band, reset_edge):
    """The controls of allstow_pll: the logic in d_cosim, or sources while the logic is not in the loop.

    The cosim object starts in band override straight from reset; the bench writes BAND through the
    register port on the fourth edge after reset, ahead of the pumps on the sixth and the divider's
    release on the seventh.
    """
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    if mode == "sources":
        lines = ["* controls from sources, each through the kit buffers at allstow_pll's inputs"]
        levels = {**bits, "nsel1": 1, "nsel0": 0, "en_analog": 1, "en_out": 1, "hold": 0, "preset": 0, "psel1": 0,
                  "psel0": 0}
        closing, release = edge_time(reset_edge + 6), edge_time(reset_edge + 7)
        for name, level in levels.items():
            lines.append(f"v{name} {name} 0 {vdd * level:g}")
        for name in ("en_pump", "en_pfd"):
            lines.append(f"v{name} {name} 0 pwl(0 0 {closing:.4e} 0 {closing + 50e-12:.4e} {vdd:g})")
        lines.append(f"vdiv_rst div_rst 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)")
        lines.append("vlock lock_pin 0 0")
        return "\n".join(lines)

    half = 0.5 / REFERENCE_HZ
    reset_at = edge_time(reset_edge) + half
    write_from, write_to = edge_time(reset_edge + 3) + half, edge_time(reset_edge + 4) + half
    pulse = f"pwl(0 0 {write_from:.4e} 0 {write_from + 30e-12:.4e} {vdd:g} {write_to:.4e} {vdd:g} {write_to + 30e-12:.4e} 0)"
    sources = {"rst_n": f"pwl(0 0 {reset_at:.4e} 0 {reset_at + 30e-12:.4e} {vdd:g})", "reg_we": pulse,
               "reg_addr0": pulse}
    sources.update({f"reg_wdata{bit}": pulse if bits[f"band{bit}"] else "0" for bit in range(3)})
    # The register port and reset are the bench's own stimulus and enter the logic's domain directly.
    # ref_clk, div_clk and late come from kit buffers inside allstow_pll, and every control that
    # the logic drives enters allstow_pll through a kit buffer there.
    lines = ["* REGISTER PORT AND RESET"]
    digital = {}
    for name in COSIM_INPUTS:
        if name in ("clk_ref", "div_clk", "late"):
            continue
        lines.append(f"v{name} {name}_source 0 {sources.get(name, '0')}")
        lines.append(f"a{name} [{name}_source] [{name}_d] logic_adc")
        digital[name] = f"{name}_d"
    lines.append("* CLOCKS AND LATE FROM THE PLL")
    for name, net in (("clk_ref", "ref_clk"), ("div_clk", "div_clk"), ("late", "late")):
        lines.append(f"a{name} [{net}] [{name}_d] logic_adc")
        digital[name] = f"{name}_d"
    lines.append("* LOGIC")
    lines.append("alogic [" + " ".join(digital[name] for name in COSIM_INPUTS) + "]")
    lines.append("+ [" + " ".join(f"{name}_d" for name in COSIM_OUTPUTS) + "] logic_model")
    lines.append("* CONTROLS TO THE PLL")
    for name in COSIM_OUTPUTS:
        if name in PLL_CONTROLS:
            lines.append(f"a{name}_out [{name}_d] [{name}] logic_dac")
    lines.append("alock_out [lock_d] [lock_pin] logic_dac")
    lines.append(f'.model logic_model d_cosim simulation="{ROOT}/build/cosim/allstow_ctrl_fast.so" delay=10p')
    lines.append(f".model logic_adc adc_bridge in_low={0.4 * vdd:g} in_high={0.6 * vdd:g} rise_delay=10p fall_delay=10p")
    lines.append(f".model logic_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=30p t_fall=30p")
    return "\n".join(lines)


# columns of the data after time: reference and divided clock at the pfd, lock flag, vctrl, late, and the enables
SAVED = "v(xpll.ref_i) v(xpll.div) v(lock_pin) v(xpll.vctrl) v(late) v(en_out) v(en_pump) v(div_rst) v(xpll.vbp)"


def top_ports(top):
    match = re.search(r"(?im)^\.subckt\s+allstow_pll\s+([^\n]*(?:\n\+[^\n]*)*)", top)
    if not match:
        raise DeckError("the top netlist defines no allstow_pll")
    return match[1].replace("\n+", " ").split()


def compose(header, cells, top, logic, vdd, vctrl, stop, step_at, step_s=PHASE_STEP_S, data="loop.dat", saved=SAVED,
            max_step=None, extra=""):
    max_step = max_step or 1 / REFERENCE_HZ / RATIO / 50
    return "\n".join([
        "* allstow_pll closed loop at 800 MHz",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{os.path.expandvars(STANDARD_CELLS)}"',
        top,
        extra,
        "",
        "* SUPPLY AND REFERENCE",
        f"vsupply vdd 0 {vdd:g}",
        f"vreference ref_source 0 pwl({reference_pwl(vdd, stop, step_at, step_s)})",
        "xsource ref_source ref sub! rppd w=2u l=1u m=1 b=0",
        "vsubstrate sub! 0 0",
        "",
        "* LOGIC",
        logic,
        "",
        "* PLL",
        "xpll " + " ".join("0" if port == "vss" else port for port in top_ports(top)) + " allstow_pll",
        "xload clk_out 0 cap_cmim w=11.5u l=11.5u m=1",
        "",
        f".ic v(xpll.vctrl)={vctrl:g} v(xpll.xfilter.c1)={vctrl:g} v(xpll.vbp)={vctrl:g}",
        f".options {TRAN_OPTIONS}",
        ".control",
        "set num_threads=1",
        "save " + saved,
        f"tran {max_step:.4e} {stop:.4e}",
        f"wrdata {data} " + saved,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run(deck, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = folder / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        # no time-out of its own: the transient ends at its stop time, and signoff's bench limit catches a hang
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=fit.KIT_ENVIRONMENT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with {done.returncode}; see {log_path}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# JUDGEMENT

def model_error(transistor, model):
    """Largest difference of two phase-error trajectories, as a percentage of the first transistor error."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size < 2 or model.size < transistor.size:
        raise MeasureError("the model's trajectory is shorter than the transistor loop's")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise MeasureError("a phase error is not a number")
    if abs(transistor[0]) < 100e-12:
        raise MeasureError("the first phase error is too small to compare against")
    return float(100 * np.max(np.abs(transistor - model[:transistor.size])) / abs(transistor[0]))


def trajectory(data, vdd, step_at):
    """Phase error at each divided edge after the step."""
    time = data[:, 0]
    reference = crossings(time, data[:, 1], vdd / 2)
    divided = crossings(time, data[:, 3], vdd / 2)
    errors, _ = phase_errors(reference, divided)
    return errors[divided > step_at]

def enable_kick(divided, errors, enable_rise, before=8, after=10):
    """Largest move of the phase error over the cycles after en_out rises, from the straight line through the
    cycles before, so that a loop still settling when en_out rises does not count its own drift as the kick."""
    ahead = np.nonzero(divided < enable_rise)[0][-before:]
    behind = np.nonzero(divided > enable_rise)[0][:after]
    if ahead.size < before or behind.size < after:
        raise MeasureError("too few divided edges around the output enable")
    slope, offset = np.polyfit(divided[ahead], errors[ahead], 1)
    return float(np.max(np.abs(errors[behind] - (slope * divided[behind] + offset))))


def rise_time(time, level, vdd):
    """The last rise of a logic level that ends high, or None."""
    high = level > vdd / 2
    if not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    return float(time[low[-1] + 1]) if low.size else float(time[0])


def judge(data, vdd, step_at):
    """Figures of one loop run from the columns time, ref, div, lock, vctrl, late[, en_out] of wrdata."""
    if data.ndim != 2 or data.shape[1] < 10 or data.shape[0] < 100:
        raise MeasureError("the loop's data has the wrong shape")
    time = data[:, 0]
    reference = crossings(time, data[:, 1], vdd / 2)
    divided = crossings(time, data[:, 3], vdd / 2)
    errors, _ = phase_errors(reference, divided)
    after = divided > step_at
    if np.count_nonzero(after) < HOLD_CYCLES:
        raise MeasureError("too few divided edges after the phase step")
    step_error = float(errors[after][0])
    final = float(np.mean(errors[-FINAL_CYCLES:]))
    settled = settle_time(divided[after], errors[after] - final, SETTLED_S, HOLD_CYCLES)
    in_window = abs(final) < LOCK_WINDOW_S

    lock_rise = rise_time(time, data[:, 5], vdd)
    held = lock_rise is not None and np.count_nonzero(divided > lock_rise) >= HOLD_CYCLES
    locked = settled is not None and in_window and held
    figures = {
        "locked": int(locked),
        "initial_error_ps": step_error * 1e12,
        "phase_error_ps": final * 1e12,
        "static_offset_ps": abs(final) * 1e12,
        "phase_spread_ps": float(np.ptp(errors[-HOLD_CYCLES:])) * 1e12,
        "vctrl_v": float(np.mean(data[-200:, 7])),
    }
    if settled is not None:
        figures["settle_us"] = (settled - step_at) * 1e6
    if lock_rise is not None:
        figures["lock_time_us"] = (lock_rise - step_at) * 1e6
    if data.shape[1] >= 12:
        enable_rise = rise_time(time, data[:, 11], vdd)
        # a run that ends within ten cycles of en_out rising gives no kick figure, and no row needs one
        if enable_rise is not None and enable_rise > step_at and np.count_nonzero(divided > enable_rise) >= 10:
            figures["en_out_kick_ps"] = enable_kick(divided, errors, enable_rise) * 1e12
    return figures


# BENCH

class Bench:
    def __init__(self, folder, arguments, vdd, header, cells, corner):
        self.folder, self.arguments, self.vdd, self.header, self.cells = folder, arguments, vdd, header, cells
        self.corner = corner
        self.top = top_netlist(ROOT / "build" / "netlist" / "allstow_pll.spice", LEAVES)
        if corner not in PRESETS and (arguments.band is None or arguments.vctrl is None):
            raise LoopError(f"no preset band and vctrl for the corner {corner}")
        self.band = arguments.band if arguments.band is not None else PRESETS[corner][0]
        self.vctrl = arguments.vctrl if arguments.vctrl is not None else PRESETS[corner][1]
        # pumps and pfd on at the sixth edge after reset, the divider released on the seventh,
        # and the reference moves from the eighth on
        self.reset_edge = arguments.reset_edge
        self.step_at = edge_time(self.reset_edge + 8) - 0.5 / REFERENCE_HZ

    def deck(self, name, cells, vctrl, stop, step_s, saved=SAVED, max_step=None):
        logic = logic_fragment(self.arguments.logic, self.vdd, self.band, self.reset_edge)
        path = self.folder / f"{name}.sp"
        path.write_text(compose(self.header, cells, self.top, logic, self.vdd, vctrl, stop, self.step_at, step_s,
                                f"{name}.dat", saved, max_step))
        run(path, self.folder)
        return np.loadtxt(self.folder / f"{name}.dat")

    def fit(self):
        corner = fit.corner_from_environment()
        if corner is None:
            raise LoopError("no corner in the environment for the model's fits")
        # The phase step stays in the bench's band, so only that band's tuning curve is measured.
        results, self.fit_cpu_s = fit.fit_corner(corner, self.folder / "fit", bands=[self.band])
        params = self.folder / f"{corner.name}.txt"
        fit.write_params(results[corner.temp], params, f"allstow.fit at the {corner.name} corner, loop bench")
        return params


def whole_loop(bench):
    """The transistor loop, and beside it on a second process the block fits that the model's step needs."""
    with ThreadPoolExecutor(2) as pool:
        fit_job = pool.submit(bench.fit) if bench.arguments.compare else None
        data = bench.deck("loop", bench.cells, bench.vctrl, bench.arguments.stop, PHASE_STEP_S)
        params = fit_job.result() if fit_job else None
    figures = judge(data, bench.vdd, bench.step_at)
    if params is not None:
        figures.update(compare(bench.folder, data, bench.vdd, bench.step_at, bench.band, params))
        figures["fit_cpu_s"] = bench.fit_cpu_s
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.loop")
    parser.add_argument("--logic", choices=("cosim", "sources"), default="cosim")
    parser.add_argument("--band", type=int, help="override band (default: the corner's preset)")
    parser.add_argument("--vctrl", type=float, help="preset control voltage (default: the corner's preset)")
    parser.add_argument("--stop", type=float, default=1.0e-6, help="length of the run")
    parser.add_argument("--reset-edge", type=int, default=RESET_EDGE, help="reference edge after which reset is released")
    parser.add_argument("--compare", action="store_true", help="fit the blocks and compare the model")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        print("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells' netlist", file=sys.stderr)
        return 2

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        present = subcircuits(Path(cells).read_text())
        absent = [name for name in LEAVES if name not in present]
        if absent:
            raise LoopError(f"the cells' netlist lacks {', '.join(absent)}")
        bench = Bench(folder, arguments, vdd, header, cells, os.environ.get("SIGNOFF_CORNER", "typical"))
        figures = whole_loop(bench)
    except (LoopError, DeckError, MeasureError, ModelError, FitError, OSError, ValueError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["simulated_us"] = arguments.stop * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def lock_point(params, band, target_hz, low=0.25, high=0.75):
    """vctrl at which the model's ring runs at target_hz in the band, by bisection (frequency falls with vctrl)."""
    f_low, f_high = tuning(params, band, low), tuning(params, band, high)
    if not f_high < target_hz < f_low:
        raise LoopError(f"the model's band {band} does not hold {target_hz / 1e6:.1f} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if tuning(params, band, middle) > target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def compare(folder, data, vdd, step_at, band, params):
    """Run the model, fitted at this corner, through a phase step from the same start and first error, and compare."""
    transistor = trajectory(data, vdd, step_at)
    # each starts at its own lock point, so that neither sees a frequency step
    model_vctrl = lock_point(read_params(params), band, RATIO * REFERENCE_HZ)
    model = phase_step(params, band, RATIO - 4, model_vctrl, 0.0, transistor.size, folder=folder / "model",
                       initial_error_s=float(transistor[0]))
    return {"model_error_pct": model_error(transistor, model), "model_final_error_ps": float(model[-1]) * 1e12}


if __name__ == "__main__":
    sys.exit(main())
