# Bias core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bias_core_layout.png"
LABEL = (69, 5)
SCALE_UM = 50
WIDTH = 1000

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
cell = view.cellview(0).cell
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
view.set_config("ruler-color", "#000000")
view.set_config("ruler-halo", "false")
view.set_config("default-font-size", "2")

# Find the port labels of the top cell
ports = []
for shape in cell.shapes(layout.layer(*LABEL)).each():
    if shape.is_text():
        ports.append((shape.text_string, shape.text.trans.disp.to_dtype(layout.dbu)))
bounds = cell.dbbox()
print(f"bias_core: {bounds.width():.2f} um wide and {bounds.height():.2f} um high, ports "
      + " ".join(name for name, _ in ports))


def note(text, start, end, style):
    annotation = lay.Annotation()
    annotation.p1, annotation.p2 = start, end
    annotation.fmt = text
    annotation.style = style
    return annotation


# Name each port at the left edge, spread out so that neighbouring tracks stay readable
margin = 0.14 * bounds.width()
ports.sort(key=lambda port: port[1].y)
spacing = bounds.height() / max(len(ports), 1)
for n, (name, at) in enumerate(ports):
    spot = db.DPoint(bounds.left - margin, bounds.bottom + spacing * (n + 0.5))
    annotation = note(name, spot, at, lay.Annotation.StyleArrowEnd)
    annotation.outline = lay.Annotation.OutlineDiag
    annotation.main_position = lay.Annotation.PositionP1
    annotation.main_xalign = lay.Annotation.AlignRight
    view.insert_annotation(annotation)

# Draw the scale bar under the right end of the cell
bar_y = bounds.bottom - 0.05 * bounds.height()
view.insert_annotation(note(f"{SCALE_UM} um", db.DPoint(bounds.right - SCALE_UM, bar_y),
                            db.DPoint(bounds.right, bar_y), lay.Annotation.StyleRuler))

# Save a small picture of the cell and its notes
frame = db.DBox(bounds.left - 1.5 * margin, bar_y - 0.06 * bounds.height(), bounds.right + 0.03 * bounds.width(),
                bounds.top + 0.03 * bounds.height())
view.save_image_with_options(PNG, WIDTH, round(WIDTH * frame.height() / frame.width()), 0, 0, 0, frame, False)
print(f"bias_core: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
