"""The synthesised control logic on kit cells: its clock tree, and its supply power in lock and in standby."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from allstow import fit
from allstow.fit import FitError
from allstow.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "gates" / "allstow_ctrl.spice"
KIT_CELLS = Path(os.path.expandvars(fit.STANDARD_CELLS.replace("$PDK_ROOT", fit.KIT_ENVIRONMENT["PDK_ROOT"])))

REFERENCE_HZ = 133.33e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE_S = 2e-9
EDGE_S = 60e-12
STEPS_PER_CYCLE = 50

# Schedule, in reference edges from the first. rst_n rises half a cycle before RESET_EDGE, and the
# register writes and sleep change half a cycle before their edges as well.
RESET_EDGE = 3
BAND_WRITE_EDGE = 6
CTRL_WRITE_EDGE = 7
LOCK_BY_EDGE = 186            # lock at 174 in the RTL: write + BIAS_CYCLES + 3, then 32 clean cycles
LOCK_START_EDGE = 188
LOCK_CYCLES = 32
SLEEP_EDGE = 222
LOCK_ONLY_STOP_EDGE = LOCK_START_EDGE + LOCK_CYCLES + 1  # a run for the power in lock alone ends here, before sleep
DIVIDER_STOP_CYCLES = 7       # div_rst rises on the sixth edge after sleep is seen
STANDBY_START_CYCLES = 12
STANDBY_CYCLES = 136          # 1.02 us
BAND = 3
RATIO = 6
CTRL_OVERRIDE = 1 << 3
CTRL_RESTART = 1 << 4

OUTPUTS = ["band2", "band1", "band0", "nsel1", "nsel0", "en_analog", "en_pump", "en_pfd", "hold", "preset", "psel1",
           "psel0", "div_rst", "en_out", "lock"]
DATA = "gates.data"
GATED_CLOCK = "xlogic.clk_gated"

# Kit cells that hold state, and the pin that clocks each
CLOCK_PINS = {"dfrbp": "CLK", "dfrbpq": "CLK", "sdfbbp": "CLK", "sdfrbp": "CLK", "sdfrbpq": "CLK", "dlhq": "GATE",
              "dlhr": "GATE", "dlhrq": "GATE", "dllr": "GATE_N", "dllrq": "GATE_N"}
REFERENCE_DOMAIN_FLOPS = 4    # reset and sleep synchronisers

# Buffer trees in place of the flow's, on the nets that reach every register
TREE_NETS = ("clk_gated", "rst_sync_n")
TREE_ROOT = "sg13g2_buf_4"
TREE_LEAF = "sg13g2_buf_2"
TREE_LEAF_FANOUT = 16
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "Z", "L_HI", "L_LO", "VDD", "VSS"}


class GatesError(RuntimeError):
    pass


def edge_time(index):
    return FIRST_EDGE_S + index * PERIOD


# NETLIST

def kit_ports(path=KIT_CELLS):
    if not Path(path).is_file():
        raise GatesError(f"no kit cells at {path}")
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", Path(path).read_text()):
        ports[match[1].lower()] = match[2].split()
    return ports


def read_netlist(text):
    """Ports of allstow_ctrl and its instances as (name, cell, nets)."""
    match = re.search(r"(?ims)^\.subckt\s+allstow_ctrl\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise GatesError("the netlist defines no allstow_ctrl")
    instances = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("x"):
            raise GatesError(f"the netlist holds an element that is not a kit cell: {line.strip()}")
        instances.append((words[0], words[-1].lower(), words[1:-1]))
    return match[1].split(), instances


def clock_tree(text, ports):
    """Where every register of the logic takes its clock from; raises unless the clock gate is at the root."""
    names, instances = read_netlist(text)
    for required in ("clk_ref", "div_clk", "vdd", "vss"):
        if required not in names:
            raise GatesError(f"allstow_ctrl has no port {required}")
    pins = {}
    for name, cell, nets in instances:
        if cell not in ports:
            raise GatesError(f"{name} is a {cell}, which the kit does not define")
        if len(nets) != len(ports[cell]):
            raise GatesError(f"{name} connects {len(nets)} nets to the {len(ports[cell])} pins of {cell}")
        pins[name] = dict(zip(ports[cell], nets))

    gates = [name for name, cell, _ in instances if cell.startswith("sg13g2_lgcp")]
    if len(gates) != 1:
        raise GatesError(f"the logic holds {len(gates)} clock gates, not one")
    gate = pins[gates[0]]
    if gate["CLK"] != "clk_ref":
        raise GatesError(f"the clock gate takes its clock from {gate['CLK']}, not from clk_ref")

    # the gated clock and the buffers that it passes
    gated = {gate["GCLK"]}
    grown = True
    while grown:
        grown = False
        for name, cell, _ in instances:
            if cell.startswith("sg13g2_buf_") and pins[name]["A"] in gated and pins[name]["X"] not in gated:
                gated.add(pins[name]["X"])
                grown = True

    domains = {}
    for name, cell, _ in instances:
        kind = re.sub(r"^sg13g2_|_\d+$", "", cell)
        if kind in CLOCK_PINS:
            net = pins[name][CLOCK_PINS[kind]]
            domain = "gated" if net in gated else net
            domains[domain] = domains.get(domain, 0) + 1
    unknown = set(domains) - {"clk_ref", "gated", "div_clk"}
    if unknown:
        raise GatesError(f"registers clocked by {', '.join(sorted(unknown))}, which is neither clk_ref, the gated clock nor div_clk")
    if domains.get("clk_ref", 0) != REFERENCE_DOMAIN_FLOPS:
        raise GatesError(f"{domains.get('clk_ref', 0)} registers take clk_ref ahead of the gate, not the {REFERENCE_DOMAIN_FLOPS} of the synchronisers")
    for name, cell, _ in instances:
        kind = re.sub(r"^sg13g2_|_\d+$", "", cell)
        for pin, net in pins[name].items():
            if net not in gated or pin in OUTPUT_PINS:
                continue
            if not (CLOCK_PINS.get(kind) == pin or cell.startswith("sg13g2_buf_") and pin == "A"):
                raise GatesError(f"the gated clock reaches {name} ({cell}) at {pin}, which is not a clock pin")
    return {"cells": len(instances), "gated": domains.get("gated", 0), "reference": domains.get("clk_ref", 0),
            "divided": domains.get("div_clk", 0)}


def buffer_trees(text, ports, nets=TREE_NETS, leaf_fanout=TREE_LEAF_FANOUT):
    """The netlist with each named net split into a root buffer and leaf buffers of at most leaf_fanout sinks.

    Yosys inserts no clock tree, and one sg13g2_lgcp_1 on the 191 clock pins rose over more than
    3 ns and never reached 90 % of vdd in a reference half cycle, which drew crowbar current in
    every register (own trial at typical). The leaves keep the order in which the sinks appear.
    """
    match = re.search(r"(?ims)^(\.subckt\s+allstow_ctrl\b[^\n]*\n)(.*?)(^\.ends[^\n]*)", text)
    if not match:
        raise GatesError("the netlist defines no allstow_ctrl")
    lines = match[2].split("\n")
    for net in nets:
        sinks = []
        for index, line in enumerate(lines):
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            pins = dict(zip(ports.get(words[-1].lower(), []), words[1:-1]))
            if any(net == pins[pin] for pin in pins if pin not in OUTPUT_PINS):
                sinks.append(index)
        if len(sinks) <= leaf_fanout:
            raise GatesError(f"net {net} has {len(sinks)} sinks, too few for a tree, or is not in the netlist")
        added = [f"Xtree_{net}_root {net}_root {net} vdd vss {TREE_ROOT}"]
        for group, start in enumerate(range(0, len(sinks), leaf_fanout)):
            leaf = f"{net}_leaf{group}"
            added.append(f"Xtree_{net}_leaf{group} {leaf} {net}_root vdd vss {TREE_LEAF}")
            for index in sinks[start:start + leaf_fanout]:
                words = lines[index].split()
                names = ports[words[-1].lower()]
                words[1:-1] = [leaf if word == net and pin not in OUTPUT_PINS else word for pin, word in zip(names, words[1:-1])]
                lines[index] = " ".join(words)
        lines = added + lines
    return text[:match.start(2)] + "\n".join(lines) + text[match.end(2):]


# DECK

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def level_source(vdd, changes, initial=0):
    """A logic level that takes each (edge, level) half a cycle before that edge, with real edges."""
    points, level = [(0.0, vdd * initial)], initial
    for edge, new in changes:
        if new == level:
            continue
        at = edge_time(edge) - PERIOD / 2
        points += [(at, vdd * level), (at + EDGE_S, vdd * new)]
        level = new
    return pwl(points)


def clock_source(vdd, stop_edge):
    """The divided clock, in phase with the reference, with no rising edge from stop_edge on."""
    points = [(0.0, 0.0)]
    for index in range(stop_edge):
        rise = edge_time(index)
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
    return pwl(points)


def register_writes():
    """The port's signals as (edge, level) changes: BAND, then CTRL with OVERRIDE, RESTART and RATIO."""
    writes = [(BAND_WRITE_EDGE, 1, BAND), (CTRL_WRITE_EDGE, 0, CTRL_OVERRIDE | CTRL_RESTART | (RATIO - 4))]
    signals = {"reg_we": []}
    signals.update({f"reg_addr{bit}": [] for bit in range(3)})
    signals.update({f"reg_wdata{bit}": [] for bit in range(8)})
    for edge, address, data in writes:
        signals["reg_we"] += [(edge, 1), (edge + 1, 0)]
        for bit in range(3):
            signals[f"reg_addr{bit}"].append((edge, (address >> bit) & 1))
        for bit in range(8):
            signals[f"reg_wdata{bit}"].append((edge, (data >> bit) & 1))
    for name in signals:
        # a write's own we fall and the next write's rise meet on one edge
        merged = {}
        for edge, level in signals[name]:
            merged[edge] = level
        signals[name] = sorted(merged.items())
    return signals


