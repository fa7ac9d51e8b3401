# klayout -zz -rd gds=build/gds/allpass_core.gds -rd png=doc/allpass_core_layout.png -r layout/plot.py

import os

import pya

WIDTH = 900
HEIGHT = 820

# drawn layers only, so marker and boundary layers do not hide the devices
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (36, 0), (14, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
