import math
import os

import pya

# pair and varactors: kit cell, fingers per device, finger width, length, rows of the cross-quad
PAIR = {"cell": "nmosHV", "fingers": 128, "finger": 2.5, "length": 0.45, "rows": 4}
VARACTOR = {"cell": "nmos", "fingers": 46, "finger": 5.0, "length": 0.5, "rows": 2}

# tank capacitors (sides)
COUPLING_CAP = 31.6
VARACTOR_CAP = 27.0
VARACTOR_LOAD_CAP = 12.9
TRIM_CAP = 12.6
BANK_UNIT = 10.16
BANK_UNITS = (1, 2, 4)
BANK_ROWS = 2

# tank resistors (width, length)
GATE_FEED = (0.5, 10.0)
VARACTOR_FEED = (0.5, 5.0)
HOLD_RESISTOR = (0.5, 40.0)

# bank switches and their drivers
SWITCH_FINGERS = (15, 30, 60)
SWITCH_FINGER = 10.0
PULLDOWN_WIDTHS = (2.0, 4.0, 8.0)
PULLUP_WIDTHS = (8.0, 16.0, 32.0)
INPUT_NMOS_WIDTHS = (4.0, 8.0, 16.0)
GATE_RESISTORS = (80.0, 40.0, 20.0)
FILTER_RESISTOR = 20.0
FILTER_CAP = 6.0
GATE_EDGE_CAPS = (6.0, 8.5, 12.0)
HOLD_EDGE_CAP = 6.0
DRIVEN_CAPS = (3.7, 3.7, None)
# each bit's stages: (kit cell, width, length, drain, gate, source, well), {bit} filled in
BIT_STAGES = [
    ("pmosHV", 4.0, 0.45, "band{bit}_inverted", "band{bit}_slow", "vdd", "vdd"),
    ("nmosHV", 2.0, 0.45, "band{bit}_inverted", "band{bit}_slow", "vss", None),
    ("pmosHV", 16.0, 0.45, "band{bit}_driven", "band{bit}_inverted", "vdd", "vdd"),
    ("nmosHV", 8.0, 0.45, "band{bit}_driven", "band{bit}_inverted", "vss", None),
]
HOLD_STAGE = [
    ("pmosHV", 16.0, 0.45, "hold{bit}", "gate{bit}", "vdd", "vdd"),
    ("nmosHV", 8.0, 0.45, "hold{bit}", "gate{bit}", "vss", None),
]
# the widest finger of a driver stage
DRIVER_FINGER = 8.0

# tail: unit finger and length, units per segment
TAIL_FINGER = 10.0
TAIL_LENGTH = 2.0
TAIL_LP_UNITS = 84
TAIL_LN_UNITS = 36
REFERENCE_UNITS = 2
COPY_UNITS = 1
LN_REFERENCE_UNITS = 1
# each segment's gate line, filtered from its reference
GATES = {"tail_lp": "lp_gate", "tail_ln": "ln_gate"}
TAIL_CHUNK = 8
# thick-oxide gate capacitors at both ends of each tail row, the first row's on the switch
# level and the second's on vbias: (width, length, fingers) of each half
TAIL_ROW_CAPS = ("switch_level", "vbias")
GATE_CAP = (128.0, 10.0, 4)
# (width, fingers, gate, source), drains on ct
TAIL_SWITCHES = [(180.0, 36, "en_high", "tail_lp"), (80.0, 16, "ln_on", "tail_ln")]

# bias: (kit cell, width, length, fingers, drain, gate, source), and the n-well's net where it is
# not vdd
LOGIC_DEVICES = [
    ("pmosHV", 2.0, 0.45, 1, "en_low", "en_slow", "logic_high", "logic_high"),
    ("nmosHV", 8.0, 0.45, 1, "en_low", "en_slow", "logic_low"),
    ("pmos", 8.0, 0.13, 1, "en_high", "en_low", "switch_level", "switch_level"),
    ("nmos", 4.0, 0.13, 1, "en_high", "en_low", "vss"),
    ("pmos", 4.0, 0.13, 1, "nbuf", "en_low", "buffer_feed"),
    ("nmos", 1.0, 0.13, 1, "nbuf", "en_low", "logic_low"),
    ("pmosHV", 4.0, 0.45, 1, "ln_off", "en_slow", "logic_high", "logic_high"),
    ("pmosHV", 4.0, 0.45, 1, "ln_off", "mode_slow", "logic_high", "logic_high"),
    ("nmosHV", 4.0, 0.45, 1, "ln_off", "en_slow", "ln_stack"),
    ("nmosHV", 4.0, 0.45, 1, "ln_stack", "mode_slow", "logic_low"),
    ("pmos", 8.0, 0.13, 1, "ln_on", "ln_off", "switch_level", "switch_level"),
    ("nmos", 4.0, 0.13, 1, "ln_on", "ln_off", "vss"),
    ("pmos", 2.0, 0.13, 1, "buffer_feed", "ln_off", "buffer_ln"),
    ("nmos", 2.0, 0.13, 1, "switch_raw", "switch_raw", "switch_source"),
]
MIRROR_DEVICES = [
    ("pmos", 20.0, 1.0, 4, "pref", "pref", "vdd"),
    ("pmos", 40.0, 1.0, 8, "vbias_raw", "pref", "vdd"),
    ("pmos", 20.0, 1.0, 4, "vvar_raw", "pref", "vdd"),
    ("pmos", 24.0, 1.0, 5, "buffer_feed", "pref", "vdd"),
    ("pmos", 16.0, 1.0, 3, "buffer_ln", "pref", "vdd"),
    ("pmos", 20.0, 1.0, 4, "ln_ref", "pref", "vdd"),
    ("pmos", 20.0, 1.0, 4, "switch_raw", "pref", "vdd"),
    ("nmosHV", 15.0, 0.45, 6, "vbias_raw", "vbias_raw", "replica_source"),
    ("nmos", 10.0, 1.0, 2, "vvar_raw", "vvar_raw", "var_source"),
    ("nmos", 2.0, 0.5, 1, "nbuf", "nbuf", "vss"),
    ("nmos", 160.0, 0.13, 32, "iref", "bypass_lp", "lp_gate"),
    ("nmos", 80.0, 0.13, 16, "ln_ref", "bypass_ln", "ln_gate"),
]
# (width, length, first node, second node)
BIAS_RESISTORS = [
    (0.5, 20.0, "en", "en_slow"), (0.5, 20.0, "mode", "mode_slow"),
    (1.0, 24.5, "replica_source", "vss"),
    (1.0, 64.0, "var_source", "vss"),
    (0.5, 20.0, "switch_source", "vss"),
    (0.5, 100.0, "vvar_raw", "vvar_f1"), (0.5, 100.0, "vvar_f1", "vvar_f2"),
    (0.5, 100.0, "vvar_f2", "vvar_f3"), (0.5, 100.0, "vvar_f3", "vvar"),
    (0.5, 100.0, "switch_raw", "level_mid"), (0.5, 100.0, "level_mid", "switch_level"),
    (0.5, 100.0, "vbias_raw", "vbias_mid"), (0.5, 100.0, "vbias_mid", "vbias"),
]
DELAY_RESISTORS = [(0.5, 300.0, "en_low", "bypass_lp"), (0.5, 300.0, "ln_off", "bypass_ln")]
LINE_RESISTORS = [(0.5, 300.0, "iref", "lp_mid"), (0.5, 300.0, "lp_mid", "lp_gate"),
                  (0.5, 300.0, "ln_ref", "ln_mid"), (0.5, 300.0, "ln_mid", "ln_gate")]
