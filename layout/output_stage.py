# Output stage layout
import sys

from kit import GUARD, SD, SPINE, STRIP, Drawing, height

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_stage.gds"

ROW_GAP = 1.0       # channel edge to the nearest diffusion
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

PORTS = ["VDDA", "VSSA", "VCCD", "pg_p", "pc_p", "pg_c", "pc_c", "RANGE", "TRIM5", "TRIM4", "TRIM3", "TRIM2",
         "TRIM1", "TRIM0", "gate", "pout", "pout_c", "nsum", "nsum_c", "s", "s_n", "t4", "t4_n", "t3", "t3_n",
         "t2", "t2_n", "t1", "t1_n", "t0", "t0_n", "range_hv", "range_hv_n"]

# Gate line filter: Rf, a string of res_high_po units of w = 0.35 and l = 25, and Cf, a square cap_mim_m3_1
RF_UNITS = 34
CF_SIDE = 41.0

draw = Drawing("output_stage")


# Spines and tracks

def finish(field_left, order):
    """Draw the tracks and the spines that join each net's channels, left to right in order (None leaves a gap)."""
    ordered = sorted(draw.channels, key=lambda channel: channel.bottom)
    for below, above in zip(ordered, ordered[1:]):
        if above.bottom < below.top:
            raise RuntimeError(f"channels at y = {below.bottom:.2f} and {above.bottom:.2f} overlap")
    spread = {}
    for channel in draw.channels:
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
                draw.via2(x, channel.lane[net])
            heights = [channel.lane[net] for channel in channels]
            draw.rect("met3", x - 0.25, min(heights) - 0.25, x + 0.25, max(heights) + 0.25)
    for channel in draw.channels:
        draw.tracks(channel)
    return spines


# Devices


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
    nodes = [draw.column(start, y, width, lengths) for start in starts]
    for k, (channel, net, side) in enumerate(gates):
        pad = x - PAD if side == "left" else right + PAD
        centre = draw.gate(x - 0.3, right + 0.3, nodes[0][k] + SD / 2, lengths[k], pad=pad)
        draw.stub(channel, net, pad, centre, (pad - 1.2, pad) if side == "left" else (pad, pad + 1.2))

    # Join each group of like fingers at the inner nodes
    places = {}
    first = 0
    for n in range(1, count + 1):
        if n == count or (bottoms[n], tops[n]) != (bottoms[first], tops[first]):
            places.setdefault((bottoms[first], tops[first]), []).append(starts[first] + width / 2)
            if n - first > 1:
                for k in range(1, len(lengths)):
                    draw.rect("met1", starts[first] + 0.1, nodes[0][k] - 0.115, starts[n - 1] + width - 0.1,
                              nodes[0][k] + 0.115)
            first = n

    # Link the separate groups of one pair on met2 over the gate below each inner node
    split = [centres for centres in places.values() if len(centres) > 1]
    for step, centres in enumerate(split, 1):
        for k in range(1, len(lengths)):
            if LINK_PITCH * (len(split) + 1) > lengths[k - 1]:
                raise RuntimeError("no room over the gate for the links of split groups")
            link = nodes[0][k] - SD / 2 - LINK_PITCH * step
            for centre in centres:
                draw.rect("met1", centre - 0.15, link, centre + 0.15, nodes[0][k])
                draw.via1(centre, link)
            draw.rect("met2", min(centres) - 0.16, link - 0.15, max(centres) + 0.16, link + 0.15)

    for start, centres, bottom, top_net in zip(starts, nodes, bottoms, tops):
        span = (start - 0.35, start + width + 0.35)
        if bottom:
            draw.stub(*bottom, start + width / 2, centres[0], span)
        if top_net:
            draw.stub(*top_net, start + width / 2, centres[-1], span)
    return right


