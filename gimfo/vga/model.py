import math
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gimfo import equations, lut
from gimfo.corners import points as corner_points
from gimfo.fvf import model as fvf
from gimfo.fvf.cell import load_fvf
from gimfo.fvf.model import Block
from gimfo.passives import Passives
from gimfo.solve import PredictionError
from gimfo.spec import load_spec
from gimfo.spice import run_deck
from gimfo.tables import Plane

CODES = (3, 2, 1, 0)
LOW, NOISE_AT, CIN_AT = 1e6, 1e7, 5e7
FREQUENCIES = np.logspace(6, 10, 121)
SEGMENTS = ("deg0", "deg1", "deg2", "deg3")
TABLE_LENGTHS = tuple(float(length) for length in lut.DEFAULT_LENGTHS)
EXTRAPOLATED_UM = 3.0

# the range testbench's sweep of the differential input, and the vga's vcm
# input moved below the buffer's level in its second sweep
RANGE_REACH = 0.12
RANGE_STEP = 0.0005
VCM_LOW = 0.03

# rppd as the kit's model draws it: the width grows by these offsets, each bend
# adds a head of its own, and each end has a contact resistance that scales with 1/w
RPPD_BODY_OFFSET_UM = 0.012
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_KAPPA = 1.85
RPPD_BEND_UM = 0.18

# sizes of the cell and what they hold
MOS = ("pair", "tail", "tail_diode", "ref_a", "ref_b", "ref_mirror", "start_pull", "sink", "cm_tail", "cm_pair",
       "switch3", "switch2", "switch1", "trim3", "trim2")
RPPD = ("ref_r", "deg0", "deg1", "deg2", "deg3", "load")
SWITCHES = (("switch3", "a3", 3), ("switch2", "a2", 2), ("switch1", "a1", 1))
TRIMS = (("trim3", "sa", "c3a"), ("trim2", "a1", "c2a"))
# one half of the ladder, from the pair's source to the midpoint (ground in differential mode)
LADDER = (("c3a", "e3a", "deg3"), ("e3a", "a1", "deg3"), ("c2a", "a2", "deg2"), ("a2", "a3", "deg1"),
          ("a3", None, "deg0"))
NODES = ("sa", "c3a", "e3a", "a1", "c2a", "a2", "a3", "out", "x", "bout")
INDEX = {name: k for k, name in enumerate(NODES)}
LADDER_NODES = 7

# the buffer's small-signal values that the chain stamps beside the vga
BUFFER_FIELDS = ("gm1", "gds1", "gm2", "gds2", "gds3", "cgs1", "cgd1", "cdb1", "cgs2", "cgd2", "cdb2", "cdd3", "cc",
                 "gload", "cload")
BUFFER_NOISE = {"m1": ("x", "bout"), "m2": (None, "bout"), "m3": ("x", None), "load": (None, "bout")}


def rppd(passives, point, w, l, bends=0):
    """Resistance of an rppd of any width, from the passives' fit at their own width and bends, by the kit's
    model form: a body of rsh over the drawn length plus heads, and two contacts that scale with 1/w."""
    fit = passives.fit(point)
    width, count = passives.width, passives.bends
    head = lambda w_um: 2 / RPPD_KAPPA * (w_um + RPPD_WIDTH_OFFSET_UM) + RPPD_BEND_UM
    sheet = fit["rppd_ohm_per_um"] * (width + RPPD_BODY_OFFSET_UM) / (count + 1)
    contact = (fit["rppd_ohm"] - sheet * head(width) * count / (width + RPPD_BODY_OFFSET_UM)) * width / 2
    w, l = np.asarray(w, dtype=float), np.asarray(l, dtype=float)
    length = (bends + 1) * l + head(w) * bends
    return sheet * length / (w + RPPD_BODY_OFFSET_UM) + 2 * contact / w


# ngspice runs at once in the characterisations of this module
RUNS_AT_ONCE = 4

# drain and source areas and perimeters as the kit's transistor drawing gives them
FINGER_END_UM = 0.34
FINGER_SHARED_UM = 0.38
JUNCTION_VOLTS = np.round(np.arange(0.0, 1.21, 0.1), 3)
# geometries of the junction characterisation: (width, fingers), apart enough to separate the
# bottom, the STI edge and the gate edge
JUNCTION_SHAPES = ((2.0, 1), (2.0, 2), (20.0, 2))
# finger widths held against the tables' own 2 um finger, in saturation and in triode (gate, drain)
FINGER_WIDTHS_UM = (0.5, 1.0, 2.0, 3.0, 5.0, 8.0)
FINGER_BIASES = {"saturation": (0.45, 0.3), "triode": (0.9, 0.05)}
TRIODE = ("switch3", "switch2", "switch1", "trim3", "trim2")


def junction_shape(width, fingers, side="d"):
    """Bottom area, STI-edge and gate-edge lengths of a drain (or source) in um2 and um, for a device of
    this total width and finger count, along a leading axis of three."""
    width, fingers = np.broadcast_arrays(np.asarray(width, dtype=float), np.asarray(fingers, dtype=float))
    finger = width / fingers
    end, shared = FINGER_END_UM, FINGER_SHARED_UM
    inner = (fingers - 1) / 2
    odd_area = finger * (end + inner * shared)
    odd_perimeter = 2 * (finger * (inner + 1) + end + inner * shared)
    if side == "d":
        even_area = finger * shared / 2 * fingers
        even_perimeter = (finger + shared) * fingers
    else:
        outer = np.maximum(fingers - 2, 0) / 2
        even_area = finger * (2 * end + outer * shared)
        even_perimeter = 2 * (finger * (2 + outer) + 2 * end + outer * shared)
    odd = fingers % 2 == 1
    area = np.where(odd, odd_area, even_area)
    perimeter = np.where(odd, odd_perimeter, even_perimeter)
    return np.stack([area, perimeter - width, width])


