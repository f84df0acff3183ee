# ------------------------------------------------------------------------------
# ta_core.py  time amplifier core layout, klayout.db
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# device sizes, as in circuit/ta_core.sp
# ------------------------------------------------------------------------------

# inverters: wn, wp, lenn, lenp
INVERTERS = {
    "trim":   (0.42, 0.84, 0.15, 0.50),
    "input":  (0.84, 1.68, 0.15, 0.15),
    "slow":   (1.68, 0.84, 0.60, 0.15),
    "driver": (2.00, 4.80, 0.15, 0.18),
    "gate1":  (1.50, 0.75, 0.50, 0.50),
    "gate2":  (0.84, 1.68, 0.15, 0.15),
}

# latch half: w, l
SET_P = (4.0, 0.15)
SET_N = (3.0, 0.4)
CROSS_P = (1.0, 0.4)
CROSS_N = (4.0, 1.8)

# trim bank: switch widths of bits 1 to 5 and MIM sides
SWITCH_W = (0.42, 0.84, 1.68, 3.36, 6.72)
SWITCH_L = 0.15
BIT_SIDES = (1.0, 1.476, 2.15, 3.103, 4.45)
HALF_W = 0.42
HALF_SIDE = 1.0
FIXED_SIDE = 9.13
SLOW_SIDE = 3.35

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
}

COLUMN = 0.5            # pitch of device columns and met2 verticals
GAP = 1.0               # between neighbouring slots
SPREAD = 1.0            # inverter gate to strip column, against Miller coupling
TRACK = 0.6             # pitch of met1 tracks
TRACKS = 6              # channel tracks
MIM_GAP = 2.0           # capm to capm on the vss plane
ISLAND_GAP = 2.1        # capm to a capm on its own bottom plate
HOLE = 0.45             # vss plane around a landing island
PLATE_HOLE = 1.1        # vss plane around a bottom-plate island

# channel between the nfet row (below) and the pfet row (above)
CHANNEL_TOP = 0.95 + TRACK * (TRACKS - 1) + 0.95
LOW_LANDING = 0.9                       # islands of MIMs below the channel
HIGH_LANDING = CHANNEL_TOP - 0.9        # islands of MIMs above it
JOG = (LOW_LANDING + HIGH_LANDING) / 2  # met4 jogs between the two
LOW_EDGE = LOW_LANDING - 1.95           # top of every lower capm
HIGH_EDGE = HIGH_LANDING + 1.95         # bottom of every upper capm


def snap(value):
    return round(value / 0.005) * 5


def grid(value):
    return math.ceil(value / COLUMN - 1e-9) * COLUMN


def span(l):
    """Distance from a source or drain column to the gate centre."""
    return max(COLUMN, math.ceil((l / 2 + 0.14) / COLUMN - 1e-9) * COLUMN)


