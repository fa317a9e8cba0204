#!/usr/bin/env python3
# Driver core layout

import argparse
import math
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# cascode gate feed and hold, the sizes of xrcasp, xrcasn, xccasp and xccasn in the schematic
FEED_W = 0.5
FEED_L = 2.0
HOLD_W = 26.5
HOLD_L = 26.5

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16)}

# cut size and space, then the least enclosure by the metal below and above
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20),
        "via3": (0.20, 0.20), "via4": (0.80, 0.80)}
ENCLOSURE = {"via1": (0.085, 0.085), "via2": (0.085, 0.065), "via3": (0.09, 0.065), "via4": (0.19, 0.31)}
STACK = ["met1", "met2", "met3", "met4", "met5"]

# transistors
FINGER = 10.0
GATE_L = 0.15
COLUMN = 0.8             # source or drain diffusion between gates, one contact column
PITCH = COLUMN + GATE_L
COLUMN_LI = 0.17
COLUMN_M1 = 0.4
ISLAND_GAP = 0.35        # diffusion space between unit islands
CENTRE_GAP = ISLAND_GAP + 2 * PITCH   # room for the track swaps between the middle units
BAR_GAP = 0.35           # diffusion edge to the poly bars, past the ends of the fingers fed from the other side
BAR = 0.35
PAD = 0.33               # poly and li around a gate licon
STUB = 0.32

# unit order, A on the p side and B on the n side, four fingers of the pair and four of the cascode a unit
UNIT_ORDER = "ABBA" * 3
STRIP = 0.3              # x diffusion between an M1 and an M3 finger, one licon wide
X_STRAP = 0.26           # least met2 around via1
X_SPACE = 1.5            # centre to centre of the x tracks in the quad
X_EDGE = 1.0             # x strap centre from the diffusion edge, where the column metal stops short

# neutralization capacitors, capm side of each unit (w = l)
CN1_SIDE = 3.2
CN2_SIDE = 3.2
CN_COLUMN_GAP = 2.0
CN_TRACK_MARGIN = 0.9    # capm edge to the centre of the nearer x track
PLATE_LIP = 0.45         # bottom plate past capm under the tab via
CN_INNER = 0.9           # crossing wires, measured from the inner capm edges
CN_OUTER = 2.2
CN_WIRE = 0.4

# feed resistors
# The heads reach 2.08 um past the poly resistor marker, so the contact region Magic
# reads (0.08 um inside the marker) is the 2.16 um the kit asks for.
HEAD = 2.08
FEED_SPACE = 1.5         # poly to poly of the two resistors
CAPM_CLEAR = 1.34        # Magic's space from a capm to met3 of another net
HOLD_SPACE = 1.2         # capm to capm on the shared bottom plate

# tracks
TRACK = 0.5
TRACK_SPACE = 1.0
DRAIN = 2.0              # 3.8 mA DC plus the swing, doubled on met3
RING = 0.6
STRAP = 1.5              # bottom side of the ring, where the sources return
SWAP_STEP = 0.6          # half the distance between the two jogs of a track swap
SWAP_LEAD = 1.0          # jumper via back from the jog


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))
        return x0, y0, x1, y1

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cuts(self, cut, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred in it."""
        size, space = CUTS[cut]
        pitch = size + space
        across = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        along = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - (across - 1) * pitch / 2
        bottom = (y0 + y1) / 2 - (along - 1) * pitch / 2
        for i in range(across):
            for j in range(along):
                self.centred(cut, left + i * pitch, bottom + j * pitch, size, size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Metal and cuts from lower to upper over one box."""
        layers = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for layer in layers:
            self.box(layer, x0, y0, x1, y1)
        for below, above in zip(layers, layers[1:]):
            cut = {"met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}[below]
            inset = max(ENCLOSURE[cut])
            self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def label(self, layer, text, area):
        x0, y0, x1, y1 = area
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.DBox(x0, y0, x1, y1))
        where = db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, where))


