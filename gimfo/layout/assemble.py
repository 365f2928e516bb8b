import math
from dataclasses import dataclass

import gdstk

from gimfo.design import DesignError

GRID = 0.005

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

# ring and taps
TAP = 1.0
RING = 0.78
RING_TILE = 4.0
RING_GAP = 0.4

# cuts and the pads around them
CONT = 0.16
CUT = 0.19
PAD = {1: 0.31, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.39}
TOPVIA = 0.42
ISLAND = 0.62
STRAP = 1.64

# spacing
ROW_GAP = 0.30
COPY_GAP = 0.60
REPLICA_GAP = 1.0
TAP_GAP = 0.8
WELL_SPACE = 1.8
WELL_ENCLOSURE = 0.31
TAP_ENCLOSURE = 0.24
TAP_INSET = 1.0
LATCH = 16.0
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
            self.square(f"via{level}", x, y, CUT)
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


class Floorplan:
    def __init__(self, design, footprints):
        self.design = design
        self.footprints = footprints
        devices = design.devices
        try:
            group = centroid_order("m3", "m4", devices["m3"].units, devices["m4"].units)
        except ValueError as error:
            raise DesignError(design.path, "device.m4.units", str(error))
        self.left_roles = ["dummy", *["m3r"] * devices["m3r"].units, *group]
        self.right_roles = [*["m5r"] * devices["m5r"].units, "dummy"]

        # m2r sits over m3r, and where it can't reach far enough left the row moves right once
        lag = self.place(0.0)
        if lag > GRID / 2:
            self.place(lag)

    def footprint(self, role):
        return self.footprints["m3" if role == "dummy" else role]

    def line(self, roles, x, y=None):
        placed = []
        for role in roles:
            mos = Mos(role, self.footprint(role), x, self.row_y if y is None else y)
            placed.append(mos)
            x = snap(mos.activ.x1 + ROW_GAP)
        return placed

    def place(self, shift):
        devices = self.design.devices

        # cf along the bottom of the ring, its gate strip below the nmos row's vss bar
        self.cf = self.line(["cf"] * devices["cf"].units, snap(RING + MARGIN + 0.2), snap(RING + 0.8))
        cf_top = max(m.activ.y1 for m in self.cf)
        self.cf_strip = (snap(cf_top + 0.18), snap(cf_top + 0.56))
        self.cf_y = snap(cf_top + 0.37)
        self.vss_bar = (snap(cf_top + 0.85), snap(cf_top + 1.35))

        # nmos row levels
        self.row_y = snap(self.vss_bar[1] + 0.6)
        heights = [self.footprint(r).extent("activ") for r in self.left_roles + self.right_roles]
        self.row_top = snap(self.row_y + max(b.y1 - b.y0 for b in heights))
        self.bus = (snap(self.row_top + 0.18), snap(self.row_top + 0.50))
        self.ibias_y = snap(self.row_top + 1.00)
        self.x_y = snap(self.row_top + 1.65)
        self.band_y = snap(self.row_top + 2.70)
        left = self.line(self.left_roles, snap(RING + MARGIN + 0.2 + shift))
        m3r = [m for m in left if m.role == "m3r"]

        # well c: n-tap, m2r over m3r, then m2
        self.well_c_x0 = snap(RING + MARGIN)
        self.tap_c = Box(snap(self.well_c_x0 + TAP_ENCLOSURE), self.band_y, snap(self.well_c_x0 + TAP_ENCLOSURE + TAP),
                         snap(self.band_y + TAP))
        low = snap(self.tap_c.x1 + TAP_GAP)
        m2r = self.copies("m2r", devices["m2r"].units, low)
        target = snap(low + m3r[0].drains[0].cx - m2r[-1].columns[-1].cx)
        lag = low - target
        self.m2r = self.copies("m2r", devices["m2r"].units, max(low, target))
        self.m2 = self.copies("m2", devices["m2"].units, snap(self.m2r[-1].activ.x1 + REPLICA_GAP))
        self.taps_c = [self.tap_c]
        x1 = snap(self.m2[-1].activ.x1 + WELL_ENCLOSURE)
        if self.m2[-1].activ.x1 - self.tap_c.x0 > LATCH:
            x = snap(self.m2[-1].activ.x1 + TAP_GAP)
            self.taps_c.append(Box(x, self.band_y, snap(x + TAP), snap(self.band_y + TAP)))
            x1 = snap(x + TAP + TAP_INSET)
        self.well_c = Box(self.well_c_x0, snap(self.band_y - WELL_ENCLOSURE), x1,
                          snap(max(self.tap_c.y1 + TAP_ENCLOSURE,
                                   max(m.activ.y1 for m in self.m2 + self.m2r) + WELL_ENCLOSURE)))

        # well a: m1 with its n-tap above
        x0 = snap(self.well_c.x1 + WELL_SPACE)
        self.m1 = self.copies("m1", devices["m1"].units, snap(x0 + WELL_ENCLOSURE))
        x1 = snap(max(self.m1[-1].activ.x1 + WELL_ENCLOSURE, x0 + 2 * TAP_INSET + TAP))
        self.top_a = max(m.activ.y1 for m in self.m1)

        # well b: m1r's first drain over m5r's, m5r moving right when the band is longer
        m1r = self.copies("m1r", devices["m1r"].units, 0.0)
        width = m1r[-1].activ.x1 - m1r[0].activ.x0
        low = snap(x1 + WELL_SPACE + max(WELL_ENCLOSURE, (TAP + 2 * TAP_INSET - width) / 2))
        start = snap(left[-1].activ.x1 + ROW_GAP)
        right = self.line(self.right_roles, start)
        target = snap(right[0].drains[0].cx - m1r[0].drains[0].cx)
        if target < low:
            right = self.line(self.right_roles, snap(start + low - target))
            target = low
        self.row = left + right
        self.m1r = self.copies("m1r", devices["m1r"].units, target)
        self.top_b = max(m.activ.y1 for m in self.m1r)

        self.tap_y = snap(max(self.top_a, self.top_b) + 0.8)
        self.taps_a = self.tap_row(x0 + TAP_INSET, x1 - TAP_INSET)
        self.well_a = Box(x0, snap(self.band_y - WELL_ENCLOSURE), x1, snap(self.tap_y + TAP + TAP_ENCLOSURE))
        span = Box(self.m1r[0].activ.x0, 0, self.m1r[-1].activ.x1, 0)
        self.taps_b = self.tap_row(min(span.x0, span.cx - TAP / 2), max(span.x1, span.cx + TAP / 2))
        self.well_b = Box(snap(min(span.x0 - WELL_ENCLOSURE, self.taps_b[0].x0 - TAP_INSET)), self.well_a.y0,
                          snap(max(span.x1 + WELL_ENCLOSURE, self.taps_b[-1].x1 + TAP_INSET)), self.well_a.y1)
        return lag

    def tap_row(self, x0, x1):
        count = max(1, math.ceil((x1 - x0) / LATCH))
        pitch = (x1 - x0) / count
        centers = [snap(x0 + pitch * (k + 0.5)) for k in range(count)]
        return [Box(snap(x - TAP / 2), self.tap_y, snap(x + TAP / 2), snap(self.tap_y + TAP)) for x in centers]

    def copies(self, role, count, x):
        placed = []
        for _ in range(count):
            mos = Mos(role, self.footprints[role], x, self.band_y)
            placed.append(mos)
            x = snap(mos.activ.x1 + COPY_GAP)
        return placed

    def pmos_groups(self):
        return [self.m2r, self.m2, self.m1, self.m1r]


