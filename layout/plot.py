# Layout picture
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bias_core_layout.png"
# The script and commit that drew the GDS, printed under the scale bar
SOURCE = sys.argv[3] if len(sys.argv) > 3 else None
if not SOURCE:
    sys.exit("error: give the script and commit that drew the GDS as the third argument")
WIDTH = 1100

# Layers shown, bottom up, with their colours
SHOWN = [
    ((64, 20), 0xd8e8d0, "nwell"), ((65, 20), 0x40a040, "diff"), ((65, 44), 0x80c080, "tap"),
    ((66, 20), 0xd03030, "poly"), ((66, 13), 0xf0a0a0, "poly resistor"), ((68, 20), 0x3050d0, "met1"),
    ((69, 20), 0xc040c0, "met2"), ((70, 20), 0xe08020, "met3"), ((89, 44), 0x806040, "capm"),
]
LABELS = (69, 5)
SCALE = (255, 0)

# Load the layout
view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()

# Draw a scale bar of a round length under the cell
step = 10 ** math.floor(math.log10(box.width() / 6))
length = max(size * step for size in (1, 2, 5) if size * step <= box.width() / 6)
bar = layout.layer(*SCALE)
bottom = box.bottom - box.height() * 0.04
top.shapes(bar).insert(db.DBox(box.left, bottom, box.left + length, bottom + box.height() * 0.008))
top.shapes(bar).insert(db.DText(f"{length:g} um", box.left + length * 1.1, bottom))
top.shapes(bar).insert(db.DText(f"drawn by {SOURCE}", box.right - box.width() * 0.45, bottom))

# Colour the layers, with the port names and the scale bar on top
for (number, datatype), colour, name in SHOWN + [(LABELS, 0x000000, "port names"), (SCALE, 0x000000, "scale")]:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = {"nwell": 0, "poly resistor": 0, "diff": 5, "tap": 5, "poly": 9, "capm": 9,
                                 "scale": 0}.get(name, 1)
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")

# Save a small picture of the cell and its scale bar, with the cell's own aspect
frame = box.enlarged(box.width() * 0.02, box.height() * 0.02) + db.DPoint(box.left, bottom - box.height() * 0.03)
height = round(WIDTH * frame.height() / frame.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, frame, False)
print(f"{top.name}: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
