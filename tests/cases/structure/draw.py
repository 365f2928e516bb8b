import datetime
import sys
from pathlib import Path

import gdstk

FOLDER = Path(__file__).resolve().parent
STAMP = datetime.datetime(2025, 1, 1)

# gds numbers written out here rather than read from the kit, so that a
# misread layer map in the check shows up as a failed case
LAYER = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "PolyRes": (128, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
}
TEXT = 25

# one Metal2 track a net, at this height; the row's units stand below them
TRACK = {"vss": 3.0, "ibias": 3.6, "ibf": 4.2, "x": 4.8, "vcm": 5.4, "vdd": 6.0, "out": 6.6}
LABELLED = ("vss", "ibias", "vcm", "vdd", "out")
PITCH = 1.6

# gate, left and right diffusion of each kind of unit; None leaves the gate open
UNIT = {
    "D": ("vss", "vss", "vss"),
    "M3": ("ibf", "vss", "x"),
    "M4": ("ibias", "vss", "ibias"),
    "R": ("ibf", "vss", "vcm"),
    "Dopen": (None, "vss", "vss"),
    "Dibf": ("ibf", "vss", "vss"),
}


def box(cell, name, x1, y1, x2, y2):
    layer, datatype = LAYER[name]
    cell.add(gdstk.rectangle((round(x1, 4), round(y1, 4)), (round(x2, 4), round(y2, 4)), layer=layer,
                             datatype=datatype))


def square(cell, name, x, y, side):
    box(cell, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def riser(cell, x, y, net):
    # Metal1 from y up to the net's track, and a Via1 onto it
    box(cell, "Metal1", x - 0.1, y, x + 0.1, TRACK[net] + 0.15)
    square(cell, "Via1", x, TRACK[net], 0.2)


def unit(cell, x, nets):
    """A one-finger transistor with its Activ's lower left corner at (x, 0)."""
    gate, left, right = nets
    box(cell, "Activ", x, 0, x + 1.2, 1.0)
    box(cell, "GatPoly", x + 0.5, -0.2, x + 0.7, 1.6)
    for spot, net in ((x + 0.2, left), (x + 1.0, right)):
        square(cell, "Cont", spot, 0.5, 0.16)
        riser(cell, spot, 0.3, net)
    if gate is not None:
        square(cell, "Cont", x + 0.6, 1.4, 0.16)
        riser(cell, x + 0.6, 1.25, gate)


def resistor(cell, x):
    # a poly resistor from ibias to ibf: GatPoly heads on either end of a PolyRes body
    box(cell, "PolyRes", x - 0.25, 3.75, x + 0.25, 4.05)
    for net, y0 in (("ibias", 3.45), ("ibf", 4.05)):
        box(cell, "GatPoly", x - 0.25, y0, x + 0.25, y0 + 0.3)
        square(cell, "Cont", x, TRACK[net], 0.16)
        square(cell, "Metal1", x, TRACK[net], 0.3)
        square(cell, "Via1", x, TRACK[net], 0.2)


def circuit(cell, roles, shifts=None, order=1, labels=LABELLED):
    """A row of units, the resistor at its left, M2 (gate x, vdd to out) in an n-well at its right.

    shifts moves the unit at a position by a distance in um; order -1 draws the row from the right."""
    shifts = shifts or {}
    spots = [(k * PITCH + shifts.get(k, 0.0), role) for k, role in enumerate(roles)]
    for x, role in spots[::order]:
        unit(cell, x, UNIT[role])
    resistor(cell, -2.0)
    pmos = len(roles) * PITCH + 1.0
    box(cell, "NWell", pmos - 0.4, -0.6, pmos + 1.6, 1.8)
    unit(cell, pmos, ("x", "vdd", "out"))
    for net, y in TRACK.items():
        box(cell, "Metal2", -3.0, y - 0.15, pmos + 1.6, y + 0.15)
        if net in labels:
            cell.add(gdstk.Label(net, (-2.8, y), layer=LAYER["Metal2"][0], texttype=TEXT))


def case(roles, **options):
    return lambda cell: circuit(cell, roles.split(), **options)


MIRROR = "M3 M3 M4 M3 M3 M4 M3 M3"

CASES = {
    "row_ok": case("D M3 M4 M4 M3 D"),
    "no_left_ab": case("R M3 M4 M4 M3 D"),
    "no_left_ba": case("R M3 M4 M4 M3 D", order=-1),
    "no_right_ab": case("D M3 M4 M4 M3 R"),
    "no_right_ba": case("D M3 M4 M4 M3 R", order=-1),
    "dummy_gate_open": case("Dopen M3 M4 M4 M3 D"),
    "dummy_gate_ibf": case("D M3 M4 M4 M3 Dibf"),
    "cc_exact": case(f"D {MIRROR} D"),
    "cc_shifted": case("D M3 M3 M3 M4 M3 M3 M4 M3 D"),
    "cc_at_tolerance": case(f"D {MIRROR} D", shifts={6: 0.002}),
    "cc_past_tolerance": case(f"D {MIRROR} D", shifts={6: 0.003}),
    "cc_split": case("D M3 M4 R M4 M3 D"),
    "no_mirror": case("D R R D"),
    "no_vss_label": case("D M3 M4 M4 M3 D", labels=("ibias", "vcm", "vdd", "out")),
}

# the netlists of cc_exact: its counts, and one M3 unit more
NETLIST = """* {name}: the mirror of tests/cases/structure/cc_exact.gds2
.subckt cc_exact vdd vss out ibias vcm
{m3}
XM4_1 ibias ibias vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM4_2 ibias ibias vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM2 out x vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
XRF ibias ibf vss rppd w=0.5u l=0.3u b=0
.ends cc_exact
"""


def write(library, folder, name):
    library.write_gds(folder / f"{name}.gds2", timestamp=STAMP)


def main(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        library = gdstk.Library("gimfo_structure")
        draw(library.new_cell(name))
        write(library, folder, name)

    for name, count in (("cc_exact", 6), ("cc_count", 7)):
        m3 = "\n".join(f"XM3_{k + 1} x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1" for k in range(count))
        (folder / f"{name}.spice").write_text(NETLIST.format(name=name, m3=m3))

    # broken inputs
    write(gdstk.Library("gimfo_structure"), folder, "empty")
    whole = (folder / "row_ok.gds2").read_bytes()
    (folder / "garbled.gds2").write_bytes(whole[: len(whole) // 2] + b"not a stream record\n" * 8)


if __name__ == "__main__":
    main(*sys.argv[1:])
