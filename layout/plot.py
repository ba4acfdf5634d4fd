# ------------------------------------------------------------------------------
# plot.py    picture of the ring layout for the notes
# ------------------------------------------------------------------------------

# Draws doc/plots/ring_layout.png from the GDS that layout/ring.py writes:
#   make layout
#   klayout -zz -r layout/plot.py -rd gds=build/layout/ring.gds -rd png=doc/plots/ring_layout.png

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
HIDDEN = {(94, 20), (93, 44), (95, 20), (66, 44), (67, 44)}   # implants and small cuts

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# implants and contacts only clutter the picture at this scale
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1100, 1000)
