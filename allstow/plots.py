"""Datasheet plots from a signoff run: python3 -m allstow.plots [RUN_FOLDER] [OUT_FOLDER]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from allstow.measure import crossings, phase_errors, read_band_log  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def tuning(run, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for corner, colour in zip(CORNERS, ("k", "tab:blue", "tab:red")):
        log = run / "spec" / "ring" / corner / "run.log"
        if not log.is_file():
            raise SystemExit(f"plots: no ring log at {log}")
        bands = read_band_log(log.read_text(errors="replace"))
        codes = np.arange(8)
        low = [bands[code, "lo"] / 1e9 for code in codes]
        high = [bands[code, "hi"] / 1e9 for code in codes]
        axis.vlines(codes + {"typical": 0, "slow": -0.15, "fast": 0.15}[corner], high, low, colour, lw=3, label=corner)
    axis.axhspan(0.48, 0.88, color="0.9", zorder=0, label="0.48 to 0.88 GHz")
    axis.set_yscale("log")
    axis.set_yticks([0.2, 0.3, 0.5, 0.8, 1.2, 2.0, 3.0])
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over the window (GHz)")
    axis.set_title("Ring bands from V_hi to V_lo (ring bench, extracted vco)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(run, out, corner="typical"):
    data_file = run / "spec" / "loop" / corner / "loop.dat"
    if not data_file.is_file():
        raise SystemExit(f"plots: no loop data at {data_file}")
    data = np.loadtxt(data_file)
    time, vdd = data[:, 0], float(np.max(data[:, 1]))
    reference = crossings(time, data[:, 1], vdd / 2)
    divided = crossings(time, data[:, 3], vdd / 2)
    errors, _ = phase_errors(reference, divided)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=100, sharex=True)
    # the release pair carries the divider's latency, about 1 ns, and is left out
    top.plot(divided[1:] * 1e6, errors[1:] * 1e12, ".-", ms=2)
    top.axhline(0, color="0.6", lw=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Loop on transistors at 800 MHz, {corner} (loop bench, extracted vco)\n"
                  f"release, quiet lock, 300 ps phase step, 0.8 % frequency step", fontsize=8)
    bottom.plot(time * 1e6, data[:, 7], label="vctrl")
    bottom.plot(time * 1e6, data[:, 5] / vdd * 0.05 + float(np.min(data[:, 7])), label="lock (scaled)")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/allstow")
    out = Path(argv[2] if len(argv) > 2 else "doc/img")
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    lock(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
