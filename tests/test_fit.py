import re

import numpy as np
import pytest

from allstow import fit
from allstow.fit import decay_time, kq_pulses, pulse_gains, pump_currents, read_pumps, read_tuning, settling_time
from allstow.measure import MeasureError

F0 = 800e6


def wrdata(t, diff, vbp, current):
    return np.column_stack([t, diff, t, vbp, t, current])


def train_pair(lags, charges, pulses=None, step=10e-12, drift=0.0):
    """A twin and a train of a ring whose phase falls behind by lags[k] cycles, ramped over 10 ns,
    at pulse k of the given charge; both drift alike by drift cycles a microsecond."""
    pulses = pulses or kq_pulses()
    stop = pulses[-1][0] + 40e-9
    t = np.arange(0, stop, step)
    base = F0 * t - drift * t / 1e-6
    lag = np.zeros_like(t)
    current = np.full_like(t, 1e-9)
    for (start, width, _), k, q in zip(pulses, lags, charges):
        lag += k * np.clip((t - start) / 10e-9, 0, 1)
        current += np.where((t >= start) & (t < start + width), q / width, 0.0)
    twin = wrdata(t, np.sin(2 * np.pi * base), np.full_like(t, 0.5), np.full_like(t, 1e-9))
    train = wrdata(t, np.sin(2 * np.pi * (base - lag)), np.full_like(t, 0.5), current)
    return twin, train, pulses


# PHASE FOR A CHARGE

def test_pulse_gains_known_answer():
    # unequal lags and charges in both orders, so that no pulse's figures are taken from another's
    lags, charges = [0.04, -0.09, 0.2, -0.31], [30e-15, -50e-15, 150e-15, -170e-15]
    for order in (1, -1):
        twin, train, pulses = train_pair(lags[::order], charges[::order])
        ring_hz, results = pulse_gains(twin, train, pulses)
        assert ring_hz == pytest.approx(F0, rel=1e-3)
        for (start, width, way, lag, charge), k, q in zip(results, lags[::order], charges[::order]):
            assert lag == pytest.approx(k, rel=0.02)
            assert charge == pytest.approx(q, rel=0.02)


def test_pulse_gains_take_off_the_twins_drift():
    twin, train, pulses = train_pair([0.05, -0.05, 0.2, -0.2], [50e-15, -50e-15, 200e-15, -200e-15], drift=0.5)
    _, results = pulse_gains(twin, train, pulses)
    assert [result[3] for result in results] == pytest.approx([0.05, -0.05, 0.2, -0.2], rel=0.02)


def test_pulse_train_order_is_in_then_out_by_width():
    pulses = kq_pulses((0.3e-9, 1.5e-9), first=80e-9, spacing=40e-9)
    assert [(round(start * 1e9), round(width * 1e10), way) for start, width, way in pulses] == [
        (80, 3, "in"), (120, 3, "out"), (160, 15, "in"), (200, 15, "out")]


def test_pulse_gains_runs_that_differ_before_the_pulses_fail():
    twin, train, pulses = train_pair([0.05] * 4, [50e-15] * 4)
    train[:, 1] = np.sin(2 * np.pi * (F0 * train[:, 0] + 0.01))
    with pytest.raises(MeasureError):
        pulse_gains(twin, train, pulses)