class Row:
    """One row of nfet fingers of one width, in islands of diffusion. Each gate finger is fed
    from a poly bar below or above the row, and each diffusion column has its own width."""

    def __init__(self, drawing, x, y):
        self.drawing, self.start, self.x = drawing, x, x
        self.y0, self.y1 = y, y + FINGER
        self.columns = []    # (x, width, net)
        self.gates = []      # (x, net, side, device)
        self.bars = []       # (side, left x, right x, contact xs, net)
        self.dummies = []    # gate x of each dummy finger, fed from below
        self.islands = []    # (first column, last column, first gate) of each island

    def island(self, nets, widths, gates, bars=(), dummies=()):
        """Columns from left to right with their widths, the gates between each two as
        (net, side, device), and the poly bars as (side, first column, last column, contact columns)."""
        first_column, first_gate = len(self.columns), len(self.gates)
        x = self.x
        for i, (net, width) in enumerate(zip(nets, widths)):
            self.columns.append((x + width / 2, width, net))
            x += width
            if i < len(gates):
                self.gates.append((x + GATE_L / 2, *gates[i]))
                x += GATE_L
        for i in dummies:
            self.dummies.append(self.gates[first_gate + i][0])
        for bar_side, left, right, contacts in bars:
            xs = [self.columns[first_column + c][0] for c in contacts]
            net = next(g[0] for g in gates if g[1] == bar_side)
            self.bars.append((bar_side, self.columns[first_column + left][0], self.columns[first_column + right][0], xs, net))
        self.islands.append((first_column, len(self.columns) - 1, first_gate))
        self.drawing.box("diff", self.x, self.y0, x, self.y1)
        self.x = x + ISLAND_GAP

    def skip(self, distance):
        self.x += distance

    @property
    def end(self):
        return self.x - ISLAND_GAP

    def bar_y(self, bar_side):
        """Centre of the poly bars and gate pads on one side."""
        if bar_side == "below":
            return self.y0 - BAR_GAP - BAR / 2
        return self.y1 + BAR_GAP + BAR / 2

    def draw(self):
        d = self.drawing
        d.box("nsdm", self.start - 0.125, self.y0 - 0.125, self.end + 0.125, self.y1 + 0.125)

        # draw the full contact columns, which carry current along their length
        for x, width, net in self.columns:
            if width < COLUMN:
                continue
            span = contact_span(self.y0, self.y1)
            d.cuts("licon", x - 0.085, self.y0 + 0.06, x + 0.085, self.y1 - 0.06)
            d.box("li", x - COLUMN_LI / 2, span[0] - 0.08, x + COLUMN_LI / 2, span[1] + 0.08)
            low, high = self.metal_span(net)
            # keep the cuts inside the li and centred on the 5 nm grid
            low, high = math.ceil(max(low + 0.06, span[0]) * 100) / 100, math.floor(min(high - 0.06, span[1]) * 100) / 100
            d.cuts("mcon", x - 0.085, low, x + 0.085, high)

        # run each finger from its bar across the diffusion and 0.13 um past the far edge
        for x, net, gate_side, _ in self.gates:
            middle = self.bar_y(gate_side)
            if gate_side == "below":
                d.box("poly", x - GATE_L / 2, middle + BAR / 2, x + GATE_L / 2, self.y1 + 0.13)
            else:
                d.box("poly", x - GATE_L / 2, self.y0 - 0.13, x + GATE_L / 2, middle - BAR / 2)

        # draw the bars and dummy pads, each with a licon to li and met1
        pads = []
        for bar_side, left, right, contacts, net in self.bars:
            middle = self.bar_y(bar_side)
            start, stop = min(left - GATE_L / 2, min(contacts) - PAD / 2), max(right + GATE_L / 2, max(contacts) + PAD / 2)
            d.box("poly", start, middle - BAR / 2, stop, middle + BAR / 2)
            pads += [(x, bar_side, net) for x in contacts]
        for x in self.dummies:
            d.centred("poly", x, self.bar_y("below"), PAD, BAR)
            pads.append((x, "below", "vss"))
        for x, bar_side, net in pads:
            middle = self.bar_y(bar_side)
            d.centred("licon", x, middle, 0.17, 0.17)
            d.centred("li", x, middle, PAD, PAD)
            if net != "vss":
                d.centred("mcon", x, middle, 0.17, 0.17)
                d.centred("met1", x, middle, STUB, 0.29)
        for bar_side in ("below", "above"):
            middle = self.bar_y(bar_side)
            d.box("npc", self.start, middle - BAR / 2 - 0.01, self.end, middle + BAR / 2 + 0.01)

        # tie each dummy gate to the vss column on its left
        # The mcon sits off centre, so the met1 keeps its space from the column on the right.
        middle = self.bar_y("below")
        for x in self.dummies:
            d.centred("mcon", x - 0.08, middle, 0.17, 0.17)
            d.box("met1", x - PITCH / 2, middle - 0.145, x - 0.08 + 0.145, middle + 0.145)
        return pads

    def metal_span(self, net):
        """Heights of the met1 over a full column inside the row. The sources stop short of the
        upper x strap and the drains of the lower one, so each strap crosses one kind of column."""
        if net == "vss":
            return self.y0, self.y1 - X_EDGE - X_STRAP / 2 - 0.3
        return self.y0 + X_EDGE + X_STRAP / 2 + 0.3, self.y1

    def column_metal(self, x, y_from, y_to, net):
        """met1 over one contact column, stretched to y_from and y_to."""
        inside = self.metal_span(net)
        low, high = sorted((y_from, y_to))
        self.drawing.box("met1", x - COLUMN_M1 / 2, min(low, inside[0]), x + COLUMN_M1 / 2, max(high, inside[1]))

    def strip_contact(self, x, y):
        """One licon, li, mcon, met1 and via1 onto met2 at height y of a narrow x strip."""
        d = self.drawing
        d.centred("licon", x, y, 0.17, 0.17)
        d.centred("li", x, y, 0.17, 0.33)
        d.centred("mcon", x, y, 0.17, 0.17)
        d.centred("met1", x, y, 0.26, 0.32)
        d.centred("via1", x, y, 0.15, 0.15)

    def junctions(self, device, net):
        """Area and perimeter of the diffusion of one net next to the fingers of one device.

        A column shared by two fingers is split between them, and the perimeter counts the
        gate edges too, as Magic's extraction does, so that the schematic and the extracted
        core carry the same junctions."""
        area = perimeter = 0.0
        for first, last, first_gate in self.islands:
            for index in range(first, last + 1):
                x, width, column_net = self.columns[index]
                if column_net != net:
                    continue
                neighbours = []
                gate = first_gate + (index - first)
                if index > first:
                    neighbours.append(self.gates[gate - 1][3])
                if index < last:
                    neighbours.append(self.gates[gate][3])
                share = neighbours.count(device) / len(neighbours)
                area += share * width * FINGER
                perimeter += share * (2 * width + 2 * FINGER)
        return area, perimeter


