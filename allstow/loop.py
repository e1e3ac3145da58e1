"""The whole closed loop at 800 MHz on transistors, and the model's phase and frequency steps from the same states."""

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
from allstow.model import ModelError, frequency_step, kvco, phase_step, read_params, transfer, tuning

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vco", "cp_integ", "cp_prop", "loop_filter", "divider", "pfd", "outbuf"]
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 133.33e6
RATIO = 6
PHASE_STEP_S = -0.6e-9      # reference phase step after the divider's release, early, added to its latency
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
# The start run: the loop deck alone up to the pumps' enable, whose ring frequency over its last
# 20 cycles corrects the fixture's lock point by one Newton step along the band's fitted slope.
# The fixture's 800 MHz point left the loop deck's ring 0.8 to 1.2 % slow at the release at every
# corner (own runs of the 64 uA pump); the fixture's own ring at the same vctrl ran 796.5 MHz at
# typical where the loop deck's ran 793.0, with vbp 0.9 mV higher and vbn 0.6 mV lower, and the
# divider's reset and the output buffer's enable changed the fixture's ring by under 0.01 MHz.
START_CYCLES = 20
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


def logic_fragment(mode, vdd, band, reset_edge, cosim_object=None):
    """The controls of allstow_pll: the logic in d_cosim, or sources while the logic is not in the loop.

    The cosim object is built for the bench with its band as the reset band, and starts in band
    override straight from reset. It enables the pumps on the sixth edge after reset and releases
    the divider on the seventh.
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
    high = reset_high(band)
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
# vbp, the ring's outputs and vbn
SAVED = ["v(xpll.ref_i)", "v(xpll.div)", "v(lock_pin)", "v(xpll.vctrl)", "v(late)", "v(en_out)", "v(en_pump)",
         "v(div_rst)", "v(xpll.vbp)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vbn)"]
COLUMN = {name: 2 * index + 1 for index, name in enumerate(SAVED)}
CHECKED = ["v(xpll.ref_i)", "v(xpll.div)", "v(lock_pin)"]


def top_ports(top):
    match = re.search(r"(?im)^\.subckt\s+allstow_pll\s+([^\n]*(?:\n\+[^\n]*)*)", top)
    if not match:
        raise DeckError("the top netlist defines no allstow_pll")
    return match[1].replace("\n+", " ").split()


def compose(header, cells, top, logic, vdd, vctrl, stop, step_at, step_s=PHASE_STEP_S, extra=""):
    """The loop deck without a control section, since the bench drives ngspice through its pipe."""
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

def band_frequencies(runner, corner):
    """The ring's frequency in every band at mid-window, band 0 first."""
    text = runner.run("bands", fit.tuning_body(corner, [sum(fit.WINDOW) / 2]), strict=False)
    return fit.read_tuning(text, 8, 1)[:, 0]


