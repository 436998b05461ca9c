import os
import struct
import sys
import zlib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.data import read_subckt  # noqa: E402
from model.netlist import CONVEYOR_CELLS, PORTS, instances  # noqa: E402

# CONVEYOR DEVICES
# name, type, finger width (um), length (um), fingers, drain gate source, row
# Bulk follows the type: VSS for n, VDD for p.
CCII = [
    ("XMBN", "n", 20, 8, 1, "BN BN VSS", "nref"),
    ("XMTN", "n", 20, 8, 8, "SN BN VSS", "nref"),
    ("XMRL", "n", 0.5, 4, 1, "RL RL VSS", "nref"),
    ("XMCS", "n", 0.5, 4, 1, "CP RL VSS", "nref"),
    ("XMGU", "n", 2, 2, 1, "KG KG KM", "nref"),
    ("XMGL", "n", 2, 2, 1, "KM KM VSS", "nref"),
    ("XMDV", "n", 20, 1, 1, "PT RL SN", "nref"),
    ("XMN1", "n", 5, 1, 4, "FA Y SN", "npair"),
    ("XMN2", "n", 5, 1, 4, "FB X SN", "npair"),
    ("XMXN", "n", 8, 2, 2, "X DA VSS", "nsum"),
    ("XMDA", "n", 8, 2, 2, "DA DA VSS", "nsum"),
    ("XMZN", "n", 8, 2, 2, "Z DA VSS", "nsum"),
    ("XMDB", "n", 8, 2, 2, "DB DB VSS", "nsum"),
    ("XMDC", "n", 8, 2, 2, "DCD DB VSS", "nsum"),
    ("XMKD", "n", 8, 2, 2, "PB KG DCD", "nsum"),
    ("XMXP", "p", 8, 2, 4, "X PB VDD", "psum"),
    ("XMPB", "p", 8, 2, 4, "PB PB VDD", "psum"),
    ("XMZP", "p", 8, 2, 4, "ZPD PB VDD", "psum"),
    ("XMP1", "p", 10, 1, 4, "DA Y SP", "ppair"),
    ("XMP2", "p", 10, 1, 4, "DB X SP", "ppair"),
    ("XMPT", "p", 10, 2, 2, "SP PT VDD", "ppair"),
    ("XMPD", "p", 10, 2, 2, "PT PT VDD", "ppair"),
    ("XMCA", "p", 10, 1, 2, "DA CP FA", "pcasc"),
    ("XMCC", "p", 10, 1, 2, "DB CP FB", "pcasc"),
    ("XMKP", "p", 10, 1, 1, "IB CP BPD", "pcasc"),
    ("XMKL", "p", 10, 1, 1, "BN CP BLD", "pcasc"),
    ("XMKZ", "p", 10, 1, 2, "Z CP ZPD", "pcasc"),
    ("XMCB", "p", 0.42, 10, 1, "CP CP CM", "pcasc"),
    ("XMCT", "p", 0.42, 10, 1, "CM CP VDD", "pcasc"),
    ("XMFA", "p", 17.5, 4, 4, "FA IB VDD", "pfold"),
    ("XMFB", "p", 17.5, 4, 4, "FB IB VDD", "pfold"),
    ("XMBP", "p", 20, 8, 1, "BPD IB VDD", "pbias"),
    ("XMBL", "p", 20, 8, 1, "BLD IB VDD", "pbias"),
    ("XMRB", "p", 10, 8, 1, "RL IB VDD", "pbias"),
    ("XMGP", "p", 10, 8, 1, "KG IB VDD", "pbias"),
]

# CONVEYOR ROWS
# pair: the first two devices interdigitated AABB, so that one end finger is of each side;
# interleave: ABBA. The flag puts a shorted dummy at each end of every island, on the island's diffusion.
CCII_ROWS = [
    ("nref", "plain", False),
    ("npair", "pair", True),
    ("nsum", "XMXN XMXN XMDA XMDA XMZN XMZN | XMDB XMDB XMDC XMDC | XMKD XMKD", True),
    ("psum", "plain", True),
    ("ppair", "pair", True),
    ("pcasc", "plain", False),
    ("pfold", "interleave", False),
    ("pbias", "plain", False),
]

