import re
from pathlib import Path

import gdstk

from gimfo import kit
from gimfo.views.errors import ViewsError

TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
LAYER_MAP = Path("libs.tech/klayout/tech/sg13g2.map")

# port: (DIRECTION, USE)
PINS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "in": ("INPUT", "SIGNAL"),
    "out": ("OUTPUT", "SIGNAL"),
    "ibias": ("INPUT", "SIGNAL"),
    "vcm": ("OUTPUT", "SIGNAL"),
}


def routing_layers():
    """{LEF name: GDS layer} of the kit's routing metals, from the bottom up."""
    folder = kit.kit_folder()
    tech, mapping = folder / TECH_LEF, folder / LAYER_MAP
    try:
        names = re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\s*;", tech.read_text(), re.M)
        lines = mapping.read_text().splitlines()
    except OSError as error:
        raise ViewsError(f"{error.filename}: can't read the kit's layer names ({error.strerror})") from None
    numbers = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and "NET" in fields[1].split(",") and fields[2].isdigit() and fields[3].isdigit():
            numbers.setdefault(fields[0], (int(fields[2]), int(fields[3])))
    missing = [name for name in names if name not in numbers]
    if not names or missing:
        raise ViewsError(f"{folder / LAYER_MAP}: no GDS layer for {', '.join(missing) or 'any routing layer'}")
    return {name: numbers[name] for name in names}


def nm(value):
    return round(value * 1000)


def edges(polygon, source):
    """The horizontal edges of a Manhattan polygon as (x0, x1, y) in nm."""
    points = [(nm(x), nm(y)) for x, y in polygon.points]
    found = []
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if y0 == y1 and x0 != x1:
            found.append((min(x0, x1), max(x0, x1), y0))
        elif x0 != x1:
            raise ViewsError(f"{source}: a polygon on layer {polygon.layer}/{polygon.datatype} has an oblique edge "
                             f"at ({x0 / 1000:g}, {y0 / 1000:g})")
    return found


def union_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(pair) for pair in merged]


def rectangles(polygons, source):
    """The union of Manhattan polygons as rectangles (x0, y0, x1, y1) in nm, in vertical slabs merged sideways."""
    shapes = [edges(polygon, source) for polygon in polygons]
    xs = sorted({x for shape in shapes for x0, x1, _ in shape for x in (x0, x1)})
    if not xs:
        return []
    slabs = []
    for left, right in zip(xs, xs[1:]):
        middle = (left + right) / 2
        intervals = []
        for shape in shapes:
            ys = sorted(y for x0, x1, y in shape if x0 < middle < x1)
            intervals += zip(ys[0::2], ys[1::2])
        slabs.append((left, union_intervals(intervals)))

    found, running = [], {}
    for left, intervals in slabs + [(xs[-1], [])]:
        for interval in [interval for interval in running if interval not in intervals]:
            found.append((running.pop(interval), interval[0], left, interval[1]))
        for interval in intervals:
            running.setdefault(interval, left)
    return sorted(found, key=lambda box: (box[1], box[0], box[3], box[2]))


def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise ViewsError(f"{path}: missing, drawn by `gimfo layout fvf` (or `make layout`)")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise ViewsError(f"{path}: can't read the layout ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise ViewsError(f"{path}: no cell {cell_name}")
    return cells[cell_name]


def abstract(path, cell_name, ports):
    """The pieces of metal of each port, the other metal by layer and the cell's bounding box, in nm."""
    top = read_layout(path, cell_name)
    (x0, y0), (x1, y1) = top.bounding_box()
    box = (nm(x0), nm(y0), nm(x1), nm(y1))
    layers = routing_layers()
    by_number = {number: name for name, (number, _) in layers.items()}
    flat = top.copy(f"{cell_name}_flat").flatten()

    labels = {}
    for label in top.labels:
        if label.layer in by_number and label.text in ports:
            labels.setdefault(label.text, (by_number[label.layer], label.origin))
    missing = [port for port in ports if port not in labels]
    if missing:
        raise ViewsError(f"{path}: {cell_name} has no label on metal for {', '.join(missing)}")

    pins = {port: {} for port in ports}
    obstructions = {}
    for name, (number, datatype) in layers.items():
        drawn = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
        if not drawn:
            continue
        pieces = gdstk.boolean(drawn, [], "or", precision=1e-4, layer=number, datatype=datatype)
        rest = []
        for piece in pieces:
            owners = [port for port, (layer, point) in labels.items() if layer == name and piece.contain(point)]
            if owners:
                for port in owners:
                    pins[port].setdefault(name, []).append(piece)
            else:
                rest.append(piece)
        if rest:
            obstructions[name] = rectangles(rest, path)
    for port, (layer, point) in labels.items():
        if layer not in pins[port]:
            raise ViewsError(f"{path}: the label {port} at ({point[0]:g}, {point[1]:g}) lies on no {layer}")
    pins = {port: {layer: rectangles(pieces, path) for layer, pieces in found.items()} for port, found in pins.items()}
    return box, pins, obstructions


def microns(value):
    return f"{value / 1000:.3f}"


def lef_text(layout, cell_name, ports):
    box, pins, obstructions = abstract(layout, cell_name, ports)
    x0, y0, x1, y1 = box
    lines = [
        f"# generated by gimfo views fvf from {Path(layout).as_posix()}, do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} ;",
        f"  ORIGIN {microns(-x0)} {microns(-y0)} ;",
        f"  SIZE {microns(x1 - x0)} BY {microns(y1 - y0)} ;",
    ]
    for port in ports:
        direction, use = PINS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, found in pins[port].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {' '.join(map(microns, rect))} ;" for rect in found]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, found in obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {' '.join(map(microns, rect))} ;" for rect in found]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
