"""Block simulations at one corner, fitted into the parameters of the real-number model."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from allstow.deck import restore_top
from allstow.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vco", "cp_integ", "cp_prop", "loop_filter", "divider", "pfd", "outbuf"]
DRAWN = ["vco"]  # fitted from Magic's extraction, as signoff simulates them
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

WINDOW = (0.36, 0.48)
# The logic holds vctrl inside the window and presets C1 to its ends or middle, so the model
# extends the tuning curves beyond the window from their end segments.
TUNING_FRACTIONS = [0.36, 0.42, 0.48]
KQ_BAND = 3
# Proportional-gain pulses: one train of pulses of cp_prop each way and of two widths, in the loop's
# lock (a net pulse of a few hundred ps) and in acquisition (about 1.5 ns), against an unpulsed twin.
# The first comes once the ring's start-up has decayed; each is given four of vbp's slowest time
# constants (9 ns at slow) before the next, so less than 2 % of its phase is still to come.
KQ_WIDTHS_S = (0.3e-9, 1.5e-9)
KQ_FIRST_S = 80e-9
KQ_SPACING_S = 40e-9
KQ_EDGE_S = 50e-12
# A kick on vbp moves vbn through the replica's feedback, and vbn recovers in about 18 ns at slow, so
# 11 to 14 % of a kick's phase comes after the 40 ns that a pulse is given (one 1.5 ns pulse recorded
# for 400 ns at slow, band 0, own run). The tail is fitted to the whole train's lag record instead.
KQ_TAIL_TAUS_S = tuple(np.geomspace(6e-9, 120e-9, 121))
# Band of the proportional-gain point, the one nearest 800 MHz at 0.42 of vdd: band 1 at typical
# (890 MHz), band 0 at slow (932 MHz) and band 4 at fast (734 MHz). With the replica's load on vbp the
# gain per charge follows the ring's frequency (means of both signs and widths, own fits of two bands:
# typical 1.27e12 cycles/C at 430 MHz and 2.66e12 at 890 MHz, fast 1.73e12 at 734 MHz and 3.29e12 at
# 1436 MHz, slow 0.85e12 at 277 MHz and 3.11e12 at 932 MHz), so the model takes it along a line through
# the origin, within 3 % at typical and fast and 8 % at slow.
KQ_BANDS = {"slow": (0,), "fast": (4,)}
KQ_BANDS_DEFAULT = (1,)
KQ_FRACTION = 0.42
FIT_WORKERS = 3              # block decks of a fit run side by side, each ngspice on one thread
FIT_NICENESS = 10
# A tuning sweep over many bands runs as this many decks side by side, each taking every second band
# (bands 0, 2, 4, 6 and 1, 3, 5, 7), so that the sweep takes the wall of half its points; each deck's run
# lengths follow its own bands as tuning_body sets them.
TUNING_DECKS = 2
SETTLE_FRACTION = 0.01
LATCH_STEP_S = 50e-12         # largest time step of the tuning sweep
# The ring runs about 0.7 % fast while its swing builds up from the kick (slow, band 0: 799.5 MHz over
# crossings 3 to 8, 794.1 MHz from crossing 16 on, own run), so each point is counted over crossings
# 9 to 15, within 0.1 % of the ring's steady frequency.
TUNING_PERIODS = 19           # length of a tuning run in periods of the expected frequency
TUNING_FIRST_CROSSING = 9
TUNING_LAST_CROSSING = 15
TUNING_FIRST_HZ = 1.1e9       # expected frequency of the first point, below band 0 at every corner and temperature
TUNING_RATIO = 0.55           # frequency ratio from one point to the next where no band above gives one
TUNING_RETRY = 2.5

# From the pfd bench's figures (schematic): reset path and lock window
PFD_FIGURES = {"typical": (0.6e-9, 0.38e-9), "slow": (0.8e-9, 0.53e-9), "fast": (0.4e-9, 0.28e-9)}
DIVIDER_DELAY_S = 0.3e-9
DIVIDER_FREERUN_S = 1.48e-9


# the kit's .spiceinit finds its OSDI models through these
KIT_ENVIRONMENT = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))


class FitError(RuntimeError):
    pass


# CORNER AND CELLS

class Corner:
    def __init__(self, name, process, vdd, temp, res, cap, hbt):
        self.name, self.process, self.vdd, self.temp = name, process, float(vdd), float(temp)
        self.res, self.cap, self.hbt = res, cap, hbt

    def header(self, temp=None):
        models = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"))
        return "\n".join([
            f"* {self.name}",
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".option seed=1 method=trap",
            f".temp {self.temp if temp is None else temp:g}",
            f".param vdd={self.vdd:g}",
            "",
        ])


def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    if not all(os.environ.get(name) for name in names):
        return None
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_VDD"],
                  os.environ["SIGNOFF_TEMP"], os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_CAP", "typ"),
                  os.environ.get("SIGNOFF_HBT", "typ"))


def corner_from_limits(name):
    limits = tomllib.loads((ROOT / "signoff" / "allstow.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return Corner(name, corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                          corner.get("cap", "typ"), corner.get("hbt", "typ"))
    raise FitError(f"no corner {name} in the limits")


def cells_netlist(folder):
    """The leaf cells: signoff's netlist when it gives one, else the extracted drawn cells, the xschem
    netlists of the others and the kit's cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    parts = []
    for leaf in LEAVES:
        if leaf in DRAWN:
            path = ROOT / "build" / "extracted" / f"{leaf}.spice"
            if not path.is_file():
                raise FitError(f"no extracted netlist at {path}; run make ring-layout")
            parts.append(path.read_text())
            continue
        path = ROOT / "build" / "netlist" / f"{leaf}.spice"
        if not path.is_file():
            raise FitError(f"no netlist at {path}; run make netlists")
        parts.append(restore_top(path.read_text()))
    parts.append(f'.include "{os.path.expandvars(STANDARD_CELLS)}"')
    path = folder / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def filter_capacitors(cells):
    """C1 and C2 of loop_filter from its cap_cmim instances on the nodes c1 and vbp, at the kit's nominal
    1.5 fF/um2 (the corner's cap spread is left out)."""
    text = Path(cells).read_text()
    match = re.search(r"(?ims)^\.subckt\s+loop_filter\b.*?^\.ends", text)
    if not match:
        raise FitError("the cells' netlist defines no loop_filter")
    totals = {"c1": 0.0, "vbp": 0.0}
    for line in match[0].splitlines():
        words = line.lower().split()
        if len(words) >= 4 and words[3] == "cap_cmim" and words[1] in totals:
            size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            width, length = (float(size[key].rstrip("u")) * (1e-6 if size[key].endswith("u") else 1.0)
                             for key in ("w", "l"))
            totals[words[1]] += 1.5e-3 * width * length
    if not totals["c1"] or not totals["vbp"]:
        raise FitError("loop_filter holds no cap_cmim on c1 or on vbp")
    return totals["c1"], totals["vbp"]


