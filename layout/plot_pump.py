"""Pump layout plot"""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)

# Write a small image, about 3 px per micron
width = 1800
height = int(width * box.height() / box.width())
print(f"plot: writing {png}, {width} x {height} px")
view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
print(f"plot: {os.path.getsize(png)} bytes")
