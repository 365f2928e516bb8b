import datetime
import sys
from pathlib import Path

import gdstk

FOLDER = Path(__file__).resolve().parent
STAMP = datetime.datetime(2025, 1, 1)

# gds numbers written out here rather than read from the kit, so that a
# misread layer map in the measurement shows up as a failed case
LAYER = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}


def box(cell, name, x1, y1, x2, y2):
    layer, datatype = LAYER[name]
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))


# latchup
def tie(cell):
    box(cell, "Activ", 0, 0, 1, 1)
    box(cell, "pSD", -0.1, -0.1, 1.1, 1.1)


def lu(*islands):
    def draw(cell):
        tie(cell)
        for start, end in islands:
            box(cell, "Activ", start, 0, end, 1)
    return draw


def diagonal(cell):
    tie(cell)
    box(cell, "Activ", 14.07, 14.07, 15.07, 15.07)


def in_well(cell):
    tie(cell)
    box(cell, "Activ", 29, 0, 30, 1)
    box(cell, "NWell", 28, -1, 31, 2)


def under_gate(cell):
    tie(cell)
    box(cell, "GatPoly", -0.2, -0.2, 1.2, 1.2)
    box(cell, "Activ", 5, 0, 6, 1)


# wide metal
def lines(cell, layer, width, run, space, x=0.0, neighbour=0.2):
    box(cell, layer, x, 0, x + run, width)
    box(cell, layer, x, width + space, x + run, width + space + neighbour)


def metal(layer, width, run, space, neighbour=0.2):
    return lambda cell: lines(cell, layer, width, run, space, neighbour=neighbour)


def two_pairs(*pairs):
    def draw(cell):
        for x, space in pairs:
            lines(cell, "Metal1", 0.31, 1.01, space, x=x)
    return draw


def inductor(cell):
    lines(cell, "TopMetal2", 5.01, 50.01, 4.995, neighbour=2.0)
    box(cell, "IND", -1, -1, 51.01, 6.01)


def both_wide(cell):
    box(cell, "Metal1", 0, 0, 1.01, 0.31)
    box(cell, "Metal1", 0, 0.525, 1.01, 0.835)


# tie at x 0 to 1, so an island ending at x = 1 + d has its far end d from the tie
CASES = {
    "lu_near": lu((19.9, 20.9)),
    "lu_far": lu((20.1, 21.1)),
    "lu_beyond": lu((21.1, 22.1)),
    "lu_diagonal": diagonal,
    "lu_in_well": in_well,
    "lu_under_gate": under_gate,
    "lu_order_ab": lu((21.5, 22.0), (-23.0, -22.5)),
    "lu_order_ba": lu((-23.0, -22.5), (21.5, 22.0)),
    "m1e_0215": metal("Metal1", 0.31, 1.01, 0.215),
    "m1e_0220": metal("Metal1", 0.31, 1.01, 0.22),
    "m1e_narrow": metal("Metal1", 0.30, 1.01, 0.215),
    "m1e_short": metal("Metal1", 0.31, 0.99, 0.215),
    "m1e_both_wide": both_wide,
    "m1e_order_ab": two_pairs((0, 0.20), (10, 0.21)),
    "m1e_order_ba": two_pairs((10, 0.21), (0, 0.20)),
    "m1f_0590": metal("Metal1", 10.01, 10.01, 0.59),
    "m1f_0600": metal("Metal1", 10.01, 10.01, 0.6),
    "m3e_0235": metal("Metal3", 0.395, 1.005, 0.235),
    "m3e_0240": metal("Metal3", 0.395, 1.005, 0.24),
    "m3e_narrow": metal("Metal3", 0.39, 1.005, 0.235),
    "m3e_short": metal("Metal3", 0.395, 1.0, 0.235),
    "m5f_0590": metal("Metal5", 10.01, 10.01, 0.59),
    "m5f_0600": metal("Metal5", 10.01, 10.01, 0.6),
    "tm2_4995": metal("TopMetal2", 5.01, 50.01, 4.995, neighbour=2.0),
    "tm2_5000": metal("TopMetal2", 5.01, 50.01, 5.0, neighbour=2.0),
    "tm2_inductor": inductor,
}


def write(library, folder, name):
    library.write_gds(folder / f"{name}.gds2", timestamp=STAMP)


def main(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        library = gdstk.Library("gimfo_rules")
        draw(library.new_cell(name))
        write(library, folder, name)

    # broken inputs
    write(gdstk.Library("gimfo_rules"), folder, "empty")
    library = gdstk.Library("gimfo_rules")
    library.new_cell("blank")
    write(library, folder, "blank")
    library = gdstk.Library("gimfo_rules")
    for name in ("first", "second"):
        tie(library.new_cell(name))
    write(library, folder, "two_tops")
    whole = (folder / "m1e_0215.gds2").read_bytes()
    (folder / "garbled.gds2").write_bytes(whole[: len(whole) // 2] + b"not a stream record\n" * 8)


if __name__ == "__main__":
    main(*sys.argv[1:])
