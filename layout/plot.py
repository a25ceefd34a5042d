# Bias core layout picture
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bias_core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small picture
view.save_image_with_options(PNG, 1000, 620, 0, 0, 0, view.box(), True)
print(f"bias_core: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
