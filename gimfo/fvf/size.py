import itertools
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gimfo import lut
from gimfo.corners import Point, points
from gimfo.design import FINGER_GRID_UM, DesignError
from gimfo.errors import Stop
from gimfo.fvf import model as fvf
from gimfo.fvf.benches import bias_ua, text_ua
from gimfo.fvf.cell import load_fvf
from gimfo.fvf.model import Block, Sizes
from gimfo.passives import Passives
from gimfo.progress import Progress
from gimfo.solve import PredictionError
from gimfo.tables import Library

SCREEN = Point("typ", "tt", "typ", "typ", 27.0)

# search grid
LENGTHS_M1 = (0.13, 0.26, 0.5, 1.0)
LENGTHS_M2 = (0.13, 0.26, 0.5)
LENGTHS_M3 = (0.5, 1.0)
LENGTHS_M6R = (0.13, 0.26, 0.5, 1.0)
FINGERS_M1 = tuple(range(4, 13))
GM_ID_M1 = (10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0)
GM_ID_M3 = (6.0, 8.0, 10.0, 12.0)
OUTPUT_LEVELS = tuple(np.round(np.arange(0.600, 0.951, 0.025), 3))
VSD1_TARGETS = tuple(np.round(np.arange(0.250, 0.501, 0.025), 3))
CC_SIDES = tuple(float(side) for side in range(6, 31, 2))

# fixed parts of the cell
UNITS_M4 = 2
M2_FINGER_UM = 1.0
M2_FINGERS = (6, 40)
M6R_FINGERS = 16
RF = {"w_um": 0.5, "l_um": 12.0, "bends": 3}
CF = {"w_um": 10.0, "l_um": 10.0, "units": 2}

# the diode m6r holds the V_SD1 target at the typical corner whatever its
# length, so that corner is screened with this one
SCREEN_LENGTH_M6R = 0.5
# the signal path keeps this much V_DS over V_Dsat at every corner point, for
# mismatch and extraction; the shunt, the mirror and the replica only rank a
# candidate higher when they keep it too
SATURATION_MIN = 0.03
SIGNAL_PATH = ("m1", "m3")
# the shunt, mirror and replica may leave saturation by this much where nothing better is found
SATURATION_FLOOR = -0.05
PHASE_MARGIN_GOAL = 60.0

# at most this many screened candidates are predicted at every corner
SURVIVORS = 1000
BATCH = 250
SPAN_BATCH = 20

# the vga holds the input at v(vcm) only within its offset, so the span is also
# kept with the input held this far below and above, to a design margin of its own
SPAN_OFFSETS = {"span.span_mv": 0.0, "span.span_below_mv": -0.03, "span.span_above_mv": 0.03}
OFFSET_SPAN_MARGIN = 220.0

OBJECTIVES = {
    "noise": "noise.vn_10meg",
    "current": "op.idd_ua",
    "area": "area_um2",
}


class SizingError(Stop):
    pass


def snap_width(value):
    return np.round(np.asarray(value) / FINGER_GRID_UM) * FINGER_GRID_UM


FIELDS = ("fingers", "gm_id1", "gm_id3", "vout", "vsd1")


@dataclass
class Candidates:
    """Candidates of one length group as arrays of equal size."""

    lengths: dict
    fingers: np.ndarray
    gm_id1: np.ndarray
    gm_id3: np.ndarray
    vout: np.ndarray
    vsd1: np.ndarray

    def __len__(self):
        return self.fingers.size

    def take(self, keep):
        lengths = {name: value[keep] if np.ndim(value) else value for name, value in self.lengths.items()}
        return Candidates(lengths, *(getattr(self, name)[keep] for name in FIELDS))

    def length(self, name, k):
        return float(self.lengths[name][k] if np.ndim(self.lengths[name]) else self.lengths[name])

    def with_length(self, device, length):
        return Candidates({**self.lengths, device: length}, *(getattr(self, name) for name in FIELDS))


