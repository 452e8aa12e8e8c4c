import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/isrc.gds")
PNG = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/isrc_layout.png")

# LAYERS SHOWN
# layer, datatype, fill colour; drawn bottom first
LAYERS = [
    (31, 0, 0x9fc5e8),  # NWell
    (1, 0, 0x38a838),  # Activ
    (5, 0, 0xd03030),  # GatPoly
    (128, 0, 0xe0a020),  # PolyRes
    (8, 0, 0x4060d0),  # Metal1
    (10, 0, 0xa050c0),  # Metal2
    (30, 0, 0x20a0a0),  # Metal3
    (67, 0, 0x909090),  # Metal5
    (36, 0, 0xc08040),  # MIM
    (126, 0, 0xe0c040),  # TopMetal1
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for number, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2 if number in (67, 126, 36) else 0
    props.transparent = number in (67, 126, 36, 31)
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 560)
