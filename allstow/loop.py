"""The whole closed loop at 800 MHz on transistors, and the model's phase and frequency steps from the same states."""

import argparse
import json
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
from allstow.measure import MeasureError, crossings, mean_between, phase_errors, settle_time, spur_dbc
from allstow.model import ModelError, frequency_step, kvco, phase_step, read_params, transfer, tuning

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vco", "cp_integ", "cp_prop", "loop_filter", "divider", "pfd", "outbuf"]
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 133.33e6
RATIO = 6
# The ring runs from the deck's start. While its bias still started from zero in the operating
# point, the start-up lifted vbp on C2 by 0.13 to 0.21 V, which then decayed with the replica's time
# constant (21 ns at slow with C2 of 8 pF), and a release after the seventh edge met the ring about
# 1 % slow (own run, 64 uA pump); reset after the thirteenth edge put the release at 152 ns, two more
# time constants on. With the bias on in the operating point, vbp starts at vctrl and rises about
# 8 mV to its running level, and the ring at slow is within 0.2 MHz of its final frequency by 100 ns (own run).
RESET_EDGE = 13
# The reference's frequency rises by 0.8 %, so it gains 60 ps a cycle on the divided clock until
# the loop has caught up. In the model this peaks 157 to 232 ps from the settled error over the
# corners (fast to slow), well clear of the few ps of cycle-to-cycle spread, while the error with
# the static offset stays inside the narrowest lock window (0.284 ns, fast). Lock then holds, no
# cycle slips, and vctrl moves by 1.5 to 1.9 mV, over which K_vco and the pump currents stay put.
# A rise rather than a fall, because at the same size the fall peaks higher (about 230 ps at fast).
FREQUENCY_STEP = 0.008
# The reference's phase step from quiet lock, late. At 300 ps the first correction's net pump pulse
# is 0.3 ns, the shortest over which the fits measure the ring's gain per charge, and puts about
# 17 fC of cp_prop (56 uA) into vbp, 2 mV on C2; the static offset's few ps of dither stay near 1 %
# of it. It is just over the narrowest lock window (0.284 ns, fast), so a late cycle can be seen
# there, while lock holds, since the detector drops it only at four late cycles in eight.
PHASE_STEP_S = 300e-12

SETTLED_S = 20e-12          # distance from the final phase error, for settled
# Largest move of the error over the last 20 cycles before the frequency step. The loop's slow
# integral pole leaves a tail that decays over about 21 cycles at slow, and the comparison carries
# the creep before the step on as a line: a creep of 16.7 ps over 20 cycles put about 30 ps of that
# line's error into a 330 ps response at slow (own run, 64 uA pump). At 5 ps the line's error
# stays under about 10 ps, and the step comes some ten to twenty cycles later.
STEP_DRIFT_S = 5e-12
LOCK_WINDOW_S = 0.284e-9    # narrowest lock window of the pfd bench over the corners (fast)
# Transient options of the loop decks. KLU solves the same equations about 15 % faster than the
# sparse solver; reltol of 2e-3 takes about 20 % fewer time points (150 ns of the whole loop at
# typical: 211 s default, 179 s with KLU, 172 s with reltol 2e-3). The loop bench's figures with
# them are compared with the default's in the loop design notes.
TRAN_OPTIONS = "method=trap klu reltol=2e-3"
HOLD_CYCLES = 20            # reference cycles that lock and settling must hold
FINAL_CYCLES = 4            # last reference cycles whose mean is the final phase error
PHASE_RECORD_CYCLES = 60    # least record of the phase step, since its transfer reading needs 50 cycles
# Record of the frequency step: its peak, about ten cycles in, and fifty cycles of its tail, which
# is what the comparison with the model reads. The run ends there. Lock and the static offset are
# judged on the settled phase step before it, since the step's integral tail needs another 0.5 us
# or so at slow to come within 20 ps of its end (own run of the 60 uA pump: 347 ps at its peak,
# 47 ps 100 cycles later), which would make the slow corner's run the longest of CI by far.
FREQUENCY_RECORD_CYCLES = 60
MODEL_LOCK_CYCLES = 600     # cycles in which the model settles into its own lock before its frequency step
CHECK_CYCLES = 4            # reference cycles between two looks at the running deck
RING_CYCLES = 6             # ring cycles over which the ring's frequency is taken before an event
START_CYCLES = 20           # ring cycles before the pumps' enable over which the pre-run's ring is timed
# Quiet lock before the phase step. The stretch starts ten cycles after en_out rises, since the
# output buffer's enable moves the error by a few ps, and the step waits until the error's slope
# over the stretch is under 0.5 ps a cycle. A preset off by 0.1 mV at slow held about 13 ps for
# most of a microsecond, so a slope at that level is a C1 start that is still off.
ENABLE_CYCLES = 10
QUIET_CYCLES = 20
QUIET_DRIFT_S = 0.5e-12     # largest slope of the phase error over the quiet stretch, a reference cycle
QUIET_LIMIT_CYCLES = 160    # reference cycles after the release within which the stretch must be quiet
# The pre-run: the loop deck from the fixture's lock point through the release and 24 reference
# cycles, whose mean error over its last eight corrects C1's start for the main run.
PRE_CYCLES = 24
PRE_WINDOW_CYCLES = 8
STEPS_RECORD_CYCLES = 64    # record of each run of the steps after its phase step
# Whole reference periods of clk_out in lock over which the reference spur is read: the last ones
# before the frequency step, at 800 MHz, where the phase step has settled. Thirty-two periods are
# 192 carrier cycles, so the spur falls on one DFT bin and the settled loop's few ps of creep over
# the stretch leak into it some 90 dB down.
SPUR_PERIODS = 32
COUNT_CYCLES = 256          # the logic's band count, over which the divided edges should number 256


class LoopError(RuntimeError):
    pass


# STIMULUS

def reference_edges(stop, step_at, step, period=1 / REFERENCE_HZ, start=2e-9):
    """Rising edges of the reference up to stop, late by step from the edge at step_at on."""
    nominal = start + period * np.arange(int((stop - start) / period) + 2)
    edges = nominal + np.where(nominal >= step_at, step, 0.0)
    return edges[edges < stop]


def reference_pwl(vdd, stop, step_at, step, period=1 / REFERENCE_HZ, edge=60e-12, start=2e-9):
    """A reference with real edges whose phase moves late by step from the edge at step_at on."""
    points = [(0.0, 0.0)]
    for rise in reference_edges(stop, step_at, step, period, start):
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def reference_pulse(vdd, first, period, edge=60e-12):
    """The reference as a pulse source from its edge at first on, with the edges and high time of reference_pwl."""
    if not first > 0 or not period > 4 * edge:
        raise LoopError("the reference's pulse needs a positive start and a period of more than four edges")
    return f"[ 0 {vdd:g} {first:.6e} {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e} ]"


# DECK

COSIM_INPUTS = ["clk_ref", "rst_n", "sleep", "reg_we", "reg_addr2", "reg_addr1", "reg_addr0"] + [
    f"reg_wdata{bit}" for bit in range(7, -1, -1)] + ["div_clk", "late"]