class Sizer:
    def __init__(self, spec, library, passives, ibias_a=None, report=print):
        """Sizes at ibias_a, by default the bias current that the benches run."""
        self.spec, self.library, self.passives, self.report = spec, library, passives, report
        if ibias_a is None:
            ibias_a = bias_ua() / 1e6
        self.ibias = ibias_a
        self.unit = ibias_a / UNITS_M4
        self.vdd = spec.supply_v
        self.rload = spec.load_ohm
        self.cload = spec.load_pf * 1e-12
        self.rows = [row for row in spec.rows.values() if not row.stretch and row.samples is None]
        self.temps = spec.temperatures
        self.grid = points(spec, self.temps)
        self.closest = None
        self.extremes = [point for point in self.grid if (point.process, point.res, point.temp) in
                         (("ff", "wcs", max(self.temps)), ("ss", "bcs", min(self.temps)))]

    def plane(self, model, length, quantity, point=SCREEN):
        return self.library.plane(model, point.process, length, point.temp, quantity)

    def gate_for(self, model, length, gm_id, vds=None):
        """V_GS where g_m/I_D falls to gm_id, at a fixed V_DS or on the diode line V_DS = V_GS."""
        gates = lut.VGS[lut.VGS >= 0.1]
        drains = gates if vds is None else np.full_like(gates, vds)
        gm = self.plane(model, length, "gm")(gates, drains)
        current = self.plane(model, length, "id")(gates, drains)
        ratio = gm / current
        peak = int(np.argmax(ratio))
        falling, at = ratio[peak:][::-1], gates[peak:][::-1]
        return np.interp(gm_id, falling, at, left=np.nan, right=np.nan)

    def sizes(self, group):
        """Widths and passives of every candidate of a group, or None where one can't be drawn."""
        lengths = group.lengths
        unit = self.unit
        valid = np.ones(len(group), dtype=bool)

        # sink unit from its gm/id on the mirror diode
        gate3 = np.array([self.gate_for("sg13_lv_nmos", lengths["m3"], value) for value in GM_ID_M3])
        gate3 = gate3[np.searchsorted(GM_ID_M3, group.gm_id3)]
        w3 = snap_width(unit / self.plane("sg13_lv_nmos", lengths["m3"], "id")(gate3, gate3))
        valid &= np.isfinite(w3) & (w3 >= 0.3) & (w3 <= 10)

        # m1 from its gm/id at its target V_SD
        gate1 = np.full(len(group), np.nan)
        for gm_id in GM_ID_M1:
            for vsd in VSD1_TARGETS:
                pick = (group.gm_id1 == gm_id) & (group.vsd1 == vsd)
                if pick.any():
                    gate1[pick] = self.gate_for("sg13_lv_pmos", lengths["m1"], gm_id, vsd)
        current1 = group.fingers * unit
        w1 = snap_width(unit / self.plane("sg13_lv_pmos", lengths["m1"], "id")(gate1, group.vsd1))
        valid &= np.isfinite(w1) & (w1 >= 0.3) & (w1 <= 10)

        # m2 carries m1's current and the load's
        x = group.vout - group.vsd1
        current2 = current1 + group.vout / self.rload
        density2 = self.plane("sg13_lv_pmos", lengths["m2"], "id")(self.vdd - x, self.vdd - group.vout)
        width2 = current2 / density2
        fingers2 = np.clip(np.round(width2 / M2_FINGER_UM), *M2_FINGERS)
        w2 = snap_width(width2 / fingers2)
        valid &= (w2 >= 0.3) & (w2 <= 10) & (x > 0.15)
        w2r = snap_width(w2 * fingers2 * 2 * unit / current2)
        valid &= w2r >= 0.3

        # the diode m6r holds the replica's V_SD1 target at one unit's current, in
        # fingers no wider than m1r's so that it fits beside m1r in the same well
        density6 = self.plane("sg13_lv_pmos", lengths["m6r"], "id")(group.vsd1, group.vsd1)
        width6 = unit / density6
        fingers6 = np.ceil(np.where(np.isfinite(width6) & np.isfinite(w1), width6 / np.maximum(w1, 0.3), 1.0))
        w6 = snap_width(width6 / fingers6)
        valid &= np.isfinite(w6) & (w6 >= 0.3) & (fingers6 <= M6R_FINGERS)

        finite = lambda array: np.where(valid, array, 1.0)
        return valid, {
            "w1": finite(w1), "w2": finite(w2), "fingers2": finite(fingers2).astype(int), "w2r": finite(w2r),
            "w3": finite(w3), "w6": finite(w6), "fingers6": finite(fingers6).astype(int),
        }

    def to_sizes(self, group, widths, cc_um):
        lengths = group.lengths
        fingers = group.fingers
        models = {"m1": "sg13_lv_pmos", "m2": "sg13_lv_pmos", "m1r": "sg13_lv_pmos", "m2r": "sg13_lv_pmos",
                  "m3": "sg13_lv_nmos", "m4": "sg13_lv_nmos", "m3r": "sg13_lv_nmos", "m5r": "sg13_lv_nmos",
                  "m6r": "sg13_lv_pmos"}
        device_lengths = {"m1": lengths["m1"], "m1r": lengths["m1"], "m2": lengths["m2"], "m2r": lengths["m2"],
                          "m3": lengths["m3"], "m4": lengths["m3"], "m3r": lengths["m3"], "m5r": lengths["m3"],
                          "m6r": lengths["m6r"]}
        w = widths
        return Sizes(
            models=models, lengths=device_lengths,
            widths={"m1": w["w1"] * fingers, "m1r": w["w1"], "m2": w["w2"] * w["fingers2"], "m2r": w["w2r"],
                    "m3": w["w3"] * fingers, "m4": w["w3"] * UNITS_M4, "m3r": w["w3"], "m5r": w["w3"],
                    "m6r": w["w6"] * w["fingers6"]},
            ibias_a=np.full(len(group), self.ibias), rf_um=RF["l_um"],
            cc_um=np.broadcast_to(np.asarray(cc_um, dtype=float), (len(group),)).copy(),
            cf_area_um2=CF["w_um"] * CF["units"] * CF["l_um"],
        )

    def margin_ok(self, figures, skip=()):
        """Whether each candidate keeps every binding row's design margin."""
        ok = np.ones(np.shape(next(iter(figures.values()))), dtype=bool)
        for row in self.rows:
            if row.figure not in figures or row.figure in skip:
                continue
            value = figures[row.figure]
            ok &= (value >= row.margin) if row.sense == "min" else (value <= row.margin)
        return ok

    def groups(self):
        for l1, l2, l3 in itertools.product(LENGTHS_M1, LENGTHS_M2, LENGTHS_M3):
            grid = np.array(list(itertools.product(FINGERS_M1, GM_ID_M1, GM_ID_M3, OUTPUT_LEVELS, VSD1_TARGETS)))
            yield Candidates({"m1": l1, "m2": l2, "m3": l3, "m6r": SCREEN_LENGTH_M6R}, grid[:, 0].astype(int),
                             grid[:, 1], grid[:, 2], grid[:, 3], grid[:, 4])

    def screen(self):
        """Every candidate at the typical corner and 27 degC with no compensation yet, and the survivors
        again at the crossings for each length of the diode m6r."""
        kept, count = [], 0
        progress = Progress("size: length groups screened", len(LENGTHS_M1) * len(LENGTHS_M2) * len(LENGTHS_M3))
        for group in self.groups():
            progress.step()
            count += len(group)
            valid, widths = self.sizes(group)
            group, widths = group.take(valid), {k: v[valid] for k, v in widths.items()}
            if not len(group):
                continue
            block = Block(self.to_sizes(group, widths, CC_SIDES[0]), SCREEN, self.library, self.passives, self.vdd,
                          self.rload, self.cload)
            try:
                block.solve()
            except PredictionError:
                continue
            figures = {**fvf.static(block), **fvf.dynamic(block, frequencies=None)}
            typical_ok = self.margin_ok(figures) & self.saturated(figures)
            typical_saturated = self.saturated(figures, fvf.MAIN)
            self.note_closest(figures)
            if not typical_ok.any():
                continue
            group, widths = group.take(typical_ok), {k: v[typical_ok] for k, v in widths.items()}
            rank = figures["noise.vn_10meg"][typical_ok]
            parts = []
            for length in LENGTHS_M6R:
                found = self.crossings(group, widths, typical_saturated[typical_ok], length)
                if found is not None:
                    index, subwidths, saturated = found
                    # candidates whose every device stays saturated go first, then the lower noise
                    parts.append((group.take(index).with_length("m6r", np.full(index.size, length)), subwidths,
                                  rank[index] + np.where(saturated, 0.0, 1e3)))
            if parts:
                kept.append(joined(parts))
        return kept, count

    def crossings(self, group, widths, saturated, length):
        """The candidates that keep the static rows, the v(vcm) window among them, at both passive
        crossings with a diode of this length: their indices, widths and whether every device stays saturated."""
        group = group.with_length("m6r", length)
        valid, widths = self.sizes(group)
        index = np.flatnonzero(valid)
        widths = {k: v[valid] for k, v in widths.items()}
        group, saturated = group.take(valid), saturated[valid]
        for point in self.extremes:
            if not index.size:
                return None
            block = Block(self.to_sizes(group, widths, CC_SIDES[0]), point, self.library, self.passives,
                          self.vdd, self.rload, self.cload)
            try:
                block.solve()
            except PredictionError:
                return None
            figures = {**fvf.static(block), **fvf.dynamic(block, frequencies=None)}
            ok = self.margin_ok(figures) & self.saturated(figures)
            saturated = saturated & self.saturated(figures, fvf.MAIN)
            index, group, saturated = index[ok], group.take(ok), saturated[ok]
            widths = {k: v[ok] for k, v in widths.items()}
        return (index, widths, saturated) if index.size else None

    def note_closest(self, figures):
        """Keeps the candidate nearest to meeting every screened row, and its binding row."""
        margins = self.margins({SCREEN: figures}, skip=("ac.bw_mhz", "ac.peaking_db"))
        stack = np.stack(list(margins.values()))
        worst = stack.min(axis=0)
        k = int(np.argmax(worst))
        name = list(margins)[int(np.argmin(stack[:, k]))]
        if self.closest is None or worst[k] > self.closest[1]:
            self.closest = (name, float(worst[k]))

    def saturated(self, figures, names=SIGNAL_PATH):
        ok = np.ones(np.shape(figures["op.idd_ua"]), dtype=bool)
        for name in names:
            ok &= figures[f"saturation.{name}"] >= SATURATION_MIN
        return ok

    def predict(self, group, widths):
        """Compensation and every figure at every corner point for a batch of one length group."""
        n = len(group)
        sizes = self.to_sizes(group, widths, CC_SIDES[0])
        blocks = {point: Block(sizes, point, self.library, self.passives, self.vdd, self.rload,
                               self.cload).solve() for point in self.grid}

        # the smallest cc that keeps the peaking rows and the phase-margin goal where the caps are
        # fast, found by bisection over the sides, as a larger cc only damps the loop more
        sides = np.array(CC_SIDES)
        low, high = np.full(n, -1), np.full(n, sides.size - 1)
        while np.any(high - low > 1):
            middle = (low + high) // 2
            trial = sides[np.maximum(middle, 0)]
            ok = np.ones(n, dtype=bool)
            for point, block in blocks.items():
                if point.cap == "bcs":
                    ok &= self.peaking_ok(fvf.dynamic(block, cc=self.passives.cmim(point, trial, trial)))
            active = high - low > 1
            high = np.where(active & ok, middle, high)
            low = np.where(active & ~ok, middle, low)
        cc = sides[high]

        results = {}
        for point, block in blocks.items():
            capacitance = self.passives.cmim(point, cc, cc)
            results[point] = {**fvf.static(block), **fvf.dynamic(block, cc=capacitance)}

        for figures in results.values():
            for name in SPAN_OFFSETS:
                figures[name] = np.full(n, np.nan)
        return cc, results, sizes

    def span(self, sizes, keep, grid):
        """The spans of the kept candidates at the given corner points, from one large-signal sweep
        each, with the input at v(vcm) and held the vga's offset below and above it."""
        subset = sizes.take(keep)
        spans = {}
        for point in grid:
            block = Block(subset, point, self.library, self.passives, self.vdd, self.rload, self.cload).solve()
            values = block.spans(tuple(SPAN_OFFSETS.values()))
            spans[point] = {name: value * 1e3 for name, value in zip(SPAN_OFFSETS, values)}
        return spans

    def spans_ok(self, results, grid):
        """Whether each candidate keeps the span row's margin and the offset spans' at these points."""
        span, offset = self.spec.rows["span"].margin, OFFSET_SPAN_MARGIN
        ok = None
        for point in grid:
            figures = results[point]
            held = ((figures["span.span_mv"] >= span) & (figures["span.span_below_mv"] >= offset)
                    & (figures["span.span_above_mv"] >= offset))
            ok = held if ok is None else ok & held
        return ok

    def peaking_ok(self, figures):
        peaking = self.spec.rows["peaking"].margin
        return ((figures["ac.peaking_db"] <= peaking) & (figures["ac_source.peaking_db"] <= peaking)
                & (figures["stb.pm_deg"] >= PHASE_MARGIN_GOAL))

    def run(self, objective):
        start = time.monotonic()
        kept, count = self.screen()
        screened = sum(len(group) for group, _, _ in kept)
        self.count, self.screened = count, screened
        self.report(f"size: {count} candidates screened at {SCREEN.label}, {screened} kept")
        if not kept:
            name, value = self.closest
            raise SizingError(f"no candidate keeps the design margins at {SCREEN.label}; the binding row is "
                              f"{name}, with a best margin of {value:+.3g} against its design margin")

        # the best by the screening noise go on to every corner, spread over the V_SD1 targets
        order = survivors_of(np.concatenate([noise for _, _, noise in kept]),
                             np.concatenate([group.vsd1 for group, _, _ in kept]))
        index = np.concatenate([np.full(len(group), k) for k, (group, _, _) in enumerate(kept)])
        within = np.concatenate([np.arange(len(group)) for group, _, _ in kept])
        survivors = []
        for k in sorted(set(index[order])):
            picks = np.sort(within[order][index[order] == k])
            group, widths, _ = kept[k]
            for first in range(0, picks.size, BATCH):
                batch = picks[first:first + BATCH]
                sub, subwidths = group.take(batch), {name: value[batch] for name, value in widths.items()}
                try:
                    cc, results, sizes = self.predict(sub, subwidths)
                except PredictionError:
                    continue
                survivors.append((sub, subwidths, cc, results, sizes))
        predicted = sum(len(group) for group, _, _, _, _ in survivors)
        self.report(f"size: {predicted} survivors predicted at {len(self.grid)} corner points")

        best = self.choose(survivors, objective)
        self.report(f"size: search took {time.monotonic() - start:.1f} s")
        return best, predicted

    def choose(self, survivors, objective):
        """The best candidate that keeps every margin; spans are swept in ranking order until one holds."""
        rows = []
        closest = None
        for number, (group, widths, cc, results, sizes) in enumerate(survivors):
            worst = worst_figures(results, self.spec)
            ok = self.peaking_ok(worst) & self.saturated(worst)
            for figures in results.values():
                ok &= self.margin_ok(figures, skip=SPAN_OFFSETS)
            for name in fvf.MAIN:
                ok &= worst[f"saturation.{name}"] >= SATURATION_FLOOR
            margins = self.margins(results, skip=SPAN_OFFSETS)
            for k in range(len(group)):
                binding = min(margins, key=lambda name: margins[name][k])
                if closest is None or margins[binding][k] > closest[1]:
                    closest = (binding, float(margins[binding][k]))
                if not ok[k]:
                    continue
                worst_k = {name: float(value[k]) for name, value in worst.items()}
                worst_k["area_um2"] = estimate_area(group, widths, cc, k)
                unsaturated = int(not self.saturated(worst, fvf.MAIN)[k])
                key = (unsaturated,) + ranking(worst_k, objective, group, widths, cc, k)
                rows.append((key, number, k))
        if not rows:
            name, value = closest or ("none", math.nan)
            raise SizingError(f"no candidate meets the specification; the binding row is {name}, "
                              f"with a best margin of {value:+.3g} against its design margin")
        rows.sort(key=lambda row: row[0])

        span_row = self.spec.rows["span"]
        best_span = None
        hot = [point for point in self.grid if point.temp == max(self.temps)]
        rest = [point for point in self.grid if point.temp != max(self.temps)]
        for first in range(0, len(rows), SPAN_BATCH):
            batch = rows[first:first + SPAN_BATCH]

            # the spans are least at the hot points, so those are swept first and the rest only where they hold
            for stage in (hot, rest):
                for number in sorted({number for _, number, _ in batch}):
                    group, widths, cc, results, sizes = survivors[number]
                    keep = np.zeros(len(group), dtype=bool)
                    keep[[k for _, n, k in batch if n == number]] = True
                    if stage is rest:
                        keep &= self.spans_ok(results, hot)
                    if not keep.any():
                        continue
                    for point, spans in self.span(sizes, keep, stage).items():
                        for name, values in spans.items():
                            results[point][name][keep] = values

            for key, number, k in batch:
                group, widths, cc, results, sizes = survivors[number]
                spans = [results[point]["span.span_mv"][k] for point in self.grid]
                if not np.all(np.isfinite(spans)):
                    best_span = max(best_span or -math.inf, np.nanmin(spans))
                    continue
                best_span = max(best_span or -math.inf, min(spans))
                if not self.spans_ok(results, self.grid)[k]:
                    continue
                spread = self.spread(sizes, k, results)
                if not self.spread_ok(spread):
                    continue
                worst = worst_figures(results, self.spec)
                worst_k = {name: float(value[k]) for name, value in worst.items()}
                worst_k["area_um2"] = estimate_area(group, widths, cc, k)
                worst_k.update(spread)
                return key, group, widths, cc, results, k, worst_k
        raise SizingError(f"no candidate meets the specification; the binding row is span, with a best margin "
                          f"of {(best_span - span_row.margin) / span_row.margin:+.3g} against its design margin")

    def spread(self, sizes, k, results):
        """The mismatch rows' predictions for candidate k: the typical gain, the span with the input
        held off v(vcm) by the V_SD1 error of the worst of the samples, either way, and the level-shift sigma."""
        keep = np.zeros(sizes.ibias_a.size, dtype=bool)
        keep[k] = True
        block = Block(sizes.take(keep), SCREEN, self.library, self.passives, self.vdd, self.rload,
                      self.cload).solve()
        level, vsd = fvf.mismatch(block)
        offset = fvf.WORST_OF_SAMPLES * vsd
        span = min(block.shifted_span(offset), block.shifted_span(-offset))
        return {
            "mismatch.ac.gain": float(results[SCREEN]["ac.gain"][k]),
            "mismatch.span.span_mv": float(span[0] * 1e3),
            "mismatch.op.level_shift_mv": float(level[0] * 1e3),
        }

    def spread_ok(self, spread):
        for row in self.spec.rows.values():
            if row.samples is None or row.stretch:
                continue
            value = spread[f"mismatch.{row.figure}"]
            if (value < row.margin) if row.sense == "min" else (value > row.margin):
                return False
        return True

    def margins(self, results, skip=()):
        """Each binding row's distance to its design margin at its worst corner point, relative to the
        margin (positive keeps it), over a dict of corner points' figures."""
        margins = {}
        for row in self.rows:
            if row.figure in skip:
                continue
            values = [figures[row.figure] for figures in results.values() if row.figure in figures]
            if not values:
                continue
            stack = np.stack(values)
            if row.sense == "min":
                margins[row.name] = (stack.min(axis=0) - row.margin) / abs(row.margin)
            else:
                margins[row.name] = (row.margin - stack.max(axis=0)) / abs(row.margin)
        pm = [figures["stb.pm_deg"] for figures in results.values() if "stb.pm_deg" in figures]
        if pm:
            margins["phase_margin"] = (np.min(np.where(np.isnan(pm), -np.inf, pm), axis=0)
                                       - PHASE_MARGIN_GOAL) / PHASE_MARGIN_GOAL
        return margins