def test_pulse_gains_without_edges_or_cut_short_fail():
    twin, train, pulses = train_pair([0.05] * 4, [50e-15] * 4)
    dead = train.copy()
    dead[:, 1] = -1.0
    with pytest.raises(MeasureError):
        pulse_gains(twin, dead, pulses)
    with pytest.raises(MeasureError):
        pulse_gains(twin[: twin.shape[0] // 2], train[: train.shape[0] // 2], pulses)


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
    for cell, current in (("integ", 7.8e-6), ("prop", 60e-6)):
        lines.append(f"pump {cell} up {up_sign * current * 1.02:.6e}")
        lines.append(f"pump {cell} dn {current * 0.98:.6e}")
    return "\n".join(lines)


def test_pump_currents_known_answer():
    currents = pump_currents(read_pumps(pump_log()))
    assert currents["integ"] == pytest.approx(7.8e-6, rel=1e-4)
    assert currents["prop"] == pytest.approx(60e-6, rel=1e-4)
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
    assert fit.LATCH_STEP_S == pytest.approx(50e-12)
    assert all(float(a) == float(b) == pytest.approx(fit.LATCH_STEP_S) for a, b in caps)


def test_tuning_runs_follow_the_band_above(cell_ports):
    deck = fit.tuning_body(None, [0.36, 0.42], bands=[3, 4])
    expected = re.findall(r"(?m)^let fexpected = (.+)$", deck)
    assert expected == [f"{fit.TUNING_FIRST_HZ:g}", f"$f3_0 * {fit.TUNING_RATIO}", f"$f3_0 * {fit.TUNING_RATIO}",
                        "$f4_0 * $f3_1 / $f3_0"]
    assert deck.count("if fmeas = 0") == 4


def test_tuning_sweep_is_dealt_to_decks_by_alternate_bands():
    assert fit.tuning_decks("tuning_27", range(8)) == [("tuning_27_a", [0, 2, 4, 6]), ("tuning_27_b", [1, 3, 5, 7])]
    assert fit.tuning_decks("search", [5, 2, 7], decks=2) == [("search_a", [5, 7]), ("search_b", [2])]
    assert fit.tuning_decks("tuning_b3", [3]) == [("tuning_b3", [3])]
    assert fit.tuning_decks("tuning_27", range(8), decks=1) == [("tuning_27", list(range(8)))]
    assert fit.tuning_decks("t", range(7), decks=3) == [("t_a", [0, 3, 6]), ("t_b", [1, 4]), ("t_c", [2, 5])]


def test_tuning_sweep_joins_its_decks_for_the_table(tmp_path, cell_ports):
    class Printed:
        def __init__(self):
            self.decks = []

        def run(self, name, body, temp=None, strict=True):
            self.decks.append(name)
            bands = sorted({int(band) for band in re.findall(r"(?m)^echo tune (\d) ", body)})
            return "".join(f"tune {band} 0 {1e9 / (band + 1):.6e}\n" for band in bands)

    runner = Printed()
    text = fit.tuning_sweep(runner, "search", None, [0.42], range(8), 27)
    assert sorted(runner.decks) == ["search_a", "search_b"]
    table = read_tuning(text, range(8), 1)
    assert table[:, 0] == pytest.approx([1e9 / (band + 1) for band in range(8)])


def test_tuning_table_of_some_bands():
    text = "tune 4 0 7.0e8\ntune 4 1 6.0e8\ntune 2 0 1.1e9\ntune 2 1 9.0e8\n"
    table = read_tuning(text, [4, 2], 2)
    assert table[0, 1] == pytest.approx(6.0e8)
    assert table[1, 0] == pytest.approx(1.1e9)
    with pytest.raises(MeasureError):
        read_tuning(text + "tune 3 0 8.0e8\n", [4, 2], 2)


# CELLS NETLIST

def test_drawn_vco_comes_from_its_extraction(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for leaf in fit.LEAVES:
        (tmp_path / "build" / "netlist" / f"{leaf}.spice").write_text(f"**.subckt {leaf} a\n**.ends\n")
    with pytest.raises(fit.FitError, match="make ring-layout"):
        fit.cells_netlist(tmp_path)
    (tmp_path / "build" / "extracted").mkdir()
    (tmp_path / "build" / "extracted" / "vco.spice").write_text(".subckt vco a\n* extracted\n.ends vco\n")
    cells = fit.cells_netlist(tmp_path).read_text()
    assert "* extracted" in cells
    assert cells.count(".subckt vco ") == 1


# KICK TAIL

def synthetic_lags(gains, tau=7.7e-9, tail_tau=17e-9, charge=20e-15):
    """Ring edges and lag (cycles) of a train whose kicks act through vbp and through a slower tail."""
    pulses = kq_pulses()
    charges = [charge if way == "in" else -charge for _, _, way in pulses]
    edges = np.arange(40e-9, pulses[-1][0] + 80e-9, 1.25e-9)
    lags = np.zeros(edges.size)
    for (start, width, way), amount in zip(pulses, charges):
        fast, tail = fit.kick_shapes(edges, start + fit.KQ_EDGE_S + width / 2, tau, tail_tau)
        lags += amount * ((gains[0] if way == "in" else gains[1]) * fast + gains[2] * tail)
    return edges, lags, pulses, charges


def test_tail_gains_recover_the_kick_and_its_tail():
    gains = (1.1e12, 1.2e12, 1.6e12)
    edges, lags, pulses, charges = synthetic_lags(gains)
    gain_in, gain_out, gain_tail, tail_tau = fit.tail_gains(edges, lags, pulses, charges, 7.7e-9)
    assert gain_in == pytest.approx(gains[0], rel=0.03)
    assert gain_out == pytest.approx(gains[1], rel=0.03)
    assert gain_tail == pytest.approx(gains[2], rel=0.03)
    assert tail_tau == pytest.approx(17e-9, rel=0.05)


def test_a_train_without_a_tail_fits_none():
    edges, lags, pulses, charges = synthetic_lags((1.5e12, 1.5e12, 0.0))
    # with no tail every tail time constant fits alike, and the search ends at the grid's edge or finds a zero gain
    try:
        gain_in, gain_out, gain_tail, _ = fit.tail_gains(edges, lags, pulses, charges, 7.7e-9)
    except MeasureError:
        return
    assert abs(gain_tail) < 0.02e12
    assert gain_in == pytest.approx(1.5e12, rel=0.03)


def test_a_tail_slower_than_the_grid_fails():
    edges, lags, pulses, charges = synthetic_lags((1.1e12, 1.2e12, 1.6e12), tail_tau=400e-9)
    with pytest.raises(MeasureError):
        fit.tail_gains(edges, lags, pulses, charges, 7.7e-9)


def plain_runner(tmp_path, folder):
    """A Runner on a one-resistor cells file, in a folder of its own under tmp_path."""
    cells = tmp_path / "cells.spice"
    if not cells.exists():
        cells.write_text(".subckt half a b\nr1 a b 1k\n.ends\n")
    work = tmp_path / folder
    work.mkdir()
    corner = fit.Corner("typical", "tt", 1.2, 27, "typ", "typ", "typ")
    runner = fit.Runner(work, corner, cells)
    # the kit's models are not needed by the resistor, so the header is only what it says
    runner.corner.header = lambda temp=None: "* plain header\n"
    return runner


BODY = "\n".join(["v1 in 0 1", "x1 in mid half", "r2 mid 0 1k", ".control", "op", "echo mid $&v(mid)",
                  "wrdata mid.dat v(mid)", ".endc"])


def test_every_bench_simulates_its_own_decks(tmp_path):
    first = plain_runner(tmp_path, "first")
    assert "mid 0.5" in first.run("divider", BODY)
    before = sorted(path.name for path in tmp_path.iterdir())
    second = plain_runner(tmp_path, "second")
    assert "mid 0.5" in second.run("divider", BODY)
    for runner in (first, second):
        assert (runner.folder / "mid.dat").is_file() and (runner.folder / "divider.log").is_file()
        assert runner.deck_cpu["divider"] > 0.0
        assert "shared" not in (runner.folder / "decks.cpu").read_text()
    # nothing is written beside the two run folders
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(before + ["second"])


def test_a_changed_cell_is_simulated_afresh(tmp_path):
    plain_runner(tmp_path, "first").run("divider", BODY)
    (tmp_path / "cells.spice").write_text(".subckt half a b\nr1 a b 3k\n.ends\n")
    assert "mid 0.25" in plain_runner(tmp_path, "second").run("divider", BODY)


def test_a_failed_deck_fails(tmp_path):
    broken = BODY.replace("x1 in mid half", "x1 in mid nothing")
    with pytest.raises(fit.FitError):
        plain_runner(tmp_path, "first").run("divider", broken)
