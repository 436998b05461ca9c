#!/usr/bin/env python3
"""Plots the response bench's curves of every Q code into a PNG."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = ("00", "01", "10", "11")


def read_curve(path):
    """Frequency and gain columns of one wrdata file; a missing or garbled file raises."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise ValueError(f"{path}: expected positive frequency and gain columns")
    return data[:, 0], data[:, 1]


def main(folder, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code in CODES:
        frequency, gain = read_curve(Path(folder) / f"response_code{code}.txt")
        axes.semilogx(frequency / 1e3, 20 * np.log10(gain), label=f"Q1Q0 = {code}")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("current gain (dB)")
    axes.set_title("Tuned to 40 kHz, typical, schematic", fontsize=9)
    axes.set_ylim(-30, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_response.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