def joined(parts):
    """One batch of the parts of a length group that differ only in m6r's length."""
    groups = [group for group, _, _ in parts]
    lengths = {**groups[0].lengths, "m6r": np.concatenate([group.lengths["m6r"] for group in groups])}
    group = Candidates(lengths, *(np.concatenate([getattr(g, name) for g in groups]) for name in FIELDS))
    widths = {name: np.concatenate([w[name] for _, w, _ in parts]) for name in parts[0][1]}
    return group, widths, np.concatenate([rank for _, _, rank in parts])


def survivors_of(rank, vsd1, count=SURVIVORS):
    """The indices of the survivors: the best by rank for each V_SD1 target in turn, so that the targets
    that buy span with noise are predicted at every corner too."""
    order = np.argsort(rank, kind="stable")
    queues = [order[vsd1[order] == target] for target in np.unique(vsd1)]
    picked = []
    depth = 0
    while len(picked) < count and any(depth < queue.size for queue in queues):
        picked += [int(queue[depth]) for queue in queues if depth < queue.size]
        depth += 1
    return np.array(sorted(picked[:count], key=lambda index: (rank[index], index)), dtype=int)


def worst_figures(results, spec):
    """The worst value of every figure over the corner points, in the sense of its row."""
    senses = {row.figure: row.sense for row in spec.rows.values()}
    senses.update({"ac_source.peaking_db": "max", "stb.pm_deg": "min", "op.vcm": "min"})
    worst = {}
    for figure in next(iter(results.values())):
        stack = np.stack([figures[figure] for figures in results.values()])
        sense = senses.get(figure, "min" if figure.startswith("saturation.") else None)
        # a phase margin without a crossing is nan and counts as the worst
        if sense == "min":
            worst[figure] = np.min(np.where(np.isnan(stack), -np.inf, stack), axis=0)
        elif sense == "max":
            worst[figure] = np.max(np.where(np.isnan(stack), np.inf, stack), axis=0)
    return worst