def contact_span(y0, y1):
    """Extent of the licon column that cuts() places between y0 + 0.06 and y1 - 0.06."""
    low, high = y0 + 0.06, y1 - 0.06
    count = int((high - low - 0.17) / 0.34 + 1e-6) + 1
    middle, length = (low + high) / 2, (count - 1) * 0.34 + 0.17
    return middle - length / 2, middle + length / 2


def side(letter, p_name, n_name):
    return p_name if letter == "A" else n_name


class TrackPair:
    """Two met2 tracks that swap heights once, at x = swap. The first net jogs on met2 and the
    second crosses it on a short met3 jumper, so each net spends half its length on each height."""

    def __init__(self, nets, heights, swap):
        self.nets, self.swap = nets, swap
        self.left = dict(zip(nets, heights))
        self.right = dict(zip(nets, reversed(heights)))

    def y(self, net, x):
        return self.left[net] if x < self.swap else self.right[net]

    def draw(self, d, ends, width=TRACK):
        """ends maps each net to the x of its left and right ends."""
        first, second = self.nets
        w = width / 2
        jog = self.swap - SWAP_STEP
        lead = jog - SWAP_LEAD
        landing = self.swap + SWAP_STEP
        pieces = {}

        # jog the first net on met2
        (x0, x1), y_a, y_b = ends[first], self.left[first], self.right[first]
        pieces[first] = d.box("met2", x0, y_a - w, jog + w, y_a + w)
        d.box("met2", jog - w, min(y_a, y_b) - w, jog + w, max(y_a, y_b) + w)
        d.box("met2", jog - w, y_b - w, x1, y_b + w)

        # carry the second net over it on met3
        (x0, x1), y_a, y_b = ends[second], self.left[second], self.right[second]
        pieces[second] = d.box("met2", x0, y_a - w, lead + w, y_a + w)
        v, u = max(w, 0.225), max(w, 0.15)
        d.via("met2", "met3", lead - v, y_a - v, lead + v, y_a + v)
        d.box("met3", lead - u, y_a - u, landing + u, y_a + u)
        d.box("met3", landing - u, min(y_a, y_b) - u, landing + u, max(y_a, y_b) + u)
        d.via("met2", "met3", landing - v, y_b - v, landing + v, y_b + v)
        d.box("met2", landing - w, y_b - w, x1, y_b + w)
        return pieces