def port_net(port):
    return port.replace(".", "")


def body(vdd, netlist, cells_text, steps_per_cycle=STEPS_PER_CYCLE, lock_only=False):
    """The deck; with lock_only it ends one edge after the stretch of lock that is measured, before sleep."""
    ports, _ = read_netlist(netlist)
    stop_edge = LOCK_ONLY_STOP_EDGE if lock_only else SLEEP_EDGE + STANDBY_START_CYCLES + STANDBY_CYCLES + 1
    stop = edge_time(stop_edge)
    step = PERIOD / steps_per_cycle
    lines = ["* GATE-LEVEL LOGIC", netlist.strip(), ""]
    if "sg13g2_stdcell.spice" not in cells_text and not re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", cells_text):
        lines.append(f'.include "{KIT_CELLS}"')

    lines += ["* SUPPLIES",
              f"vlogic vdd_logic 0 {vdd:g}",
              f"vloads vdd_loads 0 {vdd:g}",
              "vsubstrate sub! 0 0",
              "",
              "* CLOCKS"]
    sources = {
        "clk_ref": f"pulse(0 {vdd:g} {FIRST_EDGE_S:.6e} {EDGE_S:.4e} {EDGE_S:.4e} {PERIOD / 2 - EDGE_S:.6e} {PERIOD:.6e})",
        "div_clk": clock_source(vdd, SLEEP_EDGE + DIVIDER_STOP_CYCLES),
    }
    levels = {"late": "0",
              "rst_n": level_source(vdd, [(RESET_EDGE, 1)]),
              "sleep": level_source(vdd, [(SLEEP_EDGE, 1)])}
    levels.update({name: level_source(vdd, changes) for name, changes in register_writes().items()})
    # Each input enters through a kit rppd from its source, as the reference does in the loop deck.
    for name, text in {**sources, **levels}.items():
        if name == "rst_n":
            lines += ["", "* RESET, SLEEP, LATE AND REGISTER PORT"]
        lines.append(f"v{name} {name}_source 0 {text}")
        lines.append(f"xr{name} {name}_source {name} sub! rppd w=2u l=1u m=1 b=0")

    lines += ["", "* LOGIC"]
    nets = [{"vdd": "vdd_logic", "vss": "0"}.get(port, port_net(port)) for port in ports]
    missing = (set(sources) | set(levels)) - {port_net(port) for port in ports}
    if missing:
        raise GatesError(f"allstow_ctrl has no port for {', '.join(sorted(missing))}")
    lines.append("xlogic " + " ".join(nets) + " allstow_ctrl")

    # Every output drives the input of a kit buffer, as each control does at allstow_pll's inputs.
    lines += ["", "* LOADS"]
    outputs = [port_net(port) for port in ports if port_net(port) not in sources and port_net(port) not in levels
               and port not in ("vdd", "vss")]
    for name in outputs:
        lines.append(f"xload_{name} {name}_loaded {name} vdd_loads 0 sg13g2_buf_1")

    saved = ["i(vlogic)", "v(clk_ref)", "v(rst_n)", "v(sleep)", "v(div_clk)", f"v({GATED_CLOCK})"] + [f"v({name})" for name in OUTPUTS]
    lines += ["",
              ".options klu reltol=2e-3",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"wrdata {DATA} " + " ".join(saved),
              ".endc"]
    return "\n".join(lines) + "\n"


