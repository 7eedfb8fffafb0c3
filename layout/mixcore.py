#!/usr/bin/env python3
# ------------------------------------------------------------------------
# mixcore.py   drawn I and Q mixer core, written as GDS
# ------------------------------------------------------------------------

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------
# Device sizes, as in ip/gm.spice and ip/quad.spice
# ------------------------------------------------------------------------
# Widths are totals over nf fingers. Tails, input devices and switches are
# drawn as an even count of units of one or two fingers, and each diode is
# one unit at the centre of its row.
#            lvt    w (um)  l (um) nf
MOS = {
    "diode":  (False,  18.9,  0.5,   1),
    "tail":   (False, 375.0,  0.5,  20),
    "input":  (True,   45.0,  0.15,  4),
    "switch": (True,   30.0,  0.15,  2),
}
RESISTOR = {"w": 2.85, "l": 3.3}       # um

# ------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20),
}

# ------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------
CUT = 0.17              # licon and mcon
SD = 0.29               # source or drain strip between gates
GAP_ISLAND = 0.30
POLY_END = 0.13
BAR_GAP = 0.25          # diffusion to gate bar
BAR = 0.35
RING_CLEAR = 0.50
RING_TAP = 0.50
RES_CLEAR = 1.00
RES_GAP = 1.00
RES_TERMINAL = 2.16
RES_SLOT = (0.19, 2.00)
BUS = {"gate": 0.5, "wide": 0.8}
BUS_GAP = 0.30
SPINE = 0.60
SPINE_GAP = 0.60
ROW_GAP = 0.60

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.buses = []         # (net, kind, y, x_left, x_right)
        self.drops = []         # (net, x, y_end, side of the bus stack)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x, y1, y2, size, space, margin, across=False):
        """A column (or with across, a row) of square cuts centred between y1 and y2."""
        room = y2 - y1 - 2 * margin - size
        count = max(1, int(math.floor(room / (size + space) + 1e-9)) + 1)
        first = (y1 + y2) / 2 - (count - 1) * (size + space) / 2
        centres = [snap(first + k * (size + space)) for k in range(count)]
        for centre in centres:
            self.square(layer, centre if across else x, x if across else centre, size)
        return centres

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.20)


# ------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------
# A unit is one diffusion island of one or two fingers. Its source and
# drain columns drop on met1 to the buses below the row, and its gate bar
# rises on met1 to the buses above. A dummy ties every terminal to the ring.

def unit_width(fingers, length):
    return (fingers + 1) * SD + fingers * length


def draw_unit(d, x0, y0, height, length, gate, columns, ring):
    fingers = len(columns) - 1
    width = unit_width(fingers, length)
    d.box("diff", x0, y0, x0 + width, y0 + height)

    # source and drain columns
    centres = [x0 + SD / 2 + k * (SD + length) for k in range(fingers + 1)]
    for x, net in zip(centres, columns):
        licons = d.cuts("licon", x, y0, y0 + height, CUT, 0.17, 0.06)
        li_top = licons[-1] + CUT / 2 + 0.08
        li_bottom = licons[0] - CUT / 2 - 0.08
        if net is None:
            d.box("li", x - CUT / 2, ring["bottom_li"], x + CUT / 2, li_top)
            continue
        d.box("li", x - CUT / 2, li_bottom, x + CUT / 2, li_top)
        mcons = d.cuts("mcon", x, y0, y0 + height, CUT, 0.19, 0.12)
        d.box("met1", x - 0.115, mcons[0] - 0.145, x + 0.115, mcons[-1] + 0.145)
        d.drops.append((net, x, mcons[0], "below"))

    # gates and their bar
    poly_x = [x0 + SD + k * (SD + length) for k in range(fingers)]
    bar_bottom = y0 + height + BAR_GAP
    bar_y = bar_bottom + BAR / 2
    for x in poly_x:
        d.box("poly", x, y0 - POLY_END, x + length, bar_bottom + BAR)
    centre = x0 + width / 2
    heads = [x + length / 2 for x in poly_x]
    bar_left = min(poly_x[0], heads[0] - 0.165, centre - 0.165)
    bar_right = max(poly_x[-1] + length, heads[-1] + 0.165, centre + 0.165)
    d.box("poly", bar_left, bar_bottom, bar_right, bar_bottom + BAR)
    for x in heads:
        d.square("licon", x, bar_y, CUT)
    d.box("npc", heads[0] - 0.185, bar_y - 0.185, heads[-1] + 0.185, bar_y + 0.185)
    d.box("li", heads[0] - 0.165, bar_y - 0.165, heads[-1] + 0.165, bar_y + 0.165)
    if gate is None:
        d.box("li", centre - 0.165, bar_y, centre + 0.165, ring["top_li"])
    else:
        d.square("mcon", centre, bar_y, CUT)
        d.box("met1", centre - 0.115, bar_y - 0.145, centre + 0.115, bar_y + 0.145)
        d.drops.append((gate, centre, bar_y, "above"))