def dummy(x, y, width, lengths, rail, side, up=False):
    """A dummy stack with the gates of the stack beside it and every terminal on the rail; returns the right edge.

    Each gate keeps its own length, so that no dummy is longer than the kit's models allow (20 um).
    """
    nodes = draw.column(x, y, width, lengths)
    bottom, upper = nodes[0], nodes[-1]
    pad = x - PAD if side == "left" else x + width + PAD
    middle = x + width / 2
    draw.rect("met1", middle - 0.15, bottom, middle + 0.15, upper)
    for node, length in zip(nodes, lengths):
        centre = draw.gate(x - 0.3, x + width + 0.3, node + SD / 2, length, pad=pad)
        draw.rect("met1", min(pad, middle) - 0.15, centre - 0.15, max(pad, middle) + 0.15, centre + 0.15)
    draw.stub(*rail, middle, upper if up else bottom, (x + 0.3, x + width - 0.3))
    return x + width


def rail_line(x1, x2, y, rail, every=12.0):
    """A met1 line along a row of joined nodes, with stubs down to the rail's track."""
    draw.rect("met1", x1, y - 0.115, x2, y + 0.115)
    at = x1 + 0.5
    while at < x2 - 0.4:
        draw.stub(*rail, at, y, (max(x1 + 0.2, at - 3), min(x2 - 0.2, at + 3)))
        at += every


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
        nodes.append(draw.column(at, y, width, [length]))
        draw.stub(legs, net, at + width / 2, nodes[-1][0 if flip else 1], (at + 0.3, at + width - 0.3))
    right = left + (len(sequence) - 1) * pitch + width
    centre = draw.gate(left - 0.3, right + 0.3, y + SD, length, pad=left - PAD)
    draw.stub(legs, gate_net, left - PAD, centre)
    end = dummy(right + 2.4, y, width, [length], rail, "right", up=flip)
    rail_line(x + 0.1, end - 0.1, nodes[0][1 if flip else 0], rail)
    draw.implant(kind, x, y, end, y + height([length]))
    return end


def resistor_string(x, y, pitch, count, width, length, first, last, channel):
    """An even count of units in series under shared implant, rpm and npc, both ends to the channel above or below."""
    units = draw.resistor_array(x, y, pitch, count, width, length)
    near = 2 if channel.bottom > y else 1
    for n in range(count - 1):
        head = 3 - near if n % 2 == 0 else near
        draw.rect("met1", units[n][0], units[n][head] - 0.3, units[n + 1][0], units[n][head] + 0.3)
    draw.stub(channel, first, units[0][0], units[0][near])
    draw.stub(channel, last, units[-1][0], units[-1][near])
    return units[-1][0] + width / 2


def row_above(channel):
    return channel.top + ROW_GAP


# Plan, bottom up: resistors, NMOS rows, PMOS band, level shifters, capacitors
FIELD = 1.0
X0 = 60.0
print("output_stage: drawing the resistors")

R_Y = 3.0
# Keep an empty lane between the tracks that follow VDDA and those that follow VSSA
heads = draw.channel(R_Y + 20 + 2.08 + 1.5, ["pout", "pout_c", "pref_c", "pref", "gap", "nsum_c", "nsum", "VSSA"])

# Cascode bias strings over the substrate
x = X0 + 4
x = resistor_string(x, R_Y, 2.0, 2, 1.41, 20, "nsum_c", "nsum", heads) + 3
x = resistor_string(x, R_Y, 2.0, 6, 1.41, 20, "pout", "pout_c", heads) + 3
x = resistor_string(x, R_Y, 1.0, 4, 0.35, 14, "pref_c", "pref", heads) + 3
draw.tap_strip("p", x, R_Y, x + 0.5, R_Y + 20)
draw.contacts(x + 0.165, R_Y + 0.14, x + 0.335, R_Y + 20 - 0.14)
draw.stub(heads, "VSSA", x + 0.25, R_Y + 20 - 0.6)
width_used = x

print("output_stage: drawing the NMOS rows")

