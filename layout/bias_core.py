# Bias core layout
import os
import sys

import klayout.db as db

# Look for the kit under the working folder too, because the rule tests draw spoiled copies of this script elsewhere
sys.path.append("layout")
from kit import SD, SPINE, Drawing, grid

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"

DUMMY = 2.0    # width of a row's end dummy
OVERHANG = 0.25  # gate poly past the diffusion at a row's end
WELL_MARGIN = 3.0  # diffusion inside its well, kept for well proximity

# Keep lone met1 pads at their drawn 0.084 um2, which meets the 0.083 um2 rule without growing them
draw = Drawing("bias_core", pad_area=0)

# Copy the kit's PNP into the layout
library = db.Layout()
library.read(KIT_GDS)
pnp_cell = draw.layout.create_cell(PNP)
pnp_cell.copy_tree(library.cell(PNP))


# Met3 spines between channels

def spine(net, x, channels, ends=()):
    """A met3 line joining the net's tracks in several channels."""
    heights = list(ends)
    for channel in channels:
        channel.pins[net].append(x)
        draw.via2(x, channel.lane[net])
        heights.append(channel.lane[net])
    draw.rect("met3", x - 0.25, min(heights) - 0.25, x + 0.25, max(heights) + 0.25)


# Devices

def single(x, y, width, length, bottom_net, top_net, gate_net):
    """One MOS with its gate contact beside it; each net is a (channel, name) pair."""
    bottom, top = draw.column(x, y, width, [length])
    centre = draw.gate(x - 0.3, x + width + 0.3, y + SD, length, pad=x + width + 0.9)
    draw.stub(*bottom_net, x + width / 2, bottom)
    draw.stub(*top_net, x + width / 2, top)
    draw.stub(*gate_net, x + width + 0.9, centre)


def end_dummy(x, y, lengths, pad):
    """An end dummy of DUMMY width with its gates and nodes joined by a met1 bar at x = pad; returns its nodes."""
    nodes = draw.column(x, y, DUMMY, lengths)
    at = y + SD
    for length in lengths:
        draw.gate(x - OVERHANG, x + DUMMY + OVERHANG, at, length, pad=pad)
        at += length + SD
    for node in nodes:
        draw.rect("met1", pad, node - 0.15, x + DUMMY / 2, node + 0.15)
    draw.rect("met1", pad - 0.16, nodes[0] - 0.15, pad + 0.16, nodes[-1] + 0.15)
    return nodes


def jumper(x1, x2, y):
    draw.rect("met1", x1, y - 0.3, x2, y + 0.3)


def serpentine(units, first_bottom=True):
    """Join units in series, alternating between bottom and top heads."""
    for n in range(len(units) - 1):
        at_bottom = (n % 2 == 0) == first_bottom
        jumper(units[n][0], units[n + 1][0], units[n][1 if at_bottom else 2])


def pnp_array(x, y, size, actives):
    """A size x size array of the kit's PNP at a 7 um pitch; cells not in actives are dummies shorted in li."""
    span = 7 * (size - 1) + 6.7
    mesh = db.Region(db.Box(grid(x + 0.13), grid(y + 0.13), grid(x + span - 0.13), grid(y + span - 0.13)))
    implant = db.Region(db.Box(grid(x), grid(y), grid(x + span), grid(y + span)))
    for i in range(size):
        for j in range(size):
            cx, cy = x + 7 * i, y + 7 * j
            draw.top.insert(db.CellInstArray(pnp_cell.cell_index(), db.Trans(grid(cx), grid(cy))))
            implant -= db.Region(db.Box(grid(cx + 0.765), grid(cy + 0.765), grid(cx + 5.935), grid(cy + 5.935)))
            if (i, j) in actives:
                mesh -= db.Region(db.Box(grid(cx + 1.305), grid(cy + 1.305), grid(cx + 5.395), grid(cy + 5.395)))
                draw.cuts("via1", cx + 1.9, cy + 1.9, cx + 4.8, cy + 4.8, 0.15, 0.45)
                draw.rect("met2", cx + 1.825, cy + 1.825, cx + 4.875, cy + 4.875)
    draw.shapes("li").insert(mesh)
    draw.shapes("psdm").insert(implant)

    # Tie the mesh down along the bottom collector ring
    for i in range(size):
        cx = x + 7 * i + 3.35
        draw.cuts("mcon", cx - 1.2, y + 0.29, cx + 1.2, y + 0.46, 0.17, 0.19)
        draw.rect("met1", cx - 1.3, y + 0.2, cx + 1.3, y + 0.55)
    return [(x + 7 * i + 3.35, y + 0.375) for i in range(size)]


