# each pcell is modelled by the boxes that the kit's pcell code draws on the layers the floorplan
# reads, so the floorplan runs over these models as over the cells that klayout draws
import math
import re

import gdstk

from gimfo import kit
from gimfo.layout.assemble import LAYER

# the kit's layers that the models draw beside the ones the floorplan names
KIT_LAYER = {**LAYER, "metal1.pin": (8, 2), "salblock": (28, 0), "mim": (36, 0), "heatres": (52, 0),
             "extblock": (111, 0), "polyres": (128, 0)}
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3}


class ModelError(Exception):
    pass


def um(text):
    """A PCell parameter such as '72.16u' in um."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", str(text).strip())
    if match is None:
        raise ModelError(f"can't read the PCell size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def grid_fix(value):
    """The kit's GridFix: down to its grid, with its epsilon."""
    grid = kit.rule("grid")
    return math.floor(value / grid + kit.rule("epsilon1")) * grid


class Drawing:
    """Rectangles by layer, as a gdstk cell that gimfo.layout.assemble.Footprint reads like a KLayout one."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = KIT_LAYER[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=number, datatype=datatype))


def mos(name, kind, w, l, ng):
    """nmos_code.py and pmos_code.py: Activ, the Metal1 columns, the gates, and pSD and NWell of a pmos,
    for the total width w and gate length l in um over ng gates."""
    r = kit.rule
    eps = r("epsilon1")
    size, space, over = r("Cnt_a"), r("Cnt_b"), r("Cnt_c")
    endcap, metal_over = r("M1_c1"), r("M1_c")
    gate_over = r("Gat_c")
    gate_gap = r("Cnt_f")
    if kind == "nmos" and endcap < metal_over:
        endcap = metal_over
    contact_min = 2 * over + size

    w = grid_fix(w / ng)
    l = grid_fix(l)
    if w < contact_min - eps:
        # the PCell moves its contacts and gates about for fingers narrower than a contact
        raise ModelError(f"a finger of {w:g} um is narrower than a contact, which the model leaves out")
    pitch = size + space
    if kind == "nmos":
        count = math.floor((w - 2 * over + space) / pitch + eps)
    else:
        count = math.floor((w - 2 * over + space - 2 * endcap) / pitch + eps)
    count = count or 1
    y = over + grid_fix((w - 2 * over - count * size - (count - 1) * space) / 2)
    y0, y1 = min(y - endcap, 0), max(y + size + (count - 1) * pitch + endcap, w)

    draw = Drawing(name)
    x = over
    for finger in range(ng + 1):
        if finger:
            gate = x + size + gate_gap
            draw.rect("poly", gate, -gate_over, gate + l, w + gate_over)
            x = gate + l + gate_gap
        draw.rect("metal1", x - metal_over, y0, x + size + metal_over, y1)
        draw.rect("activ", x - over, 0, x + size + over, size + 2 * over)
    end = x + size + over
    draw.rect("activ", 0, 0, end, w)
    if kind == "pmos":
        implant, beyond = r("pSD_c"), r("pSD_i")
        draw.rect("psd", -implant, -beyond, end + implant, w + beyond)
        well = r("NW_c")
        draw.rect("nwell", -well, -well, end + well, w + well)
    return draw.cell


def contact_box(w, l):
    """geometry.py DrawContArray over (0, 0, w, l): the box of its contacts."""
    r = kit.rule
    size, space, over, eps = r("Cnt_a"), r("Cnt_b"), r("Cnt_c"), r("epsilon1")
    across = math.floor((w - 2 * over + space + eps) / (size + space))
    along = math.floor((l - 2 * over + space + eps) / (size + space))
    if across >= r("Cnt_b1_nr") and along >= r("Cnt_b1_nr"):
        space = r("Cnt_b1")
        across = math.floor((w - 2 * over + space + eps) / (size + space))
        along = math.floor((l - 2 * over + space + eps) / (size + space))
    if across < 1 or along < 1:
        raise ModelError(f"a tap of {w:g} x {l:g} um holds no contact")
    x = grid_fix((w - (across * (size + space) - space + 2 * over)) / 2) + over
    y = grid_fix((l - (along * (size + space) - space + 2 * over)) / 2) + over
    return x, y, x + across * size + (across - 1) * space, y + along * size + (along - 1) * space


def ntap(name, w, l):
    """ntap1_code.py: Activ, Metal1 and NWell."""
    x0, y0, x1, y1 = contact_box(w, l)
    metal, endcap, well = kit.rule("M1_c"), kit.rule("M1_c1"), kit.rule("NW_e")
    draw = Drawing(name)
    draw.rect("metal1", x0 - metal, y0 - metal - endcap, x1 + metal, y1 + metal + endcap)
    draw.rect("activ", 0, 0, w, l)
    draw.rect("nwell", -well, -well, w + well, l + well)
    draw.rect("nwell", 0, 0, w, l)
    return draw.cell


def ptap(name, w, l):
    """ptap1_code.py: Activ, Metal1 with its pin box, and pSD."""
    x0, y0, x1, y1 = contact_box(w, l)
    endcap, implant = kit.rule("M1_c1"), kit.rule("pSD_c1")
    draw = Drawing(name)
    draw.rect("metal1", x0, y0 - endcap, x1, y1 + endcap)
    draw.rect("metal1", x0, y0, x1, y1)
    draw.rect("activ", 0, 0, w, l)
    draw.rect("psd", -implant, -implant, w + implant, l + implant)
    return draw.cell


def cmim(name, w, l):
    """cmim_code.py: Metal5, the MIM plate and TopMetal1 over the via array."""
    r = kit.rule
    # the via space is a number of cmim_code.py's own, not a rule of the technology parameters
    over, space, size, eps = r("Mim_d"), 0.84, r("TV1_a"), r("epsilon1")
    pitch = size + space
    across = math.floor((w - 2 * over + space) / pitch + eps)
    along = math.floor((l - 2 * over + space) / pitch + eps)
    x_offset = grid_fix((w - (across * pitch - space + 2 * over)) / 2)
    y_offset = grid_fix((l - (along * pitch - space + 2 * over)) / 2)
    y, x = over + y_offset, None
    while y + size + over <= l + eps:
        x = over + x_offset
        while x + size + over <= w + eps:
            x += pitch
        y += pitch
    if x is None:
        raise ModelError(f"a cmim of {w:g} x {l:g} um holds no via")
    plate = r("Mim_c")
    draw = Drawing(name)
    draw.rect("mim", 0, 0, w, l)
    draw.rect("metal5", -plate, -plate, w + plate, l + plate)
    draw.rect("topmetal1", over - r("TV1_d") + x_offset, over - r("TV1_d") + y_offset, x + r("TV1_d") - space,
              y + r("TV1_d") - space)
    return draw.cell


def rppd(name, w, l, bends):
    """rppd_code.py with one segment and the default poly space: GatPoly and Metal1 of both heads, pSD,
    SalBlock, EXTBlock and the PolyRes body. Contacts are left out, as they lie within the heads' poly."""
    r = kit.rule
    eps, grid = r("epsilon1"), r("grid")
    endcap, size, poly_over = r("M1_c1"), r("Cnt_a"), r("Cnt_d")
    implant, notch = r("Rppd_b"), r("pSD_b")
    block, block_over, block_space = r("Sal_e"), r("Sal_c"), r("Sal_d")
    bar_min, bar_over = r("CntB_a1"), r("CntB_d")
    metal_over = r("rppd_met_over_cont")
    head = size + poly_over
    smallest = kit.size_um("rppd_minPS")
    ps = kit.size_um("rppd_defPS")
    if w - 2 * bar_over + eps < bar_min:
        raise ModelError(f"an rppd {w:g} um wide has no contact bar, which the model leaves out")
    if ps < smallest - eps:
        raise ModelError(f"an rppd poly space of {ps:g} um is below rppd_minPS")

    stripes = bends + 1
    span = stripes * (w + ps) - ps
    lcor = push = short = 0.0
    if grid_fix(ps) < grid_fix(block_over + block_space) and stripes > 2:
        # the heads are pushed out of the resistor's square
        push = w + block_over
        short = grid_fix(2 * push / stripes) + grid
        before = l * stripes
        l = l - short
        lcor = before - (l * stripes + push * 2)
    if push == 0 and stripes > 2:
        raise ModelError("an rppd of more than two stripes with its heads in its square is not modelled")

    draw = Drawing(name)

    # bottom head, drawn downwards from y = push
    y = push
    draw.rect("poly", 0, y - push, w, y - push - block)
    draw.rect("poly", 0, y - push - block, w, y - push - head - block)
    low = y - (push - block_over + implant) if push else y - push
    draw.rect("psd", -implant, low, w + implant, y - (block + implant + head + push))
    draw.rect("extblock", -implant, y - push, w + implant, y - (block + implant + head + push))
    for layer in ("metal1", "metal1.pin"):
        draw.rect(layer, bar_over - endcap, y - (push + block - metal_over), w - bar_over + endcap,
                  y - (push + size + block + metal_over))

    # salicide block and implant over the body
    y = push
    top = y + (l - short)
    if push > 0:
        draw.rect("salblock", -block_over, y - push, span + block_over, y + l + w + block_over)
        draw.rect("extblock", -block_over, y - push, span + block_over, y + l + w + block_over)
        draw.rect("psd", -implant, y - push + block_over - implant, span + implant, y + l + w + implant)
        if lcor > 0:
            if stripes % 2:
                for layer in ("salblock", "extblock"):
                    draw.rect(layer, span - w - block_over, y + l + w + block_over, span + block_over,
                              y + l + w + block_over + lcor)
                draw.rect("psd", span - w - implant, y + l + w + implant, span + implant,
                          y + l + w + block_over + lcor)
            else:
                for layer in ("salblock", "extblock"):
                    draw.rect(layer, span - w - block_over, y - push - lcor, span + block_over, y - push)
                draw.rect("psd", span - w - implant, y - push - lcor, span + implant,
                          y - push + block_over - implant)
    else:
        draw.rect("salblock", -block_over, y, span + block_over, top)
        draw.rect("extblock", -block_over, y, span + block_over, top)
        draw.rect("psd", -implant, y, span + implant, top)
        if stripes > 1:
            draw.rect("salblock", -block_over, top, span + block_over, top + w + block_over)
            draw.rect("extblock", -block_over, top, span + block_over, top + w + block_over)
            draw.rect("psd", -implant, top, span + implant, top + w + implant)

    # the body, stripe by stripe with its bends
    x, direction = 0.0, 1
    for stripe in range(1, stripes + 1):
        end = y + l * direction
        if stripe == 1:
            body = (x, y - push * direction, x + w, end)
        elif stripe == stripes:
            body = (x, y, x + w, end + (push + lcor) * direction)
        else:
            body = (x, y, x + w, end)
        for layer in ("polyres", "heatres"):
            draw.rect(layer, *body)
        if stripe < stripes:
            turn = end + w * direction
            for layer in ("polyres", "heatres"):
                draw.rect(layer, x, turn, x + 2 * w + ps, turn - w * direction)
            direction = -direction
            x, y = x + w + ps, turn + w * direction
    y = end

    # top head, drawn in the last stripe's direction
    reach = lambda distance: y + (lcor + push + distance) * direction
    draw.rect("poly", x, reach(0), x + w, reach(block))
    draw.rect("poly", x, reach(block), x + w, reach(head + block))
    draw.rect("psd", x - implant, reach(0), x + w + implant, reach(block + implant + head))
    draw.rect("extblock", x - implant, reach(0), x + w + implant, reach(block + implant + head))
    for layer in ("metal1", "metal1.pin"):
        draw.rect(layer, x + bar_over - endcap, reach(block - metal_over), x + w - bar_over + endcap,
                  reach(size + block + metal_over))
    if 0 < ps - 2 * implant < notch:
        raise ModelError(f"an rppd poly space of {ps:g} um gets pSD notch fills, which the model leaves out")
    return draw.cell


def model(entry):
    """The modelled cell of one PCell request of a block's layout requests."""
    name, pcell, params = entry["name"], entry["pcell"], entry["params"]
    if pcell in ("nmos", "pmos"):
        return mos(name, pcell, um(params["w"]), um(params["l"]), int(params["ng"]))
    if pcell == "rppd":
        return rppd(name, um(params["w"]), um(params["l"]), int(params["b"]))
    if pcell == "cmim":
        return cmim(name, um(params["w"]), um(params["l"]))
    if pcell == "ntap1":
        return ntap(name, um(params["w"]), um(params["l"]))
    if pcell == "ptap1":
        return ptap(name, um(params["w"]), um(params["l"]))
    raise ModelError(f"no model of the PCell {pcell}")


