#!/usr/bin/env python3
# Layout picture of ovf_core
# Makes doc/core_layout.png from the built GDS (build/gds/ovf_core.gds) with KLayout's layer colours.
import os
import sys

import klayout.lay as lay

GDS = "build/gds/ovf_core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130.lyp")

view = lay.LayoutView()
view.load_layout(GDS)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 900, 850)
print(f"plot.py: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
