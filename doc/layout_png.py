# Split array layout picture

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "split_dac.gds")
png = os.path.join(root, "doc", "split_dac_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"layout_png: {gds} is missing, run make layout first")

# Load the layout with the kit's colours and show every level
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Write a picture about as wide as the array
view.save_image(png, 1400, 420)
print(f"layout_png: wrote {png}")
