"""allstow_pll on transistors from lock into standby, with the standby entry of the synthesised logic."""

import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from allstow import fit, loop
from allstow.deck import subcircuits, top_netlist
from allstow.loop import (LEAVES, PLL_CONTROLS, REFERENCE_HZ, RESET_EDGE, Session, band_tuning,
                          compose, edge_time, lock_band, lock_point, logic_figures)
from allstow.measure import MeasureError, crossings, mean_between

RATIO = 6
LOCKED_CYCLES = 16          # reference cycles from the divider's release to the first edge that sees sleep
# The logic's outputs change a kit flip-flop's clock-to-output delay after the reference edge at its input.
CONTROL_DELAY_S = 0.2e-9
CONTROL_EDGE_S = 50e-12
LEAST_STANDBY_S = 1e-6      # standby simulated after the last control has moved, at the least
SETTLE_STANDBY_S = 0.2e-6   # standby before the measured stretch, where it would otherwise be shorter
# C1 behind its hold switch may move by no more than the hold bench's limit (10 mV in 100 us) pro rata.
HOLD_DRIFT_V_PER_S = 10e-3 / 100e-6
SETTING = {"band2", "band1", "band0", "nsel1", "nsel0"}
LOCK_LEVELS = {"en_analog": 1, "en_pump": 1, "en_pfd": 1, "en_out": 1, "hold": 0, "preset": 0, "div_rst": 0}
SAVED = ["v(xpll.ref_i)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.xfilter.c1)", "v(xpll.vctrl)", "v(xpll.vbp)",
         "v(xpll.vbn)", "v(hold)", "v(en_analog)", "v(clk_out)", "i(vsupply)"]
COLUMN = {name: 2 * index + 1 for index, name in enumerate(SAVED)}


class StandbyError(RuntimeError):
    pass


# CONTROLS

def control_levels(entry, levels):
    """Level of each control of allstow_pll before the entry and its moves, as {name: (start, [(cycles, level)])}.

    A control that moves starts at the opposite of its first new level and must end at its standby level;
    one that does not move sits at its standby level throughout. The band and ratio are the bench's own,
    and the controls that the loop needs in lock must start at their lock levels.
    """
    if not entry:
        raise StandbyError("the logic's run gives no standby entry")
    missing = [name for name in PLL_CONTROLS if name not in SETTING and name not in levels]
    if missing:
        raise StandbyError(f"the logic's standby levels lack {', '.join(missing)}")
    moves = {}
    for item in entry:
        if len(item) != 3:
            raise StandbyError(f"an entry item is not (cycles, name, level): {item!r}")
        cycles, name, level = item
        if not np.isfinite(float(cycles)) or float(cycles) < 0 or level not in (0, 1):
            raise StandbyError(f"the entry item {item!r} has no cycle count or level")
        if name in SETTING:
            raise StandbyError(f"the logic moves {name} on its standby entry, which the bench's own band cannot follow")
        if name in PLL_CONTROLS:
            moves.setdefault(name, []).append((float(cycles), int(level)))
    controls = {}
    for name in PLL_CONTROLS:
        if name in SETTING:
            continue
        steps = sorted(moves.get(name, []))
        start = 1 - steps[0][1] if steps else int(levels[name])
        if name in LOCK_LEVELS and start != LOCK_LEVELS[name]:
            raise StandbyError(f"{name} starts its entry at {start}, not at its level in lock ({LOCK_LEVELS[name]})")
        final = steps[-1][1] if steps else start
        if final != int(levels[name]):
            raise StandbyError(f"{name} ends the entry at {final}, not at its standby level {levels[name]}")
        controls[name] = (start, steps)
    return controls


def control_pwl(vdd, start, changes):
    """A pwl source of a logic level from start through (time, level) changes with real edges."""
    points, level = [(0.0, start)], start
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + CONTROL_EDGE_S, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.6e} {vdd * value:g}" for time, value in points) + ")"


