import argparse
import contextlib
import os
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from gimfo import kit
from gimfo.rules.measure import MeasureError, layer_map, microns, read_top, verdict

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
DEVICE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "PolyRes.drawing", "RES.drawing", "NWell.drawing", "Cont.drawing")
LABEL_KINDS = ("text", "pin")

# the nets that name the roles; each must be labelled on metal in the top cell
REQUIRED = ("vss", "vdd", "ibias", "out")
KIT_RESISTORS = ("rppd", "rsil", "rhigh")
M3, M4, DUMMY = "M3", "M4", "dummy"


class Unit:
    """The transistors of one Activ island: one instance of a device."""

    def __init__(self, kind, island):
        self.kind = kind
        self.island = island
        self.fingers = []
        self.gates = db.Box()
        self.role = None

    def add(self, gate, nets):
        self.fingers.append(nets)
        self.gates += gate

    @property
    def centre(self):
        # twice the centre, in database units, so that it stays an integer
        return self.gates.left + self.gates.right


@dataclass
class Extraction:
    dbu: float
    units: list
    names: dict
    ibf: set = field(default_factory=set)
    x: set = field(default_factory=set)

    def name(self, net):
        found = sorted(self.names.get(net, ()))
        if net in self.ibf:
            found.append("ibf")
        if net in self.x:
            found.append("x")
        return ",".join(found) if found else "an unlabelled net"

    def on(self, net, label):
        return label in self.names.get(net, ())


