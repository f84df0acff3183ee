# ------------------------------------------------------------------------------
# ta_core.py  time amplifier core layout, klayout.db
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

COLUMN = 0.5            # pitch of the met2 verticals
TRACK = 0.8             # pitch of the met3 tracks
GAP = 1.0               # between neighbouring slots
HEAD = 0.40             # gate contact below its diffusion, clear of psdm
MIM_GAP = 2.0           # keeps every bottom plate 1.2 um from the next
SUPPLIES = ("vdd", "vss")


def snap(value):
    return round(value / 0.005) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ta_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        half = snap(size / 2)
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index[metal + "_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))
        self.square(metal + "_pin", x, y, 0.1)


def span(l):
    """Column distance from a source or drain contact to the gate centre."""
    return max(COLUMN, math.ceil((l / 2 + 0.14) / COLUMN - 1e-9) * COLUMN)


# ------------------------------------------------------------------------------
# netlist of the drawing
# ------------------------------------------------------------------------------

def inverter(name, a, y, wn=0.42, wp=0.84, lenn=0.15, lenp=0.15):
    return [("n", name + "n", wn, lenn, "vss", a, y), ("p", name + "p", wp, lenp, "vdd", a, y)]


def nand(name, set_, other, q, mirror):
    mid = name + "_mid"
    slots = [[("n", name + "ns", 3.0, 0.4, mid, set_, q), ("p", name + "ps", 4.0, 0.15, "vdd", set_, q)],
             [("n", name + "nx", 4.0, 1.8, mid, other, "vss"), ("p", name + "px", 1.0, 0.4, "vdd", other, q)]]
    if mirror:
        slots = [[flip(device) for device in slot] for slot in reversed(slots)]
    return slots


def flip(device):
    kind, name, w, l, left, gate, right = device
    return (kind, name, w, l, right, gate, left)


class Shifted(list):
    """A slot whose pfet starts on its nfet's last column, which both share."""


def bank(node, tag):
    slots = [Shifted([("n", f"{tag}hn", 0.42, 0.15, f"{tag}_upper", "trim0", f"{tag}_lower"),
                      ("p", f"{tag}hp", 0.42, 0.15, f"{tag}_lower", "tb0", f"{tag}_upper")])]
    for bit, width in enumerate((0.42, 0.84, 1.68, 3.36, 6.72), start=1):
        slots.append(Shifted([("n", f"{tag}b{bit}n", width, 0.15, node, f"trim{bit}", f"{tag}_top{bit}"),
                              ("p", f"{tag}b{bit}p", width, 0.15, f"{tag}_top{bit}", f"tb{bit}", node)]))
    return slots


def fet_slots():
    slots = []
    for bit in range(6):
        slots.append(inverter(f"t{bit}", f"trim{bit}", f"tb{bit}", lenp=0.5))

    # input, offset and slow paths side by side
    slots.append(inverter("ia", "in_a", "ia_n", 0.84, 1.68))
    slots.append(inverter("ib", "in_b", "ib_n", 0.84, 1.68))
    slots.append(inverter("ra", "ia_n", "ra", 0.84, 1.68))
    slots.append(inverter("rb", "ib_n", "rb", 0.84, 1.68))
    slots.append(inverter("sa", "ra", "slow_a", 1.68, 0.84, 0.6, 0.15))
    slots.append(inverter("sb", "rb", "slow_b", 1.68, 0.84, 0.6, 0.15))

    # set drivers
    for name, a, y in (("d1a", "ia_n", "set1a"), ("d2a", "slow_a", "set2a"),
                       ("d2b", "ib_n", "set2b"), ("d1b", "slow_b", "set1b")):
        slots.append(inverter(name, a, y, 2.0, 4.8, 0.15, 0.18))

    # latches, the second mirrored about the centre
    slots += nand("l1a", "set1a", "q1b", "q1a", False)
    slots += nand("l1b", "set1b", "q1a", "q1b", True)
    slots += nand("l2b", "set2b", "q2a", "q2b", False)
    slots += nand("l2a", "set2a", "q2b", "q2a", True)

    # output gates and their dummies
    for name, a, y in (("o1a", "q1a", "o1a"), ("o2a", "o1a", "o2a"), ("o3a", "o2a", "out_a"),
                       ("e1a", "q1b", "e1a"), ("e2a", "e1a", "e2a"),
                       ("e1b", "q2a", "e1b"), ("e2b", "e1b", "e2b"),
                       ("o1b", "q2b", "o1b"), ("o2b", "o1b", "o2b"), ("o3b", "o2b", "out_b")):
        if name[1] == "1":
            slots.append(inverter(name, a, y, 1.5, 0.75, 0.5, 0.5))
        elif name[1] == "3":
            slots.append(inverter(name, a, y, 2.0, 4.8, 0.15, 0.18))
        else:
            slots.append(inverter(name, a, y, 0.84, 1.68))
    return slots


# Load banks in the order q1a q2b q2a q1b, so each latch's pair shares the
# array's centre.
BANKS = (("q1a", "c1a"), ("q2b", "c2b"), ("q2a", "c2a"), ("q1b", "c1b"))
TRIM_SIDES = (1.0, 1.476, 2.15, 3.103, 4.45)
FIXED_SIDE = 9.13
SLOW_SIDE = 3.35


# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

class Rows:
    def __init__(self, drawing, width_n, width_p):
        self.drawing = drawing
        self.y_n = 0.0
        self.y_p = width_n + 2.0
        self.top_p = self.y_p + width_p
        self.rail_vss = (-1.5, -0.9)
        self.rail_vdd = (self.top_p + 0.9, self.top_p + 1.5)
        self.verticals = []     # (x, y of via1, net, kind)
        self.pads = {}          # (kind, x) -> net with a via, or a supply

    def fet(self, kind, w, l, x0, d, left, gate, right):
        draw = self.drawing
        y0 = self.y_n if kind == "n" else self.y_p
        xl, xg, xr = x0, x0 + d, x0 + 2 * d

        draw.box("diff", xl - 0.145, y0, xr + 0.145, y0 + w)
        draw.box("nsdm" if kind == "n" else "psdm", xl - 0.27, y0 - 0.125, xr + 0.27, y0 + w + 0.125)

        # gate with its contact head below the diffusion
        half = max(l / 2, 0.165)
        draw.box("poly", xg - l / 2, y0 - 0.32, xg + l / 2, y0 + w + 0.13)
        draw.box("poly", xg - half, y0 - 0.65, xg + half, y0 - 0.32)
        draw.box("licon", xg - 0.085, y0 - 0.57, xg + 0.085, y0 - 0.40)
        draw.box("npc", xg - 0.185, y0 - 0.67, xg + 0.185, y0 - 0.30)
        draw.box("li", xg - 0.165, y0 - 0.65, xg + 0.165, y0 - 0.32)
        draw.square("mcon", xg, y0 - 0.485, 0.17)
        draw.box("met1", xg - 0.16, y0 - 0.645, xg + 0.16, y0 - 0.325)
        self.terminal(kind, xg, y0 - 0.485, gate)

        # source and drain strips
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        first = y0 + (w - (count - 1) * 0.34) / 2
        contacts = [first + 0.34 * index for index in range(count)]
        vias = contacts[::2]
        for x, net in ((xl, left), (xr, right)):
            for y in contacts:
                draw.square("licon", x, y, 0.17)
            draw.box("li", x - 0.085, contacts[0] - 0.165, x + 0.085, contacts[-1] + 0.165)
            for y in vias:
                draw.square("mcon", x, y, 0.17)
            bottom, top = vias[0] - 0.185, vias[-1] + 0.185
            draw.box("met1", x - 0.15, bottom, x + 0.15, top)
            if net == "vss":
                assert kind == "n"
                draw.box("met1", x - 0.15, self.rail_vss[1] - 0.1, x + 0.15, bottom + 0.1)
                self.claim(kind, x, net)
            elif net == "vdd":
                assert kind == "p"
                draw.box("met1", x - 0.15, top - 0.1, x + 0.15, self.rail_vdd[0] + 0.1)
                self.claim(kind, x, net)
            else:
                self.terminal(kind, x, vias[0], net)
        return xr + 0.145

    def claim(self, kind, x, net):
        key = (kind, snap(x))
        assert self.pads.get(key, net) == net, f"{kind} column {x} used by {self.pads[key]} and {net}"
        self.pads[key] = net

    def terminal(self, kind, x, y, net):
        self.claim(kind, x, net)
        self.drawing.square("via1", x, y, 0.15)
        self.verticals.append((x, y, net, kind))

    def check(self):
        """A pfet's vertical crosses the nfet row, so a via pad there must be its own net."""
        for x, _y, net, kind in self.verticals:
            if kind == "p":
                below = self.pads.get(("n", snap(x)))
                assert below in (None, net, "vss"), f"pfet {net} crosses nfet {below} at x = {x}"


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

def build(path):
    draw = Drawing()
    slots = fet_slots()
    for index, (node, tag) in enumerate(BANKS):
        switches = bank(node, tag)
        slots += reversed(switches) if index % 2 else switches

    width_n = max(device[2] for slot in slots for device in slot if device[0] == "n")
    width_p = max(device[2] for slot in slots for device in slot if device[0] == "p")
    rows = Rows(draw, width_n, width_p)

    x_start = 2.0
    rows_width = place(rows, slots, x_start)
    rows.check()

    # mim positions, drawn once the channel is known
    mims, risers = place_mims(None, x_start, 0.0)

    right = max(rows_width, mims["right"]) + 2.0

    # channel tracks by the left-edge method
    points = {}
    for x, _y, net, _kind in rows.verticals:
        points.setdefault(net, []).append(x)
    for x, _y, net in risers:
        points.setdefault(net, []).append(x)

    # latch nodes get the same track length
    latch = ("q1a", "q1b", "q2a", "q2b")
    low = min(min(points[net]) for net in latch)
    high = max(max(points[net]) for net in latch)
    for net in latch:
        points[net] += [low, high]

    nets = sorted(points, key=lambda net: min(points[net]))
    tracks = []             # end x of the last net in each track
    track_of = {}
    for net in nets:
        low, high = min(points[net]), max(points[net])
        for index, end in enumerate(tracks):
            if low > end + 1.5:
                tracks[index] = high
                track_of[net] = index
                break
        else:
            tracks.append(high)
            track_of[net] = len(tracks) - 1

    channel_top = rows.rail_vss[0] - 1.6
    track_y = {net: channel_top - 0.4 - TRACK * index for net, index in track_of.items()}
    channel_bottom = channel_top - TRACK * len(tracks) - 0.4
    mims, risers = place_mims(draw, x_start, channel_bottom - 1.5 - FIXED_SIDE)

    for net in nets:
        draw.box("met3", min(points[net]) - 0.3, track_y[net] - 0.2, max(points[net]) + 0.3, track_y[net] + 0.2)

    # met2 verticals down to the tracks
    for x, y, net, _kind in rows.verticals:
        draw.box("met2", x - 0.15, track_y[net] - 0.2, x + 0.15, y + 0.16)
        draw.square("via2", x, track_y[net], 0.2)

    # met4 risers up to the tracks
    for x, y, net in risers:
        draw.box("met4", x - 0.2, y, x + 0.2, track_y[net] + 0.2)
        draw.square("via3", x, track_y[net], 0.2)

    # vss plane under the mims, its top edge the vss track
    plane = db.Region(db.Box(snap(0.0), snap(mims["bottom"] - 2.5), snap(right), snap(channel_bottom)))
    for hole in mims["holes"]:
        plane -= db.Region(db.Box(*[snap(v) for v in hole]))
    draw.region("met3", plane)

    # rails, taps and vss risers
    supplies(draw, rows, right, channel_bottom)

    # ports
    for net in ("in_a", "in_b", "out_a", "out_b") + tuple(f"trim{bit}" for bit in range(6)):
        draw.label("met3", net, min(points[net]), track_y[net])
    draw.label("met1", "vdd", 1.0, sum(rows.rail_vdd) / 2)
    draw.label("met1", "vss", 1.0, sum(rows.rail_vss) / 2)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    draw.layout.write(path)
    return draw


def place(rows, slots, x):
    for slot in slots:
        right = x
        if isinstance(slot, Shifted):
            cursor = x
            for kind, _name, w, l, left, gate, right_net in slot:
                right = max(right, rows.fet(kind, w, l, cursor, span(l), left, gate, right_net))
                cursor += 2 * span(l)
        else:
            d = max(span(device[3]) for device in slot)
            for kind, _name, w, l, left, gate, right_net in slot:
                right = max(right, rows.fet(kind, w, l, x, d, left, gate, right_net))
        x = round((right - 0.145) / COLUMN) * COLUMN + GAP
    return x


def place_mims(draw, x, base):
    """Mims in one row on the vss plane, with dummies at both ends."""
    risers, holes = [], []
    items = [("slow_a", SLOW_SIDE, None), ("slow_b", SLOW_SIDE, None), ("dummy", FIXED_SIDE, None)]
    for index, (node, tag) in enumerate(BANKS):
        group = [(node, FIXED_SIDE, None)]
        group += [(f"{tag}_top{bit}", side, None) for bit, side in enumerate(TRIM_SIDES, start=1)]
        group += [(node, 1.0, f"{tag}_upper"), (f"{tag}_lower", 1.0, None)]
        items += reversed(group) if index % 2 else group
    items.append(("dummy", FIXED_SIDE, None))

    for net, side, island in items:
        side = snap(side) / 1000
        x1, y1, x2, y2 = x, base, x + side, base + side
        extra = 0.0
        if net == "dummy":
            extra = 1.0
        else:
            risers.append((x + side / 2, y2, net))
        if island:
            risers.append((x2 + 0.5, y2 + 0.3, island))
            holes.append((x1 - 1.4, y1 - 1.4, x2 + 1.5, y2 + 1.4))
            extra = 1.0
        if draw:
            draw.box("capm", x1, y1, x2, y2)
            draw.box("met4", x1, y1, x2, y2)
            for vx, vy in via_grid(x1, y1, x2, y2):
                draw.square("via3", vx, vy, 0.2)
            if net == "dummy":
                # top plate down to the vss plane beside the capm
                draw.box("met4", x2 - 0.1, y1, x2 + 0.7, y2)
                draw.square("via3", x2 + 0.4, (y1 + y2) / 2, 0.2)
            if island:
                # bottom plate of its own, reached beside the capm
                draw.box("met3", x1 - 0.3, y1 - 0.3, x2 + 0.8, y2 + 0.3)
                draw.square("via3", x2 + 0.5, (y1 + y2) / 2, 0.2)
                draw.box("met4", x2 + 0.3, (y1 + y2) / 2 - 0.2, x2 + 0.7, y2 + 0.3)
        x = x2 + MIM_GAP + extra
    return {"right": x, "bottom": base, "holes": holes}, risers


def via_grid(x1, y1, x2, y2):
    """Via3 on a 1.0 um pitch, 0.3 um inside the capm edge."""
    count_x = max(1, int((x2 - x1 - 0.6 - 0.2) / 1.0) + 1)
    count_y = max(1, int((y2 - y1 - 0.6 - 0.2) / 1.0) + 1)
    start_x = (x1 + x2) / 2 - (count_x - 1) / 2
    start_y = (y1 + y2) / 2 - (count_y - 1) / 2
    return [(start_x + i, start_y + j) for i in range(count_x) for j in range(count_y)]


def supplies(draw, rows, right, channel_bottom):
    y1, y2 = rows.rail_vss
    draw.box("met1", 0.0, y1, right, y2)
    draw.box("met1", 0.0, rows.rail_vdd[0], right, rows.rail_vdd[1])

    # substrate tap under the vss rail, well tap under the vdd rail
    for (low, high), tap, implant in ((rows.rail_vss, "ptap", "psdm"), (rows.rail_vdd, "ntap", "nsdm")):
        centre = (low + high) / 2
        draw.box("tap", 0.3, centre - 0.2, right - 0.3, centre + 0.2)
        draw.box(implant, 0.175, centre - 0.325, right - 0.175, centre + 0.325)
        draw.box("li", 0.3, centre - 0.165, right - 0.3, centre + 0.165)
        x = 0.6
        while x < right - 0.6:
            draw.square("licon", x, centre, 0.17)
            draw.square("mcon", x, centre, 0.17)
            x += 1.0
    draw.box("nwell", 0.0, rows.y_p - 1.0, right, rows.rail_vdd[1] + 0.4)

    # vss rail down to the plane at both ends
    for x in (0.75, right - 0.75):
        y = sum(rows.rail_vss) / 2
        draw.square("via1", x, y, 0.15)
        draw.box("met2", x - 0.15, channel_bottom - 0.6, x + 0.15, y + 0.16)
        draw.square("via2", x, channel_bottom - 0.3, 0.2)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ta_core.gds")