def _junction_deck(process, temp):
    lines = [f"* gimfo junctions mos_{process} {temp:g} degC", f".lib cornerMOSlv.lib mos_{process}",
             f".temp {temp:g}", "vd d 0 0", "ep dp 0 d 0 -1"]
    saves = []
    for model, drain in (("nmos", "d"), ("pmos", "dp")):
        for k, (width, fingers) in enumerate(JUNCTION_SHAPES):
            lines.append(f"x{model}{k} {drain} 0 0 0 sg13_lv_{model} w={width:g}u l=1u ng={fingers}")
            saves += [f"@n.x{model}{k}.nsg13_lv_{model}[{name}]" for name in ("cjd", "cgdol")]
    echoes = []
    for b, (bias, (gate, drain)) in enumerate(FINGER_BIASES.items()):
        lines += [f"vg{b} g{b} 0 {gate:g}", f"vd{b} d{b} 0 {drain:g}", f"eg{b} gp{b} 0 g{b} 0 -1",
                  f"ed{b} dp{b} 0 d{b} 0 -1"]
        for model, nodes in (("nmos", f"d{b} g{b}"), ("pmos", f"dp{b} gp{b}")):
            for k, length in enumerate(TABLE_LENGTHS):
                for j, width in enumerate(FINGER_WIDTHS_UM):
                    name = f"f{model}{b}_{k}_{j}"
                    lines.append(f"x{name} {nodes} 0 0 sg13_lv_{model} w={width:g}u l={length:g}u ng=1")
                    for quantity in ("ids", "gds"):
                        echoes += [f"let {name}{quantity} = abs(@n.x{name}.nsg13_lv_{model}[{quantity}]) / {width:g}",
                                   f'echo "{name}{quantity} = $&{name}{quantity}"']
    lines += [".control", f"save {' '.join(saves)}", f"dc vd 0 {JUNCTION_VOLTS[-1]:g} 0.1",
              "wrdata junctions.txt " + " ".join(saves), "op", *echoes, ".endc", ".end"]
    return "\n".join(lines)


def _junction_job(arguments):
    process, temp, folder = arguments
    printed = run_deck(_junction_deck(process, temp), folder, name="junctions", kit="ihp-sg13g2")
    data = np.loadtxt(Path(folder) / "junctions.txt")
    # wrdata writes the sweep value before every column
    values = data[:, 1::2]
    shapes = np.array([junction_shape(width, fingers).ravel() for width, fingers in JUNCTION_SHAPES])
    # the overlap of each side has a part that follows one finger's width, found beside the junction
    edges = np.array([[width, width / fingers] for width, fingers in JUNCTION_SHAPES])
    fits = {}
    for m, model in enumerate(("sg13_lv_nmos", "sg13_lv_pmos")):
        junction = values[:, 6 * m:6 * m + 6:2]
        overlap = values[:, 6 * m + 1:6 * m + 6:2]
        short = model.split("_")[-1]
        reference = FINGER_WIDTHS_UM.index(lut.WIDTH_UM)
        fingers = {}
        for b, bias in enumerate(FINGER_BIASES):
            for quantity in ("ids", "gds"):
                table = np.array([[printed[f"f{short}{b}_{k}_{j}{quantity}"] for j in range(len(FINGER_WIDTHS_UM))]
                                  for k in range(len(TABLE_LENGTHS))])
                fingers[(bias, quantity)] = table / table[:, reference:reference + 1]
        fits[model] = (np.linalg.solve(shapes, junction.T).T, np.linalg.lstsq(edges, overlap.T, rcond=None)[0].T,
                       fingers)
    return fits


class Junctions:
    """The drawn devices against the tables' single 2 um finger, from ngspice runs at each (process, temp):
    drain junction capacitance per bottom area, STI edge and gate edge, the part of the gate-drain overlap
    that follows one finger, and current and output conductance per um of a finger's width."""

    def __init__(self, grid, folder=None):
        keys = sorted({(point.process, point.temp) for point in grid})
        with tempfile.TemporaryDirectory() as scratch:
            base = Path(folder) if folder is not None else Path(scratch)
            jobs = [(process, temp, base / f"{process}_{temp:g}") for process, temp in keys]
            with ProcessPoolExecutor(max_workers=min(RUNS_AT_ONCE, len(jobs))) as pool:
                self.fits = dict(zip(keys, pool.map(_junction_job, jobs)))

    def capacitance(self, model, point, shape, volts):
        """The junction capacitance of a drain of this shape at a reverse bias, in F."""
        fit = self.fits[(point.process, point.temp)][model][0]
        per = [np.interp(volts, JUNCTION_VOLTS, fit[:, k]) for k in range(3)]
        return sum(np.asarray(shape[k]) * per[k] for k in range(3))

    def finger(self, model, point, length, finger, bias, quantity):
        """Current or output conductance per um of a finger of this width against the tables' 2 um finger,
        along 1/width and the length (the longest table length beyond it)."""
        ratios = self.fits[(point.process, point.temp)][model][2][(bias, quantity)]
        inverse = 1 / np.array(FINGER_WIDTHS_UM)
        order = np.argsort(inverse)
        at = [np.interp(1 / np.asarray(finger, dtype=float), inverse[order], row[order]) for row in ratios]
        length = min(max(float(length), TABLE_LENGTHS[0]), TABLE_LENGTHS[-1])
        k = min(int(np.searchsorted(TABLE_LENGTHS, length)), len(TABLE_LENGTHS) - 1)
        if k == 0 or abs(TABLE_LENGTHS[k] - length) < 1e-9:
            return at[k]
        weight = (length - TABLE_LENGTHS[k - 1]) / (TABLE_LENGTHS[k] - TABLE_LENGTHS[k - 1])
        return (1 - weight) * at[k - 1] + weight * at[k]

    def overlap(self, model, point, width, fingers, units, volts):
        """The tables' gate-drain overlap (one finger 2 um wide) less the drawn one, over a device's width."""
        fit = self.fits[(point.process, point.temp)][model][1]
        finger = np.interp(np.maximum(volts, 0.0), JUNCTION_VOLTS, fit[:, 1])
        return finger * (width - width / fingers) * units

    def excess(self, model, point, width, fingers, units, volts, side="d"):
        """The tables' junction (one finger 2 um wide) less the drawn one, over a device's whole width."""
        table = junction_shape(2.0, 1).reshape((3,) + (1,) * np.ndim(width)) / 2.0 * width * units
        drawn = junction_shape(width, fingers, side) * units
        return self.capacitance(model, point, table, volts) - self.capacitance(model, point, drawn, volts)


