import math
from pathlib import Path

import gdstk

from gimfo.design import DesignError, um as length
from gimfo.layout import draw_pcells
from gimfo.layout.assemble import (CONT, COPY_GAP, END_CAP, GRID, ISLAND, MARGIN, METAL1_SPACE, PAD, POLY_PAD,
                                   PSD_ENCLOSURE, REPLICA_GAP, RING, RING_TILE, ROW_GAP, STRAP, TAP, TAP_ENCLOSURE,
                                   TAP_GAP, TAP_INSET, TAP_PITCH, TOPVIA, WELL_ENCLOSURE, WELL_SPACE, Box, Canvas,
                                   Footprint, Mos, centroid_order, gate_bus, mos_cell, resistor_cell, ring, snap,
                                   tap_metal, union)
from gimfo.layout.predict import ModelError, model


def requests(design):
    devices = {}
    for device in design.mos():
        devices[mos_cell(device)] = {
            "pcell": device.model.split("_")[-1],
            "params": {"w": length(device.total_w_um), "l": length(device.l_um), "ng": str(device.fingers)},
        }
    rf = design.devices["rf"]
    devices[resistor_cell(rf)] = {
        "pcell": "rppd",
        "params": {"w": length(rf.w_um), "l": length(rf.l_um), "b": str(rf.bends)},
    }
    cc = design.devices["cc"]
    devices["cmim"] = {"pcell": "cmim", "params": {"w": length(cc.w_um), "l": length(cc.l_um)}}
    devices["ptap"] = {"pcell": "ptap1", "params": {"w": length(RING_TILE), "l": length(RING)}}
    devices["ntap"] = {"pcell": "ntap1", "params": {"w": length(TAP), "l": length(TAP)}}
    return [{"name": name, **entry} for name, entry in devices.items()]


def place_devices(design, folder):
    return draw_pcells(requests(design), folder)


