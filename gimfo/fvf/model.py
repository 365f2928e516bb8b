import math
from dataclasses import dataclass

import numpy as np

from gimfo import equations, lut
from gimfo.design import DesignError
from gimfo.solve import PredictionError, newton
from gimfo.tables import Mixed

FREQUENCIES = np.logspace(6, 10.5, 113)
LOW, NOISE_AT, PSRR_AT = 1e6, 1e7, 1e7
SPAN_STEP = 0.003
SPAN_REACH = 0.5
SOURCE_OHM = 1000.0
SPAN_OFFSET = 0.03
MAIN = ("m1", "m2", "m3", "m4", "m1r", "m2r", "m3r", "m5r", "m6r")


# bench: figures that it prints
BENCH_FIGURES = {
    "op": ("idd_ua", "vout", "vcm", "level_shift_mv", "vsd1_mv", "bias_v", "bias_filter_v", "x_v"),
    "ac": ("gain", "bw_mhz", "peaking_db"),
    "ac_source": ("gain", "bw_mhz", "peaking_db"),
    "rout": ("rout_1meg",),
    "noise": ("vn_10meg",),
    "noise_bias": ("vn_10meg",),
    "span": ("span_mv", "span_below_mv", "span_above_mv"),
    "psrr": ("psrr_10meg_db",),
    "stb": ("pm_deg", "ugf_mhz"),
    "powerup": ("bias_mv", "x_mv", "vcm_mv"),
}
SAMPLE_BENCHES = ("op", "ac", "span")
# the figures whose spread over mismatch samples the sizing predicts
SAMPLED_FIGURES = ("ac.gain", "span.span_mv", "op.level_shift_mv")
LAYOUT_FIGURES = ("gimfo_fvf.area_um2",)


def check_spec(spec):
    """Stops on a row whose figure no bench of gimfo_fvf gives, before anything is run."""
    printed = {f"{bench}.{name}" for bench, names in BENCH_FIGURES.items() for name in names}
    for row in spec.rows.values():
        key = f"row.{row.name}.figure"
        if row.samples is not None and row.figure not in SAMPLED_FIGURES:
            raise DesignError(spec.path, key, f"{row.figure} is not sampled over mismatch, expected one of "
                                              f"{', '.join(SAMPLED_FIGURES)}")
        if row.figure not in printed and row.figure not in LAYOUT_FIGURES:
            raise DesignError(spec.path, key, f"{row.figure} is printed by no bench of gimfo_fvf "
                                              "(benches/fvf_*.sp), so nothing would hold the row")
    return spec


# passives


# devices over the tables


@dataclass
class Sizes:
    """A batch of candidates that share every device length but m6r's, which may be an array like
    the widths (W times units, in um)."""

    models: dict
    lengths: dict
    widths: dict
    ibias_a: np.ndarray
    rf_um: float
    cc_um: np.ndarray
    cf_area_um2: float

    def take(self, keep):
        lengths = {name: value[keep] if np.ndim(value) else value for name, value in self.lengths.items()}
        return Sizes(self.models, lengths, {name: value[keep] for name, value in self.widths.items()},
                     self.ibias_a[keep], self.rf_um, self.cc_um[keep], self.cf_area_um2)

    @classmethod
    def of(cls, design):
        devices = design.devices
        return cls(
            models={name: devices[name].model for name in MAIN},
            lengths={name: devices[name].l_um for name in MAIN},
            widths={name: np.array([devices[name].total_w_um * devices[name].units]) for name in MAIN},
            ibias_a=np.array([design.ibias_ua * 1e-6]),
            rf_um=devices["rf"].l_um,
            cc_um=np.array([devices["cc"].w_um]),
            cf_area_um2=devices["cf"].total_w_um * devices["cf"].units * devices["cf"].l_um,
        )