def band_tuning(runner, corner, band):
    """The band's tuning at the window's three points, as a model parameter table of that band alone."""
    fractions = fit.TUNING_FRACTIONS
    text = runner.run(f"tuning_b{band}", fit.tuning_body(corner, fractions, [band]), strict=False)
    table = fit.read_tuning(text, [band], len(fractions))
    params = {f"tune_v{point}": fraction * corner.vdd for point, fraction in enumerate(fractions)}
    params.update({f"tune_f{band}_{point}": float(table[0, point]) for point in range(len(fractions))})
    return params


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
        self.band, self.vctrl = arguments.band, arguments.vctrl
        if self.corner is None and (self.band is None or self.vctrl is None or arguments.compare):
            raise LoopError("no corner in the environment for the start measurement or the model's fits")
        # pumps and pfd on at the sixth edge after reset, the divider released on the seventh,
        # and the reference moves from the eighth on
        self.reset_edge = arguments.reset_edge
        self.step_at = edge_time(self.reset_edge + 8) - 0.5 / REFERENCE_HZ
        self.frequency_at = None
        self.fit_cpu_s = 0.0

    def runner(self):
        folder = self.folder / "start"
        folder.mkdir(parents=True, exist_ok=True)
        fit.learn_ports(self.cells)
        return fit.Runner(folder, self.corner, self.cells)

    def start_run(self, vctrl, cosim_object):
        """The ring's frequency (Hz) in the loop deck from vctrl, just before the pumps are enabled."""
        stop = edge_time(self.reset_edge + 6) - 0.5e-9
        logic = logic_fragment(self.arguments.logic, self.vdd, self.band, self.reset_edge, cosim_object)
        deck = self.folder / "start_run.sp"
        deck.write_text(compose(self.header, self.cells, self.top, logic, self.vdd, vctrl, self.arguments.stop,
                                self.step_at))
        session = Session(deck, self.folder)
        try:
            session.send("save v(xpll.outp) v(xpll.outn)")
            if not session.run_to(stop, 1 / REFERENCE_HZ / RATIO / 50, self.arguments.stop):
                raise LoopError("the start run ended before the pumps' enable")
            session.send("wrdata start_run.dat v(xpll.outp) v(xpll.outn)")
        finally:
            code = session.close()
        if code != 0:
            raise LoopError(f"ngspice exited with {code}; see {session.log_path}")
        data = np.loadtxt(self.folder / "start_run.dat")
        return ring_frequency(data[:, 0], data[:, 1] - data[:, 3], stop, cycles=START_CYCLES)

    def transient(self, vctrl, cosim_object):
        """The loop deck to its frequency step's settling, or to --stop; the data of the saved nodes."""
        stop, period = self.arguments.stop, 1 / REFERENCE_HZ
        logic = logic_fragment(self.arguments.logic, self.vdd, self.band, self.reset_edge, cosim_object)
        deck = self.folder / "loop.sp"
        deck.write_text(compose(self.header, self.cells, self.top, logic, self.vdd, vctrl, stop, self.step_at))
        session = Session(deck, self.folder)
        try:
            session.send("save " + " ".join(SAVED))
            edges = reference_edges(stop, self.step_at, PHASE_STEP_S)
            index = int(np.searchsorted(edges, self.step_at)) + PHASE_RECORD_CYCLES
            max_step = period / RATIO / 50
            # each look falls in the reference's low half, three quarters into its cycle
            while session.run_to(edges[index] + 0.75 * period if index < edges.size else 2 * stop, max_step, stop):
                session.send("wrdata check.dat " + " ".join(CHECKED))
                data = np.loadtxt(self.folder / "check.dat")
                divided, errors, paired, reference = step_records(data, self.vdd, self.step_at)
                lock_rise = rise_time(data[:, 0], data[:, 5], self.vdd)
                if self.frequency_at is None:
                    if ready_to_step(divided, errors, lock_rise) and index + 1 < edges.size:
                        # the source is low here, so the pulse takes over at the next rise without a glitch
                        self.frequency_at = float(edges[index + 1])
                        period = period / (1 + FREQUENCY_STEP)
                        session.send("alter @vreference[pulse] = " + reference_pulse(self.vdd, self.frequency_at, period))
                        edges = self.frequency_at + period * np.arange(int((stop - self.frequency_at) / period) + 1)
                        index = FREQUENCY_RECORD_CYCLES
                        continue
                else:
                    later = paired >= first_edge(reference, self.frequency_at)
                    if ready_to_end(errors[later], lock_rise, self.frequency_at):
                        break
                index += CHECK_CYCLES
            session.send("wrdata loop.dat " + " ".join(SAVED))
        finally:
            code = session.close()
        if code != 0:
            raise LoopError(f"ngspice exited with {code}; see {session.log_path}")
        return np.loadtxt(self.folder / "loop.dat")

    def fit(self, vctrl):
        # The model's steps stay in the bench's band, so only that band's tuning curve is measured. The
        # pumps' currents follow the replica's bias, and the proportional gain the ring's frequency, so
        # both are measured at the loop's own lock point.
        fraction = round(vctrl / self.vdd, 4)
        results, self.fit_cpu_s = fit.fit_corner(self.corner, self.folder / "fit", workers=self.arguments.fit_workers,
                                                 bands=[self.band], kq_points=[(self.band, fraction)],
                                                 pump_fraction=fraction)
        params = self.folder / f"{self.corner.name}.txt"
        fit.write_params(results[self.corner.temp], params, f"allstow.fit at the {self.corner.name} corner, loop bench")
        return params


