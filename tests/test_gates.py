from pathlib import Path

import numpy as np
import pytest

from allstow import gates
from allstow.gates import GatesError, OUTPUTS, PERIOD, SLEEP_EDGE, edge_time
from allstow.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PORTS = {"sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], "sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
         "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


# SUPPLY AVERAGE

def test_cycle_average_whole_cycles():
    time = np.linspace(0, 10 * PERIOD, 4001)
    value = 3e-4 + 4e-4 * np.sin(np.pi * time / PERIOD) ** 2
    # a start off the sample grid, and a tail outside the window that must not count
    value = np.where(time > 9.5 * PERIOD, 1.0, value)
    assert gates.cycle_average(time, value, 0.3 * PERIOD, PERIOD, 8) == pytest.approx(5e-4, rel=1e-4)


def test_cycle_average_sign_and_scale():
    time = np.linspace(0, 4 * PERIOD, 401)
    value = np.where((time % PERIOD) < PERIOD / 4, -2e-3, 0.0)
    assert gates.cycle_average(time, value, 0.0, PERIOD, 4) == pytest.approx(-0.5e-3, rel=0.03)


def test_cycle_average_refuses_short_record_and_part_cycles():
    time = np.linspace(0, 4 * PERIOD, 101)
    with pytest.raises(MeasureError):
        gates.cycle_average(time, np.ones_like(time), PERIOD, PERIOD, 4)
    with pytest.raises(MeasureError):
        gates.cycle_average(time, np.ones_like(time), 0.0, PERIOD, 1.5)


# DATA FILE

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        gates.read_record(tmp_path / "gates.data")


def test_garbled_data_file_fails():
    with pytest.raises(MeasureError):
        gates.read_record(CASES / "gates_garbled.data")


def test_short_row_and_missing_names_fail(tmp_path):
    path = tmp_path / "gates.data"
    path.write_text(" time i(vlogic)\n 0 1\n 1e-9\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        gates.read_record(path)
    path.write_text(" 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        gates.read_record(path)


def test_record_columns_by_name(tmp_path):
    path = tmp_path / "gates.data"
    path.write_text(" time             i(vlogic)        v(lock)\n 0 -1e-4 0\n 1e-9 -2e-4 1.2\n 2e-9 -3e-4 1.2\n")
    record = gates.read_record(path)
    assert list(record["v(lock)"]) == [0, 1.2, 1.2]
    with pytest.raises(MeasureError):
        gates.column(record, "v(en_out)")


# TRANSITIONS

def test_transitions_known_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 2e-9) & (time < 7e-9), VDD, 0.0)
    found = gates.transitions(time, value, VDD / 2)
    assert [level for _, level in found] == [1, 0]
    assert found[0][0] == pytest.approx(2e-9, abs=2e-11)
    assert found[1][0] == pytest.approx(7e-9, abs=2e-11)
    assert gates.transitions(time, value, VDD / 2, start=5e-9) == [found[1]]


# WHOLE RECORD

ENTRY = [(2, "en_out", 0), (4, "en_pump", 0), (5, "hold", 1), (5, "lock", 0), (6, "en_analog", 0), (6, "div_rst", 1)]
LOCK_EDGE = 180


def known_record(lock=True):
    stop = edge_time(SLEEP_EDGE + gates.STANDBY_START_CYCLES + gates.STANDBY_CYCLES + 1)
    time = np.arange(0, stop + PERIOD, PERIOD / 40)
    phase = (time - gates.FIRST_EDGE_S) / PERIOD
    clock = np.where((time >= gates.FIRST_EDGE_S) & (phase % 1 < 0.5), VDD, 0.0)

    def step(edge, level, initial, delay=0.2e-9):
        return np.where(time >= edge_time(edge) + delay, level * VDD, initial * VDD)

    record = {"time": time, "v(clk_ref)": clock, "v(div_clk)": clock,
              "v(rst_n)": step(gates.RESET_EDGE, 1, 0, -PERIOD / 2), "v(sleep)": step(SLEEP_EDGE, 1, 0, -PERIOD / 2)}
    for name in OUTPUTS:
        record[f"v({name})"] = np.full_like(time, VDD if name in ("band1", "band0", "nsel1") else 0.0)
    record["v(en_analog)"] = step(8, 1, 0)
    if lock:
        record["v(lock)"] = step(LOCK_EDGE, 1, 0)
        record["v(en_out)"] = step(LOCK_EDGE + 1, 1, 0)
    record["v(en_pump)"] = step(140, 1, 0)
    record["v(div_rst)"] = np.full_like(time, VDD) - step(141, 1, 0)
    for cycle, name, level in ENTRY:
        after = edge_time(SLEEP_EDGE + cycle) + 0.2e-9
        record[f"v({name})"] = np.where(time >= after, level * VDD, record[f"v({name})"])
    gate_closed = time > edge_time(SLEEP_EDGE + 6) + 0.4e-9
    record[f"v({gates.GATED_CLOCK})"] = np.where(gate_closed, 0.0, clock)
    # 0.5 mA in lock and 4 uA in standby, drawn from the source
    shape = np.sin(np.pi * phase) ** 2
    record["i(vlogic)"] = np.where(time < edge_time(SLEEP_EDGE + 8), -(3e-4 + 4e-4 * shape), -(2e-6 + 4e-6 * shape))
    return record


def test_figures_from_known_record():
    figures = gates.figures_from_record(known_record(), VDD)
    assert figures["logic_power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["logic_standby_uw"] == pytest.approx(4.8, rel=1e-3)
    assert figures["lock_cycle"] == LOCK_EDGE - gates.RESET_EDGE + 1
    assert figures["standby_entry"] == ENTRY
    assert figures["standby_levels"]["hold"] == 1 and figures["standby_levels"]["en_analog"] == 0
    assert figures["standby_levels"]["band1"] == 1 and figures["standby_levels"]["lock"] == 0
    assert figures["standby_gated_edges"] == 0
    assert figures["standby_stretch_s"] == pytest.approx(gates.STANDBY_CYCLES * PERIOD)


def test_no_lock_fails():
    with pytest.raises(GatesError):
        gates.figures_from_record(known_record(lock=False), VDD)


def lock_only_record(lock=True):
    """The known record cut where a lock-only run ends."""
    record = known_record(lock)
    keep = record["time"] <= edge_time(gates.LOCK_ONLY_STOP_EDGE)
    return {name: values[keep] for name, values in record.items()}


def test_lock_only_figures_from_known_record():
    figures = gates.figures_from_record(lock_only_record(), VDD, lock_only=True)
    assert figures["logic_power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["lock_cycle"] == LOCK_EDGE - gates.RESET_EDGE + 1
    assert "logic_standby_uw" not in figures


def test_lock_only_record_fails_for_the_whole_figures():
    with pytest.raises(GatesError):
        gates.figures_from_record(lock_only_record(), VDD)


def test_lock_only_no_lock_fails():
    with pytest.raises(GatesError):
        gates.figures_from_record(lock_only_record(lock=False), VDD, lock_only=True)


def test_lock_only_deck_ends_before_sleep():
    netlist = (CASES / "gates_ports.spice").read_text()
    stops = {}
    for lock_only in (False, True):
        text = gates.body(VDD, netlist, ".include sg13g2_stdcell.spice", lock_only=lock_only)
        tran = [line for line in text.splitlines() if line.startswith("tran ")]
        assert len(tran) == 1
        stops[lock_only] = float(tran[0].split()[2])
    assert stops[True] == pytest.approx(edge_time(gates.LOCK_ONLY_STOP_EDGE))
    assert edge_time(gates.LOCK_START_EDGE - 0.5 + gates.LOCK_CYCLES) < stops[True] < edge_time(SLEEP_EDGE - 0.5)
    assert stops[False] > edge_time(SLEEP_EDGE + gates.STANDBY_START_CYCLES + gates.STANDBY_CYCLES)


def test_missing_output_fails():
    record = known_record()
    del record["v(psel0)"]
    with pytest.raises(MeasureError):
        gates.figures_from_record(record, VDD)


# CLOCK TREE

def test_clock_tree_good():
    summary = gates.clock_tree((CASES / "gates_good.spice").read_text(), PORTS)
    assert summary == {"cells": 9, "gated": 1, "reference": 4, "divided": 1}


@pytest.mark.parametrize("case", ["gates_ungated_register.spice", "gates_gated_clock_as_data.spice"])
def test_clock_tree_faults(case):
    with pytest.raises(GatesError):
        gates.clock_tree((CASES / case).read_text(), PORTS)


def test_clock_tree_unknown_cell():
    text = (CASES / "gates_good.spice").read_text().replace("sg13g2_inv_1", "nokit_inv_1")
    with pytest.raises(GatesError):
        gates.clock_tree(text, PORTS)


# BUFFER TREES

def wide_netlist(registers):
    lines = [".SUBCKT allstow_ctrl clk_ref rst_n div_clk sleep vdd vss",
             "X0 rst_first clk_ref vdd rst_n vdd vss sg13g2_dfrbpq_1",
             "X1 rst_sync_n clk_ref rst_first rst_n vdd vss sg13g2_dfrbpq_1",
             "X2 sleep_first clk_ref sleep rst_sync_n vdd vss sg13g2_dfrbpq_1",
             "X3 sleep_synced clk_ref sleep_first rst_sync_n vdd vss sg13g2_dfrbpq_1",
             "X4 clk_gated clk_ref enable vdd vss sg13g2_lgcp_1",
             "X5 enable sleep_synced vdd vss sg13g2_inv_1"]
    for index in range(registers):
        lines.append(f"X{10 + index} q{index} clk_gated q{index - 1 if index else 'first'} rst_sync_n vdd vss sg13g2_dfrbpq_1")
    return "\n".join(lines + [".ENDS allstow_ctrl", ""])


def test_buffer_trees_split_sinks():
    text = gates.buffer_trees(wide_netlist(40), {**PORTS, "sg13g2_buf_2": ["X", "A", "VDD", "VSS"], "sg13g2_buf_4": ["X", "A", "VDD", "VSS"]})
    words = [line.split() for line in text.splitlines() if line.startswith("X")]
    clocks = [w[2] for w in words if w[-1] == "sg13g2_dfrbpq_1" and w[1].startswith("q")]
    assert sorted(set(clocks)) == ["clk_gated_leaf0", "clk_gated_leaf1", "clk_gated_leaf2"]
    assert max(clocks.count(leaf) for leaf in set(clocks)) == 16
    # the driver's own output keeps its name; reset sinks move to the reset tree
    assert any(w[1] == "clk_gated" and w[-1] == "sg13g2_lgcp_1" for w in words)
    assert any(w[1] == "rst_sync_n" and w[-1] == "sg13g2_dfrbpq_1" for w in words)
    assert all(w[4] != "rst_sync_n" for w in words if w[-1] == "sg13g2_dfrbpq_1")
    summary = gates.clock_tree(text, {**PORTS, "sg13g2_buf_2": ["X", "A", "VDD", "VSS"], "sg13g2_buf_4": ["X", "A", "VDD", "VSS"]})
    assert summary["gated"] == 40 and summary["reference"] == 4


def test_buffer_trees_need_the_net():
    with pytest.raises(GatesError):
        gates.buffer_trees(wide_netlist(4), {**PORTS, "sg13g2_buf_2": ["X", "A", "VDD", "VSS"]})


# RUN

def write_record(record, path):
    names = ["time"] + [name for name in record if name != "time"]
    rows = np.column_stack([record[name] for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(names), comments=" ")


def test_logic_figures_reads_its_run(tmp_path, monkeypatch):
    def run(self, name, body, temp=None, data=None, strict=True):
        assert "xlogic " in body and "tran " in body
        write_record(known_record(), self.folder / data)
        self.deck_cpu[name] = 12.5
        return ""

    monkeypatch.setattr(gates.fit.Runner, "run", run)
    runner = gates.fit.Runner(tmp_path, gates.fit.Corner("typical", "tt", VDD, 27, "typ", "typ", "typ"), tmp_path / "cells.spice")
    figures = gates.logic_figures(runner, VDD, netlist=CASES / "gates_ports.spice")
    assert figures["logic_power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["cpu_s"] == 12.5


def test_logic_figures_lock_only_reads_its_run(tmp_path, monkeypatch):
    def run(self, name, body, temp=None, data=None, strict=True):
        assert name == "gates_lock"
        write_record(lock_only_record(), self.folder / data)
        self.deck_cpu[name] = 7.5
        return ""

    monkeypatch.setattr(gates.fit.Runner, "run", run)
    runner = gates.fit.Runner(tmp_path, gates.fit.Corner("typical", "tt", VDD, 27, "typ", "typ", "typ"), tmp_path / "cells.spice")
    figures = gates.logic_figures(runner, VDD, netlist=CASES / "gates_ports.spice", lock_only=True)
    assert figures["logic_power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["cpu_s"] == 7.5 and runner.deck_cpu["gates_lock"] == 7.5


def test_logic_figures_failed_run(tmp_path, monkeypatch):
    def run(self, name, body, temp=None, data=None, strict=True):
        raise gates.FitError("gates: ngspice failed")

    monkeypatch.setattr(gates.fit.Runner, "run", run)
    runner = gates.fit.Runner(tmp_path, gates.fit.Corner("typical", "tt", VDD, 27, "typ", "typ", "typ"), tmp_path / "cells.spice")
    with pytest.raises(GatesError):
        gates.logic_figures(runner, VDD, netlist=CASES / "gates_ports.spice")
    with pytest.raises(GatesError):
        gates.logic_figures(runner, VDD, netlist=tmp_path / "missing.spice")
