import numpy as np
import pytest

from allstow.measure import MeasureError, bessel, spur_dbc

REFERENCE_HZ = 133.33e6
RATIO = 6


def clock(periods=40, points=200, beta=0.0, modulation_hz=REFERENCE_HZ, ratio=RATIO, drift_s=0.0):
    """A limited sine at ratio times the reference, phase-modulated by beta (rad peak) at modulation_hz."""
    carrier = ratio * REFERENCE_HZ
    time = np.linspace(0, periods / REFERENCE_HZ, periods * RATIO * points + 1)
    phase = 2 * np.pi * carrier * (time + drift_s * time / time[-1]) + beta * np.sin(2 * np.pi * modulation_hz * time)
    value = 0.6 + 0.6 * np.tanh(3 * np.sin(phase))
    edges = np.arange(periods + 1) / REFERENCE_HZ
    return time, value, edges


def test_phase_modulation_gives_the_bessel_ratio():
    beta = 0.04
    time, value, edges = clock(beta=beta)
    expected = 20 * np.log10(bessel(1, beta) / bessel(0, beta))
    assert expected == pytest.approx(-33.98, abs=0.01)
    assert spur_dbc(time, value, 0.6, edges, RATIO) == pytest.approx(expected, abs=0.05)


def test_twice_the_modulation_reads_6_db_higher():
    time, value, edges = clock(beta=0.01)
    once = spur_dbc(time, value, 0.6, edges, RATIO)
    time, value, edges = clock(beta=0.02)
    assert spur_dbc(time, value, 0.6, edges, RATIO) - once == pytest.approx(6.02, abs=0.05)


def test_modulation_at_twice_the_reference_is_no_reference_spur():
    time, value, edges = clock(beta=0.04, modulation_hz=2 * REFERENCE_HZ)
    assert spur_dbc(time, value, 0.6, edges, RATIO) < -80


def test_a_slow_drift_of_the_phase_leaves_the_spur_low():
    time, value, edges = clock(drift_s=20e-12)
    assert spur_dbc(time, value, 0.6, edges, RATIO) < -60


def test_a_clock_at_another_ratio_fails():
    time, value, edges = clock(ratio=5)
    with pytest.raises(MeasureError):
        spur_dbc(time, value, 0.6, edges, RATIO)


def test_a_short_record_fails():
    time, value, edges = clock(periods=10)
    with pytest.raises(MeasureError):
        spur_dbc(time, value, 0.6, edges, RATIO, periods=32)


def test_a_garbled_record_fails():
    time, value, edges = clock()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        spur_dbc(time, value, 0.6, edges, RATIO)
    with pytest.raises(MeasureError):
        spur_dbc(time[:-1], value, 0.6, edges, RATIO)


def test_the_loop_bench_reads_the_spur_before_its_frequency_step():
    from allstow import loop
    beta = 0.04
    time, value, edges = clock(periods=48, beta=beta)
    # the loop's saved columns, each after a time column; a reference square wave at the pfd and the
    # modulated clock at clk_out, and after the frequency step a clock unlocked from the reference
    data = np.zeros((time.size, 2 * len(loop.SAVED) + 1))
    data[:, 0] = time
    reference = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * REFERENCE_HZ * time + 0.3))
    data[:, loop.COLUMN["v(xpll.ref_i)"]] = reference
    frequency_at = 40 / REFERENCE_HZ
    clk = value.copy()
    later = time > frequency_at
    clk[later] = 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * 5.3 * REFERENCE_HZ * time[later]))
    data[:, loop.COLUMN["v(clk_out)"]] = clk
    expected = 20 * np.log10(bessel(1, beta) / bessel(0, beta))
    assert loop.locked_spur(data, 1.2, frequency_at) == pytest.approx(expected, abs=0.1)
