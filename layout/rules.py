# Matching rules for the bias core layout
import sys

import klayout.db as db

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
WELL_MARGIN = 3.0
PNP_PITCH = 7.0

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
failures = []


def own(layer):
    return db.Region(top.shapes(layout.layer(*layer)))


def um(value):
    return value * layout.dbu


# Check every diffusion in the n-well for its distance to the well edge
wells = own((64, 20)).merged()
diffusion = own((65, 20)) + own((65, 44))
inside = diffusion.interacting(wells)
print(f"rules: {inside.count()} diffusions and taps inside the n-well")
for shape in inside.each():
    box = shape.bbox()
    well = next(w.bbox() for w in wells.each() if w.bbox().overlaps(box))
    margin = um(min(box.left - well.left, well.right - box.right, box.bottom - well.bottom, well.top - box.top))
    if margin < WELL_MARGIN - 1e-6:
        failures.append(f"diffusion at ({um(box.left):.2f}, {um(box.bottom):.2f}) only {margin:.2f} um inside its well")

# Check every diffusion outside it for its distance to the well
outside = diffusion.not_interacting(wells)
near = outside.interacting(wells.sized(round(WELL_MARGIN / layout.dbu) - 1))
print(f"rules: {outside.count()} diffusions and taps outside the n-well")
for shape in near.each():
    box = shape.bbox()
    failures.append(f"diffusion at ({um(box.left):.2f}, {um(box.bottom):.2f}) closer than {WELL_MARGIN} um to the n-well")

# Check that every wired PNP is ringed by eight others
places = set()
wired = []
cuts = own((68, 44))
for instance in top.each_inst():
    if instance.cell.name != PNP:
        continue
    box = instance.bbox()
    place = (round(um(box.left) / PNP_PITCH * 2), round(um(box.bottom) / PNP_PITCH * 2))
    places.add(place)
    if not cuts.interacting(db.Region(box)).is_empty():
        wired.append((place, box))
print(f"rules: {len(places)} PNP units, {len(wired)} of them wired")
for (i, j), box in wired:
    missing = [(di, dj) for di in (-2, 0, 2) for dj in (-2, 0, 2) if (i + di, j + dj) not in places]
    if missing:
        failures.append(f"PNP at ({um(box.left):.2f}, {um(box.bottom):.2f}) has {len(missing)} neighbours missing")
if not wired:
    failures.append("no wired PNP found")

for failure in failures:
    print(f"rules: {failure}")
print(f"rules: {'FAIL' if failures else 'PASS'} {GDS}")
sys.exit(1 if failures else 0)
