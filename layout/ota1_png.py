"""Generates doc/ota1_layout.png from build/layout/ota1.gds (run make layout-ota1 first)."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota1_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 760, 900)
