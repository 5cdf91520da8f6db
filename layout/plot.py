# Core layout picture

import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import kit_layers  # noqa: E402

STYLE = [
    ("NWell", "#c8e6c9", 1.0),
    ("Activ", "#2e7d32", 0.9),
    ("pSD", "#fff59d", 0.35),
    ("GatPoly", "#c62828", 0.9),
    ("Metal1", "#1565c0", 0.45),
    ("Metal2", "#6a1b9a", 0.35),
    ("Metal3", "#00838f", 0.35),
    ("Metal4", "#ef6c00", 0.45),
    ("Metal5", "#5d4037", 0.25),
    ("TopMetal1", "#9e9e9e", 0.35),
]


def main(source, target):
    layers = kit_layers()
    cell = gdstk.read_gds(source, unit=1e-6).top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)

    # Draw layers bottom up
    for name, colour, alpha in STYLE:
        layer, datatype = layers[name + ".drawing"]
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))

    # Mark the ports
    for label in cell.get_labels():
        x, y = label.origin
        axes.annotate(label.text, (x, y), xytext=(-4, 0), textcoords="offset points",
                      ha="right", va="center", fontsize=6)

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 12, x1 + 2)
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
