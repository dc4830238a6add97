import os

import pya

# klayout -zz -r layout/plot.py -rd gds=build/gds/pga_core.gds -rd png=doc/pga_core_layout.png
# LAYERS
styles = [
    ((1, 0), "#20a020", 5),      # Activ
    ((31, 0), "#e0e060", 0),     # NWell
    ((5, 0), "#d02020", 1),      # GatPoly
    ((128, 0), "#a04000", 2),    # PolyRes
    ((8, 0), "#3050e0", 3),      # Metal1
    ((10, 0), "#d040d0", 3),     # Metal2
    ((30, 0), "#20b0b0", 3),     # Metal3
    ((50, 0), "#f08000", 3),     # Metal4
    ((67, 0), "#808080", 5),     # Metal5
    ((36, 0), "#404040", 1),     # MIM
    ((126, 0), "#a0a0ff", 5),    # TopMetal1
]

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, pattern in styles:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 500, 1400, 0, 0, 0, pya.DBox(), False)
