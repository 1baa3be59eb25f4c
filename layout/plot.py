# ------------------------------------------------------------------------------
# plot.py -- PNG of the drawn integrator1 for the documents
# ------------------------------------------------------------------------------
# klayout -zz -r layout/plot.py [-rd gds=...] [-rd png=...]
import os

import pya

gds = globals().get("gds", "build/layout/integrator1.gds")
png = globals().get("png", "doc/integrator1_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Wells, implants and markers hide the devices at this scale
hidden = {(64, 20), (64, 16), (64, 5), (93, 44), (94, 20), (95, 20), (81, 53), (81, 4), (235, 4), (66, 44)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) not in hidden and node.source_layer >= 0
    layers.next()

view.zoom_fit()
view.save_image(png, 900, 720)
