"""Phase noise of the noise budget by source, from a budget run's spectra."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from allstow.budget import SOURCES


def find_spectra(run):
    found = sorted(Path(run).rglob("budget.npz"))
    if len(found) != 1:
        raise FileNotFoundError(f"expected one budget.npz under {run}, found {len(found)}")
    return found[0]


def plot(spectra, target):
    data = np.load(spectra)
    frequency = data["frequency"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    total = np.zeros_like(frequency)
    for name in SOURCES:
        density = data[name]
        total += density
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density / 2, 1e-30)), label=name, linewidth=1.2)
    axes.semilogx(frequency, 10 * np.log10(total / 2), label="sum", color="black", linewidth=1.8)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-170, 10 * np.log10(total.min() / 2) - 40), 10 * np.log10(total.max() / 2) + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python3 -m allstow.budget_plot RUN_FOLDER IMAGE.png", file=sys.stderr)
        return 2
    try:
        plot(find_spectra(arguments[0]), arguments[1])
    except (OSError, KeyError, ValueError) as problem:
        print(f"budget_plot: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
