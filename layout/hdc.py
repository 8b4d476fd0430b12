# ------------------------------------------------------------------
# hdc.py   half-delay cell and op-amp A2, drawn on SKY130
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

# ==================================================================
# Sizes
# ==================================================================
# Every device of the schematics of hdc_core and opamp, width and length
# in um. count is the fingers of a device (of each one of a pair), the
# copies of xpb, the units of M1 and of M2, or the equal MIM units of a
# capacitor; rows is the number of diffusion rows. A size change is an
# edit of this table alone: placement, wiring and units follow from it.
SIZES = {
    #  name       w        l       count   rows
    "pair":    (200.0,   2.0,    16,     2),    # xp1, xp2
    "mirror":  (22.6,    2.83,   4,      1),    # xn1, xn2, lvt
    "second":  (28.0,    1.0,    4,      1),    # xn6, lvt
    "load":    (35.0,    1.0,    4,      1),    # xp7
    "bias":    (4.0,     1.0,    1,      1),    # xpb
    "tail":    (4.0,     1.0,    5,      1),    # xpt1 to xpt5, copies of xpb
    "rz":      (0.35,    8.0,    1,      1),    # xrz
    "cc":      (28.0,    28.0,   1,      1),    # xcc
    "sw1":     (1.8,     0.15,   1,      1),
    "sw1d":    (0.45,    0.15,   1,      1),
    "sw2":     (2.6,     0.15,   1,      1),
    "swn":     (1.1,     0.15,   1,      1),
    "sw":      (0.98,    0.15,   1,      1),
    "swd":     (0.45,    0.15,   1,      1),
    "invp":    (0.84,    0.35,   1,      1),
    "invn":    (0.45,    0.15,   1,      1),
    "sm":      (2.0,     0.15,   1,      1),    # xsm1, xsm2
    "unit":    (1.1,     10.0,   8,      1),    # xm1a.., xm2a..
    "caz":     (32.0,    32.0,   3,      1),
    "ch":      (22.0,    22.0,   1,      1),
}

# ==================================================================
# Layers and rules
# ==================================================================
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID    = 0.005
SD      = 0.29      # source or drain strip with one contact column
CUT     = 0.17      # licon and mcon
BAND    = (0.35, 0.72)
PITCH   = 0.8       # met2 buses
TRACK   = 0.8       # channel tracks
WIRE    = 0.4
STRAP   = 0.9       # met3 straps beside a block
GAP_MIM = 2.5
GAP_CAP = 4.2       # between CAZ and Ch, room for a VSS strip 1.34 um from each

# metal stack: (lower metal, cut, upper metal, cut size, lower pad, upper pad)
STACK = [("li", "mcon", "m1", 0.17, 0.27, 0.30), ("m1", "via1", "m2", 0.15, 0.32, 0.32),
         ("m2", "via2", "m3", 0.20, 0.37, 0.40), ("m3", "via3", "m4", 0.20, 0.40, 0.40)]
METALS = ["li", "m1", "m2", "m3", "m4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hdc")
canvas = top
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ==================================================================
# Drawing helpers
# ==================================================================
def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    canvas.shapes(index[layer]).insert(box)
    return box


def cuts(layer, x1, y1, x2, y2, size, pitch):
    """As many cuts as fit in the box, centred in it."""
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(layer, x, y, x + size, y + size)
    return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size


def via(x, y, lower, upper):
    # a centre half a grid step off would round its cut to 0.195 um
    x, y = snap(x), snap(y)
    for low, cut, high, size, pad_low, pad_high in STACK[METALS.index(lower):METALS.index(upper)]:
        rect(low, x - pad_low / 2, y - pad_low / 2, x + pad_low / 2, y + pad_low / 2)
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        rect(high, x - pad_high / 2, y - pad_high / 2, x + pad_high / 2, y + pad_high / 2)


def hwire(layer, x1, x2, y, width=WIRE):
    return rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    return rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(layer, net, x, y):
    canvas.shapes(layout.layer(*TEXT[layer])).insert(db.DText(net, snap(x), snap(y)))


def trunk(net):
    """The net of a strap: VSS2 and VSS3 are further straps of VSS."""
    return net[:3] if net[:3] in ("VSS", "VDD") else net