def read_labels(layout, cell, layers, l2n, shapes):
    # the labels of the top cell itself, each naming the net of the metal under it
    labels = []
    for metal in METALS:
        for kind in LABEL_KINDS:
            index = layout.find_layer(*layers[f"{metal}.{kind}"])
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append((text.string, metal, text.trans.disp))
    names = {}
    for name, metal, point in labels:
        net = l2n.probe_net(shapes[f"{metal}.drawing"], point)
        if net is None:
            where = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
            raise MeasureError(f"label {name} at {where} on {metal} lies on no {metal} shape")
        names.setdefault(net.cluster_id, set()).add(name)
    return names


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def extract(layout, cell, layers):
    shapes = {name: region(layout, cell, layer) for name, layer in layers.items() if name.endswith(".drawing")}
    activ, well = shapes["Activ.drawing"], shapes["NWell.drawing"]
    # a poly resistor's body is the area of its marker, as the kit's LVS takes it
    body = (shapes["PolyRes.drawing"] + shapes["RES.drawing"]).merged()
    poly = shapes["GatPoly.drawing"] - body
    gate = poly & activ
    diffusion = activ - poly
    gates = {"nmos": gate - well, "pmos": gate & well}
    diffusions = {"nmos": diffusion - well, "pmos": diffusion & well}

    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = [diffusions["nmos"], diffusions["pmos"], poly, shapes["Cont.drawing"]]
    stack = [shapes[f"{name}.drawing"] for pair in zip(METALS, VIAS + (None,)) for name in pair if name]
    for number, layer in enumerate([*conductors, *stack, body, *gates.values()]):
        l2n.register(layer, f"l{number}")
    for kind in ("nmos", "pmos"):
        extractor = db.DeviceExtractorMOS3Transistor(kind.upper())
        l2n.extract_devices(extractor, {"SD": diffusions[kind], "G": gates[kind], "P": poly})
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": poly})
    for layer in conductors + stack:
        l2n.connect(layer)
    for layer in conductors[:3]:
        l2n.connect(shapes["Cont.drawing"], layer)
    l2n.connect(shapes["Cont.drawing"], stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    names = read_labels(layout, cell, layers, l2n, shapes)
    missing = [name for name in REQUIRED if not any(name in found for found in names.values())]
    if missing:
        raise MeasureError(f"no label {', '.join(missing)} on metal in top cell {cell.name}")

    # a unit is an Activ island that holds gates; each gate is a device of the extraction
    islands = {kind: list(activ.interacting(gates[kind]).each()) for kind in gates}
    gate_shapes = {kind: list(gates[kind].each()) for kind in gates}
    units, resistors = {}, []
    circuit = l2n.netlist().top_circuit()
    for device in circuit.each_device():
        terminals = {t.name: device.net_for_terminal(t.id()) for t in device.device_class().terminal_definitions()}
        nets = {name: None if net is None else net.cluster_id for name, net in terminals.items()}
        if device.device_class().name == "RES":
            resistors.append((nets["A"], nets["B"]))
            continue
        kind = device.device_class().name.lower()
        spot = device.trans.disp
        point = db.Point(round(spot.x / layout.dbu), round(spot.y / layout.dbu))
        gate_box = next((p.bbox() for p in gate_shapes[kind] if p.inside(point)), db.Box(point, point))
        key = next((k for k, p in enumerate(islands[kind]) if p.bbox().contains(point) and p.inside(point)), None)
        if key is None:
            continue
        unit = units.setdefault((kind, key), Unit(kind, islands[kind][key].bbox()))
        unit.add(gate_box, (nets["G"], nets["S"], nets["D"]))

    found = Extraction(layout.dbu, sorted(units.values(), key=lambda u: (u.kind, u.centre, u.gates.bottom)), names)

    # ibf lies behind a poly resistor from ibias, x on the gate of the pmos between vdd and out (M2)
    for a, b in resistors:
        if found.on(a, "ibias") and not found.on(b, "ibias"):
            found.ibf.add(b)
        if found.on(b, "ibias") and not found.on(a, "ibias"):
            found.ibf.add(a)
    for unit in found.units:
        if unit.kind == "pmos":
            for gate, source, drain in unit.fingers:
                if any(found.on(a, "vdd") and found.on(b, "out") for a, b in ((source, drain), (drain, source))):
                    found.x.add(gate)
    for unit in found.units:
        unit.role = role(found, unit)
    return found


def role(found, unit):
    if unit.kind != "nmos":
        return None

    def each(test):
        return all(test(gate, {source, drain}) for gate, source, drain in unit.fingers)

    def pair(ends, first, second):
        if len(ends) != 2:
            return False
        a, b = ends
        return first(a) and second(b) or first(b) and second(a)

    def vss(net):
        return found.on(net, "vss")

    def ibias(net):
        return found.on(net, "ibias")

    if each(lambda gate, ends: vss(gate) and all(vss(net) for net in ends)):
        return DUMMY
    if each(lambda gate, ends: ibias(gate) and pair(ends, ibias, vss)):
        return M4
    if each(lambda gate, ends: gate in found.ibf and pair(ends, lambda net: net in found.x, vss)):
        return M3
    return None


def describe(found, unit):
    gates = sorted({found.name(gate) for gate, _, _ in unit.fingers})
    ends = sorted({found.name(net) for _, source, drain in unit.fingers for net in (source, drain)})
    fingers = f"{len(unit.fingers)} fingers, " if len(unit.fingers) > 1 else ""
    return f"{fingers}gate on {' and '.join(gates)}, source and drain on {' and '.join(ends)}"


def rows(units):
    """Units of one kind whose gates overlap in y, each row ordered along x."""
    found = []
    for unit in sorted(units, key=lambda u: (u.kind, u.gates.bottom)):
        last = found[-1] if found else None
        if last and last[0].kind == unit.kind and unit.gates.bottom < max(u.gates.top for u in last):
            last.append(unit)
        else:
            found.append([unit])
    return [sorted(row, key=lambda u: u.centre) for row in found]


def extent(units):
    box = db.Box()
    for unit in units:
        box += unit.island
    return box


def dummies(found, row):
    dbu = found.dbu
    where = f"the nmos row at y {row[0].gates.bottom * dbu:.3f} um ({len(row)} units)"
    missing = []
    violations = []
    for end, unit in (("left", row[0]), ("right", row[-1])):
        if unit.role != DUMMY:
            missing.append(end)
            violations.append((f"{end} end", unit.island, f"not a dummy: {describe(found, unit)}"))
    if not missing:
        return violations, f"dummies at both ends of {where}"
    ends = "either end" if len(missing) == 2 else f"the {missing[0]} end"
    return violations, f"no dummy at {ends} of {where}"


def centroid(found, row, others, counts, tolerance):
    dbu = found.dbu
    violations = []
    mirror = [k for k, unit in enumerate(row) if unit.role in (M3, M4)]
    group = row[mirror[0]:mirror[-1] + 1]
    box = extent(group)
    for unit in others:
        violations.append(("outside the row", unit.island, f"{unit.role} unit outside the nmos row of the mirror"))
    for unit in group:
        if unit.role not in (M3, M4):
            violations.append(("in the group", unit.island, f"not a mirror unit: {describe(found, unit)}"))

    units = {name: [u for u in row if u.role == name] for name in (M3, M4)}
    for name, drawn in units.items():
        if not drawn:
            violations.append((f"no {name}", extent(row), f"no {name} unit in the nmos row"))
        if counts is not None and len(drawn) != counts[name]:
            detail = f"{len(drawn)} {name} units drawn, the netlist has {counts[name]}"
            violations.append((f"{name} count", box, detail))

    pattern = " ".join(unit.role or "other" for unit in group)
    if [u.role for u in group] != [u.role for u in reversed(group)]:
        violations.append(("pattern", box, f"{pattern} is not mirror-symmetric"))
    summary = f"{len(units[M3])} {M3} and {len(units[M4])} {M4} units, {pattern}"
    if not (units[M3] and units[M4]):
        return violations, f"no centroid, {summary}"

    # centroids in database units, exactly
    centres = {name: Fraction(sum(u.centre for u in drawn), 2 * len(drawn)) for name, drawn in units.items()}
    apart = abs(centres[M4] - centres[M3]) * Fraction(dbu).limit_denominator(10 ** 9)
    limit = f"(at most {tolerance:g} um)"
    if apart > Fraction(tolerance).limit_denominator(10 ** 9):
        where = ", ".join(f"{name} at x {float(centres[name]) * dbu:.4f} um" for name in (M4, M3))
        violations.append(("centroids", box, f"{where}, {float(apart):.4f} um apart {limit}"))
    return violations, f"{float(apart):.4f} um between the {M3} and {M4} centroids {limit}, {summary}"


def netlist_counts(path, top):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"can't read the netlist {path} ({error})") from None
    lines = []
    # spice names are case-insensitive
    for line in text.lower().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    circuits, name = {}, None
    for line in lines:
        words = line.split()
        head = words[0]
        if head == ".subckt" and len(words) > 1:
            name = words[1]
            circuits[name] = []
        elif head == ".ends":
            name = None
        elif name is not None and head[0] in "xmr":
            circuits[name].append(words)
    if top.lower() in circuits:
        devices = circuits[top.lower()]
    elif len(circuits) == 1:
        devices = next(iter(circuits.values()))
    else:
        raise MeasureError(f"the netlist {path} has no subcircuit {top}")

    parsed = []
    for words in devices:
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        try:
            count = int(float(params.get("m", "1")))
        except ValueError:
            raise MeasureError(f"the netlist {path} has a count m={params['m']} on {words[0]}") from None
        resistor = words[0].startswith("r") or bool(plain) and plain[-1] in KIT_RESISTORS
        parsed.append((plain[-1] if plain else "", plain[:-1], count, resistor))
    ibf = {nodes[1 - k] for _, nodes, _, resistor in parsed if resistor
           for k in (0, 1) if len(nodes) >= 2 and nodes[k] == "ibias" and nodes[1 - k] != "ibias"}
    x = {nodes[1] for model, nodes, _, _ in parsed if "pmos" in model and len(nodes) == 4 and
         {nodes[0], nodes[2]} == {"vdd", "out"}}
    counts = {M3: 0, M4: 0}
    for model, nodes, count, _ in parsed:
        if "nmos" not in model or len(nodes) != 4:
            continue
        drain, gate, source = nodes[:3]
        ends = {drain, source}
        if gate == "ibias" and ends == {"ibias", "vss"}:
            counts[M4] += count
        elif gate in ibf and len(ends) == 2 and "vss" in ends and (ends - {"vss"}) <= x:
            counts[M3] += count
    return counts


