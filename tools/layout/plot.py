#!/usr/bin/env python3
"""Renders a GDS cell's drawn layers to a PNG with matplotlib."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# lowest first, so the metals lie on top
STYLE = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diff", "#66bb6a"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li", "#8e24aa"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#fb8c00"),
    ((70, 20), "met3", "#00897b"),
    ((71, 20), "met4", "#6d4c41"),
    ((89, 44), "capm", "#fdd835"),
]


def main(gds, png, cell_name="kaurel_pfdcp"):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.cells if c.name == cell_name).copy(cell_name + "_flat")
    cell.flatten()
    figure, axes = plt.subplots(figsize=(7, 7))
    for (layer, datatype), name, colour in STYLE:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=5)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    axes.set_title(f"{cell_name}, generated from {gds} by tools/layout/plot.py", fontsize=8)
    figure.savefig(png, dpi=110, bbox_inches="tight")


if __name__ == "__main__":
    main(*sys.argv[1:])