def passives_of(grid, folder, workers=RUNS_AT_ONCE):
    """The passives' fits at every corner point, a few runs at a time."""
    return Passives(grid, folder, workers=workers)


class Devices:
    """Table planes of both devices at one corner point, with a body bias where asked and lengths past the
    tables' longest taken out along the log of the length from the two longest, at the same W/L."""

    def __init__(self, library, point):
        self.library, self.point = library, point
        self.cache = {}

    def plane(self, model, length, quantity, vsb=0.0):
        length = round(float(length), 4)
        key = (model, length, quantity, vsb)
        if key in self.cache:
            return self.cache[key]
        longest = TABLE_LENGTHS[-1]
        if length < longest and not any(abs(length - value) < 1e-9 for value in TABLE_LENGTHS):
            plane = Plane(self.between(model, length, quantity, vsb))
        elif length <= longest + 1e-9:
            if vsb == 0.0:
                plane = self.library.plane(model, self.point.process, length, self.point.temp, quantity)
            else:
                plane = self.library.device(model, self.point.process).plane(quantity, length, self.point.temp, vsb)
        else:
            plane = Plane(self.extended(model, length, quantity, vsb))
        self.cache[key] = plane
        return plane

    def between(self, model, length, quantity, vsb):
        """A plane between two table lengths: currents and conductances along the log of the length, the
        rest linearly."""
        above = min(value for value in TABLE_LENGTHS if value > length)
        below = max(value for value in TABLE_LENGTHS if value < length)
        high, low = self.plane(model, above, quantity, vsb).grid, self.plane(model, below, quantity, vsb).grid
        if quantity in ("id", "gm", "gds", "sid", "sfl"):
            weight = math.log(length / below) / math.log(above / below)
            return np.exp((1 - weight) * np.log(np.maximum(low, 1e-30)) + weight * np.log(np.maximum(high, 1e-30)))
        weight = (length - below) / (above - below)
        return (1 - weight) * low + weight * high

    def extended(self, model, length, quantity, vsb):
        """A plane of a device longer than the tables' longest, at the same W/L as the longest, with the
        currents and conductances taken out along the log of the length from the two longest."""
        longest, next_longest = TABLE_LENGTHS[-1], TABLE_LENGTHS[-2]
        grid = lambda at: self.plane(model, at, quantity, vsb).grid
        # past EXTRAPOLATED_UM the device is taken as one of that length at the same W/L
        ratio = math.log(min(length, EXTRAPOLATED_UM) / longest) / math.log(longest / next_longest)
        if quantity in ("id", "gm", "gds", "sid"):
            high = np.log(np.maximum(grid(longest) * longest, 1e-30))
            low = np.log(np.maximum(grid(next_longest) * next_longest, 1e-30))
            return np.exp(high + (high - low) * ratio) / length
        if quantity == "sfl":
            return grid(longest) * (longest / length) ** 2
        if quantity == "cgg":
            return grid(longest) + (grid(longest) - grid(next_longest)) * (length - longest) / (longest - next_longest)
        # the overlap and junction charges do not grow with the length
        return grid(longest)

    def body(self, model, length, quantity, vgs, vds, vsb):
        """A quantity at a body bias between the tables' values, interpolated linearly."""
        grid = np.array(lut.VSB)
        vsb = np.clip(np.asarray(vsb, dtype=float), grid[0], grid[-1])
        k = np.clip(np.searchsorted(grid, vsb) - 1, 0, grid.size - 2)
        fraction = (vsb - grid[k]) / (grid[k + 1] - grid[k])
        values = np.stack([self.plane(model, length, quantity, float(value))(vgs, vds) for value in grid])
        low = np.take_along_axis(values, np.asarray(k)[None, ...], axis=0)[0] if values.ndim > 1 else values[k]
        high = np.take_along_axis(values, np.asarray(k + 1)[None, ...], axis=0)[0] if values.ndim > 1 else values[k + 1]
        return low + fraction * (high - low)


_DEVICES = {}


def devices_at(library, point):
    """One Devices for each library and corner point, so that planes are built once."""
    key = (id(library), point)
    if key not in _DEVICES:
        _DEVICES[key] = Devices(library, point)
    return _DEVICES[key]


@dataclass
class Sizes:
    """A batch of vga candidates that share every length: MOS widths in um in all (W, fingers and units),
    rppd widths and lengths in um."""

    models: dict
    lengths: dict
    widths: dict
    resistors: dict
    bends: dict = field(default_factory=dict)
    fingers: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)

    @classmethod
    def of(cls, design):
        devices = design.devices
        return cls(
            models={name: devices[name].model for name in MOS},
            lengths={name: devices[name].l_um for name in MOS},
            widths={name: np.array([devices[name].total_w_um * devices[name].units]) for name in MOS},
            resistors={name: (np.array([devices[name].w_um]), np.array([devices[name].l_um])) for name in RPPD},
            bends={name: devices[name].bends for name in RPPD},
            fingers={name: np.array([devices[name].fingers]) for name in MOS},
            units={name: np.array([devices[name].units]) for name in MOS},
        )

    def size(self):
        return next(iter(self.widths.values())).size

    def take(self, keep):
        pick = lambda table: {name: value[keep] for name, value in table.items()}
        return Sizes(self.models, self.lengths, pick(self.widths),
                     {name: (w[keep], l[keep]) for name, (w, l) in self.resistors.items()}, self.bends,
                     pick(self.fingers), pick(self.units))


