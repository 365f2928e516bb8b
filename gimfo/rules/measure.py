import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from gimfo import kit

LAYER_MAP = Path("libs.tech/klayout/tech/sg13g2.lyp")
DECK_VALUES = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
LATCHUP_LAYERS = ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block")
MN = ("Metal2", "Metal3", "Metal4", "Metal5")
METALS = ("Metal1",) + MN + ("TopMetal2",)

# rule, value name, metals it applies to, where it is not checked
SPACING = (
    ("M1.e", "M1_e", ("Metal1",), None),
    ("M1.f", "M1_f", ("Metal1",), None),
    ("Mn.e", "Mn_e", MN, None),
    ("Mn.f", "Mn_f", MN, None),
    ("TM2.bR", "TM2_bR", ("TopMetal2",), "IND.drawing"),
)


class MeasureError(Exception):
    pass


def kit_values(names):
    # techParams lacks the recommended TM2.bR values, so any name it does not
    # hold is taken from the value file that the kit's DRC deck loads
    params = kit.tech_params()
    path = kit.kit_folder() / DECK_VALUES
    try:
        deck = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"can't read the kit's DRC rule values in {path} ({error})") from None
    values = {}
    for name in names:
        value = params.get(name, deck.get(name))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"the kit has no value for {name}")
        values[name] = float(value)
    return values


def layer_map(names):
    path = kit.kit_folder() / LAYER_MAP
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"can't read the kit's layer map {path} ({error})") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        layer, _, datatype = source.strip().partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            found[name] = (int(layer), int(datatype))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the kit's layer map {path} does not resolve {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_top(path, top):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"can't read {path} as GDS ({error})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise MeasureError(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise MeasureError(f"{path} holds no cells")
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise MeasureError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        raise MeasureError(f"top cell {cell.name} in {path} holds no shapes")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def circle(radius, sides):
    angles = (2 * math.pi * k / sides for k in range(sides))
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles])


def latchup(layout, cell, layers, limit):
    dbu = layout.dbu
    shapes = {name: flat(layout, cell, layer) for name, layer in layers.items()}
    activ, well = shapes["Activ.drawing"], shapes["NWell.drawing"] + shapes["PWell.block"]
    nplus = activ - shapes["pSD.drawing"] - shapes["nSD.block"] - well
    ties = (activ & shapes["pSD.drawing"]) - well - shapes["GatPoly.drawing"]
    reach = round(limit / dbu)

    # inscribed polygon, fine enough that its sag at the limit stays under one database unit
    sides = 8 * math.ceil(math.pi / math.acos(1 - 1 / reach) / 8)

    def beyond(distance):
        grown = ties.minkowski_sum(circle(distance, sides)) if distance > 0 else ties
        return nplus - grown

    if nplus.is_empty():
        return [], "none found (no N+ area outside an n-well)"
    if ties.is_empty():
        return [("N+ area", polygon.bbox()) for polygon in nplus.each()], "no substrate tie"
    violations = [("N+ area", polygon.bbox()) for polygon in beyond(reach).each()]

    # greatest distance, by bisection to one database unit
    extent = (nplus + ties).bbox()
    near, far = 0, 2 * math.ceil(math.hypot(extent.width(), extent.height()))
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(middle).is_empty():
            far = middle
        else:
            near = middle
    return violations, f"{far * dbu:.3f} um from N+ to the nearest substrate tie (at most {limit:g} um)"


def spacing(layout, cell, layers, metals, exempt, value, width, run):
    dbu = layout.dbu
    space, half, least_run = round(value / dbu), round(width / dbu / 2), round(run / dbu) + 1
    if 2 * half != round(width / dbu):
        raise MeasureError(f"a width limit of {width:g} um is not an even number of database units")
    violations, least = [], None
    for metal in metals:
        drawn = flat(layout, cell, layers[f"{metal}.drawing"])
        wide = drawn - flat(layout, cell, layers[exempt]) if exempt else drawn
        wide = wide.sized(-half).sized(half)

        # unshielded, as the wide part's own edges would shield a wide neighbour;
        # the search reaches twice the rule so that a clean layout still shows its least spacing
        pairs = drawn.separation_check(wide, 2 * space, False, db.Metrics.Projection, None, least_run, None, False)
        seen = set()
        for pair in pairs.each():
            key = (pair.bbox().to_s(), pair.distance())
            if key in seen:
                continue
            seen.add(key)
            if least is None or pair.distance() < least[0]:
                least = (pair.distance(), metal)
            if pair.distance() < space:
                violations.append((metal, pair.bbox()))
    if least is None:
        return violations, f"none found within {2 * space * dbu:.3f} um"
    return violations, f"{least[0] * dbu:.3f} um on {least[1]} (at least {value:g} um)"


def measure(path, top):
    names = ["LU_b"] + [f"{name}{suffix}" for _, name, _, _ in SPACING for suffix in ("", "_w", "_cr")]
    values = kit_values(names)
    exempt = tuple(layer for *_, layer in SPACING if layer)
    layers = layer_map(LATCHUP_LAYERS + tuple(f"{metal}.drawing" for metal in METALS) + exempt)
    layout, cell = read_top(path, top)

    results = [("LU.b", *latchup(layout, cell, layers, values["LU_b"]))]
    for rule, name, group, exempt in SPACING:
        found = spacing(layout, cell, layers, group, exempt, values[name], values[f"{name}_w"], values[f"{name}_cr"])
        results.append((rule, *found))
    return layout.dbu, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gimfo.rules.measure",
                                     description="LU.b and wide-metal spacing of a GDS's top cell, flattened")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="the cell to measure, where the file has more than one top cell")
    args = parser.parse_args(argv)
    try:
        dbu, results = measure(args.gds, args.top)
    except (MeasureError, kit.KitError) as error:
        print(f"gimfo rules: {error}", file=sys.stderr)
        return 2

    count = 0
    for rule, violations, _ in results:
        for layer, box in violations:
            print(f"{rule}  {layer}  {microns(box, dbu)}")
        count += len(violations)
    return verdict(results, count)


def verdict(results, count):
    for rule, _, worst in results:
        print(f"{rule}  worst  {worst}")
    print(f"FAIL  {count} violation{'s' if count > 1 else ''}" if count else "PASS")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
