# =============================================================================
# layout_png.py   Picture of a GDS layout for the documents
# =============================================================================
# klayout -zz -rd gds=FILE -rd png=FILE [-rd box=x1,y1,x2,y2] -r tools/layout_png.py

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if "box" in globals():
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, 900, 900)