# NGSPICE

class Runner:
    """ngspice runs of the fits. None has a time-out of its own: a transient ends at its stop time, and a
    hung run is caught by the bench's time limit in signoff, so that a loaded machine never fails a fit.

    The decks are niced by niceness, so that a transistor loop beside them keeps its core; the loop bench runs
    its own fits at 0, since its main run waits on them."""

    def __init__(self, folder, corner, cells, niceness=FIT_NICENESS):
        self.folder, self.corner, self.cells, self.niceness = folder, corner, cells, niceness
        self.deck_cpu = {}
        spiceinit = Path(SPICEINIT.replace("$PDK_ROOT", KIT_ENVIRONMENT["PDK_ROOT"]))
        if spiceinit.is_file():
            shutil.copy(spiceinit, folder / ".spiceinit")

    def run(self, name, body, temp=None, data=None, strict=True):
        header = self.folder / f"{name}.header.spice"
        header.write_text(self.corner.header(temp))
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"Allstow model fit: {name}",
            f'.include "{header}"',
            f'.include "{self.cells}"',
            body,
            ".end",
            "",
        ]))
        return self._simulate(name, deck, data, strict)

    def _simulate(self, name, deck, data, strict):
        with open(self.folder / f"{name}.log", "w") as log:
            child = subprocess.Popen(["nice", "-n", str(self.niceness), "ngspice", "-b", deck.name], cwd=self.folder,
                                     stdout=log, stderr=subprocess.STDOUT, env=KIT_ENVIRONMENT)
            # wait4 gives this deck's own CPU time while other decks run beside it
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        self.deck_cpu[name] = usage.ru_utime + usage.ru_stime
        with open(self.folder / "decks.cpu", "a") as record:
            record.write(f"{name} {self.deck_cpu[name]:.1f}\n")
        return self._judge(name, child.returncode, data, strict)

    def _judge(self, name, returncode, data, strict):
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if data and not (self.folder / data).is_file():
            raise FitError(f"{name}: ngspice wrote no {data}")
        # a failed meas keeps its old value, so any failure voids the run
        # A non-strict run (the tuning sweep, the hold deck) is judged by its caller from what it printed, since
        # ngspice exits non-zero where one transient of a sweep stops early.
        if strict and (returncode != 0 or "failed!" in text or "Error" in text) or "simulation interrupted" in text:
            raise FitError(f"{name}: ngspice failed; see {self.folder / (name + '.log')}")
        return text


# DECKS

PORTS = {}


def learn_ports(cells):
    """Port lists of the cells, from their .subckt lines."""
    text = Path(cells).read_text()
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)", text):
        PORTS[match[1].lower()] = match[2].replace("\n+", " ").split()


def instance(name, cell, nets):
    """An instance line with its nets in the cell's port order; a port missing from nets is an error."""
    ports = PORTS.get(cell)
    if ports is None:
        raise FitError(f"the cells' netlist defines no {cell}")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise FitError(f"{cell} has ports {', '.join(missing)} that the fit does not drive")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def pump(name, cell, up, upb, dn, dnb, enable, out):
    return instance(name, cell, {"vdd": "vdd", "vss": "0", "up": up, "upb": upb, "dn": dn, "dnb": dnb, "vbn": "vbn",
                                 "en": enable, "out": out})

