"""Continuous-time sizing of the self-biased loop.

The integral pump charges C1, and vbp follows vctrl through the replica buffer, so the VCO sees
K_vco * vctrl. The proportional pump's current flows into vbp's drive impedance R_b, shunted by C2,
and the VCO sees K_b * that step. Together they act as a filter resistor
R = (I_p / I_i) * (K_b / K_vco) * R_b in series with C1, with a pole at 1 / (R_b C2).
"""

import argparse
import math
import sys

import numpy as np


def equivalent_resistance(pump_integral, pump_proportional, kvco, kbias, rbias):
    return pump_proportional / pump_integral * kbias / kvco * rbias


def natural_frequency(pump_integral, kvco, ratio, c_one):
    """omega_n in rad/s, with the pump current in A and K_vco in Hz/V."""
    return math.sqrt(pump_integral * kvco / (ratio * c_one))


def damping(resistance, c_one, omega_n):
    return resistance * c_one * omega_n / 2


def open_loop(frequency, pump_integral, pump_proportional, kvco, kbias, rbias, c_one, c_two, ratio, delay=0.0):
    """Open-loop gain at the given frequencies (Hz), pump sampling delay included as exp(-s delay)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    integral = pump_integral * kvco / (s * c_one)
    proportional = pump_proportional * kbias * rbias / (1 + s * rbias * c_two)
    # the PFD gives I / 2 pi per radian and the VCO 2 pi K per volt, so the 2 pi cancel
    return (integral + proportional) / s / ratio * np.exp(-s * delay)


def closed_loop_figures(pump_integral, pump_proportional, kvco, kbias, rbias, c_one, c_two, ratio, delay=0.0):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop, from 10 kHz to 1 GHz."""
    frequency = np.logspace(4, 9, 5001)
    gain = open_loop(frequency, pump_integral, pump_proportional, kvco, kbias, rbias, c_one, c_two, ratio, delay)
    closed = np.abs(gain / (1 + gain))
    peaking = 20 * np.log10(closed.max())
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below 1 GHz")
    return float(frequency[below[0]]), float(peaking)


def report(pump_integral, pump_proportional, kvco, kbias, rbias, c_one, c_two, ratio, reference=133.33e6):
    resistance = equivalent_resistance(pump_integral, pump_proportional, kvco, kbias, rbias)
    omega_n = natural_frequency(pump_integral, kvco, ratio, c_one)
    zeta = damping(resistance, c_one, omega_n)
    omega_z = 1 / (resistance * c_one)
    omega_p = 1 / (rbias * c_two)
    bandwidth, peaking = closed_loop_figures(pump_integral, pump_proportional, kvco, kbias, rbias, c_one, c_two, ratio,
                                             delay=0.5 / reference)
    return {
        "r_equivalent_kohm": resistance / 1e3,
        "fn_mhz": omega_n / 2 / math.pi / 1e6,
        "zeta": zeta,
        "wn_over_wref": omega_n / (2 * math.pi * reference),
        "pole_over_zero": omega_p / omega_z,
        "bw_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.sizing")
    parser.add_argument("--integral", type=float, required=True, help="integral pump current, A")
    parser.add_argument("--proportional", type=float, required=True, help="proportional pump current, A")
    parser.add_argument("--kvco", type=float, required=True, help="VCO gain from vctrl, Hz/V (magnitude)")
    parser.add_argument("--kbias", type=float, required=True, help="VCO gain from vbp alone, Hz/V (magnitude)")
    parser.add_argument("--rbias", type=float, required=True, help="vbp drive impedance, ohm")
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True)
    parser.add_argument("--ratio", type=int, nargs="+", default=[4, 5, 6])
    arguments = parser.parse_args(argv)
    for ratio in arguments.ratio:
        figures = report(arguments.integral, arguments.proportional, arguments.kvco, arguments.kbias, arguments.rbias,
                         arguments.c1, arguments.c2, ratio)
        print(f"N {ratio}: " + ", ".join(f"{name} {value:.3g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