def riser(x, y):
    """Via2 array from an emitter's met2 up to met3."""
    draw.cuts("via2", x - 0.5, y - 0.5, x + 0.5, y + 0.5, 0.2, 0.3)
    draw.rect("met3", x - 0.6, y - 0.6, x + 0.6, y + 0.6)


# Plan rows and channels, bottom up: ground rail, resistors and PNP arrays, wiring, NMOS rows, PMOS band
ground = draw.channel(0, ["VSSA"])
R_BODY = 4.58
wiring = draw.channel(57.6, ["kick_p", "kick_c", "pc_p", "pc_c", "pg_p", "pg_c", "sense_p", "sense_c",
                             "r1_top", "r2_top", "r1_bottom", "q1", "q3", "VSSA"])
Y_N2 = wiring.top + 1.5
Y_N1 = Y_N2 + 20.58 + 3.8
Y_P = Y_N1 + 20.58 + 8.9
supply = draw.channel(Y_P + 20.58 + 0.35, ["VDDA"])


print("bias_core: drawing the resistor strings and PNP arrays")


# Start-up sense strings, 33 and 38 units of w = 0.35, l = 50
def sense_string(x, count, net):
    units = draw.resistor_array(x, R_BODY, 1.0, count, 0.35, 50)
    serpentine(units)
    draw.stub(wiring, net, units[0][0], units[0][2])
    last = units[-1]
    if count % 2:
        draw.stub(ground, "VSSA", last[0], last[1])
    else:
        draw.stub(wiring, "VSSA", last[0], last[2])


sense_string(14, 33, "sense_p")
sense_string(175, 38, "sense_c")

# Sooch bias strings, 10 and 12 units, between dummies
R_TOP = R_BODY + 50 - 19.5
bias = draw.resistor_array(50, R_TOP, 2.0, 24, 1.41, 19.5)
serpentine(bias[1:11])
serpentine(bias[11:23])
for unit, net in ((bias[1], "pg_p"), (bias[10], "pc_p"), (bias[11], "pg_c"), (bias[22], "pc_c")):
    draw.stub(wiring, net, unit[0], unit[2])


def dummy(unit):
    draw.stub(ground, "VSSA", unit[0], unit[1])
    draw.stub(wiring, "VSSA", unit[0], unit[2])


dummy(bias[0])
dummy(bias[23])

# R1 and R2 interdigitated: R2 x 8, R1, R2 x 16, R1, R2 x 8, between dummies
matched = draw.resistor_array(100, R_TOP, 2.0, 36, 1.41, 19.5)
r1 = [matched[9], matched[26]]
r2 = matched[1:9] + matched[10:26] + matched[27:35]
for n in range(len(r2) - 1):
    at_bottom = n % 2 == 0
    left, right = r2[n], r2[n + 1]
    y = left[1 if at_bottom else 2]
    if right[0] - left[0] > 2.5:
        # Hop over an R1 unit on met2
        draw.via1(left[0], y)
        draw.via1(right[0], y)
        draw.rect("met2", left[0] - 0.16, y - 0.3, right[0] + 0.16, y + 0.3)
    else:
        jumper(left[0], right[0], y)
draw.stub(wiring, "r2_top", r2[0][0], r2[0][2])
draw.stub(wiring, "VSSA", r2[-1][0], r2[-1][2])
draw.via1(r1[0][0], r1[0][1])
draw.via1(r1[1][0], r1[1][1])
draw.rect("met2", r1[0][0] - 0.16, r1[0][1] - 0.3, r1[1][0] + 0.16, r1[0][1] + 0.3)
draw.stub(wiring, "r1_top", r1[0][0], r1[0][2])
draw.stub(wiring, "r1_bottom", r1[1][0], r1[1][2])
dummy(matched[0])
dummy(matched[35])

# PNP arrays ringed by dummies, Q1 and its eight Q2 inside a 5 x 5 array and Q3 inside a 3 x 3
# The 5 x 5 array is taller than the space under the short strings, so it sits right of the CTAT sense string.
PNP_Y = 4.0
PTAT_PNP = 216.0
CTAT_PNP = 141.5
inside = [(i, j) for i in range(1, 4) for j in range(1, 4)]
for x, size, actives in ((PTAT_PNP, 5, inside), (CTAT_PNP, 3, [(1, 1)])):
    for tie in pnp_array(x, PNP_Y, size, actives):
        draw.stub(ground, "VSSA", *tie)