def ring_fixture(vctrl, band, pump_enable="0", pump_dn="0", pump_up="0"):
    """The vco loaded by its output buffer, divider, both pumps and C2, as in the ring bench."""
    if band is None:
        levels = ["{bit2*vdd}", "{bit1*vdd}", "{bit0*vdd}"]
    else:
        levels = [f"{{vdd*{(band >> bit) & 1}}}" for bit in (2, 1, 0)]
    return "\n".join([
        "vsup vdd 0 {vdd}",
        f"vctl vctrl_src 0 {vctrl}",
        "xrctl vctrl_src vctrl 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        "ven en_src 0 {vdd}",
        "xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        *[f"vb{bit} b{bit}_src 0 {level}\nxrb{bit} b{bit}_src band{bit} 0 rppd w=0.5e-6 l=2e-6 b=0 m=1"
          for bit, level in zip((2, 1, 0), levels)],
        instance("xdut", "vco", {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vbp": "vbp", "vbn": "vbn",
                                 "band[2]": "band2", "band[1]": "band1", "band[0]": "band0", "en": "en",
                                 "outp": "outp", "outn": "outn"}),
        instance("xbuffer", "outbuf", {"vdd": "vdd", "vss": "0", "inp": "outp", "inn": "outn", "en": "en",
                                       "en_bias": "en", "clk_out": "clk_out"}),
        "xclk_load clk_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1",
        "vratio ratio_src 0 {vdd}",
        "xrratio ratio_src ratio 0 rppd w=0.5e-6 l=2e-6 b=0 m=1",
        instance("xdivider", "divider", {"vdd": "vdd", "vss": "0", "inp": "outp", "inn": "outn", "nsel[1]": "ratio",
                                         "nsel[0]": "0", "en": "en", "rst": "0", "div": "div"}),
        "xdiv_load div_load div vdd 0 sg13g2_buf_1",
        "* C2 of loop_filter on vbp, and both pumps on vbn",
        *[f"xc2{index} vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1" for index in range(2)],
        "* the top level's wire estimates on the ring's outputs, vbp and vbn",
        "cwoutp outp 0 6f",
        "cwoutn outn 0 6f",
        "cwvbp vbp 0 30f",
        "cwvbn vbn 0 40f",
        f"vpen pen_src 0 {pump_enable}",
        "xpenbuf pen pen_src vdd 0 sg13g2_buf_1",
        "* up, dn and their complements from the pfd's output stage: the flip-flop's Q_N (an inv_1 here)",
        "* through an inv_2 and a buf_16",
        f"vdnsrc dn_src 0 {pump_dn}",
        "xdnq dn_qn dn_src vdd 0 sg13g2_inv_1",
        "xdninv dn dn_qn vdd 0 sg13g2_inv_2",
        "xdnbuf dnb dn_qn vdd 0 sg13g2_buf_16",
        f"vupsrc up_src 0 {pump_up}",
        "xupq up_qn up_src vdd 0 sg13g2_inv_1",
        "xupinv up up_qn vdd 0 sg13g2_inv_2",
        "xupbuf upb up_qn vdd 0 sg13g2_buf_16",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        pump("xinteg", "cp_integ", "up", "upb", "dn", "dnb", "0", "vctrl"),
        pump("xprop", "cp_prop", "up", "upb", "dn", "dnb", "pen", "prop_out"),
        "vcharge prop_out vbp 0",
        ".ic v(outp)=0.9 v(outn)=0.7",
    ])


def tuning_body(corner, fractions, bands=range(8)):
    """Every band at every control point, one transient each, printed as tune B K F.

    Bands and points run from fast to slow. Each run is about TUNING_PERIODS long at the frequency
    expected from the point before, scaled as it was in the band above, and is run once more,
    TUNING_RETRY times longer, where the count falls short. A point where the ring does not run prints 0.
    """
    bands = list(bands)
    lines = [ring_fixture("{vdd*frac}", None), ".param frac=0.42 bit2=0 bit1=0 bit0=0"]
    control = [".control", "set num_threads=1", "set fcur = 2.2e9"]
    for index, band in enumerate(bands):
        above = bands[index - 1] if index else None
        if index:
            control += [f"let fnext = 0.95 * $fband", 'set fcur = "$&fnext"']
        for point, fraction in enumerate(fractions):
            if above is None:
                expected = f"$f{band}_{point - 1} * {TUNING_RATIO}" if point else f"{TUNING_FIRST_HZ:g}"
            elif point:
                expected = f"$f{band}_{point - 1} * $f{above}_{point} / $f{above}_{point - 1}"
            elif index >= 2:
                expected = f"$f{above}_0 * $f{above}_0 / $f{bands[index - 2]}_0"
            else:
                expected = f"$f{above}_0 * {TUNING_RATIO}"
            measure = [
                "let diff = v(outp) - v(outn)",
                "let fmeas = 0",
                f"meas tran ta when diff=0 rise={TUNING_FIRST_CROSSING}",
                f"meas tran tb when diff=0 rise={TUNING_LAST_CROSSING}",
                f"let fmeas = {TUNING_LAST_CROSSING - TUNING_FIRST_CROSSING} / (tb - ta)",
            ]
            control += [
                f"alterparam frac = {fraction}",
                f"alterparam bit2 = {(band >> 2) & 1}",
                f"alterparam bit1 = {(band >> 1) & 1}",
                f"alterparam bit0 = {band & 1}",
                "reset",
                "let tstep = 1 / (30 * $fcur)",
                # The step follows the ring's period, but the divider's latches flip in a time of their own.
                # With steps of 0.1 ns on the slowest points (typical, bands 5 and 6 at V_hi) Newton fails as
                # they flip ("Timestep too small", at vctrl), so the step is capped at 50 ps.
                "let tmax = tstep",
                f"if tmax > {LATCH_STEP_S:g}",
                f"let tmax = {LATCH_STEP_S:g}",
                "end",
                f"let fexpected = {expected}",
                f"let tstop = {TUNING_PERIODS:g} / fexpected",
                "tran $&tstep $&tstop 0 $&tmax",
                *measure,
                "if fmeas = 0",
                f"let tstop = {TUNING_RETRY:g} * tstop",
                "tran $&tstep $&tstop 0 $&tmax",
                *measure,
                "end",
                f"echo tune {band} {point} $&fmeas",
                "if fmeas > 0",
                'set fcur = "$&fmeas"',
                f'set f{band}_{point} = "$&fmeas"',
                "else",
                f'set f{band}_{point} = "$&fexpected"',
                "end",
            ]
            if point == 0:
                control.append('set fband = "$fcur"')
            control.append("destroy all")
    control += [".endc"]
    return "\n".join(lines + control)


