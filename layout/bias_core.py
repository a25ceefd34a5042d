# Bias core layout
import os
import sys

import klayout.db as db

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = (69, 5)

SD = 0.29      # contacted source or drain strip
LANE = 0.9     # track pitch in a channel
SPINE = 1.2    # pitch of the vertical met3 lines
DUMMY = 2.0    # width of a row's end dummy
OVERHANG = 0.25  # gate poly past the diffusion at a row's end
WELL_MARGIN = 3.0  # diffusion inside its well, kept for well proximity

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias_core")
kit = db.Layout()
kit.read(KIT_GDS)
pnp_cell = layout.create_cell(PNP)
pnp_cell.copy_tree(kit.cell(PNP))


def grid(value):
    return round(value * 200) * 5


def rect(layer, x1, y1, x2, y2):
    box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def region(layer, shapes):
    top.shapes(layout.layer(*LAYERS[layer])).insert(shapes)


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a box with square cuts, centred; returns the box that they span."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size + 1e-6) // pitch) + 1)
    ny = max(1, int((y2 - y1 - size + 1e-6) // pitch) + 1)
    left = grid((x1 + x2 - nx * pitch + space) / 2) / 1000
    bottom = grid((y1 + y2 - ny * pitch + space) / 2) / 1000
    for i in range(nx):
        for j in range(ny):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return left, bottom, left + nx * pitch - space, bottom + ny * pitch - space


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.Text(text, grid(x), grid(y)))


# Contacts and vias

def contacts(x1, y1, x2, y2, metal=True):
    """Licon, li, mcon and met1 over a diffusion or tap strip that runs along its longer side."""
    left, bottom, right, upper = cuts("licon", x1, y1, x2, y2, 0.17, 0.17)
    wide, single = right - left > upper - bottom, abs(right - left - (upper - bottom)) < 1e-6
    ends = (0.08, 0.08) if single else (0.08, 0) if wide else (0, 0.08)
    rect("li", left - ends[0], bottom - ends[1], right + ends[0], upper + ends[1])
    if not metal:
        return
    left, bottom, right, upper = cuts("mcon", left, bottom, right, upper, 0.17, 0.19)
    ends = (0.06, 0.06) if single else (0.06, 0.03) if wide else (0.03, 0.06)
    rect("met1", left - ends[0], bottom - ends[1], right + ends[0], upper + ends[1])


def contact_row(x1, x2, y):
    contacts(x1, y - 0.085, x2, y + 0.085)


def poly_contact(x, y):
    rect("poly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# Channels of horizontal met2 tracks, met1 stubs and met3 spines

class Channel:
    def __init__(self, bottom, nets):
        self.lane = {net: bottom + 0.7 + LANE * (len(nets) - 1 - n) for n, net in enumerate(nets)}
        self.bottom, self.top = bottom, bottom + 1.4 + LANE * (len(nets) - 1)
        self.pins = {net: [] for net in nets}


def stub(channel, net, x, y):
    """A met1 stub from a terminal at (x, y) to the net's track, with its via."""
    lane = channel.lane[net]
    end = lane + (0.2 if lane > y else -0.2)
    rect("met1", x - 0.15, y, x + 0.15, end)
    via1(x, lane)
    channel.pins[net].append(x)


def spine(net, x, channels, ends=()):
    """A met3 line joining the net's tracks in several channels."""
    heights = list(ends)
    for channel in channels:
        channel.pins[net].append(x)
        via2(x, channel.lane[net])
        heights.append(channel.lane[net])
    rect("met3", x - 0.25, min(heights) - 0.25, x + 0.25, max(heights) + 0.25)


def tracks(channel):
    for net, pins in channel.pins.items():
        if pins:
            lane = channel.lane[net]
            rect("met2", min(pins) - 0.25, lane - 0.2, max(pins) + 0.25, lane + 0.2)


# Devices

def column(x, y, width, lengths):
    """A MOS diffusion column with series gates along y; returns the centres of its nodes."""
    nodes, at = [], y
    for length in lengths + [None]:
        nodes.append(at + SD / 2)
        contact_row(x + 0.12, x + width - 0.12, at + SD / 2)
        at += SD + (length or 0)
    rect("diff", x, y, x + width, at)
    return nodes


def gate(x1, x2, y, length, pad=None):
    """Gate poly across x1..x2 from y, with a contact at x = pad; returns its centre."""
    if pad is not None:
        x1, x2 = min(x1, pad - 0.25), max(x2, pad + 0.25)
        poly_contact(pad, y + length / 2)
    rect("poly", x1, y, x2, y + length)
    return y + length / 2


def single(x, y, width, length, bottom_net, top_net, gate_net):
    """One MOS with its gate contact beside it; each net is a (channel, name) pair."""
    bottom, top = column(x, y, width, [length])
    centre = gate(x - 0.3, x + width + 0.3, y + SD, length, pad=x + width + 0.9)
    stub(*bottom_net, x + width / 2, bottom)
    stub(*top_net, x + width / 2, top)
    stub(*gate_net, x + width + 0.9, centre)


def end_dummy(x, y, lengths, pad):
    """An end dummy of DUMMY width with its gates and nodes joined by a met1 bar at x = pad; returns its nodes."""
    nodes = column(x, y, DUMMY, lengths)
    at = y + SD
    for length in lengths:
        gate(x - OVERHANG, x + DUMMY + OVERHANG, at, length, pad=pad)
        at += length + SD
    for node in nodes:
        rect("met1", pad, node - 0.15, x + DUMMY / 2, node + 0.15)
    rect("met1", pad - 0.16, nodes[0] - 0.15, pad + 0.16, nodes[-1] + 0.15)
    return nodes


def resistor(x, y, width, length):
    """One res_high_po unit centred on x with its body from y; returns its head centres."""
    head = 2.08
    rect("poly", x - width / 2, y - head, x + width / 2, y + length + head)
    rect("polyres", x - width / 2, y, x + width / 2, y + length)
    slots = [x - 0.355, x + 0.355] if width > 1 else [x]
    centres = []
    for start in (y - 2.0, y + length):
        for slot in slots:
            rect("licon", slot - 0.095, start, slot + 0.095, start + 2.0)
        rect("li", x - width / 2, start - 0.08 * (start > y), x + width / 2, start + 2.0 + 0.08 * (start < y))
        left, bottom, right, upper = cuts("mcon", x - width / 2 + 0.08, start + 0.03, x + width / 2 - 0.08,
                                          start + 1.97, 0.17, 0.19)
        rect("met1", left - 0.04, bottom - 0.06, right + 0.04, upper + 0.06)
        centres.append(start + 1.0)
    return centres


def resistor_array(x, y, pitch, count, width, length):
    """Units at a fixed pitch under shared implant, rpm and npc; returns (x, bottom, top) of each."""
    units = [(x + n * pitch, *resistor(x + n * pitch, y, width, length)) for n in range(count)]
    left, right = x - width / 2, x + (count - 1) * pitch + width / 2
    bottom, upper = y - 2.08, y + length + 2.08
    rect("psdm", left - 0.11, bottom - 0.11, right + 0.11, upper + 0.11)
    rect("npc", left - 0.095, bottom - 0.095, right + 0.095, upper + 0.095)
    rect("rpm", left - 0.46, bottom - 0.2, right + 0.46, upper + 0.2)
    return units


def jumper(x1, x2, y):
    rect("met1", x1, y - 0.3, x2, y + 0.3)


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
            top.insert(db.CellInstArray(pnp_cell.cell_index(), db.Trans(grid(cx), grid(cy))))
            implant -= db.Region(db.Box(grid(cx + 0.765), grid(cy + 0.765), grid(cx + 5.935), grid(cy + 5.935)))
            if (i, j) in actives:
                mesh -= db.Region(db.Box(grid(cx + 1.305), grid(cy + 1.305), grid(cx + 5.395), grid(cy + 5.395)))
                cuts("via1", cx + 1.9, cy + 1.9, cx + 4.8, cy + 4.8, 0.15, 0.45)
                rect("met2", cx + 1.825, cy + 1.825, cx + 4.875, cy + 4.875)
    region("li", mesh)
    region("psdm", implant)

    # Tie the mesh down along the bottom collector ring
    for i in range(size):
        cx = x + 7 * i + 3.35
        cuts("mcon", cx - 1.2, y + 0.29, cx + 1.2, y + 0.46, 0.17, 0.19)
        rect("met1", cx - 1.3, y + 0.2, cx + 1.3, y + 0.55)
    return [(x + 7 * i + 3.35, y + 0.375) for i in range(size)]


def mim(x, y, side):
    """A square cap_mim_m3_1 from (x, y), its top plate taken up to met4 at the left edge; the met3 plate is apart."""
    rect("capm", x, y, x + side, y + side)

    # Keep met4 to one edge, because Magic counts met4 over the met3 plate as wiring capacitance beside the MIM
    rect("met4", x + 0.2, y + 0.2, x + 1.4, y + side - 0.2)
    cuts("via3", x + 0.5, y + 0.5, x + 1.1, y + side - 0.5, 0.2, 1.0)


def riser(x, y):
    """Via2 array from an emitter's met2 up to met3."""
    cuts("via2", x - 0.5, y - 0.5, x + 0.5, y + 0.5, 0.2, 0.3)
    rect("met3", x - 0.6, y - 0.6, x + 0.6, y + 0.6)


# Plan rows and channels, bottom up: ground rail, resistors and PNP arrays, wiring, NMOS rows, PMOS band
ground = Channel(0, ["VSSA"])
R_BODY = 4.58
wiring = Channel(57.6, ["kick_p", "kick_c", "pc_p", "pc_c", "pg_p", "pg_c", "sense_p", "sense_c",
                        "r1_top", "r2_top", "r1_bottom", "q1", "q3", "VSSA"])
Y_N2 = wiring.top + 1.5
Y_N1 = Y_N2 + 20.58 + 3.8
Y_P = Y_N1 + 20.58 + 8.9
supply = Channel(Y_P + 20.58 + 0.35, ["VDDA"])


print("bias_core: drawing the resistor strings and PNP arrays")


# Start-up sense strings, 33 and 38 units of w = 0.35, l = 50
def sense_string(x, count, net):
    units = resistor_array(x, R_BODY, 1.0, count, 0.35, 50)
    serpentine(units)
    stub(wiring, net, units[0][0], units[0][2])
    last = units[-1]
    if count % 2:
        stub(ground, "VSSA", last[0], last[1])
    else:
        stub(wiring, "VSSA", last[0], last[2])


sense_string(14, 33, "sense_p")
sense_string(175, 38, "sense_c")

# Sooch bias strings, 10 and 12 units, between dummies
R_TOP = R_BODY + 50 - 19.5
bias = resistor_array(50, R_TOP, 2.0, 24, 1.41, 19.5)
serpentine(bias[1:11])
serpentine(bias[11:23])
for unit, net in ((bias[1], "pg_p"), (bias[10], "pc_p"), (bias[11], "pg_c"), (bias[22], "pc_c")):
    stub(wiring, net, unit[0], unit[2])


def dummy(unit):
    stub(ground, "VSSA", unit[0], unit[1])
    stub(wiring, "VSSA", unit[0], unit[2])


dummy(bias[0])
dummy(bias[23])

# R1 and R2 interdigitated: R2 x 8, R1, R2 x 16, R1, R2 x 8, between dummies
matched = resistor_array(100, R_TOP, 2.0, 36, 1.41, 19.5)
r1 = [matched[9], matched[26]]
r2 = matched[1:9] + matched[10:26] + matched[27:35]
for n in range(len(r2) - 1):
    at_bottom = n % 2 == 0
    left, right = r2[n], r2[n + 1]
    y = left[1 if at_bottom else 2]
    if right[0] - left[0] > 2.5:
        # Hop over an R1 unit on met2
        via1(left[0], y)
        via1(right[0], y)
        rect("met2", left[0] - 0.16, y - 0.3, right[0] + 0.16, y + 0.3)
    else:
        jumper(left[0], right[0], y)
stub(wiring, "r2_top", r2[0][0], r2[0][2])
stub(wiring, "VSSA", r2[-1][0], r2[-1][2])
via1(r1[0][0], r1[0][1])
via1(r1[1][0], r1[1][1])
rect("met2", r1[0][0] - 0.16, r1[0][1] - 0.3, r1[1][0] + 0.16, r1[0][1] + 0.3)
stub(wiring, "r1_top", r1[0][0], r1[0][2])
stub(wiring, "r1_bottom", r1[1][0], r1[1][2])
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
        stub(ground, "VSSA", *tie)

# Join the Q2 emitters in a met2 ring and raise the emitters to the wiring channel
for i, j, di, dj in ((1, 1, 2, 0), (1, 3, 2, 0), (1, 1, 0, 2), (3, 1, 0, 2)):
    x, y = PTAT_PNP + 7 * i, PNP_Y + 7 * j
    rect("met2", x + 1.825, y + 1.825, x + 7 * di + 4.875, y + 7 * dj + 4.875)
emitters = ((PTAT_PNP + 14, PNP_Y + 14, "q1"), (CTAT_PNP + 7, PNP_Y + 7, "q3"), (PTAT_PNP + 7, PNP_Y + 21, "r1_bottom"))
for x, y, net in emitters:
    riser(x + 3.35, y + 3.35)
    spine(net, x + 3.35, [wiring], [y + 3.35])


def core(x0, tag, q, rtop, bypass_side, cancel_side):
    """One bootstrap core with its start-up leg; tag is p (PTAT) or c (CTAT), the sides those of its pc and rtop MIMs.

    Returns the left end of the PMOS band and the right ends of the PMOS band and of the NMOS rows.
    """
    mid = Channel(Y_N2 + 20.58 + 0.6, ["VSSA", "q", "rtop"])
    upper = Channel(Y_N1 + 20.58 + 0.6, ["pg", "VDDA", "VSSA", "kick", "inj", "gate", "sense", "pc"])
    x_n = x0 + 16.0
    pitch = 25.8
    row_end = x_n + 4 * pitch - 0.8

    # NMOS pair, ABBA over BAAB, W = 4 x 25, L = 20
    for row, y, order in ((1, Y_N1, "ABBA"), (2, Y_N2, "BAAB")):
        for k, kind in enumerate(order):
            x = x_n + k * pitch
            bottom, upper_node = column(x, y, 25, [20])
            drain, source = ("kick", "q") if kind == "A" else ("pc", "rtop")
            if row == 1:
                stub(upper, drain, x + 15, upper_node)
                stub(mid, source, x + 5, bottom)
            else:
                stub(mid, source, x + 20, upper_node)
                stub(wiring, {"kick": f"kick_{tag}", "pc": f"pc_{tag}"}[drain], x + 12.5, bottom)

        # Contact the gate in the middle gap, because dummies close both ends of the row
        centre = gate(x_n - OVERHANG, row_end + OVERHANG, y + SD, 20)
        gap = x_n + 2 * pitch - 0.4
        poly_contact(gap, centre)
        if row == 1:
            stub(upper, "kick", gap, centre)
        else:
            stub(wiring, f"kick_{tag}", gap, centre)

        # Close the row with dummies tied to VSSA
        left = x_n - 0.8 - DUMMY
        end_dummy(left, y, [20], left - 0.9)
        rect("met1", x0 + 10, centre - 0.15, left - 0.9, centre + 0.15)
        nodes = end_dummy(row_end + 0.8, y, [20], row_end + 0.8 + DUMMY + 0.9)
        stub(mid, "VSSA", row_end + 0.8 + DUMMY + 0.9, nodes[0] if row == 1 else nodes[1])
    rect("nsdm", x_n - 0.925 - DUMMY, Y_N2 - 0.125, row_end + 0.925 + DUMMY, Y_N2 + 20.705)
    rect("hvntm", x_n - 0.985 - DUMMY, Y_N2 - 0.185, row_end + 0.985 + DUMMY, Y_N2 + 20.765)

    # Start-up release and inverter NMOS beside the upper row
    x = row_end + 0.8 + DUMMY + 1.8
    single(x, Y_N1, 2, 4, (mid, "VSSA"), (upper, "gate"), (upper, "sense"))
    x += 3.95
    single(x, Y_N1, 1, 1, (mid, "VSSA"), (upper, "inj"), (upper, "gate"))
    rect("nsdm", x_n - 0.925 - DUMMY, Y_N1 - 0.125, x + 1.125, Y_N1 + 20.705)
    rect("hvntm", x_n - 0.985 - DUMMY, Y_N1 - 0.185, x + 1.185, Y_N1 + 20.765)
    n_end = x + 1.0

    # Tap the substrate beside, between, above and below the NMOS rows
    # Only the vertical strip has metal; the others are contacted in li, so that
    # the met1 stubs of the channels can cross them.
    for x1, y1, x2, y2 in ((x0 + 9.75, Y_N2 - 0.95, x0 + 10.25, Y_N1 + 21.45), (x0 + 9.75, Y_N2 - 0.95, x + 1, Y_N2 - 0.5),
                           (x0 + 9.75, Y_N2 + 22.25, x + 1, Y_N2 + 22.7), (x0 + 9.75, Y_N1 + 21.0, x + 1, Y_N1 + 21.45)):
        rect("tap", x1, y1, x2, y2)
        rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        along = y2 - y1 < 1
        contacts((x0 + 10.45 if along else x1) + 0.165, y1 + 0.14, x2 - 0.165, y2 - 0.14, metal=not along)
    rect("met1", x0 + 9.85, wiring.lane["VSSA"], x0 + 10.15, upper.lane["VSSA"])
    for channel in (wiring, mid, upper):
        via1(x0 + 10, channel.lane["VSSA"])
        channel.pins["VSSA"].append(x0 + 10)

    # PMOS mirror, DOODDOOD main and cascode stacks
    inner = Channel(Y_P + 2.6, ["so", "sd"])
    for k, kind in enumerate("DOODDOOD"):
        x = x_n + k * 8.8
        bottom, middle, upper_node = column(x, Y_P, 8, [1, 8])
        stub(upper, "pg" if kind == "D" else "kick", x + 2, bottom)
        stub(inner, "sd" if kind == "D" else "so", x + 6, middle)
    tracks(inner)
    p_end = x_n + 7 * 8.8 + 8

    # Contact the cascode gate in the middle gap and the main gate in two gaps either side
    cascode = gate(x_n - OVERHANG, p_end + OVERHANG, Y_P + SD, 1)
    main = gate(x_n - OVERHANG, p_end + OVERHANG, Y_P + 2 * SD + 1, 8)
    for k, net, centre in ((3, "pc", cascode), (1, "pg", main), (5, "pg", main)):
        gap = x_n + k * 8.8 + 8.4
        poly_contact(gap, centre)
        stub(upper, net, gap, centre)

    # Close the row with dummies, tied to VDDA through the source strip
    p_left = x_n - 0.8 - DUMMY
    end_dummy(p_left, Y_P, [1, 8], p_left - 0.9)
    end_dummy(p_end + 0.8, Y_P, [1, 8], p_end + 0.8 + DUMMY + 0.9)

    # Start-up sense copy beyond the dummy, with its own gate contact
    x_sense = p_end + 0.8 + DUMMY + 2.1
    bottom, upper_node = column(x_sense, Y_P + SD + 1, 8, [8])
    stub(upper, "sense", x_sense + 2, bottom)
    rect("met1", p_left - 1.06, upper_node - 0.115, x_sense + 8, upper_node + 0.115)
    for x in (x_n + 4, x_n + 40, x_sense + 4):
        stub(supply, "VDDA", x, upper_node)
    pad = x_sense + 8.9
    centre = gate(x_sense - OVERHANG, pad, Y_P + 2 * SD + 1, 8, pad=pad)
    stub(upper, "pg", pad, centre)

    # Start-up pull-up chain, six W = 0.42, L = 20 in series with their gates at VSSA
    x_up = pad + 2.1
    ups = []
    for k in range(6):
        x = x_up + k * 1.22
        ups.append((x + 0.21, *column(x, Y_P, 0.42, [20])))
    centre = gate(x_up - 1.2, x_up + 5 * 1.22 + 0.72, Y_P + SD, 20, pad=x_up - 0.9)
    stub(upper, "VSSA", x_up - 0.9, centre)
    stub(upper, "VDDA", ups[0][0], ups[0][1])
    for k in range(5):
        jumper(ups[k][0], ups[k + 1][0], ups[k][2 if k % 2 == 0 else 1])
    stub(upper, "gate", ups[5][0], ups[5][1])

    # Start-up inverter PMOS and injection device
    x = x_up + 6 * 1.22 + 0.5
    single(x, Y_P, 1, 1, (upper, "inj"), (supply, "VDDA"), (upper, "gate"))
    x += 2.95
    single(x, Y_P, 1, 4, (upper, "kick"), (supply, "VDDA"), (upper, "inj"))
    x_end = x + 1.0
    rect("psdm", p_left - 0.125, Y_P - 0.125, x_end + 0.125, Y_P + 20.705)

    # Tap the well under the PMOS rows
    rect("tap", p_left, Y_P - 1.125, x_end, Y_P - 0.675)
    rect("nsdm", p_left - 0.125, Y_P - 1.25, x_end + 0.125, Y_P - 0.55)
    contacts(p_left + 0.165, Y_P - 0.985, x_end - 0.165, Y_P - 0.815, metal=False)
    for k in (0, 3, 7):
        x = x_n + 6 + 8.8 * k
        rect("mcon", x - 0.085, Y_P - 0.985, x + 0.085, Y_P - 0.815)
        rect("met1", x - 0.15, Y_P - 1.045, x + 0.15, Y_P - 0.755)
        stub(upper, "VDDA", x, Y_P - 0.9)

    # MIMs to VDDA on one met3 plate over the PMOS band, clear of the kick track, cancellation then bypass
    bottom = upper.top + 0.5
    left = x_n + 0.5
    bypass = left + cancel_side + 1.0
    mim(left, bottom, cancel_side)
    mim(bypass, bottom, bypass_side)
    rect("met3", left - 0.2, bottom - 0.2, bypass + bypass_side + 0.2, bottom + max(bypass_side, cancel_side) + 0.2)
    spines = {net: x0 + 0.5 + n * SPINE for n, net in enumerate(["VSSA", "q", "rtop", "sense", "pg", "kick", "pc", "VDDA"])}
    rect("met3", spines["VDDA"], Y_P + 2.5, left, Y_P + 3.5)

    # Take the top plates to their spines on met4, the bypass over the cancellation MIM
    ties = {"rtop": bottom + cancel_side / 2, "pc": bottom + cancel_side + 3.0}
    for net, plate in (("rtop", left), ("pc", bypass)):
        rect("met4", spines[net] - 0.25, ties[net] - 0.5, plate + 1.0, ties[net] + 0.5)
        rect("via3", spines[net] - 0.1, ties[net] - 0.1, spines[net] + 0.1, ties[net] + 0.1)

    # Join the channels with spines
    spine("VSSA", spines["VSSA"], [ground, wiring, mid, upper])
    for net, channel, name in (("q", mid, q), ("rtop", mid, rtop), ("sense", upper, f"sense_{tag}"),
                               ("pg", upper, f"pg_{tag}"), ("kick", upper, f"kick_{tag}"), ("pc", upper, f"pc_{tag}")):
        spine(net, spines[net], [channel], [wiring.lane[name]] + ([ties[net]] if net in ties else []))
        via2(spines[net], wiring.lane[name])
        wiring.pins[name].append(spines[net])
    spine("VDDA", spines["VDDA"], [upper, supply])
    tracks(mid)
    tracks(upper)
    return p_left, x_end, n_end


print("bias_core: drawing the PTAT core")
p_left, _, p_right = core(0, "p", "q1", "r1_top", 35.0, 16.5)
print("bias_core: drawing the CTAT core")
_, c_end, c_right = core(round(p_right + 1.5), "c", "q3", "r2_top", 59.0, 17.0)

# Tap the well along the supply track
rect("tap", p_left, supply.lane["VDDA"] - 0.225, c_end, supply.lane["VDDA"] + 0.225)
rect("nsdm", p_left - 0.125, supply.lane["VDDA"] - 0.35, c_end + 0.125, supply.lane["VDDA"] + 0.35)
contact_row(p_left + 0.12, c_end - 0.12, supply.lane["VDDA"])
for x in range(round(p_left) + 2, int(c_end), 10):
    via1(x, supply.lane["VDDA"])
    supply.pins["VDDA"].append(x)

# Keep every diffusion WELL_MARGIN inside the well and inside the high-voltage marker
well = db.Box(grid(p_left - WELL_MARGIN), grid(Y_P - 1.125 - WELL_MARGIN), grid(c_end + WELL_MARGIN),
              grid(supply.lane["VDDA"] + 0.225 + WELL_MARGIN))
top.shapes(layout.layer(*LAYERS["nwell"])).insert(well)
rect("hvi", 9.75 - WELL_MARGIN, Y_N2 - 0.95 - WELL_MARGIN, max(c_right, c_end) + WELL_MARGIN + 0.5,
     well.top / 1000 + 0.5)

for channel in (ground, wiring, supply):
    tracks(channel)

# Label the ports
label("VDDA", 20, supply.lane["VDDA"])
label("VSSA", 20, ground.lane["VSSA"])
for net in ("pg_p", "pc_p", "pg_c", "pc_c"):
    label(net, min(wiring.pins[net]) + 0.2, wiring.lane[net])

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"bias_core: wrote {OUT}")