COSIM_OUTPUTS = [f"reg_rdata{bit}" for bit in range(7, -1, -1)] + [
    "band2", "band1", "band0", "nsel1", "nsel0", "en_analog", "en_pump", "en_pfd", "hold", "preset", "psel1", "psel0",
    "div_rst", "en_out", "lock", "lock_lost", "cal_error"]
PLL_CONTROLS = ["band2", "band1", "band0", "nsel1", "nsel0", "en_analog", "en_pump", "en_pfd", "en_out", "hold", "preset",
                "psel1", "psel0", "div_rst"]
COSIM_OBJECT = "allstow_ctrl_bench.so"


def edge_time(index, period=1 / REFERENCE_HZ, start=2e-9):
    return start + index * period


def logic_fragment(mode, vdd, band, reset_edge, cosim_object=None, ratio=RATIO):
    """The controls of allstow_pll: the logic in d_cosim, or sources while the logic is not in the loop.

    The cosim object is built for the bench with its band as the reset band, and starts in band
    override straight from reset. It enables the pumps on the sixth edge after reset and releases
    the divider on the seventh.
    """
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    if mode == "sources":
        lines = ["* controls from sources, each through the kit buffers at allstow_pll's inputs"]
        levels = {**bits, "nsel1": ((ratio - 4) >> 1) & 1, "nsel0": (ratio - 4) & 1, "en_analog": 1, "en_out": 1, "hold": 0, "preset": 0, "psel1": 0,
                  "psel0": 0}
        closing, release = edge_time(reset_edge + 6), edge_time(reset_edge + 7)
        for name, level in levels.items():
            lines.append(f"v{name} {name} 0 {vdd * level:g}")
        for name in ("en_pump", "en_pfd"):
            lines.append(f"v{name} {name} 0 pwl(0 0 {closing:.4e} 0 {closing + 50e-12:.4e} {vdd:g})")
        lines.append(f"vdiv_rst div_rst 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)")
        lines.append("vlock lock_pin 0 0")
        return "\n".join(lines)

    if cosim_object is None:
        raise LoopError("the logic in d_cosim needs the bench's cosim object")
    reset_at = edge_time(reset_edge) + 0.5 / REFERENCE_HZ
    sources = {"rst_n": f"pwl(0 0 {reset_at:.4e} 0 {reset_at + 30e-12:.4e} {vdd:g})"}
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
    # Until its first clock edge the logic's outputs read low, in the deck's operating point too. The
    # controls that it holds high in reset are held high until half a reference cycle after that edge,
    # so that the operating point has the state that reset gives.
    high = reset_high(band, ratio)
    held_until = edge_time(0) + 0.5 / REFERENCE_HZ
    lines.append(f"vreset_levels reset_levels_source 0 pwl(0 {vdd:g} {held_until:.4e} {vdd:g} {held_until + 30e-12:.4e} 0)")
    lines.append("areset_levels [reset_levels_source] [reset_levels_d] logic_adc")
    for name in COSIM_OUTPUTS:
        if name in high:
            lines.append(f"a{name}_held [{name}_d reset_levels_d] {name}_held_d logic_or")
            lines.append(f"a{name}_out [{name}_held_d] [{name}] logic_dac")
        elif name in PLL_CONTROLS:
            lines.append(f"a{name}_out [{name}_d] [{name}] logic_dac")
    lines.append("alock_out [lock_d] [lock_pin] logic_dac")
    lines.append(f'.model logic_model d_cosim simulation="{cosim_object}" delay=10p')
    lines.append(f".model logic_adc adc_bridge in_low={0.4 * vdd:g} in_high={0.6 * vdd:g} rise_delay=10p fall_delay=10p")
    lines.append(".model logic_or d_or rise_delay=1p fall_delay=1p")
    lines.append(f".model logic_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=30p t_fall=30p")
    return "\n".join(lines)


def reset_high(band, ratio=RATIO):
    """The controls that the bench's logic (BENCH_START, band as its reset band) holds high in reset.

    Held low at the deck's operating point, en_analog kept the ring and its bias off there, so the bias
    started cold at time zero and vbn was still rising at the pumps' enable at slow (791.5 MHz and up
    0.35 MHz in 5 ns, own run), and the start run did not read the ring's settled frequency.
    """
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    bits.update({f"nsel{bit}": ((ratio - 4) >> bit) & 1 for bit in range(2)})
    return {name for name, level in bits.items() if level} | {"en_analog", "div_rst"}


def build_cosim(folder, band, ratio=RATIO):
    """The logic's bench object with band as its reset band, in folder."""
    done = subprocess.run(["sh", str(ROOT / "cosim" / "build.sh"), str(folder), str(band), str(ratio - 4)],
                          capture_output=True, text=True)
    target = Path(folder) / COSIM_OBJECT
    if done.returncode != 0 or not target.is_file():
        raise LoopError(f"the cosim build for band {band} failed:\n{done.stdout}{done.stderr}")
    return target


# columns of the data after time: reference and divided clock at the pfd, lock flag, vctrl, late, the enables,
# vbp, the ring's outputs, vbn, C1 behind the hold switch, the output and the supply's current
SAVED = ["v(xpll.ref_i)", "v(xpll.div)", "v(lock_pin)", "v(xpll.vctrl)", "v(late)", "v(en_out)", "v(en_pump)",
         "v(div_rst)", "v(xpll.vbp)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vbn)", "v(xpll.xfilter.c1)", "v(clk_out)",
         "i(vsupply)"]
COLUMN = {name: 2 * index + 1 for index, name in enumerate(SAVED)}
CHECKED = ["v(xpll.ref_i)", "v(xpll.div)", "v(lock_pin)", "v(en_out)"]


def top_ports(top):
    match = re.search(r"(?im)^\.subckt\s+allstow_pll\s+([^\n]*(?:\n\+[^\n]*)*)", top)
    if not match:
        raise DeckError("the top netlist defines no allstow_pll")
    return match[1].replace("\n+", " ").split()


def compose(header, cells, top, logic, vdd, vctrl, stop, extra=""):
    """The loop deck without a control section, since the bench drives ngspice through its pipe.

    The reference is a steady clock here. The bench turns it into a pulse source at the divider's
    release, shifted by the release's latency, and again at each step.
    """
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
        f"vreference ref_source 0 pwl({reference_pwl(vdd, stop, stop, 0.0)})",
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
        ".end",
        "",
    ])


