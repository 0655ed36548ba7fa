#!/usr/bin/env python3
"""Plot of the drawn PFD and charge pump from their GDS (doc/layout_pfd_cp.png)."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# drawn from the bottom up
LAYERS = [
    ("NWell", (31, 0), "#d9c97a"),
    ("Activ", (1, 0), "#3a9a3a"),
    ("GatPoly", (5, 0), "#c03030"),
    ("Metal1", (8, 0), "#3060c0"),
    ("Metal2", (10, 0), "#b040b0"),
    ("Metal3", (30, 0), "#20a0a0"),
    ("MIM", (36, 0), "#808080"),
]


def polygons(path, key):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return [polygon.points for polygon in cell.get_polygons(layer=key[0], datatype=key[1])]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/layout_pfd_cp.png"))
    args = parser.parse_args()

    cells = ["pfd", "cp"]
    boxes = [gdstk.read_gds(str(Path(args.gds) / f"{name}.gds")).top_level()[0].bounding_box() for name in cells]
    heights = [box[1][1] - box[0][1] for box in boxes]
    widths = [box[1][0] - box[0][0] for box in boxes]
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 6.4), dpi=110,
                                gridspec_kw={"width_ratios": widths})
    for axis, name, box in zip(axes, cells, boxes):
        for label, key, colour in LAYERS:
            shapes = polygons(Path(args.gds) / f"{name}.gds", key)
            if shapes:
                axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                                   alpha=0.55 if label != "NWell" else 0.35, label=label))
        axis.set_xlim(box[0][0] - 1, box[1][0] + 1)
        axis.set_ylim(box[0][1] - 1, box[0][1] + max(heights) + 1)
        axis.set_aspect("equal")
        axis.set_title(f"{name}  {widths[cells.index(name)]:.0f} x {heights[cells.index(name)]:.0f} um", fontsize=9)
        axis.tick_params(labelsize=7)
        axis.set_xlabel("um", fontsize=7)
    axes[1].legend(loc="upper right", fontsize=6, framealpha=0.8)
    figure.suptitle("PFD and charge pump as drawn (layout/plot.py, make layout-plot)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
