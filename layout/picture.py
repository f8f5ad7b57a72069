# ============================================================================
# picture.py   PNG of a drawn cell, for the documentation
# ============================================================================
#
#   klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png

import pya

# Layers shown, as (layer, datatype, colour); metals over devices
LAYERS = [
    (1,   0, 0x00cc66),   # Activ
    (5,   0, 0xcc0000),   # GatPoly
    (31,  0, 0x9999ff),   # NWell
    (8,   0, 0x3366ff),   # Metal1
    (10,  0, 0xcc66cc),   # Metal2
    (30,  0, 0xffaa00),   # Metal3
    (50,  0, 0x66cccc),   # Metal4
    (67,  0, 0xcccc00),   # Metal5
    (36,  0, 0xff66aa),   # MIM
    (126, 0, 0x996633),   # TopMetal1
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.max_hier()
layout = view.cellview(index).layout()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 1000, 560)
