# SKY130 layers, contacts and vias for the leaf layouts
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = (69, 5)

SD = 0.29       # contacted source or drain strip
LANE = 0.9      # track pitch in a channel
SPINE = 1.2     # pitch of the vertical met3 lines
GUARD = 0.4     # diffusion edge to a guard tap strip
STRIP = 0.45    # height of a guard tap strip
HEAD = 2.08     # res_high_po head, from the body to the end of the poly


def grid(value):
    return round(value * 200) * 5


def height(lengths):
    """Height of a diffusion column with series gates of these lengths."""
    return SD * (len(lengths) + 1) + sum(lengths)


class Channel:
    """Horizontal met2 tracks, one lane per net or per group of nets whose tracks do not overlap."""

    def __init__(self, bottom, lanes):
        lanes = [[entry] if isinstance(entry, str) else entry for entry in lanes]
        self.lane = {}
        for n, group in enumerate(lanes):
            for net in group:
                self.lane[net] = bottom + 0.7 + LANE * (len(lanes) - 1 - n)
        self.bottom, self.top = bottom, bottom + 1.4 + LANE * (len(lanes) - 1)
        self.pins = {net: [] for net in self.lane}
        self.stubs = []


class Drawing:
    """One top cell in a layout of its own, drawn on the 5 nm grid.

    pad_area is the least met1 area that a lone contact pad is grown to; zero keeps pads as drawn.
    """

    def __init__(self, name, pad_area=0.085):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pad_area = pad_area
        self.channels = []

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYERS[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.shapes(layer).insert(box)
        return box

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with square cuts, centred; returns the box that they span."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size + 1e-6) // pitch) + 1)
        ny = max(1, int((y2 - y1 - size + 1e-6) // pitch) + 1)
        left = grid((x1 + x2 - nx * pitch + space) / 2) / 1000
        bottom = grid((y1 + y2 - ny * pitch + space) / 2) / 1000
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return left, bottom, left + nx * pitch - space, bottom + ny * pitch - space

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL)).insert(db.Text(text, grid(x), grid(y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    # Contacts and vias

    def contacts(self, x1, y1, x2, y2, metal=True):
        """Licon, li, mcon and met1 over a diffusion or tap strip that runs along its longer side."""
        left, bottom, right, upper = self.cuts("licon", x1, y1, x2, y2, 0.17, 0.17)
        wide, single = right - left > upper - bottom, abs(right - left - (upper - bottom)) < 1e-6
        ends = (0.08, 0.08) if single else (0.08, 0) if wide else (0, 0.08)
        self.rect("li", left - ends[0], bottom - ends[1], right + ends[0], upper + ends[1])
        if not metal:
            return
        left, bottom, right, upper = self.cuts("mcon", left, bottom, right, upper, 0.17, 0.19)
        ends = [0.06, 0.06] if single else [0.06, 0.03] if wide else [0.03, 0.06]

        # Grow a lone pad to the least met1 area
        across = (upper - bottom + 2 * ends[1]) if wide else (right - left + 2 * ends[0])
        along = (right - left + 2 * ends[0]) if wide else (upper - bottom + 2 * ends[1])
        if along * across < self.pad_area:
            ends[1 if wide else 0] += (self.pad_area / along - across) / 2 + 0.005
        self.rect("met1", left - ends[0], bottom - ends[1], right + ends[0], upper + ends[1])

    def contact_row(self, x1, x2, y):
        self.contacts(x1, y - 0.085, x2, y + 0.085)

    def poly_contact(self, x, y):
        self.rect("poly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    # Channels of horizontal met2 tracks and met1 stubs

    def channel(self, bottom, lanes):
        channel = Channel(bottom, lanes)
        self.channels.append(channel)
        return channel

    def stub(self, channel, net, x, y, span=None):
        """A met1 stub from a terminal at (x, y) to the net's track, with its via; span gives room to move."""
        lane = channel.lane[net]
        low, high = min(y, lane) - 0.2, max(y, lane) + 0.2
        boxes = [(x - 0.16, x + 0.16, low, high)]
        if not self.clear(channel, net, boxes):
            if span is None:
                raise RuntimeError(f"stub of {net} at x = {x:.2f} meets another net")
            steps = int((span[1] - span[0]) / 0.05)
            for at in sorted((span[0] + 0.05 * k for k in range(steps + 1)), key=lambda value: abs(value - x)):
                boxes = [(at - 0.16, at + 0.16, low, high), (min(at, x) - 0.16, max(at, x) + 0.16, y - 0.16, y + 0.16)]
                if self.clear(channel, net, boxes):
                    self.rect("met1", min(at, x) - 0.15, y - 0.16, max(at, x) + 0.15, y + 0.16)
                    x = at
                    break
            else:
                raise RuntimeError(f"no room for a stub of {net} near x = {x:.2f}")
        end = lane + (0.2 if lane > y else -0.2)
        self.rect("met1", x - 0.15, y, x + 0.15, end)

        # Share a via of the same net that sits too close for a second one
        near = [pin for pin in channel.pins[net] if abs(pin - x) < 0.5]
        if near:
            self.rect("met1", min(x, near[0]) - 0.16, lane - 0.16, max(x, near[0]) + 0.16, lane + 0.16)
        else:
            self.via1(x, lane)
        channel.stubs += [(*box, net) for box in boxes]
        channel.pins[net].append(x)
        return x

    @staticmethod
    def clear(channel, net, boxes):
        for x1, x2, y1, y2 in boxes:
            for left, right, low, high, other in channel.stubs:
                if other != net and left < x2 + 0.15 and x1 < right + 0.15 and low < y2 + 0.15 and y1 < high + 0.15:
                    return False
        return True

    def tracks(self, channel):
        """Draw each net's track across its pins; nets that share a lane must keep apart."""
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
            self.rect("met2", left, lane - 0.2, right, lane + 0.2)

    # Diffusions, gates and implants

    def column(self, x, y, width, lengths):
        """A MOS diffusion column with series gates along y; returns the centres of its nodes."""
        nodes, at = [], y
        for length in lengths + [None]:
            nodes.append(at + SD / 2)
            self.contact_row(x + 0.12, x + width - 0.12, at + SD / 2)
            at += SD + (length or 0)
        self.rect("diff", x, y, x + width, at)
        return nodes

    def gate(self, x1, x2, y, length, pad=None):
        """Gate poly across x1..x2 from y, with a contact at x = pad; returns its centre."""
        if pad is not None:
            x1, x2 = min(x1, pad - 0.25), max(x2, pad + 0.25)
            self.poly_contact(pad, y + length / 2)
        self.rect("poly", x1, y, x2, y + length)
        return y + length / 2

    def implant(self, kind, x1, y1, x2, y2):
        """Select implant around a group of diffusions; n also takes the HV tip implant."""
        if kind == "n":
            self.rect("nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
            self.rect("hvntm", x1 - 0.185, y1 - 0.185, x2 + 0.185, y2 + 0.185)
        else:
            self.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    def tap_strip(self, kind, x1, y1, x2, y2):
        """A substrate (p) or well (n) tap in its select implant, without contacts."""
        self.rect("tap", x1, y1, x2, y2)
        self.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    def tap(self, kind, x, y1, y2, rail):
        """A vertical tap strip beside a row, stubbed down to the rail.

        It reaches past the row to meet the guard strips above and below.
        """
        y1, y2 = y1 - GUARD - STRIP, y2 + GUARD + STRIP
        self.tap_strip(kind, x, y1, x + 0.5, y2)
        self.contacts(x + 0.165, y1 + 0.14, x + 0.335, y2 - 0.14)
        self.stub(*rail, x + 0.25, y1 + 0.45, (x - 1.5, x + 2.0))

    def guard(self, kind, x1, x2, y1, y2):
        """Tap strips along a row, above and below, contacted in li so that stubs can cross them.

        They keep every diffusion of a long row within the latch-up distance of a tap.
        """
        for low in (y1 - GUARD - STRIP, y2 + GUARD):
            self.tap_strip(kind, x1, low, x2, low + STRIP)
            self.contacts(x1 + 0.8, low + 0.14, x2 - 0.165, low + STRIP - 0.14, metal=False)

    # Passives

    def resistor(self, x, y, width, length):
        """One res_high_po unit centred on x with its body from y; returns its head centres."""
        self.rect("poly", x - width / 2, y - HEAD, x + width / 2, y + length + HEAD)
        self.rect("polyres", x - width / 2, y, x + width / 2, y + length)
        slots = [x - 0.355, x + 0.355] if width > 1 else [x]
        centres = []
        for start in (y - 2.0, y + length):
            for slot in slots:
                self.rect("licon", slot - 0.095, start, slot + 0.095, start + 2.0)
            self.rect("li", x - width / 2, start - 0.08 * (start > y), x + width / 2, start + 2.0 + 0.08 * (start < y))
            left, bottom, right, upper = self.cuts("mcon", x - width / 2 + 0.08, start + 0.03, x + width / 2 - 0.08,
                                                   start + 1.97, 0.17, 0.19)
            self.rect("met1", left - 0.04, bottom - 0.06, right + 0.04, upper + 0.06)
            centres.append(start + 1.0)
        return centres

    def resistor_array(self, x, y, pitch, count, width, length):
        """Units at a fixed pitch under shared implant, rpm and npc; returns (x, bottom, top) of each."""
        units = [(x + n * pitch, *self.resistor(x + n * pitch, y, width, length)) for n in range(count)]
        left, right = x - width / 2, x + (count - 1) * pitch + width / 2
        bottom, upper = y - HEAD, y + length + HEAD
        self.rect("psdm", left - 0.11, bottom - 0.11, right + 0.11, upper + 0.11)
        self.rect("npc", left - 0.095, bottom - 0.095, right + 0.095, upper + 0.095)
        self.rect("rpm", left - 0.46, bottom - 0.2, right + 0.46, upper + 0.2)
        return units

    def mim(self, x, y, width, length, reach=None):
        """A cap_mim_m3_1 on its met3 plate, the top plate taken up to met4 over reach from its left edge."""
        reach = width if reach is None else reach
        self.rect("capm", x, y, x + width, y + length)
        self.rect("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
        self.rect("met4", x + 0.2, y + 0.2, x + reach - 0.2, y + length - 0.2)
        self.cuts("via3", x + 0.5, y + 0.5, x + reach - 0.5, y + length - 0.5, 0.2, 1.0)
