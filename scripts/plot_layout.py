import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# LAYERS drawn, bottom first: (layer, datatype), name, colour, opacity
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 0.6),
    ((1, 0), "Activ", "#2e7d32", 0.7),
    ((128, 0), "PolyRes", "#8d6e63", 0.7),
    ((5, 0), "GatPoly", "#d32f2f", 0.8),
    ((8, 0), "Metal1", "#1e88e5", 0.35),
    ((10, 0), "Metal2", "#8e24aa", 0.3),
    ((30, 0), "Metal3", "#00897b", 0.4),
    ((50, 0), "Metal4", "#f9a825", 0.5),
    ((67, 0), "Metal5", "#6d4c41", 0.35),
    ((36, 0), "MIM", "#ef6c00", 0.35),
    ((126, 0), "TopMetal1", "#546e7a", 0.3),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    polygons = top.get_polygons()
    if not polygons:
        raise SystemExit(f"{gds}: top cell {top.name} is empty")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=110)
    handles = []
    for key, name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