def bisect(function, low, high, count=28, log=False):
    """The root of a function that falls from positive to negative over [low, high], elementwise."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(count):
        middle = np.sqrt(low * high) if log else (low + high) / 2
        above = function(middle) > 0
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return np.sqrt(low * high) if log else (low + high) / 2


class Stage:
    """A batch of vga candidates at one corner point: the operating point over the tables and the half
    circuit of the chain with the buffer's small-signal model beside it."""

    def __init__(self, sizes, point, library, passives, vcm, vicm, buffer=None, vdd=1.2, junctions=None):
        self.sizes, self.point, self.vdd, self.vicm = sizes, point, vdd, vicm
        self.junctions = junctions
        self.scales = {}
        self.devices = devices_at(library, point)
        self.vcm = np.asarray(vcm, dtype=float)
        self.buffer = buffer or {}
        self.resistance = {name: rppd(passives, point, w, l, sizes.bends.get(name, 0))
                           for name, (w, l) in sizes.resistors.items()}

    # device access

    def scale(self, name, quantity):
        """The drawn fingers' current (id, gm, sid) or output conductance against the tables' finger."""
        if self.junctions is None or quantity not in ("id", "gm", "gds", "sid"):
            return 1.0
        key = (name, quantity)
        if key not in self.scales:
            sizes = self.sizes
            finger = sizes.widths[name] / sizes.units[name] / sizes.fingers[name]
            bias = "triode" if name in TRIODE else "saturation"
            self.scales[key] = self.junctions.finger(sizes.models[name], self.point, sizes.lengths[name], finger, bias,
                                                     "gds" if quantity == "gds" else "ids")
        return self.scales[key]

    def get(self, name, quantity, vgs, vds, vsb=None):
        sizes = self.sizes
        if vsb is None:
            value = self.devices.plane(sizes.models[name], sizes.lengths[name], quantity)(vgs, vds)
        else:
            value = self.devices.body(sizes.models[name], sizes.lengths[name], quantity, vgs, vds, vsb)
        return value if quantity in ("vdsat", "vth") else sizes.widths[name] * self.scale(name, quantity) * value

    def diode(self, name, current):
        """V_GS of a diode-connected device at a drain current, on its table's line V_DS = V_GS."""
        gates = lut.VGS[lut.VGS >= 0.05]
        sizes = self.sizes
        density = self.devices.plane(sizes.models[name], sizes.lengths[name], "id")(gates, gates)
        curve = np.maximum.accumulate(np.log(np.maximum(density, 1e-30)))
        density = current / (sizes.widths[name] * self.scale(name, "id"))
        return np.interp(np.log(np.maximum(density, 1e-30)), curve, gates)

    # operating point

    # sizes that the operating point depends on, beside the reference resistor and v(vcm)
    BIAS_SIZES = ("ref_a", "ref_b", "ref_mirror", "tail_diode", "tail", "pair", "sink", "cm_tail", "cm_pair",
                  "start_pull")

    def solve(self):
        """The operating point, solved once for each distinct set of the sizes it depends on."""
        sizes = self.sizes
        columns = [sizes.widths[name] for name in self.BIAS_SIZES] + [sizes.fingers[name] for name in self.BIAS_SIZES]
        columns += [self.resistance["ref_r"], self.vcm]
        keys = np.stack([np.broadcast_to(column, (sizes.size(),)) for column in columns], axis=1)
        unique, first, inverse = np.unique(keys, axis=0, return_index=True, return_inverse=True)
        inverse = np.ravel(inverse)
        if unique.shape[0] == keys.shape[0]:
            return self.solve_each()
        part = Stage.__new__(Stage)
        part.__dict__.update(self.__dict__)
        part.sizes = sizes.take(first)
        part.scales = {}
        part.vcm = np.broadcast_to(self.vcm, (sizes.size(),))[first]
        part.resistance = {name: np.broadcast_to(value, (sizes.size(),))[first]
                           for name, value in self.resistance.items()}
        part.solve_each()
        for name in ("iref", "iref_a", "iref_t", "gate_tail", "vsa", "itail", "gate_sink", "idd"):
            setattr(self, name, getattr(part, name)[inverse])
        return self

    def solve_each(self):
        vdd, vicm, vcm = self.vdd, self.vicm, self.vcm
        n = self.sizes.size()
        r_ref = self.resistance["ref_r"]

        # beta multiplier: the wide device runs at V_SG of the diode less I R; the mirrors copy the
        # diode's current at their own drain voltages
        def mirrored(current, gate, diode):
            copy = current
            for _ in range(2):
                drain = vdd - self.diode(diode, copy)
                copy = current * self.mirror(gate, drain)
            return copy

        def reference(current):
            gate = self.diode("ref_mirror", current)
            copy = mirrored(current, gate, "ref_a")
            drive = self.get("ref_b", "id", self.diode("ref_a", copy) - current * r_ref,
                             np.maximum(vdd - current * r_ref - gate, 0.0))
            return drive - current

        self.iref = bisect(reference, np.full(n, 1e-7), np.full(n, 2e-4), log=True)
        gate = self.diode("ref_mirror", self.iref)
        self.iref_a = mirrored(self.iref, gate, "ref_a")
        self.iref_t = mirrored(self.iref, gate, "tail_diode")
        self.gate_tail = self.diode("tail_diode", self.iref_t)

        # pair source: the tail's current against the pair's
        def source(vsa):
            return (self.get("tail", "id", self.gate_tail, vdd - vsa)
                    - self.get("pair", "id", vsa - vicm, np.maximum(vsa - vcm, 0.0)))

        self.vsa = bisect(source, np.full(n, vicm), np.full(n, vdd))
        self.itail = self.get("tail", "id", self.gate_tail, vdd - self.vsa)

        # sinks carry the tail's current at v(vcm), the common-mode loop finding their gate
        self.gate_sink = bisect(lambda g: self.itail - self.get("sink", "id", g, vcm), np.zeros(n), np.full(n, vdd))

        # common-mode amplifier tail and the start-up pull-up
        cs = vcm + self.diode("cm_pair", self.iref_t / 2)
        cm_tail = self.get("cm_tail", "id", self.gate_tail, np.maximum(vdd - cs, 0.0))
        start = self.get("start_pull", "id", np.full(n, vdd), np.full(n, vdd))
        self.idd = self.iref + self.iref_a + self.iref_t + 2 * self.itail + cm_tail + start
        return self

    def mirror(self, gate, drain):
        """The reference mirror's output against its diode at the same gate voltage."""
        plane = self.devices.plane(self.sizes.models["ref_mirror"], self.sizes.lengths["ref_mirror"], "id")
        return plane(gate, drain) / np.maximum(plane(gate, gate), 1e-30)

    def saturation(self):
        """V_DS - V_Dsat of the pair, tails and sinks at rest, in V."""
        vdd, vsa, vcm = self.vdd, self.vsa, self.vcm
        return {
            "pair": (vsa - vcm) - self.get("pair", "vdsat", vsa - self.vicm, vsa - vcm),
            "tail": (vdd - vsa) - self.get("tail", "vdsat", self.gate_tail, vdd - vsa),
            "sink": vcm - self.get("sink", "vdsat", self.gate_sink, vcm),
        }

    # small signal

    def small(self):
        vdd, vsa, vcm = self.vdd, self.vsa, self.vcm
        pair = (vsa - self.vicm, vsa - vcm)
        tail = (self.gate_tail, vdd - vsa)
        sink = (self.gate_sink, vcm)
        values = {}
        for name, bias in (("pair", pair), ("tail", tail), ("sink", sink)):
            for quantity in ("gm", "gds", "cgg", "cgd", "cdd", "sid", "sfl"):
                values[f"{quantity}_{name}"] = self.get(name, quantity, *bias)
        for name, volts, gate_drain in (("pair", vsa - vcm, self.vicm - vcm), ("tail", vdd - vsa, -np.ones_like(vsa)),
                                        ("sink", vcm, vcm - self.gate_sink)):
            overlap = self.overlap(name, gate_drain)
            values[f"cdd_{name}"] = values[f"cdd_{name}"] - self.excess(name, volts) - overlap
            values[f"cgd_{name}"] = values[f"cgd_{name}"] - overlap
            values[f"cgg_{name}"] = values[f"cgg_{name}"] - 2 * overlap

        # switches and trim devices in triode at the pair's source level, n-wells at vdd
        on = (vsa, np.zeros_like(vsa), vdd - vsa)
        off = (np.zeros_like(vsa), np.zeros_like(vsa), vdd - vsa)
        for name in (*(s for s, _, _ in SWITCHES), *(t for t, _, _ in TRIMS)):
            values[f"g_{name}"] = self.get(name, "gds", *on)
            values[f"sid_{name}"] = self.get(name, "sid", *on)
            # drains and sources differ with an even finger count, and the two halves are drawn mirrored
            excess = (self.excess(name, vdd - vsa) + self.excess(name, vdd - vsa, "s")) / 2
            excess = excess + self.overlap(name, np.zeros_like(vsa))
            values[f"c_{name}"] = self.get(name, "cdd", *on) - excess
            values[f"coff_{name}"] = self.get(name, "cdd", *off) - excess
        self.values = values
        return values

    def overlap(self, name, volts):
        if self.junctions is None:
            return 0.0
        sizes = self.sizes
        unit = sizes.widths[name] / sizes.units[name]
        return self.junctions.overlap(sizes.models[name], self.point, unit, sizes.fingers[name], sizes.units[name],
                                      volts)

    def excess(self, name, volts, side="d"):
        if self.junctions is None:
            return 0.0
        sizes = self.sizes
        unit = sizes.widths[name] / sizes.units[name]
        return self.junctions.excess(sizes.models[name], self.point, unit, sizes.fingers[name], sizes.units[name],
                                     volts, side)

    def matrices(self, code):
        """Conductance and capacitance matrices of the half circuit at a code, and the right-hand sides of
        a unit gate voltage (into G and into C), over NODES with a leading batch shape."""
        v = self.values
        n = self.sizes.size()
        size = len(NODES)
        g = np.zeros((n, size, size))
        c = np.zeros((n, size, size))
        rhs_g = np.zeros((n, size))
        rhs_c = np.zeros((n, size))

        def between(matrix, a, b, value):
            i = INDEX.get(a)
            j = INDEX.get(b)
            if i is not None:
                matrix[:, i, i] += value
            if j is not None:
                matrix[:, j, j] += value
            if i is not None and j is not None:
                matrix[:, i, j] -= value
                matrix[:, j, i] -= value

        sa, out = INDEX["sa"], INDEX["out"]

        # pair: current gm (v_sa - v_g) + gds (v_sa - v_out) from sa into out
        gm, gds = v["gm_pair"], v["gds_pair"]
        g[:, out, sa] -= gm
        g[:, sa, sa] += gm
        rhs_g[:, out] -= gm
        rhs_g[:, sa] += gm
        between(g, "sa", "out", gds)
        cgd = v["cgd_pair"]
        cgs = v["cgg_pair"] - cgd
        c[:, sa, sa] += cgs
        rhs_c[:, sa] += cgs
        c[:, out, out] += cgd
        rhs_c[:, out] += cgd
        between(c, "sa", "out", np.maximum(v["cdd_pair"] - cgd, 0.0))

        # tail, sink and load
        between(g, "sa", None, v["gds_tail"])
        between(c, "sa", None, v["cdd_tail"])
        between(g, "out", None, v["gds_sink"] + 1 / self.resistance["load"])
        between(c, "out", None, v["cdd_sink"])

        # ladder, trim devices and switches with their junctions
        for a, b, name in LADDER:
            between(g, a, b, 1 / self.resistance[name])
        for name, a, b in TRIMS:
            between(g, a, b, v[f"g_{name}"])
            between(c, a, None, v[f"c_{name}"])
            between(c, b, None, v[f"c_{name}"])
        for name, node, closed_from in SWITCHES:
            closed = code >= closed_from
            between(g, "sa", node, v[f"g_{name}"] if closed else 0.0)
            cap = v[f"c_{name}"] if closed else v[f"coff_{name}"]
            between(c, "sa", None, cap)
            between(c, node, None, cap)

        # buffer, its input at the vga's output
        if self.buffer:
            model = equations.Fvf(**{name: self.buffer[f"fvf.{name}"] for name in BUFFER_FIELDS})
            bg, bc = model.matrices()
            mapping = [INDEX["x"], INDEX["bout"], INDEX["out"]]
            for i, p in enumerate(mapping):
                for j, q in enumerate(mapping):
                    g[:, p, q] += bg[..., i, j]
                    c[:, p, q] += bc[..., i, j]
        else:
            between(g, "x", None, 1.0)
            between(g, "bout", "out", 1.0)
        return g, c, rhs_g, rhs_c

    def response(self, code, frequencies):
        """Node voltages for a unit differential input (the gate at 1 V), shape batch, frequencies, nodes."""
        g, c, rhs_g, rhs_c = self.matrices(code)
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        y = g[:, None] + s[None, :, None, None] * c[:, None]
        rhs = rhs_g[:, None] + s[None, :, None] * rhs_c[:, None]
        return np.linalg.solve(y, rhs[..., None])[..., 0], y

    def ladder(self, code):
        """R_S + R_on between the pair's sources at a code, at DC."""
        g, _, _, _ = self.matrices(code)
        ladder = g[:, :LADDER_NODES, :LADDER_NODES].copy()
        # the tail's r_o is not part of the ladder
        ladder[:, 0, 0] -= self.values["gds_tail"] + self.values["gm_pair"] + self.values["gds_pair"]
        unit = np.zeros((ladder.shape[0], LADDER_NODES))
        unit[:, 0] = 1.0
        return 2 * np.linalg.solve(ladder, unit[..., None])[:, 0, 0]

    def chain(self, codes=CODES, frequencies=FREQUENCIES):
        """Gain at 1 MHz, bandwidth and peaking of the chain at each code, the vga's own gain at 1 MHz."""
        result = {}
        for code in codes:
            nodes, _ = self.response(code, frequencies)
            gain = np.abs(nodes[..., INDEX["bout"]])
            result[code] = {
                "gain": gain[:, 0],
                "vga": np.abs(nodes[:, 0, INDEX["out"]]),
                "bw_mhz": equations.bandwidth(frequencies, gain) / 1e6,
                "peaking": equations.peaking(gain),
            }
        return result

    def input_capacitance(self, code=3, nodes=None):
        """The gate's capacitance at CIN_AT from the current through C_gs and C_gd, in F; nodes may give
        the node voltages at CIN_AT where they are solved already."""
        if nodes is None:
            nodes = self.response(code, [CIN_AT])[0][:, 0]
        nodes = nodes[:, None]
        v = self.values
        cgd = v["cgd_pair"]
        cgs = v["cgg_pair"] - cgd
        omega = 2 * math.pi * CIN_AT
        current = 1j * omega * (cgs * (1 - nodes[:, 0, INDEX["sa"]]) + cgd * (1 - nodes[:, 0, INDEX["out"]]))
        return current.imag / omega

    def noise(self, code=3):
        """Input-referred differential noise density at NOISE_AT of the chain, in V/sqrt(Hz)."""
        nodes, y = self.response(code, [NOISE_AT])
        y = y[:, 0]
        gain = np.abs(nodes[:, 0, INDEX["bout"]])
        kt4 = 4 * equations.BOLTZMANN * (self.point.temp + 273.15)
        v = self.values
        sources = [("sa", "out", v["sid_pair"] + v["sfl_pair"] / NOISE_AT),
                   ("sa", None, v["sid_tail"] + v["sfl_tail"] / NOISE_AT),
                   ("out", None, v["sid_sink"] + v["sfl_sink"] / NOISE_AT),
                   ("out", None, kt4 / self.resistance["load"])]
        sources += [(a, b, kt4 / self.resistance[name]) for a, b, name in LADDER]
        sources += [(a, b, v[f"sid_{name}"]) for name, a, b in TRIMS]
        sources += [("sa", node, v[f"sid_{name}"]) for name, node, closed_from in SWITCHES if code >= closed_from]
        if self.buffer:
            sources += [(a, b, self.buffer[f"fvf.noise_{name}"]) for name, (a, b) in BUFFER_NOISE.items()]
        total = 0.0
        for a, b, density in sources:
            drive = np.zeros((y.shape[0], len(NODES)), dtype=complex)
            if a is not None:
                drive[:, INDEX[a]] += 1.0
            if b is not None:
                drive[:, INDEX[b]] -= 1.0
            response = np.linalg.solve(y, drive[..., None])[:, INDEX["bout"], 0]
            total = total + np.abs(response) ** 2 * density
        # the other half's sources are alike and uncorrelated
        return np.sqrt(2 * total) / gain

    # large signal

    def sweep(self, vcm, inputs):
        """The top setting's DC transfer over differential inputs (last axis), with the common-mode loop
        holding the outputs' mean at vcm: v(outp), v(outn) and the slope of v(outp) - v(outn) at each input.
        The slope comes from the tables' g_m and g_ds at each point, because the bilinear currents have
        kinks at the grid lines that a difference of the currents would show."""
        vdd, vicm = self.vdd, self.vicm
        vcm = np.asarray(vcm, dtype=float)[:, None]
        r_top = self.ladder(3)[:, None]
        r_load = self.resistance["load"][:, None]
        gate = self.gate_tail[:, None]
        inp, inn = vicm + inputs / 2, vicm - inputs / 2
        sizes = self.sizes
        width = {(name, quantity): (sizes.widths[name] * self.scale(name, quantity))[:, None]
                 for name in ("pair", "tail", "sink") for quantity in ("id", "gm", "gds")}
        plane = lambda name, quantity: self.devices.plane(sizes.models[name], sizes.lengths[name], quantity)
        planes = {(name, quantity): plane(name, quantity) for name in ("pair", "tail", "sink")
                  for quantity in ("id", "gm", "gds")}
        value = lambda name, quantity, vgs, vds: width[(name, quantity)] * planes[(name, quantity)](vgs, np.maximum(vds, 0.0))

        def biases(state):
            sa, sb, d, ng = state
            outp, outn = vcm + d, vcm - d
            return {"pair_a": ("pair", sa - inp, sa - outn), "pair_b": ("pair", sb - inn, sb - outp),
                    "tail_a": ("tail", gate, vdd - sa), "tail_b": ("tail", gate, vdd - sb),
                    "sink_n": ("sink", ng, outn), "sink_p": ("sink", ng, outp)}

        def residual(state):
            sa, sb, d, _ = state
            i = {key: value(name, "id", vgs, vds) for key, (name, vgs, vds) in biases(state).items()}
            across = (sa - sb) / r_top
            load = -d / r_load
            return np.stack([i["tail_a"] - i["pair_a"] - across, i["tail_b"] - i["pair_b"] + across,
                             i["pair_a"] - i["sink_n"] - load, i["pair_b"] - i["sink_p"] + load])

        def jacobian(state):
            """The residual's derivatives over the state and over the input, from g_m and g_ds."""
            small = {}
            for key, (name, vgs, vds) in biases(state).items():
                small[key] = (value(name, "gm", vgs, vds), value(name, "gds", vgs, vds))
            (gma, gdsa), (gmb, gdsb) = small["pair_a"], small["pair_b"]
            gdsta, gdstb = small["tail_a"][1], small["tail_b"][1]
            (gmkn, gdskn), (gmkp, gdskp) = small["sink_n"], small["sink_p"]
            g_top, g_load = 1 / r_top + 0 * gma, 1 / r_load + 0 * gma
            zero = 0 * gma
            rows = [
                [-gdsta - gma - gdsa - g_top, g_top, -gdsa, zero],
                [g_top, -gdstb - gmb - gdsb - g_top, gdsb, zero],
                [gma + gdsa, zero, gdsa + gdskn + g_load, -gmkn],
                [zero, gmb + gdsb, -gdsb - gdskp - g_load, -gmkp],
            ]
            matrix = np.moveaxis(np.array(rows), (0, 1), (-2, -1))
            source = np.moveaxis(np.array([gma / 2, -gmb / 2, -gma / 2, gmb / 2]), 0, -1)
            return matrix, source

        shape = (r_top.shape[0], np.size(inputs))
        state = np.stack([np.broadcast_to(self.vsa[:, None], shape), np.broadcast_to(self.vsa[:, None], shape),
                          np.zeros(shape), np.broadcast_to(self.gate_sink[:, None], shape)]).astype(float)
        for _ in range(60):
            r = residual(state)
            if np.max(np.abs(r)) < 1e-10:
                break
            matrix, _ = jacobian(state)
            # a point past a table's edge has a flat plane, so the diagonal gets a floor
            matrix = matrix - 1e-9 * np.eye(4)
            delta = np.linalg.solve(matrix, np.moveaxis(r, 0, -1)[..., None])[..., 0]
            state = state - np.clip(np.moveaxis(delta, -1, 0), -0.05, 0.05)
        if np.max(np.abs(residual(state))) > 1e-7:
            raise PredictionError("the vga's transfer did not converge")
        matrix, source = jacobian(state)
        change = -np.linalg.solve(matrix, source[..., None])[..., 0]
        return vcm + state[2], vcm - state[2], 2 * change[..., 2]

    def range(self, vcm_offset=0.0, step=RANGE_STEP, shift=0.0):
        """The range testbench's rule on the buffer outputs: the smaller excursion of either output at the
        edges of the contiguous run about the quiescent point where the chain's slope stays at 90 % of its
        quiescent value, in V. A shift is an input offset that the sweep's quiescent point sits at."""
        inputs = np.round(np.arange(-RANGE_REACH, RANGE_REACH + step / 2, step), 7)
        outp, outn, slope = self.sweep(self.vcm + vcm_offset, inputs + np.asarray(shift)[..., None])
        (bufp, slope_p), (bufn, slope_n) = self.through_buffer(outp), self.through_buffer(outn)
        return range_rule(inputs, bufp, bufn, slope * (slope_p + slope_n) / 2)

    def offset(self):
        """Sigma of the differential input offset from the threshold mismatch of the pair and the sinks,
        in V, the sinks referred to the input through the top setting's transconductance."""
        sizes = self.sizes
        sigma = {name: fvf.THRESHOLD_MISMATCH[sizes.models[name]] / np.sqrt(sizes.widths[name] * sizes.lengths[name])
                 for name in ("pair", "sink")}
        transconductance = self.values["gm_pair"] / (1 + self.values["gm_pair"] * self.ladder(3) / 2)
        sink = sigma["sink"] * self.values["gm_sink"] / transconductance
        return np.sqrt(2 * sigma["pair"] ** 2 + 2 * sink ** 2)

    def through_buffer(self, level):
        """The buffer's output and slope at its input levels."""
        if "transfer.vin" not in self.buffer:
            gain = self.buffer.get("ac.gain", 1.0)
            return gain * level, np.full_like(level, gain)
        vin, vout = self.buffer["transfer.vin"], self.buffer["transfer.vout"]
        # the buffer's own sweep steps by 3 mV over bilinear tables, so its slope is smoothed over 15 mV
        slope = np.convolve(np.gradient(vout, vin), np.ones(5) / 5, mode="same")
        return np.interp(level, vin, vout), np.interp(level, vin, slope)