class Block:
    """A batch of candidates evaluated at one corner and temperature."""

    def __init__(self, sizes, point, library, passives, vdd=1.2, rload=2000.0, cload=1e-12):
        self.sizes, self.point, self.library = sizes, point, library
        self.vdd, self.rload, self.cload = vdd, rload, cload
        self.rf = passives.rppd(point, sizes.rf_um)
        self.cc = passives.cmim(point, sizes.cc_um, sizes.cc_um)
        self.passives = passives
        self.shifts, self.curves = {}, {}

    def plane(self, name, quantity, length=None):
        length = self.sizes.lengths[name] if length is None else length
        if np.ndim(length):
            return Mixed({value: self.plane(name, quantity, value) for value in np.unique(length)}, length)
        return self.library.plane(self.sizes.models[name], self.point.process, float(length), self.point.temp,
                                  quantity)

    def current(self, name, vgs, vds):
        return self.sizes.widths[name] * self.plane(name, "id")(vgs - self.shifts.get(name, 0.0), vds)

    def diode(self, name, current):
        """V_GS of a diode-connected device at a drain current, from its table on the line V_DS = V_GS."""
        gates = lut.VGS[lut.VGS >= 0.05]
        lengths = np.broadcast_to(self.sizes.lengths[name], np.shape(current))
        if name not in self.curves:
            self.curves[name] = {}
            for length in np.unique(lengths):
                density = self.plane(name, "id", length)(gates, gates)
                self.curves[name][length] = np.maximum.accumulate(np.log(np.maximum(density, 1e-30)))
        log_current = np.log(np.maximum(current / self.sizes.widths[name], 1e-30))
        gate = np.empty(np.shape(current))
        for length, log_density in self.curves[name].items():
            pick = lengths == length
            gate[pick] = np.interp(log_current[pick], log_density, gates)
        return gate + self.shifts.get(name, 0.0)

    def small(self, name, quantity, vgs, vds):
        value = self.plane(name, quantity)(vgs, vds)
        return value if quantity in ("vdsat", "vth") else self.sizes.widths[name] * value

    def solve(self):
        vdd = self.vdd
        ibias = self.sizes.ibias_a

        # mirror diode
        low, high = np.zeros_like(ibias), np.full_like(ibias, 1.2)
        for _ in range(40):
            middle = (low + high) / 2
            above = self.current("m4", middle, middle) > ibias
            high, low = np.where(above, middle, high), np.where(above, low, middle)
        self.gate = (low + high) / 2
        gate = self.gate

        # replica: xr and vcm, with the diode m6r from sr down to xr
        def replica(xr, vcm):
            i3r = self.current("m3r", gate, xr)
            i5r = self.current("m5r", gate, vcm)
            sr = xr + self.diode("m6r", i3r)
            r1 = self.current("m2r", vdd - xr, vdd - sr) - (i3r + i5r)
            r2 = self.current("m1r", sr - vcm, sr - vcm) - i5r
            return r1 / 1e-5, r2 / 1e-5

        shape = ibias.shape
        xr, vcm = newton(replica, (np.full(shape, 0.4), np.full(shape, 0.3)), ((0.0, vdd), (-0.5, vdd)))
        i3r = self.current("m3r", gate, xr)
        i5r = self.current("m5r", gate, vcm)
        self.replica = {"xr": xr, "sr": xr + self.diode("m6r", i3r), "vcm": vcm}
        x, out = self.main(vcm)
        self.quiescent = {"in": vcm, "x": x, "out": out}
        self.idd = ibias + i3r + i5r + self.current("m3", gate, x) + out / self.rload
        return self

    def main(self, vin, start=None):
        vdd, gate = self.vdd, self.gate

        def loop(x, out):
            i3 = self.current("m3", gate, x)
            r1 = self.current("m1", out - vin, out - x) - i3
            r2 = self.current("m2", vdd - x, vdd - out) - (i3 + out / self.rload)
            return r1 / 1e-5, r2 / 1e-5

        shape = np.shape(vin)
        start = start or (np.full(shape, 0.4), np.full(shape, 0.75))
        return newton(loop, start, ((0.0, vdd), (0.0, vdd)))

    def biases(self):
        q, r, vdd, gate = self.quiescent, self.replica, self.vdd, self.gate
        return {
            "m1": (q["out"] - q["in"], q["out"] - q["x"]),
            "m2": (vdd - q["x"], vdd - q["out"]),
            "m3": (gate, q["x"]),
            "m4": (gate, gate),
            "m1r": (r["sr"] - r["vcm"], r["sr"] - r["vcm"]),
            "m2r": (vdd - r["xr"], vdd - r["sr"]),
            "m3r": (gate, r["xr"]),
            "m5r": (gate, r["vcm"]),
            "m6r": (r["sr"] - r["xr"], r["sr"] - r["xr"]),
        }

    def model(self, rsource=0.0, cc=None):
        bias = self.biases()
        get = self.small
        cgg1, cgd1, cdd1 = (get("m1", k, *bias["m1"]) for k in ("cgg", "cgd", "cdd"))
        cgg2, cgd2, cdd2 = (get("m2", k, *bias["m2"]) for k in ("cgg", "cgd", "cdd"))
        noise = {name: get(name, "sid", *bias[name]) + get(name, "sfl", *bias[name]) / NOISE_AT
                 for name in ("m1", "m2", "m3")}
        noise["m3"] = noise["m3"] + self.bias_noise()
        return equations.Fvf(
            gm1=get("m1", "gm", *bias["m1"]), gds1=get("m1", "gds", *bias["m1"]),
            gm2=get("m2", "gm", *bias["m2"]), gds2=get("m2", "gds", *bias["m2"]),
            gds3=get("m3", "gds", *bias["m3"]),
            cgs1=cgg1 - cgd1, cgd1=cgd1, cdb1=cdd1 - cgd1,
            cgs2=cgg2 - cgd2, cgd2=cgd2, cdb2=cdd2 - cgd2,
            cdd3=get("m3", "cdd", *bias["m3"]),
            cc=self.cc if cc is None else cc,
            gload=1 / self.rload, cload=self.cload, rsource=rsource, noise=noise,
        )

    def bias_noise(self):
        """Noise of the mirror diode and RF, through the RF-CF low-pass, as drain current of m3 at NOISE_AT."""
        gate, x = self.gate, self.quiescent["x"]
        gm4 = self.small("m4", "gm", gate, gate)
        s4 = self.small("m4", "sid", gate, gate) + self.small("m4", "sfl", gate, gate) / NOISE_AT
        gm3 = self.small("m3", "gm", gate, x)

        # cf is a gate longer than any table, so it takes the 1 um gate's capacitance per area
        per_area = self.library.plane("sg13_lv_nmos", self.point.process, 1.0, self.point.temp, "cgg")(gate, 0.0)
        capacitance = per_area * self.sizes.cf_area_um2
        lowpass = 1 / np.abs(1 + 2j * math.pi * NOISE_AT * (self.rf + 1 / gm4) * capacitance)
        thermal = 4 * equations.BOLTZMANN * (self.point.temp + 273.15) * self.rf
        return gm3 ** 2 * (s4 / gm4 ** 2 + thermal) * lowpass ** 2

    def saturation(self):
        """V_DS - V_Dsat of each device of the main path, mirror and replica."""
        return {name: vds - self.small(name, "vdsat", vgs, vds) for name, (vgs, vds) in self.biases().items()}

    def sweep(self, centre):
        """v(out) over the span testbench's sweep of the input about centre, every point solved at once
        from the line through the quiescent point, or stepped from it where that does not converge."""
        steps = np.round(np.arange(-SPAN_REACH, SPAN_REACH + SPAN_STEP / 2, SPAN_STEP), 6)

        # the sweep runs along a leading axis, so that it broadcasts against the batch's widths
        vin = np.asarray(centre) + steps.reshape((-1,) + (1,) * np.ndim(centre))
        start = (np.broadcast_to(self.quiescent["x"], vin.shape).copy(),
                 np.clip(self.quiescent["out"] + vin - self.quiescent["in"], 0.0, self.vdd))
        try:
            return steps, np.moveaxis(self.main(vin, start)[1], 0, -1)
        except PredictionError:
            pass
        middle = int(np.argmin(np.abs(steps)))
        outs = np.empty(vin.shape)
        for order in (range(middle, steps.size), range(middle, -1, -1)):
            state = (self.quiescent["x"], self.quiescent["out"])
            for k in order:
                state = self.main(vin[k], state)
                outs[k] = state[1]
        return steps, np.moveaxis(outs, 0, -1)

    def spans(self, offsets=(0.0,)):
        """The span rule of the span testbench on one large-signal sweep about v(vcm), in V, for the
        quiescent input at v(vcm) plus each offset, as the testbench does for its three spans."""
        steps, outs = self.sweep(self.quiescent["in"])
        return [span_rule(steps, outs, int(np.argmin(np.abs(steps - offset)))) for offset in offsets]

    def shifted_span(self, offset):
        """The span with the whole sweep and its quiescent point moved off v(vcm) by offset, in V."""
        steps, outs = self.sweep(self.quiescent["in"] + offset)
        return span_rule(steps, outs, int(np.argmin(np.abs(steps))))


