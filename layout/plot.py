"""Draw a GDS top cell to a small PNG: python3 layout/plot.py CELL.gds OUT.png"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer: colour, opacity, z order
STYLE = {
    (31, 0): ("#d8d8a0", 0.35, 0),   # NWell
    (1, 0): ("#2e9e2e", 0.8, 1),     # Activ
    (5, 0): ("#d02020", 0.9, 2),     # GatPoly
    (8, 0): ("#2040c0", 0.45, 3),    # Metal1
    (10, 0): ("#c0a000", 0.45, 4),   # Metal2
    (30, 0): ("#a020a0", 0.55, 5),   # Metal3
    (67, 0): ("#808080", 0.25, 6),   # Metal5
    (36, 0): ("#303030", 0.25, 7),   # MIM
    (126, 0): ("#e07000", 0.30, 8),  # TopMetal1
}


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    groups = {}
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in STYLE:
            groups.setdefault(key, []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()
    width = 9.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for key, points in sorted(groups.items(), key=lambda item: STYLE[item[0]][2]):
        colour, alpha, order = STYLE[key]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=alpha, zorder=order))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