def range_rule(inputs, plus, minus, slope):
    """The smaller excursion of either output at the edges of the 90 % run about the middle point."""
    quiescent = inputs.size // 2
    threshold = 0.9 * slope[..., quiescent:quiescent + 1]
    inside = slope >= threshold
    index = np.arange(inputs.size)
    low = np.where(~inside & (index < quiescent), index, 0).max(axis=-1) + 1
    high = np.where(~inside & (index > quiescent), index, inputs.size - 1).min(axis=-1) - 1
    low = np.maximum(low, 1)
    high = np.minimum(high, inputs.size - 2)
    take = lambda array, k: np.take_along_axis(array, k[..., None], axis=-1)[..., 0]
    swings = [np.abs(take(wave, edge) - wave[..., quiescent]) for wave in (plus, minus) for edge in (low, high)]
    return np.minimum.reduce(swings)


def figures(stage, codes=CODES, frequencies=FREQUENCIES, with_range=True):
    """Every predicted figure of a solved batch at its corner point, in the units the testbenches print."""
    stage.small()
    chain = stage.chain(codes, frequencies)
    db = {code: 20 * np.log10(chain[code]["gain"]) for code in codes}
    result = {"vga_op.idd_ua": stage.idd * 1e6, "vga_op.tail_ua": stage.itail * 1e6}
    result.update({f"vga_op.sat_{name}_mv": value * 1e3 for name, value in stage.saturation().items()})
    result["chain.gain_top_db"] = db[3]
    steps = {}
    for k, (high, low) in enumerate(zip(codes[:-1], codes[1:]), start=1):
        steps[k] = db[high] - db[low]
        result[f"chain.step{k}_db"] = steps[k]
    result["chain.step_error_db"] = np.max(np.abs(np.stack(list(steps.values())) - 20 * math.log10(2)), axis=0)
    result["chain.span2_db"] = db[3] - db[1]
    result["chain.span3_db"] = db[3] - db[0]
    result["chain.bw_min_mhz"] = np.min(np.stack([chain[code]["bw_mhz"] for code in codes]), axis=0)
    result["chain.peaking_db"] = 20 * np.log10(np.max(np.stack([chain[code]["peaking"] for code in codes]), axis=0))
    result["chain.vn_top"] = stage.noise(3) * 1e9
    result["ports.cin_top_pf"] = stage.input_capacitance(3) * 1e12
    for code in codes:
        result[f"chain.gain{code}_db"] = db[code]
        result[f"vga.gain{code}"] = chain[code]["vga"]
        result[f"vga.ladder{code}_ohm"] = stage.ladder(code)
    if with_range:
        result["range.range_mv"] = stage.range() * 1e3
        result["range.range_vcm_low_mv"] = stage.range(-VCM_LOW) * 1e3
    return result