# Join the Q2 emitters in a met2 ring and raise the emitters to the wiring channel
for i, j, di, dj in ((1, 1, 2, 0), (1, 3, 2, 0), (1, 1, 0, 2), (3, 1, 0, 2)):
    x, y = PTAT_PNP + 7 * i, PNP_Y + 7 * j
    draw.rect("met2", x + 1.825, y + 1.825, x + 7 * di + 4.875, y + 7 * dj + 4.875)
emitters = ((PTAT_PNP + 14, PNP_Y + 14, "q1"), (CTAT_PNP + 7, PNP_Y + 7, "q3"), (PTAT_PNP + 7, PNP_Y + 21, "r1_bottom"))
for x, y, net in emitters:
    riser(x + 3.35, y + 3.35)
    spine(net, x + 3.35, [wiring], [y + 3.35])


def core(x0, tag, q, rtop, bypass_side, cancel_side):
    """One bootstrap core with its start-up leg; tag is p (PTAT) or c (CTAT), the sides those of its pc and rtop MIMs.

    Returns the left end of the PMOS band and the right ends of the PMOS band and of the NMOS rows.
    """
    mid = draw.channel(Y_N2 + 20.58 + 0.6, ["VSSA", "q", "rtop"])
    upper = draw.channel(Y_N1 + 20.58 + 0.6, ["pg", "VDDA", "VSSA", "kick", "inj", "gate", "sense", "pc"])
    x_n = x0 + 16.0
    pitch = 25.8
    row_end = x_n + 4 * pitch - 0.8

    # NMOS pair, ABBA over BAAB, W = 4 x 25, L = 20
    for row, y, order in ((1, Y_N1, "ABBA"), (2, Y_N2, "BAAB")):
        for k, kind in enumerate(order):
            x = x_n + k * pitch
            bottom, upper_node = draw.column(x, y, 25, [20])
            drain, source = ("kick", "q") if kind == "A" else ("pc", "rtop")
            if row == 1:
                draw.stub(upper, drain, x + 15, upper_node)
                draw.stub(mid, source, x + 5, bottom)
            else:
                draw.stub(mid, source, x + 20, upper_node)
                draw.stub(wiring, {"kick": f"kick_{tag}", "pc": f"pc_{tag}"}[drain], x + 12.5, bottom)

        # Contact the gate in the middle gap, because dummies close both ends of the row
        centre = draw.gate(x_n - OVERHANG, row_end + OVERHANG, y + SD, 20)
        gap = x_n + 2 * pitch - 0.4
        draw.poly_contact(gap, centre)
        if row == 1:
            draw.stub(upper, "kick", gap, centre)
        else:
            draw.stub(wiring, f"kick_{tag}", gap, centre)

        # Close the row with dummies tied to VSSA
        left = x_n - 0.8 - DUMMY
        end_dummy(left, y, [20], left - 0.9)
        draw.rect("met1", x0 + 10, centre - 0.15, left - 0.9, centre + 0.15)
        nodes = end_dummy(row_end + 0.8, y, [20], row_end + 0.8 + DUMMY + 0.9)
        draw.stub(mid, "VSSA", row_end + 0.8 + DUMMY + 0.9, nodes[0] if row == 1 else nodes[1])
    draw.implant("n", x_n - 0.8 - DUMMY, Y_N2, row_end + 0.8 + DUMMY, Y_N2 + 20.58)

    # Start-up release and inverter NMOS beside the upper row
    x = row_end + 0.8 + DUMMY + 1.8
    single(x, Y_N1, 2, 4, (mid, "VSSA"), (upper, "gate"), (upper, "sense"))
    x += 3.95
    single(x, Y_N1, 1, 1, (mid, "VSSA"), (upper, "inj"), (upper, "gate"))
    n_end = x + 1.0
    draw.implant("n", x_n - 0.8 - DUMMY, Y_N1, n_end, Y_N1 + 20.58)

    # Tap the substrate beside, between, above and below the NMOS rows
    # Only the vertical strip has metal; the others are contacted in li, so that
    # the met1 stubs of the channels can cross them.
    for x1, y1, x2, y2 in ((x0 + 9.75, Y_N2 - 0.95, x0 + 10.25, Y_N1 + 21.45), (x0 + 9.75, Y_N2 - 0.95, x + 1, Y_N2 - 0.5),
                           (x0 + 9.75, Y_N2 + 22.25, x + 1, Y_N2 + 22.7), (x0 + 9.75, Y_N1 + 21.0, x + 1, Y_N1 + 21.45)):
        draw.tap_strip("p", x1, y1, x2, y2)
        along = y2 - y1 < 1
        draw.contacts((x0 + 10.45 if along else x1) + 0.165, y1 + 0.14, x2 - 0.165, y2 - 0.14, metal=not along)
    draw.rect("met1", x0 + 9.85, wiring.lane["VSSA"], x0 + 10.15, upper.lane["VSSA"])
    for channel in (wiring, mid, upper):
        draw.via1(x0 + 10, channel.lane["VSSA"])
        channel.pins["VSSA"].append(x0 + 10)

    # PMOS mirror, DOODDOOD main and cascode stacks
    inner = draw.channel(Y_P + 2.6, ["so", "sd"])
    for k, kind in enumerate("DOODDOOD"):
        x = x_n + k * 8.8
        bottom, middle, upper_node = draw.column(x, Y_P, 8, [1, 8])
        draw.stub(upper, "pg" if kind == "D" else "kick", x + 2, bottom)
        draw.stub(inner, "sd" if kind == "D" else "so", x + 6, middle)
    draw.tracks(inner)
    p_end = x_n + 7 * 8.8 + 8

    # Contact the cascode gate in the middle gap and the main gate in two gaps either side
    cascode = draw.gate(x_n - OVERHANG, p_end + OVERHANG, Y_P + SD, 1)
    main = draw.gate(x_n - OVERHANG, p_end + OVERHANG, Y_P + 2 * SD + 1, 8)
    for k, net, centre in ((3, "pc", cascode), (1, "pg", main), (5, "pg", main)):
        gap = x_n + k * 8.8 + 8.4
        draw.poly_contact(gap, centre)
        draw.stub(upper, net, gap, centre)

    # Close the row with dummies, tied to VDDA through the source strip
    p_left = x_n - 0.8 - DUMMY
    end_dummy(p_left, Y_P, [1, 8], p_left - 0.9)
    end_dummy(p_end + 0.8, Y_P, [1, 8], p_end + 0.8 + DUMMY + 0.9)

    # Start-up sense copy beyond the dummy, with its own gate contact
    x_sense = p_end + 0.8 + DUMMY + 2.1
    bottom, upper_node = draw.column(x_sense, Y_P + SD + 1, 8, [8])
    draw.stub(upper, "sense", x_sense + 2, bottom)
    draw.rect("met1", p_left - 1.06, upper_node - 0.115, x_sense + 8, upper_node + 0.115)
    for x in (x_n + 4, x_n + 40, x_sense + 4):
        draw.stub(supply, "VDDA", x, upper_node)
    pad = x_sense + 8.9
    centre = draw.gate(x_sense - OVERHANG, pad, Y_P + 2 * SD + 1, 8, pad=pad)
    draw.stub(upper, "pg", pad, centre)

    # Start-up pull-up chain, six W = 0.42, L = 20 in series with their gates at VSSA
    x_up = pad + 2.1
    ups = []
    for k in range(6):
        x = x_up + k * 1.22
        ups.append((x + 0.21, *draw.column(x, Y_P, 0.42, [20])))
    centre = draw.gate(x_up - 1.2, x_up + 5 * 1.22 + 0.72, Y_P + SD, 20, pad=x_up - 0.9)
    draw.stub(upper, "VSSA", x_up - 0.9, centre)
    draw.stub(upper, "VDDA", ups[0][0], ups[0][1])
    for k in range(5):
        jumper(ups[k][0], ups[k + 1][0], ups[k][2 if k % 2 == 0 else 1])
    draw.stub(upper, "gate", ups[5][0], ups[5][1])

    # Start-up inverter PMOS and injection device
    x = x_up + 6 * 1.22 + 0.5
    single(x, Y_P, 1, 1, (upper, "inj"), (supply, "VDDA"), (upper, "gate"))
    x += 2.95
    single(x, Y_P, 1, 4, (upper, "kick"), (supply, "VDDA"), (upper, "inj"))
    x_end = x + 1.0
    draw.implant("p", p_left, Y_P, x_end, Y_P + 20.58)

    # Tap the well under the PMOS rows
    draw.tap_strip("n", p_left, Y_P - 1.125, x_end, Y_P - 0.675)
    draw.contacts(p_left + 0.165, Y_P - 0.985, x_end - 0.165, Y_P - 0.815, metal=False)
    for k in (0, 3, 7):
        x = x_n + 6 + 8.8 * k
        draw.rect("mcon", x - 0.085, Y_P - 0.985, x + 0.085, Y_P - 0.815)
        draw.rect("met1", x - 0.15, Y_P - 1.045, x + 0.15, Y_P - 0.755)
        draw.stub(upper, "VDDA", x, Y_P - 0.9)

    # MIMs to VDDA on one met3 plate over the PMOS band, clear of the kick track, cancellation then bypass
    bottom = upper.top + 0.5
    left = x_n + 0.5
    bypass = left + cancel_side + 1.0

    # Keep met4 to a strip at the left edge, because Magic counts met4 over the met3 plate as
    # wiring capacitance beside the MIM
    draw.mim(left, bottom, cancel_side, cancel_side, reach=1.6)
    draw.mim(bypass, bottom, bypass_side, bypass_side, reach=1.6)
    plate_top = bottom + max(bypass_side, cancel_side) + 0.2
    draw.rect("met3", left - 0.2, bottom - 0.2, bypass + bypass_side + 0.2, plate_top)
    spines = {net: x0 + 0.5 + n * SPINE for n, net in enumerate(["VSSA", "q", "rtop", "sense", "pg", "kick", "pc", "VDDA"])}
    draw.rect("met3", spines["VDDA"], Y_P + 2.5, left, Y_P + 3.5)

    # Take the top plates to their spines on met4, the bypass over the cancellation MIM
    ties = {"rtop": bottom + cancel_side / 2, "pc": bottom + cancel_side + 3.0}
    for net, plate in (("rtop", left), ("pc", bypass)):
        draw.rect("met4", spines[net] - 0.25, ties[net] - 0.5, plate + 1.0, ties[net] + 0.5)
        draw.rect("via3", spines[net] - 0.1, ties[net] - 0.1, spines[net] + 0.1, ties[net] + 0.1)

    # Join the channels with spines
    spine("VSSA", spines["VSSA"], [ground, wiring, mid, upper])
    for net, channel, name in (("q", mid, q), ("rtop", mid, rtop), ("sense", upper, f"sense_{tag}"),
                               ("pg", upper, f"pg_{tag}"), ("kick", upper, f"kick_{tag}"), ("pc", upper, f"pc_{tag}")):
        spine(net, spines[net], [channel], [wiring.lane[name]] + ([ties[net]] if net in ties else []))
        draw.via2(spines[net], wiring.lane[name])
        wiring.pins[name].append(spines[net])
    spine("VDDA", spines["VDDA"], [upper, supply])
    draw.tracks(mid)
    draw.tracks(upper)
    return p_left, x_end, n_end