# Channel order from the rows outwards: inner nodes nearest, so their wires stay short.
CCII_PORTS = ["VDD", "VSS", "Y", "X", "Z", "IB"]
CCII_CHANNEL = ["FA", "FB", "DA", "DB", "PB", "SN", "PT", "CP", "RL", "BN", "DCD", "KG", "KM", "ZPD", "BPD", "BLD", "Y", "X", "Z", "IB", "VDD", "VSS"]

# CCII1 MIRRORS
# The summing diodes keep three fingers, each the unit of a 3:1 mirror onto one X and one Z finger.
# The XMKD gate leg and the Z cascode follow the smaller diode and the single Z finger.
CCII1_OWN = {
    "XMDA": ("n", 5, 2, 3, "DA DA VSS", "nmirror"),
    "XMXN": ("n", 5, 2, 1, "X DA VSS", "nmirror"),
    "XMZN": ("n", 5, 2, 1, "Z DA VSS", "nmirror"),
    "XMDB": ("n", 5, 2, 3, "DB DB VSS", "nturn"),
    "XMDC": ("n", 5, 2, 3, "DCD DB VSS", "nturn"),
    "XMKD": ("n", 5, 2, 3, "PB KG DCD", "nturn"),
    "XMGU": ("n", 1.75, 2, 1, "KG KG KM", "nref"),
    "XMGL": ("n", 1.75, 2, 1, "KM KM VSS", "nref"),
    "XMPB": ("p", 8, 2, 3, "PB PB VDD", "psum"),
    "XMXP": ("p", 8, 2, 1, "X PB VDD", "psum"),
    "XMZP": ("p", 8, 2, 1, "ZPD PB VDD", "psum"),
    "XMKZ": ("p", 10, 1, 1, "Z CP ZPD", "pcasc"),
}
CCII1 = [(name, *CCII1_OWN[name]) if name in CCII1_OWN else (name, *rest) for name, *rest in CCII]

# A finger plan puts X and Z one each side of the diode's middle finger, so K and alpha rest on neighbours.
CCII1_ROWS = [
    ("nref", "plain", False),
    ("npair", "pair", True),
    ("nmirror", "XMXN XMDA | XMDA | XMDA XMZN", True),
    ("nturn", "plain", True),
    ("psum", "XMXP XMPB | XMPB | XMPB XMZP", True),
    ("ppair", "pair", True),
    ("pcasc", "plain", False),
    ("pfold", "interleave", False),
    ("pbias", "plain", False),
]

CONVEYORS = {"ccii": (CCII, CCII_ROWS), "ccii1": (CCII1, CCII1_ROWS)}