# ------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------
# p+ tap in the substrate with li all round. Met1 stays on the two sides
# that no drop crosses, and the right side joins the vss spine on met2.

def ring_frame(left, bottom, right, top):
    outer = (left - RING_TAP, bottom - RING_TAP, right + RING_TAP, top + RING_TAP)
    return {"inner": (left, bottom, right, top), "outer": outer,
            "bottom_li": bottom - RING_TAP / 2, "top_li": top + RING_TAP / 2}


def draw_ring(d, ring):
    left, bottom, right, top = ring["inner"]
    oleft, obottom, oright, otop = ring["outer"]
    half = RING_TAP / 2
    sides = [(oleft, obottom, oright, bottom), (oleft, top, oright, otop),
             (oleft, bottom, left, top), (right, bottom, oright, top)]
    for side in sides:
        d.box("tap", *side)
    grow = 0.125
    for x1, y1, x2, y2 in [(oleft - grow, obottom - grow, oright + grow, bottom + grow),
                           (oleft - grow, top - grow, oright + grow, otop + grow),
                           (oleft - grow, bottom, left + grow, top),
                           (right - grow, bottom, oright + grow, top)]:
        d.box("psdm", x1, y1, x2, y2)

    # contacts and li along the centre line
    for y in (bottom - half, top + half):
        d.cuts("licon", y, oleft, oright, CUT, 0.33, 0.17, across=True)
        d.box("li", oleft + 0.085, y - 0.165, oright - 0.085, y + 0.165)
    for x in (left - half, right + half):
        d.cuts("licon", x, bottom, top, CUT, 0.33, 0.1)
        d.box("li", x - 0.165, bottom - half, x + 0.165, top + half)
        mcons = d.cuts("mcon", x, bottom, top, CUT, 0.19, 0.1)
        d.box("met1", x - 0.165, mcons[0] - 0.145, x + 0.165, mcons[-1] + 0.145)

    # tie to vss
    x, y = right + half, (bottom + top) / 2
    d.via1(x, y)
    d.buses.append(("vss", "wide", y, x - 0.4, None))


# ------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------

def bus_stack(d, nets, kind, y, left, right):
    """Buses stacked upwards from y; returns {net: centre y} and the top."""
    placed = {}
    for net in nets:
        width = BUS[kind]
        placed[net] = y + width / 2
        d.buses.append((net, kind, y + width / 2, left, right))
        y += width + BUS_GAP
    return placed, y


def connect_drops(d, below, above, half=0.115):
    for net, x, y, side in d.drops:
        target = (below if side == "below" else above)[net]
        d.box("met1", x - half, min(y, target), x + half, max(y, target))
        d.via1(x, target)
    d.drops.clear()


def mos_row(d, y, units, length, lvt, source_nets, gate_nets):
    """units: (gate, columns, finger width), None being the ring; returns the row's top."""
    widths = [unit_width(len(columns) - 1, length) for _, columns, _ in units]
    inner_left = 0.0
    x0 = inner_left + RING_CLEAR
    x_end = x0 + sum(widths) + GAP_ISLAND * (len(units) - 1)
    right = x_end + RING_CLEAR
    tallest = max(height for _, _, height in units)

    left_bus = inner_left - RING_TAP
    right_bus = right + RING_TAP
    below, y = bus_stack(d, source_nets, "wide", y, left_bus, right_bus)
    y += ROW_GAP
    bottom = y + RING_TAP
    y0 = bottom + RING_CLEAR
    top = y0 + tallest + BAR_GAP + BAR + RING_CLEAR
    ring = ring_frame(inner_left, bottom, right, top)

    x = x0
    for (gate, columns, height), width in zip(units, widths):
        draw_unit(d, x, y0, height, length, gate, columns, ring)
        x += width + GAP_ISLAND
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + tallest + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.2, y0 - 0.35, x_end + 0.2, y0 + tallest + 0.3)
    draw_ring(d, ring)

    above, y = bus_stack(d, gate_nets, "gate", top + RING_TAP + ROW_GAP, left_bus, right_bus)
    connect_drops(d, below, above)
    return y


def split(name):
    """Units of a device: (count, fingers a unit, finger width)."""
    _, width, _, fingers = MOS[name]
    per = 2 if fingers % 4 == 0 else 1
    return fingers // per, per, width / fingers


