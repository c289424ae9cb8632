import os
import sys

import pya

source = "build/gds/lavco_core.gds"
target = "doc/plots/lavco_core_layout.png"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if not os.path.exists(source):
    sys.exit(f"{source} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# the implants and wells hide the devices at this scale
hidden = {(14, 0), (7, 0), (31, 0), (44, 0), (40, 0), (51, 0), (52, 0), (63, 0), (24, 0), (111, 0), (28, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.zoom_fit()
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, 900, 1200)