# RECORD

def read_record(path):
    """The columns that wrdata wrote under their names, with one time scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no record")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path} does not begin with a line of vector names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as problem:
        raise MeasureError(f"{path}: a value is not a number ({problem})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row does not hold {len(names)} values")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"time runs backwards in {path}")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def column(record, name):
    if name.lower() not in record:
        raise MeasureError(f"the record holds no {name}")
    return record[name.lower()]


def cycle_average(time, value, start, period, cycles):
    """Mean of value over whole cycles from start, by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles < 1 or int(cycles) != cycles or not period > 0:
        raise MeasureError("the average needs a whole number of one or more cycles of a positive period")
    stop = start + cycles * period
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, value)
    # a breakpoint repeats its time point, which adds no area
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def transitions(time, value, threshold, start=None):
    """Each change of the logic level of value from start on, as (time, new level)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    found = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    if start is not None:
        found = [(t, level) for t, level in found if t >= start]
    return found


def level_at(time, value, threshold, moment):
    return int(np.interp(moment, time, value) > threshold)


def edges_between(edges, after, until):
    """Reference edges in (after, until]."""
    return int(np.count_nonzero((edges > after) & (edges <= until)))


def figures_from_record(record, vdd, lock_only=False):
    """The figures of a whole run; with lock_only, those of a run that ends after the stretch of lock."""
    time = column(record, "time")
    half = vdd / 2
    reference = crossings(time, column(record, "v(clk_ref)"), half)
    if reference.size < (LOCK_START_EDGE + LOCK_CYCLES if lock_only else SLEEP_EDGE):
        raise GatesError(f"the reference shows {reference.size} edges at the logic's input, too few for the run")

    release = crossings(time, column(record, "v(rst_n)"), half)
    if release.size != 1:
        raise GatesError(f"rst_n rises {release.size} times at the logic's input, not once")
    lock_rises = crossings(time, column(record, "v(lock)"), half)
    if lock_rises.size == 0 or lock_rises[0] > edge_time(LOCK_BY_EDGE):
        raise GatesError(f"lock is not flagged within {LOCK_BY_EDGE} reference cycles")
    lock_at = lock_rises[0]
    lock_start = edge_time(LOCK_START_EDGE) - PERIOD / 2
    lock_stop = lock_start + LOCK_CYCLES * PERIOD
    for name in ("en_out", "lock"):
        values = column(record, f"v({name})")
        window = (time >= lock_start) & (time <= lock_stop)
        if np.any(values[window] < half):
            raise GatesError(f"{name} is not high over the whole stretch of lock that is measured")

    current = column(record, "i(vlogic)")
    # the source's current flows into its positive terminal
    lock_power = -vdd * cycle_average(time, current, lock_start, PERIOD, LOCK_CYCLES)
    if lock_only:
        return {"logic_power_mw": lock_power * 1e3, "lock_cycle": edges_between(reference, release[0], lock_at)}

    sleep = column(record, "v(sleep)")
    seen = [edge for edge in reference if np.interp(edge, time, sleep) > half]
    if not seen:
        raise GatesError("no reference edge sees sleep asserted")
    asleep_from = seen[0]
    standby_start = edge_time(SLEEP_EDGE + STANDBY_START_CYCLES) - PERIOD / 2
    standby_stop = standby_start + STANDBY_CYCLES * PERIOD
    if time[-1] < standby_stop:
        raise GatesError("the record ends before the standby stretch does")

    entry = []
    levels = {}
    for name in OUTPUTS:
        values = column(record, f"v({name})")
        for moment, level in transitions(time, values, half, asleep_from):
            if moment <= standby_stop:
                entry.append((edges_between(reference, asleep_from, moment), name, level))
        levels[name] = level_at(time, values, half, standby_stop)
    entry.sort(key=lambda item: (item[0], OUTPUTS.index(item[1])))
    late_moves = [item for item in entry if item[0] >= STANDBY_START_CYCLES]
    if late_moves:
        raise GatesError(f"{late_moves[0][1]} still moves {late_moves[0][0]} cycles after sleep, inside the standby stretch")

    div_rst = transitions(time, column(record, "v(div_rst)"), half, asleep_from)
    divider_stop = edge_time(SLEEP_EDGE + DIVIDER_STOP_CYCLES)
    if not div_rst or div_rst[0][1] != 1 or div_rst[0][0] > divider_stop:
        raise GatesError("div_rst did not rise before the divided clock stops, so the bench's divider would not match")

    gated = crossings(time, column(record, f"v({GATED_CLOCK})"), half)
    standby_power = -vdd * cycle_average(time, current, standby_start, PERIOD, STANDBY_CYCLES)
    return {
        "logic_power_mw": lock_power * 1e3,
        "logic_standby_uw": standby_power * 1e6,
        "lock_cycle": edges_between(reference, release[0], lock_at),
        "standby_levels": levels,
        "standby_entry": entry,
        "standby_stretch_s": STANDBY_CYCLES * PERIOD,
        "standby_gated_edges": int(np.count_nonzero((gated > standby_start) & (gated <= standby_stop))),
    }


# RUN

def logic_figures(runner, vdd, steps_per_cycle=STEPS_PER_CYCLE, netlist=NETLIST, lock_only=False):
    """Power of the synthesised logic on transistors in lock and in standby, from one gate-level deck in the runner's folder.
    With lock_only, the power in lock alone, from a deck that ends before sleep (about 60 % of the whole run)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise GatesError(f"no gate netlist at {netlist}; run make gates")
    # The deck needs the kit's cells alone, so it gets a runner of its own that includes nothing else.
    cells = Path(runner.folder) / "gates_cells.spice"
    cells.write_text(f'.include "{KIT_CELLS}"\n')
    own = fit.Runner(Path(runner.folder), runner.corner, cells)
    text = body(vdd, netlist.read_text(), cells.read_text(), steps_per_cycle, lock_only)
    name = "gates_lock" if lock_only else "gates"
    try:
        own.run(name, text, data=DATA)
    except FitError as problem:
        raise GatesError(f"the gate-level run failed: {problem}") from None
    try:
        figures = figures_from_record(read_record(runner.folder / DATA), vdd, lock_only)
    except MeasureError as problem:
        raise GatesError(f"the gate-level record cannot be read: {problem}") from None
    figures["cpu_s"] = own.deck_cpu.get(name, 0.0)
    runner.deck_cpu[name] = figures["cpu_s"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.gates")
    parser.add_argument("--check", metavar="NETLIST", help="check the clock tree of a gate netlist and stop")
    parser.add_argument("--trees", nargs=2, metavar=("MAPPED", "NETLIST"), help="add the buffer trees to Yosys's netlist and stop")
    parser.add_argument("--corner", help="corner of the limits (default: signoff's)")
    parser.add_argument("--folder", default="build/gates/run")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="largest time step, as steps a reference cycle")
    parser.add_argument("--lock-only", action="store_true", help="the power in lock alone, from a run that ends before sleep")
    arguments = parser.parse_args(argv)
    try:
        if arguments.trees:
            mapped, written = arguments.trees
            text = buffer_trees(Path(mapped).read_text(), kit_ports())
            Path(written).write_text(f"* generated by make gates: {mapped} with buffer trees on {', '.join(TREE_NETS)}\n" + text)
            return 0
        if arguments.check:
            summary = clock_tree(Path(arguments.check).read_text(), kit_ports())
            print(f"{arguments.check}: {summary['cells']} cells; clock gate at clk_ref's root; registers behind it "
                  f"{summary['gated']}, on clk_ref {summary['reference']} (reset and sleep synchronisers), on div_clk {summary['divided']}")
            return 0
        corner = fit.corner_from_limits(arguments.corner) if arguments.corner else fit.corner_from_environment()
        if corner is None:
            print("gates: no corner given and no SIGNOFF_ corner set", file=sys.stderr)
            return 2
        folder = Path(arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        runner = fit.Runner(folder, corner, folder / "gates_cells.spice")
        figures = logic_figures(runner, corner.vdd, arguments.steps, lock_only=arguments.lock_only)
    except (GatesError, FitError, MeasureError, OSError) as problem:
        print(f"gates: {problem}", file=sys.stderr)
        return 1
    if arguments.lock_only:
        for name in ("logic_power_mw", "lock_cycle", "cpu_s"):
            print(f"{name} = {figures[name]:.6g}")
        return 0
    for cycle, name, level in figures["standby_entry"]:
        print(f"# standby entry: cycle {cycle}, {name} -> {level}")
    for name in OUTPUTS:
        print(f"standby_{name} = {figures['standby_levels'][name]}")
    for name in ("logic_power_mw", "logic_standby_uw", "lock_cycle", "standby_stretch_s", "standby_gated_edges", "cpu_s"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
