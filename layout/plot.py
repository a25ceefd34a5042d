# Bias core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bias_core_layout.png"

# Layers shown, bottom up, with their colours
SHOWN = [
    ((64, 20), 0xd8e8d0, "nwell"), ((65, 20), 0x40a040, "diff"), ((65, 44), 0x80c080, "tap"),
    ((66, 20), 0xd03030, "poly"), ((66, 13), 0xf0a0a0, "poly resistor"), ((68, 20), 0x3050d0, "met1"),
    ((69, 20), 0xc040c0, "met2"), ((70, 20), 0xe08020, "met3"), ((89, 44), 0x806040, "capm"),
]

# Load the layout and colour it
view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for (number, datatype), colour, name in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = {"nwell": 0, "poly resistor": 0, "diff": 5, "tap": 5, "poly": 9, "capm": 9}.get(name, 1)
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small picture
view.save_image_with_options(PNG, 1100, 680, 0, 0, 0, view.box(), False)
print(f"bias_core: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
