# Output stage layout
import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_stage.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = (69, 5)

SD = 0.29           # contacted source or drain strip
LANE = 0.9          # track pitch in a channel
SPINE = 1.2         # pitch of the vertical met3 lines
ROW_GAP = 1.0       # channel edge to the nearest diffusion
GUARD = 0.4         # diffusion edge to a guard tap strip
STRIP = 0.45        # height of a guard tap strip
DEVICE_GAP = 2.6    # diffusion to diffusion between devices in a row, with a gate contact between
ROW_START = 3.0     # row tap to the first diffusion of the row
WELL_MARGIN = 3.0   # least distance of a diffusion inside its well's edge
WELL_SPACE = 3.0    # between n-wells on different supplies
PAD = 0.9           # diffusion edge to the centre of a gate contact
LINK_PITCH = 1.0    # pitch of the met2 links between split groups of fingers
LABEL_PITCH = 16.0  # stagger of the port labels within a channel

# Unit counts per DAC leg, one W = 1 unit each
SOURCE_UNITS = {"pref_mid": 50, "nfeed_mid": 16, "src4_mid": 16, "src3_mid": 8, "src2_mid": 4,
                "src1_mid": 2, "src0_mid": 1}
SINK_UNITS = {"nref_mid": 16, "snk4_mid": 16, "snk3_mid": 8, "snk2_mid": 4, "snk1_mid": 2, "snk0_mid": 1}

# Level shifters in row order: input pin, out, out_n
SHIFTERS = [("TRIM5", "s", "s_n"), ("TRIM4", "t4", "t4_n"), ("TRIM3", "t3", "t3_n"), ("TRIM2", "t2", "t2_n"),
            ("TRIM1", "t1", "t1_n"), ("TRIM0", "t0", "t0_n"), ("RANGE", "range_hv", "range_hv_n")]

