# ==================================================================================================
# layout_png.py  a drawn cell's GDS as a small PNG
# ==================================================================================================
import sys
import pya

for key in ("cell", "gds", "out", "lyp"):
    if key not in globals():
        sys.stderr.write("layout_png: -rd %s=... is missing\n" % key)
        sys.exit(2)

view = pya.LayoutView()
try:
    view.load_layout(gds, True)
except Exception as err:
    sys.stderr.write("layout_png: cannot read %s: %s\n" % (gds, err))
    sys.exit(1)
layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    sys.stderr.write("layout_png: no cell %s in %s\n" % (cell, gds))
    sys.exit(1)
view.cellview(0).cell = top
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
# the cell's aspect, at most 1600 pixels wide
bbox = top.dbbox()
width = 1600
height = max(200, min(1600, int(width * bbox.height() / bbox.width())))
view.save_image(out, width, height)