def controls_fragment(vdd, band, ratio, reset_edge, sleep_edge, controls):
    """Sources of every control of allstow_pll, each through its kit buffer there: the lock levels of the
    loop bench's sources mode, then the logic's standby entry from the first reference edge that sees sleep."""
    closing, release = edge_time(reset_edge + 6), edge_time(reset_edge + 7)
    settings = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    settings.update({f"nsel{bit}": ((ratio - 4) >> bit) & 1 for bit in range(2)})
    lines = ["* controls from sources, each through the kit buffers at allstow_pll's inputs"]
    for name, level in settings.items():
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    last = 0.0
    for name, (start, steps) in controls.items():
        changes = [(edge_time(sleep_edge + cycles) + CONTROL_DELAY_S, level) for cycles, level in steps]
        # pumps and pfd on at the sixth edge after reset, the divider released on the seventh
        if name in ("en_pump", "en_pfd"):
            start, changes = 0, [(closing, 1)] + changes
        elif name == "div_rst":
            start, changes = 1, [(release, 0)] + changes
        lines.append(f"v{name} {name} 0 {control_pwl(vdd, start, changes)}")
        last = max([last] + [time for time, _ in changes if time > release])
    lines.append("vlock lock_pin 0 0")
    return "\n".join(lines), last


def input_loads(vdd, netlist_text, ports):
    """The logic's cells on ref_clk, div_clk and late, as loads of the buffers of allstow_pll that drive them.
    Each is on a supply of its own, since the logic's run counts their internal power; its other inputs are
    tied low and its outputs left open."""
    from allstow import gates
    nets = {"clk_ref": "ref_clk", "div_clk": "div_clk", "late": "late"}
    _, instances = gates.read_netlist(netlist_text)
    lines = ["* LOGIC INPUTS AS LOADS", f"vloads vdd_loads 0 {vdd:g}"]
    for index, (_, cell, pins) in enumerate(instances):
        if not any(net in nets for net in pins):
            continue
        names = ports.get(cell)
        if names is None or len(names) != len(pins):
            raise StandbyError(f"the kit defines no {cell} with {len(pins)} pins")
        wired = []
        for name, net in zip(names, pins):
            upper = name.upper()
            if upper == "VDD":
                wired.append("vdd_loads")
            elif upper == "VSS":
                wired.append("0")
            elif upper in ("Q", "Q_N", "GCLK", "X", "Y"):
                wired.append(f"load{index}_{name.lower()}")
            else:
                wired.append(nets.get(net, "0"))
        lines.append(f"xload{index} " + " ".join(wired) + f" {cell}")
    if len(lines) < 3:
        raise StandbyError("the logic's netlist has no cell on clk_ref, div_clk or late")
    return "\n".join(lines)


# MEASUREMENTS

def standby_power(data, vdd, stretch_s, reference_hz=REFERENCE_HZ):
    """Supply power (W) over the last whole reference periods at the pfd's input that make up stretch_s,
    and that stretch's start and end. vsupply feeds allstow_pll alone and reads negative while it delivers."""
    if data.ndim != 2 or data.shape[1] <= COLUMN["i(vsupply)"]:
        raise MeasureError("the standby data holds no supply current")
    periods = int(round(stretch_s * reference_hz))
    if periods < 1:
        raise MeasureError(f"a standby stretch of {stretch_s:.4g} s holds no reference period")
    time = data[:, 0]
    reference = crossings(time, data[:, COLUMN["v(xpll.ref_i)"]], vdd / 2)
    if reference.size < periods + 1:
        raise MeasureError(f"only {max(reference.size - 1, 0)} reference periods in the record, {periods} needed")
    start, stop = float(reference[-1 - periods]), float(reference[-1])
    return -vdd * mean_between(time, data[:, COLUMN["i(vsupply)"]], start, stop), start, stop


def ring_edges(data, start, stop):
    """Rising crossings of outp - outn between start and stop."""
    difference = data[:, COLUMN["v(xpll.outp)"]] - data[:, COLUMN["v(xpll.outn)"]]
    edges = crossings(data[:, 0], difference, 0.0)
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def c1_move(data, start, stop):
    """Move of C1 behind the hold switch from start to stop (V)."""
    time, c1 = data[:, 0], data[:, COLUMN["v(xpll.xfilter.c1)"]]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("C1's span is not inside the record")
    return float(np.interp(stop, time, c1) - np.interp(start, time, c1))


# BENCH

def lock_start(folder, corner, cells, ratio):
    """Band as calibration picks it at the corner and its lock point, from its own tuning sweep."""
    start_folder = folder / "start"
    start_folder.mkdir(parents=True, exist_ok=True)
    band, fractions, table = lock_band(fit.Runner(start_folder, corner, cells), corner, ratio)
    params, _ = band_tuning(corner, fractions, table, band)
    return band, lock_point(params, band, ratio * REFERENCE_HZ)