class Session:
    """ngspice in pipe mode, so that the bench can stop the transient, read it, alter the reference and go on."""

    READY = "allstow_loop_ready"

    def __init__(self, deck, folder):
        self.log_path = folder / (Path(deck).stem + ".log")
        self.log = open(self.log_path, "w")
        # no time-out of its own: the transient ends at its stop time, and signoff's bench limit catches a hang
        self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=fit.KIT_ENVIRONMENT)
        self.started = False
        text = self.send("set noaskquit")
        if "Error" in text:
            self.close()
            raise LoopError(f"ngspice could not read the deck; see {self.log_path}")

    def send(self, command):
        self.process.stdin.write(f"{command}\necho {self.READY}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.READY:
                self.log.flush()
                return "".join(lines)
            lines.append(line)
        self.log.flush()
        raise LoopError(f"ngspice ended during '{command[:40]}'; see {self.log_path}")

    def run_to(self, time, step, stop):
        """Run the transient on to time. True where it stopped there, False where it reached its end first."""
        if self.started:
            self.send("delete all")
        self.send(f"stop when time > {time:.6e}")
        text = self.send("resume" if self.started else f"tran {step:.4e} {stop:.4e}")
        self.started = True
        if "Error" in text or "aborted" in text or "Timestep too small" in text:
            raise LoopError(f"the transient failed near {time:.4g} s; see {self.log_path}")
        if "condition met" in text:
            return True
        if "Data Rows" in text:
            return False
        raise LoopError(f"the transient neither stopped at {time:.4g} s nor ended; see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code


# START POINT

def lock_band(runner, corner, ratio, band=None):
    """The band that calibration picks at ratio times the reference and that band's tuning, as (band, fractions,
    table of the band alone).

    The search measures every band at mid-window, the points that calibration counts at, and the band it picks
    is then measured at the window's three points; a given band skips the search. Both sweeps are those of the
    model bench's tuning deck, simulated in this bench's own folder.
    """
    if band is None:
        middle = [sum(fit.WINDOW) / 2]
        text = fit.tuning_sweep(runner, "search", corner, middle, range(8), corner.temp)
        band = calibration_band(fit.read_tuning(text, range(8), 1)[:, 0], ratio=ratio)
    fractions = fit.TUNING_FRACTIONS
    text = runner.run(f"tuning_b{band}", fit.tuning_body(corner, fractions, [band]), temp=corner.temp, strict=False)
    return band, fractions, fit.read_tuning(text, [band], len(fractions))


def band_tuning(corner, fractions, table, band):
    """The band's tuning at the window's three points (table of the band alone), as a model parameter table of that
    band and as the fits' (fractions, table)."""
    params = {f"tune_v{point}": fraction * corner.vdd for point, fraction in enumerate(fractions)}
    params.update({f"tune_f{band}_{point}": float(table[0, point]) for point in range(len(fractions))})
    return params, (fractions, table)


def calibration_band(frequencies, reference_hz=REFERENCE_HZ, ratio=RATIO, cycles=COUNT_CYCLES):
    """The band whose divided count over cycles reference cycles comes nearest cycles, as calibration picks it.

    frequencies holds the ring's frequency in each band at mid-window, band 0 (fastest) first.
    Of two bands equally near, the faster is taken, as the logic does.
    """
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("calibration needs a positive ring frequency in every band")
    counts = np.floor(values / ratio * cycles / reference_hz)
    return int(np.argmin(np.abs(counts - cycles)))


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


# MEASUREMENTS

def ring_frequency(time, difference, before, cycles=RING_CYCLES):
    """The ring's frequency over its last whole cycles before a time, from rising crossings of outp - outn."""
    edges = crossings(time, difference, 0.0)
    edges = edges[edges < before]
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} ring edges before {before:.4g} s, {cycles + 1} needed")
    return float(cycles / (edges[-1] - edges[-1 - cycles]))


def rise_time(time, level, vdd):
    """The last rise of a logic level that ends high, or None."""
    high = level > vdd / 2
    if not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    return float(time[low[-1] + 1]) if low.size else float(time[0])


def fall_time(time, level, vdd):
    """The last fall of a logic level that ends low."""
    falls = crossings(time, level, vdd / 2, "fall")
    if falls.size == 0 or level[-1] > vdd / 2:
        raise MeasureError("the level does not fall and stay low")
    return float(falls[-1])


def step_records(data, vdd, step_at, columns=(1, 3)):
    """Divided edges after the phase step, their phase errors and paired reference edges, and every reference edge."""
    time = data[:, 0]
    reference = crossings(time, data[:, columns[0]], vdd / 2)
    divided = crossings(time, data[:, columns[1]], vdd / 2)
    errors, paired = phase_errors(reference, divided)
    after = divided > step_at
    return divided[after], errors[after], paired[after], reference


def first_edge(reference, at):
    """The first reference edge at the pfd from the source time at on."""
    later = reference[reference >= at]
    if later.size == 0:
        raise MeasureError(f"no reference edge after {at:.4g} s")
    return float(later[0])


def settled(errors, bound=SETTLED_S, hold=HOLD_CYCLES):
    """Whether a record has stayed within bound of its final value (the mean of its last cycles) for hold cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold:
        return False
    final = float(np.mean(errors[-FINAL_CYCLES:]))
    return settle_time(np.arange(errors.size), errors - final, bound, hold) is not None


def drift(errors, hold=HOLD_CYCLES):
    """Move of the error over the last hold cycles, between the means of the first and last cycles of that span."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a drift needs {hold} finite phase errors")
    span = errors[-hold:]
    return float(abs(np.mean(span[-FINAL_CYCLES:]) - np.mean(span[:FINAL_CYCLES])))


def lock_held(divided, lock_rise, hold=HOLD_CYCLES):
    return lock_rise is not None and int(np.count_nonzero(divided > lock_rise)) >= hold


def ready_to_step(divided, errors, lock_rise):
    """The phase step has settled, its creep has died down and lock has held, with a record long enough for
    its transfer reading."""
    return (len(errors) >= PHASE_RECORD_CYCLES and settled(errors) and drift(errors) <= STEP_DRIFT_S
            and lock_held(divided, lock_rise))


def ready_to_end(errors, lock_rise, frequency_at):
    """The frequency step's record is complete, and lock has stayed high from before the step."""
    return len(errors) >= FREQUENCY_RECORD_CYCLES and lock_rise is not None and lock_rise < frequency_at


def detrended(before, after, hold=HOLD_CYCLES):
    """The moves of the record after a step from its first error, less the straight line through the last hold
    errors before the step carried on from there."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.size < hold or after.size < 2 or not np.all(np.isfinite(before)) or not np.all(np.isfinite(after)):
        raise MeasureError(f"a trend needs {hold} finite errors before the step and two after it")
    slope = np.polyfit(np.arange(hold), before[-hold:], 1)[0]
    return after - after[0] - slope * np.arange(after.size)


def trajectories(transistor, model):
    """The two phase-error records as arrays, checked for length and for numbers."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size < 2 or model.size < transistor.size:
        raise MeasureError("the model's trajectory is shorter than the transistor loop's")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise MeasureError("a phase error is not a number")
    return transistor, model


def model_error(transistor, model):
    """Largest difference of two phase-error trajectories, as a percentage of the first transistor error."""
    transistor, model = trajectories(transistor, model)
    if abs(transistor[0]) < 100e-12:
        raise MeasureError("the first phase error is too small to compare against")
    return float(100 * np.max(np.abs(transistor - model[:transistor.size])) / abs(transistor[0]))


def frequency_model_error(transistor, model):
    """Largest difference of two trajectories from a frequency step, each taken from its own error at the step,
    as a percentage of the transistor's largest move from its error there."""
    transistor, model = trajectories(transistor, model)
    moves = transistor - transistor[0]
    largest = float(np.max(np.abs(moves)))
    if largest < 50e-12:
        raise MeasureError(f"the frequency step moved the phase error by only {largest * 1e12:.3g} ps")
    return float(100 * np.max(np.abs(moves - (model[:transistor.size] - model[0]))) / largest)