print("bias_core: drawing the PTAT core")
p_left, _, p_right = core(0, "p", "q1", "r1_top", 35.0, 16.5)
print("bias_core: drawing the CTAT core")
_, c_end, c_right = core(round(p_right + 1.5), "c", "q3", "r2_top", 59.0, 17.0)

# Tap the well along the supply track
draw.tap_strip("n", p_left, supply.lane["VDDA"] - 0.225, c_end, supply.lane["VDDA"] + 0.225)
draw.contact_row(p_left + 0.12, c_end - 0.12, supply.lane["VDDA"])
for x in range(round(p_left) + 2, int(c_end), 10):
    draw.via1(x, supply.lane["VDDA"])
    supply.pins["VDDA"].append(x)

# Keep every diffusion WELL_MARGIN inside the well and inside the high-voltage marker
well = db.Box(grid(p_left - WELL_MARGIN), grid(Y_P - 1.125 - WELL_MARGIN), grid(c_end + WELL_MARGIN),
              grid(supply.lane["VDDA"] + 0.225 + WELL_MARGIN))
draw.shapes("nwell").insert(well)
draw.rect("hvi", 9.75 - WELL_MARGIN, Y_N2 - 0.95 - WELL_MARGIN, max(c_right, c_end) + WELL_MARGIN + 0.5,
          well.top / 1000 + 0.5)

for channel in (ground, wiring, supply):
    draw.tracks(channel)

# Label the ports
draw.label("VDDA", 20, supply.lane["VDDA"])
draw.label("VSSA", 20, ground.lane["VSSA"])
for net in ("pg_p", "pc_p", "pg_c", "pc_c"):
    draw.label(net, min(wiring.pins[net]) + 0.2, wiring.lane[net])

draw.write(OUT)
print(f"bias_core: wrote {OUT}")