# Pelgrom coefficients of the kit's threshold mismatch (its delvto_mm), in V um
THRESHOLD_MISMATCH = {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
# the mismatch rows are predicted for this many samples, and the expected
# greatest of that many samples of a unit normal
PREDICTED_SAMPLES = 30
WORST_OF_SAMPLES = 2.04


def mismatch(block):
    """Sigma of the level shift and of M1's quiescent V_SD, in V, from each device's threshold
    mismatch (one sigma of delvto over the root of its instance's gate area) and the block's own
    sensitivity to it, found by re-solving with one threshold moved at a time."""
    base = dict(block.quiescent)
    step = 1e-3
    level, vsd = 0.0, 0.0
    sizes = block.sizes
    for name in MAIN:
        coefficient = THRESHOLD_MISMATCH[sizes.models[name]]
        sigma = coefficient / np.sqrt(sizes.widths[name] * sizes.lengths[name])
        block.shifts = {name: step}
        block.solve()
        moved = block.quiescent
        level = level + ((moved["out"] - moved["in"] - base["out"] + base["in"]) / step * sigma) ** 2
        vsd = vsd + ((moved["out"] - moved["x"] - base["out"] + base["x"]) / step * sigma) ** 2
    block.shifts = {}
    block.solve()
    return np.sqrt(level), np.sqrt(vsd)


def span_rule(vin, vout, quiescent):
    """Twice the distance from the quiescent output to the nearer edge of the 90 % range, along the last axis."""
    slope = np.gradient(vout, vin, axis=-1)
    threshold = 0.9 * slope.max(axis=-1, keepdims=True)
    inside = slope >= threshold
    n = slope.shape[-1]
    index = np.arange(n)
    # the contiguous run of inside points through the quiescent point
    outside_low = np.where(~inside & (index < quiescent), index, -1).max(axis=-1)
    outside_high = np.where(~inside & (index > quiescent), index, n).min(axis=-1)
    low, high = outside_low + 1, outside_high - 1
    take = lambda k: np.take_along_axis(vout, np.asarray(k)[..., None], axis=-1)[..., 0]
    centre = vout[..., quiescent]
    span = 2 * np.minimum(centre - take(low), take(high) - centre)
    return np.where(inside[..., quiescent], span, 0.0)


def static(block):
    """The operating-point figures of a batch, in the units the testbenches print."""
    q = block.quiescent
    result = {
        "op.idd_ua": block.idd * 1e6,
        "op.vout": q["out"],
        "op.vcm": q["in"],
        "op.level_shift_mv": (q["out"] - q["in"]) * 1e3,
        "op.vsd1_mv": (q["out"] - q["x"]) * 1e3,
    }
    result.update({f"saturation.{name}": value for name, value in block.saturation().items()})
    return result


def dynamic(block, cc=None, frequencies=FREQUENCIES, rsource=SOURCE_OHM):
    """The small-signal figures of a batch; cc may add leading axes of trial capacitances."""
    model = block.model(cc=cc)
    result = {
        "rout.rout_1meg": model.rout(LOW)[..., 0],
        "noise.vn_10meg": model.input_noise(NOISE_AT, block.point.temp)[..., 0] * 1e9,
        "psrr.psrr_10meg_db": model.psrr_db(PSRR_AT)[..., 0],
    }
    if frequencies is None:
        result["ac.gain"] = np.abs(model.gain(LOW)[..., 0])
        return result
    gain = model.gain(frequencies)
    source = block.model(rsource=rsource, cc=cc).gain(frequencies)
    phase_margin, crossing = equations.phase_margin(frequencies, model.loop_gain(frequencies))
    result.update({
        "ac.gain": np.abs(gain[..., 0]),
        "ac.bw_mhz": equations.bandwidth(frequencies, gain) / 1e6,
        "ac.peaking_db": 20 * np.log10(equations.peaking(gain)),
        "ac_source.peaking_db": 20 * np.log10(equations.peaking(source)),
        "stb.pm_deg": phase_margin,
        "stb.ugf_mhz": crossing / 1e6,
    })
    return result


def figures(block, span=True):
    """Every predicted figure of a batch at one corner point."""
    result = {**static(block), **dynamic(block)}
    if span:
        result["span.span_mv"] = block.span() * 1e3
    return result


def typical(grid):
    return next(point for point in grid if point.process == "tt" and point.res == "typ" and point.temp == 27.0)


def predict(design, spec, grid, library, passives):
    """Every figure of one design point at every corner point, and its mismatch rows at the typical one."""
    sizes = Sizes.of(design)
    options = dict(vdd=spec.supply_v, rload=spec.load_ohm, cload=spec.load_pf * 1e-12)
    results = {}
    for point in grid:
        block = Block(sizes, point, library, passives, **options).solve()
        spans = block.spans((0.0, -SPAN_OFFSET, SPAN_OFFSET))
        figures = {**static(block), **dynamic(block), "span.span_mv": spans[0] * 1e3,
                   "span.span_below_mv": spans[1] * 1e3, "span.span_above_mv": spans[2] * 1e3}
        results[point] = {name: float(np.asarray(value).ravel()[0]) for name, value in figures.items()}

    block = Block(sizes, typical(grid), library, passives, **options).solve()
    level, vsd = mismatch(block)
    offset = WORST_OF_SAMPLES * vsd
    spread = {
        "mismatch.ac.gain": results[typical(grid)]["ac.gain"],
        "mismatch.span.span_mv": float(min(block.shifted_span(offset), block.shifted_span(-offset))[0] * 1e3),
        "mismatch.op.level_shift_mv": float(level[0] * 1e3),
        "mismatch.op.vsd1_mv": float(vsd[0] * 1e3),
    }
    return results, spread