def step_transfer(errors):
    """Bandwidth (Hz) and peaking (dB) of a phase step's response recorded from its first error, taken from its
    settled offset (the mean of its last cycles); the step is the first error's distance from that offset."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < FINAL_CYCLES + 1:
        raise MeasureError("too short a step response")
    baseline = float(np.mean(errors[-FINAL_CYCLES:]))
    return transfer(errors, baseline - float(errors[0]), baseline_s=baseline)


# START IN LOCK

def release_latency(reference, divided, release):
    """The divider's first edge after its release less the reference edge that it pairs with (s)."""
    later = np.asarray(divided, dtype=float)
    later = later[later > release]
    if later.size == 0:
        raise MeasureError("the divider gave no edge after its release")
    errors, _ = phase_errors(reference, later[:1])
    return float(errors[0])


def quiet_drift(errors, cycles=QUIET_CYCLES):
    """Slope (s a reference cycle) of the straight line through the last cycles of a phase-error record."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or cycles < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a drift needs {cycles} finite phase errors")
    return float(np.polyfit(np.arange(cycles), errors[-cycles:], 1)[0])


def quiet_stretch(divided, errors, lock_rise, enable_rise):
    """The last QUIET_CYCLES errors once lock is flagged and en_out has been high for ENABLE_CYCLES before them,
    else None."""
    if lock_rise is None or enable_rise is None:
        return None
    if np.count_nonzero(np.asarray(divided) > enable_rise) < ENABLE_CYCLES + QUIET_CYCLES:
        return None
    return np.asarray(errors, dtype=float)[-QUIET_CYCLES:]


def loop_constants(params, band, ratio=RATIO, vctrl=None):
    """The held error's gain and the loop's two time constants from the fitted gains.

    Returns the volts of C1 off its lock point per second of static error that the proportional
    path holds against it, the reference cycles over which the proportional path takes back an
    error, and those over which the integral path takes back C1's offset.
    """
    needed = ["kq_low_hz", "kq_low_cycles_per_c", "kq_low_out_cycles_per_c", "kq_high_hz", "kq_high_cycles_per_c",
              "kq_high_out_cycles_per_c", f"i_integral_n{ratio}", f"i_proportional_n{ratio}", "c1"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise MeasureError(f"the parameters lack {', '.join(missing)}")
    ring_hz = ratio * REFERENCE_HZ
    # the kick's tail through the replica adds to the held error's gain as much as vbp's own part
    low = (params["kq_low_cycles_per_c"] + params["kq_low_out_cycles_per_c"]) / 2 + params.get("kq_low_tail_cycles_per_c", 0.0)
    high = (params["kq_high_cycles_per_c"] + params["kq_high_out_cycles_per_c"]) / 2 + params.get("kq_high_tail_cycles_per_c", 0.0)
    span = params["kq_high_hz"] - params["kq_low_hz"]
    kq = low + (high - low) * (ring_hz - params["kq_low_hz"]) / span if span > 0 else low
    if vctrl is None:
        vctrl = lock_point(params, band, ring_hz)
    slope = abs(kvco(params, band, vctrl))
    integral, proportional = params[f"i_integral_n{ratio}"], params[f"i_proportional_n{ratio}"]
    values = (kq, slope, integral, proportional, params["c1"])
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError("the fitted gain per charge, tuning slope, pump currents and C1 must be positive")
    correction = kq * proportional                    # ring cycles a second of phase error
    volts_per_second = correction * REFERENCE_HZ / slope
    proportional_cycles = ring_hz / correction
    integral_cycles = volts_per_second * params["c1"] / integral
    return volts_per_second, proportional_cycles, integral_cycles


def offset_response(proportional_cycles, integral_cycles, cycles):
    """Phase error of the sampled loop at each cycle from the release with C1 off its lock point, as a share of
    the error that the proportional path alone would hold."""
    if not proportional_cycles > 1 or not integral_cycles > 0 or cycles < 1:
        raise MeasureError("the loop's time constants must be positive, the proportional one over a cycle")
    error, frequency, response = 0.0, 1.0 / proportional_cycles, []
    for _ in range(cycles):
        response.append(error)
        error, frequency = (error + frequency - error / proportional_cycles,
                            frequency - error / (proportional_cycles * integral_cycles))
    return np.array(response)


def preset_correction(errors, constants, window=PRE_WINDOW_CYCLES):
    """Move of C1's start (V) that takes out the mean error over the last window cycles of a run from the release,
    where record 0 is the release's own pair. Positive errors (divided clock late, ring slow) lower C1."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window + 2 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a preset correction needs {window + 2} finite phase errors from the release")
    volts_per_second, proportional_cycles, integral_cycles = constants
    share = float(np.mean(offset_response(proportional_cycles, integral_cycles, errors.size)[-window:]))
    if share < 0.05:
        raise MeasureError(f"C1's offset shows only {share:.3g} of its held error in the window")
    return -float(np.mean(errors[-window:])) * volts_per_second / share


# STEP RECORDS

def record_difference(stepped, unstepped, cycles):
    """The first cycles of a stepped run's phase errors less those of its unstepped twin."""
    stepped = np.asarray(stepped, dtype=float)
    unstepped = np.asarray(unstepped, dtype=float)
    if stepped.size < cycles or unstepped.size < cycles:
        raise MeasureError(f"each record needs {cycles} cycles after the step")
    if not np.all(np.isfinite(stepped[:cycles])) or not np.all(np.isfinite(unstepped[:cycles])):
        raise MeasureError("a phase error is not a number")
    return stepped[:cycles] - unstepped[:cycles]


def half_sum(plus, minus, unstepped, cycles):
    """What the steps of both signs share, cycle by cycle, read against the unstepped run."""
    return (record_difference(plus, unstepped, cycles) + record_difference(minus, unstepped, cycles)) / 2


def bandwidth_difference_pct(model_hz, transistor_hz):
    if not np.isfinite(model_hz) or not np.isfinite(transistor_hz) or transistor_hz <= 0 or model_hz <= 0:
        raise MeasureError("both bandwidths must be positive numbers")
    return float(100 * abs(model_hz - transistor_hz) / transistor_hz)


# JUDGEMENT

def enable_kick(divided, errors, enable_rise, before=8, after=10):
    """Largest move of the phase error over the cycles after en_out rises, from the straight line through the
    cycles before, so that a loop still settling when en_out rises does not count its own drift as the kick."""
    ahead = np.nonzero(divided < enable_rise)[0][-before:]
    behind = np.nonzero(divided > enable_rise)[0][:after]
    if ahead.size < before or behind.size < after:
        raise MeasureError("too few divided edges around the output enable")
    slope, offset = np.polyfit(divided[ahead], errors[ahead], 1)
    return float(np.max(np.abs(errors[behind] - (slope * divided[behind] + offset))))