def centroid(devices, count):
    """Common-centroid order of count units of each device, as two halves."""
    if count % 2:
        raise ValueError("an odd number of units has no common centroid here")
    half = []
    for k in range(count // 2):
        half += devices if k % 2 == 0 else devices[::-1]
    return half, half[::-1]


def centroid_row(d, y, name, devices, source_nets, gate_nets):
    """One row of a device kind in common centroid between two dummies.
    devices: (gate, source, drain) of each device; returns the row's top."""
    count, per, finger = split(name)
    left, right = centroid(devices, count)
    dummy = (None, [None] * (per + 1), finger)
    units = [dummy]
    units += [(gate, columns(per, source, drain, False), finger) for gate, source, drain in left]
    units += [(gate, columns(per, source, drain, True), finger) for gate, source, drain in right]
    units += [dummy]
    lvt, _, length, _ = MOS[name]
    return mos_row(d, y + ROW_GAP, units, length, lvt, source_nets, gate_nets)


def columns(per, source, drain, mirrored):
    order = [source, drain, source][:per + 1]
    return order[::-1] if mirrored else order


# ------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------
# Both channels' degeneration resistors side by side between two dummies,
# all under one RPM, PSDM and NPC region. The dummies tie to the ring.

def resistor_row(d, y, pairs):
    width, length = RESISTOR["w"], RESISTOR["l"]
    bodies = [None] + pairs + [None]
    height = 2 * RES_TERMINAL + length
    inner_left = 0.0
    x0 = inner_left + RES_CLEAR
    x_end = x0 + len(bodies) * width + (len(bodies) - 1) * RES_GAP
    right = x_end + RES_CLEAR

    top_nets = [pair[0] for pair in pairs]
    bottom_nets = [pair[1] for pair in pairs][::-1]
    left_bus, right_bus = inner_left - RING_TAP, right + RING_TAP
    below, y = bus_stack(d, ["vss"] + bottom_nets, "wide", y, left_bus, right_bus)
    y += ROW_GAP
    bottom = y + RING_TAP
    y0 = bottom + RES_CLEAR
    top = y0 + height + RES_CLEAR
    ring = ring_frame(inner_left, bottom, right, top)

    slots = int((width - 0.16 + 0.17) / (RES_SLOT[0] + 0.17))
    for k, body in enumerate(bodies):
        x = x0 + k * (width + RES_GAP)
        d.box("poly", x, y0, x + width, y0 + height)
        d.box("polyres", x, y0 + RES_TERMINAL, x + width, y0 + RES_TERMINAL + length)
        span = slots * RES_SLOT[0] + (slots - 1) * 0.17
        first = x + (width - span) / 2
        for end, y_slot in (("bottom", y0 + 0.08), ("top", y0 + height - 0.08 - RES_SLOT[1])):
            for s in range(slots):
                sx = first + s * (RES_SLOT[0] + 0.17)
                d.box("licon", sx, y_slot, sx + RES_SLOT[0], y_slot + RES_SLOT[1])
            pad = (first - 0.08, y_slot - 0.08, first + span + 0.08, y_slot + RES_SLOT[1] + 0.08)
            d.box("li", *pad)
            centre_y = y_slot + RES_SLOT[1] / 2
            if body is None:
                edge = inner_left - RING_TAP / 2 if k == 0 else right + RING_TAP / 2
                d.box("li", edge, centre_y - 0.2, pad[0] if k == 0 else pad[2], centre_y + 0.2)
                continue
            for cx in [first + span / 2 + offset for offset in (-0.9, -0.3, 0.3, 0.9)]:
                d.cuts("mcon", cx, pad[1], pad[3], CUT, 0.19, 0.1)
            d.box("met1", pad[0] + 0.05, pad[1] + 0.02, pad[2] - 0.05, pad[3] - 0.02)
            net = body[0] if end == "top" else body[1]
            d.drops.append((net, x + width / 2, centre_y, "above" if end == "top" else "below"))
    grow = {"rpm": 0.2, "psdm": 0.2, "npc": 0.1}
    for layer, size in grow.items():
        d.box(layer, x0 - size, y0 - size, x_end + size, y0 + height + size)
    draw_ring(d, ring)

    above, y = bus_stack(d, top_nets + ["vss"], "wide", top + RING_TAP + ROW_GAP, left_bus, right_bus)
    connect_drops(d, below, above, half=0.3)
    return y


# ------------------------------------------------------------------------
# Spines and ports
# ------------------------------------------------------------------------
# A net with more than one bus gets a met3 spine right of the rows; a
# port is labelled on its spine, or else on its single bus.

PORTS = ["vss", "ibi", "ibq", "bbip", "bbin", "bbqp", "bbqn", "loip", "loin",
         "loqp", "loqn", "rfp", "rfn", "csip", "csin", "csqp", "csqn"]

# The two nets of each pair are neighbours, between vss shields, in every
# bus stack and among the spines. Every bus on a spine runs to the last
# spine, so that the nets of a pair get equal capacitance. An unequal pair
# of common sources is carrier leakage.
SPINES = ["vss", "csip", "csin", "vss", "csqp", "csqn", "vss", "srcpi", "srcni",
          "vss", "srcpq", "srcnq", "vss", "ibi", "ibq", "vss"]


def finish(d):
    edge = max(bus[4] for bus in d.buses if bus[4] is not None)
    counts = {}
    for net, *_ in d.buses:
        counts[net] = counts.get(net, 0) + 1
    columns = [net for net in SPINES if counts.get(net, 0) > 1]
    columns += [net for net in counts if counts[net] > 1 and net not in columns]
    spine_x = [(net, edge + SPINE_GAP + SPINE / 2 + k * (SPINE + SPINE_GAP)) for k, net in enumerate(columns)]
    end = spine_x[-1][1] + SPINE / 2

    reach = {}
    for net, kind, y, left, right in d.buses:
        half = BUS[kind] / 2
        if net in columns:
            d.box("met2", left, y - half, end, y + half)
            for other, x in spine_x:
                if other == net:
                    d.via2(x, y)
            low, high = reach.get(net, (y, y))
            reach[net] = (min(low, y), max(high, y))
        else:
            d.box("met2", left, y - half, right, y + half)
            if net in PORTS:
                d.label("met2", net, right - 0.3, y)
    labelled = set()
    for net, x in spine_x:
        low, high = reach[net]
        d.box("met3", x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)
        if net in PORTS and net not in labelled:
            d.label("met3", net, x, high)
            labelled.add(net)


# ------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------

def mixcore():
    d = Drawing("mixcore")

    # degeneration resistors
    y = resistor_row(d, 0.0, [("srcpi", "srcni"), ("srcpq", "srcnq")])

    # tail mirrors: tails in common centroid, diodes at the centre
    # Past eight units a device, the tails fold into two rows, the second
    # in the reverse order, which keeps the buses short.
    count, per, finger = split("tail")
    tails = [("ibi", "srcpi"), ("ibi", "srcni"), ("ibq", "srcpq"), ("ibq", "srcnq")]
    rows = 2 if count >= 8 and count % 4 == 0 else 1
    diodes = [["ibi", "ibq"]] if rows == 1 else [["ibi"], ["ibq"]]
    _, _, diode_length, diode_fingers = MOS["diode"]
    diode_finger = MOS["diode"][1] / diode_fingers
    if diode_fingers > 2:
        raise ValueError("the diode is drawn as one unit of one or two fingers")
    length = MOS["tail"][2]
    if abs(diode_length - length) > 1e-9:
        raise ValueError("diode and tails share one row and one length")
    dummy = (None, [None] * (per + 1), finger)
    for row in range(rows):
        left, right = centroid(tails if row % 2 == 0 else tails[::-1], count // rows)
        units = [dummy]
        units += [(gate, columns(per, "vss", drain, False), finger) for gate, drain in left]
        units += [(bias, columns(diode_fingers, "vss", bias, False), diode_finger) for bias in diodes[row]]
        units += [(gate, columns(per, "vss", drain, True), finger) for gate, drain in right]
        units += [dummy]
        y = mos_row(d, y + ROW_GAP, units, length, MOS["tail"][0],
                    ["vss", "srcpi", "srcni", "vss", "srcpq", "srcnq", "vss", "ibi", "ibq", "vss"],
                    ["ibi", "ibq"])

    # input pairs
    pairs = [("bbip", "srcpi", "csip"), ("bbin", "srcni", "csin"),
             ("bbqp", "srcpq", "csqp"), ("bbqn", "srcnq", "csqn")]
    y = centroid_row(d, y, "input", pairs,
                     ["vss", "csip", "csin", "vss", "csqp", "csqn", "vss",
                      "srcpi", "srcni", "vss", "srcpq", "srcnq", "vss"],
                     ["bbip", "bbin", "bbqp", "bbqn"])

    # switching quads, I and Q interleaved
    switches = []
    for lop, lon, csp, csn in (("loip", "loin", "csip", "csin"), ("loqp", "loqn", "csqp", "csqn")):
        switches.append([(lop, csp, "rfp"), (lon, csp, "rfn"), (lop, csn, "rfn"), (lon, csn, "rfp")])
    interleaved = [unit for pair in zip(*switches) for unit in pair]
    centroid_row(d, y, "switch", interleaved,
                 ["vss", "csip", "csin", "vss", "csqp", "csqn", "vss", "rfp", "rfn", "vss"],
                 ["loip", "loin", "loqp", "loqn"])

    finish(d)
    return d


def main(argv):
    if len(argv) != 2:
        print("usage: mixcore.py OUT.gds", file=sys.stderr)
        return 2
    d = mixcore()
    d.layout.write(argv[1])
    box = d.cell.dbbox()
    print(f"mixcore: {box.width():.2f} x {box.height():.2f} um, written to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
