"""rect_core layout plot"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, from the bottom up
LAYERS = [
    ((31, 0), "#c8c8c8", 0.5, "NWell"),
    ((1, 0), "#2e8b57", 0.8, "Activ"),
    ((5, 0), "#d62728", 0.8, "GatPoly"),
    ((8, 0), "#1f77b4", 0.5, "Metal1"),
    ((30, 0), "#9467bd", 0.6, "Metal3"),
    ((50, 0), "#8c564b", 0.6, "Metal4"),
    ((67, 0), "#ff7f0e", 0.35, "Metal5"),
    ((36, 0), "#e377c2", 0.25, "MIM"),
    ((126, 0), "#7f7f7f", 0.25, "TopMetal1"),
]


def main(source, target):
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    print(f"plot: reading {top.name} from {source}")

    # collect polygons by layer
    found = {}
    for polygon in top.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    for layer, colour, alpha, name in LAYERS:
        shapes = found.get(layer, [])
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in top.labels:
        axes.text(*label.origin, label.text, fontsize=7, ha="left", va="center")

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
