#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  a PNG of a GDS cell in the kit's colours
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/plot_layout.py GDS CELL OUT.png [WIDTH]
import os
import sys

import klayout.lay as lay

gds, cell, out = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1600

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.active_cellview().cell_name = cell
view.max_hier()

# text labels and the grid only add noise at this scale
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(out, width, height)
print(f"wrote {out} ({width} x {height})")