# GYRATOR
# The conveyors' cells and nets come from the gyrator's schematic.
GYRATOR_BODY = read_subckt(os.path.join(ROOT, "cells", "gyrator.spice"), "gyrator")
GYRATOR_CONVEYORS = {name[1:]: cell for name, _, cell in instances(GYRATOR_BODY) if cell in CONVEYOR_CELLS}
GYRATOR_PINS = {name[1:]: dict(zip(PORTS, nets)) for name, nets, cell in instances(GYRATOR_BODY) if cell in CONVEYOR_CELLS}
# CCII1's pins face CCII2's across the gap, so a net left of another here keeps the stubs apart.
GYRATOR_GAP = ["VSS", "VDD", "VREF", "IB1", "A", "T", "IB2", "VMID"]
GYRATOR_PORTS = ["VDD", "VSS", "VMID", "VREF", "T", "IB1", "IB2"]
C1_PLATE = 23.2
C1_TOP, C1_BOTTOM = "A", "VSS"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# RULES (um)
GRID = 0.005
CONTACT = 0.17          # licon and mcon
VIA = 0.15
VIA2 = 0.2
SD = 0.40               # contacted diffusion beside a gate
ENDCAP = 0.13
IMPLANT = 0.125
TRACK = 0.30            # metal 1 and 2 wires
PITCH = 0.60
BAR = 0.45              # poly bar that joins gates
BAR_GAP = 0.50          # core edge to poly bar
ISLAND_GAP = 1.0
TAP = 0.60
RAIL = {"n": "VSS", "p": "VDD"}
TAPS = {"n": ("p", "VSS"), "p": ("n", "VDD")}   # tap kind and rail beside each device kind


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def column(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    middle = (start + stop) / 2
    return [middle + (index - (count - 1) / 2) * pitch for index in range(count)]


# DRAWING FUNCTIONS
def via_stack(drawing, x, y, bottom, top):
    """Cuts and pads from metal `bottom` up to metal `top` (1 to 4) at one point."""
    pads = {1: 0.32, 2: 0.4, 3: 0.6, 4: 0.6}
    cuts = {1: ("via", VIA), 2: ("via2", VIA2), 3: ("via3", VIA2)}
    for level in range(bottom, top + 1):
        drawing.square("met%d" % level, x, y, pads[level])
        if level < top:
            layer, size = cuts[level]
            drawing.square(layer, x, y, size)


def contact_column(drawing, x, y0, y1):
    """Diffusion or tap contacts, li1 and metal 1 over a vertical strip from y0 to y1."""
    for y in column(y0 + 0.06, y1 - 0.06, CONTACT, 0.34):
        drawing.square("licon", x, y, CONTACT)
    licons = column(y0 + 0.06, y1 - 0.06, CONTACT, 0.34)
    mcons = column(y0 + 0.06, y1 - 0.06, CONTACT, 0.36)
    drawing.box("li", x - 0.165, min(licons[0], mcons[0]) - 0.165, x + 0.165, max(licons[-1], mcons[-1]) + 0.165)
    for y in mcons:
        drawing.square("mcon", x, y, CONTACT)
    return mcons[0] - 0.145, mcons[-1] + 0.145


def tap_strip(drawing, kind, x0, x1, y):
    """A horizontal tap with contacts and metal 1, centred on y; p taps the substrate, n the well."""
    drawing.box("tap", x0, y - TAP / 2, x1, y + TAP / 2)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y - TAP / 2 - IMPLANT, x1 + IMPLANT, y + TAP / 2 + IMPLANT)
    xs = column(x0 + 0.06, x1 - 0.06, CONTACT, 0.5)
    for x in xs:
        drawing.square("licon", x, y, CONTACT)
        drawing.square("mcon", x, y, CONTACT)
    drawing.box("li", xs[0] - 0.165, y - 0.165, xs[-1] + 0.165, y + 0.165)
    drawing.box("met1", xs[0] - 0.145, y - 0.145, xs[-1] + 0.145, y + 0.145)
    return xs[0]


def mim(drawing, x0, y0, plates, size, gap):
    """Top plates of one size in a row on one bottom plate, each with its via3 array and metal 4."""
    margin = 0.5
    width = plates * size + (plates - 1) * gap
    drawing.box("met3", x0 - margin, y0 - margin, x0 + width + margin, y0 + size + margin)
    tops = []
    for plate in range(plates):
        px = x0 + plate * (size + gap)
        drawing.box("capm", px, y0, px + size, y0 + size)
        drawing.box("met4", px, y0, px + size, y0 + size)
        for x in column(px + 0.4, px + size - 0.4, VIA2, 0.8):
            for y in column(y0 + 0.4, y0 + size - 0.4, VIA2, 0.8):
                drawing.square("via3", x, y, VIA2)
        tops.append((px, y0, px + size, y0 + size))
    return (x0 - margin, y0 - margin, x0 + width + margin, y0 + size + margin), tops


# FINGERED ROWS
class Finger:
    def __init__(self, device, left, right, gate, length):
        self.device, self.left, self.right, self.gate, self.length = device, left, right, gate, length