@contextlib.contextmanager
def warnings_to_stderr():
    # KLayout writes its reader's warnings to stdout, which holds the findings only
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def check(path, top, netlist, tolerance):
    names = DEVICE_LAYERS + tuple(f"{name}.drawing" for name in METALS + VIAS)
    names += tuple(f"{metal}.{kind}" for metal in METALS for kind in LABEL_KINDS)
    layers = layer_map(names)
    with warnings_to_stderr():
        layout, cell = read_top(path, top)
    counts = netlist_counts(netlist, cell.name) if netlist is not None else None
    found = extract(layout, cell, layers)
    if tolerance is None:
        tolerance = layout.dbu

    nmos = [row for row in rows(found.units) if row[0].kind == "nmos"]
    held = [sum(u.role in (M3, M4) for u in row) for row in nmos]
    if not any(held):
        raise MeasureError(f"no nmos row in {path} holds a unit of the mirror (M3 or M4)")
    row = nmos[held.index(max(held))]
    others = [u for other in nmos if other is not row for u in other if u.role in (M3, M4)]
    results = [("DUMMY", *dummies(found, row)), ("CENTROID", *centroid(found, row, others, counts, tolerance))]
    return layout.dbu, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gimfo.rules.structure",
                                     description="dummies and common centroid of the mirror row of gimfo_fvf, "
                                                 "measured on a GDS's top cell, flattened")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="the cell to check, where the file has more than one top cell")
    parser.add_argument("--netlist", type=Path, help="a spice netlist whose M3 and M4 unit counts the row must hold")
    parser.add_argument("--tolerance", type=float,
                        help="how far apart the M3 and M4 centroids may lie, in um (one database unit if not given)")
    args = parser.parse_args(argv)
    try:
        dbu, results = check(args.gds, args.top, args.netlist, args.tolerance)
    except (MeasureError, kit.KitError) as error:
        print(f"gimfo structure: {error}", file=sys.stderr)
        return 2

    count = 0
    for rule, violations, _ in results:
        for what, box, detail in violations:
            print(f"{rule}  {what}  {microns(box, dbu)}  {detail}")
        count += len(violations)
    return verdict(results, count)


if __name__ == "__main__":
    sys.exit(main())