def assemble(design, devices_path, output):
    source = gdstk.read_gds(str(devices_path))
    cells = {cell.name: cell for cell in source.cells}
    footprints = {name: Footprint(cells[mos_cell(design.devices[name])]) for name in
                  ("m1", "m2", "m3", "m4", "m1r", "m2r", "m3r", "m5r", "cf")}
    plan = Floorplan(design, footprints)

    top = gdstk.Cell("gimfo_fvf")
    draw = Canvas(top)
    mos = plan.cf + plan.row + plan.m2r + plan.m2 + plan.m1 + plan.m1r
    for device in mos:
        top.add(device.reference())

    row_wiring(draw, plan, design.path)
    filter_wiring(draw, plan)
    band_wiring(draw, plan)

    # cc over the middle of the row, with out's bar beneath its bottom plate
    cmim = Footprint(cells["cmim"])
    half = (cmim.extent("metal5").x1 - cmim.extent("metal5").x0) / 2
    middle = (RING + plan.row[-1].activ.x1) / 2
    middle = min(max(middle, plan.bar_a.x0 + 1.5 - half), plan.bar_a.x1 - 1.5 + half)
    plan.island_x = snap(max(middle, RING + 0.3 + half))
    x_node(draw, plan)
    wells(draw, plan, Footprint(cells["ntap"]), top)
    rt = place_resistor(draw, plan, Footprint(cells[resistor_cell(design.devices["rt"])]), top)
    rf = place_filter(draw, plan, Footprint(cells[resistor_cell(design.devices["rf"])]), top, rt)
    capacitor = place_capacitor(draw, plan, cmim, top, design.path)

    width = snap(max(plan.row[-1].activ.x1 + 0.8, plan.cf[-1].activ.x1 + 0.8, plan.well_b.x1 + MARGIN,
                     rt.x1 + MARGIN, rf.x1 + MARGIN, capacitor.x1 + 0.3) + RING)
    height = snap(max(plan.well_a.y1 + MARGIN, rt.y1 + MARGIN, rf.y1 + MARGIN, capacitor.y1 + 0.3) + RING)
    ring(draw, Footprint(cells["ptap"]), top, width, height)
    draw.box("metal1", RING - 0.1, plan.vss_bar[0], width - RING + 0.1, plan.vss_bar[1])
    pins(draw, plan, width)

    library = gdstk.Library("gimfo", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(output))
    return output


