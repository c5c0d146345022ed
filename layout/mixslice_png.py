# Mixer slice picture

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout", "mixslice.gds")
PICTURE = os.path.join(ROOT, "doc", "img", "mixslice.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(LAYOUT):
    print(f"mixslice_png: {LAYOUT} is missing, run the layout script first")
    sys.exit(1)

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Hide the marker and text layers that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (63, 51, 52, 26, 128) or layer.source_datatype in (2, 25):
        layer.visible = False

view.zoom_fit()
view.save_image(PICTURE, 900, 800)
print(f"mixslice_png: wrote {PICTURE} ({os.path.getsize(PICTURE)} bytes)")