def read_logic(path):
    """The logic's figures from a JSON file, in the form that the gate-level run returns."""
    try:
        logic = json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise StandbyError(f"no logic figures in {path}: {problem}") from None
    missing = [key for key in ("standby_entry", "standby_levels", "standby_stretch_s") if key not in logic]
    if missing:
        raise StandbyError(f"{path} lacks {', '.join(missing)}")
    logic["standby_entry"] = [tuple(item) for item in logic["standby_entry"]]
    return logic


def standby(folder, vdd, header, cells, ratio=RATIO, logic_file=None):
    corner = fit.corner_from_environment()
    if corner is None:
        raise StandbyError("no corner in the environment")
    fit.learn_ports(cells)
    with ThreadPoolExecutor(2) as pool:
        logic_job = pool.submit(logic_figures, folder / "logic", corner, vdd) if logic_file is None else None
        band, vctrl = lock_start(folder, corner, cells, ratio)
        logic = logic_job.result() if logic_job else read_logic(logic_file)

    stretch = float(logic["standby_stretch_s"])
    if not np.isfinite(stretch) or stretch <= 0:
        raise StandbyError(f"the logic's standby stretch is {stretch!r}")
    controls = control_levels(logic["standby_entry"], logic["standby_levels"])
    sleep_edge = RESET_EDGE + 7 + LOCKED_CYCLES
    fragment, last = controls_fragment(vdd, band, ratio, RESET_EDGE, sleep_edge, controls)
    stop = last + max(LEAST_STANDBY_S, stretch + SETTLE_STANDBY_S)

    top = top_netlist(loop.ROOT / "build" / "netlist" / "allstow_pll.spice", LEAVES)
    deck = folder / "standby.sp"
    from allstow import gates
    loads = input_loads(vdd, gates.NETLIST.read_text(), gates.kit_ports())
    deck.write_text(compose(header, cells, top, fragment, vdd, vctrl, stop, loads))
    session = Session(deck, folder)
    try:
        session.send("set num_threads=1")
        session.send("save " + " ".join(SAVED))
        if session.run_to(stop, 1 / REFERENCE_HZ / ratio / 50, stop):
            raise StandbyError("the standby run stopped before its end")
        session.send("wrdata standby.dat " + " ".join(SAVED))
    finally:
        code = session.close()
    if code != 0:
        raise StandbyError(f"ngspice exited with {code}; see {session.log_path}")
    data = np.loadtxt(folder / "standby.dat")

    power, start, end = standby_power(data, vdd, stretch)
    if start < last:
        raise StandbyError("the measured stretch begins before the last control has moved")
    edges = ring_edges(data, start, end)
    move = c1_move(data, start, end)
    figures = {
        "band": band,
        "vctrl_preset_v": vctrl,
        "analog_standby_uw": power * 1e6,
    }
    if "logic_standby_uw" in logic:
        figures["logic_standby_uw"] = float(logic["logic_standby_uw"])
        figures["standby_uw"] = power * 1e6 + float(logic["logic_standby_uw"])
    figures.update({
        "standby_stretch_us": (end - start) * 1e6,
        "entry_end_us": last * 1e6,
        "ring_edges_standby": edges,
        "c1_move_mv": move * 1e3,
        "c1_v": float(np.interp(end, data[:, 0], data[:, COLUMN["v(xpll.xfilter.c1)"]])),
        "logic_cpu_s": float(logic.get("cpu_s", 0.0)),
        "simulated_us": float(data[-1, 0]) * 1e6,
    })
    problems = []
    if edges:
        problems.append(f"the ring ran on in standby ({edges} edges over the measured stretch)")
    if abs(move) > HOLD_DRIFT_V_PER_S * (end - start):
        problems.append(f"C1 moved {move * 1e3:.3g} mV over {(end - start) * 1e6:.3g} us of standby")
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.standby")
    parser.add_argument("--logic", metavar="JSON",
                        help="the logic's standby entry, levels and stretch from a file, instead of its gate-level run; "
                             "standby_uw is printed only where the file gives logic_standby_uw")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/standby")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        print("standby: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells' netlist",
              file=sys.stderr)
        return 2

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        absent = [name for name in LEAVES if name not in subcircuits(Path(cells).read_text())]
        if absent:
            raise StandbyError(f"the cells' netlist lacks {', '.join(absent)}")
        figures, problems = standby(folder, vdd, header, cells, logic_file=arguments.logic)
    # The logic's gate-level run is another module's, so whatever it raises fails the bench here.
    except Exception as problem:
        print(f"standby: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    for problem in problems:
        print(f"standby: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
