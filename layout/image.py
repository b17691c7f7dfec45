# Layout image for the datasheet

import os
import sys

import klayout.db as db
import klayout.lay as lay

# scale bar lengths to choose from, in um
BARS = (10, 20, 50, 100, 200, 500)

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
box = view.cellview(0).layout().cell(cell).dbbox()
margin = 0.06 * max(box.width(), box.height())

# Add a title above the drawing and a scale bar of about a third of its width below it
title = lay.Annotation()
title.p1 = title.p2 = db.DPoint(box.left, box.top + 0.5 * margin)
title.style = lay.Annotation.StyleLine
title.main_xalign = lay.Annotation.AlignLeft
title.fmt = f"{cell} layout, {box.width():.1f} um x {box.height():.1f} um ({gds})"
view.insert_annotation(title)
bar = max([length for length in BARS if length <= box.width() / 3] or BARS[:1])
ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left, box.bottom - 0.5 * margin)
ruler.p2 = db.DPoint(box.left + bar, box.bottom - 0.5 * margin)
ruler.style = lay.Annotation.StyleRuler
ruler.fmt = f"{bar} um"
view.insert_annotation(ruler)
view.zoom_box(box.enlarged(margin, margin))

# Write a PNG small enough for the datasheet
print(f"image: writing {output}")
view.save_image(output, 1100, 960)
print(f"image: {output} is {os.path.getsize(output) // 1024} kB")