# nsum, leg and pref feeder stacks, W = 25 fingers, L = 16 under L = 2, in a common centroid
Y = row_above(heads)
N1_LENGTHS = [16, 2]
above = draw.channel(Y + height(N1_LENGTHS) + ROW_GAP, ["pout_c", "pref_c", "gap", "nsum_c", "nsum", "VSSA"])
x = X0 + ROW_START
draw.tap("p", X0, Y, Y + height(N1_LENGTHS), (heads, "VSSA"))
x = dummy(x, Y, 25, N1_LENGTHS, (heads, "VSSA"), "left") + DEVICE_GAP
tops = [(above, net) for net in ("nsum", "pout_c", "pref_c", "pout_c", "nsum") for _ in range(2)]
x = device(x, Y, 25, N1_LENGTHS, (heads, "VSSA"), tops, [(heads, "nsum", "left"), (above, "nsum_c", "left")])
x = dummy(x + DEVICE_GAP, Y, 25, N1_LENGTHS, (heads, "VSSA"), "right")
draw.implant("n", X0 + ROW_START, Y, x, Y + height(N1_LENGTHS))
draw.guard("p", X0, x, Y, Y + height(N1_LENGTHS))
width_used = max(width_used, x)

# DAC sink units and the nref diode units, W = 1, L = 16
Y = row_above(above)
legs = draw.channel(Y + height([16]) + ROW_GAP, list(SINK_UNITS) + ["nref", "nsum_c", "VSSA"])
draw.tap("p", X0, Y, Y + height([16]), (above, "VSSA"))
x = unit_array(X0 + ROW_START, Y, 1, 16, SINK_UNITS, "n", "nref", (above, "VSSA"), legs)
draw.guard("p", X0, x, Y, Y + height([16]))
width_used = max(width_used, x)

# Sink cascodes and the nref cascode, L = 2, in W = 2 fingers
Y = row_above(legs)
switches = draw.channel(Y + height([2]) + ROW_GAP, [f"snk{bit}_cas" for bit in range(5)] + ["nref", "s_n", "VSSA"])
draw.tap("p", X0, Y, Y + height([2]), (legs, "VSSA"))
x = X0 + ROW_START
first = x
for drain, source, fingers, width in (("nref", "nref_mid", 8, 2), ("snk4_cas", "snk4_mid", 8, 2),
                                      ("snk3_cas", "snk3_mid", 4, 2), ("snk2_cas", "snk2_mid", 2, 2),
                                      ("snk1_cas", "snk1_mid", 1, 2), ("snk0_cas", "snk0_mid", 1, 1)):
    x = device(x + DEVICE_GAP, Y, width, [2], [(legs, source)] * fingers, [(switches, drain)] * fingers,
               [(legs, "nsum_c", "left")])
draw.implant("n", first, Y, x, Y + height([2]))
draw.guard("p", X0, x, Y, Y + height([2]))
width_used = max(width_used, x)

# Sink switches, s_n below the bit's own line
Y = row_above(switches)
SWITCH = [0.5, 0.5]
pout_lane = draw.channel(Y + height(SWITCH) + ROW_GAP + 1.5, ["pout", "t0", "t1", "t2", "t3", "t4", "s_n", "VDDA"])
draw.tap("p", X0, Y, Y + height(SWITCH), (switches, "VSSA"))
x = X0 + ROW_START
first = x
for bit in range(5):
    x = device(x + DEVICE_GAP, Y, 4, SWITCH, (switches, f"snk{bit}_cas"), (pout_lane, "pout"),
               [(switches, "s_n", "left"), (pout_lane, f"t{bit}", "right")]) + 1.0
draw.implant("n", first, Y, x, Y + height(SWITCH))
draw.guard("p", X0, x, Y, Y + height(SWITCH))
width_used = max(width_used, x)
well_bottom = Y + height(SWITCH) + ROW_GAP + 0.75 + 1.5

print("output_stage: drawing the PMOS rows")

# Source switches, s_n above the bit's own line
Y = row_above(pout_lane) + 1.5
cascodes = draw.channel(Y + height(SWITCH) + ROW_GAP, [f"src{bit}_cas" for bit in range(5)]
                        + [f"t{bit}_n" for bit in range(5)] + ["pref_c", "pref", "nref", "VDDA"])
draw.tap("n", X0, Y, Y + height(SWITCH), (pout_lane, "VDDA"))
x = X0 + ROW_START
first = x
for bit in range(5):
    x = device(x + DEVICE_GAP, Y, 1, SWITCH, (pout_lane, "pout"), (cascodes, f"src{bit}_cas"),
               [(pout_lane, "s_n", "left"), (cascodes, f"t{bit}_n", "right")]) + 1.0
