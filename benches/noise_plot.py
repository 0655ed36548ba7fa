#!/usr/bin/env python3
"""Phase noise at 5.8 GHz by source, from the model's phase_noise.csv."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = {"vco": "oscillator tank", "varactor": "varactor bias", "cp": "charge pump", "ref": "reference buffer",
          "div": "divider", "r2": "R2", "r3": "R3", "total": "total"}


def read(path):
    """Offsets and one dBc/Hz curve a column; the first column must be offset_hz."""
    with Path(path).open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or header[0] != "offset_hz" or len(header) < 2:
            raise ValueError(f"{path}: the header must start with offset_hz and name at least one source")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise ValueError(f"{path}:{number}: {len(row)} fields where {len(header)} were expected")
            try:
                rows.append([float(value) for value in row])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    columns = list(zip(*rows))
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise ValueError(f"{path}: offsets do not ascend")
    return columns[0], dict(zip(header[1:], columns[1:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="phase_noise.csv written by the model program with --out")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    parser.add_argument("--note", default="model at typical; every curve is an estimate from .noise and the "
                                          "impulse sensitivity")
    args = parser.parse_args()
    try:
        offsets, curves = read(args.csv)
    except (OSError, ValueError) as error:
        sys.exit(f"noise_plot: {error}")

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=80)
    for name, values in curves.items():
        if name == "total":
            axes.semilogx(offsets, values, color="black", linewidth=2, label=LABELS[name])
        else:
            axes.semilogx(offsets, values, linewidth=1, label=LABELS.get(name, name))
    axes.set_xlabel("offset from 5.8 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Closed-loop phase noise by source, an estimate from .noise and the impulse sensitivity",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.text(0.01, 0.01, textwrap.fill(args.note, 120), fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