# (width, length) of each logic rail's upper, middle and lower resistor
LOGIC_RAIL = ((0.5, 16.0), (0.5, 180.0), (0.5, 16.0))
LOGIC_RAILS = [("logic_high", "logic_low")]
LOGIC_CAP = 37.0
# (side, top plate, bottom plate); the kit's cap_cmim has its top plate first
BIAS_CAPS = [(6.0, "en_slow", "vss"), (6.0, "mode_slow", "vss")]
CENTRE_TAP_CAP = 40.0
VBIAS_CAP = 18.0
VVAR_CAP = 18.0
VVAR_FILTER_CAP = 57.7
IREF_CAP = 26.0
SWITCH_LEVEL_CAP = 52.0
BYPASS_CAP = 52.0
LN_GATE_CAP = 57.7

# tank bus: topmetal1 strips this far from the axis, and every tank capacitor's inner edge
BUS_INNER = 3.0
BUS_OUTER = 7.0
CAP_INNER = 3.6
# the pair's drain, gate and source trunks from the axis; the gate feeds stand under the gate trunks
PAIR_TRUNKS = (4.6, 1.0, 2.8)

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "mim": (36, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.variants = {}
        self.verticals = []
        self.rising = []

    # metal3 verticals by net, checked for clashes once the core is drawn
    def vertical(self, net, x, y1, y2, width):
        self.vwire("metal3", x, y1, y2, width)
        self.verticals.append((net, x, min(y1, y2), max(y1, y2), max(width, 0.39)))

    def clashes(self):
        found = []
        ordered = sorted(self.verticals, key=lambda v: v[1])
        for i, (net, x, y1, y2, width) in enumerate(ordered):
            for other, x2, z1, z2, width2 in ordered[i + 1:]:
                if x2 - x >= (width + width2) / 2 + 0.25:
                    break
                if other != net and z1 < y2 + 0.25 and y1 < z2 + 0.25:
                    found.append(f"{net} at x {x:.2f} y {y1:.2f} to {y2:.2f} meets {other} at x {x2:.2f} "
                                 f"y {z1:.2f} to {z2:.2f}")
        return found

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layers[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, layer, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))
        self.top.shapes(self.layout.layer(number, 2)).insert(
            pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y, rotation=pya.DTrans.R0):
        transform = pya.DTrans(rotation, pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return transform

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda b: b.left)

    # a via stack from metal index low to high (1 = metal1), pads big enough for minimum area
    def stack(self, x, y, low, high, pad=0.39):
        for level in range(low, high):
            self.centred(VIAS[level - 1], x, y, 0.19, 0.19)
        for level in range(low, high + 1):
            size = pad if low < level < high else max(pad, 0.29)
            self.centred(METALS[level - 1], x, y, size, size)

    # metal5 to topmetal1
    def top_via(self, x, y):
        self.centred("topvia1", x, y, 0.42, 0.42)
        self.centred("metal5", x, y, 0.7, 0.7)
        self.centred("topmetal1", x, y, 1.7, 1.7)

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)


