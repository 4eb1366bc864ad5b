# Picture of a GDS with the PDK's layer colours: klayout -b -r scripts/layout_png.py -rd gds=FILE -rd png=FILE
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"), False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, int(globals().get("width", 300)), int(globals().get("height", 1200)))
