#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plots.py    PNG views of the drawn bias cells
# ----------------------------------------------------------------------------
"""Draw one PNG of each cell that `make layout` writes under build/gds."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rb_reference", "rb_mirror_tree"]

# layer: colour, opacity, drawing order
STYLE = {
    (64, 20): ("#a5d6a7", 0.30, 0),   # nwell
    (79, 20): ("#f48fb1", 0.25, 1),   # urpm
    (65, 20): ("#2e7d32", 0.60, 2),   # diff
    (65, 44): ("#827717", 0.60, 2),   # tap
    (66, 20): ("#c62828", 0.55, 3),   # poly
    (67, 20): ("#6a1b9a", 0.30, 4),   # li
    (68, 20): ("#1565c0", 0.35, 5),   # met1
    (69, 20): ("#ef6c00", 0.45, 6),   # met2
    (70, 20): ("#00838f", 0.40, 7),   # met3
    (89, 44): ("#4e342e", 0.45, 8),   # capm
    (71, 20): ("#9e9d24", 0.40, 9),   # met4
}


def plot(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"layout_plots: {path} is missing; run make layout")
    cell = next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)))
    for key, (colour, alpha, order) in STYLE.items():
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, zorder=order))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"{name}_layout.png", dpi=90)
    plt.close(figure)


def main():
    for name in CELLS:
        plot(name)


if __name__ == "__main__":
    main()
