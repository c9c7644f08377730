#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plot.py
# Generates doc/fesga_core_layout.png from the core GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ---------------------------------------------------------------- layers drawn
LAYERS = [
    ("nwell", (64, 20), "#d8d8a0", 1.0),
    ("diff",  (65, 20), "#3aa63a", 1.0),
    ("tap",   (65, 44), "#1f6f1f", 1.0),
    ("poly",  (66, 20), "#c83232", 1.0),
    ("met1",  (68, 20), "#4060d0", 0.6),
    ("met2",  (69, 20), "#c060c0", 0.5),
    ("met3",  (70, 20), "#e0a030", 0.35),
    ("met4",  (71, 20), "#30a0a0", 0.35),
]

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fesga_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/fesga_core_layout.png"

layout = db.Layout()
layout.read(source)
cell = layout.top_cell()
box = cell.dbbox()

figure, axes = plt.subplots(figsize=(4.2, 4.2 * box.height() / box.width()), dpi=110)
for name, (number, datatype), colour, alpha in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                for polygon in region.each()]
    axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                       alpha=alpha, label=name))

axes.set_xlim(box.left, box.right)
axes.set_ylim(box.bottom, box.top)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title("fesga_core, %.0f x %.0f um" % (box.width(), box.height()), fontsize=9)
axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.06), fontsize=6, ncol=4, frameon=False)
axes.tick_params(labelsize=7)
figure.tight_layout()
figure.savefig(target)