def build_fvf(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    request, devices = place_devices(design, folder)
    layout = assemble(design, devices, folder / "gimfo_fvf.gds")
    return [request, devices, layout]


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

        # cf along the ring's bottom
        self.cf = self.line(["cf"] * devices["cf"].units, snap(RING + MARGIN + 0.2), snap(RING + 0.8))
        cf_top = max(m.activ.y1 for m in self.cf)
        self.cf_strip = (snap(cf_top + END_CAP), snap(cf_top + 0.56))
        self.cf_y = snap(cf_top + 0.37)
        self.vss_bar = (snap(cf_top + 0.85), snap(cf_top + 1.35))

        # nmos row levels
        self.row_y = snap(self.vss_bar[1] + 0.6)
        heights = [self.footprint(r).extent("activ") for r in self.left_roles + self.right_roles]
        self.row_top = snap(self.row_y + max(b.y1 - b.y0 for b in heights))
        self.bus = (snap(self.row_top + END_CAP), snap(self.row_top + 0.50))
        self.ibias_y = snap(self.row_top + 1.00)
        self.x_y = snap(self.row_top + 1.65)
        self.band_y = snap(self.row_top + 2.70)
        left = self.line(self.left_roles, snap(RING + MARGIN + 0.2 + shift))
        m3r = [m for m in left if m.role == "m3r"]

        # vdd well: n-tap, m2r over m3r, then m2
        vdd_x0 = snap(RING + MARGIN)
        vdd_tap = Box(snap(vdd_x0 + TAP_ENCLOSURE), self.band_y, snap(vdd_x0 + TAP_ENCLOSURE + TAP),
                      snap(self.band_y + TAP))
        low = snap(vdd_tap.x1 + TAP_GAP)
        m2r = self.copies("m2r", devices["m2r"].units, low)
        target = snap(low + m3r[0].drains[0].cx - m2r[-1].columns[-1].cx)
        lag = low - target
        self.m2r = self.copies("m2r", devices["m2r"].units, max(low, target))
        self.m2 = self.copies("m2", devices["m2"].units, snap(self.m2r[-1].activ.x1 + REPLICA_GAP))
        self.vdd_taps = [vdd_tap]
        vdd_x1 = snap(self.m2[-1].activ.x1 + WELL_ENCLOSURE)
        if self.m2[-1].activ.x1 - vdd_tap.x0 > TAP_PITCH:
            x = snap(self.m2[-1].activ.x1 + TAP_GAP)
            self.vdd_taps.append(Box(x, self.band_y, snap(x + TAP), snap(self.band_y + TAP)))
            vdd_x1 = snap(x + TAP + TAP_INSET)
        self.vdd_well = Box(vdd_x0, snap(self.band_y - WELL_ENCLOSURE), vdd_x1,
                            snap(max(vdd_tap.y1 + TAP_ENCLOSURE,
                                     max(m.activ.y1 for m in self.m2 + self.m2r) + WELL_ENCLOSURE)))

        # m1 well
        m1_x0 = snap(self.vdd_well.x1 + WELL_SPACE)
        self.m1 = self.copies("m1", devices["m1"].units, snap(m1_x0 + WELL_ENCLOSURE))
        m1_x1 = snap(max(self.m1[-1].activ.x1 + WELL_ENCLOSURE, m1_x0 + 2 * TAP_INSET + TAP))
        self.m1_top = max(m.activ.y1 for m in self.m1)

        # m1r well, its first drain over m5r's, and m6r beside m1r
        m1r = self.copies("m1r", devices["m1r"].units, 0.0)
        m6r = self.copies("m6r", devices["m6r"].units, snap(m1r[-1].activ.x1 + REPLICA_GAP))
        width = m6r[-1].activ.x1 - m1r[0].activ.x0
        low = snap(m1_x1 + WELL_SPACE + max(WELL_ENCLOSURE, (TAP + 2 * TAP_INSET - width) / 2))
        start = snap(left[-1].activ.x1 + ROW_GAP)
        right = self.line(self.right_roles, start)
        target = snap(right[0].drains[0].cx - m1r[0].drains[0].cx)
        if target < low:
            right = self.line(self.right_roles, snap(start + low - target))
            target = low
        self.row = left + right
        self.m1r = self.copies("m1r", devices["m1r"].units, target)
        self.m6r = self.copies("m6r", devices["m6r"].units, snap(self.m1r[-1].activ.x1 + REPLICA_GAP))
        self.m1r_top = max(m.activ.y1 for m in self.m1r + self.m6r)

        # taps above m1 and m1r
        self.tap_y = snap(max(self.m1_top, self.m1r_top) + 0.8)
        self.m1_taps = self.tap_row(m1_x0 + TAP_INSET, m1_x1 - TAP_INSET)
        self.m1_well = Box(m1_x0, snap(self.band_y - WELL_ENCLOSURE), m1_x1, snap(self.tap_y + TAP + TAP_ENCLOSURE))
        span = Box(self.m1r[0].activ.x0, 0, self.m6r[-1].activ.x1, 0)
        self.m1r_taps = self.tap_row(min(span.x0, span.cx - TAP / 2), max(span.x1, span.cx + TAP / 2))
        self.m1r_well = Box(snap(min(span.x0 - WELL_ENCLOSURE, self.m1r_taps[0].x0 - TAP_INSET)), self.m1_well.y0,
                            snap(max(span.x1 + WELL_ENCLOSURE, self.m1r_taps[-1].x1 + TAP_INSET)), self.m1_well.y1)
        return lag

    def tap_row(self, x0, x1):
        count = max(1, math.ceil((x1 - x0) / TAP_PITCH))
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
        return [self.m2r, self.m2, self.m1, self.m1r + self.m6r]

    def outline(self, ntap, rppd, cmim):
        """The band's levels, the out bar, the places of rf and cc and the cell's width and height, from the
        footprints alone, so that the sizing predicts the drawn box with the same rules (gimfo.layout.predict)."""
        self.ntap, self.rppd, self.cmim = ntap, rppd, cmim
        self.vdd_y = snap(self.band_y + max(m.activ.y1 - m.activ.y0 for m in self.m2 + self.m2r) + 0.35)
        drain_y = snap(self.vdd_y + PAD[1] / 2 + 0.30)
        self.drain_bar = (drain_y, snap(drain_y + 0.40))
        self.sr_y = snap(self.tap_y + TAP + 0.5)
        self.stack_y = snap(max(self.m1_top, self.m1r_top) + 0.55)
        self.gap_x = snap((self.vdd_well.x1 + self.m1_well.x0) / 2)
        sources = [c for d in self.m1 for c in d.sources]
        last = tap_metal(ntap, self.m1_taps[-1])
        self.out_bar = Box(snap(self.gap_x - 0.2), snap(self.m1_top + 0.3), snap(max(sources[-1].x1, last.x1)),
                           last.y1)

        # cc over the row's middle
        half = (cmim.extent("metal5").x1 - cmim.extent("metal5").x0) / 2
        middle = (RING + self.row[-1].activ.x1) / 2
        middle = min(max(middle, self.out_bar.x0 + 1.5 - half), self.out_bar.x1 - 1.5 + half)
        self.island_x = snap(max(middle, RING + 0.3 + half))
        bottom, upper = cmim.extent("metal5"), cmim.extent("topmetal1")
        self.cc_at = (snap(self.island_x - upper.cx), snap(self.x_y + ISLAND / 2 + 0.6 - bottom.y0))
        self.capacitor = bottom.moved(*self.cc_at)

        # rf above the vdd well, or above all wells and the sr line where it can't
        # fit left of the m1 well
        extent = union(box.turned() for key in rppd.shapes for box in rppd.shapes[key])
        dx = snap(RING + MARGIN - extent.x0)
        dy = snap(max(self.vdd_well.y1, self.drain_bar[1]) + 0.8 - extent.y0)
        if extent.x1 + dx >= self.m1_well.x0 - 1.0:
            dy = snap(max(self.m1_well.y1, self.sr_y + 0.5) + 1.0 - extent.y0)
        self.rf_at = (dx, dy)
        self.rf = extent.moved(dx, dy)

        rf, capacitor = self.rf, self.capacitor
        self.width = snap(max(self.row[-1].activ.x1 + 0.8, self.cf[-1].activ.x1 + 0.8, self.m1r_well.x1 + MARGIN,
                              rf.x1 + MARGIN, capacitor.x1 + 0.3) + RING)
        self.height = snap(max(self.m1_well.y1 + MARGIN, rf.y1 + MARGIN, capacitor.y1 + 0.3) + RING)
        # the ring's pSD, drawn PSD_ENCLOSURE past its metal, is the cell's outermost shape
        self.box = Box(-PSD_ENCLOSURE, -PSD_ENCLOSURE, snap(self.width + PSD_ENCLOSURE),
                       snap(self.height + PSD_ENCLOSURE))
        return self


ROLES = ("m1", "m2", "m3", "m4", "m1r", "m2r", "m3r", "m5r", "m6r", "cf")


def floorplan(design, cells):
    """The floorplan and outline of a design point over its PCells, a dict of cells by the names that
    requests gives them."""
    footprints = {name: Footprint(cells[mos_cell(design.devices[name])]) for name in ROLES}
    return Floorplan(design, footprints).outline(Footprint(cells["ntap"]),
                                                 Footprint(cells[resistor_cell(design.devices["rf"])]),
                                                 Footprint(cells["cmim"]))


def assemble(design, devices_path, output):
    source = gdstk.read_gds(str(devices_path))
    cells = {cell.name: cell for cell in source.cells}
    plan = floorplan(design, cells)

    top = gdstk.Cell("gimfo_fvf")
    draw = Canvas(top)
    mos = plan.cf + plan.row + plan.m2r + plan.m2 + plan.m1 + plan.m1r + plan.m6r
    for device in mos:
        top.add(device.reference())

    ntap = plan.ntap
    row_wiring(draw, plan, design.path)
    filter_wiring(draw, plan)
    band_wiring(draw, plan, ntap)
    x_node(draw, plan)
    wells(draw, plan, ntap, top)
    place_filter(draw, plan, plan.rppd, top)
    place_capacitor(draw, plan, plan.cmim, top, design.path)

    width, height = plan.width, plan.height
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

    # dummies to vss
    for dummy in (m for m in row if m.role == "dummy"):
        draw.box("metal1", dummy.columns[0].x0, floor, dummy.columns[-1].x1, plan.row_y)
        for gate in dummy.gates:
            half = max(gate.x1 - gate.x0, POLY_PAD) / 2
            draw.box("poly", gate.cx - half, gate.y0 - POLY_PAD, gate.cx + half, gate.y0)
            draw.square("cont", gate.cx, gate.y0 - POLY_PAD / 2, CONT)

    # ibf gate bus, split at m4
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

    # ibf contacts clear of drains
    spots = []
    for run in (r for r in runs if r):
        rising = [c for unit in run for c in unit.drains]
        found = [g.cx for unit in run for g in unit.gates
                 if all(abs(g.cx - c.cx) >= PAD[1] / 2 + METAL1_SPACE + (c.x1 - c.x0) / 2 for c in rising)]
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

    # m4 diode poly
    for unit in (m for m in active if m.role == "m4"):
        x0 = min(g.x0 for g in unit.gates)
        x1 = max([g.x1 for g in unit.gates] + [c.cx + POLY_PAD / 2 for c in unit.drains])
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

    # xr over replica sinks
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
    # cf to the ring
    for device in plan.cf:
        for column in device.columns:
            draw.box("metal1", column.x0, RING - 0.1, column.x1, column.y0)

    # cf gates to ibf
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


def band_wiring(draw, plan, ntap):
    # one pSD covers each device's copies and gate bus, as the PCells' own
    # would leave gaps too narrow
    for group in plan.pmos_groups():
        implant = union(box.moved(m.dx, m.dy) for m in group for box in m.footprint.boxes("psd"))
        draw.box("psd", implant.x0, plan.band_y - 0.68, implant.x1, implant.y1)

    pad_y = snap(plan.band_y - 0.35)
    strip = (snap(pad_y - PAD[1] / 2), snap(pad_y + PAD[1] / 2))
    vdd_y, gap_x = plan.vdd_y, plan.gap_x

    # m2 gates on x
    for device in plan.m2:
        gate_bus(draw, device, device.columns)
        draw.box("metal1", device.columns[0].cx - PAD[1] / 2, strip[0], device.columns[-1].cx + PAD[1] / 2, strip[1])
    draw.box("metal1", plan.m2[0].columns[0].cx, strip[0], gap_x + 0.15, strip[1])

    # m2r gates on xr
    for device in plan.m2r:
        gate_bus(draw, device, device.columns)
    plan.xr_x = snap(plan.m2r[0].columns[0].cx - 0.6)
    draw.box("metal1", plan.xr_x - PAD[1] / 2, strip[0], plan.m2r[-1].columns[-1].cx + PAD[1] / 2, strip[1])
    draw.via(plan.xr_x, pad_y, 1, 3)

    # vdd bar
    for device in plan.m2r + plan.m2:
        for column in device.sources:
            draw.box("metal1", column.x0, column.y1, column.x1, vdd_y)
            draw.via(column.cx, vdd_y)
    sources = [c for d in plan.m2r + plan.m2 for c in d.sources]
    ends = [c.cx for c in sources] + [t.cx for t in plan.vdd_taps]
    draw.box("metal2", min(ends) - PAD[2] / 2, vdd_y - PAD[2] / 2, max(ends) + PAD[2] / 2, vdd_y + PAD[2] / 2)
    plan.vdd_bar = Box(min(ends), snap(vdd_y - PAD[2] / 2), max(ends), snap(vdd_y + PAD[2] / 2))

    # m2 drains to out
    drains = [c for d in plan.m2 for c in d.drains]
    for column in drains:
        draw.box("metal1", column.x0, column.y1, column.x1, plan.drain_bar[1])
    plan.m2_out_bar = Box(drains[0].x0, plan.drain_bar[0], snap(gap_x + 0.2), plan.drain_bar[1])
    draw.rect("metal1", plan.m2_out_bar)

    # m2r drains to sr
    drains = [c for d in plan.m2r for c in d.drains]
    for column in drains:
        draw.box("metal1", column.x0, column.y1, column.x1, plan.drain_bar[1])
    sr_x = drains[-1].cx
    draw.box("metal1", drains[0].cx - PAD[1] / 2, plan.drain_bar[0], sr_x + PAD[1] / 2, plan.drain_bar[1])
    draw.via(sr_x, (plan.drain_bar[0] + plan.drain_bar[1]) / 2)
    draw.box("metal2", sr_x - PAD[2] / 2, (plan.drain_bar[0] + plan.drain_bar[1]) / 2, sr_x + PAD[2] / 2, plan.sr_y)

    # m1 to in, x and out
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
    out_bar = plan.out_bar
    draw.rect("metal1", out_bar)
    draw.box("metal1", gap_x - 0.2, plan.drain_bar[0], gap_x + 0.2, out_bar.y0 + 0.4)

    # m1r to vcm
    for device in plan.m1r:
        gate_bus(draw, device, device.drains)
        for column in device.drains:
            draw.box("metal1", column.x0, plan.x_y, column.x1, column.y0)
    drains = [c for d in plan.m1r for c in d.drains] + [c for m in plan.row if m.role == "m5r" for c in m.drains]
    plan.vcm_bar = Box(snap(min(c.cx for c in drains) - PAD[1] / 2), snap(plan.x_y - PAD[1] / 2),
                       snap(max(c.cx for c in drains) + PAD[1] / 2), snap(plan.x_y + PAD[1] / 2))
    draw.rect("metal1", plan.vcm_bar)

    # m6r diode on xr
    for device in plan.m6r:
        gate_bus(draw, device, device.drains)
        for column in device.drains:
            draw.box("metal1", column.x0, strip[0], column.x1, column.y0)
    drains = [c for d in plan.m6r for c in d.drains]
    draw.box("metal1", drains[0].cx - PAD[1] / 2, strip[0], drains[-1].cx + PAD[1] / 2, strip[1])
    draw.via(drains[0].cx, pad_y, 1, 3)
    draw.box("metal3", plan.xr_x, pad_y - 0.15, drains[0].cx, pad_y + 0.15)

    # m1r and m6r sources and the well taps to sr
    for device in plan.m1r + plan.m6r:
        for column in device.sources:
            draw.box("metal1", column.x0, column.y1, column.x1, snap(plan.m1r_top + 0.35))
    sources = [c for d in plan.m1r + plan.m6r for c in d.sources]
    first, last = tap_metal(ntap, plan.m1r_taps[0]), tap_metal(ntap, plan.m1r_taps[-1])
    sr_bar = Box(snap(min(sources[0].x0, first.x0)), snap(plan.m1r_top + 0.3), snap(max(sources[-1].x1, last.x1)),
                 snap(plan.sr_y + PAD[1] / 2))
    draw.rect("metal1", sr_bar)
    draw.via(sr_bar.cx, plan.sr_y)
    draw.box("metal2", sr_x - PAD[2] / 2, plan.sr_y - PAD[2] / 2, sr_bar.cx + PAD[2] / 2, plan.sr_y + PAD[2] / 2)


def x_node(draw, plan):
    sinks = sorted(c.cx for m in plan.row if m.role == "m3" for c in m.drains)
    drains = [c.cx for d in plan.m1 for c in d.drains]

    # x bar over m1 and sinks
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
    for well in (plan.m1_well, plan.m1r_well, plan.vdd_well):
        draw.rect("nwell", well)
    activ = ntap.extent("activ")
    for tap in plan.m1_taps + plan.m1r_taps + plan.vdd_taps:
        top.add(gdstk.Reference(ntap.cell, (snap(tap.x0 - activ.x0), snap(tap.y0 - activ.y0))))
        draw.rect("metal1", tap_metal(ntap, tap))

    # vdd taps to vdd bar
    for tap in plan.vdd_taps:
        metal = tap_metal(ntap, tap)
        draw.box("metal1", metal.x0, metal.y0, metal.x1, plan.vdd_bar.cy + PAD[1] / 2)
        draw.via(tap.cx, plan.vdd_bar.cy)


def place_filter(draw, plan, rppd, top):
    ends = sorted((box.turned() for box in rppd.boxes("metal1")), key=lambda b: (b.cx, b.cy))
    dx, dy = plan.rf_at
    top.add(gdstk.Reference(rppd.cell, (dx, dy), rotation=-math.pi / 2))
    ends = [end.moved(dx, dy) for end in ends]
    if abs(ends[-1].cx - ends[0].cx) < 1.0:
        ends.sort(key=lambda b: b.cy)

    # ibf and ibias on metal4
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


def place_capacitor(draw, plan, cmim, top, path):
    bottom, upper = cmim.extent("metal5"), cmim.extent("topmetal1")
    island_x, island_y = plan.island_x, plan.x_y
    dx, dy = plan.cc_at
    top.add(gdstk.Reference(cmim.cell, (dx, dy)))
    bottom, upper = bottom.moved(dx, dy), upper.moved(dx, dy)

    # top plate to x
    draw.via(island_x, island_y, 2, 5)
    draw.square("metal5", island_x, island_y, ISLAND)
    draw.square("topvia1", island_x, island_y, TOPVIA)
    draw.box("topmetal1", island_x - STRAP / 2, island_y - STRAP / 2, island_x + STRAP / 2, upper.y0 + 0.5)

    # bottom plate to out
    for bar, y in ((plan.out_bar, plan.stack_y), (plan.m2_out_bar, plan.m2_out_bar.cy)):
        x0, x1 = max(bar.x0, bottom.x0) + 0.5, min(bar.x1, bottom.x1) - 0.5
        if x1 >= x0 and bottom.y0 + 0.5 < y < bottom.y1 - 0.5:
            break
    else:
        # a plate that stops short of both bars reaches the out bar on a metal5 strap
        bar, y = plan.out_bar, plan.stack_y
        x0, x1 = max(bar.x0, bottom.x0) + 0.5, min(bar.x1, bottom.x1) - 0.5
        if x1 < x0:
            raise DesignError(path, "device.cc", "no out bar lies under the bottom plate")
        draw.box("metal5", x0 - PAD[5] / 2, bottom.y1, x1 + PAD[5] / 2, y + PAD[5] / 2)
    count = min(4, int((x1 - x0) / 1.5) + 1)
    for k in range(count):
        draw.via(snap(x0 + k * (x1 - x0) / max(count - 1, 1)), y, 1, 5)
    return bottom


def pins(draw, plan, width):
    draw.pin("metal1", "vss", Box(snap(width / 2 - 1), 0.1, snap(width / 2 + 1), RING - 0.1))
    draw.pin("metal2", "ibias", plan.ibias_track)
    draw.pin("metal2", "in", plan.in_bar)
    draw.pin("metal2", "vdd", plan.vdd_bar)
    bar = plan.out_bar
    draw.pin("metal1", "out", Box(bar.x0, bar.y0, snap(bar.x0 + 0.4), bar.y1))
    draw.pin("metal1", "vcm", plan.vcm_bar)


def predict_box(design):
    """The predicted bounding box of the drawn gimfo_fvf: its width and height in um and its area in um2."""
    cells = {}
    for entry in requests(design):
        try:
            cells[entry["name"]] = model(entry)
        except ModelError as error:
            raise DesignError(design.path, entry["name"], f"can't predict the drawn area: {error}") from None
    box = floorplan(design, cells).box
    width, height = box.x1 - box.x0, box.y1 - box.y0
    return {"width_um": round(width, 4), "height_um": round(height, 4), "area_um2": round(width * height, 6)}
