#!/usr/bin/env python3
"""Lock transient plot from the loop bench's offsets.csv (writes a small PNG)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lock_plot.py OFFSETS_CSV PNG")
    data = np.loadtxt(sys.argv[1], delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        sys.exit(f"{sys.argv[1]}: expected two columns and several rows")
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, marker=".", linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("fb - ref edge offset (ps)")
    axes.set_title("Settling run at 5.8 GHz, tt: pfd, cp, lf, bias on transistors,\noscillator and divider behavioural (loop bench)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