class Mos:
    """A kit transistor with its source strips run down to a metal1 bar, its drain strips
    up to another, and its gate fingers joined by a poly bar under the active area,
    contacted below every drain strip and strapped in metal2. A tied dummy has every
    terminal on its source bar."""

    def __init__(self, drawing, kind, width, length, fingers, x, y, bar=0.3, tie=False):
        finger = width / fingers
        cell = drawing.pcell(kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        drawing.place(cell, x, y)
        strips = drawing.shapes(cell, "metal1")
        gates = drawing.shapes(cell, "gatpoly")
        outline = cell.dbbox()
        self.left = x + outline.left
        self.right = x + outline.right
        self.sources = [(x + b.left, x + b.right) for b in strips[0::2]]
        self.drains = [(x + b.left, x + b.right) for b in strips[1::2]]
        self.gates = [(x + b.left, x + b.right) for b in gates]
        self.source_y = y - 0.85 - bar / 2
        self.gate_y = y - 0.4
        self.drain_y = y + finger + 0.3 + bar / 2

        # drain bar
        if not tie:
            for left, right in self.drains:
                drawing.box("metal1", left, y + finger - 0.1, right, self.drain_y)
            self.drain_span = (self.drains[0][0], self.drains[-1][1])
            drawing.hwire("metal1", self.drain_span[0], self.drain_span[1], self.drain_y, bar)
        else:
            for left, right in self.drains:
                drawing.box("metal1", left, self.source_y, right, y + 0.1)

        # gate bar and strap
        for left, right in self.gates:
            drawing.box("gatpoly", left, y - 0.55, right, y - 0.1)
        pads = [(left + right) / 2 for left, right in self.drains]
        self.gate_span = (self.gates[0][0], max(pads[-1] + 0.15, self.gates[-1][1]))
        drawing.box("gatpoly", self.gate_span[0], y - 0.55, self.gate_span[1], y - 0.25)
        for pad in pads:
            drawing.centred("cont", pad, self.gate_y, 0.16, 0.16)
            drawing.centred("metal1", pad, self.gate_y, 0.3, 0.32)
            if not tie:
                drawing.centred("via1", pad, self.gate_y, 0.19, 0.19)
        if not tie:
            drawing.hwire("metal2", pads[0] - 0.25, pads[-1] + 0.25, self.gate_y, 0.3)
        self.gate_pads = pads

        # source bar
        for left, right in self.sources:
            drawing.box("metal1", left, self.source_y, right, y + 0.1)
        self.source_span = (self.sources[0][0], self.sources[-1][1])
        drawing.hwire("metal1", self.source_span[0], self.source_span[1], self.source_y, bar)


PITCH = 0.75        # jumper columns
TRACK = 0.7         # channel tracks
TAP = 0.78          # height of a substrate tie strip
SPINE = 1.2         # metal4 spines in the gutters


class Pin:
    def __init__(self, net, x, y, layer, up=True):
        self.net, self.x, self.y, self.layer, self.up = net, x, y, layer, up


class Item:
    """Something placed in a row; draw() puts its lower left corner at (x, y) and returns
    its pins, each of which is brought to the channel above or below the row."""

    width = 0.0
    height = 0.0
    down = frozenset()

    def nets(self):
        return set()

    # whether a net's pins go to the channel above, below
    def sides(self, net):
        return (False, True) if net in self.down else (True, False)

    def draw(self, drawing, x, y):
        return []


class MosItem(Item):
    def __init__(self, kind, width, length, fingers, drain, gate, source, well=None, bar=0.3, down=()):
        self.kind, self.w, self.l, self.ng = kind, width, length, fingers
        self.drain, self.gate, self.source, self.bar = drain, gate, source, bar
        self.down = frozenset(down)
        self.pmos = kind.startswith("pmos")
        self.well = (well or "vdd") if self.pmos else None
        self.hv = kind.endswith("HV")
        self.tied = not self.pmos and source == "vss"
        self.finger = width / fingers
        self.height = self.finger + 1.45 + 2 * bar
        self.columns = (0 if self.tied else 1) + 2 + (1 if self.pmos else 0)

    def nets(self):
        names = {self.drain, self.gate}
        if not self.tied:
            names.add(self.source)
        if self.pmos:
            names.add(self.well)
        return names

    def size(self, drawing):
        self.cell = drawing.pcell(self.kind, {"w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u", "ng": self.ng})
        box = self.cell.dbbox()
        self.device = box.right - box.left
        self.offset = -box.left
        self.width = self.device + (1.6 if self.pmos else 0.0) + 0.5 + self.columns * PITCH
        return self

    def draw(self, drawing, x, y):
        origin_y = y + 0.85 + self.bar
        mos = Mos(drawing, self.kind, self.w, self.l, self.ng, x + self.offset, origin_y, self.bar)
        column = x + self.device + (1.6 if self.pmos else 0.0) + 0.5 + PITCH / 2
        pins = []
        if self.tied:
            drawing.vwire("metal1", (mos.source_span[0] + mos.source_span[1]) / 2, y - 0.6, mos.source_y, 0.3)
        else:
            drawing.hwire("metal1", mos.source_span[0], column, mos.source_y, self.bar)
            drawing.stack(column, mos.source_y, 1, 3)
            pins.append(Pin(self.source, column, mos.source_y, 3))
            column += PITCH
        drawing.hwire("metal2", mos.gate_pads[0], column, mos.gate_y, 0.3)
        drawing.stack(column, mos.gate_y, 2, 3)
        pins.append(Pin(self.gate, column, mos.gate_y, 3))
        column += PITCH
        drawing.hwire("metal1", mos.drain_span[0], column, mos.drain_y, self.bar)
        drawing.stack(column, mos.drain_y, 1, 3)
        pins.append(Pin(self.drain, column, mos.drain_y, 3))
        column += PITCH
        low, high = origin_y, origin_y + self.finger
        if self.hv:
            drawing.box("tgo", mos.left, origin_y - 0.65, mos.right, high + 0.65)
        if self.pmos:
            tap_x = x + self.device + 0.45
            tap_y = (low + high) / 2 - 0.5
            drawing.place(drawing.pcell("ntap1", {"w": "1u", "l": "1u"}), tap_x, tap_y)
            margin = 0.65 if self.hv else 0.35
            drawing.box("nwell", mos.left, min(low - margin, tap_y - 0.4),
                        tap_x + 1.4, max(high + margin, tap_y + 1.4))
            drawing.hwire("metal1", tap_x + 0.5, column, tap_y + 0.5, 0.6)
            drawing.stack(column, tap_y + 0.5, 1, 3)
            pins.append(Pin(self.well, column, tap_y + 0.5, 3))
        for pin in pins:
            pin.up = pin.net not in self.down
        return pins


# a metal5 tab off a bottom plate at its top or bottom edge, down to metal3
def bottom_plate_pin(drawing, net, x, edge, up):
    landing = edge + 1.55 if up else edge - 1.55
    drawing.box("metal5", x - 0.4, edge, x + 0.4, landing + (0.4 if up else -0.4))
    drawing.centred("via4", x, landing, 0.19, 0.19)
    drawing.centred("metal4", x, landing, 0.4, 0.4)
    drawing.stack(x, landing, 3, 4)
    return Pin(net, x, landing, 3, up=up)


# both plates brought up above the top edge
class CapItem(Item):
    def __init__(self, side, top, bottom):
        self.side = self.length = side
        self.top_net, self.bottom_net = top, bottom
        self.width = side + 1.2
        self.height = self.length + 1.2 + 2.6

    def nets(self):
        return {self.top_net, self.bottom_net}

    def draw(self, drawing, x, y):
        cell = drawing.pcell("cmim", {"w": f"{self.side:.3f}u", "l": f"{self.length:.3f}u"})
        left, bottom = x + 0.6, y + 0.6
        drawing.place(cell, left, bottom)
        edge = bottom + self.length
        landing = edge + 1.55
        strap = max(1.64, min(0.4 * self.side, 12.0))
        top_x = left + max(0.9, 0.3 * self.side)
        bottom_x = left + self.side - max(0.5, 0.12 * self.side)
        count = max(1, int((strap - 1.26) / 0.84) + 1)
        drawing.box("topmetal1", top_x - strap / 2, edge - min(1.0, self.length / 2), top_x + strap / 2,
                    landing + 0.63)
        span = (count - 1) * 0.84
        drawing.box("metal5", top_x - span / 2 - 0.31, landing - 0.31, top_x + span / 2 + 0.31, landing + 0.31)
        for k in range(count):
            drawing.centred("topvia1", top_x - span / 2 + k * 0.84, landing, 0.42, 0.42)
            drawing.centred("via4", top_x - span / 2 + k * 0.84, landing, 0.19, 0.19)
        drawing.box("metal4", top_x - span / 2 - 0.2, landing - 0.2, top_x + span / 2 + 0.2, landing + 0.2)
        drawing.stack(top_x, landing, 3, 4)
        pin = bottom_plate_pin(drawing, self.bottom_net, bottom_x, edge, True)
        return [Pin(self.top_net, top_x, landing, 3), pin]


# resistors laid flat and stacked, each end on its own column
class ResistorBank(Item):
    def __init__(self, resistors, down=()):
        self.resistors = resistors
        self.down = frozenset(down)
        self.count = len(resistors)
        longest = max(length for _, length, _, _ in resistors)
        self.margin = self.count * PITCH + 0.6
        self.width = longest + 1.4 + 2 * self.margin
        self.height = sum(width + 1.4 for width, _, _, _ in resistors) + 0.5

    def nets(self):
        return {net for _, _, a, b in self.resistors for net in (a, b)}

    def draw(self, drawing, x, y):
        pins = []
        cursor = y + 0.5
        for index, (width, length, first, second) in enumerate(self.resistors):
            cell = drawing.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
            box = cell.dbbox()
            # turned a quarter: the first node's head is on the left
            start = x + self.margin + 0.7
            transform = drawing.place(cell, start - box.bottom, cursor + box.right, pya.DTrans.R270)
            heads = sorted((b.transformed(transform) for b in drawing.shapes(cell, "metal1")), key=lambda b: b.left)
            left_column = x + self.margin - (index + 0.5) * PITCH - 0.1
            right_column = x + self.width - self.margin + (index + 0.5) * PITCH + 0.1
            drawing.box("metal1", left_column, heads[0].bottom, heads[0].right, heads[0].top)
            drawing.box("metal1", heads[1].left, heads[1].bottom, right_column, heads[1].top)
            head_y = (heads[0].bottom + heads[0].top) / 2
            drawing.stack(left_column, head_y, 1, 3)
            drawing.stack(right_column, head_y, 1, 3)
            pins.append(Pin(first, left_column, head_y, 3, up=first not in self.down))
            pins.append(Pin(second, right_column, head_y, 3, up=second not in self.down))
            cursor += width + 1.4
        return pins


def upright_resistor(drawing, width, length, x, y):
    cell = drawing.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
    drawing.place(cell, x - width / 2, y)
    heads = sorted(drawing.shapes(cell, "metal1"), key=lambda b: b.bottom)
    return [(x, y + (head.bottom + head.top) / 2) for head in heads]


class QuadItem(Item):
    """Two matched devices in a cross-quad: the left column holds device a in rows 0 and 3
    of every four and device b in the others, and the right column mirrors it. Each half
    row is one device with a tied dummy at both ends. Every terminal reaches a metal3
    trunk near the axis. In a row whose halves both cross the axis, one of them crosses
    in metal4, the left one in the first such row and the right one in the next. A net
    on the tank bus rises from its trunk to topmetal1 between the rows."""

    def __init__(self, spec, nets_a, nets_b, ends, offsets, bus=()):
        self.spec = spec
        self.kind = spec["cell"]
        self.offsets = offsets             # drain, gate and source trunks from the axis
        self.nets_a, self.nets_b = nets_a, nets_b
        self.ends = ends                   # net -> (up, down) for the trunk pins
        self.bus = set(bus)
        self.fingers = spec["fingers"] * 2 // (2 * spec["rows"])
        self.pitch = spec["finger"] + 3.4
        self.height = spec["rows"] * self.pitch + 0.2

    def nets(self):
        return set(self.nets_a) | set(self.nets_b)

    def sides(self, net):
        return self.ends.get(net, (False, False))

    def size(self, drawing):
        spec = self.spec
        self.main = drawing.pcell(self.kind, {"w": f"{self.fingers * spec['finger']:.3f}u",
                                              "l": f"{spec['length']:.3f}u", "ng": self.fingers})
        self.dummy = drawing.pcell(self.kind, {"w": f"{2 * spec['finger']:.3f}u", "l": f"{spec['length']:.3f}u",
                                               "ng": 2})
        self.active = self.main.dbbox().right - 0.27
        self.dummy_active = self.dummy.dbbox().right - 0.27
        self.crossing = max(self.offsets) + 1.3
        self.inner = self.crossing + 0.7
        self.outer = self.inner + 2 * self.dummy_active + self.active + 1.2
        self.width = 2 * (self.outer + 1.5)
        return self

    def draw(self, drawing, x, y0):
        spec = self.spec
        axis = x + self.width / 2
        finger = spec["finger"]
        roles = ("drain", "gate", "source")
        trunk = {}
        for role, offset in zip(roles, self.offsets):
            trunk[("a", role)] = -offset
            trunk[("b", role)] = offset
        crossing, inner, outer, bar = self.crossing, self.inner, self.outer, 0.5
        crossings = 0
        for row in range(spec["rows"]):
            y = y0 + 1.35 + row * self.pitch
            left_is_a = row % 4 in (0, 3)
            halves = []
            for side in (-1, 1):
                spans = [(inner, self.dummy_active), (inner + self.dummy_active + 0.6, self.active),
                         (inner + self.dummy_active + 1.2 + self.active, self.dummy_active)]
                at = [axis + (start if side > 0 else -(start + size)) for start, size in spans]
                Mos(drawing, self.kind, 2 * finger, spec["length"], 2, at[0], y, bar, tie=True)
                main = Mos(drawing, self.kind, self.fingers * finger, spec["length"], self.fingers, at[1], y, bar)
                Mos(drawing, self.kind, 2 * finger, spec["length"], 2, at[2], y, bar, tie=True)
                device = "a" if (left_is_a if side < 0 else not left_is_a) else "b"
                halves.append((side, main, device))
                drawing.hwire("metal1", axis + side * inner, axis + side * outer, main.source_y, bar)
            if self.kind.endswith("HV"):
                drawing.box("tgo", axis - outer - 0.35, y - 0.6, axis + outer + 0.35, y + finger + 0.6)

            crossing_row = not left_is_a
            for side, main, device in halves:
                near_drain = main.drain_span[0] if side > 0 else main.drain_span[1]
                near_gate = main.gate_pads[0] if side > 0 else main.gate_pads[-1]
                lift = crossing_row and (crossings % 2 == 0) == (side < 0)
                for role, layer, level, start in (("drain", 1, main.drain_y, near_drain),
                                                   ("gate", 2, main.gate_y, near_gate),
                                                   ("source", 1, main.source_y, axis + side * inner)):
                    target = axis + trunk[(device, role)]
                    width = bar if layer == 1 else 0.3
                    if lift:
                        drawing.hwire(METALS[layer - 1], start, axis + side * crossing, level, width)
                        drawing.stack(axis + side * crossing, level, layer, 4)
                        drawing.hwire("metal4", axis + side * crossing, target, level, 0.4)
                        drawing.stack(target, level, 3, 4)
                    else:
                        drawing.hwire(METALS[layer - 1], start, target, level, width)
                        drawing.stack(target, level, layer, 3)
            if crossing_row:
                crossings += 1

        # substrate ties between rows, joined at both ends
        edge = outer + 1.5
        top = y0
        levels = []
        for row in range(spec["rows"]):
            strip = y0 + row * self.pitch + finger + 2.4
            top = ptap_strip(drawing, axis - edge, axis + edge, strip)
            levels.append(strip + TAP / 2)
        for side in (-1, 1):
            drawing.vwire("metal1", axis + side * (outer + 0.9), y0 - 1.0, top - 0.1, 0.6)

        pins = []
        self.trunks = {}
        for (device, role), offset in trunk.items():
            net = (self.nets_a if device == "a" else self.nets_b)[roles.index(role)]
            up, down = self.ends.get(net, (False, False))
            x_trunk = axis + offset
            drawing.vertical(net, x_trunk, y0 - 0.2, top + 0.2, 1.0)
            self.trunks[(device, role)] = x_trunk
            if net in self.bus:
                for level in levels:
                    drawing.stack(x_trunk, level, 3, 5)
                    drawing.top_via(x_trunk, level)
            if down:
                pins.append(Pin(net, x_trunk, y0 - 0.2, 3, up=False))
            if up:
                pins.append(Pin(net, x_trunk, top + 0.2, 3, up=True))
        self.top = top
        return pins


def ptap_strip(drawing, x1, x2, y):
    cell = drawing.pcell("ptap1", {"w": f"{snap(x2 - x1):.3f}u", "l": f"{TAP:.2f}u"})
    drawing.place(cell, x1, y)
    return y + TAP


class DummyItem(Item):
    def __init__(self, kind, finger, length):
        self.kind, self.finger, self.l = kind, finger, length
        self.height = finger + 1.45 + 0.6

    def size(self, drawing):
        box = drawing.pcell(self.kind, {"w": f"{2 * self.finger:.3f}u", "l": f"{self.l:.3f}u", "ng": 2}).dbbox()
        self.offset = -box.left
        self.width = box.right - box.left + 0.3
        return self

    def draw(self, drawing, x, y):
        mos = Mos(drawing, self.kind, 2 * self.finger, self.l, 2, x + self.offset, y + 1.15, 0.3, tie=True)
        drawing.vwire("metal1", (mos.source_span[0] + mos.source_span[1]) / 2, y - 0.6, mos.source_y, 0.3)
        return []


def cmim(drawing, side, x, y):
    drawing.place(drawing.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}), x, y)


