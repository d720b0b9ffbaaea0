# ---------------------------------------------------------------------------------------------
# layout_png.py -- PNG of a drawn cell
# ---------------------------------------------------------------------------------------------
# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS] [-rd box=x1,y1,x2,y2] -r layout_png.py

import os
import sys

import pya


def fail(message):
    sys.stderr.write(f"layout_png: {message}\n")
    sys.exit(1)


try:
    gds, png = gds, png  # noqa: F821 -- set by -rd
except NameError:
    fail("give -rd gds=IN.gds -rd png=OUT.png")
if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
    fail(f"no layout at {gds}")
pixels = int(globals().get("width", "1200"))
zoom = globals().get("box", "")

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
layout = view.cellview(0).layout()
if layout.top_cell() is None:
    fail(f"{gds} holds no cell")
if zoom:
    x1, y1, x2, y2 = (float(part) for part in zoom.split(","))
    shown = pya.DBox(x1, y1, x2, y2)
else:
    shown = layout.top_cell().dbbox()
view.zoom_box(shown)
height = max(1, int(pixels * shown.height() / max(shown.width(), 1e-9)))
view.save_image(png, pixels, height)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"no image written at {png}")
