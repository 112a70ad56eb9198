"""Generates doc/cell_s3_layout.png from build/layout/cell_s3.gds (make layout) with the kit's layer colours.

    klayout -zz -r layout/plot_layout.py
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/cell_s3.gds")
PNG = os.path.join(ROOT, "doc/cell_s3_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 640)
print(f"wrote {os.path.relpath(PNG, ROOT)}")