def track_y(index):
    return 0.95 + TRACK * index


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------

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

    def label(self, text, x, y):
        self.cell.shapes(self.index["met1_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))
        self.square("met1_pin", x, y, 0.1)


class Fet:
    def __init__(self, kind, w, l, x, d, left, gate, right, head="in"):
        self.kind, self.w, self.l, self.x, self.d = kind, w, l, x, d
        self.left, self.gate, self.right, self.head = left, gate, right, head

    def mirrored(self, axis):
        return Fet(self.kind, self.w, self.l, 2 * axis - self.x - 2 * self.d, self.d,
                   self.right, self.gate, self.left, self.head)

    def renamed(self, names):
        return Fet(self.kind, self.w, self.l, self.x, self.d, names.get(self.left, self.left),
                   names.get(self.gate, self.gate), names.get(self.right, self.right), self.head)


class Mim:
    """A MIM whose top plate lands on the met2 column at x, through a met4 tab
    and a met3 island in the channel. A MIM with a bottom plate of its own
    (island) lands that plate at island_x, and its top plate reaches x by a
    met4 jog across the channel."""

    def __init__(self, net, side, row, left, x, island=None, island_x=None):
        self.net, self.side, self.row, self.left, self.x = net, side, row, left, x
        self.island, self.island_x = island, island_x

    def box(self):
        if self.row == "low":
            return (self.left, LOW_EDGE - self.side, self.left + self.side, LOW_EDGE)
        return (self.left, HIGH_EDGE, self.left + self.side, HIGH_EDGE + self.side)

    def mirrored(self, axis):
        return Mim(self.net, self.side, self.row, 2 * axis - self.left - self.side, 2 * axis - self.x,
                   self.island, None if self.island_x is None else 2 * axis - self.island_x)

    def renamed(self, names):
        return Mim(names.get(self.net, self.net), self.side, self.row, self.left, self.x,
                   names.get(self.island, self.island), self.island_x)


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------

def inverter(kind, x, a, y, n_head="in"):
    wn, wp, lenn, lenp = INVERTERS[kind]
    d = max(span(lenn), span(lenp), SPREAD)
    return [Fet("n", wn, lenn, x, d, "vss", a, y, n_head), Fet("p", wp, lenp, x, d, "vdd", a, y)], x + 2 * d


def chain(x, stages):
    """Inverters side by side from x; stages are (kind, input, output)."""
    fets = []
    for kind, a, y in stages:
        pair, right = inverter(kind, x, a, y)
        fets += pair
        x = grid(right) + GAP
    return fets, x


def latch_half(axis, node, other, set_, mid, tag, gates):
    """One NAND half, its load bank and its output gates, placed rightwards
    from the latch axis. Returns fets, MIMs and the right end."""
    fets = []

    # cross pair next to the axis, then the set pair
    x = axis + 0.5
    d = span(CROSS_N[1])
    fets += [Fet("n", CROSS_N[0], CROSS_N[1], x, d, mid, other, "vss"),
             Fet("p", CROSS_P[0], CROSS_P[1], x, d, "vdd", other, node)]
    x = grid(x + 2 * d) + GAP
    d = max(span(SET_N[1]), span(SET_P[1]), SPREAD)
    fets += [Fet("n", SET_N[0], SET_N[1], x, d, mid, set_, node),
             Fet("p", SET_P[0], SET_P[1], x, d, "vdd", set_, node)]
    node_column = x + 2 * d
    free = grid(node_column) + GAP

    # fixed load above the pair
    mims = [Mim(node, FIXED_SIDE, "high", axis + 1.0, node_column)]
    edges = {"low": axis + 1.0 - MIM_GAP, "high": axis + 1.0 + FIXED_SIDE}

    # Bank switches, each under its own MIM, in whichever row takes the least
    # width. A switch's top-plate column is its right column.
    d = span(SWITCH_L)
    for bit in (5, 4, 3, 2, 1):
        side = BIT_SIDES[bit - 1]
        column, row = min((grid(max(free + 2 * d, edges[row] + MIM_GAP + 0.3)), row) for row in ("low", "high"))
        left = max(edges[row] + MIM_GAP, column - side + 0.3)
        mims.append(Mim(f"{tag}_top{bit}", side, row, left, column))
        edges[row] = left + side
        width = SWITCH_W[bit - 1]
        fets += [Fet("n", width, SWITCH_L, column - 2 * d, d, node, f"trim{bit}", f"{tag}_top{bit}", "out"),
                 Fet("p", width, SWITCH_L, column - 2 * d, d, node, f"tb{bit}", f"{tag}_top{bit}", "out")]
        free = grid(column) + GAP
        nearest_node = column - 2 * d

    # Half bit. The series MIM on its own bottom plate sits below, the other
    # above, and the lower one's top plate jogs to the last node column.
    upper = grid(max(free, edges["low"] + ISLAND_GAP + HALF_SIDE / 2, edges["high"] + MIM_GAP + HALF_SIDE / 2 - 2 * d))
    lower = upper + 2 * d
    fets += [Fet("n", HALF_W, SWITCH_L, upper, d, f"{tag}_upper", "trim0", f"{tag}_lower", "out"),
             Fet("p", HALF_W, SWITCH_L, upper, d, f"{tag}_upper", "tb0", f"{tag}_lower", "out")]
    mims.append(Mim(node, HALF_SIDE, "low", upper - HALF_SIDE / 2, nearest_node, f"{tag}_upper", upper))
    mims.append(Mim(f"{tag}_lower", HALF_SIDE, "high", lower - HALF_SIDE / 2, lower))

    # output gates
    more, right = chain(grid(lower) + GAP, gates)
    return fets + more, mims, right


def shift(fets, mims, dx):
    fets = [Fet(f.kind, f.w, f.l, f.x + dx, f.d, f.left, f.gate, f.right, f.head) for f in fets]
    mims = [Mim(m.net, m.side, m.row, m.left + dx, m.x + dx, m.island,
                None if m.island_x is None else m.island_x + dx) for m in mims]
    return fets, mims


def latch_one(x):
    """Latch 1 from x: q1b's half mirrored on the left, q1a's on the right."""
    winner_gates = [("gate1", "q1a", "o1a"), ("gate2", "o1a", "o2a"), ("driver", "o2a", "out_a")]
    loser_gates = [("gate1", "q1b", "e1a"), ("gate2", "e1a", "e2a")]
    fets, mims, width = latch_half(0.0, "q1b", "q1a", "set1b", "mid1b", "c1b", loser_gates)
    axis = x + grid(width)
    left_fets, left_mims = shift([f.mirrored(0.0) for f in fets], [m.mirrored(0.0) for m in mims], axis)
    right_fets, right_mims, right = latch_half(axis, "q1a", "q1b", "set1a", "mid1a", "c1a", winner_gates)
    return left_fets + right_fets, left_mims + right_mims, right


def shared(x):
    """Input, offset and slow inverters and set drivers, path a's half the
    mirror of path b's about the shield. Only ia_n and ib_n cross the shield,
    because they feed both set drivers of their path alike, so their wire
    moves the offset and not alpha."""
    stages = [("driver", "ia_n", "set1a"), ("driver", "slow_b", "set1b"), ("slow", "rb", "slow_b"),
              ("input", "ib_n", "rb"), ("input", "in_b", "ib_n")]
    left, end = chain(x, stages)
    axis = end + 1.0
    right = [fet.mirrored(axis).renamed(MIRROR) for fet in left]
    fets = left + right
    mims = []
    for fet in fets:
        for net, column in ((fet.left, fet.x), (fet.right, fet.x + 2 * fet.d)):
            if fet.kind == "n" and net in ("slow_a", "slow_b"):
                mims.append(Mim(net, SLOW_SIDE, "high", column - SLOW_SIDE / 2, column))
    return fets, mims, axis


# latch 2 and path a's half, as mirrors of latch 1 and path b's half
MIRROR = {"q1a": "q2b", "q1b": "q2a", "set1a": "set2b", "set1b": "set2a", "mid1a": "mid2b",
          "mid1b": "mid2a", "o1a": "o1b", "o2a": "o2b", "out_a": "out_b", "e1a": "e1b", "e2a": "e2b",
          "slow_b": "slow_a", "rb": "ra", "ib_n": "ia_n", "ia_n": "ib_n", "in_b": "in_a"}
MIRROR.update({f"c1{side}_{part}": f"c2{'b' if side == 'a' else 'a'}_{part}" for side in "ab"
               for part in ("upper", "lower", "top1", "top2", "top3", "top4", "top5")})

# channel track of every net that runs along the channel
TRACK_OF = {
    "q1b": 0, "mid1b": 1, "mid1a": 1, "rb": 1, "set1b": 2, "set1a": 3, "slow_b": 3,
    "e1a": 4, "o1a": 4, "out_a": 4, "in_b": 4, "q1a": 5, "o2a": 0,
}
TRACK_OF.update({MIRROR[net]: index for net, index in list(TRACK_OF.items()) if net in MIRROR})
TRACK_OF.update({"ia_n": 5, "ib_n": 0})

# The fast set line of each latch runs as far as the slow one, so both
# drivers see the same wire.
MATCHED = {"set1a": ("set1b", "left"), "set2b": ("set2a", "right")}


def place():
    fets, mims = [], []
    x = 2.0

    # trim complements, gate from the bus below, output to the bus above
    for bit in range(6):
        pair, right = inverter("trim", x, f"trim{bit}", f"tb{bit}", n_head="out")
        fets += pair
        x = grid(right) + GAP

    latch_fets, latch_mims, x = latch_one(x + 1.0)
    path_fets, path_mims, shield = shared(grid(x) + 1.0)
    fets += latch_fets + path_fets
    mims += latch_mims + path_mims

    # latch 2, the mirror of latch 1 about the shield
    fets += [f.mirrored(shield).renamed(MIRROR) for f in latch_fets]
    mims += [m.mirrored(shield).renamed(MIRROR) for m in latch_mims]
    return fets, mims, shield


# ------------------------------------------------------------------------------
# rows and wiring
# ------------------------------------------------------------------------------

class Rows:
    def __init__(self, draw, width_n, width_p):
        self.draw = draw
        self.rail_vss = (-width_n - 1.5, -width_n - 0.9)
        self.rail_vdd = (CHANNEL_TOP + width_p + 0.9, CHANNEL_TOP + width_p + 1.5)
        self.terminals = {}     # net: [(x, y)]
        self.landings = {}      # net: [(x, y)] of via2 onto a met3 island
        self.verticals = []
        self.tracks = {}

    def trim_bus(self, bit):
        return self.rail_vss[0] - 0.45 - TRACK * bit

    def tb_bus(self, bit):
        return self.rail_vdd[1] + 0.45 + TRACK * (5 - bit)

    def level(self, net):
        if net in TRACK_OF:
            return track_y(TRACK_OF[net])
        if net.startswith("trim"):
            return self.trim_bus(int(net[4:]))
        if net.startswith("tb"):
            return self.tb_bus(int(net[2:]))
        return None

    def terminal(self, net, x, y):
        self.terminals.setdefault(net, []).append((x, y))
        self.draw.square("via1", x, y, 0.15)

    def fet(self, fet):
        draw = self.draw
        w, l = fet.w, fet.l
        xl, xg, xr = fet.x, fet.x + fet.d, fet.x + 2 * fet.d
        bottom, top = (-w, 0.0) if fet.kind == "n" else (CHANNEL_TOP, CHANNEL_TOP + w)
        head_below = (fet.head == "in") == (fet.kind == "p")

        # Contacts sit at the least distance from the gate, so the junction
        # areas are those of the schematic; each strip jogs out to its column.
        reach_x = l / 2 + 0.14
        strip_l, strip_r = xg - reach_x, xg + reach_x
        draw.box("diff", strip_l - 0.145, bottom, strip_r + 0.145, top)
        draw.box("nsdm" if fet.kind == "n" else "psdm", strip_l - 0.27, bottom - 0.125, strip_r + 0.27, top + 0.125)

        # gate and its contact head, offsets measured outward from the head's edge
        edge, sign = (bottom, -1) if head_below else (top, 1)

        def strip(layer, half_width, outer, inner):
            draw.box(layer, xg - half_width, edge + sign * outer, xg + half_width, edge + sign * inner)

        strip("poly", l / 2, 0.32, -(w + 0.13))
        strip("poly", max(l / 2, 0.165), 0.65, 0.32)
        strip("licon", 0.085, 0.57, 0.40)
        strip("npc", 0.185, 0.67, 0.30)
        strip("li", 0.165, 0.65, 0.32)
        strip("met1", 0.16, 0.645, 0.325)
        draw.square("mcon", xg, edge + sign * 0.485, 0.17)
        self.terminal(fet.gate, xg, edge + sign * 0.485)

        # source and drain strips, each reached at its channel end
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        first = bottom + (w - (count - 1) * 0.34) / 2
        contacts = [first + 0.34 * index for index in range(count)]
        vias = contacts[::2]
        reach = vias[-1] if fet.kind == "n" else vias[0]
        for x, column, net in ((strip_l, xl, fet.left), (strip_r, xr, fet.right)):
            for y in contacts:
                draw.square("licon", x, y, 0.17)
            draw.box("li", x - 0.085, contacts[0] - 0.165, x + 0.085, contacts[-1] + 0.165)
            for y in vias:
                draw.square("mcon", x, y, 0.17)
            low, high = vias[0] - 0.185, vias[-1] + 0.185
            draw.box("met1", x - 0.115, low, x + 0.115, high)
            outward = 1 if column > xg else -1
            if net in ("vss", "vdd"):
                # strap to the rail from the column, clear of a gate head
                assert net == ("vss" if fet.kind == "n" else "vdd")
                end = vias[0] if net == "vss" else vias[-1]
                rail = self.rail_vss[1] - 0.1 if net == "vss" else self.rail_vdd[0] + 0.1
                draw.box("met1", x - outward * 0.115, end - 0.185, column + outward * 0.115, end + 0.185)
                draw.box("met1", column - 0.115, rail, column + 0.115, end)
            else:
                draw.box("met1", x - outward * 0.115, reach - 0.185, column + outward * 0.16, reach + 0.185)
                self.terminal(net, column, reach)

    def mim(self, mim, holes, plates):
        draw = self.draw
        x1, y1, x2, y2 = mim.box()
        draw.box("capm", x1, y1, x2, y2)
        draw.box("met4", x1, y1, x2, y2)
        for vx, vy in via_grid(x1, y1, x2, y2):
            draw.square("via3", vx, vy, 0.2)
        edge = y2 if mim.row == "low" else y1

        if mim.island is None:
            self.landing(mim.net, mim.x, edge, holes)
            return

        # own bottom plate, down to its column, and the top plate's jog
        assert mim.row == "low"
        plate = db.Region(db.Box(snap(x1 - 0.3), snap(y1 - 0.3), snap(x2 + 0.3), snap(y2 + 0.3)))
        plate += db.Region(db.Box(snap(mim.island_x - 0.3), snap(y2), snap(mim.island_x + 0.3),
                                  snap(LOW_LANDING + 0.6)))
        plates.append(plate)
        draw.region("met3", plate)
        draw.square("via2", mim.island_x, LOW_LANDING, 0.2)
        self.landings.setdefault(mim.island, []).append((mim.island_x, LOW_LANDING))
        tab = (x1 + x2) / 2
        draw.box("met4", tab - 0.2, y2, tab + 0.2, JOG + 0.2)
        draw.box("met4", min(tab, mim.x) - 0.2, JOG - 0.2, max(tab, mim.x) + 0.2, JOG + 0.2)
        self.landing(mim.net, mim.x, JOG, holes, row="high")

    def landing(self, net, x, edge, holes, row=None):
        """Met4 tab from edge to an island at the channel end of its row."""
        draw = self.draw
        y = LOW_LANDING if (row or ("low" if edge < LOW_LANDING else "high")) == "low" else HIGH_LANDING
        via3 = y + 0.3 if y == LOW_LANDING else y - 0.3
        via2 = y - 0.3 if y == LOW_LANDING else y + 0.3
        draw.box("met4", x - 0.2, min(edge, via3 - 0.2), x + 0.2, max(edge, via3 + 0.2))
        draw.square("via3", x, via3, 0.2)
        draw.box("met3", x - 0.3, y - 0.6, x + 0.3, y + 0.6)
        draw.square("via2", x, via2, 0.2)
        holes.append((x - 0.3 - HOLE, y - 0.6 - HOLE, x + 0.3 + HOLE, y + 0.6 + HOLE))
        self.landings.setdefault(net, []).append((x, via2))

    def route(self):
        """Met2 verticals from every terminal to its net's track or bus."""
        reach = {}
        for net, points in self.terminals.items():
            xs = [x for x, _ in points + self.landings.get(net, [])]
            reach[net] = (min(xs), max(xs))
        for net, points in self.terminals.items():
            level = self.level(net)
            columns = {}
            for x, y in points + self.landings.get(net, []):
                columns.setdefault(snap(x), []).append(y)
            assert level is not None or len(columns) == 1, f"{net} has no track and {len(columns)} columns"
            for key, ys in columns.items():
                x = key / 1000
                ends = ys + ([level] if level is not None else [])
                self.vertical(net, x, min(ends), max(ends))
                if level is not None:
                    self.draw.square("via1", x, level, 0.15)
            if level is not None:
                xs = [key / 1000 for key in columns]
                if net in MATCHED:
                    other, end = MATCHED[net]
                    xs.append(reach[other][0 if end == "left" else 1])
                low, high = min(xs) - 0.3, max(xs) + 0.3
                self.tracks.setdefault(snap(level), []).append((low, high, net))
                self.draw.box("met1", low, level - 0.15, high, level + 0.15)
        for net in self.landings:
            assert net in self.terminals, f"MIM net {net} reaches no device"

    def vertical(self, net, x, low, high):
        self.draw.box("met2", x - 0.15, low - 0.16, x + 0.15, high + 0.16)
        self.verticals.append((x, low - 0.16, high + 0.16, net))

    def check(self):
        for key, spans in self.tracks.items():
            spans.sort()
            for (_, a2, net_a), (b1, _, net_b) in zip(spans, spans[1:]):
                assert b1 - a2 >= 0.3 or net_a == net_b, f"met1 {net_a} and {net_b} meet at y = {key / 1000}"
        verticals = sorted(self.verticals)
        for index, (x, y1, y2, net) in enumerate(verticals):
            for other in verticals[index + 1:]:
                if other[0] - x >= 0.44:
                    break
                if other[3] != net and other[1] < y2 + 0.14 and y1 < other[2] + 0.14:
                    raise AssertionError(f"met2 {net} and {other[3]} meet at x = {x}")


def via_grid(x1, y1, x2, y2):
    """Via3 on a 1.0 um pitch, 0.3 um inside the capm edge."""
    count_x = max(1, int((x2 - x1 - 0.6 - 0.2) / 1.0) + 1)
    count_y = max(1, int((y2 - y1 - 0.6 - 0.2) / 1.0) + 1)
    start_x = (x1 + x2) / 2 - (count_x - 1) / 2
    start_y = (y1 + y2) / 2 - (count_y - 1) / 2
    return [(start_x + i, start_y + j) for i in range(count_x) for j in range(count_y)]


# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------

def supplies(draw, rows, right):
    for low, high in (rows.rail_vss, rows.rail_vdd):
        draw.box("met1", 0.0, low, right, high)

    # substrate tap under the vss rail, well tap under the vdd rail
    for (low, high), implant in ((rows.rail_vss, "psdm"), (rows.rail_vdd, "nsdm")):
        centre = (low + high) / 2
        draw.box("tap", 0.3, centre - 0.2, right - 0.3, centre + 0.2)
        draw.box(implant, 0.175, centre - 0.325, right - 0.175, centre + 0.325)
        draw.box("li", 0.3, centre - 0.165, right - 0.3, centre + 0.165)
        x = 0.6
        while x < right - 0.6:
            draw.square("licon", x, centre, 0.17)
            draw.square("mcon", x, centre, 0.17)
            x += 1.0
    draw.box("nwell", 0.0, CHANNEL_TOP - 1.0, right, rows.rail_vdd[1] + 0.4)


def tie(draw, rows, x):
    """Vss rail up to the met3 plane."""
    y = sum(rows.rail_vss) / 2
    draw.square("via1", x, y, 0.15)
    draw.box("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.76)
    draw.square("via2", x, y + 0.5, 0.2)
    rows.verticals.append((x, y - 0.16, y + 0.76, "vss"))


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

def build(path):
    draw = Drawing()
    fets, mims, shield = place()
    right = max(f.x + 2 * f.d for f in fets) + 2.0

    rows = Rows(draw, max(f.w for f in fets if f.kind == "n"), max(f.w for f in fets if f.kind == "p"))
    for fet in fets:
        rows.fet(fet)
    holes, plates = [], []
    for mim in mims:
        rows.mim(mim, holes, plates)
    for x in (0.75, shield, right - 0.75):
        tie(draw, rows, x)
    rows.route()
    rows.check()
    supplies(draw, rows, right)

    # vss plane: every MIM's bottom plate but the half bit's series one
    boxes = [mim.box() for mim in mims]
    bottom = min(min(b[1] for b in boxes) - 1.0, rows.trim_bus(5) - 0.5)
    top = max(max(b[3] for b in boxes) + 1.0, rows.tb_bus(0) + 0.5)
    # The plane is open over the channel, to keep it off the node wiring, and
    # joined across it at both ends and at the shield.
    plane = db.Region(db.Box(0, snap(bottom), snap(right), snap(LOW_EDGE + 0.5)))
    plane += db.Region(db.Box(0, snap(HIGH_EDGE - 0.5), snap(right), snap(top)))
    for x in (0.0, shield - 0.5, right - 1.5):
        plane += db.Region(db.Box(snap(x), snap(LOW_EDGE), snap(x + 1.5 if x != shield - 0.5 else x + 1.0), snap(HIGH_EDGE)))
    for hole in holes:
        plane -= db.Region(db.Box(*[snap(v) for v in hole]))
    for plate in plates:
        plane -= plate.sized(snap(PLATE_HOLE))
    draw.region("met3", plane)

    # vss shield between the latches, on met4 over the plane
    draw.box("met4", shield - 0.5, bottom + 0.5, shield + 0.5, top - 0.5)
    y = bottom + 1.0
    while y < top - 1.0:
        draw.square("via3", shield, y, 0.2)
        y += 2.0

    # ports
    for net in ("in_a", "in_b", "out_a", "out_b"):
        low, high, _ = next(span for span in rows.tracks[snap(rows.level(net))] if span[2] == net)
        draw.label(net, (low + high) / 2, rows.level(net))
    for bit in range(6):
        low, _, _ = next(span for span in rows.tracks[snap(rows.trim_bus(bit))] if span[2] == f"trim{bit}")
        draw.label(f"trim{bit}", low + 0.15, rows.trim_bus(bit))
    draw.label("vdd", 1.0, sum(rows.rail_vdd) / 2)
    draw.label("vss", 1.0, sum(rows.rail_vss) / 2)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    draw.layout.write(path)
    return draw, rows


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ta_core.gds")