def tuning_decks(name, bands, decks=TUNING_DECKS):
    """The decks of a sweep over bands as (deck name, bands): every decks-th band from each of the first ones,
    fastest first, named name_a, name_b and so on, or name alone for one deck."""
    bands = list(bands)
    groups = [group for group in (bands[start::decks] for start in range(max(1, decks))) if group]
    if len(groups) == 1:
        return [(name, groups[0])]
    return [(f"{name}_{chr(ord('a') + index)}", group) for index, group in enumerate(groups)]


def tuning_sweep(runner, name, corner, fractions, bands, temp, decks=TUNING_DECKS):
    """The tune lines of every band at fractions, from the sweep's decks run side by side, for read_tuning."""
    parts = tuning_decks(name, bands, decks)
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = [pool.submit(runner.run, deck, tuning_body(corner, fractions, group), temp=temp, strict=False)
                for deck, group in parts]
        return "\n".join(job.result() for job in jobs)


def kq_pulses(widths=KQ_WIDTHS_S, first=KQ_FIRST_S, spacing=KQ_SPACING_S):
    """(start, width, way) of each pulse of the train: each width into vbp (dn) and then out of it (up)."""
    pulses, start = [], first
    for width in widths:
        for way in ("in", "out"):
            pulses.append((start, width, way))
            start += spacing
    return pulses