def estimate_area(group, widths, cc, k):
    """Active gate area plus the capacitor, in um2, as the area objective's measure."""
    fingers = group.fingers[k]
    gates = (widths["w1"][k] * (fingers + 1) * group.lengths["m1"]
             + widths["w2"][k] * widths["fingers2"][k] * group.lengths["m2"]
             + widths["w3"][k] * (fingers + UNITS_M4 + 2) * group.lengths["m3"]
             + widths["w6"][k] * widths["fingers6"][k] * group.length("m6r", k))
    return float(gates + cc[k] ** 2)


def ranking(worst, objective, group, widths, cc, k):
    """A total order: the objective, then the other two, then the sizes themselves."""
    names = [objective] + [name for name in OBJECTIVES if name != objective]
    figures = tuple(round(worst[OBJECTIVES[name]], 6) for name in names)
    sizes = (group.lengths["m1"], group.lengths["m2"], group.lengths["m3"], group.length("m6r", k),
             int(group.fingers[k]), float(group.gm_id1[k]), float(group.gm_id3[k]), float(group.vout[k]), float(group.vsd1[k]),
             float(cc[k]))
    return figures + sizes


def design_text(spec_path, sizer, choice):
    """The chosen candidate as a design point file."""
    _, group, widths, cc, _, k, _ = choice
    lengths = group.lengths
    fingers = int(group.fingers[k])
    devices = [
        ("m1", "sg13_lv_pmos", widths["w1"][k], lengths["m1"], fingers, 1),
        ("m2", "sg13_lv_pmos", widths["w2"][k], lengths["m2"], int(widths["fingers2"][k]), 1),
        ("m3", "sg13_lv_nmos", widths["w3"][k], lengths["m3"], 1, fingers),
        ("m4", "sg13_lv_nmos", widths["w3"][k], lengths["m3"], 1, UNITS_M4),
        ("m1r", "sg13_lv_pmos", widths["w1"][k], lengths["m1"], 1, 1),
        ("m2r", "sg13_lv_pmos", widths["w2r"][k], lengths["m2"], 1, 1),
        ("m3r", "sg13_lv_nmos", widths["w3"][k], lengths["m3"], 1, 1),
        ("m5r", "sg13_lv_nmos", widths["w3"][k], lengths["m3"], 1, 1),
        ("m6r", "sg13_lv_pmos", widths["w6"][k], group.length("m6r", k), int(widths["fingers6"][k]), 1),
        ("cf", "sg13_lv_nmos", CF["w_um"], CF["l_um"], 1, CF["units"]),
    ]
    lines = [
        f"# design point written by gimfo size fvf from {spec_path}, do not edit",
        "",
        'cell = "gimfo_fvf"',
        'origin = "sizing"',
        f"ibias_ua = {text_ua(sizer.ibias * 1e6)}",
    ]
    for name, model, w, l, count, units in devices:
        lines += ["", f"[device.{name}]", f'model = "{model}"', f"w_um = {round(float(w), 4):g}",
                  f"l_um = {l:g}", f"fingers = {count}", f"units = {units}"]
    lines += ["", "[device.rf]", 'model = "rppd"', f"w_um = {RF['w_um']:g}", f"l_um = {RF['l_um']:g}",
              f"bends = {RF['bends']}"]
    side = round(float(cc[k]), 4)
    lines += ["", "[device.cc]", 'model = "cap_cmim"', f"w_um = {side:g}", f"l_um = {side:g}", ""]
    return "\n".join(lines)


