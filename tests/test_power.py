import sys
import types

import numpy as np
import pytest

import allstow
from allstow import loop
from allstow.loop import COLUMN, QUIET_CYCLES, REFERENCE_HZ, SAVED, locked_power
from allstow.measure import MeasureError, mean_between

VDD = 1.2
PERIOD = 1 / REFERENCE_HZ


# MEAN OVER A SPAN

def test_mean_of_a_ripple_over_whole_periods_is_its_level():
    time = np.linspace(0, 10e-9, 10001)
    value = 3e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert mean_between(time, value, 1e-9, 6e-9) == pytest.approx(3e-3, rel=1e-5)


def test_mean_of_a_pulse_is_its_share_of_the_span():
    time = np.array([0.0, 1e-9, 1e-9, 3e-9, 3e-9, 10e-9])
    value = np.array([0.0, 0.0, 5.0, 5.0, 0.0, 0.0])
    assert mean_between(time, value, 0.0, 10e-9) == pytest.approx(1.0)
    assert mean_between(time, value, 0.5e-9, 2e-9) == pytest.approx(5.0 * 1.0 / 1.5)


def test_mean_outside_the_record_or_garbled_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        mean_between(time, np.ones(11), 0.0, 2e-9)
    with pytest.raises(MeasureError):
        mean_between(time, np.ones(11), 0.5e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        mean_between(time, np.full(11, np.nan), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        mean_between(time[::-1], np.ones(11), 0.0, 1e-9)


# LOCKED POWER

def loop_record(current, cycles=40, enable_at=2e-9):
    """Saved columns of a made-up loop run: a reference at the pfd, en_out and the supply's current."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, 5e-12)
    data = np.zeros((time.size, 2 * len(SAVED) + 1))
    data[:, 0] = time
    phase = (time * REFERENCE_HZ + 0.25) % 1.0
    data[:, COLUMN["v(xpll.ref_i)"]] = np.where(phase < 0.5, VDD, 0.0)
    data[:, COLUMN["v(en_out)"]] = np.where(time > enable_at, VDD, 0.0)
    data[:, COLUMN["i(vsupply)"]] = current(time)
    return data


def test_locked_power_is_vdd_times_the_delivered_current():
    # 8 mA drawn with a ripple at the reference and at 800 MHz, which whole periods take out
    def current(time):
        return -(8e-3 + 3e-3 * np.sin(2 * np.pi * REFERENCE_HZ * time) + 1e-3 * np.sin(2 * np.pi * 6 * REFERENCE_HZ * time))
    data = loop_record(current)
    assert locked_power(data, VDD, 35 * PERIOD) == pytest.approx(VDD * 8e-3, rel=1e-3)


def test_locked_power_reads_the_periods_before_the_step():
    # the current doubles after the step, which must not reach the figure
    step_at = 30 * PERIOD
    data = loop_record(lambda time: np.where(time < step_at, -5e-3, -10e-3))
    assert locked_power(data, VDD, step_at) == pytest.approx(VDD * 5e-3, rel=1e-6)


def test_locked_power_needs_en_out_high_and_enough_periods():
    data = loop_record(lambda time: np.full(time.size, -5e-3), enable_at=20 * PERIOD)
    with pytest.raises(MeasureError):
        locked_power(data, VDD, 30 * PERIOD)
    data = loop_record(lambda time: np.full(time.size, -5e-3))
    with pytest.raises(MeasureError):
        locked_power(data, VDD, (QUIET_CYCLES - 2) * PERIOD)


def test_locked_power_without_the_current_column_fails():
    data = loop_record(lambda time: np.full(time.size, -5e-3))
    with pytest.raises(MeasureError):
        locked_power(data[:, :COLUMN["i(vsupply)"]], VDD, 35 * PERIOD)


def test_a_failed_logic_run_is_a_problem_of_the_bench(monkeypatch, tmp_path):
    class Bench:
        folder, corner, vdd = tmp_path, None, VDD
        cells = tmp_path / "cells.spice"
    Bench.cells.write_text(".subckt vco vdd vss\n.ends\n")

    def broken(runner, vdd):
        raise RuntimeError("nokit cells")
    stand_in = types.SimpleNamespace(logic_figures=broken)
    monkeypatch.setitem(sys.modules, "allstow.gates", stand_in)
    monkeypatch.setattr(allstow, "gates", stand_in, raising=False)
    monkeypatch.setattr(loop.fit, "Runner", lambda folder, corner, cells: None)
    Bench.folder = tmp_path
    value, problem = loop.logic_power(Bench)
    assert value is None and "nokit" in problem
