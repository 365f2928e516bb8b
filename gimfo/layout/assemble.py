import math
from dataclasses import dataclass

import gdstk

from gimfo import kit

LAYER = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
PIN, TEXT = 2, 25

# kit rules
GRID = kit.rule("grid")
CONT = kit.rule("Cnt_a")
POLY_PAD = CONT + 2 * kit.rule("Cnt_d")
END_CAP = kit.rule("Gat_c")
METAL1_SPACE = kit.rule("M1_b")
CUT = {1: kit.rule("V1_a"), 2: kit.rule("Vn_a"), 3: kit.rule("Vn_a"), 4: kit.rule("Vn_a")}
TOPVIA = kit.rule("TV1_a")
ISLAND = TOPVIA + 2 * kit.rule("TV1_c")
STRAP = kit.rule("TM1_a")
WELL_SPACE = kit.rule("NW_b1")
WELL_ENCLOSURE = kit.rule("NW_c")
TAP_ENCLOSURE = kit.rule("NW_e")
PSD_ENCLOSURE = kit.rule("pSD_c1")

# ring and taps
RING = kit.size_um("ptap1_minLW")
RING_TILE = 4.0
RING_GAP = 0.4
TAP = 1.0

# n-taps go at most 16 um apart, under the kit's 20 um latch-up limit (LU_a),
# as that limit counts from any part of the p+ activ and so also across the
# height of the devices
TAP_PITCH = 16.0

# the pads are square and a little over the kit's minimum metal areas (M1_d,
# Mn_d), which bind before the via enclosures do
PAD = {1: 0.31, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.39}

# spacing
ROW_GAP = 0.30
COPY_GAP = 0.60
REPLICA_GAP = 1.0
TAP_GAP = 0.8
TAP_INSET = 1.0
MARGIN = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def turned(self):
        # a quarter turn clockwise about the origin
        return Box(self.y0, -self.x1, self.y1, -self.x0)


def union(boxes):
    boxes = list(boxes)
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def mos_cell(device):
    kind = device.model.split("_")[-1]
    return f"{kind}_w{device.w_um:g}_l{device.l_um:g}_ng{device.fingers}".replace(".", "p")


def resistor_cell(device):
    return f"rppd_w{device.w_um:g}_l{device.l_um:g}_b{device.bends}".replace(".", "p")


class Footprint:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            key = (polygon.layer, polygon.datatype)
            self.shapes.setdefault(key, set()).add(Box(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.shapes = {key: sorted(boxes, key=lambda b: (b.x0, b.y0)) for key, boxes in self.shapes.items()}

    def boxes(self, name):
        return self.shapes.get(LAYER[name], [])

    def extent(self, name):
        return union(self.boxes(name))


class Mos:
    """A transistor placed with its Activ's lower left corner at (x, y)."""

    def __init__(self, role, footprint, x, y):
        self.role = role
        self.footprint = footprint
        activ = footprint.extent("activ")
        self.dx, self.dy = snap(x - activ.x0), snap(y - activ.y0)
        self.activ = activ.moved(self.dx, self.dy)
        self.columns = [box.moved(self.dx, self.dy) for box in footprint.boxes("metal1")]
        self.gates = [box.moved(self.dx, self.dy) for box in footprint.boxes("poly")]

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]

    def reference(self):
        return gdstk.Reference(self.footprint.cell, (self.dx, self.dy))


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, name, x0, y0, x1, y1):
        layer, datatype = LAYER[name]
        low, high = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))

    def rect(self, name, box):
        self.box(name, box.x0, box.y0, box.x1, box.y1)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low=1, high=2):
        for level in range(low, high):
            self.square(f"metal{level}", x, y, PAD[level])
            self.square(f"via{level}", x, y, CUT[level])
            self.square(f"metal{level + 1}", x, y, PAD[level + 1])

    def pin(self, metal, text, box):
        layer, _ = LAYER[metal]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer, datatype=PIN))
        self.cell.add(gdstk.Label(text, (box.cx, box.cy), layer=layer, texttype=TEXT))
        self.cell.add(gdstk.Label(text, (box.cx, box.cy), layer=layer, texttype=PIN))


def centroid_order(major, minor, major_count, minor_count):
    size = major_count + minor_count
    slots = [major] * size
    for k in range(minor_count // 2):
        spot = math.floor((k + 0.5) * size / minor_count)
        slots[spot] = slots[size - 1 - spot] = minor
    if minor_count % 2:
        slots[size // 2] = minor
    if slots.count(minor) != minor_count:
        raise ValueError(f"can't place {minor_count} {minor} among {major_count} {major} about a common centroid")
    return slots


def gate_bus(draw, device, contacted):
    y0, y1 = snap(device.activ.y0 - 0.50), snap(device.activ.y0 - END_CAP)
    spots = [c.cx for c in contacted]
    x0 = min([g.x0 for g in device.gates] + [x - POLY_PAD / 2 for x in spots])
    x1 = max([g.x1 for g in device.gates] + [x + POLY_PAD / 2 for x in spots])
    draw.box("poly", x0, y0, x1, y1)
    for x in spots:
        draw.square("cont", x, snap(device.activ.y0 - 0.35), CONT)


def tap_metal(ntap, tap):
    activ = ntap.extent("activ")
    return ntap.extent("metal1").moved(tap.x0 - activ.x0, tap.y0 - activ.y0)


def ring(draw, ptap, top, width, height):
    activ = ptap.extent("activ")
    along = activ.x1 - activ.x0

    def tiles(length):
        count = max(1, int((length + RING_GAP) / (along + RING_GAP)))
        step = (length - along) / max(count - 1, 1)
        return [snap(k * step) for k in range(count)]

    for x in tiles(width):
        for y in (0.0, snap(height - RING)):
            top.add(gdstk.Reference(ptap.cell, (snap(x - activ.x0), snap(y - activ.y0))))
    inner = snap(height - 2 * RING - 2 * RING_GAP)
    for y in tiles(inner):
        for x in (RING, width):
            top.add(gdstk.Reference(ptap.cell, (snap(x + activ.y0), snap(RING + RING_GAP + y - activ.x0)),
                                    rotation=math.pi / 2))

    for name, grow in (("metal1", 0.0), ("psd", PSD_ENCLOSURE)):
        draw.box(name, -grow, -grow, width + grow, RING + grow)
        draw.box(name, -grow, height - RING - grow, width + grow, height + grow)
        draw.box(name, -grow, -grow, RING + grow, height + grow)
        draw.box(name, width - RING - grow, -grow, width + grow, height + grow)