def judge(data, vdd, step_at, frequency_at=None):
    """Figures of one loop run from the columns time, ref, div, lock, vctrl, late[, en_out] of wrdata.

    Without frequency_at, lock, settling and the static offset are judged at the end of the run.
    With frequency_at, the time of the reference's frequency step, they are judged on the phase
    step's record before it, and lock must also stay high from before the step to the run's end.
    """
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
    judged = after
    if frequency_at is not None:
        judged = after & (divided < frequency_at)
        if np.count_nonzero(judged) < HOLD_CYCLES:
            raise MeasureError("too few divided edges between the phase and frequency steps")
    final = float(np.mean(errors[judged][-FINAL_CYCLES:]))
    settled_at = settle_time(divided[judged], errors[judged] - final, SETTLED_S, HOLD_CYCLES)
    in_window = abs(final) < LOCK_WINDOW_S

    lock_rise = rise_time(time, data[:, 5], vdd)
    if frequency_at is None:
        held = lock_rise is not None and np.count_nonzero(divided > lock_rise) >= HOLD_CYCLES
    else:
        held = lock_rise is not None and np.count_nonzero(judged & (divided > lock_rise)) >= HOLD_CYCLES
    locked = settled_at is not None and in_window and held
    figures = {
        "locked": int(locked),
        "initial_error_ps": step_error * 1e12,
        "phase_error_ps": final * 1e12,
        "static_offset_ps": abs(final) * 1e12,
        "phase_spread_ps": float(np.ptp(errors[judged][-HOLD_CYCLES:])) * 1e12,
        "vctrl_v": float(np.mean(data[-200:, 7])),
    }
    if settled_at is not None:
        figures["settle_us"] = (settled_at - step_at) * 1e6
    if frequency_at is not None:
        figures["frequency_record_us"] = (float(time[-1]) - frequency_at) * 1e6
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
    def __init__(self, folder, arguments, vdd, header, cells):
        self.folder, self.arguments, self.vdd, self.header, self.cells = folder, arguments, vdd, header, cells
        self.top = top_netlist(ROOT / "build" / "netlist" / "allstow_pll.spice", LEAVES)
        self.corner = fit.corner_from_environment()
        self.ratio = arguments.ratio
        self.band, self.vctrl = arguments.band, arguments.vctrl
        if self.corner is None and (self.band is None or self.vctrl is None or arguments.params is None):
            raise LoopError("no corner in the environment for the start measurement or the model's fits")
        if self.vctrl is not None and self.band is None:
            raise LoopError("a preset control voltage needs its band")
        # pumps and pfd on at the sixth edge after reset, the divider released on the seventh
        self.reset_edge = arguments.reset_edge
        self.enable_edge = edge_time(self.reset_edge + 6)
        self.release_edge = edge_time(self.reset_edge + 7)
        self.fit_cpu_s = 0.0
        self.tuning = None      # the band's tuning as the start measured it, which the fits take over

    def runner(self):
        folder = self.folder / "start"
        folder.mkdir(parents=True, exist_ok=True)
        fit.learn_ports(self.cells)
        # not niced: the main run waits on the start and the fits
        return fit.Runner(folder, self.corner, self.cells, niceness=0)

    def run(self, name, vctrl, cosim_object, step_s=0.0, frequency=False, record=STEPS_RECORD_CYCLES, cycles=None):
        """One run of the loop deck from vctrl: its saved data and the times and levels that the bench acted on.

        With cycles the run ends that many reference cycles after the release. Otherwise the reference
        steps by step_s once the quiet stretch is still, and then either steps its frequency once the
        phase step has settled or, without frequency, ends record cycles after the step.
        """
        period, stop = 1 / REFERENCE_HZ, self.arguments.stop
        logic = logic_fragment(self.arguments.logic, self.vdd, self.band, self.reset_edge, cosim_object, self.ratio)
        deck = self.folder / f"{name}.sp"
        deck.write_text(compose(self.header, self.cells, self.top, logic, self.vdd, vctrl, stop))
        check = self.folder / f"{name}_check.dat"
        events = {}
        session = Session(deck, self.folder)
        try:
            session.send("save " + " ".join(SAVED))
            max_step = period / self.ratio / 50

            def look(at):
                if not session.run_to(at, max_step, stop):
                    return None
                session.send(f"wrdata {check.name} " + " ".join(CHECKED))
                return np.loadtxt(check)

            def shift(first, new_period):
                # each look falls in the reference's low half, so the pulse takes over at its next rise
                session.send("alter @vreference[pulse] = " + reference_pulse(self.vdd, first, new_period))
                return first + new_period * np.arange(max(int((stop - first) / new_period), 0) + 1)

            # RELEASE
            data = look(self.release_edge + 0.75 * period)
            if data is None:
                raise LoopError(f"{name} ended before the divider's release")
            reference = crossings(data[:, 0], data[:, 1], self.vdd / 2)
            divided = crossings(data[:, 0], data[:, 3], self.vdd / 2)
            events["latency_s"] = release_latency(reference, divided, self.release_edge)
            edges = shift(self.release_edge + period + events["latency_s"], period)

            # QUIET LOCK, STEPS AND RECORDS
            stage = "pre" if cycles is not None else "quiet"
            index = cycles - 2 if cycles is not None else ENABLE_CYCLES + QUIET_CYCLES + 10
            while index + 1 < edges.size:
                data = look(edges[index] + 0.75 * period)
                if data is None:
                    break
                time = data[:, 0]
                divided, errors, paired, reference = step_records(data, self.vdd, events.get("step_at", self.release_edge))
                lock_rise = rise_time(time, data[:, 5], self.vdd)
                if stage == "pre":
                    break
                if stage == "quiet":
                    stretch = quiet_stretch(divided, errors, lock_rise, rise_time(time, data[:, 7], self.vdd))
                    if stretch is not None and abs(quiet_drift(stretch)) < QUIET_DRIFT_S:
                        at = float(edges[index + 1])
                        events.update(step_at=at - period / 2, quiet_drift_s=quiet_drift(stretch),
                                      quiet_level_s=float(np.mean(stretch)))
                        edges = shift(at + step_s, period)
                        index, stage = (PHASE_RECORD_CYCLES if frequency else record), "phase"
                        continue
                    if divided.size >= QUIET_LIMIT_CYCLES:
                        if stretch is None:
                            raise LoopError(f"{name}: lock or en_out was not up {divided.size} cycles after the release")
                        raise LoopError(f"{name}: the phase error still drifted {quiet_drift(stretch) * 1e12:.3g} ps a "
                                        f"cycle {divided.size} cycles after the release, over the "
                                        f"{QUIET_DRIFT_S * 1e12:g} ps that the phase step waits for")
                elif stage == "phase":
                    if not frequency:
                        break
                    if ready_to_step(divided, errors, lock_rise):
                        events["frequency_at"] = float(edges[index + 1])
                        edges = shift(events["frequency_at"], period / (1 + FREQUENCY_STEP))
                        index, stage = FREQUENCY_RECORD_CYCLES, "frequency"
                        continue
                else:
                    later = paired >= first_edge(reference, events["frequency_at"])
                    if ready_to_end(errors[later], lock_rise, events["frequency_at"]):
                        break
                index += CHECK_CYCLES
            session.send(f"wrdata {name}.dat " + " ".join(SAVED))
        finally:
            code = session.close()
        if code != 0:
            raise LoopError(f"ngspice exited with {code}; see {session.log_path}")
        if stage == "quiet":
            raise LoopError(f"{name} reached its stop before its quiet stretch")
        return np.loadtxt(self.folder / f"{name}.dat"), events

    def prerun(self, vctrl, cosim_object):
        """Phase errors from the release of a short run from vctrl, and its figures."""
        data, events = self.run("prerun", vctrl, cosim_object, cycles=PRE_CYCLES)
        time = data[:, 0]
        difference = data[:, COLUMN["v(xpll.outp)"]] - data[:, COLUMN["v(xpll.outn)"]]
        _, errors, _, _ = step_records(data, self.vdd, self.release_edge)
        return errors, {
            "ring_start_run_mhz": ring_frequency(time, difference, self.enable_edge - 0.5e-9, START_CYCLES) / 1e6,
            "prerun_latency_ps": events["latency_s"] * 1e12,
            "prerun_error_ps": float(np.mean(errors[-PRE_WINDOW_CYCLES:])) * 1e12,
            "prerun_drift_ps": quiet_drift(errors, PRE_WINDOW_CYCLES) * 1e12,
            "prerun_us": float(time[-1]) * 1e6,
        }

    def fit(self, vctrl):
        # The model's steps stay in the bench's band, so only that band's tuning curve is measured. The
        # pumps' currents follow the replica's bias, and the proportional gain the ring's frequency, so
        # both are measured at the loop's own lock point.
        fraction = round(vctrl / self.vdd, 4)
        results, self.fit_cpu_s = fit.fit_corner(self.corner, self.folder / "fit", workers=self.arguments.fit_workers,
                                                 bands=[self.band], kq_points=[(self.band, fraction)],
                                                 pump_fraction=fraction,
                                                 known_tuning={self.corner.temp: self.tuning} if self.tuning else None,
                                                 niceness=0)
        params = self.folder / f"{self.corner.name}.txt"
        fit.write_params(results[self.corner.temp], params, f"allstow.fit at the {self.corner.name} corner, loop bench")
        return params