def feed_resistor(d, x, top, width, length):
    """A vertical res_high_po whose upper head ends at top. Returns the met1 of the upper and
    lower heads."""
    bottom = top - 2 * HEAD - length
    w = width / 2
    d.box("poly", x - w, bottom, x + w, top)
    d.box("polyres", x - w, bottom + HEAD, x + w, top - HEAD)
    d.box("psdm", x - w - 0.11, bottom - 0.11, x + w + 0.11, top + 0.11)
    d.box("npc", x - w - 0.095, bottom - 0.095, x + w + 0.095, top + 0.095)
    heads = []
    for y0, y1 in ((top - HEAD, top), (bottom, bottom + HEAD)):
        inner = y0 if y1 == top else y1
        outer = y1 if y1 == top else y0
        step = 1 if outer > inner else -1
        d.box("licon", x - 0.095, inner, x + 0.095, outer - step * 0.08)
        d.box("li", x - 0.175, y0, x + 0.175, y1)
        d.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
        heads.append(d.box("met1", x - 0.175, y0, x + 0.175, y1))
    return heads


def mim(d, x0, y0, width, length):
    """One cap_mim_m3_1: capm with its met3 bottom plate and met4 top plate."""
    x1, y1 = x0 + width, y0 + length
    d.box("capm", x0, y0, x1, y1)
    d.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.cuts("via3", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    d.box("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    return x0, y0, x1, y1


def build(cn1_side=CN1_SIDE, cn2_side=CN2_SIDE):
    d = Drawing("driver_core")

    # set the heights of the row and tracks, with the strap low enough for the feed resistors
    gate_heights = (-BAR_GAP - BAR - 0.9, -BAR_GAP - BAR - 0.9 - TRACK - TRACK_SPACE)
    x_heights = (FINGER - X_EDGE, X_EDGE)
    cas_low = FINGER + BAR_GAP + BAR + 1.4
    cas_heights = (cas_low, cas_low + TRACK + TRACK_SPACE)
    resistor_top = cas_low - TRACK / 2 - 0.75
    strap_top = min(gate_heights[1] - TRACK / 2 - 0.4, resistor_top - 2 * HEAD - FEED_L - 1.2)
    y_drain = {"drain_p": cas_heights[1] + TRACK / 2 + 0.5 + DRAIN / 2}
    y_drain["drain_n"] = y_drain["drain_p"] + DRAIN + 0.4
    ring_top = y_drain["drain_n"] + DRAIN / 2 + 0.8

    # lay out one row, a dummy island at each end and a unit island each
    # M1 and M3 share each x strip, so no contact column carries x. A unit runs
    # vss, M1, x, M3, drain, M3, x, M1, vss, M1, x, M3, drain, M3, x, M1, vss.
    row = Row(d, 0.0, 0.0)
    dummy = [("vss", "below", None)] * 2
    row.island(["vss"] * 3, [COLUMN] * 3, dummy, dummies=[0, 1])
    for unit, letter in enumerate(UNIT_ORDER):
        node, gate = side(letter, "x_p", "x_n"), side(letter, "gate_p", "gate_n")
        drain, cas = side(letter, "drain_p", "drain_n"), side(letter, "cas_p", "cas_n")
        pair, cascode = (gate, "below", side(letter, "M1", "M2")), (cas, "above", side(letter, "M3", "M4"))
        nets = ["vss", node, drain, node, "vss", node, drain, node, "vss"]
        widths = [COLUMN if net == "vss" or net == drain else STRIP for net in nets]
        gates = [pair, cascode, cascode, pair, pair, cascode, cascode, pair]
        row.island(nets, widths, gates, bars=[("below", 0, 8, [2, 6]), ("above", 0, 8, [0, 8])])
        if unit == len(UNIT_ORDER) // 2 - 1:
            swap = row.end + CENTRE_GAP / 2
            row.skip(CENTRE_GAP - ISLAND_GAP)
    row.island(["vss"] * 3, [COLUMN] * 3, dummy, dummies=[0, 1])
    pads = row.draw()

    # pair the tracks, each swapping heights at the row centre
    gates = TrackPair(("gate_p", "gate_n"), gate_heights, swap)
    nodes = TrackPair(("x_p", "x_n"), x_heights, swap)
    lower = min(nodes.nets, key=nodes.right.get)
    quad_heights = {net: FINGER / 2 + (-1 if net == lower else 1) * X_SPACE / 2 for net in nodes.nets}
    cascodes = TrackPair(("cas_p", "cas_n"), cas_heights, swap)

    # run the sources down to the strap, the drains up to their track and each x strip onto its strap
    for x, width, net in row.columns:
        if net == "vss":
            row.column_metal(x, row.y0, strap_top, net)
        elif net.startswith("drain"):
            top = y_drain[net] + DRAIN / 2
            row.column_metal(x, row.y1, top, net)
            d.cuts("via1", x - 0.075, top - DRAIN + 0.1, x + 0.075, top - 0.1)
        else:
            row.strip_contact(x, nodes.y(net, x))

    # drop the gate stubs to their tracks and raise the cascode gate stubs to theirs
    for x, bar_side, net in pads:
        if net == "vss":
            continue
        tracks = gates if bar_side == "below" else cascodes
        y = tracks.y(net, x)
        toward = -1 if bar_side == "below" else 1
        d.box("met1", x - STUB / 2, row.bar_y(bar_side), x + STUB / 2, y + toward * 0.16)
        d.centred("via1", x, y, 0.15, 0.15)

    # place the neutralization quad right of the row
    quad = Quad(d, row.end + 3.5, quad_heights, cn1_side, cn2_side)
    quad.draw()

    # draw the x straps, which turn to the quad's track heights past the row
    handover = quad.left - 1.0
    turn = row.end + 1.0
    ends = {net: (min(x for x, _, n in row.columns if n == net) - 0.3, turn) for net in nodes.nets}
    pieces = nodes.draw(d, ends, width=X_STRAP)
    for net in nodes.nets:
        d.label("met2", net, pieces[net])
        y = quad_heights[net]
        d.box("met2", turn - X_STRAP / 2, nodes.right[net], turn + X_STRAP / 2, y)
        d.box("met2", turn - X_STRAP / 2, y - X_STRAP / 2, handover, y + X_STRAP / 2)
        d.box("met1", handover - 0.3, y - X_STRAP / 2, max(handover, quad.tab_end.get(net, handover)) + 0.3, y + X_STRAP / 2)
        d.via("met1", "met2", handover - 0.3, y - TRACK / 2, handover + 0.3, y + TRACK / 2)

    # draw the gate tracks to the quad risers
    ends = {net: (min(x for x, s, n in pads if n == net) - 0.3, quad.riser[net][0] + 0.3) for net in gates.nets}
    pieces = gates.draw(d, ends)
    for net in gates.nets:
        d.label("met2", net, pieces[net])
        riser, plate = quad.riser[net]
        y = gates.right[net]
        d.via("met2", "met4", riser - 0.3, y - TRACK / 2, riser + 0.3, y + TRACK / 2)
        d.box("met4", riser - 0.3, y - TRACK / 2, riser + 0.3, plate + 0.5)

    # draw the drain tracks
    for net, y in y_drain.items():
        xs = [x for x, _, n in row.columns if n.startswith("drain")]
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        area = d.box("met2", x0, y - DRAIN / 2, x1, y + DRAIN / 2)
        d.via("met2", "met3", x0, y - DRAIN / 2, x1, y + DRAIN / 2)
        d.label("met2", net, area)

    # place the feed resistors left of the row, their upper heads under the cascode gate tracks
    order = sorted(cascodes.nets, key=cascodes.left.get)
    feeds = {net: -3.0 - i * (FEED_SPACE + FEED_W) for i, net in enumerate(order)}
    heads = {}
    for net, x in feeds.items():
        upper, lower = feed_resistor(d, x, resistor_top, FEED_W, FEED_L)
        heads[net] = lower
        y = cascodes.left[net]
        d.box("met1", x - 0.175, upper[1], x + 0.175, y + 0.16)
        d.centred("via1", x, y, 0.15, 0.15)
    xs = sorted(feeds.values())
    poly_bottom = resistor_top - 2 * HEAD - FEED_L
    d.box("rpm", xs[0] - FEED_W / 2 - 0.2, poly_bottom - 0.2, xs[-1] + FEED_W / 2 + 0.2, resistor_top + 0.2)

    # join the lower heads into the vcas port
    low = min(box[1] for box in heads.values())
    area = d.box("met1", xs[0] - 0.175, low, xs[-1] + 0.175, low + HEAD)
    d.label("met1", "vcas", area)

    # place the hold capacitors left of the resistors on one vss bottom plate
    # The via stacks that feed the top plates stand above the capm, outside Magic's capm space.
    hold_top = cas_heights[0] - TRACK / 2 - CAPM_CLEAR - 0.2
    hold_right = xs[0] - FEED_W / 2 - 1.5
    holds = {}
    x = hold_right
    for net in sorted(feeds, key=feeds.get, reverse=True):
        holds[net] = mim(d, x - HOLD_W, hold_top - HOLD_L, HOLD_W, HOLD_L)
        x -= HOLD_W + HOLD_SPACE
    far_left = min(box[0] for box in holds.values())

    # feed each top plate from its track, both tracks running out to the far capacitor
    ends = {net: (far_left + HOLD_W / 2 - 0.3, max(x for x, s, n in pads if n == net) + 0.3)
            for net in cascodes.nets}
    pieces = cascodes.draw(d, ends)
    for net in cascodes.nets:
        d.label("met2", net, pieces[net])
        x0, y0, x1, y1 = holds[net]
        x = (x0 + x1) / 2
        y = cascodes.left[net]
        d.via("met2", "met4", x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2)
        d.box("met4", x - 0.3, y1 - 0.5, x + 0.3, y + TRACK / 2)

    # close the substrate tap ring, whose wide bottom side is the source strap
    ring_left = far_left - 0.2 - 1.0 - RING
    ring_bottom = min(strap_top - STRAP, hold_top - HOLD_L - 1.5)
    ring = (ring_left, ring_bottom, quad.right + 2.0, ring_top + RING)
    strap = tap_ring(d, ring, strap_top)
    d.label("met1", "vss", strap)

    # tie the shared bottom plate of the hold capacitors to the left side of the ring
    plate = (ring_left, hold_top - HOLD_L - 0.2, hold_right + 0.2, hold_top + 0.2)
    d.box("met3", *plate)
    d.via("met1", "met3", ring_left, max(plate[1], strap_top + 0.3), ring_left + RING, plate[3])

    # add a tap above the row, for latch-up spacing, joined to the ring on the right
    top = row.y1 + 0.95
    start = row.start - 1.0
    d.box("tap", start, top, ring[2], top + 0.41)
    d.box("psdm", start - 0.125, top - 0.125, ring[2], top + 0.535)
    d.box("li", start, top, ring[2], top + 0.41)
    d.cuts("licon", start + 0.3, top + 0.12, ring[2] - RING - 0.3, top + 0.29)
    return d, quad, row


class Quad:
    """Cn1 (gate_p to x_n) and Cn2 (gate_n to x_p), two units each on the diagonals of a quad.

    The x tracks run on met1 through the gap between the two rows of units. The top plates of
    each diagonal join through the gap, Cn1 on met4 and Cn2 over a met5 bridge, so the two
    wires cross once and have the same length.
    """

    def __init__(self, drawing, x0, y_x, cn1_side, cn2_side):
        self.drawing, self.y_x = drawing, y_x
        self.side = {"cn1": cn1_side, "cn2": cn2_side}
        self.x_mid = x0 + max(cn1_side, cn2_side) + CN_COLUMN_GAP / 2
        self.row_low_top = min(y_x.values()) - CN_TRACK_MARGIN      # capm top of the lower row
        self.row_high_bottom = max(y_x.values()) + CN_TRACK_MARGIN  # capm bottom of the upper row
        self.left = self.x_mid - CN_COLUMN_GAP / 2 - max(cn1_side, cn2_side) - 0.2

        # (name, capacitor, column, row) with the columns from the centre line outward
        self.units = [("cn1a", "cn1", -1, 0), ("cn2a", "cn2", 1, 0), ("cn2b", "cn2", -1, 1), ("cn1b", "cn1", 1, 1)]
        self.nets = {"cn1": ("gate_p", "x_n"), "cn2": ("gate_n", "x_p")}

    def capm(self, capacitor, column, row):
        size = self.side[capacitor]
        inner = self.x_mid + column * CN_COLUMN_GAP / 2
        x0, x1 = sorted((inner, inner + column * size))
        y0, y1 = (self.row_low_top - size, self.row_low_top) if row == 0 else \
            (self.row_high_bottom, self.row_high_bottom + size)
        return x0, y0, x1, y1

    def draw(self):
        d = self.drawing
        self.tab_end, self.riser = {}, {}
        rights = []
        for name, capacitor, column, row in self.units:
            x0, y0, x1, y1 = mim(d, *self.capm(capacitor, column, row)[:2], self.side[capacitor], self.side[capacitor])
            rights.append(x1 + 0.2)
            gate, node = self.nets[capacitor]

            # drop the bottom plate onto its x track, through via2 in a lip of the plate, a met2 tab
            # and via1 down to the met1 track
            # Magic wants 1.34 um from a capm to any other met3, so the tabs stay off met3 and
            # cross the nearer track on met2.
            outer = x0 + 0.3 if column < 0 else x1 - 0.9
            inner = x1 - 0.9 if column < 0 else x0 + 0.3
            tab_x = outer if row == 0 else inner
            track = self.y_x[node]
            lip = y1 if row == 0 else y0
            toward = 1 if row == 0 else -1
            d.box("met3", tab_x, lip, tab_x + 0.6, lip + toward * PLATE_LIP)
            d.centred("via2", tab_x + 0.3, lip + toward * 0.25, 0.2, 0.2)
            d.box("met2", tab_x, lip + toward * 0.05, tab_x + 0.6, track + toward * 0.16)
            d.centred("via1", tab_x + 0.3, track, 0.15, 0.15)
            self.tab_end[node] = max(self.tab_end.get(node, tab_x + 0.6), tab_x + 0.6)

            # feed the top plates of the lower units from below
            if row == 0:
                self.riser[gate] = ((x0 + x1) / 2, y0 + 0.1)
        self.right = max(rights)
        self.crossing()

    def crossing(self):
        d = self.drawing
        gap_low = self.row_low_top - 0.1       # met4 edges of the plates either side of the gap
        gap_high = self.row_high_bottom + 0.1
        y_wire = gap_low + 0.3 + CN_WIRE / 2
        y_bridge = gap_high - 0.3 - 0.59
        half = CN_COLUMN_GAP / 2
        outer_left, inner_left = self.x_mid - half - CN_OUTER, self.x_mid - half - CN_INNER
        inner_right, outer_right = self.x_mid + half + CN_INNER, self.x_mid + half + CN_OUTER
        w = CN_WIRE / 2

        # run Cn1 up from the lower left unit, across, and up into the upper right unit
        d.box("met4", outer_left - w, gap_low - 0.2, outer_left + w, y_wire + w)
        d.box("met4", outer_left - w, y_wire - w, inner_right + w, y_wire + w)
        d.box("met4", inner_right - w, y_wire - w, inner_right + w, gap_high + 0.2)

        # run Cn2 up from the lower right unit, over the met5 bridge, and up into the upper left unit
        d.box("met4", outer_right - w, gap_low - 0.2, outer_right + w, y_bridge)
        d.box("met4", inner_left - w, y_bridge, inner_left + w, gap_high + 0.2)
        for x in (outer_right, inner_left):
            d.centred("met4", x, y_bridge, 1.18, 1.18)
            d.centred("via4", x, y_bridge, 0.8, 0.8)
        d.box("met5", inner_left - 0.8, y_bridge - 0.8, outer_right + 0.8, y_bridge + 0.8)

        cn1 = (y_wire - gap_low) + (inner_right - outer_left) + (gap_high - y_wire)
        cn2 = (y_bridge - gap_low) + (outer_right - inner_left) + (gap_high - y_bridge)
        assert abs(cn1 - cn2) < 1e-6, (cn1, cn2)
        self.wire_length = cn1


def tap_ring(d, ring, strap_top):
    """p+ tap ring on li and met1, with a wide strap across it whose top is strap_top. The strap is
    the bottom side unless the ring reaches further down. Returns the strap."""
    x0, y0, x1, y1 = ring
    strap_bottom = max(y0, strap_top - STRAP)
    middle = (strap_bottom + strap_top) / 2
    sides = [(x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1), (x0, y1 - RING, x1, y1)]
    rows = [y1 - RING]
    if strap_bottom > y0:
        sides.append((x0, y0, x1, y0 + RING))
        rows.append(y0)
    for box in sides:
        d.box("tap", *box)
        d.box("psdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        d.box("li", *box)
        d.box("met1", *box)

    # stop the side cuts short of the corners and of the strap, where rows of cuts run across
    stretches = [(middle + RING / 2 + 0.3, y1 - RING - 0.3)]
    if strap_bottom > y0:
        stretches.append((y0 + RING + 0.3, middle - RING / 2 - 0.3))
    for x in (x0, x1 - RING):
        for low, high in stretches:
            if high - low > 0.5:
                d.cuts("licon", x + 0.12, low, x + RING - 0.12, high)
                d.cuts("mcon", x + 0.12, low, x + RING - 0.12, high)
    for y in rows:
        area = (x0 + 0.12, y + 0.12, x1 - 0.12, y + RING - 0.12)
        d.cuts("licon", *area)
        d.cuts("mcon", *area)

    # lay a tap under the middle of a wide strap on met1 and met2
    tap = (x0, middle - RING / 2, x1, middle + RING / 2)
    d.box("tap", *tap)
    d.box("psdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    d.box("li", *tap)
    d.cuts("licon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12)
    d.cuts("mcon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12)
    strap = (x0, strap_bottom, x1, strap_top)
    d.via("met1", "met2", *strap)
    return strap


JUNCTION_NETS = {"M1": ("x_p", "vss"), "M2": ("x_n", "vss"), "M3": ("drain_p", "x_p"), "M4": ("drain_n", "x_n")}


def junctions(row):
    """ad, as, pd and ps of each of M1 to M4 as drawn."""
    table = {}
    for device, (drain, source) in JUNCTION_NETS.items():
        ad, pd = row.junctions(device, drain)
        as_, ps = row.junctions(device, source)
        table[device] = {"ad": round(ad, 3), "as": round(as_, 3), "pd": round(pd, 3), "ps": round(ps, 3)}
    return table


def main():
    parser = argparse.ArgumentParser(description="Draw driver_core into a GDS file.")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "gds" / "driver_core.gds")
    parser.add_argument("--junctions", action="store_true", help="print the drawn junctions of M1 to M4 and exit")
    args = parser.parse_args()
    drawing, quad, row = build()
    if args.junctions:
        for device, values in junctions(row).items():
            print(device, " ".join(f"{key}={value:g}" for key, value in values.items()))
        return
    print("drawing driver_core")
    drawing.write(args.output)
    box = drawing.cell.dbbox()
    print(f"wrote {args.output} ({box.width():.2f} x {box.height():.2f} um, crossing wires {quad.wire_length:.2f} um each)")


if __name__ == "__main__":
    main()
