"""Draws a GDS cell's main layers to a small PNG (KLayout reads, matplotlib draws)."""

import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom up: (layer, datatype), name, colour
LAYERS = [
    ((1, 0), "Activ", "#2ca02c"),
    ((5, 0), "GatPoly", "#d62728"),
    ((128, 0), "PolyRes", "#ff9896"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#17becf"),
    ((50, 0), "Metal4", "#bcbd22"),
    ((67, 0), "Metal5", "#8c564b"),
    ((36, 0), "MIM", "#e377c2"),
    ((126, 0), "TopMetal1", "#ff7f0e"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    box = cell.dbbox()
    scale = 7.0 / max(box.width(), box.height())
    figure, axes = plt.subplots(figsize=(box.width() * scale + 1.6, box.height() * scale), dpi=110)

    handles = []
    for (number, datatype), name, colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()] for poly in region.each()]
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour, alpha=0.35, linewidth=0.2))
        handles.append(plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=0.5, label=name))

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("%s, %.0f um x %.0f um" % (cell.name, box.width(), box.height()))
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