draw.implant("p", first, Y, x, Y + height(SWITCH))
draw.guard("n", X0, x, Y, Y + height(SWITCH))
width_used = max(width_used, x)

# pref, nref feeder and source cascodes
Y = row_above(cascodes)
units = draw.channel(Y + height([8]) + ROW_GAP, list(SOURCE_UNITS) + ["pref", "VDDA"])
draw.tap("n", X0, Y, Y + height([8]), (cascodes, "VDDA"))
x = X0 + ROW_START
first = x
for drain, source, fingers, width, length in (("pref", "pref_mid", 5, 10, 4), ("nref", "nfeed_mid", 2, 8, 4),
                                              ("src4_cas", "src4_mid", 2, 8, 4), ("src3_cas", "src3_mid", 1, 8, 4),
                                              ("src2_cas", "src2_mid", 1, 4, 4), ("src1_cas", "src1_mid", 1, 2, 4),
                                              ("src0_cas", "src0_mid", 1, 2, 8)):
    bottoms, tops = [(cascodes, drain)] * fingers, [(units, source)] * fingers
    x = device(x + DEVICE_GAP, Y, width, [length], bottoms, tops, [(cascodes, "pref_c", "left")])
draw.implant("p", first, Y, x, Y + height([8]))
draw.guard("n", X0, x, Y, Y + height([8]))
width_used = max(width_used, x)

# DAC source units, the pref diode units and the nref feeder units, W = 1, L = 20
Y = row_above(units)
diode_lane = draw.channel(Y + height([20]) + ROW_GAP, ["VDDA", "pout"])
draw.tap("n", X0, Y, Y + height([20]), (units, "VDDA"))
x = unit_array(X0 + ROW_START, Y, 1, 20, SOURCE_UNITS, "p", "pref", (diode_lane, "VDDA"), units, flip=True)
draw.guard("n", X0, x, Y, Y + height([20]))
width_used = max(width_used, x)
units_right = x

print("output_stage: drawing the summing mirror")
mirror_right = 0.0
DIODE_STACK = [20, 1]
STACK = [8, 1]

# pout diode, four W = 20 fingers between dummies
# Each finger is one lane unit's W and L, so that the kit's models give the
# diode and the units of every lane the same device.
# The PTAT copies sit on the same channel, so their VDDA and gate line share it.
Y = row_above(diode_lane)
copies_lane = draw.channel(Y + height(DIODE_STACK) + ROW_GAP, ["pg_p_filtered", "VDDA", "pg_p", "gate", "pout_c",
                                                               "pout"])
draw.tap("n", X0, Y, Y + height(DIODE_STACK), (diode_lane, "VDDA"))
x = dummy(X0 + ROW_START, Y, 20, DIODE_STACK, (diode_lane, "VDDA"), "left") + DEVICE_GAP
x = device(x, Y, 20, DIODE_STACK, [(diode_lane, "VDDA")] * 4, (copies_lane, "pout"),
           [(diode_lane, "pout", "left"), (copies_lane, "pout_c", "left")])
x = dummy(x + DEVICE_GAP, Y, 20, DIODE_STACK, (diode_lane, "VDDA"), "right")
draw.implant("p", X0 + ROW_START, Y, x, Y + height(DIODE_STACK))
draw.guard("n", X0, x, Y, Y + height(DIODE_STACK))
mirror_right = max(mirror_right, x)

