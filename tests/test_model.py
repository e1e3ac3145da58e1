import math

import numpy as np
import pytest

from allstow.measure import MeasureError
from allstow.model import ModelError, parse_run, read_params, step_figures, transfer, tuning

PERIOD = 1 / 133.33e6
STEP = 200e-12


def errors_from(response, baseline=0.0):
    return (np.asarray(response) - 1.0) * STEP + baseline


def first_order(bandwidth, cycles=600):
    t = np.arange(cycles) * PERIOD
    return 1 - np.exp(-2 * np.pi * bandwidth * t)


def second_order(fn, zeta, cycles=800):
    t = np.arange(cycles) * PERIOD
    wn = 2 * np.pi * fn
    wd = wn * math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * wn * t) / math.sqrt(1 - zeta**2) * np.sin(wd * t + math.acos(zeta))


# TRANSFER FROM THE STEP RESPONSE

def test_first_order_bandwidth():
    bandwidth, peaking = transfer(errors_from(first_order(5e6)), STEP)
    assert bandwidth == pytest.approx(5e6, rel=0.05)
    assert peaking < 0.05


def test_second_order_peaking_and_bandwidth():
    bandwidth, peaking = transfer(errors_from(second_order(3e6, 0.5)), STEP)
    assert peaking == pytest.approx(1.25, abs=0.1)
    assert bandwidth == pytest.approx(1.272 * 3e6, rel=0.05)


def test_baseline_is_removed():
    bandwidth, _ = transfer(errors_from(first_order(6e6), baseline=30e-12), STEP, baseline_s=30e-12)
    assert bandwidth == pytest.approx(6e6, rel=0.05)


def test_wrong_sign_fails():
    with pytest.raises(MeasureError):
        transfer(-errors_from(first_order(5e6)), STEP)


def test_unsettled_fails():
    with pytest.raises(MeasureError):
        transfer(errors_from(first_order(5e6, cycles=60) * 0.5), STEP)


def with_tail(cycles, tail=0.2, tail_cycles=250):
    # a fast loop with a slow integral tail, as with vbp's drive impedance doubled
    return first_order(8e6, cycles) - tail * np.exp(-np.arange(cycles) / tail_cycles)


def tail_bandwidth(tail=0.2, tail_cycles=250):
    # -3 dB point of the same sampled response from its z transform
    frequency = np.logspace(5, 8, 30001)
    z = np.exp(2j * np.pi * frequency * PERIOD)
    fast, slow = np.exp(-2 * np.pi * 8e6 * PERIOD), np.exp(-1 / tail_cycles)
    closed = np.abs(1 - (1 - 1 / z) / (1 - fast / z) - tail * (1 - 1 / z) / (1 - slow / z))
    return frequency[np.nonzero(closed < 1 / math.sqrt(2))[0][0]]


def test_slow_tail_recorded_to_its_end():
    bandwidth, _ = transfer(errors_from(with_tail(1200)), STEP)
    assert bandwidth == pytest.approx(tail_bandwidth(), rel=0.03)
    # the same loop cut off while the tail is still 13 % of the step
    with pytest.raises(MeasureError):
        transfer(errors_from(with_tail(100)), STEP)


def test_undamped_ringing_fails():
    k = np.arange(1000)
    ringing = 1 - np.cos(2 * np.pi * k / 23)
    with pytest.raises(MeasureError):
        transfer(errors_from(ringing), STEP)


def both_ways(late_bandwidth, early_bandwidth, offset=0.0):
    """Phase records of the reference's step late and of its step back early, in ps."""
    late = errors_from(first_order(late_bandwidth), offset) * 1e12
    early = (offset - (errors_from(first_order(early_bandwidth)) - 0.0)) * 1e12
    return {"phase": late, "phase_back": early}


def test_step_figures_use_the_printed_offset():
    offset = 30e-12
    records = {"settled": np.linspace(-40.0, 30.0, 100), **both_ways(5e6, 5e6, offset)}
    bandwidth, _ = step_figures({"static_offset_ps": [30.0]}, records)["late"]
    assert bandwidth == pytest.approx(5e6, rel=0.05)
    # the old baseline, the mean of a record still moving, leaves the response short of 1
    with pytest.raises(MeasureError):
        step_figures({"static_offset_ps": [float(np.mean(records["settled"]))]}, records)


def test_step_figures_both_signs_apart():
    # unequal loops each way, in both orders, so that neither figure is taken from the other record
    for late, early in ((4e6, 8e6), (8e6, 4e6)):
        figures = step_figures({"static_offset_ps": [10.0]}, both_ways(late, early, 10e-12))
        assert figures["late"][0] == pytest.approx(late, rel=0.05)
        assert figures["early"][0] == pytest.approx(early, rel=0.05)


def test_step_back_of_the_wrong_sign_fails():
    records = both_ways(5e6, 5e6)
    records["phase_back"] = -records["phase_back"]
    with pytest.raises(MeasureError):
        step_figures({"static_offset_ps": [0.0]}, records)


def test_step_figures_without_offset_or_record_fail():
    with pytest.raises(ModelError):
        step_figures({}, both_ways(5e6, 5e6))
    with pytest.raises(ModelError):
        step_figures({"static_offset_ps": [0.0]}, {"phase": both_ways(5e6, 5e6)["phase"]})


@pytest.mark.parametrize("bad", [np.full(10, -STEP), np.array([np.nan] * 100)])
def test_garbled_response_fails(bad):
    with pytest.raises(MeasureError):
        transfer(bad, STEP)


# BENCH OUTPUT

def test_parse_run_reads_figures_and_records():
    text = "figure coldstart_us 7.2\nphase 0 -200.0\nphase 1 -150.5\nFAIL 10 ns: late\nfailures 1\n"
    figures, records, failed, count = parse_run(text)
    assert figures["coldstart_us"] == [7.2]
    assert list(records["phase"]) == [-200.0, -150.5]
    assert failed == ["FAIL 10 ns: late"]
    assert count == 1


@pytest.mark.parametrize("text", ["figure coldstart_us x\n", "figure coldstart_us\n", "phase 0 1\nphase 2 3\n",
                                  "phase 0 abc\n"])
def test_parse_run_garbled_fails(text):
    with pytest.raises(ModelError):
        parse_run(text)


def test_no_end_line_reads_as_unfinished():
    assert parse_run("figure band 3\n")[3] is None


# PARAMETERS

def test_params_and_tuning(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# generated\ntune_v0 0.4\ntune_v1 0.6\ntune_f2_0 1.0e9\ntune_f2_1 0.6e9\n")
    params = read_params(path)
    assert tuning(params, 2, 0.5) == pytest.approx(0.8e9)
    # beyond the table the end segment is extended, as in the model
    assert tuning(params, 2, 0.7) == pytest.approx(0.4e9)


def test_params_garbled_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("tune_v0 0.4 extra\n")
    with pytest.raises(ModelError):
        read_params(path)
    path.write_text("tune_v0 zero\n")
    with pytest.raises(ModelError):
        read_params(path)