def start_in_lock(bench):
    """Band and fixture point from the ring's tuning at the corner, the logic built with that band and the block
    fits beside the pre-run, then C1's start corrected from the pre-run's held error. Returns the cosim object, the
    parameter file and the figures."""
    figures = {}
    with ThreadPoolExecutor(3) as pool:
        if bench.vctrl is None:
            bench.band, fractions, table = lock_band(bench.runner(), bench.corner, bench.ratio, bench.band)
        cosim_job = (pool.submit(build_cosim, bench.folder, bench.band, bench.ratio)
                     if bench.arguments.logic == "cosim" else None)
        fixture = bench.vctrl
        if fixture is None:
            table, bench.tuning = band_tuning(bench.corner, fractions, table, bench.band)
            fixture = lock_point(table, bench.band, bench.ratio * REFERENCE_HZ)
            figures["vctrl_fixture_v"] = fixture
        fit_job = pool.submit(bench.fit, fixture) if bench.arguments.params is None else None
        cosim_object = cosim_job.result() if cosim_job else None
        if bench.vctrl is None:
            errors, pre = bench.prerun(fixture, cosim_object)
            figures.update(pre)
        params = fit_job.result() if fit_job else Path(bench.arguments.params).resolve()

    fitted = read_params(params)
    constants = loop_constants(fitted, bench.band, bench.ratio)
    figures["held_error_ps_per_mv"] = 1e-3 / constants[0] * 1e12
    figures["proportional_cycles"], figures["integral_cycles"] = constants[1:]
    if bench.vctrl is None:
        correction = preset_correction(errors, constants)
        bench.vctrl = fixture + correction
        figures["vctrl_correction_mv"] = correction * 1e3
    figures["band"] = bench.band
    figures["vctrl_preset_v"] = bench.vctrl
    # frequency falls as vctrl rises, so the gain is printed as its size
    figures["kvco_ghz_per_v"] = abs(kvco(fitted, bench.band, bench.vctrl)) / 1e9
    return cosim_object, params, figures


def whole_loop(bench):
    """The transistor loop from its start in lock through the phase and frequency steps, and the model beside it.
    Returns the figures and the problems of the measurements that could not be made."""
    # The logic's gate-level run takes several CPU-hours, longer than the loop itself, so the bench runs it
    # only when asked (make power), and prints the analog part alone otherwise.
    with ThreadPoolExecutor(1) as pool:
        logic_job = pool.submit(logic_power, bench) if bench.arguments.logic_power else None
        cosim_object, params, figures = start_in_lock(bench)
        data, events = bench.run("loop", bench.vctrl, cosim_object, step_s=PHASE_STEP_S, frequency=True)
        logic, logic_problem = logic_job.result() if logic_job else (None, None)
    step_at, frequency_at = events["step_at"], events.get("frequency_at")
    # the bench's own event times, so that the model can be run again on the saved record
    (bench.folder / "loop_events.json").write_text(json.dumps(events, indent=1))

    figures.update(judge(data, bench.vdd, step_at, frequency_at))
    figures.update(release_figures(data, bench.vdd, bench.release_edge, events))
    figures.update(start_state(data, bench.vdd, frequency_at))
    figures.update(creep(data, bench.vdd, step_at, frequency_at))
    problems = [logic_problem] if logic_problem else []
    try:
        figures["analog_power_mw"] = locked_power(data, bench.vdd, step_at) * 1e3
    except MeasureError as problem:
        problems.append(f"no supply power: {problem}")
    if logic is not None:
        figures["logic_power_mw"] = logic
        if "analog_power_mw" in figures:
            figures["power_mw"] = figures["analog_power_mw"] + logic
    try:
        figures["spur_dbc"] = locked_spur(data, bench.vdd, frequency_at, bench.ratio)
    except MeasureError as problem:
        problems.append(f"no reference spur: {problem}")
    if bench.arguments.compare:
        try:
            figures.update(compare(bench.folder, data, bench.vdd, events, bench.band, params, bench.ratio))
        except (MeasureError, LoopError) as problem:
            problems.append(f"no comparison with the model: {problem}")
        figures["fit_cpu_s"] = bench.fit_cpu_s
    figures["simulated_us"] = float(data[-1, 0]) * 1e6
    return figures, problems


def logic_figures(folder, corner, vdd):
    """The synthesised logic's gate-level run at the corner, in the bench's own folder. Its deck holds the kit's
    cells alone."""
    from allstow import gates
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(f'.include "{os.path.expandvars(STANDARD_CELLS)}"\n')
    return gates.logic_figures(fit.Runner(folder, corner, cells), vdd)


def logic_power(bench):
    """The synthesised logic's power in lock (mW) from its own gate-level run at the corner, or None and the
    reason it failed. Any failure of that run is the bench's failure."""
    try:
        return float(logic_figures(bench.folder / "logic", bench.corner, bench.vdd)["logic_power_mw"]), None
    # The gate-level run is another module's, so whatever it raises is reported rather than let through.
    except Exception as problem:
        return None, f"no logic power: {type(problem).__name__}: {problem}"