def worst_of(results, spread, spec, layout=None):
    """Each row of the specification as predicted: (value, where) at its worst corner point, and the area
    row from the predicted box of the layout, where given."""
    rows = {}
    for row in spec.rows.values():
        if row.samples is not None:
            key = f"mismatch.{row.figure}"
            if key in spread:
                rows[row.name] = (spread[key], f"{fvf.PREDICTED_SAMPLES} samples, typ 27 degC")
            continue
        if row.figure in fvf.LAYOUT_FIGURES and layout is not None:
            rows[row.name] = (layout["area_um2"], f"box of {layout['width_um']:g} x {layout['height_um']:g} um")
            continue
        values = [(figures[row.figure], point) for point, figures in results.items() if row.figure in figures]
        if not values:
            rows[row.name] = (math.nan, "not predicted, a figure of the layout")
            continue
        pick = min if row.sense == "min" else max
        value, point = pick(values, key=lambda item: item[0])
        rows[row.name] = (value, point.label)
    values = [(figures["stb.pm_deg"], point) for point, figures in results.items()]
    value, point = min(values, key=lambda item: -math.inf if math.isnan(item[0]) else item[0])
    rows["phase_margin"] = (value, point.label)
    return rows


def table(spec, rows):
    """The printed table of predictions at the worst corner, with each row's margin to its limit."""
    lines = [f"{'row':<20} {'limit':>12} {'design':>10} {'predicted':>10}  {'margin':>8}  at"]
    for name, (value, where) in rows.items():
        if name == "phase_margin":
            lines.append(f"{name:<20} {'goal >= 60':>12} {'':>10} {value:>10.4g}  {value - 60:>+8.3g}  {where}")
            continue
        row = spec.rows[name]
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"
        design = "" if row.margin is None else f"{row.margin:g}"
        if math.isnan(value):
            lines.append(f"{name:<20} {limit:>12} {design:>10} {'-':>10}  {'-':>8}  {where}")
            continue
        margin = value - row.limit if row.sense == "min" else row.limit - value
        lines.append(f"{name:<20} {limit:>12} {design:>10} {value:>10.4g}  {margin:>+8.3g}  {where}"
                     + ("  (stretch)" if row.stretch else ""))
    return "\n".join(lines)


