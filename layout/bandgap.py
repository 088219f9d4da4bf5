#!/usr/bin/env python3
"""Bandgap cell layout"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

# Load the kit's PCells without the GUI
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "thickox": (44, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

# Wiring pitches in um
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
WIRE = 0.2
VIA = 0.19
FINGER_GAP = 0.3

# Resistor array
STRIP_L = 12.66
STRIP_PITCH = 1.3
R1_GROUPS = 17
R1_PARALLEL = 4
R2_UNITS = 33

PORTS = ["vdd", "vss", "en", "en_b", "ota_out", "pgate", "icore"]

# Trunks nearest the cell, in this order
# The compensation node o1 sees its capacitor only through 12 kohm, so its trunk and tracks run between the
# supplies. Next to the start-up net sg, 14 fF of coupling was enough to make the extracted core and its kick
# relax at about 1.4 MHz at the slow corner.
SHIELDED = ("vss", "o1", "vdd")


def um(value):
    return int(round(value * 1000))


def snap(value):
    """Nearest point of the 5 nm grid."""
    return round(value / 0.005) * 0.005


class Drawing:
    """Top cell, its shapes and the pins that wait for wiring."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bandgap")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cache = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.top.shapes(self.layer[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit refused {name} {params}")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y, rotation=0):
        trans = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return db.DTrans(rotation, False, um(x) / 1000, um(y) / 1000)

    def boxes(self, cell, layer, trans=None):
        """Boxes of one layer in a placed cell, in um."""
        found = []
        iterator = cell.begin_shapes_rec(self.layer[layer])
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            box = db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
            found.append(box.transformed(trans) if trans else box)
            iterator.next()
        return sorted(set((b.left, b.bottom, b.right, b.top) for b in found))

    def label(self, net, x, y):
        self.rect("metal3_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for layer in ("metal3_pin", "metal3_text"):
            self.top.shapes(self.layer[layer]).insert(db.Text(net, db.Trans(um(x), um(y))))


class Pin:
    def __init__(self, net, x, y, layer="metal1", side="up", pad=True):
        self.net, self.x, self.y, self.layer, self.side, self.pad = net, x, y, layer, side, pad


class Row:
    """Devices placed left to right, with their pins and a routing channel above."""

    def __init__(self, drawing, x, y):
        self.drawing = drawing
        self.x = x
        self.y = y
        self.pins = []
        self.top = y
        self.bottom = y
        self.left = x
        self.right = x

    def extend(self, x0, y0, x1, y1):
        self.left, self.right = min(self.left, x0), max(self.right, x1)
        self.bottom, self.top = min(self.bottom, y0), max(self.top, y1)

    def gap(self, width):
        self.x += width

    def mos(self, kind, width, length, fingers, drain, gate, source, plain_width=None):
        """One MOS PCell; its pins are the source and drain strips and a contact on each gate."""
        drawing = self.drawing
        cell = drawing.pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers})
        trans = drawing.place(cell, self.x, self.y)
        active = drawing.boxes(cell, "activ", trans)
        strips = drawing.boxes(cell, "metal1", trans)
        gates = drawing.boxes(cell, "poly", trans)
        body = max(active, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        height = body[3] - body[1]
        top = body[3]

        # Source and drain strips alternate, with the source outermost
        strips = sorted(strips, key=lambda b: b[0])
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            centre = (strip[0] + strip[2]) / 2
            self.pins.append(Pin(net, centre, top - 0.2))
            drawing.rect("metal1", centre - 0.105, top - 0.45, centre + 0.105, top)

        # Contact every gate finger above the channel
        for gate_box in sorted(gates):
            centre = (gate_box[0] + gate_box[2]) / 2
            drawing.rect("poly", gate_box[0], top, gate_box[2], top + 0.57)
            drawing.square("cont", centre, top + 0.42, 0.16)
            drawing.square("metal1", centre, top + 0.42, 0.32)
            self.pins.append(Pin(gate, centre, top + 0.42))
        bbox = cell.dbbox().transformed(trans)
        self.extend(bbox.left, bbox.bottom, bbox.right, max(bbox.top, top + 0.6))
        self.x = body[2] + FINGER_GAP
        return body, height

    def npn(self, collector, base, emitter):
        """One npn13G2 unit; a diode-connected one gets a Metal1 strap from base to collector."""
        drawing = self.drawing
        cell = drawing.pcell("npn13G2", {"Nx": 1})
        bbox = cell.dbbox()
        x = self.x - bbox.left
        trans = drawing.place(cell, x, self.y - bbox.bottom)
        y = self.y - bbox.bottom
        self.pins.append(Pin(collector, x + 0.55, y + 1.13, pad=False))
        self.pins.append(Pin(emitter, x - 0.4, y + 0.6, layer="metal2"))
        if base == collector:
            drawing.rect("metal1", x + 0.725, y - 1.26, x + 0.925, y + 1.25)
        else:
            # Base out to the left, clear of the collector bar
            drawing.rect("metal1", x - 1.4, y - 1.26, x - 0.975, y - 1.02)
            drawing.rect("metal1", x - 1.4, y - 1.26, x - 1.2, y + 1.6)
            self.pins.append(Pin(base, x - 1.3, y + 1.45))
        self.extend(x + bbox.left, y + bbox.bottom, x + bbox.right, y + bbox.top)
        self.x = x + bbox.right + 0.4
        return trans

    def strip(self, length, bottom_net, top_net):
        """One rppd strip, standing, with a pin on each head."""
        drawing = self.drawing
        cell = drawing.pcell("rppd", {"w": "1u", "l": f"{length}u"})
        trans = drawing.place(cell, self.x, self.y)
        heads = drawing.boxes(cell, "metal1", trans)
        low, high = heads[0], heads[-1]
        centre = self.x + 0.5
        self.pins.append(Pin(bottom_net, centre, (low[1] + low[3]) / 2, side="down"))
        self.pins.append(Pin(top_net, centre, (high[1] + high[3]) / 2))
        bbox = cell.dbbox().transformed(trans)
        self.extend(bbox.left, bbox.bottom, bbox.right, bbox.top)
        self.x += STRIP_PITCH
        return low, high

    def lying_strip(self, length, left_net, right_net):
        """One rppd strip turned on its side, with both pins going up."""
        drawing = self.drawing
        cell = drawing.pcell("rppd", {"w": "1u", "l": f"{length}u"})
        bbox = cell.dbbox()
        # Rotation by 90 degrees puts the strip along x with its heads at the ends
        x = self.x + bbox.top
        trans = drawing.place(cell, x, self.y - bbox.left, rotation=1)
        heads = drawing.boxes(cell, "metal1", trans)
        for net, head in zip((left_net, right_net), sorted(heads)):
            self.pins.append(Pin(net, (head[0] + head[2]) / 2, (head[1] + head[3]) / 2))
        placed = cell.dbbox().transformed(trans)
        self.extend(placed.left, placed.bottom, placed.right, placed.top)
        self.x = placed.right + 0.5


class Router:
    """One track per net in each channel, stubs from the pins and trunks on the left."""

    def __init__(self, drawing, trunk_x, first=()):
        self.drawing = drawing
        self.trunk_x = trunk_x
        self.trunks = {}
        self.taps = {}
        self.nets = []
        self.labelled = set()
        for net in first:
            self.trunk(net)

    def trunk(self, net):
        if net not in self.trunks:
            self.trunks[net] = self.trunk_x - TRUNK_PITCH * len(self.trunks)
        return self.trunks[net]

    def assign(self, pins, global_nets, above=()):
        """Spans and tracks of one channel, packed left edge first."""
        nets = {}
        for pin in list(pins) + list(above):
            nets.setdefault(pin.net, []).append(pin.x)
        spans = []
        for net, xs in nets.items():
            low, high = min(xs), max(xs)
            if net in global_nets:
                low = min(low, self.trunk(net))
            spans.append((low, high, net))
        tracks, ends = {}, []
        for low, high, net in sorted(spans):
            for index, end in enumerate(ends):
                if low - end >= 0.6:
                    ends[index] = high
                    tracks[net] = index
                    break
            else:
                tracks[net] = len(ends)
                ends.append(high)
        return spans, tracks, len(ends)

    def depth(self, pins, global_nets, above=()):
        return 0.5 + TRACK_PITCH * (self.assign(pins, global_nets, above)[2] - 1) + 0.5

    def channel(self, pins, base, global_nets, upward=True, above=()):
        """Tracks from base upward (or downward); returns the far edge of the channel."""
        drawing = self.drawing
        self.nets.append({pin.net for pin in list(pins) + list(above)})
        spans, tracks, count = self.assign(pins, global_nets, above)
        direction = 1 if upward else -1
        track_y = {net: base + direction * (0.5 + TRACK_PITCH * index) for net, index in tracks.items()}
        for low, high, net in spans:
            y = track_y[net]
            drawing.rect("metal3", low - 0.15, y - WIRE / 2, high + 0.15, y + WIRE / 2)
            if net in global_nets:
                self.taps.setdefault(net, []).append(y)
                drawing.square("via3", self.trunk(net), y, VIA)
            if net in PORTS and net not in self.labelled:
                self.labelled.add(net)
                drawing.label(net, low, y)

        # Stubs from the pins on Metal2
        for pin in pins:
            y = track_y[pin.net]
            if pin.layer == "metal1":
                drawing.square("via1", pin.x, pin.y, VIA)
                if pin.pad:
                    drawing.rect("metal1", pin.x - 0.105, pin.y - 0.145, pin.x + 0.105, pin.y + 0.145)
            low, high = sorted((pin.y, y))
            drawing.rect("metal2", pin.x - WIRE / 2, low - 0.145, pin.x + WIRE / 2, high + 0.145)
            drawing.square("via2", pin.x, y, VIA)

        # Stubs from devices above the channel on Metal4
        for pin in above:
            y = track_y[pin.net]
            drawing.rect("metal4", pin.x - WIRE / 2, y - 0.145, pin.x + WIRE / 2, pin.y + 0.145)
            drawing.square("via3", pin.x, y, VIA)
        return base + direction * (0.5 + TRACK_PITCH * (count - 1) + 0.5)

    def finish(self):
        for net, x in self.trunks.items():
            ys = self.taps.get(net, [])
            if len(ys) < 2:
                continue
            self.drawing.rect("metal4", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)


def ring(drawing, box, tap):
    """Tap ring of 0.5 um Activ inside box; returns the pin at its top-left corner."""
    x0, y0, x1, y1 = (snap(value) for value in box)
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    for side in sides:
        drawing.rect("activ", *side)
        if tap == "p":
            drawing.rect("psd", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    for y in (y0 + 0.25, y1 - 0.25):
        drawing.rect("metal1", x0 + 0.1, y - 0.15, x1 - 0.1, y + 0.15)
        for index in range(int((x1 - x0 - 0.6) / 0.5) + 1):
            drawing.square("cont", x0 + 0.3 + 0.5 * index, y, 0.16)
    for x in (x0 + 0.25, x1 - 0.25):
        drawing.rect("metal1", x - 0.15, y0 + 0.1, x + 0.15, y1 - 0.1)
        for index in range(int((y1 - y0 - 1.4) / 0.5) + 1):
            drawing.square("cont", x, y0 + 0.7 + 0.5 * index, 0.16)
    return x0 + 0.25, y1 - 0.25


def enclose(drawing, row, net, tap, thick=True, well=False, margin=0.35):
    """Guard ring around a row of devices, with the thick-oxide and well layers of the group."""
    inner = (row.left - margin, row.bottom - margin, row.right + margin, row.top + margin)
    if thick:
        drawing.rect("thickox", row.left, row.bottom, row.right, row.top)
    if well:
        drawing.rect("psd", row.left, row.bottom, row.right, row.top)
    box = (inner[0] - 0.5, inner[1] - 0.5, inner[2] + 0.5, inner[3] + 0.5)
    x, y = ring(drawing, box, tap)
    if well:
        drawing.rect("nwell", box[0] - 0.3, box[1] - 0.3, box[2] + 0.3, box[3] + 0.3)
    row.pins.append(Pin(net, x, y))
    row.extend(box[0], box[1], box[2], box[3])
    return box


def resistor_order():
    """Slots of the resistor row: R1 groups spread evenly, R2a and R2b mirrored about the centre."""
    slots = R1_GROUPS + 2 * R2_UNITS
    groups = {int((index + 0.5) * slots / R1_GROUPS) for index in range(R1_GROUPS)}
    others = [slot for slot in range(slots) if slot not in groups]
    half = len(others) // 2
    order = {}
    for index, slot in enumerate(others):
        if index < half:
            order[slot] = "r2a" if index % 2 == 0 else "r2b"
        else:
            mirror = len(others) - 1 - index
            order[slot] = "r2b" if mirror % 2 == 0 else "r2a"
    for slot in groups:
        order[slot] = "r1"
    return [order[slot] for slot in range(slots)]


def chain_nets(name, count, start, end):
    """Bottom and top nets of each unit of a series chain that zigzags from the bottom."""
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    units = []
    for index in range(count):
        low, high = nodes[index], nodes[index + 1]
        # Odd units run from top to bottom
        units.append((low, high) if index % 2 == 0 else (high, low))
    return units


def build(global_nets):
    drawing = Drawing()
    router = Router(drawing, trunk_x=-1.5, first=SHIELDED)

    # Resistor row
    row = Row(drawing, 0.0, 0.0)
    chains = {
        "r1": chain_nets("r1", R1_GROUPS, "b", "c"),
        "r2a": chain_nets("r2a", R2_UNITS, "a", "vss"),
        "r2b": chain_nets("r2b", R2_UNITS, "b", "vss"),
    }
    used = {name: 0 for name in chains}
    row.strip(STRIP_L, "vss", "vss")
    for name in resistor_order():
        bottom_net, top_net = chains[name][used[name]]
        used[name] += 1
        if name != "r1":
            row.strip(STRIP_L, bottom_net, top_net)
            continue
        # Five strips in parallel, their heads strapped on Metal1
        first = len(row.pins)
        heads = [row.strip(STRIP_L, bottom_net, top_net) for _ in range(R1_PARALLEL)]
        del row.pins[first:]
        low = (heads[0][0][0], heads[0][0][1], heads[-1][0][2], heads[-1][0][3])
        high = (heads[0][1][0], heads[0][1][1], heads[-1][1][2], heads[-1][1][3])
        drawing.rect("metal1", *low)
        drawing.rect("metal1", *high)
        centre = (low[0] + low[2]) / 2
        row.pins.append(Pin(bottom_net, centre, (low[1] + low[3]) / 2, side="down"))
        row.pins.append(Pin(top_net, centre, (high[1] + high[3]) / 2))
    row.strip(STRIP_L, "vss", "vss")
    router.channel([p for p in row.pins if p.side == "down"], row.bottom - 0.2, global_nets, upward=False)
    resistor_top = [p for p in row.pins if p.side == "up"]
    resistor_row = row

    # Compensation capacitor, its plates brought out below it on Metal4
    cap_pins = [Pin("vss", 0, 0, layer="metal4"), Pin("z", 0, 0, layer="metal4")]
    cap_x = 60.0
    cap_pins[0].x, cap_pins[1].x = cap_x + 3.0, cap_x + 10.5
    base = resistor_row.top + 0.2
    cap_y = base + router.depth(resistor_top, global_nets, cap_pins) + 5.0
    cap_pins[0].y, cap_pins[1].y = cap_y - 3.0, cap_y - 3.8
    drawing.place(drawing.pcell("cmim", {"w": "44u", "l": "44u"}), cap_x, cap_y)
    drawing.rect("metal5", cap_x + 2.0, cap_y - 3.4, cap_x + 4.0, cap_y - 0.6)
    drawing.square("via4", cap_x + 3.0, cap_y - 3.0, VIA)
    drawing.rect("topmetal1", cap_x + 8.0, cap_y - 4.6, cap_x + 10.5, cap_y)
    drawing.rect("metal5", cap_x + 8.0, cap_y - 4.6, cap_x + 11.0, cap_y - 3.0)
    drawing.square("topvia1", cap_x + 8.75, cap_y - 3.8, 0.42)
    drawing.square("via4", cap_x + 10.5, cap_y - 3.8, VIA)
    router.channel(resistor_top, base, global_nets, above=cap_pins)

    # Bipolar array: Q1's four units in the middle, the 32 Q2 units around them
    ring_x, ring_y = 0.0, cap_y - 4.0
    array = [["a" if 2 <= line <= 3 and 2 <= column <= 3 else "c" for column in range(6)] for line in range(6)]
    y = ring_y + 1.5
    rows = []
    for index, nets in enumerate(array):
        row = Row(drawing, ring_x + 1.5, y)
        for net in nets:
            row.npn(net, net, "vss")
        rows.append(row)
        if index < len(array) - 1:
            y = router.channel(row.pins, row.top + 0.2, global_nets) + 0.3
    top_row = rows[-1]
    array_box = (ring_x, ring_y, max(r.right for r in rows) + 1.5, top_row.top + 1.5)
    x, y = ring(drawing, array_box, "p")
    top_row.pins.append(Pin("vss", x, y))

    # Start-up sense diode in its own ring
    detector = Row(drawing, array_box[2] + 3.0, top_row.y)
    detector.x += 0.7
    detector.npn("cg", "cg", "cgm")
    detector_box = (array_box[2] + 2.0, top_row.bottom - 1.5, detector.right + 1.5, top_row.top + 1.5)
    x, y = ring(drawing, detector_box, "p")
    detector.pins.append(Pin("vss", x, y))
    y = router.channel(top_row.pins + detector.pins, array_box[3] + 0.2, global_nets)
    y = max(y, cap_y + 45.0) + 1.0

    # NMOS row: mirror load interdigitated with dummies, then the rest
    row = Row(drawing, 1.35, y + 1.35)
    nmos = "nmosHV"
    row.mos(nmos, 4, 4, 1, "vss", "vss", "vss")
    for name in ("a", "b", "b", "a"):
        drain = "d1" if name == "a" else "o1"
        row.mos(nmos, 4, 4, 1, drain, "d1", "vss")
    row.mos(nmos, 4, 4, 1, "vss", "vss", "vss")
    row.mos(nmos, 32, 4, 4, "ota_out", "o1", "vss")
    row.mos(nmos, 0.45, 23, 1, "sg", "en", "vss")
    row.mos(nmos, 0.7, 20, 1, "surge", "en", "vss")
    row.mos(nmos, 2, 0.5, 1, "vdd", "surge", "pgate")
    row.mos(nmos, 2, 2, 2, "cgm", "cgm", "vss")
    row.mos(nmos, 2, 2, 2, "det", "cgm", "vss")
    for drain in ("cgm", "d1", "o1"):
        row.mos(nmos, 1, 0.5, 1, drain, "en_b", "vss")
    box = enclose(drawing, row, "vss", "p")
    row.x = box[2] + 1.0
    row.lying_strip(46, "o1", "z")
    y = router.channel(row.pins, row.top + 0.2, global_nets) + 0.3

    # PMOS row on vdd: pgate units interdigitated with dummies
    row = Row(drawing, 1.6, y + 1.6)
    pmos = "pmosHV"
    units = ["dummy", "pgate", "a", "b", "icore", "tail", "cg", "pgate", "surge", "pgate", "cg", "tail", "icore",
             "b", "a", "pgate", "dummy", "det", "sg", "sg", "det", "dummy"]
    gates = {"det": "det", "sg": "det"}
    for drain in units:
        if drain == "dummy":
            row.mos(pmos, 7, 2, 1, "vdd", "vdd", "vdd")
        else:
            row.mos(pmos, 7, 2, 1, drain, gates.get(drain, "pgate"), "vdd")
    row.mos(pmos, 0.45, 20, 1, "a", "sg", "vdd")
    row.mos(pmos, 0.45, 5, 1, "tail", "sg", "vdd")
    for drain in ("pgate", "sg", "det"):
        row.mos(pmos, 1, 0.5, 1, drain, "en", "vdd")
    enclose(drawing, row, "vdd", "n", well=True)
    y = router.channel(row.pins, row.top + 0.5, global_nets) + 0.3

    # OTA input pair in its own well on the tail
    row = Row(drawing, 1.6, y + 2.0)
    order = ["dummy"] + ["a", "b", "b", "a"] * 4 + ["dummy"]
    for name in order:
        if name == "dummy":
            row.mos(pmos, 8, 2, 1, "tail", "tail", "tail")
        else:
            row.mos(pmos, 8, 2, 1, "d1" if name == "a" else "o1", name, "tail")
    enclose(drawing, row, "tail", "n", well=True)
    router.channel(row.pins, row.top + 0.5, global_nets)
    router.finish()
    return drawing, router


def draw(path):
    _, router = build(set())
    counts = {}
    for nets in router.nets:
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    global_nets = {net for net, count in counts.items() if count > 1}
    drawing, _ = build(global_nets)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    box = drawing.top.dbbox()
    print(f"bandgap: {box.width():.2f} x {box.height():.2f} um written to {path}")


def picture(gds, png, width=900, height=560):
    """Plot of the drawn cell with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"bandgap: plot written to {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/bandgap.gds")
    parser.add_argument("--png", help="also plot the cell into this file")
    args = parser.parse_args()
    draw(args.gds)
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