def orient(devices):
    """Fingers of the devices in order, each turned so that neighbours share a diffusion.
    Returns None where no turn fits. Among the fits, the one with fewest signal diffusions wins."""
    fingers = [device for device in devices for _ in range(device["fingers"])]
    options = [((finger["drain"], finger["source"]), (finger["source"], finger["drain"])) for finger in fingers]
    rails = set(RAIL.values())

    def cost(net):
        return 0 if net in rails else 1

    best = {}
    # Ordered, so that ties between turns fall the same way in every run.
    for left, right in dict.fromkeys(options[0]):
        best[(left, right)] = (cost(left) + cost(right), [(left, right)])
    for turns in options[1:]:
        step = {}
        for (left, right), (score, path) in best.items():
            for next_left, next_right in dict.fromkeys(turns):
                if next_left != right:
                    continue
                value = score + cost(next_right)
                if (next_left, next_right) not in step or value < step[(next_left, next_right)][0]:
                    step[(next_left, next_right)] = (value, path + [(next_left, next_right)])
        if not step:
            return None
        best = step
    path = min(best.values(), key=lambda item: item[0])[1]
    return [Finger(finger["name"], left, right, finger["gate"], finger["length"])
            for finger, (left, right) in zip(fingers, path)]


def planned_islands(row_devices, plan):
    """Islands from a finger plan: device names finger by finger, islands split by '|'."""
    by_name = {device["name"]: device for device in row_devices}
    islands = []
    for part in plan.split("|"):
        sequence = [dict(by_name[name], fingers=1) for name in part.split()]
        fingers = orient(sequence)
        if fingers is None:
            raise SystemExit("finger plan %r: no turn shares diffusion" % part.strip())
        islands.append((sequence[0]["width"], fingers))
    for name, device in by_name.items():
        if plan.split().count(name) != device["fingers"]:
            raise SystemExit("finger plan %r does not hold %d fingers of %s" % (plan, device["fingers"], name))
    return islands


def with_dummies(islands, rail):
    """A dummy finger at each end of every island, gate on the rail and both diffusions on the end net."""
    padded = []
    for width, fingers in islands:
        left, right = fingers[0], fingers[-1]
        padded.append((width, [Finger("dummy", left.left, left.left, rail, left.length)] + fingers
                       + [Finger("dummy", right.right, right.right, rail, right.length)]))
    return padded