# PTAT and CTAT copies, one row each between dummies
Y = row_above(copies_lane)
ctat_lane = draw.channel(Y + height(STACK) + ROW_GAP, ["pc_p", "pg_c", "pg_c_filtered", "VDDA", "gap", "nsum_c"])
top_lane = None
for tag, count, lower, upper_lane in (("p", 7, copies_lane, ctat_lane), ("c", 8, ctat_lane, None)):
    if upper_lane is None:
        upper_lane = draw.channel(Y + height(STACK) + ROW_GAP + 1.5, ["nsum_c", "pc_c", "VDDA", "VCCD", "VSSA"])
        top_lane = upper_lane
    draw.tap("n", X0, Y, Y + height(STACK), (lower, "VDDA"))
    x = dummy(X0 + ROW_START, Y, 8, STACK, (lower, "VDDA"), "left") + DEVICE_GAP
    x = device(x, Y, 8, STACK, [(lower, "VDDA")] * count, (upper_lane, "nsum_c"),
               [(lower, f"pg_{tag}_filtered", "left"), (upper_lane, f"pc_{tag}", "left")])
    x = dummy(x + DEVICE_GAP, Y, 8, STACK, (lower, "VDDA"), "right")
    draw.implant("p", X0 + ROW_START, Y, x, Y + height(STACK))
    draw.guard("n", X0, x, Y, Y + height(STACK))
    mirror_right = max(mirror_right, x)
    well_top = Y + height(STACK) + GUARD + STRIP + WELL_MARGIN
    Y = row_above(upper_lane)

# Rf, Cf and the line filters beside the mirror, over its n-well at VDDA
# Keep the gate line and the copies' gate lines short and over the well, because their
# wiring to VSSA lowers the supply rejection.
print("output_stage: drawing the filters")

# Stand Rf on the copies' channel, pout at its first unit and the gate line at its last
rf_right = resistor_string(mirror_right + 8.0, copies_lane.top + 3.08, 1.0, RF_UNITS, 0.35, 25, "pout", "gate",
                           copies_lane)
stack_x = rf_right + 1.8

# Place Cf beside it, the top plate on the gate track and the bottom plate on VDDA
# The via stack to the top plate stays 1.75 um clear of the capm edge (capm.2b_a asks 1.34).
gate_lane, supply_lane = copies_lane.lane["gate"], diode_lane.lane["VDDA"]
cf_x, cf_y = stack_x + 2.0, diode_lane.top + 1.5
draw.mim(cf_x, cf_y, CF_SIDE, CF_SIDE, reach=1.6)
draw.via2(stack_x, gate_lane)
draw.via3(stack_x, gate_lane)
draw.rect("met4", stack_x - 0.25, gate_lane - 0.4, cf_x + 1.0, gate_lane + 0.4)
draw.via2(cf_x + 1.0, supply_lane)
draw.rect("met3", cf_x + 0.75, supply_lane, cf_x + 1.25, cf_y)
copies_lane.pins["gate"].append(stack_x)
diode_lane.pins["VDDA"].append(cf_x + 1.0)
x = cf_x + CF_SIDE + 4.0

# Line filters, each under the channel of its copies and clear of the DAC units below
x = max(x, units_right + 3.0)
x = resistor_string(x, copies_lane.bottom - 1.0 - 2.08 - 25, 1.0, 16, 0.35, 25, "pg_p", "pg_p_filtered",
                    copies_lane) + 3.0
x = resistor_string(x, ctat_lane.bottom - 1.0 - 2.08 - 25, 1.0, 32, 0.35, 25, "pg_c", "pg_c_filtered",
                    ctat_lane)
width_used = max(width_used, x + 3.0)
draw.rect("nwell", X0 - 3, well_bottom, width_used + 3, well_top)

print("output_stage: drawing the level shifters")
Y = row_above(top_lane) + 2.2
WELL_EDGE = GUARD + STRIP + WELL_MARGIN
SHIFTER_HEIGHT = height([2])
pins = draw.channel(Y + SHIFTER_HEIGHT + ROW_GAP, [[f"in_n_{pin}" for pin, _, _ in SHIFTERS],
                                                   [pin for pin, _, _ in SHIFTERS]]
                    + [net for _, out, out_n in SHIFTERS for net in (out, out_n)] + ["VDDA"])