PORTS = ["VDDA", "VSSA", "VCCD", "pg_p", "pc_p", "pg_c", "pc_c", "IOUT", "RANGE", "TRIM5", "TRIM4", "TRIM3",
         "TRIM2", "TRIM1", "TRIM0", "gate", "pout", "nsum", "nsum_c", "s", "s_n", "t4", "t4_n", "t3", "t3_n",
         "t2", "t2_n", "t1", "t1_n", "t0", "t0_n", "range_hv", "range_hv_n"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("output_stage")


def grid(value):
    return round(value * 200) * 5


def rect(layer, x1, y1, x2, y2):
    box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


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
    ends = [0.06, 0.06] if single else [0.06, 0.03] if wide else [0.03, 0.06]

    # Grow a lone pad to the least met1 area
    across = (upper - bottom + 2 * ends[1]) if wide else (right - left + 2 * ends[0])
    along = (right - left + 2 * ends[0]) if wide else (upper - bottom + 2 * ends[1])
    if along * across < 0.085:
        ends[1 if wide else 0] += (0.085 / along - across) / 2 + 0.005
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


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# Channels of horizontal met2 tracks, met1 stubs and met3 spines
# A lane may carry several local nets whose tracks do not overlap. Every net
# that reaches more than one channel gets a spine in the field on the left.

CHANNELS = []


class Channel:
    def __init__(self, bottom, lanes):
        lanes = [[entry] if isinstance(entry, str) else entry for entry in lanes]
        self.lane = {}
        for n, group in enumerate(lanes):
            for net in group:
                self.lane[net] = bottom + 0.7 + LANE * (len(lanes) - 1 - n)
        self.bottom, self.top = bottom, bottom + 1.4 + LANE * (len(lanes) - 1)
        self.pins = {net: [] for net in self.lane}
        self.stubs = []
        CHANNELS.append(self)


def clear(channel, net, boxes):
    for x1, x2, y1, y2 in boxes:
        for left, right, low, high, other in channel.stubs:
            if other != net and left < x2 + 0.15 and x1 < right + 0.15 and low < y2 + 0.15 and y1 < high + 0.15:
                return False
    return True


def stub(channel, net, x, y, span=None):
    """A met1 stub from a terminal at (x, y) to the net's track, with its via; span gives room to move."""
    lane = channel.lane[net]
    low, high = min(y, lane) - 0.2, max(y, lane) + 0.2
    boxes = [(x - 0.16, x + 0.16, low, high)]
    if not clear(channel, net, boxes):
        if span is None:
            raise RuntimeError(f"stub of {net} at x = {x:.2f} meets another net")
        steps = int((span[1] - span[0]) / 0.05)
        for at in sorted((span[0] + 0.05 * k for k in range(steps + 1)), key=lambda value: abs(value - x)):
            boxes = [(at - 0.16, at + 0.16, low, high), (min(at, x) - 0.16, max(at, x) + 0.16, y - 0.16, y + 0.16)]
            if clear(channel, net, boxes):
                rect("met1", min(at, x) - 0.15, y - 0.16, max(at, x) + 0.15, y + 0.16)
                x = at
                break
        else:
            raise RuntimeError(f"no room for a stub of {net} near x = {x:.2f}")
    end = lane + (0.2 if lane > y else -0.2)
    rect("met1", x - 0.15, y, x + 0.15, end)

    # Share a via of the same net that sits too close for a second one
    near = [pin for pin in channel.pins[net] if abs(pin - x) < 0.5]
    if near:
        rect("met1", min(x, near[0]) - 0.16, lane - 0.16, max(x, near[0]) + 0.16, lane + 0.16)
    else:
        via1(x, lane)
    channel.stubs += [(*box, net) for box in boxes]
    channel.pins[net].append(x)
    return x


def finish(field_left, order):
    """Draw the tracks and the spines that join each net's channels, left to right in order.

    None in order leaves a spine's pitch empty.
    """
    ordered = sorted(CHANNELS, key=lambda channel: channel.bottom)
    for below, above in zip(ordered, ordered[1:]):
        if above.bottom < below.top:
            raise RuntimeError(f"channels at y = {below.bottom:.2f} and {above.bottom:.2f} overlap")
    spread = {}
    for channel in CHANNELS:
        for net, pins in channel.pins.items():
            if pins:
                spread.setdefault(net, []).append(channel)
    joined = {net for net, channels in spread.items() if len(channels) > 1}
    missing = joined - set(order)
    if missing:
        raise RuntimeError(f"no place in the spine order for {', '.join(sorted(missing))}")
    spines = {}
    slot = 0
    for net in order:
        if net is not None and net not in joined:
            continue
        x = field_left + SPINE * slot
        slot += 1
        if net is not None:
            channels = spread[net]
            spines[net] = x
            for channel in channels:
                channel.pins[net].append(x)
                via2(x, channel.lane[net])
            heights = [channel.lane[net] for channel in channels]
            rect("met3", x - 0.25, min(heights) - 0.25, x + 0.25, max(heights) + 0.25)
    for channel in CHANNELS:
        taken = {}
        for net, pins in channel.pins.items():
            if not pins:
                continue
            lane = channel.lane[net]
            left, right = min(pins) - 0.25, max(pins) + 0.25
            for other_left, other_right, other in taken.get(lane, []):
                if left < other_right + 0.3 and other_left < right + 0.3:
                    raise RuntimeError(f"tracks of {net} and {other} overlap")
            taken.setdefault(lane, []).append((left, right, net))
            rect("met2", left, lane - 0.2, right, lane + 0.2)
    return spines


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


def height(lengths):
    return SD * (len(lengths) + 1) + sum(lengths)


def device(x, y, width, lengths, bottoms, tops, gates, gap=1.0):
    """Fingers of series stacks under shared gate poly; returns the right edge.

    bottoms and tops hold a (channel, net) pair for each finger (or one for all, or
    None); neighbouring fingers with the same pair are joined at each inner node.
    gates holds a (channel, net, side) for each gate, side being left or right.
    """
    count = max(len(bottoms) if isinstance(bottoms, list) else 1, len(tops) if isinstance(tops, list) else 1)
    bottoms = bottoms if isinstance(bottoms, list) else [bottoms] * count
    tops = tops if isinstance(tops, list) else [tops] * count
    starts = [x + n * (width + gap) for n in range(count)]
    right = starts[-1] + width
    nodes = [column(start, y, width, lengths) for start in starts]
    for k, (channel, net, side) in enumerate(gates):
        pad = x - PAD if side == "left" else right + PAD
        centre = gate(x - 0.3, right + 0.3, nodes[0][k] + SD / 2, lengths[k], pad=pad)
        stub(channel, net, pad, centre, (pad - 1.2, pad) if side == "left" else (pad, pad + 1.2))

    # Join each group of like fingers at the inner nodes
    first = 0
    for n in range(1, count + 1):
        if n == count or (bottoms[n], tops[n]) != (bottoms[first], tops[first]):
            if n - first > 1:
                for k in range(1, len(lengths)):
                    rect("met1", starts[first] + 0.1, nodes[0][k] - 0.115, starts[n - 1] + width - 0.1,
                         nodes[0][k] + 0.115)
            first = n

    # Link the separate groups of one pair on met2 over the gate below each inner node
    places = {}
    first = 0
    for n in range(1, count + 1):
        if n == count or (bottoms[n], tops[n]) != (bottoms[first], tops[first]):
            places.setdefault((bottoms[first], tops[first]), []).append(starts[first] + width / 2)
            first = n
    split = [centres for centres in places.values() if len(centres) > 1]
    for step, centres in enumerate(split, 1):
        for k in range(1, len(lengths)):
            if LINK_PITCH * (len(split) + 1) > lengths[k - 1]:
                raise RuntimeError("no room over the gate for the links of split groups")
            link = nodes[0][k] - SD / 2 - LINK_PITCH * step
            for centre in centres:
                rect("met1", centre - 0.15, link, centre + 0.15, nodes[0][k])
                via1(centre, link)
            rect("met2", min(centres) - 0.16, link - 0.15, max(centres) + 0.16, link + 0.15)

    for start, centres, bottom, top_net in zip(starts, nodes, bottoms, tops):
        span = (start - 0.35, start + width + 0.35)
        if bottom:
            stub(*bottom, start + width / 2, centres[0], span)
        if top_net:
            stub(*top_net, start + width / 2, centres[-1], span)
    return right


def dummy(x, y, width, lengths, rail, side, up=False):
    """A dummy with the outline of a stack and every terminal on the rail; returns the right edge."""
    total = sum(lengths) + SD * (len(lengths) - 1)
    bottom, upper = column(x, y, width, [total])
    pad = x - PAD if side == "left" else x + width + PAD
    centre = gate(x - 0.3, x + width + 0.3, y + SD, total, pad=pad)
    middle = x + width / 2
    rect("met1", middle - 0.15, bottom, middle + 0.15, upper)
    rect("met1", min(pad, middle) - 0.15, centre - 0.15, max(pad, middle) + 0.15, centre + 0.15)
    stub(*rail, middle, upper if up else bottom, (x + 0.3, x + width - 0.3))
    return x + width


def rail_line(x1, x2, y, rail, every=12.0):
    """A met1 line along a row of joined nodes, with stubs down to the rail's track."""
    rect("met1", x1, y - 0.115, x2, y + 0.115)
    at = x1 + 0.5
    while at < x2 - 0.4:
        stub(*rail, at, y, (max(x1 + 0.2, at - 3), min(x2 - 0.2, at + 3)))
        at += every


def implant(kind, x1, y1, x2, y2):
    """Select implant around a group of diffusions; n also takes the HV tip implant."""
    if kind == "n":
        rect("nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        rect("hvntm", x1 - 0.185, y1 - 0.185, x2 + 0.185, y2 + 0.185)
    else:
        rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def tap(kind, x, y1, y2, rail):
    """A vertical substrate (p) or well (n) tap strip, stubbed down to the rail.

    It reaches past the row to meet the guard strips above and below.
    """
    y1, y2 = y1 - GUARD - STRIP, y2 + GUARD + STRIP
    rect("tap", x, y1, x + 0.5, y2)
    rect("psdm" if kind == "p" else "nsdm", x - 0.125, y1 - 0.125, x + 0.625, y2 + 0.125)
    contacts(x + 0.165, y1 + 0.14, x + 0.335, y2 - 0.14)
    stub(*rail, x + 0.25, y1 + 0.45, (x - 1.5, x + 2.0))


def guard(kind, x1, x2, y1, y2):
    """Tap strips along a row, above and below, contacted in li so that stubs can cross them.

    They keep every diffusion of a long row within the latch-up distance of a tap.
    """
    for low in (y1 - GUARD - STRIP, y2 + GUARD):
        rect("tap", x1, low, x2, low + STRIP)
        rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, low - 0.125, x2 + 0.125, low + STRIP + 0.125)
        contacts(x1 + 0.8, low + 0.14, x2 - 0.165, low + STRIP - 0.14, metal=False)


def centroid(counts):
    """A mirror-symmetric sequence of unit nets; the one odd count sits in the middle."""
    odd = [net for net, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise RuntimeError(f"more than one odd leg: {odd}")
    half = []
    for net, count in counts.items():
        half += [((k + 0.5) / (count // 2), net) for k in range(count // 2)]
    half = [net for _, net in sorted(half, key=lambda item: item[0])]
    return half + odd + half[::-1]


def unit_array(x, y, width, length, counts, kind, gate_net, rail, legs, flip=False):
    """Units of one size from a table of counts, common centroid between end dummies.

    Sources are joined along one end to the rail and each drain goes to its leg's track; flip
    puts the sources at the top. The gate contact stubs to the legs' channel. Returns the right edge.
    """
    pitch = width + 1.0
    sequence = centroid(counts)
    left = dummy(x, y, width, [length], rail, "left", up=flip) + 2.4
    nodes = []
    for n, net in enumerate(sequence):
        at = left + n * pitch
        nodes.append(column(at, y, width, [length]))
        stub(legs, net, at + width / 2, nodes[-1][0 if flip else 1], (at + 0.3, at + width - 0.3))
    right = left + (len(sequence) - 1) * pitch + width
    centre = gate(left - 0.3, right + 0.3, y + SD, length, pad=left - PAD)
    stub(legs, gate_net, left - PAD, centre)
    end = dummy(right + 2.4, y, width, [length], rail, "right", up=flip)
    rail_line(x + 0.1, end - 0.1, nodes[0][1 if flip else 0], rail)
    implant(kind, x, y, end, y + height([length]))
    return end


# Plan, bottom up: resistors, NMOS rows, PMOS band, level shifters, capacitors
FIELD = 1.0
X0 = 60.0
print("output_stage: drawing the resistors")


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


def resistor_string(x, y, pitch, count, width, length, first, last, below, above, down=False):
    """Units in series at a fixed pitch under shared implant, rpm and npc; returns the right edge.

    The first end leaves the top head of the first unit for the channel above, or with down
    its bottom head for the channel below.
    """
    units = [(x + n * pitch, *resistor(x + n * pitch, y, width, length)) for n in range(count)]
    left, right = x - width / 2, x + (count - 1) * pitch + width / 2
    bottom, upper = y - 2.08, y + length + 2.08
    rect("psdm", left - 0.11, bottom - 0.11, right + 0.11, upper + 0.11)
    rect("npc", left - 0.095, bottom - 0.095, right + 0.095, upper + 0.095)
    rect("rpm", left - 0.46, bottom - 0.2, right + 0.46, upper + 0.2)
    start, turn = (1, 2) if down else (2, 1)
    near, far = (below, above) if down else (above, below)
    for n in range(count - 1):
        head = turn if n % 2 == 0 else start
        rect("met1", units[n][0], units[n][head] - 0.3, units[n + 1][0], units[n][head] + 0.3)
    stub(near, first, units[0][0], units[0][start])
    if count % 2:
        stub(far, last, units[-1][0], units[-1][turn])
    else:
        stub(near, last, units[-1][0], units[-1][start])
    return right


def mim(x, y, width, length):
    """A MIM with its top plate contacted over the whole area."""
    rect("capm", x, y, x + width, y + length)
    rect("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    rect("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    cuts("via3", x + 0.5, y + 0.5, x + width - 0.5, y + length - 0.5, 0.2, 1.0)


R_Y = 3.0
# Keep an empty lane between the tracks that follow VDDA and those that follow VSSA
heads = Channel(R_Y + 20 + 2.08 + 1.5, ["pout", "pout_c", "pref_c", "pref", "gap", "nsum_c", "nsum", "VSSA"])

# Cascode bias strings over the substrate
x = X0 + 4
x = resistor_string(x, R_Y, 2.0, 2, 1.41, 20, "nsum_c", "nsum", None, heads) + 3
x = resistor_string(x, R_Y, 2.0, 4, 1.41, 20, "pout", "pout_c", None, heads) + 3
x = resistor_string(x, R_Y, 1.0, 4, 0.35, 14, "pref_c", "pref", None, heads) + 3
rect("tap", x, R_Y, x + 0.5, R_Y + 20)
rect("psdm", x - 0.125, R_Y - 0.125, x + 0.625, R_Y + 20.125)
contacts(x + 0.165, R_Y + 0.14, x + 0.335, R_Y + 20 - 0.14)
stub(heads, "VSSA", x + 0.25, R_Y + 20 - 0.6)
width_used = x

print("output_stage: drawing the NMOS rows")


def row_above(channel):
    return channel.top + ROW_GAP


# nsum, leg and pref feeder stacks, W = 25 fingers, L = 16 under L = 2, in a common centroid
Y = row_above(heads)
N1_LENGTHS = [16, 2]
above = Channel(Y + height(N1_LENGTHS) + ROW_GAP, ["pout_c", "pref_c", "gap", "nsum_c", "nsum", "VSSA"])
x = X0 + ROW_START
tap("p", X0, Y, Y + height(N1_LENGTHS), (heads, "VSSA"))
x = dummy(x, Y, 25, N1_LENGTHS, (heads, "VSSA"), "left") + DEVICE_GAP
tops = [(above, net) for net in ("nsum", "nsum", "pout_c", "pout_c", "pref_c", "pref_c", "pout_c", "pout_c", "nsum",
                                  "nsum")]
x = device(x, Y, 25, N1_LENGTHS, (heads, "VSSA"), tops, [(heads, "nsum", "left"), (above, "nsum_c", "left")])
x = dummy(x + DEVICE_GAP, Y, 25, N1_LENGTHS, (heads, "VSSA"), "right")
implant("n", X0 + ROW_START, Y, x, Y + height(N1_LENGTHS))
guard("p", X0, x, Y, Y + height(N1_LENGTHS))
width_used = max(width_used, x)

# DAC sink units and the nref diode units, W = 1, L = 16
Y = row_above(above)
legs = Channel(Y + height([16]) + ROW_GAP, list(SINK_UNITS) + ["nref", "nsum_c", "VSSA"])
tap("p", X0, Y, Y + height([16]), (above, "VSSA"))
x = unit_array(X0 + ROW_START, Y, 1, 16, SINK_UNITS, "n", "nref", (above, "VSSA"), legs)
guard("p", X0, x, Y, Y + height([16]))
width_used = max(width_used, x)

# Sink cascodes and the nref cascode, L = 2, in W = 2 fingers
Y = row_above(legs)
switches = Channel(Y + height([2]) + ROW_GAP, [f"snk{bit}_cas" for bit in range(5)] + ["nref", "s_n", "VSSA"])
tap("p", X0, Y, Y + height([2]), (legs, "VSSA"))
x = X0 + ROW_START
first = x
for drain, source, fingers, width in (("nref", "nref_mid", 8, 2), ("snk4_cas", "snk4_mid", 8, 2),
                                      ("snk3_cas", "snk3_mid", 4, 2), ("snk2_cas", "snk2_mid", 2, 2),
                                      ("snk1_cas", "snk1_mid", 1, 2), ("snk0_cas", "snk0_mid", 1, 1)):
    x = device(x + DEVICE_GAP, Y, width, [2], [(legs, source)] * fingers, [(switches, drain)] * fingers,
               [(legs, "nsum_c", "left")])
implant("n", first, Y, x, Y + height([2]))
guard("p", X0, x, Y, Y + height([2]))
width_used = max(width_used, x)

# Sink switches, s_n below the bit's own line
Y = row_above(switches)
SWITCH = [0.5, 0.5]
pout_lane = Channel(Y + height(SWITCH) + ROW_GAP + 1.5, ["pout", "t0", "t1", "t2", "t3", "t4", "s_n", "VDDA"])
tap("p", X0, Y, Y + height(SWITCH), (switches, "VSSA"))
x = X0 + ROW_START
first = x
for bit in range(5):
    x = device(x + DEVICE_GAP, Y, 4, SWITCH, (switches, f"snk{bit}_cas"), (pout_lane, "pout"),
               [(switches, "s_n", "left"), (pout_lane, f"t{bit}", "right")]) + 1.0
implant("n", first, Y, x, Y + height(SWITCH))
guard("p", X0, x, Y, Y + height(SWITCH))
width_used = max(width_used, x)
well_bottom = Y + height(SWITCH) + ROW_GAP + 0.75 + 1.5

print("output_stage: drawing the PMOS rows")

# Source switches, s_n above the bit's own line
Y = row_above(pout_lane) + 1.5
cascodes = Channel(Y + height(SWITCH) + ROW_GAP, [f"src{bit}_cas" for bit in range(5)]
                   + [f"t{bit}_n" for bit in range(5)] + ["pref_c", "pref", "nref", "VDDA"])
tap("n", X0, Y, Y + height(SWITCH), (pout_lane, "VDDA"))
x = X0 + ROW_START
first = x
for bit in range(5):
    x = device(x + DEVICE_GAP, Y, 1, SWITCH, (pout_lane, "pout"), (cascodes, f"src{bit}_cas"),
               [(pout_lane, "s_n", "left"), (cascodes, f"t{bit}_n", "right")]) + 1.0
implant("p", first, Y, x, Y + height(SWITCH))
guard("n", X0, x, Y, Y + height(SWITCH))
width_used = max(width_used, x)

# pref, nref feeder and source cascodes
Y = row_above(cascodes)
units = Channel(Y + height([8]) + ROW_GAP, list(SOURCE_UNITS) + ["pref", "VDDA"])
tap("n", X0, Y, Y + height([8]), (cascodes, "VDDA"))
x = X0 + ROW_START
first = x
for drain, source, fingers, width, length in (("pref", "pref_mid", 5, 10, 4), ("nref", "nfeed_mid", 2, 8, 4),
                                              ("src4_cas", "src4_mid", 2, 8, 4), ("src3_cas", "src3_mid", 1, 8, 4),
                                              ("src2_cas", "src2_mid", 1, 4, 4), ("src1_cas", "src1_mid", 1, 2, 4),
                                              ("src0_cas", "src0_mid", 1, 2, 8)):
    bottoms, tops = [(cascodes, drain)] * fingers, [(units, source)] * fingers
    x = device(x + DEVICE_GAP, Y, width, [length], bottoms, tops, [(cascodes, "pref_c", "left")])
implant("p", first, Y, x, Y + height([8]))
guard("n", X0, x, Y, Y + height([8]))
width_used = max(width_used, x)

# DAC source units, the pref diode units and the nref feeder units, W = 1, L = 20
Y = row_above(units)
diode_lane = Channel(Y + height([20]) + ROW_GAP, ["VDDA", "pout"])
tap("n", X0, Y, Y + height([20]), (units, "VDDA"))
x = unit_array(X0 + ROW_START, Y, 1, 20, SOURCE_UNITS, "p", "pref", (diode_lane, "VDDA"), units, flip=True)
guard("n", X0, x, Y, Y + height([20]))
width_used = max(width_used, x)

print("output_stage: drawing the summing mirror")
mirror_right = 0.0
STACK = [8, 1]

# pout diode, eight W = 9 fingers between dummies
Y = row_above(diode_lane)
output_lane = Channel(Y + height(STACK) + ROW_GAP, ["pout", "pout_c", "VDDA", "gate", "unit1", "unit2", "unit3",
                                                      "unit4"])
tap("n", X0, Y, Y + height(STACK), (diode_lane, "VDDA"))
x = dummy(X0 + ROW_START, Y, 9, STACK, (diode_lane, "VDDA"), "left") + DEVICE_GAP
x = device(x, Y, 9, STACK, [(diode_lane, "VDDA")] * 8, (output_lane, "pout"),
           [(diode_lane, "pout", "left"), (output_lane, "pout_c", "left")])
x = dummy(x + DEVICE_GAP, Y, 9, STACK, (diode_lane, "VDDA"), "right")
implant("p", X0 + ROW_START, Y, x, Y + height(STACK))
guard("n", X0, x, Y, Y + height(STACK))
mirror_right = max(mirror_right, x)

# Output units, halves of W = 9 in the order 1 2 3 4 4 3 2 1 between dummies
# Each half's inner node leaves through the gap on its right, down to its unit's track.
Y = row_above(output_lane)
steer_lane = Channel(Y + height(STACK) + ROW_GAP, ["steer1", "steer2", "steer3", "steer4", "pout_c", "VDDA",
                                                     "range_hv", "range_hv_n", "VSSA"])
ORDER = [1, 2, 3, 4, 4, 3, 2, 1]
HALF_GAP = 2.0
tap("n", X0, Y, Y + height(STACK), (output_lane, "VDDA"))
x = dummy(X0 + ROW_START, Y, 9, STACK, (output_lane, "VDDA"), "left") + DEVICE_GAP
halves = x
x = device(x, Y, 9, STACK, (output_lane, "VDDA"), [(steer_lane, f"steer{unit}") for unit in ORDER],
           [(output_lane, "gate", "left"), (steer_lane, "pout_c", "left")], gap=HALF_GAP)
inner = Y + SD / 2 + SD + 8
for n, unit in enumerate(ORDER):
    start = halves + n * (9 + HALF_GAP)
    jog = start + 9 + HALF_GAP / 2
    rect("met1", start + 8, inner - 0.115, jog + 0.15, inner + 0.115)
    stub(output_lane, f"unit{unit}", jog, inner)
x = dummy(x + DEVICE_GAP + HALF_GAP / 2, Y, 9, STACK, (output_lane, "VDDA"), "right")
implant("p", X0 + ROW_START, Y, x, Y + height(STACK))
guard("n", X0, x, Y, Y + height(STACK))
mirror_right = max(mirror_right, x)

# Range steering under the halves, IOUT side and dump side of each
Y = row_above(steer_lane)
iout_lane = Channel(Y + height([1]) + ROW_GAP, ["pg_p_filtered", "VDDA", "pg_p", "VSSA", "IOUT"])
tap("n", X0, Y, Y + height([1]), (steer_lane, "VDDA"))
dummy(X0 + ROW_START, Y, 2, [1], (steer_lane, "VDDA"), "left")
for n, unit in enumerate(ORDER):
    start = halves + n * (9 + HALF_GAP)
    on, off = ("VSSA", "VDDA") if unit == 1 else ("range_hv", "range_hv_n")
    device(start + 1.0, Y, 2, [1], (steer_lane, f"steer{unit}"), (iout_lane, "IOUT"), [(steer_lane, on, "left")])
    device(start + 4.0, Y, 2, [1], (steer_lane, f"steer{unit}"), (iout_lane, "VSSA"), [(steer_lane, off, "right")])
x = dummy(halves + 8 * (9 + HALF_GAP) + 1.6, Y, 2, [1], (steer_lane, "VDDA"), "right")
implant("p", X0 + ROW_START, Y, x, Y + height([1]))
guard("n", X0, x, Y, Y + height([1]))
mirror_right = max(mirror_right, x)

# PTAT and CTAT copies, one row each between dummies
# VSSA runs between IOUT and the tracks that follow VDDA, to keep their coupling low.
copies_lane = iout_lane
Y = row_above(copies_lane)
ctat_lane = Channel(Y + height(STACK) + ROW_GAP, ["pc_p", "pg_c", "pg_c_filtered", "VDDA", "gap", "nsum_c"])
top_lane = None
for tag, count, lower, upper_lane in (("p", 7, copies_lane, ctat_lane), ("c", 8, ctat_lane, None)):
    if upper_lane is None:
        upper_lane = Channel(Y + height(STACK) + ROW_GAP + 1.5, ["nsum_c", "pc_c", "VDDA", "VCCD", "VSSA"])
        top_lane = upper_lane
    tap("n", X0, Y, Y + height(STACK), (lower, "VDDA"))
    x = dummy(X0 + ROW_START, Y, 8, STACK, (lower, "VDDA"), "left") + DEVICE_GAP
    x = device(x, Y, 8, STACK, [(lower, "VDDA")] * count, (upper_lane, "nsum_c"),
               [(lower, f"pg_{tag}_filtered", "left"), (upper_lane, f"pc_{tag}", "left")])
    x = dummy(x + DEVICE_GAP, Y, 8, STACK, (lower, "VDDA"), "right")
    implant("p", X0 + ROW_START, Y, x, Y + height(STACK))
    guard("n", X0, x, Y, Y + height(STACK))
    mirror_right = max(mirror_right, x)
    well_top = Y + height(STACK) + GUARD + STRIP + WELL_MARGIN
    Y = row_above(upper_lane)

# Rf, Cf and the line filters beside the mirror, over its n-well at VDDA
# Keep the gate line and the copies' gate lines short and over the well, because their
# wiring to VSSA lowers the supply rejection.
print("output_stage: drawing the filters")
CF = 58.0
x = mirror_right + 8.0
x = resistor_string(x, output_lane.top + 1.0 + 2.08, 1.4, 20, 0.69, 10, "pout", "gate", output_lane, None,
                    down=True) + 4.0
cf_x, cf_y = x + 3.0, diode_lane.top + 1.5
mim(cf_x, cf_y, CF, CF)

# Bottom plate to VDDA through a tab, since no via2 may sit under the MIM
via2(cf_x - 0.6, output_lane.lane["VDDA"])
rect("met3", cf_x - 0.85, output_lane.lane["VDDA"] - 0.25, cf_x, output_lane.lane["VDDA"] + 0.25)
output_lane.pins["VDDA"].append(cf_x - 0.6)

# Top plate to the gate line
via2(cf_x - 2.6, output_lane.lane["gate"])
via3(cf_x - 2.6, output_lane.lane["gate"])
output_lane.pins["gate"].append(cf_x - 2.6)
rect("met4", cf_x - 2.85, output_lane.lane["gate"] - 0.4, cf_x + 1.0, output_lane.lane["gate"] + 0.4)

# Line filters, each under the channel of its copies
x = cf_x + CF + 4.0
x = resistor_string(x, iout_lane.bottom - 1.0 - 2.08 - 25, 1.0, 16, 0.35, 25, "pg_p", "pg_p_filtered", None,
                    iout_lane) + 3.0
x = resistor_string(x, ctat_lane.bottom - 1.0 - 2.08 - 25, 1.0, 16, 0.35, 25, "pg_c", "pg_c_filtered", None,
                    ctat_lane)
width_used = max(width_used, x + 3.0)
rect("nwell", X0 - 3, well_bottom, width_used + 3, well_top)

print("output_stage: drawing the level shifters")
Y = row_above(top_lane) + 2.2
WELL_EDGE = GUARD + STRIP + WELL_MARGIN
SHIFTER_HEIGHT = height([2])
pins = Channel(Y + SHIFTER_HEIGHT + ROW_GAP, [[f"in_n_{pin}" for pin, _, _ in SHIFTERS], [pin for pin, _, _ in SHIFTERS]]
               + [net for _, out, out_n in SHIFTERS for net in (out, out_n)] + ["VDDA"])
rail = (top_lane, "VSSA")
x = X0
slices = []
for pin, out, out_n in SHIFTERS:
    in_n = f"in_n_{pin}"
    slices.append((x, out_n))

    # NMOS input inverter, pull-downs and keeper
    tap("p", x, Y, Y + SHIFTER_HEIGHT, rail)
    slice_left = x
    x = first = x + ROW_START
    x = device(x, Y, 1, [0.5], rail, (pins, in_n), [(pins, pin, "left")])
    x = device(x + DEVICE_GAP, Y, 6, [0.5], rail, (pins, out_n), [(pins, pin, "left")])
    x = device(x + DEVICE_GAP, Y, 6, [0.5], rail, (pins, out), [(pins, in_n, "left")])
    x = device(x + DEVICE_GAP, Y, 1, [1], rail, (pins, out), [(pins, out_n, "left")])
    implant("n", first, Y, x, Y + height([1]))
    guard("p", slice_left, x, Y, Y + SHIFTER_HEIGHT)

    # Cross-coupled loads in an n-well at VDDA
    well = x + 1.5
    x = first = well + WELL_MARGIN
    x = device(x, Y, 1, [1], (top_lane, "VDDA"), (pins, out_n), [(pins, out, "left")])
    x = device(x + DEVICE_GAP, Y, 1, [2], (top_lane, "VDDA"), (pins, out), [(pins, out_n, "left")])
    implant("p", first, Y, x, Y + height([2]))
    tap("n", x + 1.2, Y, Y + SHIFTER_HEIGHT, (top_lane, "VDDA"))
    x += 1.7 + WELL_MARGIN
    rect("nwell", well, Y - WELL_EDGE, x, Y + SHIFTER_HEIGHT + WELL_EDGE)

    # Input PMOS in an n-well of its own at VCCD
    well = x + WELL_SPACE
    x = first = well + WELL_MARGIN
    x = device(x, Y, 2, [0.5], (top_lane, "VCCD"), (pins, in_n), [(pins, pin, "left")])
    implant("p", first, Y, x, Y + height([0.5]))
    tap("n", x + 1.2, Y, Y + SHIFTER_HEIGHT, (top_lane, "VCCD"))
    x += 1.7 + WELL_MARGIN
    rect("nwell", well, Y - WELL_EDGE, x, Y + SHIFTER_HEIGHT + WELL_EDGE)
    x += 1.5
width_used = max(width_used, x)
rect("hvi", X0 - 4, heads.top - 0.3, width_used + 4, Y + SHIFTER_HEIGHT + WELL_EDGE + 1.0)

print("output_stage: drawing the capacitors")


def riser(x, lane_net, y_top, top_plate=False):
    """A met3 finger from a track up to a plate; with top_plate it ends in a via3 to met4."""
    lane = pins.lane[lane_net]
    via2(x, lane)
    pins.pins[lane_net].append(x)
    rect("met3", x - 0.25, lane - 0.25, x + 0.25, y_top)
    if top_plate:
        via3(x, y_top - 0.25)


# Power-up skew capacitors, out_n below and VDDA above
CAP_Y = pins.top + 4.0
for x, out_n in slices:
    mim(x + 6, CAP_Y, 5, 5)
    riser(x + 6.0, out_n, CAP_Y + 0.5)
last = slices[-1][0] + 11
rect("met4", X0 + 5, CAP_Y + 5.5, last, CAP_Y + 6.3)
for x, _ in slices:
    rect("met4", x + 7, CAP_Y + 3, x + 8, CAP_Y + 6.3)
riser(X0 + 4.0, "VDDA", CAP_Y + 6.3, top_plate=True)
rect("met4", X0 + 3.75, CAP_Y + 5.5, X0 + 5.5, CAP_Y + 6.3)

# Group the spines by the rail that each net follows, with two empty pitches between the groups
# Coupling from a net that follows VDDA to one that follows VSSA carries supply ripple into the
# mirror, and the spines run side by side for up to 200 um.
FOLLOW_VDDA = ["pout", "pout_c", "pref_c", "pref", "VDDA"]
FOLLOW_VSSA = ["VSSA", "nsum_c", "nsum", "nref", "s_n", "t0", "t1", "t2", "t3", "t4", "t0_n", "t1_n", "t2_n",
               "t3_n", "t4_n", "range_hv", "range_hv_n"]
spines = finish(FIELD, FOLLOW_VDDA + [None, None] + FOLLOW_VSSA)
print(f"output_stage: {len(spines)} spines, last at x = {max(spines.values()):.1f}")
if max(spines.values()) > X0 - 4:
    raise RuntimeError("the spine field runs into the rows")

# Label the ports on their tracks
# Labels in one channel are staggered along x, so that the picture can show every name.
placed = {}
for net in PORTS:
    channel = next((channel for channel in CHANNELS if channel.pins.get(net)), None)
    if channel is None:
        raise RuntimeError(f"port {net} has no track")
    count = placed.get(id(channel), 0)
    placed[id(channel)] = count + 1
    left, right = min(channel.pins[net]), max(channel.pins[net])
    label(net, min(left + LABEL_PITCH * count, right), channel.lane[net])

box = top.bbox()
print(f"output_stage: {box.width() / 1000:.2f} um wide, {box.height() / 1000:.2f} um high")
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"output_stage: wrote {OUT}")