def centroid(first, second):
    """An order of two devices' units that is symmetric about its middle."""
    half = sorted([((n + 0.5) / (first // 2), 0, "a") for n in range(first // 2)]
                  + [((n + 0.5) / (second // 2), 1, "b") for n in range(second // 2)])
    middle = ["a"] * (first % 2) + ["b"] * (second % 2)
    order = [unit for _, _, unit in half]
    return order + middle + order[::-1]


# ==================================================================
# Transistor rows
# ==================================================================
class Block:
    """Rows stacked upwards, each with met2 buses that end on met3 straps beside them."""

    def __init__(self, x, y, kind):
        self.x, self.kind = x, kind
        self.bottom = y
        self.top = y
        self.right = x
        self.buses = []      # (net, y, x from)
        self.taps = []       # y and device kind of each tap strip
        self.diffs = []
        self.wells = []      # p diffusions of the block, for the n-well

    def tap(self, kind=None):
        """A substrate tap strip, or an n-well tap where kind is "p"."""
        kind = kind or self.kind
        supply = "VDD" if kind == "p" else "VSS"
        y = self.top + 0.6
        self.taps.append((y, kind))
        self.buses.append((supply, y + 0.205, None))
        self.top = y + 0.41 + 0.6

    def row(self, w, l, regions, gates, bars, down, dummies=(True, True), heads="top", kind=None,
            lvt=False):
        """regions: net of each source or drain strip; gates: net of each gate;
        bars: {gate net: "top" or "bottom"}; down: nets whose buses lie below the row,
        nearest the row first; heads: the side of the dummy gates' heads; kind: "p"
        for a pMOS row in an n block, which then needs an n-well tap beside it."""
        kind = kind or self.kind
        assert w <= 20.0, "a finger wider than 20 um leaves its middle too far from the taps: add fingers"
        spread = max(0.0, (0.37 - l) / 2)
        sd = max(SD, snap(0.22 + spread))
        regions, gates = list(regions), list(gates)
        if dummies[0]:
            regions, gates = [regions[0]] + regions, [None] + gates
        if dummies[1]:
            regions, gates = regions + [regions[-1]], gates + [None]
        nets = list(dict.fromkeys(regions + [net for net in gates if net]))
        below = [net for net in down if net in nets]
        below += [net for net in nets if bars.get(net) == "bottom" and net not in below]
        above = [net for net in nets if net not in below]
        x0 = self.x
        y0 = self.top + 1.2 + PITCH * max(len(below) - 1, 0) + 0.4
        bus = {net: y0 - 1.2 - PITCH * n for n, net in enumerate(below)}
        bus |= {net: y0 + w + 1.2 + PITCH * n for n, net in enumerate(above)}
        step = l + sd
        x_end = x0 + len(gates) * step + sd
        well = "psdm" if kind == "p" else "nsdm"

        # diffusion and implants
        self.diffs.append(rect("diff", x0, y0, x_end, y0 + w))
        rect(well, x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + w + 0.125)
        if kind == "p":
            self.wells.append(self.diffs[-1])
        if kind == "p" or lvt:
            rect("lvtn", x0 - 0.18, y0 - 0.18, x_end + 0.18, y0 + w + 0.18)

        # source and drain columns
        for n, net in enumerate(regions):
            xc = x0 + n * step + sd / 2
            low, high = cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y0 + w - 0.06, CUT, 0.34)[1::2]
            middle = (low + high) / 2
            li_low, li_high = min(low - 0.08, middle - 0.18), max(high + 0.08, middle + 0.18)
            rect("li", xc - 0.085, li_low, xc + 0.085, li_high)
            low, high = cuts("mcon", xc - 0.085, li_low, xc + 0.085, li_high, CUT, 0.36)[1::2]
            reach = bus[net]
            rect("m1", xc - 0.115, min(low - 0.06, reach), xc + 0.115, max(high + 0.06, reach))
            via(xc, reach, "m1", "m2")
            self.buses.append((net, reach, xc))

        # gates, bars and dummy heads
        for side in ("top", "bottom"):
            chosen = [n for n, net in enumerate(gates) if net and bars.get(net) == side]
            if not chosen:
                continue
            net = gates[chosen[0]]
            left = x0 + sd + chosen[0] * step - spread
            right = x0 + sd + chosen[-1] * step + l + spread
            low, high = (y0 + w + BAND[0], y0 + w + BAND[1]) if side == "top" else (y0 - BAND[1], y0 - BAND[0])
            rect("poly", left, low, right, high)
            rect("npc", x0 - 0.1, low, x_end + 0.1, high)
            first, _, last, _ = cuts("licon", left + 0.1, low + 0.1, right - 0.1, high - 0.1, CUT, 0.34)
            rect("li", first - 0.08, low + 0.1, last + 0.08, high - 0.1)
            xc = x0 + sd + chosen[-1] * step + l / 2
            assert step >= 0.81 or not [n for n in nets if (n in below) == (side == "bottom") and n != net], "no room for the gate exit"
            via(xc, (low + high) / 2, "li", "m1")
            rect("m1", xc - 0.15, (low + high) / 2, xc + 0.15, bus[net])
            via(xc, bus[net], "m1", "m2")
            self.buses.append((net, bus[net], xc))
        for n, net in enumerate(gates):
            xg = x0 + sd + n * step
            side = bars.get(net) if net else heads
            low = y0 - (BAND[1] if side == "bottom" else 0.13)
            high = y0 + w + (BAND[1] if side == "top" else 0.13)
            rect("poly", xg, low, xg + l, high)
            if not net:
                outer = x0 + sd / 2 if n == 0 else x_end - sd / 2
                head = (xg + l - max(l, 0.37), xg + l) if n == 0 else (xg, xg + max(l, 0.37))
                low, high = (y0 + w + BAND[0], y0 + w + BAND[1]) if heads == "top" else (y0 - BAND[1], y0 - BAND[0])
                rect("poly", head[0], low, head[1], high)
                centre = sum(head) / 2
                rect("licon", centre - 0.085, low + 0.1, centre + 0.085, high - 0.1)
                rect("li", min(outer, centre) - 0.085 - 0.08 * (n > 0), low + 0.1,
                     max(outer, centre) + 0.085 + 0.08 * (n == 0), high - 0.1)
                if heads == "top":
                    rect("li", outer - 0.085, y0 + w / 2, outer + 0.085, high - 0.1)
                else:
                    rect("li", outer - 0.085, low + 0.1, outer + 0.085, y0 + w / 2)

        if None in gates and heads not in [bars.get(net) for net in gates]:
            low, high = (y0 + w + BAND[0], y0 + w + BAND[1]) if heads == "top" else (y0 - BAND[1], y0 - BAND[0])
            rect("npc", x0 - 0.1, low, x_end + 0.1, high)
        self.right = max(self.right, x_end + 0.5)
        self.top = max(bus.values(), default=y0 + w) + 0.2 if above else y0 + w + BAND[1]

    def resistor(self, w, l, ends):
        """xrz lying along x; ends: the nets of its left and right heads."""
        x0, y0 = self.x + 1.0, self.top + 1.5
        head = 2.08
        length = l + 2 * head
        rect("poly", x0, y0, x0 + length, y0 + w)
        rect("polyres", x0 + head, y0, x0 + head + l, y0 + w)
        rect("psdm", x0 - 0.11, y0 - 0.11, x0 + length + 0.11, y0 + w + 0.11)
        rect("npc", x0 - 0.095, y0 - 0.095, x0 + length + 0.095, y0 + w + 0.095)
        rect("rpm", x0 - 0.2, y0 - 0.46, x0 + length + 0.2, y0 + w + 0.46)
        middle = y0 + w / 2
        for n, net in enumerate(ends):
            inner = x0 + head if n == 0 else x0 + head + l
            sign = -1 if n == 0 else 1
            rect("licon", inner, middle - 0.095, inner + sign * 2.0, middle + 0.095)
            rect("li", inner + sign * -0.08, y0, inner + sign * 2.08, y0 + w)
            cuts("mcon", min(inner, inner + sign * 2.0), middle - 0.085, max(inner, inner + sign * 2.0), middle + 0.085, CUT, 0.36)
            rect("m1", inner + sign * -0.055, middle - 0.125, inner + sign * 2.05, middle + 0.125)
            xc = inner + sign * 1.0
            reach = y0 + w + 2.0 + PITCH * n
            rect("m1", xc - 0.15, middle, xc + 0.15, reach)
            via(xc, reach, "m1", "m2")
            self.buses.append((net, reach, xc))
        self.right = max(self.right, x0 + length + 1.5)
        self.top = y0 + w + 2.0 + PITCH * (len(ends) - 1) + 0.2

    def finish(self, right, left=(), downward=()):
        """Tap strips, buses and straps. right and left: the nets of the straps on
        each side, nearest the rows first. Straps of downward nets run to the
        bottom of the block, the others up to the channel."""
        for y, kind in self.taps:
            implant = "nsdm" if kind == "p" else "psdm"
            rect("tap", self.x, y, self.right, y + 0.41)
            rect(implant, self.x - 0.125, y - 0.125, self.right + 0.125, y + 0.535)
            cuts("licon", self.x + 0.12, y + 0.12, self.right - 0.12, y + 0.29, CUT, 0.34)
            rect("li", self.x + 0.04, y + 0.04, self.right - 0.04, y + 0.37)
            cuts("mcon", self.x + 0.1, y + 0.12, self.right - 0.1, y + 0.29, CUT, 0.36)
            rect("m1", self.x, y + 0.045, self.right, y + 0.365)
            cuts("via1", self.x + 0.2, y + 0.13, self.right - 0.2, y + 0.28, 0.15, 1.0)
        straps = {net: self.right + 0.8 + STRAP * n for n, net in enumerate(right)}
        straps |= {net: self.x - 0.8 - STRAP * n for n, net in enumerate(left)}
        assert {net for net, _, _ in self.buses} <= set(straps), "a bus has no strap"

        # A supply may have straps on both sides, named VSS, VSS2 and so
        # on. Every tap bus runs across the block to all straps of its supply.
        supplies = {net for net, _, x in self.buses if x is None}
        shields = [net for net in straps if trunk(net) in supplies]
        spans = {net: [] for net in shields}
        for net, y, x in self.buses:
            for name in ([name for name in shields if trunk(name) == net] if x is None else [net]):
                spans.setdefault(name, []).append((y, x))
        for net, places in spans.items():
            for y in sorted({y for y, _ in places}):
                xs = [x for yy, x in places if yy == y]
                if None in xs:
                    xs = [self.x, self.right]
                end = max(xs) if straps[net] < self.x else min(xs)
                hwire("m2", straps[net], end, y)
                via(straps[net], y, "m2", "m3")
        boxes = self.wells + [db.DBox(self.x, y, self.right, y + 0.41) for y, kind in self.taps if kind == "p"]
        if boxes:
            area = boxes[0]
            for box in boxes[1:]:
                area = area + box
            rect("nwell", area.left - 0.6, area.bottom - 0.6, area.right + 0.6, area.top + 0.6)
        first = min(straps.values()) - 0.8 if left else self.x
        self.width = max(straps.values()) + 0.8 - first
        return {net: (straps[net], self.bottom + 0.2 if net in downward else min(y for y, _ in places),
                      max(y for y, _ in places))
                for net, places in spans.items()}


# ==================================================================
# Op-amp A2
# ==================================================================
def pair_rows(block):
    w, l, fingers, rows = SIZES["pair"]
    assert fingers % (2 * rows) == 0, "pair fingers must fill two-finger units in every row"
    units = fingers // rows // 2
    for row in range(rows):
        order = centroid(units, units)
        if row % 2:
            order = ["b" if unit == "a" else "a" for unit in order]
        regions, gates = ["tail"], []
        for unit in order:
            drain, gate = ("d1", "X") if unit == "a" else ("d2", "VX")
            regions += [drain, "tail"]
            gates += [gate, gate]

        # Every drain and source leaves downwards, so that X's bar and bus
        # above the row meet no column of d1, d2 or tail.
        drains = ["d1", "d2"] if row % 2 == 0 else ["d2", "d1"]
        block.row(w / fingers, l, regions, gates, {"X": "top", "VX": "bottom"}, ["tail"] + drains)
        block.tap()


def pmos_block(x, y):
    block = Block(x, y, "p")
    block.tap()

    # bias diode and tail copies share one gate bar
    w, l, fingers, _ = SIZES["bias"]
    assert SIZES["tail"][:2] == (w, l) and fingers == 1, "the tail copies share one row with the diode"
    regions, gates = ["IB", "VDD"], ["IB"]
    for copy in range(SIZES["tail"][2]):
        regions.append("tail" if copy % 2 == 0 else "VDD")
        gates.append("IB")
    block.row(w / fingers, l, regions, gates, {"IB": "top"}, ["VDD"])
    block.tap()
    pair_rows(block)

    # second-stage load xp7
    w, l, fingers, _ = SIZES["load"]
    regions = ["VDD"] + ["O" if n % 2 == 0 else "VDD" for n in range(fingers)]
    block.row(w / fingers, l, regions, ["IB"] * fingers, {"IB": "bottom"}, ["IB"])
    block.tap()
    # X outermost, with VX beside it and no strap of O or d1 next to it
    spans = block.finish(["VDD", "d1", "d2", "O", "tail", "IB", "VX", "X"])
    return block.width, block.top, spans


def nmos_block(x, y):
    block = Block(x, y, "n")
    block.tap()

    # mirror xn1 (a) and xn2 (b), two-finger units in common centroid
    w, l, fingers, _ = SIZES["mirror"]
    assert fingers % 2 == 0, "mirror fingers come in two-finger units"
    regions, gates = ["VSS"], []
    for unit in centroid(fingers // 2, fingers // 2):
        regions += ["d1" if unit == "a" else "d2", "VSS"]
        gates += ["d1", "d1"]
    block.row(w / fingers, l, regions, gates, {"d1": "top"}, ["VSS"], lvt=True)
    block.tap()

    # second stage xn6
    w, l, fingers, _ = SIZES["second"]
    regions = ["VSS"] + ["O" if n % 2 == 0 else "VSS" for n in range(fingers)]
    block.row(w / fingers, l, regions, ["d2"] * fingers, {"d2": "top"}, ["VSS"], lvt=True)
    block.tap()

    # nulling resistor
    block.resistor(*SIZES["rz"][:2], ["d2", "cz"])
    block.tap()
    spans = block.finish(["VSS", "d1", "d2", "cz", "O"])
    return block.width, block.top, spans


# ==================================================================
# Switches
# ==================================================================
def switch_block(x, y):
    # SW1 has a row dummy on its O side only, and its charge dummy on X has
    # none: more diffusion on X adds junction leakage to the node that
    # holds the offset for a whole period.
    # Phase lines leave to the left and down, the other nets to the right and
    # up, so no phase bus passes a strap of X, P or N. The rows are stacked so
    # that no bus of a moving net crosses a held node's strap.
    # PSB and PAZ1B, the inverses of PS and PAZ1 for the charge dummies, are
    # made in the block by inverters whose pMOS sit lowest in one n-well.
    left = ["VSS2", "PSB", "PAZ1B"] + PHASES[::-1] + ["VSS3"]
    block = Block(x + 1.6 + STRAP * (len(left) - 1), y, "n")
    block.tap("p")
    inverses = {"PS": "PSB", "PAZ1": "PAZ1B"}
    w, l, _, _ = SIZES["invp"]
    for phase, inverse in inverses.items():
        block.row(w, l, [inverse, "VDD"], [phase], {phase: "top"}, [inverse, "VDD"], (False, False), "bottom", "p")
    block.tap()
    w, l, _, _ = SIZES["invn"]
    for phase, inverse in inverses.items():
        block.row(w, l, [inverse, "VSS"], [phase], {phase: "top"}, [inverse, "VSS"], (False, False), "bottom")
        block.tap()
    for name, drain, gate, source, dummies, down in (("sm", "IN", "PAZ1B", "M1S", (True, True), ["M1S", "IN"]),
                                                     ("sm", "M2S", "PAZ1B", "OUT", (True, True), ["M2S", "OUT"]),
                                                     ("sw", "IN", "PS", "N", (True, True), ["N", "IN"]),
                                                     ("swd", "N", "PSB", "N", (True, True), ["N"]),
                                                     ("swn", "P", "PAZN", "N", (True, True), ["P", "N"]),
                                                     ("sw2", "VX", "PAZ2", "P", (True, True), ["VX", "P"]),
                                                     ("sw1", "O", "PAZ1", "X", (True, False), ["X", "O"]),
                                                     ("sw1d", "X", "PAZ1B", "X", (False, False), ["X"])):
        w, l, _, _ = SIZES[name]
        block.row(w, l, [drain, source], [gate], {gate: "top"}, down, dummies, "bottom")
        block.tap()
    spans = block.finish(["X", "VX", "O", "P", "N", "VSS", "IN", "M1S", "M2S", "OUT", "VDD"], left, PHASES)
    return block.width, block.top, spans


# ==================================================================
# M1 and M2 units
# ==================================================================
def unit_array(x, y):
    """M1 (IN to O) and M2 (OUT to O) units stacked with one gate poly,
    O on the right, interleaved in common centroid, a dummy at each end."""
    w, l, count, _ = SIZES["unit"]
    assert l <= 20.0, "units longer than 20 um leave their middle too far from the taps"
    order = ["dummy"] + centroid(count, count) + ["dummy"]
    pitch = w + 0.5
    x0 = x + 4.0
    x_end = x0 + 2 * SD + l
    y0 = y + 1.5
    y_top = y0 + (len(order) - 1) * pitch + w
    xl, xr = x0 + SD / 2, x_end - SD / 2
    straps = {"VSS": x + 0.6, "M1S": x + 1.7, "M2S": x + 2.6,
              "O": x_end + 1.3, "VDD": x_end + 2.2}
    straps["VSS2"] = x_end + 3.3

    # gate poly and its contact bands
    rect("poly", x0 + SD, y0 - BAND[1], x0 + SD + l, y_top + BAND[1])
    for low, high in ((y0 - BAND[1], y0 - BAND[0]), (y_top + BAND[0], y_top + BAND[1])):
        rect("npc", x0 + SD, low, x0 + SD + l, high)
        cuts("licon", x0 + SD + 0.1, low + 0.1, x0 + SD + l - 0.1, high - 0.1, CUT, 0.34)
        rect("li", x0 + 0.06, low + 0.1, x_end - 0.06, high - 0.1)
        cuts("mcon", x0 + SD + 0.1, low + 0.1, x0 + SD + l - 0.1, high - 0.1, CUT, 0.36)
        rect("m1", x0 + SD, low + 0.035, straps["VDD"], high - 0.035)
        via(straps["VDD"], (low + high) / 2, "m1", "m3")

    # units
    outs = []
    for n, kind in enumerate(order):
        yk = y0 + n * pitch
        rect("diff", x0, yk, x_end, yk + w)
        for xc in (xl, xr):
            low, high = cuts("licon", xc - 0.085, yk + 0.06, xc + 0.085, yk + w - 0.06, CUT, 0.34)[1::2]
            if kind == "dummy":
                reach = y0 - BAND[0] - 0.15 if n == 0 else y_top + BAND[0] + 0.15
                rect("li", xc - 0.085, min(low - 0.08, reach), xc + 0.085, max(high + 0.08, reach))
                continue
            rect("li", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
            first, last = cuts("mcon", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08, CUT, 0.36)[1::2]
            rect("m1", xc - 0.115, first - 0.06, xc + 0.115, last + 0.06)
        if kind != "dummy":
            net = "M1S" if kind == "a" else "M2S"
            middle = yk + w / 2
            rect("m1", straps[net], middle - 0.15, xl, middle + 0.15)
            via(straps[net], middle, "m1", "m3")
            outs.append(middle)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y_top + 0.125)

    # O on the right, one met1 strap over every active unit
    rect("m1", xr - 0.115, min(outs) - 0.3, xr + 0.115, max(outs) + 0.3)
    rect("m1", xr, max(outs) - 0.15, straps["O"], max(outs) + 0.15)
    via(straps["O"], max(outs), "m1", "m3")

    # substrate taps left and right
    for xt in (straps["VSS"], straps["VSS2"]):
        rect("tap", xt - 0.205, y0, xt + 0.205, y_top)
        rect("psdm", xt - 0.33, y0 - 0.125, xt + 0.33, y_top + 0.125)
        cuts("licon", xt - 0.085, y0 + 0.12, xt + 0.085, y_top - 0.12, CUT, 0.34)
        rect("li", xt - 0.165, y0 + 0.04, xt + 0.165, y_top - 0.04)
        cuts("mcon", xt - 0.085, y0 + 0.1, xt + 0.085, y_top - 0.1, CUT, 0.36)
        rect("m1", xt - 0.16, y0, xt + 0.16, y_top)
        for yv in (y0 + 0.5, y_top - 0.5):
            via(xt, yv, "m1", "m3")
        vwire("m3", xt, y0 + 0.5, y_top - 0.5)

    spans = {"VSS": (straps["VSS"], y0 + 0.5, y_top), "M1S": (straps["M1S"], min(outs), y_top),
             "M2S": (straps["M2S"], min(outs), y_top), "O": (straps["O"], max(outs), y_top),
             "VDD": (straps["VDD"], y0 - 0.5, y_top), "VSS2": (straps["VSS2"], y0 + 0.5, y_top)}
    return x_end + 3.9 - x, y_top + 1.2, spans


# ==================================================================
# MIM capacitors
# ==================================================================
# Top plates are met4 fingers rather than whole sheets. Extraction takes
# met4 over the plate for wiring between the two plates, about 0.09 fF/um2
# on top of the capacitor itself, so a sheet would add 4.5 % to Ch, CAZ
# and Cc; fingers over a quarter of the plate cut that by a third. CAZ and
# Ch keep one finger through the middle of their row, which leaves 14 and
# 5 fF of it on X and N in the extraction instead of 65 and 22 fF.
FINGER = 4.0


def unit_side(name):
    w, l, units, _ = SIZES[name]
    return snap(math.sqrt(w * l / units))


def fingers(boxes, spine=None):
    """Top plate of equal units in a row: met4 fingers with via3 under them, joined by a
    spine, or without a spine one finger through the middle."""
    left, right = boxes[0].left + 0.2, boxes[-1].right - 0.2
    low, high = boxes[0].bottom, boxes[0].top
    count = int((high - low - 1.4) / FINGER) + 1 if spine else 1
    start = (low + high - (count - 1) * FINGER) / 2
    for n in range(count):
        y = start + n * FINGER
        rect("m4", left, y - 0.5, right, y + 0.5)
        for box in boxes:
            cuts("via3", box.left + 0.3, y - 0.3, box.right - 0.3, y + 0.3, 0.2, 0.8)
    if spine:
        x = left if spine == "left" else right - 1.0
        rect("m4", x, low + 0.2, x + 1.0, high - 0.2)


# CAZ and Ch in one row of a ring of dummies. Each bottom plate (met3, over
# the substrate) carries the node that a switch or A2's output holds at low
# impedance, P for CAZ and O for Ch. Each top plate carries the node that
# floats (X, and N during A2's auto-zero) and is shielded by its bottom plate.
MIM_GROUPS = [("caz", "X", "P"), ("ch", "N", "O")]
MIM_MARGIN = 1.9
LANE       = 0.6


def mim_slots(x, y):
    """Active unit boxes of each group, the lane of each top plate (in the gap
    right of its group) and the level of every drop."""
    side = max(unit_side(name) for name, _, _ in MIM_GROUPS)
    step = side + GAP_MIM
    x0, y0 = x + MIM_MARGIN, y + MIM_MARGIN + 3.5
    columns = sum(SIZES[name][2] for name, _, _ in MIM_GROUPS) + 2

    split = SIZES[MIM_GROUPS[0][0]][2]

    def cell(column, row):
        left = x0 + column * step + (GAP_CAP - GAP_MIM) * (column > split)
        return db.DBox(left, y0 + row * step, left + side, y0 + row * step + side)

    groups, first = [], 1
    for name, top_net, bottom_net in MIM_GROUPS:
        count, unit = SIZES[name][2], unit_side(name)
        inset = (side - unit) / 2
        boxes = [cell(column, 1).enlarged(-inset, -inset) for column in range(first, first + count)]
        groups.append([name, top_net, bottom_net, boxes])
        first += count
    edges = [boxes[0].left for _, _, _, boxes in groups[1:]] + [cell(columns - 1, 1).left]
    for group, edge in zip(groups, edges):
        group.append(snap((group[3][-1].right + edge) / 2))
    sheet = db.DBox(x, y0 - MIM_MARGIN, cell(columns - 1, 2).right + MIM_MARGIN, cell(columns - 1, 2).top + MIM_MARGIN)
    return groups, cell, columns, sheet, sheet.bottom - 1.6


def mim_drops(x, y, targets):
    """Where each net leaves the array downwards. A bottom plate leaves at its
    net's target, kept inside the plate; a top plate leaves at its lane."""
    groups, _, _, sheet, _ = mim_slots(x, y)
    drops = {"VSS": sheet.left + 1.0}
    for _, top_net, bottom_net, boxes, lane in groups:
        drops[top_net] = lane
        low, high = boxes[0].left + 1.0, boxes[-1].right - 1.0
        drops[bottom_net] = snap(min(max(targets.get(bottom_net, (low + high) / 2), low), high))
    return drops


def mim_array(x, y, targets):
    """CAZ and Ch inside a ring of dummy units tied to VSS.
    Returns the points where X, P, N, O and VSS leave on met3 below."""
    groups, cell, columns, sheet, drop = mim_slots(x, y)
    exits = {net: (xd, drop) for net, xd in mim_drops(x, y, targets).items()}

    # dummy ring, each unit tied through a met4 tab to the VSS sheet
    ring = [(c, r) for r in range(3) for c in range(columns) if r != 1 or c in (0, columns - 1)]
    for column, row in ring:
        box = cell(column, row)
        rect("capm", box.left, box.bottom, box.right, box.top)
        fingers([box], "right" if column == columns - 1 else "left")
        if row == 1:
            edge = box.left - 1.4 if column == 0 else box.right + 1.4
            inner = box.left + 1.2 if column == 0 else box.right - 1.2
            rect("m4", edge - 0.3 if column == 0 else inner, box.bottom + 0.2, inner if column == 0 else edge + 0.3, box.top - 0.2)
            cuts("via3", edge - 0.1, box.bottom + 1.0, edge + 0.1, box.top - 1.0, 0.2, 0.8)
        else:
            # the tab reaches 2.2 um in, so it always overlaps the outer finger
            edge = box.bottom - 1.4 if row == 0 else box.top + 1.4
            inner = box.bottom + 2.2 if row == 0 else box.top - 2.2
            rect("m4", box.left + 0.2, min(edge - 0.3, inner), box.right - 0.2, max(edge + 0.3, inner))
            cuts("via3", box.left + 1.0, edge - 0.1, box.right - 1.0, edge + 0.1, 0.2, 0.8)

    # active units, plates merged by net
    holes = []
    for name, top_net, bottom_net, boxes, lane in groups:
        for box in boxes:
            rect("capm", box.left, box.bottom, box.right, box.top)
        fingers(boxes)
        left, right = boxes[0].left, boxes[-1].right
        low, high = boxes[0].bottom, boxes[0].top
        rect("m3", left - 0.3, low - 0.8, right + 0.3, high + 0.3)
        holes.append(db.DBox(snap(left - 1.6), snap(low - 2.1), snap(right + 1.6), snap(high + 1.6)))

        # top plate out through a narrow lane in the gap
        middle = (low + high) / 2
        rect("m4", right - 1.2, middle - 0.5, lane + LANE / 2, middle + 0.5)
        rect("m4", lane - LANE / 2, drop - 0.2, lane + LANE / 2, middle + 0.5)
        via(lane, drop, "m3", "m4")

        # bottom plate leaves on met2 under the ring
        centre = exits[bottom_net][0]
        for xv in (centre - 0.4, centre, centre + 0.4):
            via(xv, low - 0.45, "m2", "m3")
        rect("m2", centre - 0.6, drop, centre + 0.6, low - 0.45 + 0.185)
        via(centre, drop, "m2", "m3")

    # VSS sheet with a hole round each group. The strip left between the
    # groups lies under X's lane, between X and Ch's bottom plate.
    region = db.Region(db.Box(sheet.to_itype(layout.dbu)))
    for hole in holes:
        region -= db.Region(db.Box(hole.to_itype(layout.dbu)))
    canvas.shapes(index["m3"]).insert(region)
    tab = exits["VSS"][0]
    rect("m3", tab - 0.5, drop - 0.2, tab + 0.5, sheet.bottom + 0.1)
    return sheet.width(), exits


def compensation(x, y):
    """Cc in a row of units beside the transistors: top plate cz, bottom plate O,
    each leaving on met3 upwards."""
    side, count = unit_side("cc"), SIZES["cc"][2]
    boxes = []
    for n in range(count):
        left = x + 0.5 + n * (side + GAP_MIM)
        boxes.append(rect("capm", left, y + 0.5, left + side, y + 0.5 + side))
    fingers(boxes, "right")
    box = db.DBox(boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[-1].top)
    rect("m3", box.left - 0.3, box.bottom - 0.3, box.right + 0.3, box.top + 0.3)
    o_x, cz_x, landing = box.left + 2.0, box.right + 2.0, box.top + 2.0
    rect("m4", box.right - 1.2, box.top - 1.2, cz_x + 0.5, box.top - 0.2)
    rect("m4", cz_x - 0.5, box.top - 1.2, cz_x + 0.5, landing + 0.2)
    via(cz_x, landing, "m3", "m4")
    spans = {"O": (o_x, box.top, box.top), "cz": (cz_x, landing, landing)}
    return box.width() + 3.5, landing + 0.5 - y, spans


# ==================================================================
# Floorplan and channel
# ==================================================================
# Tracks from the bottom of the channel. X lies lowest, so that only its own
# drop from CAZ crosses the other tracks, and VX runs above it over its whole
# length. Phase lines have no track and leave the switch block downwards.
TRACKS = ["X", "VX", "d1", "d2", "cz", "P", "N", "IN", "M1S", "M2S", "O", "VDD", "VSS"]
PORTS  = ["VDD", "VSS", "VX", "IN", "OUT", "IB", "PAZ1", "PAZ2", "PAZN", "PS"]
PHASES = ["PAZ1", "PAZ2", "PAZN", "PS"]


def clash(lower, upper, track, shift):
    """Whether a strap from below comes within met3 spacing of another net's drop from above."""
    for net, spans in lower.items():
        for xs, _, high in spans:
            reach = track.get(net, high)
            for other, places in upper.items():
                for xu, _ in places:
                    if other != net and abs(xs - xu - shift) < 1.0 and reach > track[other] - 0.6:
                        return True
    return False


def main():
    global canvas
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hdc.gds")

    # lower row: transistors, each block drawn apart and hung from the
    # channel, so that the straps of the held nodes stay short
    parts, x = [], 0.0
    for build in (compensation, nmos_block, pmos_block, switch_block, unit_array):
        canvas = layout.create_cell(build.__name__)
        width, height, spans = build(x, 0.0)
        parts.append((canvas, height, spans))
        x += width + 2.0
    channel = snap(max(height for _, height, _ in parts) + 2.0)
    lower = {}
    for cell, height, spans in parts:
        drop = snap(channel - 2.0 - height)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, drop)))
        for net, (xs, low, high) in spans.items():
            lower.setdefault(trunk(net), []).append((xs, low + drop, high + drop))
    track = {net: channel + 0.6 + TRACK * n for n, net in enumerate(TRACKS)}
    ceiling = channel + 0.6 + TRACK * len(TRACKS) + 0.6

    # upper row: CAZ and Ch. X's lane lands just right of A2's X strap, moved
    # in 0.5 um steps until no drop meets another net's strap. The bottom
    # plates leave as near as they reach to the switch block's P and O.
    x_strap = min(xs for xs, _, _ in lower["X"])
    switch_x = max(xs for xs, _, _ in lower["X"])
    targets = {"P": lower["P"][0][0], "O": min(xs for xs, _, _ in lower["O"] if xs > switch_x)}
    start = snap(x_strap + 1.0 - mim_drops(0.0, ceiling, targets)["X"])
    for step in sorted(range(-100, 101), key=abs):
        left = start + 0.5 * step
        upper = {net: [(xd, 0.0)] for net, xd in mim_drops(left, ceiling, targets).items()}
        if not clash(lower, upper, track, 0.0):
            break
    else:
        raise AssertionError("no place for the capacitor row")
    canvas = layout.create_cell("capacitors")
    _, exits = mim_array(left, ceiling, targets)
    top.insert(db.DCellInstArray(canvas.cell_index(), db.DTrans()))
    canvas = top
    upper = {net: [place] for net, place in exits.items()}

    # straps up and drops down to the tracks
    reach = {}
    for net, spans in lower.items():
        for xs, low, high in spans:
            if net in PHASES:
                vwire("m3", xs, low, high)
                label("m3", net, xs, low)
                continue
            end = track.get(net, channel - 0.4 if net in PORTS else high)
            vwire("m3", xs, low, end)
            if net in track:
                via(xs, end, "m2", "m3")
                reach.setdefault(net, []).append(xs)
            elif net in PORTS:
                label("m3", net, xs, end)
    for net, places in upper.items():
        for xs, ys in places:
            vwire("m3", xs, track[net], ys)
            via(xs, track[net], "m2", "m3")
            reach.setdefault(net, []).append(xs)
    for net, xs in reach.items():
        hwire("m2", min(xs), max(xs), track[net])
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 1.2:
                hwire("m3", left, right, track[net])
        if net in PORTS or net == "O":
            label("m2", net, min(xs), track[net])

    top.flatten(True)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