def islands_of(row_devices, style, rail, dummies=False):
    """Split a row into diffusion islands: lists of fingers that share diffusion."""
    if style not in ("plain", "pair", "interleave"):
        islands = planned_islands(row_devices, style)
        return with_dummies(islands, rail) if dummies else islands
    islands = []
    rest = row_devices
    if style in ("pair", "interleave"):
        first, second = row_devices[0], row_devices[1]
        if first["fingers"] != second["fingers"]:
            raise SystemExit("%s and %s must have equal fingers to interleave" % (first["name"], second["name"]))
        if first["fingers"] % 2:
            pattern = "AB" * first["fingers"]
        elif style == "pair":
            pattern = "AABB" * (first["fingers"] // 2)
        else:
            pattern = "ABBA" * (first["fingers"] // 2)
        single = lambda device: dict(device, fingers=1)
        sequence = [single(first if letter == "A" else second) for letter in pattern]
        fingers = orient(sequence)
        if fingers is None:
            raise SystemExit("%s and %s share no diffusion" % (first["name"], second["name"]))
        islands.append((first["width"], fingers))
        rest = row_devices[2:]
    group = []
    for device in rest:
        trial = group + [device]
        if group and (group[0]["width"] != device["width"] or orient(trial) is None):
            islands.append((group[0]["width"], orient(group)))
            trial = [device]
        group = trial
    if group:
        islands.append((group[0]["width"], orient(group)))
    return with_dummies(islands, rail) if dummies else islands


def parse(table):
    devices = []
    for name, kind, width, length, fingers, nets, row in table:
        drain, gate, source = nets.split()
        devices.append(dict(name=name, kind=kind, width=width, length=length, fingers=fingers,
                            drain=drain, gate=gate, source=source, row=row))
    return devices


class Row:
    """Geometry of one device row before it is placed: islands, regions, gates and wire tracks."""

    def __init__(self, name, style, dummies, devices, x0):
        self.name = name
        self.kind = devices[0]["kind"]
        self.rail = RAIL[self.kind]
        self.regions = []      # (net, x centre, x0, x1, island width)
        self.gates = []        # (net, x0, x1, island index)
        self.diffusions = []   # (x0, x1, width)
        x = x0
        for index, (width, fingers) in enumerate(islands_of(devices, style, self.rail, dummies)):
            start = x
            self.regions.append((fingers[0].left, x + SD / 2, x, x + SD, width))
            x += SD
            for finger in fingers:
                self.gates.append((finger.gate, x, x + finger.length, index))
                x += finger.length
                self.regions.append((finger.right, x + SD / 2, x, x + SD, width))
                x += SD
            self.diffusions.append((start, x, width))
            x += ISLAND_GAP
        self.x1 = x - ISLAND_GAP
        self.width = max(width for _, _, width in self.diffusions)


def bars_of(row):
    """Poly bars: runs of gates of one net inside an island, each sent up or down without overlap."""
    groups = {}
    for net, x0, x1, island in row.gates:
        # Dummies at both ends of an island get a bar each, so no rail bar spans the island.
        key = (island, net, x0 if net == row.rail else None)
        low, high = groups.get(key, (x0, x1))
        groups[key] = (min(low, x0), max(high, x1))
    taken = {"up": [], "down": []}
    bars = []
    for (island, net, _), (x0, x1) in sorted(groups.items(), key=lambda item: item[1][0]):
        for side in ("up", "down"):
            if all(x1 + 0.3 < other0 or other1 + 0.3 < x0 for other0, other1 in taken[side]):
                taken[side].append((x0, x1))
                bars.append((side, net, island, x0, x1))
                break
        else:
            raise SystemExit("row %s: no room for the gate bar of %s" % (row.name, net))
    return bars


# CONVEYOR CELL
def draw_conveyor(layout, name, table, rows):
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    devices = parse(table)
    channel = CCII_CHANNEL
    x_rows = 0.0
    track_x = {net: x_rows - 1.6 - PITCH * index for index, net in enumerate(channel)}

    built = []
    for row_name, style, dummies in rows:
        members = [device for device in devices if device["row"] == row_name]
        if not members:
            raise SystemExit("row %s has no devices" % row_name)
        built.append(Row(row_name, style, dummies, members, x_rows))
    x_right = max(row.x1 for row in built) + 0.6

    # A net needs a channel track where it appears in more than one band, and a row track where it
    # needs the channel or has more than one diffusion in the row.
    places = {}
    for row in built:
        for net, *_ in row.regions:
            places.setdefault(net, set()).add(("diffusion", row.name))
        for side, net, *_ in bars_of(row):
            places.setdefault(net, set()).add(("gate", row.name, side))
    for port in CCII_PORTS:
        places.setdefault(port, set()).add(("port",))
    for kind in set(row.kind for row in built):
        places.setdefault(TAPS[kind][1], set()).add(("tap",))
    channelled = {net for net, where in places.items() if len(where) > 1}
    missing = channelled - set(channel)
    if missing:
        raise SystemExit("%s: no channel track for %s" % (name, " ".join(sorted(missing))))

    stubs = {}   # net -> list of y where a metal 2 stub meets its channel track

    def stub(net, y, x_end):
        if net not in track_x:
            raise SystemExit("%s: net %s has no channel track" % (name, net))
        drawing.box("met2", track_x[net] - 0.2, y - TRACK / 2, x_end, y + TRACK / 2)
        drawing.square("via", track_x[net], y, VIA)
        stubs.setdefault(net, []).append(y)

    def tap_row(device_kind, y):
        kind, rail = TAPS[device_kind]
        x_contact = tap_strip(drawing, kind, x_rows - 0.5, x_right, y) + 0.5
        drawing.square("via", x_contact, y, VIA)
        stub(rail, y, x_contact + 0.16)

    # PORT PINS
    y = 0.0
    pin_y = {}
    for port in CCII_PORTS:
        pin_y[port] = y
        y += PITCH
    y += 1.2

    previous_kind = None
    nwell_y0 = None
    for row in built:
        if row.kind != previous_kind:
            if previous_kind is not None:
                y += 1.2
            if row.kind == "p":
                nwell_y0 = y - 0.5
            tap_row(row.kind, y + TAP / 2)
            y += TAP + 0.6
            previous_kind = row.kind
        y = draw_row(drawing, row, y, channelled, stub)
        tap_row(row.kind, y + TAP / 2)
        y += TAP + 0.6
    y_top = y - 0.6
    drawing.box("nwell", x_rows - 0.5 - 0.3, nwell_y0, x_right + 0.3, y_top + 0.3)

    # CHANNEL AND PINS
    x_ring = track_x[channel[-1]] - 1.6
    for port in CCII_PORTS:
        drawing.box("met2", x_ring - 2.0, pin_y[port] - TRACK / 2, track_x[port] + 0.2, pin_y[port] + TRACK / 2)
        drawing.square("via", track_x[port], pin_y[port], VIA)
        stubs.setdefault(port, []).append(pin_y[port])
        drawing.label("met2.label", port, x_ring - 1.8, pin_y[port])
    for net, ys in stubs.items():
        x = track_x[net]
        drawing.box("met1", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)

    # GUARD RING
    ring = (x_ring - 0.3, -1.5, x_right + 1.5, y_top + 1.2)
    guard_ring(drawing, *ring)
    drawing.square("via", ring[0], pin_y[CCII_PORTS[-1]] + 1.0, VIA)
    drawing.box("met2", ring[0] - 0.2, pin_y[CCII_PORTS[-1]] + 1.0 - TRACK / 2, track_x["VSS"], pin_y[CCII_PORTS[-1]] + 1.0 + TRACK / 2)
    stub("VSS", pin_y[CCII_PORTS[-1]] + 1.0, track_x["VSS"] + 0.2)

    pins = {port: (x_ring - 1.85, pin_y[port]) for port in CCII_PORTS}
    return cell, pins, ring


def guard_ring(drawing, x0, y0, x1, y1):
    half = TAP / 2
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
    for left, bottom, right, top in sides:
        drawing.box("tap", left, bottom, right, top)
        drawing.box("psdm", left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    inner = 0.05
    for left, bottom, right, top in [(x0 - half + inner, y0 - half + inner, x1 + half - inner, y0 + half - inner),
                                     (x0 - half + inner, y1 - half + inner, x1 + half - inner, y1 + half - inner),
                                     (x0 - half + inner, y0 - half + inner, x0 + half - inner, y1 + half - inner),
                                     (x1 - half + inner, y0 - half + inner, x1 + half - inner, y1 + half - inner)]:
        drawing.box("li", left, bottom, right, top)
        drawing.box("met1", left, bottom, right, top)
    for x in column(x0 - half + 0.1, x1 + half - 0.1, CONTACT, 0.5):
        for y in (y0, y1):
            drawing.square("licon", x, y, CONTACT)
            drawing.square("mcon", x, y, CONTACT)
    for y in column(y0 + half + 0.2, y1 - half - 0.2, CONTACT, 0.5):
        for x in (x0, x1):
            drawing.square("licon", x, y, CONTACT)
            drawing.square("mcon", x, y, CONTACT)


def draw_row(drawing, row, y, channelled, stub):
    """Draws a row from y upwards: lower gate band, devices, upper gate band. Returns the next free y."""
    bars = bars_of(row)
    tracks = []
    for net, *_ in row.regions:
        count = sum(1 for other, *_ in row.regions if other == net)
        if net not in tracks and (net in channelled or count > 1):
            tracks.append(net)
    levels = {"up": [], "down": []}
    for side, net, *_ in bars:
        if net not in levels[side]:
            levels[side].append(net)

    # Band heights
    down = BAR_GAP + BAR + 0.35 + PITCH * len(levels["down"]) if levels["down"] else 0.3
    core = max(row.width, 0.3 + PITCH * len(tracks))
    y_core = y + down
    y_core_top = y_core + core
    implant = "nsdm" if row.kind == "n" else "psdm"

    # Diffusion, implant, contacts
    for x0, x1, width in row.diffusions:
        drawing.box("diff", x0, y_core, x1, y_core + width)
        drawing.box(implant, x0 - IMPLANT, y_core - IMPLANT, x1 + IMPLANT, y_core + width + IMPLANT)
    track_y = {net: y_core + 0.3 + PITCH * index for index, net in enumerate(tracks)}
    reach = {}
    for net, x, x0, x1, width in row.regions:
        contact_column(drawing, x, y_core, y_core + width)
        drawing.box("met1", x - 0.145, y_core, x + 0.145, y_core_top)
        if net in track_y:
            drawing.square("via", x, track_y[net], VIA)
            reach[net] = max(reach.get(net, x), x)
    for net, yt in track_y.items():
        if net in channelled:
            stub(net, yt, reach[net] + 0.16)
        else:
            first = min(x for other, x, *_ in row.regions if other == net)
            drawing.box("met2", first - 0.2, yt - TRACK / 2, reach[net] + 0.16, yt + TRACK / 2)

    # Gates: poly from the diffusion to the bar, or just past it
    def side_of(net, x0, x1, island):
        for side, bar_net, bar_island, bar0, bar1 in bars:
            if bar_net == net and bar_island == island and bar0 <= x0 and x1 <= bar1:
                return side
        raise SystemExit("row %s: gate of %s at %.2f has no bar" % (row.name, net, x0))

    for net, x0, x1, island in row.gates:
        width = row.diffusions[island][2]
        if side_of(net, x0, x1, island) == "up":
            drawing.box("poly", x0, y_core - ENDCAP, x1, y_core_top + BAR_GAP)
        else:
            drawing.box("poly", x0, y_core - BAR_GAP, x1, y_core + width + ENDCAP)

    # Bars, contacts, and a jog up or down to the bar's own metal 2 level
    for side, net, island, x0, x1 in bars:
        if side == "up":
            bar0 = y_core_top + BAR_GAP
            level = bar0 + BAR + 0.35 + PITCH * levels["up"].index(net) + PITCH / 2
        else:
            bar0 = y_core - BAR_GAP - BAR
            level = bar0 - 0.35 - PITCH * levels["down"].index(net) - PITCH / 2
        yc = bar0 + BAR / 2
        drawing.box("poly", x0, bar0, x1, bar0 + BAR)
        centres = [(gx0 + gx1) / 2 for gnet, gx0, gx1, gisland in row.gates
                   if gisland == island and gnet == net and x0 <= gx0 and gx1 <= x1]
        for x in centres:
            drawing.square("licon", x, yc, CONTACT)
            drawing.square("mcon", x, yc, CONTACT)
        drawing.box("npc", centres[0] - 0.185, yc - 0.185, centres[-1] + 0.185, yc + 0.185)
        drawing.box("li", centres[0] - 0.165, yc - 0.165, centres[-1] + 0.165, yc + 0.165)
        left = centres[0] - 0.145
        drawing.box("met1", left, yc - 0.145, max(centres[-1] + 0.145, left + 0.6), yc + 0.145)
        drawing.box("met1", left, yc, left + 0.32, level + (0.16 if side == "up" else -0.16))
        drawing.square("via", left + 0.16, level, VIA)
        stub(net, level, left + 0.32)

    up = BAR_GAP + BAR + 0.35 + PITCH * len(levels["up"]) if levels["up"] else 0.3
    return y_core_top + up + 0.4


# GYRATOR CELL
def draw_gyrator(layout, conveyors):
    cell = layout.create_cell("gyrator")
    drawing = Drawing(layout, cell)
    left_cell, left_pins, left_ring = conveyors[GYRATOR_CONVEYORS["CCII1"]]
    right_cell, right_pins, right_ring = conveyors[GYRATOR_CONVEYORS["CCII2"]]

    # CCII1 mirrored, so both sets of pins face the gap
    left_pin = left_pins[CCII_PORTS[0]][0]
    right_pin = right_pins[CCII_PORTS[0]][0]
    gap = 1.6 + PITCH * len(GYRATOR_GAP)
    x_left, x_right = left_pin, gap - right_pin
    cell.insert(db.DCellInstArray(left_cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(snap(x_left), 0))))
    cell.insert(db.DCellInstArray(right_cell.cell_index(), db.DTrans(db.DVector(snap(x_right), 0))))

    track_x = {net: 0.8 + PITCH * index for index, net in enumerate(GYRATOR_GAP)}
    reach = {}
    for pins, mapping, x_pin, step in ((left_pins, GYRATOR_PINS["CCII1"], 0.0, 0.2),
                                       (right_pins, GYRATOR_PINS["CCII2"], gap, -0.2)):
        for port, (px, py) in pins.items():
            net = mapping[port]
            drawing.box("met2", x_pin, py - TRACK / 2, track_x[net] + step, py + TRACK / 2)
            drawing.square("via", track_x[net], py, VIA)
            reach.setdefault(net, []).append(py)

    # C1 below the conveyors
    y_mim = min(left_ring[1], right_ring[1]) - 6.0 - C1_PLATE
    x_mim = gap / 2 - (2 * C1_PLATE + 2.0) / 2
    bottom, tops = mim(drawing, x_mim, y_mim, 2, C1_PLATE, 2.0)
    top_net, bottom_net = C1_TOP, C1_BOTTOM

    # Bottom plate: a strip above the top plates takes the via2 down to metal 2
    strip_y = bottom[3] + 1.5
    drawing.box("met3", bottom[0], bottom[3] - 0.1, bottom[2], strip_y + 0.6)
    x_bottom = track_x[bottom_net]
    via_stack(drawing, x_bottom, strip_y, 1, 3)
    reach[bottom_net].append(strip_y)

    # Top plate: a via stack clear of the bottom plate, metal 4 down to both plates
    x_top = track_x[top_net]
    stack_y = strip_y + 0.6 + 1.6
    via_stack(drawing, x_top, stack_y, 1, 4)
    reach[top_net].append(stack_y)
    drawing.box("met4", x_top - 0.25, tops[0][3] - 1.0, x_top + 0.25, stack_y + 0.25)
    drawing.box("met4", tops[0][0] + 1.0, tops[0][3] - 1.0, tops[1][2] - 1.0, tops[0][3] - 0.5)

    for net, ys in reach.items():
        x = track_x[net]
        drawing.box("met1", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)
        if net in GYRATOR_PORTS:
            drawing.label("met1.label", net, x, max(ys))
    return cell


# IMAGE
def write_png(gds, path, note):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    colors = {"nwell": 0xd0d0ff, "diff": 0x40c040, "tap": 0x80a080, "poly": 0xd04040, "li": 0x8060c0,
              "met1": 0x4060ff, "met2": 0xe080e0, "met3": 0x40c0c0, "capm": 0xe0a040, "met4": 0x808080}
    for layer, color in colors.items():
        properties = lay.LayerPropertiesNode()
        number, datatype = LAYERS[layer]
        properties.source = "%d/%d@1" % (number, datatype)
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 640, 640)
    add_png_text(path, "Comment", note)


def add_png_text(path, key, text):
    with open(path, "rb") as image:
        data = image.read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    end_of_header = 8 + 25
    with open(path, "wb") as image:
        image.write(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    conveyors = {name: draw_conveyor(layout, name, table, rows) for name, (table, rows) in CONVEYORS.items()}
    gyrator = draw_gyrator(layout, conveyors)

    options = db.SaveLayoutOptions()
    for name, (cell, _, _) in conveyors.items():
        options.clear_cells()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(out, name + ".gds"), options)
    options.clear_cells()
    options.add_cell(gyrator.cell_index())
    layout.write(os.path.join(out, "gyrator.gds"), options)

    if "--png" in sys.argv:
        write_png(os.path.join(out, "gyrator.gds"), os.path.join(ROOT, "doc", "layout.png"),
                  "Generated by layout/gyrator.py (make layout-png) from build/gds/gyrator.gds")


if __name__ == "__main__":
    main()