def buffer_predictions(design_path, spec_path, grid, library, passives):
    """The buffer's predicted figures at each corner point, with the small-signal values, noise densities
    and DC transfer that the chain needs beside them."""
    design = load_fvf(design_path)
    spec = load_spec(spec_path)
    predicted, _ = fvf.predict(design, spec, grid, library, passives)
    sizes = fvf.Sizes.of(design)
    result = {}
    for point in grid:
        block = Block(sizes, point, library, passives, spec.supply_v, spec.load_ohm, spec.load_pf * 1e-12).solve()
        model = block.model()
        values = dict(predicted[point])
        values.update({f"fvf.{name}": float(np.ravel(getattr(model, name))[0]) for name in BUFFER_FIELDS})
        noise = dict(model.noise)
        noise["load"] = 4 * equations.BOLTZMANN * (point.temp + 273.15) * model.gload
        values.update({f"fvf.noise_{name}": float(np.ravel(value)[0]) for name, value in noise.items()})
        steps, outs = block.sweep(block.quiescent["in"])
        values["transfer.vin"] = np.ravel(block.quiescent["in"])[0] + steps
        values["transfer.vout"] = np.ravel(outs)
        result[point] = values
    return result


def predict(design, spec, grid, library, passives, buffer, junctions=None):
    """Every figure of a vga design point at every corner point, the buffer's predictions at the same points
    in buffer, and the spread of any row sampled over mismatch."""
    sizes = Sizes.of(design)
    junctions = junctions or Junctions(grid)
    predicted = {}
    for point in grid:
        stage = Stage(sizes, point, library, passives, [buffer[point]["op.vcm"]], spec.input_cm_v,
                      buffer[point], spec.supply_v, junctions).solve()
        predicted[point] = {name: float(np.ravel(value)[0]) for name, value in figures(stage).items()}
        # the common-mode loop holds the outputs at the buffer's v(vcm)
        predicted[point]["vga_op.vcm"] = float(buffer[point]["op.vcm"])
    spread = {}
    for row in spec.rows.values():
        if row.samples is None:
            continue
        if row.figure != "range.range_mv":
            raise PredictionError(f"{row.figure} is not predicted over mismatch samples")
        values = []
        for point in grid:
            if point.process != "tt" or point.res != "typ":
                continue
            stage = Stage(sizes, point, library, passives, [buffer[point]["op.vcm"]], spec.input_cm_v,
                          buffer[point], spec.supply_v, junctions).solve()
            stage.small()
            offset = fvf.WORST_OF_SAMPLES * stage.offset()
            values += [stage.range(shift=offset)[0] * 1e3, stage.range(shift=-offset)[0] * 1e3]
        spread[f"mismatch.{row.figure}"] = float(min(values))
    return predicted, spread


def points(spec):
    return corner_points(spec, spec.temperatures)


def typical(grid):
    return next(point for point in grid if point.process == "tt" and point.res == "typ" and point.temp == 27.0)

