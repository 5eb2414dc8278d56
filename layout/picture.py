"""Draws the four core cells side by side from their GDS into doc/plots/core_layout.png.

The picture is generated: run `make picture` after `make layout` to remake it.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["gm_pair", "quad", "load", "dac"]
GAP_UM = 8.0

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "plots", "core_layout.png")

# CELLS IN A ROW
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0.0
for name in CELLS:
    path = os.path.join(root, "build", "layout", name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"Error: {path} is missing; run make layout first")
    part = db.Layout()
    part.read(path)
    if not part.has_cell(name):
        sys.exit(f"Error: {path} has no cell {name}")
    cell = core.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

# RENDER
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(core, False)
view.load_layer_props(layers)
view.active_cellview().cell = top
view.max_hier()
view.zoom_fit()
view.save_image(output, 1400, 420)
print(f"wrote {output}")