def row_wiring(draw, plan, path):
    row = plan.row
    active = [m for m in row if m.role != "dummy"]
    bus_y0, bus_y1 = plan.bus
    bus_y = snap((bus_y0 + bus_y1) / 2)
    floor = plan.vss_bar[0]

    # dummies: gate, source and drain to the vss bar
    for dummy in (m for m in row if m.role == "dummy"):
        draw.box("metal1", dummy.columns[0].x0, floor, dummy.columns[-1].x1, plan.row_y)
        for gate in dummy.gates:
            half = max(gate.x1 - gate.x0, CONT + 0.14) / 2
            draw.box("poly", gate.cx - half, gate.y0 - CONT - 0.14, gate.cx + half, gate.y0)
            draw.square("cont", gate.cx, gate.y0 - CONT / 2 - 0.07, CONT)

    # gate bus on ibf, broken around each diode
    runs = [[]]
    for unit in active:
        if unit.role == "m4":
            runs.append([])
        else:
            runs[-1].append(unit)
    for run in (r for r in runs if r):
        draw.box("poly", run[0].activ.x0, bus_y0, run[-1].activ.x1, bus_y1)
    for unit in active:
        for gate in unit.gates:
            if gate.y1 < bus_y0:
                draw.box("poly", gate.x0, gate.y1, gate.x1, bus_y0)

    # ibf contacts on the gates clear of the rising drains
    spots = []
    for run in (r for r in runs if r):
        rising = [c for unit in run for c in unit.drains]
        found = [g.cx for unit in run for g in unit.gates
                 if all(abs(g.cx - c.cx) >= PAD[1] / 2 + 0.18 + (c.x1 - c.x0) / 2 for c in rising)]
        if not found:
            raise DesignError(path, "device.m3.l_um", "no room for a contact on the mirror's gate bus")
        spots += found
    for x in spots:
        draw.square("cont", x, bus_y, CONT)
        draw.via(x, bus_y)
    plan.ibf_spots = spots
    plan.ibf_line = Box(snap(min(spots) - PAD[2] / 2), snap(bus_y - PAD[2] / 2), snap(max(spots) + PAD[2] / 2),
                        snap(bus_y + PAD[2] / 2))
    draw.rect("metal2", plan.ibf_line)

    # m4: its gates and drains on a poly piece of their own
    for unit in (m for m in active if m.role == "m4"):
        x0 = min(g.x0 for g in unit.gates)
        x1 = max([g.x1 for g in unit.gates] + [c.cx + CONT / 2 + 0.07 for c in unit.drains])
        draw.box("poly", x0, bus_y0, x1, bus_y1)

    # sources down, drains up
    for unit in active:
        for column in unit.sources:
            draw.box("metal1", column.x0, floor, column.x1, column.y0)
        for column in unit.drains:
            if unit.role == "m3":
                draw.box("metal1", column.x0, column.y1, column.x1, plan.x_y)
                draw.square("metal1", column.cx, plan.x_y, PAD[1])
            elif unit.role == "m4":
                draw.box("metal1", column.x0, column.y1, column.x1, plan.ibias_y)
                draw.via(column.cx, plan.ibias_y)
                draw.square("cont", column.cx, bus_y, CONT)
            else:
                draw.box("metal1", column.x0, column.y1, column.x1, plan.x_y + PAD[1] / 2)

    # xr joins the replica sinks, the first rising to m2r's gate strip
    drains = [c for m in row if m.role == "m3r" for c in m.drains]
    draw.box("metal1", drains[0].cx - PAD[1] / 2, plan.x_y - PAD[1] / 2, drains[-1].cx + PAD[1] / 2,
             plan.x_y + PAD[1] / 2)
    draw.box("metal1", drains[0].x0, plan.x_y, drains[0].x1, plan.band_y - 0.35)

    # ibias track
    drains = [c for m in row if m.role == "m4" for c in m.drains]
    x0, x1 = min(c.cx for c in drains), max(c.cx for c in drains)
    if x1 - x0 < 1.0:
        x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
    plan.ibias_track = Box(snap(x0 - PAD[2] / 2), snap(plan.ibias_y - PAD[2] / 2), snap(x1 + PAD[2] / 2),
                           snap(plan.ibias_y + PAD[2] / 2))
    draw.rect("metal2", plan.ibias_track)