def locked_spur(data, vdd, frequency_at, ratio=RATIO):
    """Reference spur of clk_out (dBc) over the last SPUR_PERIODS whole reference periods at the pfd before the
    frequency step, or before the run's end where there was none."""
    time = data[:, 0]
    kept = time <= frequency_at if frequency_at is not None else np.ones(time.size, dtype=bool)
    reference = crossings(time[kept], data[kept, COLUMN["v(xpll.ref_i)"]], vdd / 2)
    return spur_dbc(time[kept], data[kept, COLUMN["v(clk_out)"]], vdd / 2, reference, ratio, SPUR_PERIODS)


def locked_power(data, vdd, step_at, periods=QUIET_CYCLES):
    """Supply power (W) of allstow_pll over the last whole reference periods at the pfd before the phase step,
    with en_out high over all of them. vsupply feeds allstow_pll alone, and its current reads negative while
    it delivers."""
    if data.ndim != 2 or data.shape[1] <= COLUMN["i(vsupply)"]:
        raise MeasureError("the loop's data holds no supply current")
    time = data[:, 0]
    reference = crossings(time, data[:, COLUMN["v(xpll.ref_i)"]], vdd / 2)
    reference = reference[reference < step_at]
    if reference.size < periods + 1:
        raise MeasureError(f"only {max(reference.size - 1, 0)} whole reference periods before the phase step, "
                           f"{periods} needed")
    start, stop = reference[-1 - periods], reference[-1]
    enable = data[:, COLUMN["v(en_out)"]]
    span = (time >= start) & (time <= stop)
    if not np.all(enable[span] > vdd / 2):
        raise MeasureError("en_out is not high over the whole window of the supply power")
    return -vdd * mean_between(time, data[:, COLUMN["i(vsupply)"]], start, stop)


def release_figures(data, vdd, release_edge, events):
    """The release's own pair, the transient after it, lock and en_out from the release, and the quiet stretch."""
    time = data[:, 0]
    divided, errors, _, _ = step_records(data, vdd, release_edge)
    before = divided < events["step_at"]
    transient = errors[before][1:]
    peak = int(np.argmax(np.abs(transient)))
    figures = {
        "release_latency_ps": events["latency_s"] * 1e12,
        "release_pair_ps": float(errors[0]) * 1e12,
        "release_peak_ps": float(transient[peak]) * 1e12,
        "release_peak_cycle": peak + 1,
        "quiet_level_ps": events["quiet_level_s"] * 1e12,
        "quiet_drift_ps": events["quiet_drift_s"] * 1e12,
        "quiet_end_cycles": int(np.count_nonzero(before)),
    }
    lock_rise = rise_time(time, data[:, COLUMN["v(lock_pin)"]], vdd)
    enable_rise = rise_time(time, data[:, COLUMN["v(en_out)"]], vdd)
    if lock_rise is not None and lock_rise < events["step_at"]:
        figures["lock_after_release_cycles"] = int(np.count_nonzero(divided < lock_rise))
    if enable_rise is not None and enable_rise < events["step_at"]:
        figures["en_out_kick_ps"] = enable_kick(divided[before], errors[before], enable_rise) * 1e12
    late = crossings(time, data[:, COLUMN["v(late)"]], vdd / 2)
    figures["late_after_step"] = int(np.count_nonzero(late > events["step_at"]))
    return figures


def start_state(data, vdd, frequency_at):
    """The ring's frequency at the divider's release and, where there was one, the state at the frequency step."""
    time = data[:, 0]
    difference = data[:, COLUMN["v(xpll.outp)"]] - data[:, COLUMN["v(xpll.outn)"]]
    release = fall_time(time, data[:, COLUMN["v(div_rst)"]], vdd)
    figures = {"ring_release_mhz": ring_frequency(time, difference, release) / 1e6}
    if frequency_at is not None:
        at = first_edge(crossings(time, data[:, 1], vdd / 2), frequency_at)
        cycle = (time >= at - 1 / REFERENCE_HZ) & (time < at)
        figures["frequency_step_at_us"] = at * 1e6
        figures["ring_step_mhz"] = ring_frequency(time, difference, at) / 1e6
        figures["vctrl_step_v"] = float(np.mean(data[cycle, COLUMN["v(xpll.vctrl)"]]))
    return figures


def phase_state(data, vdd, step_at):
    """The ring's frequency (Hz) and vctrl just before the phase step's first reference edge at the pfd."""
    time = data[:, 0]
    difference = data[:, COLUMN["v(xpll.outp)"]] - data[:, COLUMN["v(xpll.outn)"]]
    at = first_edge(crossings(time, data[:, 1], vdd / 2), step_at)
    cycle = (time >= at - 1 / REFERENCE_HZ) & (time < at)
    return ring_frequency(time, difference, at), float(np.mean(data[cycle, COLUMN["v(xpll.vctrl)"]]))


def creep(data, vdd, step_at, frequency_at):
    """How far the error still moved over the last cycles before the frequency step and before the run's end."""
    divided, errors, paired, reference = step_records(data, vdd, step_at)
    figures = {"drift_end_ps": drift(errors) * 1e12}
    if frequency_at is not None:
        figures["drift_step_ps"] = drift(errors[paired < first_edge(reference, frequency_at)]) * 1e12
    return figures


def model_locked(params, band, ratio, vctrl, errors, folder):
    """The model's phase errors from lock with the first error of a transistor record, as many as it holds."""
    return phase_step(params, band, ratio - 4, vctrl, 0.0, len(errors), folder=folder, initial_error_s=float(errors[0]),
                      locked=True)


