"""Generates doc/CELL_layout.png from build/layout/CELL.gds (make layout) with the kit's layer colours.

    klayout -zz -rd cell=nonoverlap -r layout/plot_layout.py

The cell defaults to cell_s3, which keeps its 900 by 640 pixels. Other cells are 900 pixels wide at their own
aspect ratio.
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = globals().get("cell", "cell_s3")
GDS = os.path.join(ROOT, f"build/layout/{CELL}.gds")
PNG = os.path.join(ROOT, f"doc/{CELL}_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = 640 if CELL == "cell_s3" else max(200, min(900, round(900 * box.height() / box.width())))
view.save_image(PNG, 900, height)
print(f"wrote {os.path.relpath(PNG, ROOT)}")