def filter_wiring(draw, plan):
    # cf: drains and sources down to the ring, gates on one strip tied to the row's ibf line
    for device in plan.cf:
        for column in device.columns:
            draw.box("metal1", column.x0, RING - 0.1, column.x1, column.y0)
    gates = [g for d in plan.cf for g in d.gates]
    y0, y1 = plan.cf_strip
    draw.box("poly", min(g.x0 for g in gates), y0, max(g.x1 for g in gates), y1)
    y = plan.cf_y
    spots = []
    for gate in gates:
        if gate.y1 < y0:
            draw.box("poly", gate.x0, gate.y1, gate.x1, y0)
        count = max(1, int((gate.x1 - gate.x0 - 0.4) / 0.5) + 1)
        step = (gate.x1 - gate.x0 - 0.4) / max(count - 1, 1)
        xs = [snap(gate.x0 + 0.2 + k * step) if count > 1 else gate.cx for k in range(count)]
        for x in xs:
            draw.square("cont", x, y, CONT)
        draw.box("metal1", xs[0] - PAD[1] / 2, y - PAD[1] / 2, xs[-1] + PAD[1] / 2, y + PAD[1] / 2)
        spots += xs[::4]
    for x in spots:
        draw.via(x, y)
    link = plan.ibf_spots[0]
    draw.box("metal2", min(spots + [link]) - PAD[2] / 2, y - PAD[2] / 2, max(spots + [link]) + PAD[2] / 2,
             y + PAD[2] / 2)
    draw.box("metal2", link - 0.15, y, link + 0.15, plan.ibf_line.cy)


