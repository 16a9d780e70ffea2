# Render a layout to a PNG for the documents

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
layout_path, image_path = sys.argv[1:]
if not os.path.isfile(layout_path):
    sys.exit(f"layout not found: {layout_path}")

# draw every level with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(layout_path)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

print(f"writing {image_path}")
view.save_image(image_path, 900, 700)
