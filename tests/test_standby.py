import numpy as np
import pytest

from allstow.loop import REFERENCE_HZ, edge_time
from allstow.measure import MeasureError
from allstow.standby import (COLUMN, CONTROL_DELAY_S, SAVED, StandbyError, c1_move, control_levels, control_pwl,
                             controls_fragment, ring_edges, standby_power)

VDD = 1.2
PERIOD = 1 / REFERENCE_HZ
STANDBY_LEVELS = {"band2": 0, "band1": 1, "band0": 1, "nsel1": 1, "nsel0": 0, "en_analog": 0, "en_pump": 0,
                  "en_pfd": 0, "hold": 1, "preset": 0, "psel1": 0, "psel0": 0, "div_rst": 1, "en_out": 0, "lock": 0}
ENTRY = [(0, "en_out", 0), (0, "lock", 0), (1, "en_pump", 0), (2, "hold", 1), (3, "en_pfd", 0), (6, "div_rst", 1),
         (8, "en_analog", 0)]


# CONTROLS

def test_entry_gives_each_control_its_lock_level_and_moves():
    controls = control_levels(ENTRY, STANDBY_LEVELS)
    assert controls["en_out"] == (1, [(0.0, 0)])
    assert controls["hold"] == (0, [(2.0, 1)])
    assert controls["psel0"] == (0, [])
    assert "lock" not in controls and "band0" not in controls


def test_entry_that_disagrees_with_the_standby_levels_fails():
    with pytest.raises(StandbyError):
        control_levels(ENTRY, {**STANDBY_LEVELS, "hold": 0})
    with pytest.raises(StandbyError):
        control_levels(ENTRY + [(4, "band1", 0)], STANDBY_LEVELS)
    with pytest.raises(StandbyError):
        control_levels([], STANDBY_LEVELS)
    levels = dict(STANDBY_LEVELS)
    del levels["en_pfd"]
    with pytest.raises(StandbyError):
        control_levels(ENTRY, levels)
    # hold low in standby would start it high in lock
    with pytest.raises(StandbyError):
        control_levels([(2, "hold", 0)] + ENTRY[:3], {**STANDBY_LEVELS, "hold": 0})


def test_control_pwl_has_real_edges_in_order():
    text = control_pwl(VDD, 1, [(2e-9, 0), (1e-9, 1), (3e-9, 1)])
    values = [float(number) for number in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels == [VDD, VDD, 0, 0, VDD]
    assert times[-1] - times[-2] == pytest.approx(50e-12)


def test_controls_move_at_the_logic_cycles_after_sleep():
    controls = control_levels(ENTRY, STANDBY_LEVELS)
    fragment, last = controls_fragment(VDD, 3, 6, 13, 36, controls)
    assert last == pytest.approx(edge_time(36 + 8) + CONTROL_DELAY_S)
    assert "ven_analog en_analog 0 pwl(" in fragment and "vband1 band1 0 1.2" in fragment
    assert "vnsel1 nsel1 0 1.2" in fragment and "vnsel0 nsel0 0 0" in fragment


# MEASUREMENTS

def standby_record(current, c1=lambda time: 0.5 + 0 * time, ring=lambda time: 0 * time, cycles=40):
    time = np.arange(0, (cycles + 0.5) * PERIOD, 5e-12)
    data = np.zeros((time.size, 2 * len(SAVED) + 1))
    data[:, 0] = time
    data[:, COLUMN["v(xpll.ref_i)"]] = np.where((time * REFERENCE_HZ + 0.25) % 1.0 < 0.5, VDD, 0.0)
    data[:, COLUMN["i(vsupply)"]] = current(time)
    data[:, COLUMN["v(xpll.xfilter.c1)"]] = c1(time)
    data[:, COLUMN["v(xpll.outp)"]] = 0.9 + ring(time)
    data[:, COLUMN["v(xpll.outn)"]] = 0.9 - ring(time)
    return data


def test_standby_power_over_the_last_whole_periods():
    # 25 uA, with a 10 uA ripple at the reference, and 5 mA before the stretch
    def current(time):
        return np.where(time < 10 * PERIOD, -5e-3, -(25e-6 + 10e-6 * np.sin(2 * np.pi * REFERENCE_HZ * time)))
    power, start, stop = standby_power(standby_record(current), VDD, 20 * PERIOD)
    assert power == pytest.approx(VDD * 25e-6, rel=1e-3)
    assert stop - start == pytest.approx(20 * PERIOD, abs=10e-12)
    assert start > 10 * PERIOD


def test_standby_power_fails_without_current_or_periods():
    data = standby_record(lambda time: -25e-6 + 0 * time)
    with pytest.raises(MeasureError):
        standby_power(data[:, :COLUMN["i(vsupply)"]], VDD, 20 * PERIOD)
    with pytest.raises(MeasureError):
        standby_power(data, VDD, 60 * PERIOD)
    with pytest.raises(MeasureError):
        standby_power(data, VDD, 0.1 * PERIOD)


def test_ring_edges_and_c1_move():
    data = standby_record(lambda time: 0 * time, c1=lambda time: 0.5 - 1e3 * time,
                          ring=lambda time: 0.2 * np.sin(2 * np.pi * 800e6 * time) * (time < 10 * PERIOD))
    assert ring_edges(data, 20 * PERIOD, 30 * PERIOD) == 0
    assert ring_edges(data, 0.0, 10 * PERIOD) == pytest.approx(60, abs=1)
    assert c1_move(data, 20 * PERIOD, 30 * PERIOD) * 1e3 == pytest.approx(-1e3 * 10 * PERIOD * 1e3, rel=1e-6)
    with pytest.raises(MeasureError):
        c1_move(data, 20 * PERIOD, 60 * PERIOD)


def test_the_logic_inputs_load_the_clocks_on_their_own_supply():
    from allstow.standby import input_loads
    netlist = """.SUBCKT allstow_ctrl clk_ref div_clk late q vdd vss
X1 a clk_ref d r vdd vss sg13g2_dfrbpq_1
X2 g clk_ref e vdd vss sg13g2_lgcp_1
X3 q div_clk late r vdd vss sg13g2_dfrbpq_1
X4 y a vdd vss sg13g2_inv_1
.ENDS
"""
    ports = {"sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], "sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
             "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    lines = input_loads(VDD, netlist, ports).splitlines()
    assert "xload0 load0_q ref_clk 0 0 vdd_loads 0 sg13g2_dfrbpq_1" in lines
    assert "xload1 load1_gclk ref_clk 0 vdd_loads 0 sg13g2_lgcp_1" in lines
    assert "xload2 load2_q div_clk late 0 vdd_loads 0 sg13g2_dfrbpq_1" in lines
    assert not any("inv_1" in line for line in lines)
    with pytest.raises(StandbyError):
        input_loads(VDD, netlist, {})


def test_logic_figures_from_a_file(tmp_path):
    from allstow.standby import read_logic
    logic = read_logic("tests/cases/standby_entry_sequencer.json")
    controls = control_levels(logic["standby_entry"], logic["standby_levels"])
    assert controls["hold"] == (0, [(5.0, 1)]) and controls["en_analog"] == (1, [(6.0, 0)])
    broken = tmp_path / "broken.json"
    broken.write_text('{"standby_entry": []}')
    with pytest.raises(StandbyError):
        read_logic(broken)
    broken.write_text("{")
    with pytest.raises(StandbyError):
        read_logic(broken)
    with pytest.raises(StandbyError):
        read_logic(tmp_path / "absent.json")