def gate_bus(draw, device, contacted):
    y0, y1 = snap(device.activ.y0 - 0.50), snap(device.activ.y0 - 0.18)
    spots = [c.cx for c in contacted]
    x0 = min([g.x0 for g in device.gates] + [x - CONT / 2 - 0.07 for x in spots])
    x1 = max([g.x1 for g in device.gates] + [x + CONT / 2 + 0.07 for x in spots])
    draw.box("poly", x0, y0, x1, y1)
    for x in spots:
        draw.square("cont", x, snap(device.activ.y0 - 0.35), CONT)


def band_wiring(draw, plan):
    # one pSD over the copies of a device and its gate bus, as the PCells'
    # would leave gaps too narrow
    for group in plan.pmos_groups():
        implant = union(box.moved(m.dx, m.dy) for m in group for box in m.footprint.boxes("psd"))
        draw.box("psd", implant.x0, plan.band_y - 0.68, implant.x1, implant.y1)

    pad_y = snap(plan.band_y - 0.35)
    strip = (snap(pad_y - PAD[1] / 2), snap(pad_y + PAD[1] / 2))
    vdd_y = snap(plan.band_y + max(m.activ.y1 - m.activ.y0 for m in plan.m2 + plan.m2r) + 0.35)
    bar_c = snap(vdd_y + PAD[1] / 2 + 0.30)
    plan.bar_c = (bar_c, snap(bar_c + 0.40))
    top_a = max(plan.top_a, plan.top_b)
    plan.sr_y = snap(plan.tap_y + TAP + 0.5)
    plan.stack_y = snap(top_a + 0.55)
    gap_x = snap((plan.well_c.x1 + plan.well_a.x0) / 2)

    # m2: gate strip on x, sources to the vdd bar, drains up to out
    for device in plan.m2:
        gate_bus(draw, device, device.columns)
        draw.box("metal1", device.columns[0].cx - PAD[1] / 2, strip[0], device.columns[-1].cx + PAD[1] / 2, strip[1])
    draw.box("metal1", plan.m2[0].columns[0].cx, strip[0], gap_x + 0.15, strip[1])
    plan.gap_x = gap_x

    # m2r: gate strip on xr, sources to the vdd bar, drains to sr
    for device in plan.m2r:
        gate_bus(draw, device, device.columns)
    plan.xr_x = snap(plan.m2r[0].columns[0].cx - 0.6)
    draw.box("metal1", plan.xr_x - PAD[1] / 2, strip[0], plan.m2r[-1].columns[-1].cx + PAD[1] / 2, strip[1])
    draw.via(plan.xr_x, pad_y, 1, 3)

    for device in plan.m2r + plan.m2:
        for column in device.sources:
            draw.box("metal1", column.x0, column.y1, column.x1, vdd_y)
            draw.via(column.cx, vdd_y)
    sources = [c for d in plan.m2r + plan.m2 for c in d.sources]
    ends = [c.cx for c in sources] + [t.cx for t in plan.taps_c]
    draw.box("metal2", min(ends) - PAD[2] / 2, vdd_y - PAD[2] / 2, max(ends) + PAD[2] / 2, vdd_y + PAD[2] / 2)
    plan.vdd_bar = Box(min(ends), snap(vdd_y - PAD[2] / 2), max(ends), snap(vdd_y + PAD[2] / 2))

    drains = [c for d in plan.m2 for c in d.drains]
    for column in drains:
        draw.box("metal1", column.x0, column.y1, column.x1, plan.bar_c[1])
    draw.box("metal1", drains[0].x0, plan.bar_c[0], gap_x + 0.2, plan.bar_c[1])
    plan.bar_c_x = (drains[0].x0, snap(gap_x + 0.2))
    plan.bar_c_y = snap(plan.bar_c[0] + 0.2)

    replica_drains = [c for d in plan.m2r for c in d.drains]
    for column in replica_drains:
        draw.box("metal1", column.x0, column.y1, column.x1, plan.bar_c[1])
    sr_x = replica_drains[-1].cx
    plan.sr_x0 = sr_x
    draw.box("metal1", replica_drains[0].cx - PAD[1] / 2, plan.bar_c[0], sr_x + PAD[1] / 2, plan.bar_c[1])
    draw.via(sr_x, (plan.bar_c[0] + plan.bar_c[1]) / 2)
    draw.box("metal2", sr_x - PAD[2] / 2, (plan.bar_c[0] + plan.bar_c[1]) / 2, sr_x + PAD[2] / 2, plan.sr_y)

    # m1: gate pads under the sources, drains down to x, sources up to out
    for device in plan.m1:
        gate_bus(draw, device, device.sources)
        for column in device.sources:
            draw.via(column.cx, pad_y)
            draw.box("metal1", column.x0, column.y1, column.x1, snap(device.activ.y1 + 0.35))
        for column in device.drains:
            draw.box("metal1", column.x0, plan.x_y, column.x1, column.y0)
    pads = [c.cx for d in plan.m1 for c in d.sources]
    plan.in_bar = Box(snap(min(pads) - PAD[2] / 2), snap(pad_y - PAD[2] / 2), snap(max(pads) + PAD[2] / 2),
                      snap(pad_y + PAD[2] / 2))
    draw.rect("metal2", plan.in_bar)
    sources = [c for d in plan.m1 for c in d.sources]
    bar_a = Box(snap(gap_x - 0.2), snap(plan.top_a + 0.3), snap(max(sources[-1].x1, plan.taps_a[-1].x1 - 0.08)),
                snap(plan.tap_y + TAP - 0.03))
    draw.rect("metal1", bar_a)
    draw.box("metal1", gap_x - 0.2, plan.bar_c[0], gap_x + 0.2, bar_a.y0 + 0.4)
    plan.bar_a = bar_a

    # m1r: diode contacts where the drains cross the gate bus, sources up to sr
    for device in plan.m1r:
        gate_bus(draw, device, device.drains)
        for column in device.drains:
            draw.box("metal1", column.x0, plan.x_y, column.x1, column.y0)
        for column in device.sources:
            draw.box("metal1", column.x0, column.y1, column.x1, snap(device.activ.y1 + 0.35))
    drains = [c for d in plan.m1r for c in d.drains] + [c for m in plan.row if m.role == "m5r" for c in m.drains]
    plan.vcm_bar = Box(snap(min(c.cx for c in drains) - PAD[1] / 2), snap(plan.x_y - PAD[1] / 2),
                       snap(max(c.cx for c in drains) + PAD[1] / 2), snap(plan.x_y + PAD[1] / 2))
    draw.rect("metal1", plan.vcm_bar)
    sources = [c for d in plan.m1r for c in d.sources]
    bar_b = Box(snap(min(sources[0].x0, plan.taps_b[0].x0 + 0.08)), snap(plan.top_b + 0.3),
                snap(max(sources[-1].x1, plan.taps_b[-1].x1 - 0.08)), snap(plan.sr_y + PAD[1] / 2))
    draw.rect("metal1", bar_b)
    draw.via(bar_b.cx, plan.sr_y)
    plan.sr_x1 = bar_b.cx


