import os
import sys

import pya

# Run with: klayout -zz -r layout/plot.py -rd gds=build/gds/pga_core.gds -rd png=doc/pga_core_layout.png
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
hidden = {"189/4", "8/25", "10/25", "30/25", "50/25", "67/25", "126/25", "19/0", "6/0"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if f"{props.source_layer}/{props.source_datatype}" in hidden:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image_with_options(png, 600, 1500, 0, 0, 0, pya.DBox(), True)
