# ==============================================================================
# plot.py  PNG of a layout for the README and the datasheet
# ==============================================================================
#
# Run:  klayout -zz -r layout/plot.py -rd gds=build/gds/txdrv.gds -rd out=doc/img/layout_txdrv.png
#
# Draws the GDS with the kit's layer colours, all hierarchy levels shown.

import os
import pya

GDS = globals().get("gds", "build/gds/txdrv.gds")
OUT = globals().get("out", "doc/img/layout_txdrv.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
# the metals above Metal2 hide the devices: drawn lighter so both show
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0),
         (67, 0), (126, 0), (36, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in SHOWN
    if key in {(30, 0), (50, 0), (67, 0), (126, 0)}:
        node.dither_pattern = 1            # hollow, outline only
    it.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(OUT, 600, 1000)
print("wrote", OUT)