# a tank capacitor's topmetal1 run in to the bus, outer being its far edge from the axis
def plate(drawing, axis, side, outer, bottom, top):
    drawing.box("topmetal1", axis + side * BUS_INNER, bottom + 0.195, axis + side * (outer - 0.195), top - 0.195)


class BankItem(Item):
    """The switched bank on both sides of the axis. Each bit fills whole columns of unit
    capacitors, the largest bit nearest the axis, on one metal5 bottom plate with a tab
    below it. Every unit's topmetal1 runs in to the bus."""

    def __init__(self):
        # rows of one plate 1.6 um apart; columns 1.8 um apart, so that two bits' plates, each
        # wider than 10 um and enclosing its units by 0.6 um, stand 0.6 um apart (M5.f)
        self.pitch = BANK_UNIT + 1.6
        self.column_pitch = BANK_UNIT + 1.8
        self.blocks = []
        column = 0
        for bit in sorted(range(len(BANK_UNITS)), key=lambda b: -BANK_UNITS[b]):
            self.blocks.append((bit, column, BANK_UNITS[bit]))
            column += -(-BANK_UNITS[bit] // BANK_ROWS)
        self.half = CAP_INNER + column * self.column_pitch
        self.width = 2 * self.half
        self.height = 2.6 + BANK_ROWS * self.pitch - 1.6 + 1.2

    def nets(self):
        return {f"bank{bit}{end}" for bit in range(len(BANK_UNITS)) for end in "pn"}

    # the switches below bring the same nets up into the channel, so a tab keeps clear of their jumpers
    def tab(self, drawing, net, axis, side, low, high):
        steps = int((high - low - 1.6) / 0.25)
        places = sorted((low + 0.8 + 0.25 * k for k in range(steps + 1)), key=lambda d: abs(d - (low + high) / 2))
        for place in places:
            x = axis + side * place
            if all(other == net or abs(x - rising) > 0.9 for other, rising in drawing.rising):
                return x
        raise RuntimeError(f"no room for the tab of {net}")

    def sides(self, net):
        return (False, True)

    def draw(self, drawing, x, y):
        axis = x + self.half
        base = y + 2.6
        pins = []
        self.bottom = base
        self.top = base + BANK_ROWS * self.pitch - 1.6
        for side, end in ((-1, "p"), (1, "n")):
            for bit, first, units in self.blocks:
                slots = [(first + k // BANK_ROWS, k % BANK_ROWS) for k in range(units)]
                reach = []
                for column, row in slots:
                    inner = CAP_INNER + column * self.column_pitch
                    outer = inner + BANK_UNIT
                    bottom = base + row * self.pitch
                    left = axis + (inner if side > 0 else -outer)
                    cmim(drawing, BANK_UNIT, left, bottom)
                    drawing.box("topmetal1", axis + side * BUS_INNER, bottom + 0.195,
                                axis + side * (outer - 0.195), bottom + BANK_UNIT - 0.195)
                    reach.append((inner, outer))
                low = min(inner for inner, _ in reach) - 0.6
                high = max(outer for _, outer in reach) + 0.6
                rows = max(row for _, row in slots) + 1
                drawing.box("metal5", axis + side * low, base - 0.6, axis + side * high,
                            base + (rows - 1) * self.pitch + BANK_UNIT + 0.6)
                net = f"bank{bit}{end}"
                pins.append(bottom_plate_pin(drawing, net, self.tab(drawing, net, axis, side, low, high), base, False))
        return pins


# coupling capacitor on the bus, load capacitor and vvar feed outside it
class VaractorCapItem(Item):
    def __init__(self):
        self.gap = 4.5
        self.load_inner = CAP_INNER + VARACTOR_CAP + self.gap
        self.load_outer = self.load_inner + VARACTOR_LOAD_CAP
        self.feed_x = self.load_outer + 1.6
        self.half = self.feed_x + 1.7
        self.width = 2 * self.half
        self.height = 2.6 + VARACTOR_CAP + 1.0

    def nets(self):
        return {"varp", "varn", "vss", "vvar"}

    def sides(self, net):
        return (False, True)

    def draw(self, drawing, x, y):
        axis = x + self.half
        bottom = y + 2.6
        top = bottom + VARACTOR_CAP
        load_bottom = top - VARACTOR_LOAD_CAP
        pins = []
        for side, node in ((-1, "varp"), (1, "varn")):
            outer = CAP_INNER + VARACTOR_CAP
            cmim(drawing, VARACTOR_CAP, axis + (CAP_INNER if side > 0 else -outer), bottom)
            plate(drawing, axis, side, outer, bottom, top)
            cmim(drawing, VARACTOR_LOAD_CAP,
                 axis + (self.load_inner if side > 0 else -self.load_outer), load_bottom)
            pins.append(bottom_plate_pin(drawing, node, axis + side * (CAP_INNER + 1.0), bottom, False))
            pins.append(bottom_plate_pin(drawing, "vss", axis + side * (self.load_inner + self.load_outer) / 2,
                                         load_bottom, False))

            # coupling capacitor's bottom plate up to the load capacitor's top plate
            bridge = outer + 2.5
            middle = (load_bottom + top) / 2
            drawing.box("metal5", axis + side * (outer + 0.3), middle - 0.5, axis + side * (bridge + 0.35),
                        middle + 0.5)
            drawing.top_via(axis + side * bridge, middle)
            drawing.box("topmetal1", axis + side * (bridge - 0.85), middle - 0.9,
                        axis + side * (self.load_inner + 1.0), middle + 0.9)

            # feed, its upper head on the load capacitor's top plate
            feed = axis + side * self.feed_x
            lower, upper = upright_resistor(drawing, *VARACTOR_FEED, feed, top - 1.8 - VARACTOR_FEED[1])
            drawing.box("topmetal1", axis + side * (self.load_outer - 1.0), upper[1] - 0.9, feed + side * 0.85,
                        upper[1] + 0.9)
            drawing.stack(feed, upper[1], 1, 5)
            drawing.top_via(feed, upper[1])
            drawing.stack(feed, lower[1], 1, 3)
            pins.append(Pin("vvar", feed, lower[1], 3, up=False))
        return pins


# fixed tank capacitor on each side's bus, its bottom plate on vss
class TrimItem(Item):
    def __init__(self):
        self.half = CAP_INNER + TRIM_CAP + 1.6
        self.width = 2 * self.half
        self.height = 2.6 + TRIM_CAP + 1.0

    def nets(self):
        return {"vss"}

    def sides(self, net):
        return (False, True)

    def draw(self, drawing, x, y):
        axis = x + self.half
        bottom = y + 2.6
        pins = []
        for side in (-1, 1):
            outer = CAP_INNER + TRIM_CAP
            cmim(drawing, TRIM_CAP, axis + (CAP_INNER if side > 0 else -outer), bottom)
            plate(drawing, axis, side, outer, bottom, bottom + TRIM_CAP)
            pins.append(bottom_plate_pin(drawing, "vss", axis + side * (CAP_INNER + TRIM_CAP / 2), bottom, False))
        return pins


class CrossItem(Item):
    """The cross-coupling capacitors on the bus, each with its bottom plate (the far gate)
    tapped at the corner nearest the axis and the pair, and the gate feeds between them."""

    def __init__(self):
        self.half = CAP_INNER + COUPLING_CAP + 1.6
        self.width = 2 * self.half
        self.height = 1.0 + COUPLING_CAP + 2.2

    def nets(self):
        return {"gp", "gn", "vbias"}

    def sides(self, net):
        return (False, True) if net == "vbias" else (True, False)

    def draw(self, drawing, x, y):
        axis = x + self.half
        bottom = y + 1.0
        top = bottom + COUPLING_CAP
        pins = []
        for side, gate, feed_gate in ((-1, "gn", "gp"), (1, "gp", "gn")):
            outer = CAP_INNER + COUPLING_CAP
            cmim(drawing, COUPLING_CAP, axis + (CAP_INNER if side > 0 else -outer), bottom)
            plate(drawing, axis, side, outer, bottom, top)
            pins.append(bottom_plate_pin(drawing, gate, axis + side * (CAP_INNER + 1.2), top, True))

            feed = axis + side * PAIR_TRUNKS[1]
            lower, upper = upright_resistor(drawing, *GATE_FEED, feed, top - GATE_FEED[1] - 1.0)
            drawing.stack(feed, upper[1], 1, 3)
            drawing.stack(feed, lower[1], 1, 3)
            pins.append(Pin(feed_gate, feed, upper[1], 3, up=True))
            pins.append(Pin("vbias", feed, lower[1], 3, up=False))
        return pins


class Floorplan:
    """Rows stacked upwards, each on its own substrate tie strip, with a channel of metal2
    tracks above it. Pins reach their channel in metal3; nets that meet in more than one
    channel, and the ports, run on metal4 spines in the gutters at both sides."""

    def __init__(self, drawing, ports, sides, outermost, reach=None):
        self.drawing = drawing
        self.rows = []
        self.ports = ports
        self.sides = sides
        self.outermost = outermost
        self.reach = reach

    def add(self, items, gap=2.0):
        self.rows.append((items, gap))

    def build(self):
        drawing = self.drawing
        for items, _ in self.rows:
            for item in items:
                if hasattr(item, "size"):
                    item.size(drawing)
        widths = [sum(item.width for item in items) + gap * (len(items) - 1) for items, gap in self.rows]

        # channel nets, from the pins that each item brings up or down
        channels = [set() for _ in self.rows]
        below = [set() for _ in self.rows]
        above = [set() for _ in self.rows]
        for index, (items, _) in enumerate(self.rows):
            for item in items:
                for net in item.nets():
                    up, down = item.sides(net)
                    if up:
                        channels[index].add(net)
                        below[index].add(net)
                    if down and index > 0:
                        channels[index - 1].add(net)
                        above[index - 1].add(net)
        seen = {}
        for index, nets in enumerate(channels):
            for net in nets:
                seen.setdefault(net, []).append(index)
        spined = sorted(net for net, where in seen.items() if len(where) > 1 or net in self.ports)
        order = {net: index for index, net in enumerate(self.outermost)}
        spined.sort(key=lambda net: (order.get(net, len(order)), quietness(net), net))
        left = [net for net in spined if self.sides.get(net, "left") == "left"]
        right = [net for net in spined if self.sides.get(net, "left") == "right"]
        offsets = [spine_offsets(side) for side in (left, right)]
        gutter = max(max(offset.values(), default=0.0) for offset in offsets) + SPINE + 2.0
        half = max(widths) / 2 + gutter + 1.0
        spine_x = {net: -half + 1.6 + offset for net, offset in offsets[0].items()}
        spine_x.update({net: half - 1.6 - offset for net, offset in offsets[1].items()})

        # rows and channels, bottom up
        y = 0.0
        ring_bottom = y - TAP - 0.8
        tracks = {}
        pending = []
        for index, (items, gap) in enumerate(self.rows):
            ptap_strip(drawing, -half, half, y)
            base = y + TAP + 0.3
            x = -widths[index] / 2
            drawing.rising = [(pin.net, pin.x) for channel, pin in pending if channel == index - 1 and pin.up]
            top = base
            for item in items:
                for pin in item.draw(drawing, x, base):
                    pending.append((index if pin.up else index - 1, pin))
                x += item.width + gap
                top = max(top, base + item.height)
            self.rows[index] = (items, gap, top)
            track_y = top + 0.8
            # tracks reached from below first, so that jumpers from above and below do not cross
            # and within each side the pins first and their filtered nets last, with two
            # empty tracks on either side of a pin, a filtered net or a quiet line
            ranked = sorted(channels[index], key=lambda net: (
                (net in above[index]) - (net in below[index]), quietness(net), net))
            if self.reach is None:
                for previous, net in zip([None] + ranked, ranked):
                    if previous is not None and apart(previous, net):
                        track_y += 2 * TRACK
                    tracks[(index, net)] = [track_y, None, None]
                    track_y += TRACK
            else:
                slots = self.share(index, ranked, above[index], below[index])
                for net, slot in slots.items():
                    tracks[(index, net)] = [track_y + slot * TRACK, None, None]
                track_y += (max(slots.values(), default=-1) + 1) * TRACK
            y = track_y + 0.4

        # jumpers and tracks
        for channel, pin in pending:
            track = tracks[(channel, pin.net)]
            drawing.vertical(pin.net, pin.x, pin.y, track[0], 0.3)
            drawing.stack(pin.x, track[0], 2, 3)
            track[1] = pin.x if track[1] is None else min(track[1], pin.x)
            track[2] = pin.x if track[2] is None else max(track[2], pin.x)
        spans = {}
        for (channel, net), track in tracks.items():
            if net in spine_x:
                sx = spine_x[net]
                track[1] = sx if track[1] is None else min(track[1], sx)
                track[2] = sx if track[2] is None else max(track[2], sx)
                drawing.stack(sx, track[0], 2, 4)
                low, high = spans.get(net, (track[0], track[0]))
                spans[net] = (min(low, track[0]), max(high, track[0]))
            if track[1] is not None:
                drawing.hwire("metal2", track[1] - 0.2, track[2] + 0.2, track[0], 0.3)

        # ring, tied to the vss spine at the bottom; strips meet the sides in metal1 only, since
        # overlapping tie cells put contacts on top of each other
        ring_top = y
        outside = half + 0.5 + TAP
        ptap_strip(drawing, -outside, outside, ring_bottom)
        ptap_strip(drawing, -outside, outside, ring_top)
        length = snap(ring_top - ring_bottom - TAP - 1.0)
        cell = drawing.pcell("ptap1", {"w": f"{length:.3f}u", "l": f"{TAP:.2f}u"})
        for x0 in (-half - 0.5, half + 0.5 + TAP):
            drawing.place(cell, x0, ring_bottom + TAP + 0.5, pya.DTrans.R90)
        for x0 in (-outside, half - 0.5):
            drawing.box("metal1", x0 + 0.1, ring_bottom + 0.1, x0 + TAP + 1.0 - 0.1, ring_top + TAP - 0.1)
        if "vss" in spine_x:
            low, high = spans.get("vss", (ring_bottom, ring_bottom))
            spans["vss"] = (ring_bottom + TAP / 2, high)
            drawing.stack(spine_x["vss"], ring_bottom + TAP / 2, 1, 4)
        for net, (low, high) in spans.items():
            drawing.vwire("metal4", spine_x[net], low - 0.2, high + 0.2, 0.4)
        self.spine_x, self.spans = spine_x, spans
        self.track_reach = {key: (track[1], track[2]) for key, track in tracks.items() if track[1] is not None}
        self.box = (-outside, ring_bottom, outside, ring_top + TAP)
        return self


    # Tracks whose runs do not overlap share a slot, taken in the ranked order, so that
    # every net still keeps its order and its empty places to the nets it runs beside.
    # The nets reached from below stay under those reached from both sides, and these
    # under those reached from above
    def share(self, index, ranked, above, below):
        slots, floor, group = {}, 0, None
        for net in ranked:
            kind = (net in above) - (net in below)
            if kind != group:
                floor = max(slots.values(), default=-1) + 1
                group = kind
            low, high = self.reach[(index, net)]
            slot = floor
            for other, other_slot in slots.items():
                spaced = apart(net, other)
                margin = 3.0 if spaced else 1.0
                other_low, other_high = self.reach[(index, other)]
                if low < other_high + margin and other_low < high + margin:
                    slot = max(slot, other_slot + (3 if spaced else 1))
            slots[net] = slot
        return slots


# Spines run the height of the core, so a pin's edge couples into its neighbours. Pins come
# first from the outside, then nets held at DC, then the driven lines, and the filtered pin
# nets last, so that no wire carries a pin's edge past the filter that is meant to slow it.
def quietness(net):
    if net in PIN_NETS:
        return 0
    if net in QUIET_NETS:
        return 0.5
    if net.endswith("_slow"):
        return 3
    driven = ("hold", "gate", "switch", "en_", "ln_o", "band", "logic")
    return 2 if net.startswith(driven) else 1


# pins and their filtered nets carry the pins' edges; they keep two empty places to each neighbour
def edgy(net):
    return net in PIN_NETS or net.endswith("_slow")


# the segment gate filters and the bypass gates are slow, high-impedance lines: they keep two
# empty places to every neighbour, one another too, since a bypass gate swings the whole
# supply and an ln segment's drain switch kicks its own gate line
def apart(first, second):
    return edgy(first) or edgy(second) or first in QUIET_NETS or second in QUIET_NETS


def spine_offsets(nets):
    offsets, x = {}, 0.0
    for previous, net in zip([None] + nets, nets):
        if previous is not None:
            x += SPINE * (3 if apart(previous, net) else 1)
        offsets[net] = x
    return offsets


def half_row(halves, chunk):
    """Runs of (segment, units) from the axis outwards: every segment is cut into the same
    number of near-equal chunks, taken in turn."""
    count = max(-(-units // chunk) for units in halves)
    runs = []
    for k in range(count):
        for index, units in enumerate(halves):
            share = units * (k + 1) // count - units * k // count
            if share:
                runs.append((index, share))
    return runs


class GateCapItem(MosItem):
    """A thick-oxide gate capacitor with drain and source on vss, and a substrate tie strip
    along its top edge joined to its drain bar: its fingers are 32 um tall, and without that
    strip the middle of its active area lies more than 20 um from the strips under its row
    and the next (LU.b)."""

    def __init__(self, net):
        super().__init__("nmosHV", *GATE_CAP, "vss", net, "vss")
        # the strip 0.8 um above the thick oxide, as the row's strip stands below it
        self.strip = 0.85 + self.bar + self.finger + 0.65 + 0.8
        self.height = self.strip + TAP

    def draw(self, drawing, x, y):
        pins = super().draw(drawing, x, y)
        drain_y = y + 0.85 + self.bar + self.finger + 0.3 + self.bar / 2
        ptap_strip(drawing, x, x + self.device, y + self.strip)
        drawing.box("metal1", x + 0.2, drain_y, x + self.device - 0.2, y + self.strip + TAP / 2)
        return pins


def tail_rows():
    """Two rows of tail units about the axis, each with half of both segments, the
    reference in the middle of the first, and the copy and the ln reference in the middle
    of the second. The second row starts with the other segment, and an odd unit goes next
    to the middle. A gate capacitor closes each row at both ends."""
    rows = []
    centres = ([("iref", "iref", REFERENCE_UNITS)],
               [("pref", "iref", COPY_UNITS), ("ln_ref", "ln_ref", LN_REFERENCE_UNITS)])
    for centre, order in zip(centres, (1, -1)):
        segments = [("tail_lp", TAIL_LP_UNITS // 2), ("tail_ln", TAIL_LN_UNITS // 2)][::order]
        runs = half_row([count // 2 for _, count in segments], TAIL_CHUNK)
        def unit(index, share):
            return segments[index][0], GATES[segments[index][0]], share

        spare = [unit(index, 1) for index, (_, count) in enumerate(segments) if count % 2]
        middle = spare[0::2] + centre + spare[1::2]
        sequence = [unit(index, share) for index, share in reversed(runs)] + middle + \
            [unit(index, share) for index, share in runs]
        items = [DummyItem("nmos", TAIL_FINGER, TAIL_LENGTH)]
        for drain, gate, share in sequence:
            items.append(MosItem("nmos", share * TAIL_FINGER, TAIL_LENGTH, share, drain, gate, "vss"))
        items.append(DummyItem("nmos", TAIL_FINGER, TAIL_LENGTH))
        rows.append(items)
    for items, net in zip(rows, TAIL_ROW_CAPS):
        items.insert(0, GateCapItem(net))
        items.append(GateCapItem(net))
    return rows


def tail_switch_items():
    items = []
    for width, fingers, gate, source in TAIL_SWITCHES:
        half = fingers // 2
        finger = width / fingers
        items.insert(0, MosItem("nmos", half * finger, 0.13, half, "ct", gate, source))
        items.append(MosItem("nmos", (fingers - half) * finger, 0.13, fingers - half, "ct", gate, source))
    return items


def pair_items():
    ends = {"gp": (False, True), "gn": (False, True)}
    return [QuadItem(PAIR, ("dp", "gp", "sp"), ("dn", "gn", "sn"), ends, PAIR_TRUNKS, bus=("dp", "dn"))]


def varactor_items():
    ends = {"vtune": (False, True), "varp": (True, False), "varn": (True, False)}
    return [QuadItem(VARACTOR, ("vtune", "varp", "vtune"), ("vtune", "varn", "vtune"), ends, (3.2, 1.6, 4.8))]


def switch_items():
    bits = range(len(SWITCH_FINGERS))
    hold = {f"hold{bit}" for bit in bits}
    left = [ResistorBank([(HOLD_RESISTOR[0], HOLD_RESISTOR[1], f"hold{bit}", f"bank{bit}p") for bit in bits],
                         down=hold)]
    right = [ResistorBank([(HOLD_RESISTOR[0], HOLD_RESISTOR[1], f"bank{bit}n", f"hold{bit}") for bit in bits],
                          down=hold)]
    for bit in bits:
        gate = [f"switch{bit}"]
        left.append(MosItem("nmosHV", PULLDOWN_WIDTHS[bit], 0.45, 1, f"bank{bit}p", f"switch{bit}", "vss",
                            down=gate))
        right.insert(0, MosItem("nmosHV", PULLDOWN_WIDTHS[bit], 0.45, 1, f"bank{bit}n", f"switch{bit}", "vss",
                                down=gate))
    centre = []
    for bit, fingers in enumerate(SWITCH_FINGERS):
        gate = [f"switch{bit}"]
        plus, minus = f"bank{bit}p", f"bank{bit}n"
        if fingers % 2 and not centre:
            centre = [MosItem("nmosHV", fingers * SWITCH_FINGER, 0.45, fingers, plus, f"switch{bit}", minus, down=gate)]
            continue
        half = fingers // 2
        centre.insert(0, MosItem("nmosHV", half * SWITCH_FINGER, 0.45, half, plus, f"switch{bit}", minus, down=gate))
        centre.append(MosItem("nmosHV", (fingers - half) * SWITCH_FINGER, 0.45, fingers - half, minus,
                              f"switch{bit}", plus, down=gate))
    return left + centre + right


def driver_fingers(width):
    return max(1, math.ceil(width / DRIVER_FINGER - 1e-9))


def driver_items():
    items = []
    for bit in range(len(SWITCH_FINGERS)):
        width = INPUT_NMOS_WIDTHS[bit]
        for kind, size, length, drain, gate, source, well in BIT_STAGES:
            items.append(MosItem(kind, size, length, driver_fingers(size), drain.format(bit=bit),
                                 gate.format(bit=bit), source, well))
        if DRIVEN_CAPS[bit]:
            items.append(CapItem(DRIVEN_CAPS[bit], f"band{bit}_driven", "vss"))
        items += [
            MosItem("pmosHV", 2 * width, 0.45, driver_fingers(2 * width), f"gate{bit}", f"band{bit}_driven", "vdd"),
            MosItem("nmosHV", width, 0.45, driver_fingers(width), f"gate{bit}", f"band{bit}_driven", "vss"),
        ]
        for kind, size, length, drain, gate, source, well in HOLD_STAGE:
            items.append(MosItem(kind, size, length, driver_fingers(size), drain.format(bit=bit),
                                 gate.format(bit=bit), source, well))
        items.append(MosItem("pmosHV", PULLUP_WIDTHS[bit], 0.45, driver_fingers(PULLUP_WIDTHS[bit]),
                             f"switch{bit}", f"hold{bit}", "vdd"))
    return items + [MosItem(*device) for device in LOGIC_DEVICES]


def logic_rail_resistors(middle):
    resistors = []
    for high, low in LOGIC_RAILS:
        upper, centre, lower = LOGIC_RAIL
        if middle:
            resistors.append((*centre, high, low))
        else:
            resistors += [(*upper, "vdd", high), (*lower, low, "vss")]
    return resistors


def long_resistor_items():
    return [ResistorBank(LINE_RESISTORS + DELAY_RESISTORS + logic_rail_resistors(True))]


def resistor_items():
    resistors = [(0.5, GATE_RESISTORS[bit], f"gate{bit}", f"switch{bit}") for bit in range(len(GATE_RESISTORS))]
    resistors += [(0.5, FILTER_RESISTOR, f"band{bit}", f"band{bit}_slow") for bit in range(len(GATE_RESISTORS))]
    resistors += BIAS_RESISTORS + logic_rail_resistors(False)
    resistors.sort(key=lambda resistor: -resistor[1])
    longest = resistors[0][1]
    long = [resistor for resistor in resistors if resistor[1] > 0.6 * longest]
    short = [resistor for resistor in resistors if resistor[1] <= 0.6 * longest]
    # the pins leave into the channel below and their filtered nets into the one above
    return [ResistorBank(long), ResistorBank(short[0::2], down=PIN_NETS), ResistorBank(short[1::2], down=PIN_NETS)]


def edge_cap_items():
    bits = range(len(SWITCH_FINGERS))
    caps = [CapItem(GATE_EDGE_CAPS[bit], f"gate{bit}", "vss") for bit in bits]
    return caps + [CapItem(HOLD_EDGE_CAP, f"hold{bit}", "vss") for bit in bits]


def filter_cap_items():
    caps = [CapItem(FILTER_CAP, f"band{bit}_slow", "vss") for bit in range(len(SWITCH_FINGERS))]
    return caps + [CapItem(side, top, bottom) for side, top, bottom in BIAS_CAPS]


def tall_cap_items():
    return [CapItem(VVAR_FILTER_CAP, "vvar", "vss"), CapItem(BYPASS_CAP, "bypass_lp", "vss"),
            CapItem(LN_GATE_CAP, "ln_gate", "vss"), CapItem(BYPASS_CAP, "bypass_ln", "vss"),
            CapItem(VVAR_FILTER_CAP, "vvar", "vss")]


def large_cap_items():
    return [CapItem(CENTRE_TAP_CAP, "ct", "vss"), CapItem(VBIAS_CAP, "vbias", "vss"),
            CapItem(IREF_CAP, "iref", "vss"), CapItem(SWITCH_LEVEL_CAP, "switch_level", "vss"),
            CapItem(IREF_CAP, "ln_ref", "vss"), CapItem(VVAR_CAP, "vvar_raw", "vss"),
            CapItem(CENTRE_TAP_CAP, "ct", "vss")]


# the logic rails' capacitors beside the cross-coupling capacitors, the tune cell's on the left
def cross_items():
    high, low = LOGIC_RAILS[0]
    left, right = [CapItem(LOGIC_CAP, high, "vss")], [CapItem(LOGIC_CAP, low, "vss")]
    return left + [CrossItem()] + right


def mirror_items():
    return [MosItem(*device) for device in MIRROR_DEVICES] + tail_switch_items()


PORTS = ["vdd", "vss", "en", "mode", "band2", "band1", "band0", "vtune", "iref", "dp", "dn", "sp", "sn", "ct", "nbuf"]
SIDES = {net: "right" for net in ["vdd", "ct", "nbuf", "iref", "vbias", "switch0", "switch1", "switch2",
                                  "gate0", "gate1", "gate2", "en_high", "en_low", "ln_on", "ln_off",
                                  "tail_ln", "buffer_feed", "buffer_ln", "pref", "logic_high", "logic_low",
                                  "switch_level", "switch_source", "bypass_lp", "bypass_ln",
                                  "lp_gate", "ln_gate", "hold0", "hold1", "hold2", "var_source",
                                  "replica_source", "switch_raw", "level_mid", "vbias_raw", "vbias_mid"]}
OUTERMOST = ["vss", "vdd", "vtune", "iref", "ct"]
PIN_NETS = ["en", "mode", "band0", "band1", "band2"]
QUIET_NETS = {"lp_mid", "ln_mid", "lp_gate", "ln_gate", "bypass_lp", "bypass_ln"}


def draw_core(drawing, reach=None):
    plan = Floorplan(drawing, PORTS, SIDES, OUTERMOST, reach)
    plan.add(tall_cap_items())
    plan.add(large_cap_items() + edge_cap_items())
    medium, *short = resistor_items()
    plan.add(short + filter_cap_items() + [medium], gap=3.0)
    plan.add(long_resistor_items())
    plan.add(driver_items(), gap=0.6)
    plan.add(mirror_items(), gap=0.6)
    for items in tail_rows():
        plan.add(items, gap=0.6)
    plan.add(switch_items(), gap=0.6)
    bank = BankItem()
    plan.add([bank])
    plan.add(varactor_items())
    plan.add([VaractorCapItem()])
    plan.add([TrimItem()])
    plan.add(cross_items())
    plan.add(pair_items())
    plan.build()
    clashes = drawing.clashes()
    if clashes:
        raise RuntimeError("metal3 clashes:\n" + "\n".join(clashes))

    # tank bus, from the bank to the top of the pair
    pair = plan.rows[-1][0][0]
    for side in (-1, 1):
        drawing.box("topmetal1", side * BUS_INNER, bank.bottom + 0.195, side * BUS_OUTER, pair.top + 0.2)

    # ports
    for net, x in plan.spine_x.items():
        if net in PORTS:
            drawing.label(net, "metal4", x, plan.spans[net][1])
    for (device, role), x in pair.trunks.items():
        if role != "gate":
            nets = pair.nets_a if device == "a" else pair.nets_b
            drawing.label(nets[("drain", "gate", "source").index(role)], "metal3", x, pair.top)
    return plan


if __name__ == "__main__":
    # a first drawing finds where each channel's tracks run, and the second shares their slots
    reach = draw_core(Drawing("lavco_core")).track_reach
    drawing = Drawing("lavco_core")
    draw_core(drawing, reach)
    os.makedirs("build/gds", exist_ok=True)
    drawing.layout.write("build/gds/lavco_core.gds")
