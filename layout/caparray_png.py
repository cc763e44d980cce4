#!/usr/bin/env python3
"""Generates doc/caparray_layout.png, a picture of the drawn capacitor array,
from build/layout/caparray.gds (make layout-caparray first). Run with
$PYTHON_EXE, which has the klayout module."""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/caparray.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/caparray_layout.png"

# metal2 to metal5 and capm, as GDS layer/datatype with a colour each
layers = [
    ("69/20", 0x4060ff),  # metal2, bottom-plate tracks
    ("70/20", 0x30a0ff),  # metal3, bottom plates and buses
    ("89/44", 0xff8000),  # capm
    ("71/20", 0x40c040),  # metal4, top-plate patches and vss shields
    ("72/20", 0xd03030),  # metal5, top-plate straps
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for source, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = source
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 600)
