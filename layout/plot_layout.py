#!/usr/bin/env python3
"""Plot a GDS cell by layer with matplotlib, whole and one zoomed window.

    python3 layout/plot_layout.py build/layout/venla_core.gds doc/venla_core_layout.png [x0 x1 y0 y1]
"""
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Rectangle

# (layer, datatype): name, colour, alpha; drawn bottom to top
LAYERS = [((1, 0), "Activ", "#2ca02c", 0.45), ((14, 0), "pSD", "#bcbd22", 0.25),
          ((5, 0), "GatPoly", "#d62728", 0.6), ((6, 0), "Cont", "#000000", 0.8),
          ((8, 0), "Metal1", "#1f77b4", 0.35), ((10, 0), "Metal2", "#9467bd", 0.35),
          ((30, 0), "Metal3", "#ff7f0e", 0.35), ((50, 0), "Metal4", "#8c564b", 0.35)]


def draw(ax, cell, labels):
    for (layer, dtype), name, colour, alpha in LAYERS:
        polys = [p.points for p in cell.get_polygons(layer=layer, datatype=dtype)]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                         alpha=alpha, label=name))
    for lab in cell.get_labels():
        if labels(lab):
            ax.annotate(lab.text, lab.origin, fontsize=8, ha="center", va="center",
                        bbox=dict(boxstyle="round,pad=0.15", fc="white", alpha=0.85))
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")


def main(gds, png, zoom=None):
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, axes = plt.subplots(1, 2 if zoom else 1, figsize=(12 if zoom else 7, 7.5), dpi=100, squeeze=False)
    ax = axes[0][0]
    draw(ax, cell, lambda lab: lab.texttype == 2)
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if zoom:
        zx0, zx1, zy0, zy1 = zoom
        ax.add_patch(Rectangle((zx0, zy0), zx1 - zx0, zy1 - zy0, fill=False, lw=1.2, ec="k"))
        zax = axes[0][1]
        draw(zax, cell, lambda lab: zx0 < lab.origin[0] < zx1 and zy0 < lab.origin[1] < zy1)
        zax.set_xlim(zx0, zx1)
        zax.set_ylim(zy0, zy1)
        zax.set_title("window")
    axes[0][-1].legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    fig.suptitle("drawn by layout/venla_core.py, plotted by layout/plot_layout.py", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], [float(v) for v in sys.argv[3:7]] if len(sys.argv) == 7 else None)
