import re

import numpy as np
import pytest

from allstow import fit
from allstow.fit import decay_time, phase_shift, pump_currents, read_pumps, read_tuning, settling_time
from allstow.measure import MeasureError

F0 = 800e6


def ring(lag_cycles, charge, pulse_at=50e-9, width=1e-9, stop=150e-9, step=10e-12):
    """A ring whose phase falls behind by lag_cycles across a current pulse of the given charge."""
    t = np.arange(0, stop, step)
    ramp = np.clip((t - pulse_at) / 10e-9, 0, 1)
    diff = np.sin(2 * np.pi * (F0 * t - lag_cycles * ramp))
    current = np.where((t >= pulse_at) & (t < pulse_at + width), charge / width, 0.0) + 1e-9
    return t, diff, current


# PHASE SHIFT FOR A CHARGE

def test_phase_shift_known_answer():
    t, diff, current = ring(0.1, 200e-15)
    lag, charge = phase_shift(t, diff, current, 50e-9, 60e-9)
    assert lag == pytest.approx(0.1, rel=0.02)
    assert charge == pytest.approx(200e-15, rel=0.02)


def test_phase_lead_is_negative():
    t, diff, current = ring(-0.05, 100e-15)
    lag, _ = phase_shift(t, diff, current, 50e-9, 60e-9)
    assert lag == pytest.approx(-0.05, rel=0.02)


def test_phase_shift_without_edges_fails():
    t = np.arange(0, 120e-9, 10e-12)
    with pytest.raises(MeasureError):
        phase_shift(t, np.zeros_like(t) - 1, np.zeros_like(t), 30e-9, 60e-9)


# RELAXATION AND SETTLING

def test_decay_time_known_answer():
    t = np.arange(0, 100e-9, 20e-12)
    v = 0.5 + np.where(t > 31e-9, 0.012 * np.exp(-(t - 31e-9) / 7.5e-9), 0.0)
    assert decay_time(t, v, 31e-9, 90e-9) == pytest.approx(7.5e-9, rel=0.02)
    # a downward step relaxes with the same constant
    assert decay_time(t, 1 - v, 31e-9, 90e-9) == pytest.approx(7.5e-9, rel=0.02)


def test_settling_time_known_answer():
    t = np.arange(0, 400e-9, 50e-12)
    v = np.where(t < 5e-9, 1.2, 0.5 + 0.7 * np.exp(-(t - 5e-9) / 20e-9))
    assert settling_time(t, v, 5e-9) == pytest.approx(20e-9 * np.log(100), rel=0.03)
    # rising the other way
    assert settling_time(t, 1.7 - v, 5e-9) == pytest.approx(20e-9 * np.log(100), rel=0.03)


def test_settling_time_unsettled_fails():
    t = np.arange(0, 100e-9, 50e-12)
    with pytest.raises(MeasureError):
        settling_time(t, 1.2 - t * 5e6, 5e-9)


# TABLES FROM THE LOGS

def test_read_tuning():
    text = "\n".join(f"tune {b} {k} {1e9 - b * 1e8 - k * 1e7:.6e}" for b in range(2) for k in range(3))
    table = read_tuning(text, 2, 3)
    assert table[1, 2] == pytest.approx(0.88e9)


@pytest.mark.parametrize("text", ["tune 0 0 1e9\n", "tune 0 0 x\n", "tune 0 0 1e9\ntune 0 1 -1\n"])
def test_read_tuning_garbled_or_missing_fails(text):
    with pytest.raises(MeasureError):
        read_tuning(text, 1, 2)


def pump_log(up_sign=-1):
    lines = []
    for cell, unit in (("integ", 1.3e-6), ("prop", 40e-6)):
        lines.append(f"pump {cell} up {up_sign * 6 * unit * 1.02:.6e}")
        lines.append(f"pump {cell} dn {6 * unit * 0.98:.6e}")
    return "\n".join(lines)


def test_pump_currents_known_answer():
    currents = pump_currents(read_pumps(pump_log()))
    assert currents["integ"] == pytest.approx(7.8e-6, rel=1e-4)
    assert currents["prop"] == pytest.approx(240e-6, rel=1e-4)
    assert currents["integ_excess"] == pytest.approx(0.04, rel=1e-3)


