#!/usr/bin/env python3
"""Lock transient plot from the loop bench's offsets.csv: the settling run and the model's step (writes a small PNG)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hushspur import step  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lock_plot.py OFFSETS_CSV PNG")
    try:
        data = step.read_offsets(sys.argv[1])
    except (ValueError, OSError) as error:
        sys.exit(f"lock_plot.py: {error}")
    time_ns = data["ref_edge_s"] * 1e9
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(time_ns, data["offset_s"] * 1e12, marker=".", markersize=3, linewidth=0.8,
              label="settling run (pfd, cp, lf, bias on transistors)")
    axes.plot(time_ns, data["model_offset_s"] * 1e12, linewidth=1.0, label="model, same start")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("fb - ref edge offset (ps)")
    axes.set_title("Step at 5.8 GHz, tt: settling run against the model (loop bench)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
