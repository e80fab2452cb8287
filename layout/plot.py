"""Renders a GDS to a small PNG with the kit's layer colours.

Run with $PYTHON_EXE layout/plot.py build/layout/div2.gds doc/plots/div2_layout.png
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    sys.exit(f"error: {gds} not found")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the fill-only and marker layers hide the devices
for node in view.each_layer():
    if node.source_layer in (51, 52, 63, 111, 128) or node.source_datatype not in (0, 25):
        node.visible = False
view.zoom_fit()
view.save_image(png, 640, 760)
print(f"wrote {png}")
