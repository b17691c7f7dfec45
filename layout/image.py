# Layout image for the datasheet

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: image.py GDS CELL PNG")
gds, cell, output = sys.argv[1:]
if not os.path.exists(gds):
    sys.exit(f"image: {gds} is missing, run make layout first")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
names = [view.cellview(0).layout().cell(index).name for index in view.cellview(0).layout().each_top_cell()]
if cell not in names:
    sys.exit(f"image: {gds} has no top cell {cell}")
view.max_hier()
view.zoom_fit()

# Write a PNG small enough for the datasheet
print(f"image: writing {output}")
view.save_image(output, 1100, 960)
print(f"image: {output} is {os.path.getsize(output) // 1024} kB")