# rows that the search reads by name, with their figures and senses
SEARCH_ROWS = {
    "span": ("span.span_mv", "min"),
    "peaking": ("ac.peaking_db", "max"),
    "vcm_floor": ("op.vcm", "min"),
    "vcm_ceiling": ("op.vcm", "max"),
}


def sizable(spec):
    """The specification, once every row the search reads by name is there with its design margin."""
    fvf.check_spec(spec)
    for name, (figure, sense) in SEARCH_ROWS.items():
        row = spec.rows.get(name)
        if row is None:
            raise DesignError(spec.path, f"row.{name}",
                              f"missing, the sizing of gimfo_fvf holds {figure} to its margin")
        if row.figure != figure:
            raise DesignError(spec.path, f"row.{name}.figure", f"expected {figure}, found {row.figure}")
        if row.sense != sense:
            raise DesignError(spec.path, f"row.{name}", f"expected a {sense} limit, found a {row.sense} limit")
        if row.margin is None:
            raise DesignError(spec.path, f"row.{name}.margin", "missing, the sizing holds this row to its margin")
    return spec


def size_fvf(spec_path, objective, out_folder, tables_folder, report=print):
    """Sizes gimfo_fvf for a specification file and writes the design point, its predictions and netlists."""
    from gimfo.fvf.layout import predict_box
    from gimfo.fvf.render import render_fvf
    from gimfo.spec import load_spec

    spec = sizable(load_spec(spec_path))
    # the benches are read before the search, so a bench without one bias current stops it at once
    ibias_ua = bias_ua()
    objective = objective or spec.objective
    grid = points(spec, spec.temperatures)
    library = Library(tables_folder, temps=spec.temperatures).require({point.process for point in grid})
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    passives = Passives(grid, out_folder / "passives")
    sizer = Sizer(spec, library, passives, ibias_a=ibias_ua / 1e6, report=report)

    start = time.monotonic()
    choice, predicted = sizer.run(objective)
    seconds = time.monotonic() - start

    design_path = out_folder / "design.toml"
    design_path.write_text(design_text(spec_path, sizer, choice))
    design = load_fvf(design_path)
    results, spread = fvf.predict(design, spec, grid, library, passives)
    layout = predict_box(design)
    rows = worst_of(results, spread, spec, layout)
    record = {
        "design": str(design_path),
        "spec": str(spec_path),
        "objective": objective,
        "search": {"candidates": sizer.count, "screened": sizer.screened, "survivors": predicted,
                   "seconds": round(seconds, 1)},
        "points": [{"corner": point.corner, "process": point.process, "res": point.res, "cap": point.cap,
                    "temp": point.temp, "figures": figures} for point, figures in results.items()],
        "mismatch": spread,
        # the bounding box of the drawn layout as its floorplan predicts it (predict_box of gimfo/fvf/layout.py)
        "layout": layout,
        "rows": {name: {"value": None if math.isnan(value) else value, "at": where}
                 for name, (value, where) in rows.items()},
    }
    (out_folder / "prediction.json").write_text(json.dumps(record, indent=1) + "\n")
    paths = [design_path, out_folder / "prediction.json",
             render_fvf(design, out_folder / "gimfo_fvf.spice"),
             render_fvf(design, out_folder / "gimfo_fvf_probe.spice", probe=True)]
    report(table(spec, rows))
    return paths