def x_node(draw, plan):
    sinks = sorted(c.cx for m in plan.row if m.role == "m3" for c in m.drains)
    drains = [c.cx for d in plan.m1 for c in d.drains]

    # m1's drains on a bar that also takes the sinks beneath it
    x0, x1 = snap(plan.gap_x - 0.15), snap(max(drains) + PAD[1] / 2)
    for x in sinks:
        if x0 - 0.8 < x < x0:
            x0 = snap(x - PAD[1] / 2)
        if x1 < x < x1 + 0.8:
            x1 = snap(x + PAD[1] / 2)
    draw.box("metal1", x0, plan.x_y - PAD[1] / 2, x1, plan.x_y + PAD[1] / 2)

    vias = []
    for x in sinks + drains:
        if all(abs(x - kept) >= 0.45 for kept in vias):
            vias.append(x)
    for x in vias:
        draw.via(x, plan.x_y)
    spots = vias + [x0, x1, plan.island_x]
    draw.box("metal2", min(spots) - PAD[2] / 2, plan.x_y - PAD[2] / 2, max(spots) + PAD[2] / 2,
             plan.x_y + PAD[2] / 2)
    x_link(draw, plan)


def x_link(draw, plan):
    draw.box("metal1", plan.gap_x - 0.15, plan.x_y, plan.gap_x + 0.15, plan.band_y - 0.35)