def whole_loop(bench):
    """Band and vctrl from the ring's tuning at the corner, the logic built with that band, then the transistor
    loop, and beside it the block fits that the model's steps need."""
    figures = {}
    with ThreadPoolExecutor(3) as pool:
        runner = bench.runner() if bench.band is None or bench.vctrl is None else None
        if bench.band is None:
            bench.band = calibration_band(band_frequencies(runner, bench.corner))
        cosim_job = pool.submit(build_cosim, bench.folder, bench.band) if bench.arguments.logic == "cosim" else None
        fit_job = None
        if bench.vctrl is None:
            target = RATIO * REFERENCE_HZ
            table = band_tuning(runner, bench.corner, bench.band)
            fixture = lock_point(table, bench.band, target)
            fit_job = pool.submit(bench.fit, fixture) if bench.arguments.compare else None
            cosim_object = cosim_job.result() if cosim_job else None
            ring = bench.start_run(fixture, cosim_object)
            bench.vctrl = fixture + (target - ring) / kvco(table, bench.band, fixture)
            figures["vctrl_fixture_v"] = fixture
            figures["ring_start_run_mhz"] = ring / 1e6
        else:
            fit_job = pool.submit(bench.fit, bench.vctrl) if bench.arguments.compare else None
            cosim_object = cosim_job.result() if cosim_job else None
        figures["band"] = bench.band
        figures["vctrl_preset_v"] = bench.vctrl
        data = bench.transient(bench.vctrl, cosim_object)
        params = fit_job.result() if fit_job else None

    figures.update(judge(data, bench.vdd, bench.step_at, bench.frequency_at))
    figures.update(start_state(data, bench.vdd, bench.frequency_at))
    figures.update(creep(data, bench.vdd, bench.step_at, bench.frequency_at))
    if params is not None:
        figures.update(compare(bench.folder, data, bench.vdd, bench.step_at, bench.frequency_at, bench.band, params))
        figures["fit_cpu_s"] = bench.fit_cpu_s
    figures["simulated_us"] = float(data[-1, 0]) * 1e6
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


def creep(data, vdd, step_at, frequency_at):
    """How far the error still moved over the last cycles before the frequency step and before the run's end."""
    divided, errors, paired, reference = step_records(data, vdd, step_at)
    figures = {"drift_end_ps": drift(errors) * 1e12}
    if frequency_at is not None:
        figures["drift_step_ps"] = drift(errors[paired < first_edge(reference, frequency_at)]) * 1e12
    return figures


def compare(folder, data, vdd, step_at, frequency_at, band, params):
    """The model, fitted at this corner, through the phase step from the release and through the frequency step from
    the state at the step, each from the vctrl at which its ring runs at the transistor ring's measured frequency and
    with the transistor loop's error there."""
    if frequency_at is None:
        raise LoopError("the phase step did not settle within the run, so no frequency step was made to compare")
    divided, errors, paired, reference = step_records(data, vdd, step_at)
    at = first_edge(reference, frequency_at)
    phase, frequency = errors[paired <= at], errors[paired >= at]
    state = start_state(data, vdd, frequency_at)
    model_params = read_params(params)
    nsel = RATIO - 4

    release_vctrl = lock_point(model_params, band, state["ring_release_mhz"] * 1e6)
    model_phase = phase_step(params, band, nsel, release_vctrl, 0.0, phase.size, folder=folder / "model",
                             initial_error_s=float(phase[0]))
    step_vctrl = lock_point(model_params, band, state["ring_step_mhz"] * 1e6)
    # The judged comparison lets the model settle into its own lock first, since the transistor
    # loop's error at the step is not the model's own static offset, and the one from the state
    # itself is printed beside it.
    model_frequency = frequency_step(params, band, nsel, step_vctrl, FREQUENCY_STEP, frequency.size,
                                     folder=folder / "model", initial_error_s=float(frequency[0]),
                                     settle_cycles=MODEL_LOCK_CYCLES)
    model_state = frequency_step(params, band, nsel, step_vctrl, FREQUENCY_STEP, frequency.size,
                                 folder=folder / "model", initial_error_s=float(frequency[0]))
    # The settling rule lets the transistor loop step while its integral tail still creeps, so its
    # creep over the cycles before the step is carried on as a line and taken out of its response.
    response = detrended(phase, frequency)

    phase_pct = model_error(phase, model_phase)
    frequency_pct = frequency_model_error(response, model_frequency)
    figures = {
        "model_error_pct": [phase_pct, frequency_pct],
        "model_error_phase_pct": phase_pct,
        "model_error_frequency_pct": frequency_pct,
        "model_error_frequency_state_pct": frequency_model_error(frequency, model_state),
        "model_release_vctrl_v": release_vctrl,
        "model_step_vctrl_v": step_vctrl,
        "frequency_move_ps": float(np.max(np.abs(response))) * 1e12,
        "model_frequency_move_ps": float(np.max(np.abs(model_frequency - model_frequency[0]))) * 1e12,
    }
    for loop, record in (("transistor", phase), ("model", model_phase)):
        try:
            bandwidth, peaking = step_transfer(record)
        except MeasureError as problem:
            # printed for the reader and judged by no row, so a response that gives no reading leaves them out
            print(f"loop: no bandwidth from the {loop}'s phase step: {problem}", file=sys.stderr)
            continue
        figures[f"bw_{loop}_mhz"] = bandwidth / 1e6
        figures[f"peaking_{loop}_db"] = peaking
    return figures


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
        figures = whole_loop(Bench(folder, arguments, vdd, header, cells))
    except (LoopError, DeckError, MeasureError, ModelError, FitError, OSError, ValueError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