def compare(folder, data, vdd, events, band, params, ratio=RATIO):
    """The model, fitted at this corner, through the phase and the frequency step, each from the vctrl at which
    its ring runs at the transistor ring's frequency measured just before the step, and with the transistor
    loop's error there."""
    step_at, frequency_at = events["step_at"], events.get("frequency_at")
    if frequency_at is None:
        raise LoopError("the phase step did not settle within the run, so no frequency step was made to compare")
    divided, errors, paired, reference = step_records(data, vdd, step_at)
    at = first_edge(reference, frequency_at)
    phase, frequency = errors[paired <= at], errors[paired >= at]
    state = start_state(data, vdd, frequency_at)
    model_params = read_params(params)
    ring_hz, vctrl = phase_state(data, vdd, step_at)
    model_folder = folder / "model"

    # The phase step is read against the quiet stretch's level, and the model's against its own run from
    # the quiet level with no step, since neither static offset is the other's.
    phase_vctrl = lock_point(model_params, band, ring_hz)
    model_phase = model_locked(params, band, ratio, phase_vctrl, phase, model_folder)
    model_rest = model_locked(params, band, ratio, phase_vctrl, np.full(phase.size, events["quiet_level_s"]),
                              model_folder)
    bw_transistor, peaking_transistor = transfer(phase, PHASE_STEP_S, baseline_s=events["quiet_level_s"])
    bw_model, peaking_model = transfer(record_difference(model_phase, model_rest, phase.size), PHASE_STEP_S)

    step_vctrl = lock_point(model_params, band, state["ring_step_mhz"] * 1e6)
    # The judged comparison lets the model settle into its own lock first, since the transistor
    # loop's error at the step is not the model's own static offset, and the one from the state
    # itself is printed beside it.
    model_frequency = frequency_step(params, band, ratio - 4, step_vctrl, FREQUENCY_STEP, frequency.size,
                                     folder=model_folder, initial_error_s=float(frequency[0]),
                                     settle_cycles=MODEL_LOCK_CYCLES)
    model_state = frequency_step(params, band, ratio - 4, step_vctrl, FREQUENCY_STEP, frequency.size,
                                 folder=model_folder, initial_error_s=float(frequency[0]))
    # The settling rule lets the transistor loop step while its integral tail still creeps, so its
    # creep over the cycles before the step is carried on as a line and taken out of its response.
    response = detrended(phase, frequency)

    phase_pct = model_error(phase, model_phase)
    frequency_pct = frequency_model_error(response, model_frequency)
    return {
        "model_error_pct": [phase_pct, frequency_pct],
        "model_error_phase_pct": phase_pct,
        "model_error_frequency_pct": frequency_pct,
        "model_error_frequency_state_pct": frequency_model_error(frequency, model_state),
        "ring_phase_step_mhz": ring_hz / 1e6,
        "vctrl_phase_step_v": vctrl,
        "model_phase_vctrl_v": phase_vctrl,
        "model_step_vctrl_v": step_vctrl,
        "frequency_move_ps": float(np.max(np.abs(response))) * 1e12,
        "model_frequency_move_ps": float(np.max(np.abs(model_frequency - model_frequency[0]))) * 1e12,
        "bw_transistor_mhz": bw_transistor / 1e6,
        "peaking_transistor_db": peaking_transistor,
        "bw_model_mhz": bw_model / 1e6,
        "peaking_model_db": peaking_model,
        "bw_model_diff_pct": bandwidth_difference_pct(bw_model, bw_transistor),
    }


# STEPS OF BOTH SIGNS

def loop_steps(bench):
    """From one start in lock, runs unstepped and with steps of both signs (and half the step), each sign read
    against the unstepped run beside the model's from the same start."""
    cosim_object, params, figures = start_in_lock(bench)
    sizes = {"unstepped": 0.0, "plus": PHASE_STEP_S, "minus": -PHASE_STEP_S}
    if bench.arguments.half:
        sizes["half"] = PHASE_STEP_S / 2
    with ThreadPoolExecutor(len(sizes)) as pool:
        jobs = {name: pool.submit(bench.run, f"steps_{name}", bench.vctrl, cosim_object, step_s=size)
                for name, size in sizes.items()}
        runs = {name: job.result() for name, job in jobs.items()}

    step_at = runs["unstepped"][1]["step_at"]
    if any(abs(events["step_at"] - step_at) > 1e-12 for _, events in runs.values()):
        raise LoopError("the runs stepped at different cycles, so their records cannot be compared cycle by cycle")
    data = runs["unstepped"][0]
    cycles = STEPS_RECORD_CYCLES
    records = {name: step_records(run_data, bench.vdd, step_at)[1] for name, (run_data, _) in runs.items()}
    unstepped = records["unstepped"]
    ring_hz, vctrl = phase_state(data, bench.vdd, step_at)
    model_vctrl = lock_point(read_params(params), bench.band, ring_hz)
    model_folder = bench.folder / "model"
    model_rest = model_locked(params, bench.band, bench.ratio, model_vctrl, unstepped[:cycles], model_folder)
    figures.update({
        "ratio": bench.ratio,
        "release_latency_ps": runs["unstepped"][1]["latency_s"] * 1e12,
        "quiet_level_ps": runs["unstepped"][1]["quiet_level_s"] * 1e12,
        "quiet_drift_ps": runs["unstepped"][1]["quiet_drift_s"] * 1e12,
        "step_at_us": step_at * 1e6,
        "ring_phase_step_mhz": ring_hz / 1e6,
        "vctrl_phase_step_v": vctrl,
        "model_phase_vctrl_v": model_vctrl,
    })
    for name, size in sizes.items():
        if name == "unstepped":
            continue
        difference = record_difference(records[name], unstepped, cycles)
        model = model_locked(params, bench.band, bench.ratio, model_vctrl, records[name][:cycles], model_folder)
        bandwidth, peaking = transfer(difference, size)
        model_bandwidth, model_peaking = transfer(record_difference(model, model_rest, cycles), size)
        figures.update({
            f"first_error_{name}_ps": float(records[name][0]) * 1e12,
            f"bw_{name}_mhz": bandwidth / 1e6,
            f"peaking_{name}_db": peaking,
            f"bw_model_{name}_mhz": model_bandwidth / 1e6,
            f"peaking_model_{name}_db": model_peaking,
            f"bw_model_diff_{name}_pct": bandwidth_difference_pct(model_bandwidth, bandwidth),
        })
    shared = half_sum(records["plus"], records["minus"], unstepped, cycles)
    peak = int(np.argmax(np.abs(shared)))
    figures.update({
        "half_sum_peak_ps": float(shared[peak]) * 1e12,
        "half_sum_peak_cycle": peak,
        "half_sum_end_ps": float(np.mean(shared[-FINAL_CYCLES:])) * 1e12,
        "simulated_us": sum(float(run_data[-1, 0]) for run_data, _ in runs.values()) * 1e6,
        "fit_cpu_s": bench.fit_cpu_s,
    })
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.loop")
    parser.add_argument("--logic", choices=("cosim", "sources"), default="cosim")
    parser.add_argument("--band", type=int, help="band, instead of the one calibration would pick at the corner")
    parser.add_argument("--vctrl", type=float, help="preset control voltage, instead of the band's lock point")
    parser.add_argument("--stop", type=float, default=2.2e-6,
                        help="longest run; the run ends once the frequency step has settled")
    parser.add_argument("--reset-edge", type=int, default=RESET_EDGE, help="reference edge after which reset is released")
    parser.add_argument("--compare", action="store_true", help="fit the blocks and compare the model")
    parser.add_argument("--fit-workers", type=int, default=fit.FIT_WORKERS, help="block fits run side by side")
    parser.add_argument("--params", help="the model's parameter file, instead of the block fits")
    parser.add_argument("--ratio", type=int, choices=(4, 5, 6), default=RATIO, help="the divider's ratio N")
    parser.add_argument("--steps", action="store_true",
                        help="runs unstepped and with steps of both signs from one start, instead of the bench")
    parser.add_argument("--half", action="store_true", help="with --steps, a run with half the step as well")
    parser.add_argument("--logic-power", action="store_true",
                        help="the synthesised logic's gate-level run beside the loop, for power_mw (several CPU-hours)")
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
        bench = Bench(folder, arguments, vdd, header, cells)
        figures, problems = loop_steps(bench) if arguments.steps else whole_loop(bench)
    except (LoopError, DeckError, MeasureError, ModelError, FitError, OSError, ValueError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}", flush=True)
    for problem in problems:
        print(f"loop: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