def pulse_source(pulses, way):
    """A PWL of {vdd*pulsed} high for each pulse of the given way, with KQ_EDGE_S edges."""
    points = ["0 0"]
    for start, width, which in pulses:
        if which == way:
            points += [f"{start:.4e} 0", f"{start + KQ_EDGE_S:.4e} {{vdd*pulsed}}",
                       f"{start + KQ_EDGE_S + width:.4e} {{vdd*pulsed}}", f"{start + 2 * KQ_EDGE_S + width:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pulse_train_body(band, pulses, fraction=0.42):
    """The ring with cp_prop enabled, run twice from the same start: unpulsed (the twin) and with the train.
    Waveforms for the phase of each pulse."""
    stop = pulses[-1][0] + KQ_SPACING_S
    return "\n".join([
        ring_fixture(f"{{vdd*{fraction}}}", band, pump_enable="{vdd}", pump_dn=pulse_source(pulses, "in"),
                     pump_up=pulse_source(pulses, "out")),
        ".param pulsed=0",
        ".control",
        "set num_threads=1",
        f"tran 20p {stop:.4e} 0 20p",
        f"wrdata kq_b{band}_twin.dat v(outp)-v(outn) v(vbp) i(vcharge)",
        "destroy all",
        "alterparam pulsed=1",
        "reset",
        f"tran 20p {stop:.4e} 0 20p",
        f"wrdata kq_b{band}_train.dat v(outp)-v(outn) v(vbp) i(vcharge)",
        ".endc",
    ])


def bias_body(enable_at, stop):
    """The vco and C2 from the disabled state; vbp's waveform after enable."""
    body = ring_fixture("{vdd*0.42}", KQ_BAND)
    body = body.replace("ven en_src 0 {vdd}", f"ven en_src 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + 50e-12:.4e} {{vdd}})")
    return "\n".join([
        body.replace(".ic v(outp)=0.9 v(outn)=0.7", ""),
        ".control",
        "set num_threads=1",
        f"tran 50p {stop:.4e} 0 50p",
        "wrdata bias.dat v(vbp) v(en)",
        ".endc",
    ])


def pump_body(fraction):
    """Both pumps' up and dn currents into a node held at the control point, biased from the running vco's vbn.
    Printed as pump NAME WAY AMPS."""
    fixture = ring_fixture(f"{{vdd*{fraction}}}", KQ_BAND).split("\n")
    lines = [line for line in fixture if not line.startswith(("xinteg", "xprop", "vcharge"))]
    lines += [f"vhold held 0 {{vdd*{fraction}}}"]
    for cell in ("integ", "prop"):
        for way in ("up", "dn"):
            on = ("high", "low", "low", "high") if way == "up" else ("low", "high", "high", "low")
            lines.append(pump(f"x{cell}_{way}", f"cp_{cell}", *on, "high", f"{cell}_{way}_out"))
            lines.append(f"vm_{cell}_{way} {cell}_{way}_out held 0")
    lines += [".control", "set num_threads=1", "op"]
    for cell in ("integ", "prop"):
        for way in ("up", "dn"):
            lines.append(f"echo pump {cell} {way} $&i(vm_{cell}_{way})")
    lines += [".endc"]
    return "\n".join(lines)


# MEASUREMENTS

def read_tuning(text, bands, points, required=None):
    """The tuning table from the tune lines. A point outside the window that the ring could not
    be measured at (printed as 0) is extended linearly from its two neighbours; a point in
    required (indices, default all) must be measured."""
    required = range(points) if required is None else required
    codes = list(range(bands)) if isinstance(bands, int) else list(bands)
    table = np.full((len(codes), points), np.nan)
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "tune":
            try:
                band, point, value = int(words[1]), int(words[2]), float(words[3])
            except ValueError:
                raise MeasureError(f"garbled tuning line: {line!r}") from None
            if band not in codes or not 0 <= point < points:
                raise MeasureError(f"tuning point outside the table: {line!r}")
            table[codes.index(band), point] = value
    if np.isnan(table).any():
        missing = np.argwhere(np.isnan(table))
        raise MeasureError(f"{len(missing)} tuning points were not measured, first band {codes[missing[0][0]]} "
                           f"point {missing[0][1]}")
    if (table < 0).any():
        raise MeasureError("a tuning frequency is negative")
    for row, point in np.argwhere(table == 0):
        band = codes[row]
        if point in required:
            raise MeasureError(f"the ring did not run in band {band} at control point {point}")
        near = [point + 1, point + 2] if point < 2 else [point - 1, point - 2]
        if any(k >= points or table[row, k] <= 0 for k in near):
            raise MeasureError(f"band {band}: too few measured points to extend to control point {point}")
        table[row, point] = 2 * table[row, near[0]] - table[row, near[1]]
        if table[row, point] <= 0:
            table[row, point] = 0.5 * table[row, near[0]]
    return table


def read_pumps(text):
    """{(pump, way): amps} from the pump lines; every pump and way must be there."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "pump":
            if len(words) != 4:
                raise MeasureError(f"garbled pump line: {line!r}")
            try:
                found[words[1], words[2]] = float(words[3])
            except ValueError:
                raise MeasureError(f"garbled pump line: {line!r}") from None
    missing = [f"{cell} {way}" for cell in ("integ", "prop") for way in ("up", "dn") if (cell, way) not in found]
    if missing:
        raise MeasureError(f"no pump current for {', '.join(missing)}")
    return found


def pump_currents(found):
    """Mean magnitude of each pump and the up excess, (I_up - I_dn) / I, of each.

    The ammeter reads current from the pump into the held node: up must sink (negative), dn source.
    """
    result = {}
    for cell in ("integ", "prop"):
        up, dn = found[cell, "up"], found[cell, "dn"]
        if not (up < 0 < dn):
            raise MeasureError(f"{cell} pump: up must sink and dn source, got up {up:.3g} A and dn {dn:.3g} A")
        result[cell] = (abs(up) + dn) / 2
        result[cell + "_excess"] = (abs(up) - dn) / result[cell]
    return result


def lag_record(twin, train, first):
    """Ring edge times of the twin, the train's lag on it there (cycles) and the ring's period before first.

    twin and train are wrdata columns (time, ring difference, ...). Both runs are the same until first,
    so ring edge k of one is edge k of the other.
    """
    for data in (twin, train):
        if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 100:
            raise MeasureError("a pulse run's data has the wrong shape")
    edges_twin = crossings(twin[:, 0], twin[:, 1], 0.0)
    edges_train = crossings(train[:, 0], train[:, 1], 0.0)
    if abs(edges_train.size - edges_twin.size) > 2:
        raise MeasureError(f"the train has {edges_train.size} ring edges and its twin {edges_twin.size}")
    count = min(edges_twin.size, edges_train.size)
    edges_twin, edges_train = edges_twin[:count], edges_train[:count]
    before = edges_twin[(edges_twin > first - 30e-9) & (edges_twin < first - 1e-9)]
    if before.size < 8:
        raise MeasureError(f"too few ring edges before the first pulse ({before.size})")
    period = float(np.mean(np.diff(before)))
    if np.max(np.abs(edges_train[edges_twin < first] - edges_twin[edges_twin < first])) > 1e-12:
        raise MeasureError("the train and its twin differ before the first pulse")
    return edges_twin, (edges_train - edges_twin) / period, period


def pulse_gains(twin, train, pulses, spacing=KQ_SPACING_S):
    """Ring phase (cycles, positive = lag) and charge into vbp (C) of each pulse of a train, against its twin.

    twin and train are wrdata columns (time, ring difference, time, vbp, time, current into vbp). A
    pulse's phase is the change of the train's lag on the twin from the last ring edges before the
    pulse to the last ones before the next pulse; its charge is the train's current less the twin's
    over the same span. The phase still to come after that span is left out here (tail_gains).
    """
    edges, lags, period = lag_record(twin, train, pulses[0][0])

    def lag_at(moment):
        index = np.nonzero(edges < moment - 0.5e-9)[0][-5:]
        if index.size < 5:
            raise MeasureError(f"too few ring edges before {moment:.3g} s")
        return float(np.mean(lags[index]))

    def current_area(data, start, stop):
        time = data[:, 0]
        inside = (time >= start) & (time <= stop)
        return float(np.trapezoid(data[inside, 5], time[inside]))

    results = []
    for start, width, way in pulses:
        end = start + spacing
        if end - 0.5e-9 > min(twin[-1, 0], train[-1, 0]):
            raise MeasureError("the runs end before the last pulse has settled")
        lag = lag_at(end) - lag_at(start)
        charge = current_area(train, start - 0.5e-9, end - 0.5e-9) - current_area(twin, start - 0.5e-9, end - 0.5e-9)
        if charge == 0:
            raise MeasureError("a pulse put no charge into vbp")
        results.append((start, width, way, lag, charge))
    return 1 / period, results


def kick_shapes(time, moment, tau, tail_tau):
    """Phase of a unit kick at moment through vbp alone (time constant tau) and through the tail that follows it
    (tail_tau), each rising from 0 to 1."""
    after = np.clip(np.asarray(time, dtype=float) - moment, 0.0, None)
    fast = 1 - np.exp(-after / tau)
    tail = 1 - (tail_tau * np.exp(-after / tail_tau) - tau * np.exp(-after / tau)) / (tail_tau - tau)
    return fast, tail


def tail_gains(edges, lags, pulses, charges, tau, tail_taus=KQ_TAIL_TAUS_S):
    """Gains (cycles/C) of the fast path for charge into and out of vbp, of the tail, and the tail's time constant,
    fitted to the whole lag record of a train.

    Each pulse's charge is taken to act at its middle. For each tail time constant of tail_taus the
    three gains follow by least squares, and the time constant with the least misfit is taken; one at
    either end of tail_taus means that the tail lies outside it, which fails.
    """
    edges, lags = np.asarray(edges, dtype=float), np.asarray(lags, dtype=float)
    if edges.shape != lags.shape or edges.size < 50 or not np.all(np.isfinite(lags)):
        raise MeasureError("the lag record must be 50 or more finite edges")
    if len(charges) != len(pulses) or not tau > 0:
        raise MeasureError("one charge a pulse and a positive vbp time constant are needed")
    ways = {way for _, _, way in pulses}
    if ways != {"in", "out"}:
        raise MeasureError("the train must hold pulses into and out of vbp")
    keep = edges > pulses[0][0] - 5e-9
    edges, lags = edges[keep], lags[keep]
    fits = []
    for tail_tau in tail_taus:
        if tail_tau < 1.05 * tau:
            continue
        columns = np.zeros((edges.size, 3))
        for (start, width, way), charge in zip(pulses, charges):
            fast, tail = kick_shapes(edges, start + KQ_EDGE_S + width / 2, tau, tail_tau)
            columns[:, 0 if way == "in" else 1] += charge * fast
            columns[:, 2] += charge * tail
        gains, *_ = np.linalg.lstsq(columns, lags, rcond=None)
        fits.append((float(np.sqrt(np.mean((columns @ gains - lags) ** 2))), tail_tau, *gains))
    if not fits:
        raise MeasureError("no tail time constant to try")
    best = min(range(len(fits)), key=lambda k: fits[k][0])
    if best in (0, len(fits) - 1):
        raise MeasureError(f"the tail's time constant lies outside {tail_taus[0]:.3g} to {tail_taus[-1]:.3g} s")
    _, tail_tau, gain_in, gain_out, gain_tail = fits[best]
    return float(gain_in), float(gain_out), float(gain_tail), float(tail_tau)


def decay_time(time, value, start, stop):
    """Time constant of an exponential relaxation from start to stop, from the 1/e point of its step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points for a decay time")
    t, v = time[inside], value[inside]
    final = float(np.mean(v[-max(3, v.size // 20):]))
    peak_index = int(np.argmax(np.abs(v - final)))
    step = v[peak_index] - final
    if abs(step) < 1e-4:
        raise MeasureError("no step to relax")
    level = final + step / np.e
    after = slice(peak_index, None)
    cross = crossings(t[after], v[after], level, "fall" if step > 0 else "rise")
    if cross.size == 0:
        raise MeasureError("the step does not relax to 1/e within the record")
    return float(cross[0] - t[peak_index])


def settling_time(time, value, start, fraction=SETTLE_FRACTION):
    """Time from start until value stays within fraction of its step of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 10:
        raise MeasureError("too few points after the start")
    t, v = time[after], value[after]
    final = float(np.mean(v[-max(3, v.size // 50):]))
    step = abs(v[0] - final)
    if step < 1e-3:
        raise MeasureError("no step to settle")
    if np.ptp(v[-max(3, v.size // 10):]) > fraction * step:
        raise MeasureError("the waveform has not settled by the end of the record")
    outside = np.nonzero(np.abs(v - final) > fraction * step)[0]
    if outside.size == 0:
        return 0.0
    return float(t[outside[-1] + 1] - start)


# FITS

def fit_corner(corner, folder, temps=(), workers=FIT_WORKERS, bands=range(8), kq_points=None, pump_fraction=None,
               tuning_temps=None, known_tuning=None, niceness=FIT_NICENESS):
    """The model's parameters at the corner's temperature and at each of temps, and the CPU seconds of the fits.

    The tuning curves are measured at each of tuning_temps where it is given, in place of the corner's
    temperature and temps, and every other block at the corner's temperature only. known_tuning maps a
    temperature to (fractions, table) of bands already measured by the caller, which is not measured again.

    Only the tuning curves of bands are measured, and only theirs are written. The proportional gain is
    measured at each (band, fraction of vdd) of kq_points, by default the band nearest 800 MHz at 0.42 of vdd.
    The model interpolates between the lowest and highest of their frequencies, or from one point along a
    line through the origin. The pumps' currents, which follow the replica's bias and so vctrl, are
    measured at pump_fraction of vdd, by default the window's middle. The block decks are
    independent, so up to workers of them run side by side, each ngspice on one thread and niced by
    niceness; each tuning sweep is TUNING_DECKS of them. The CPU time is that of every child reaped during the fits.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_netlist(folder)
    learn_ports(cells)
    runner = Runner(folder, corner, cells, niceness)
    c_one, c_two = filter_capacitors(cells)
    params = {"vdd": corner.vdd, "temp": corner.temp,
              "window_lo": WINDOW[0] * corner.vdd, "window_hi": WINDOW[1] * corner.vdd, "c1": c_one, "c2": c_two}
    enable_at = 5e-9
    if kq_points is None:
        kq_points = [(band, KQ_FRACTION) for band in KQ_BANDS.get(corner.name, KQ_BANDS_DEFAULT)]
    pulses = kq_pulses()

    def train(band, fraction):
        name = f"kq_b{band}"
        runner.run(name, pulse_train_body(band, pulses, fraction), data=f"{name}_train.dat")
        twin = np.loadtxt(folder / f"{name}_twin.dat")
        pulsed = np.loadtxt(folder / f"{name}_train.dat")
        ring_hz, results = pulse_gains(twin, pulsed, pulses)
        for start, width, way, lag, charge in results:
            if lag * charge <= 0 or (charge > 0) != (way == "in"):
                raise FitError(f"band {band}: charge {way} of vbp of {charge:.3g} C gave a ring phase shift of "
                               f"{lag:.3g} cycles: the proportional path has the wrong sign")
        # vbp's relaxation after the widest pulse into it, on the twin's baseline
        start, width = max((pulse for pulse in pulses if pulse[2] == "in"), key=lambda pulse: pulse[1])[:2]
        rise = pulsed[:, 3] - np.interp(pulsed[:, 0], twin[:, 0], twin[:, 3])
        tau = decay_time(pulsed[:, 0], rise, start + width + 2 * KQ_EDGE_S, start + KQ_SPACING_S)
        edges, lags, _ = lag_record(twin, pulsed, pulses[0][0])
        tail = tail_gains(edges, lags, pulses, [result[4] for result in results], tau)
        return ring_hz, results, tau, tail

    def bias():
        runner.run("bias", bias_body(enable_at, 150e-9), data="bias.dat")
        data = np.loadtxt(folder / "bias.dat")
        return settling_time(data[:, 0], data[:, 1], enable_at)

    def tuning(temp, parts):
        fractions = TUNING_FRACTIONS
        # ngspice reports the points where the ring does not run as errors; read_tuning judges them
        text = "\n".join(part.result() for part in parts)
        # At the drift temperatures, the far corners of process, supply and temperature, a slow band can stop
        # near V_hi; such a point is extended from its neighbours, so the drift row sees a tuning curve there.
        required = range(len(fractions)) if temp == corner.temp else []
        return fractions, read_tuning(text, bands, len(fractions), required)

    all_temps = list(tuning_temps) if tuning_temps is not None else [corner.temp, *temps]
    with ThreadPoolExecutor(workers) as pool:
        # the longest decks first, each sweep as its decks side by side
        known = dict(known_tuning or {})
        tuning_parts = {temp: [pool.submit(runner.run, deck, tuning_body(corner, TUNING_FRACTIONS, group), temp=temp,
                                           strict=False)
                               for deck, group in tuning_decks(f"tuning_{temp:g}", bands)]
                        for temp in all_temps if temp not in known}
        train_jobs = [pool.submit(train, band, fraction) for band, fraction in kq_points]
        bias_job = pool.submit(bias)
        pumps_at = sum(WINDOW) / 2 if pump_fraction is None else pump_fraction
        pumps_job = pool.submit(lambda: pump_currents(read_pumps(runner.run("pumps", pump_body(pumps_at)))))
        hold_job = pool.submit(hold_figures, runner)
        gains = sorted((proportional_gains(*job.result()) for job in train_jobs), key=lambda gain: gain["hz"])
        params["bias_settle_s"] = bias_job.result()
        currents = pumps_job.result()
        hold = hold_job.result()
        tables = {**known, **{temp: tuning(temp, parts) for temp, parts in tuning_parts.items()}}

    # From one point the gain is taken to follow the ring's frequency, a line through the origin.
    low = gains[0] if len(gains) > 1 else {"hz": 0.0, "in": 0.0, "out": 0.0, "tail": 0.0}
    high = gains[-1]
    for end, values in (("low", low), ("high", high)):
        params[f"kq_{end}_hz"] = values["hz"]
        params[f"kq_{end}_cycles_per_c"] = values["in"]
        params[f"kq_{end}_out_cycles_per_c"] = values["out"]
        params[f"kq_{end}_tail_cycles_per_c"] = values["tail"]
    params["vbp_tau_s"] = float(np.mean([gain["vbp_tau_s"] for gain in gains]))
    params["kq_tail_tau_s"] = float(np.mean([gain["tail_tau_s"] for gain in gains]))
    for gain in gains:
        params.update(gain["detail"])
    # Both pumps carry six units at every ratio, so the one measured current is written for each N.
    for ratio in (4, 5, 6):
        params[f"i_integral_n{ratio}"] = currents["integ"]
        params[f"i_proportional_n{ratio}"] = currents["prop"]
    params["pump_up_excess"] = currents["integ_excess"]
    params.update(hold)
    reset_delay, window = PFD_FIGURES.get(corner.name, PFD_FIGURES["typical"])
    params.update({"pfd_reset_delay_s": reset_delay, "pfd_window_s": window, "div_delay_s": DIVIDER_DELAY_S,
                   "div_freerun_period_s": DIVIDER_FREERUN_S})

    result = {}
    for temp in all_temps:
        fractions, table = tables[temp]
        result[temp] = dict(params, temp=temp)
        for point, fraction in enumerate(fractions):
            result[temp][f"tune_v{point}"] = fraction * corner.vdd
            for row, band in enumerate(bands):
                result[temp][f"tune_f{band}_{point}"] = float(table[row, point])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def proportional_gains(ring_hz, results, tau, tail):
    """The proportional path's parameters at one ring frequency: {"hz", "in", "out", "tail", "vbp_tau_s",
    "tail_tau_s", "detail"}.

    in and out are the gains (cycles/C) through vbp alone for charge into and out of vbp, and tail the
    gain through the tail, as tail_gains fits them. detail holds each pulse's phase per charge over its
    own span (kq_MHz_in_0.3ns, cycles/C) for the fit's printout. The gains of the two widths differ by
    the ring's bend over the swing of vbp, which the model does not hold: it takes one gain for each sign
    of vbp - vctrl.
    """
    ways = {way for _, _, way, _, _ in results}
    if ways != {"in", "out"}:
        raise FitError("the pulse train holds no pulse of one way")
    detail = {f"kq_{ring_hz / 1e6:.0f}MHz_{way}_{width * 1e9:.1f}ns": lag / charge
              for start, width, way, lag, charge in results}
    gain_in, gain_out, gain_tail, tail_tau = tail
    return {"hz": ring_hz, "in": gain_in, "out": gain_out, "tail": gain_tail, "vbp_tau_s": tau,
            "tail_tau_s": tail_tau, "detail": detail}


def hold_figures(runner):
    """Droop and preset settling from the hold bench's own deck at this corner."""
    deck = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)[1]
    deck = deck.replace(".control", ".control\nset num_threads=1", 1).replace("\n.end\n", "\n")
    # Only the droop, preset and wake measures are used, so only their failures void the run.
    text = runner.run("hold", deck, strict=False)
    for measure in ("vpreset", "tsettle", "vstart", "vend", "vwake", "vbefore"):
        if re.search(rf"(?m)^\s*meas tran {measure} .*failed!", text) or f"no such vector as {measure}" in text:
            raise FitError(f"hold: the measure {measure} failed")
    figures = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                continue
    for name in ("droop_mv", "preset_settle_us", "wake_step_mv"):
        if name not in figures:
            raise FitError(f"the hold deck printed no {name}")
    # the bench prints the droop as a magnitude; leakage pulls C1 towards ground
    return {"droop_v_per_s": -figures["droop_mv"] * 1e-3 / 100e-6,
            "preset_settle_s": figures["preset_settle_us"] * 1e-6,
            "wake_step_v": -figures["wake_step_mv"] * 1e-3}


ORDER = ["vdd", "temp", "window_lo", "window_hi", "c1", "c2", "kq_low_hz", "kq_low_cycles_per_c",
         "kq_low_out_cycles_per_c", "kq_high_hz", "kq_high_cycles_per_c", "kq_high_out_cycles_per_c", "kq_low_tail_cycles_per_c",
         "kq_high_tail_cycles_per_c", "kq_tail_tau_s", "vbp_tau_s", "bias_settle_s",
         "preset_settle_s", "droop_v_per_s", "wake_step_v", "i_integral_n4", "i_integral_n5", "i_integral_n6",
         "i_proportional_n4", "i_proportional_n5", "i_proportional_n6", "pump_up_excess", "pfd_reset_delay_s",
         "pfd_window_s", "div_delay_s", "div_freerun_period_s"]


def write_params(params, path, command):
    lines = [f"# generated by {command}"]
    for name in ORDER:
        lines.append(f"{name} {params[name]:.6g}")
    for name in sorted(key for key in params if key.startswith("tune_v")):
        lines.append(f"{name} {params[name]:.6g}")
    for name in sorted(key for key in params if key.startswith("tune_f")):
        lines.append(f"{name} {params[name]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.fit")
    parser.add_argument("--corner", help="corner of the limits (default: signoff's)")
    parser.add_argument("--write", help="parameter file to write")
    parser.add_argument("--folder", default="build/fit")
    parser.add_argument("--temps", type=float, nargs="*", default=[], help="more temperatures for the tuning table")
    arguments = parser.parse_args(argv)
    corner = corner_from_environment() if not arguments.corner else corner_from_limits(arguments.corner)
    if corner is None:
        print("fit: no corner given and no SIGNOFF_ corner set", file=sys.stderr)
        return 2
    try:
        results, cpu = fit_corner(corner, Path(arguments.folder).resolve() / corner.name, arguments.temps)
    except (FitError, MeasureError, OSError, ValueError) as problem:
        print(f"fit: {problem}", file=sys.stderr)
        return 1
    params = results[corner.temp]
    if arguments.write:
        write_params(params, arguments.write, f"allstow.fit at the {corner.name} corner (make params CORNER={corner.name})")
        for temp in arguments.temps:
            write_params(results[temp], Path(arguments.write).with_suffix(f".{temp:g}C.txt"),
                         f"allstow.fit at the {corner.name} corner's process and supply, {temp:g} C")
    for name in ORDER:
        print(f"{name} = {params[name]:.6g}")
    for name in sorted(key for key in params if key.startswith("kq_") and key.endswith("ns")):
        print(f"{name} = {params[name]:.4g}")
    print(f"fit_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