def wells(draw, plan, ntap, top):
    for well in (plan.well_a, plan.well_b, plan.well_c):
        draw.rect("nwell", well)
    activ = ntap.extent("activ")
    for tap in plan.taps_a + plan.taps_b + plan.taps_c:
        top.add(gdstk.Reference(ntap.cell, (snap(tap.x0 - activ.x0), snap(tap.y0 - activ.y0))))
        draw.box("metal1", tap.x0 + 0.08, tap.y0 + 0.03, tap.x1 - 0.08, tap.y1 - 0.03)

    # well c's taps to the vdd bar
    for tap in plan.taps_c:
        draw.box("metal1", tap.x0 + 0.08, tap.y0 + 0.03, tap.x1 - 0.08, plan.vdd_bar.cy + PAD[1] / 2)
        draw.via(tap.cx, plan.vdd_bar.cy)


def place_resistor(draw, plan, rppd, top):
    # an odd bend count puts both ends on the left, an even one an end on each side
    ends = sorted((box.turned() for box in rppd.boxes("metal1")), key=lambda b: b.cx)
    xr, sr = ends[0], ends[-1]
    if sr.cx - xr.cx < 1.0:
        xr, sr = sorted(ends, key=lambda b: -b.cy)
    extent = union(box.turned() for key in rppd.shapes for box in rppd.shapes[key])
    bottom = snap(max(plan.well_a.y1, plan.well_c.y1, plan.sr_y + 0.5) + 1.0)
    dx, dy = snap(plan.xr_x - xr.cx), snap(bottom - extent.y0)
    top.add(gdstk.Reference(rppd.cell, (dx, dy), rotation=-math.pi / 2))
    xr, sr = xr.moved(dx, dy), sr.moved(dx, dy)

    # xr on metal3 from m2r's gate strip, sr down to its metal2 line
    draw.via(xr.cx, xr.cy, 1, 3)
    draw.box("metal3", plan.xr_x - 0.15, plan.band_y - 0.35, plan.xr_x + 0.15, xr.cy)
    draw.box("metal1", sr.cx - 0.15, plan.sr_y, sr.cx + 0.15, sr.cy)
    draw.via(sr.cx, plan.sr_y)
    spots = [sr.cx, plan.sr_x0, plan.sr_x1]
    draw.box("metal2", min(spots) - PAD[2] / 2, plan.sr_y - PAD[2] / 2, max(spots) + PAD[2] / 2, plan.sr_y + PAD[2] / 2)
    return extent.moved(dx, dy)


