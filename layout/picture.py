"""Draws the assembled core from build/layout/core.gds into doc/plots/core_layout.png.

The picture is generated: run `make picture` after `make layout` to remake it.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "plots", "core_layout.png")

# CORE
path = os.path.join(root, "build", "layout", "core.gds")
if not os.path.exists(path):
    sys.exit(f"Error: {path} is missing; run make layout first")
core = db.Layout()
core.read(path)
if not core.has_cell("core"):
    sys.exit(f"Error: {path} has no cell core")
top = core.cell("core")

# RENDER
# The core is tall and narrow, so the image is too.
box = top.dbbox()
height = 1400
width = int(height * box.width() / box.height()) + 40
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(core, False)
view.load_layer_props(layers)
view.active_cellview().cell = top
view.max_hier()
view.zoom_fit()
view.save_image(output, width, height)
print(f"wrote {output}")