rail = (top_lane, "VSSA")
x = X0
slices = []
for pin, out, out_n in SHIFTERS:
    in_n = f"in_n_{pin}"
    slices.append((x, out_n))

    # NMOS input inverter, pull-downs and keeper
    draw.tap("p", x, Y, Y + SHIFTER_HEIGHT, rail)
    slice_left = x
    x = first = x + ROW_START
    x = device(x, Y, 1, [0.5], rail, (pins, in_n), [(pins, pin, "left")])
    x = device(x + DEVICE_GAP, Y, 6, [0.5], rail, (pins, out_n), [(pins, pin, "left")])
    x = device(x + DEVICE_GAP, Y, 6, [0.5], rail, (pins, out), [(pins, in_n, "left")])
    x = device(x + DEVICE_GAP, Y, 1, [1], rail, (pins, out), [(pins, out_n, "left")])
    draw.implant("n", first, Y, x, Y + height([1]))
    draw.guard("p", slice_left, x, Y, Y + SHIFTER_HEIGHT)

    # Cross-coupled loads in an n-well at VDDA
    well = x + 1.5
    x = first = well + WELL_MARGIN
    x = device(x, Y, 1, [1], (top_lane, "VDDA"), (pins, out_n), [(pins, out, "left")])
    x = device(x + DEVICE_GAP, Y, 1, [2], (top_lane, "VDDA"), (pins, out), [(pins, out_n, "left")])
    draw.implant("p", first, Y, x, Y + height([2]))
    draw.tap("n", x + 1.2, Y, Y + SHIFTER_HEIGHT, (top_lane, "VDDA"))
    x += 1.7 + WELL_MARGIN
    draw.rect("nwell", well, Y - WELL_EDGE, x, Y + SHIFTER_HEIGHT + WELL_EDGE)

    # Input PMOS in an n-well of its own at VCCD
    well = x + WELL_SPACE
    x = first = well + WELL_MARGIN
    x = device(x, Y, 2, [0.5], (top_lane, "VCCD"), (pins, in_n), [(pins, pin, "left")])
    draw.implant("p", first, Y, x, Y + height([0.5]))
    draw.tap("n", x + 1.2, Y, Y + SHIFTER_HEIGHT, (top_lane, "VCCD"))
    x += 1.7 + WELL_MARGIN
    draw.rect("nwell", well, Y - WELL_EDGE, x, Y + SHIFTER_HEIGHT + WELL_EDGE)
    x += 1.5
width_used = max(width_used, x)
draw.rect("hvi", X0 - 4, heads.top - 0.3, width_used + 4, Y + SHIFTER_HEIGHT + WELL_EDGE + 1.0)

print("output_stage: drawing the capacitors")


def riser(x, lane_net, y_top, top_plate=False):
    """A met3 finger from a track up to a plate; with top_plate it ends in a via3 to met4."""
    lane = pins.lane[lane_net]
    draw.via2(x, lane)
    pins.pins[lane_net].append(x)
    draw.rect("met3", x - 0.25, lane - 0.25, x + 0.25, y_top)
    if top_plate:
        draw.via3(x, y_top - 0.25)


# Power-up skew capacitors, out_n below and VDDA above
CAP_Y = pins.top + 4.0
for x, out_n in slices:
    draw.mim(x + 6, CAP_Y, 5, 5)
    riser(x + 6.0, out_n, CAP_Y + 0.5)
last = slices[-1][0] + 11
draw.rect("met4", X0 + 5, CAP_Y + 5.5, last, CAP_Y + 6.3)
for x, _ in slices:
    draw.rect("met4", x + 7, CAP_Y + 3, x + 8, CAP_Y + 6.3)
riser(X0 + 4.0, "VDDA", CAP_Y + 6.3, top_plate=True)
draw.rect("met4", X0 + 3.75, CAP_Y + 5.5, X0 + 5.5, CAP_Y + 6.3)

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
    channel = next((channel for channel in draw.channels if channel.pins.get(net)), None)
    if channel is None:
        raise RuntimeError(f"port {net} has no track")
    count = placed.get(id(channel), 0)
    placed[id(channel)] = count + 1
    left, right = min(channel.pins[net]), max(channel.pins[net])
    draw.label(net, min(left + LABEL_PITCH * count, right), channel.lane[net])

box = draw.top.bbox()
print(f"output_stage: {box.width() / 1000:.2f} um wide, {box.height() / 1000:.2f} um high")
draw.write(OUT)
print(f"output_stage: wrote {OUT}")