def place_filter(draw, plan, rppd, top, above):
    # rf above well c with its ends on the left, or above rt where it can't fit left of well a
    ends = sorted((box.turned() for box in rppd.boxes("metal1")), key=lambda b: (b.cx, b.cy))
    extent = union(box.turned() for key in rppd.shapes for box in rppd.shapes[key])
    dx = snap(RING + MARGIN - extent.x0)
    if extent.x1 + dx < plan.well_a.x0 - 1.0:
        bottom = max(plan.well_c.y1, plan.bar_c[1]) + 0.8
    else:
        bottom = above.y1 + 1.0
    dy = snap(bottom - extent.y0)
    top.add(gdstk.Reference(rppd.cell, (dx, dy), rotation=-math.pi / 2))
    ends = [end.moved(dx, dy) for end in ends]
    if abs(ends[-1].cx - ends[0].cx) < 1.0:
        ends.sort(key=lambda b: b.cy)

    # ibf and ibias down to the row on metal4
    lanes = [snap(ends[0].cx + 1.0), snap(ends[0].cx + 1.8)]
    for end, lane in zip(ends, lanes):
        draw.via(end.cx, end.cy, 1, 4)
        draw.box("metal4", end.cx, end.cy - 0.15, lane, end.cy + 0.15)
        draw.box("metal4", lane - 0.15, plan.ibias_y, lane + 0.15, end.cy + 0.15)
    ibf, ibias = lanes
    draw.box("metal4", ibf - 0.15, plan.ibf_line.cy, ibf + 0.15, plan.ibias_y)
    draw.via(ibf, plan.ibf_line.cy, 2, 4)
    draw.via(ibias, plan.ibias_y, 2, 4)
    line, track = plan.ibf_line, plan.ibias_track
    draw.box("metal2", min(line.x0, ibf - PAD[2] / 2), line.y0, line.x1, line.y1)
    draw.box("metal2", min(track.x0, ibias - PAD[2] / 2), track.y0, track.x1, track.y1)
    return extent.moved(dx, dy)


def place_capacitor(draw, plan, cmim, top, path):
    bottom, upper = cmim.extent("metal5"), cmim.extent("topmetal1")
    island_x, island_y = plan.island_x, plan.x_y
    dx = snap(island_x - upper.cx)
    dy = snap(island_y + ISLAND / 2 + 0.6 - bottom.y0)
    top.add(gdstk.Reference(cmim.cell, (dx, dy)))
    bottom, upper = bottom.moved(dx, dy), upper.moved(dx, dy)

    # top plate to x through an island beside the bottom plate
    draw.via(island_x, island_y, 2, 5)
    draw.square("metal5", island_x, island_y, ISLAND)
    draw.square("topvia1", island_x, island_y, TOPVIA)
    draw.box("topmetal1", island_x - STRAP / 2, island_y - STRAP / 2, island_x + STRAP / 2, upper.y0 + 0.5)

    # bottom plate to out, from whichever out bar lies under it
    for x0, x1, y in ((plan.bar_a.x0, plan.bar_a.x1, plan.stack_y), (*plan.bar_c_x, plan.bar_c_y)):
        x0, x1 = max(x0, bottom.x0) + 0.5, min(x1, bottom.x1) - 0.5
        if x1 >= x0 and bottom.y0 + 0.5 < y:
            break
    else:
        raise DesignError(path, "device.cc", "no out bar lies under the bottom plate")
    count = min(4, int((x1 - x0) / 1.5) + 1)
    for k in range(count):
        draw.via(snap(x0 + k * (x1 - x0) / max(count - 1, 1)), y, 1, 5)
    return bottom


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

    for name, grow in (("metal1", 0.0), ("psd", 0.03)):
        draw.box(name, -grow, -grow, width + grow, RING + grow)
        draw.box(name, -grow, height - RING - grow, width + grow, height + grow)
        draw.box(name, -grow, -grow, RING + grow, height + grow)
        draw.box(name, width - RING - grow, -grow, width + grow, height + grow)


def pins(draw, plan, width):
    draw.pin("metal1", "vss", Box(snap(width / 2 - 1), 0.1, snap(width / 2 + 1), RING - 0.1))
    draw.pin("metal2", "ibias", plan.ibias_track)
    draw.pin("metal2", "in", plan.in_bar)
    draw.pin("metal2", "vdd", plan.vdd_bar)
    bar = plan.bar_a
    draw.pin("metal1", "out", Box(bar.x0, bar.y0, snap(bar.x0 + 0.4), bar.y1))
    draw.pin("metal1", "vcm", plan.vcm_bar)