def test_pump_dn_stronger_gives_negative_excess():
    text = "pump integ up -7.6e-6\npump integ dn 8.0e-6\npump prop up -240e-6\npump prop dn 240e-6"
    assert pump_currents(read_pumps(text))["integ_excess"] == pytest.approx(-0.4 / 7.8, rel=1e-3)


def test_pump_wrong_sign_fails():
    with pytest.raises(MeasureError):
        pump_currents(read_pumps(pump_log(up_sign=1)))


def test_pump_missing_way_fails():
    with pytest.raises(MeasureError):
        read_pumps("\n".join(line for line in pump_log().splitlines() if "prop dn" not in line))


@pytest.mark.parametrize("line", ["pump integ up x", "pump integ up 6 -7.8e-6"])
def test_pump_garbled_line_fails(line):
    with pytest.raises(MeasureError):
        read_pumps(pump_log() + "\n" + line)


def test_unmeasured_point_outside_the_window_is_extended():
    text = "tune 0 0 0\ntune 0 1 0.9e9\ntune 0 2 0.8e9\n"
    assert read_tuning(text, 1, 3, required=[1, 2])[0, 0] == pytest.approx(1.0e9)
    text = "tune 0 0 1.0e9\ntune 0 1 0.9e9\ntune 0 2 0\n"
    assert read_tuning(text, 1, 3, required=[0, 1])[0, 2] == pytest.approx(0.8e9)


def test_unmeasured_point_inside_the_window_fails():
    with pytest.raises(MeasureError):
        read_tuning("tune 0 0 1.0e9\ntune 0 1 0\ntune 0 2 0.8e9\n", 1, 3, required=[1])


# TUNING DECK

@pytest.fixture
def cell_ports(monkeypatch):
    ports = {"vco": ["vdd", "vss", "vctrl", "vbp", "vbn", "band[2]", "band[1]", "band[0]", "en", "outp", "outn"],
             "outbuf": ["vdd", "vss", "inp", "inn", "en", "en_bias", "clk_out"],
             "divider": ["vdd", "vss", "en", "nsel[1]", "nsel[0]", "rst", "inp", "inn", "div"]}
    ports["cp_integ"] = ports["cp_prop"] = ["vdd", "vss", "up", "upb", "dn", "dnb", "vbn", "en", "out"]
    monkeypatch.setattr(fit, "PORTS", ports)


def test_tuning_step_is_capped(cell_ports):
    deck = fit.tuning_body(None, [0.36, 0.48], bands=[0, 1])
    runs = re.findall(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck)
    assert len(runs) == 8
    assert all(run[2] == "$&tmax" for run in runs)
    caps = re.findall(r"(?m)^if tmax > (\S+)\nlet tmax = (\S+)\nend$", deck)
    assert len(caps) == 4
    assert all(float(a) == float(b) == pytest.approx(100e-12) for a, b in caps)


def test_tuning_runs_follow_the_band_above(cell_ports):
    deck = fit.tuning_body(None, [0.36, 0.42], bands=[3, 4])
    expected = re.findall(r"(?m)^let fexpected = (.+)$", deck)
    assert expected == [f"{fit.TUNING_FIRST_HZ:g}", f"$f3_0 * {fit.TUNING_RATIO}", f"$f3_0 * {fit.TUNING_RATIO}",
                        "$f4_0 * $f3_1 / $f3_0"]
    assert deck.count("if fmeas = 0") == 4


def test_tuning_table_of_some_bands():
    text = "tune 4 0 7.0e8\ntune 4 1 6.0e8\ntune 2 0 1.1e9\ntune 2 1 9.0e8\n"
    table = read_tuning(text, [4, 2], 2)
    assert table[0, 1] == pytest.approx(6.0e8)
    assert table[1, 0] == pytest.approx(1.1e9)
    with pytest.raises(MeasureError):
        read_tuning(text + "tune 3 0 8.0e8\n", [4, 2], 2)
