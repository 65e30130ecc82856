#!/usr/bin/env python3
# ============================================================================
# picture.py  PNG picture of a drawn cell from its GDS
# ============================================================================
"""Usage: python3 layout/picture.py build/gds/CELL.gds doc/CELL_layout.png"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

# layer, datatype: colour, opacity, name
STYLE = {
    (64, 20): ("#c8b400", 0.15, "nwell"),
    (65, 20): ("#2e8b57", 0.55, "diff"),
    (65, 44): ("#6b8e23", 0.55, "tap"),
    (66, 20): ("#d03030", 0.55, "poly"),
    (66, 13): ("#ff8c00", 0.35, "poly.res"),
    (67, 20): ("#8a2be2", 0.35, "li1"),
    (68, 20): ("#1e64c8", 0.35, "met1"),
    (69, 20): ("#d040d0", 0.30, "met2"),
    (70, 20): ("#20a0a0", 0.30, "met3"),
    (89, 44): ("#804000", 0.30, "capm"),
    (71, 20): ("#606060", 0.25, "met4"),
}


def draw(gds_path, png_path):
    library = gdstk.read_gds(gds_path)
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"{gds_path}: expected one top cell, found {len(top)}")
    cell = top[0]
    polygons = cell.get_polygons()
    if not polygons:
        raise SystemExit(f"{gds_path}: top cell {cell.name} holds no shapes")

    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)
    shown = set()
    for polygon in polygons:
        key = (polygon.layer, polygon.datatype)
        if key not in STYLE:
            continue
        colour, alpha, name = STYLE[key]
        label = None if name in shown else name
        shown.add(name)
        axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                               edgecolor="none", alpha=alpha, label=label))

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png_path)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    draw(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
