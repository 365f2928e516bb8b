import itertools
import json
import math
import time
import tomllib
from pathlib import Path

import numpy as np

from gimfo import equations
from gimfo.design import DesignError
from gimfo.errors import Stop
from gimfo.progress import Progress
from gimfo.solve import PredictionError
from gimfo.spec import load_spec
from gimfo.tables import Library
from gimfo.vga import model as vga_model
from gimfo.vga.cell import load_vga
from gimfo.vga.model import Junctions, Sizes, Stage
from gimfo.vga.render import render_vga

ROOT = Path(__file__).resolve().parents[2]
BUFFER_DESIGN = ROOT / "build" / "fvf" / "design.toml"
BUFFER_SPEC = ROOT / "specs" / "vga_buffer.toml"
START = Path(__file__).with_name("start.toml")

# search grid
LOADS_OHM = (1000.0, 1375.0, 1750.0, 2125.0, 2500.0)
PAIR_LENGTHS = (0.13, 0.26, 0.5)
PAIR_WIDTHS = (200.0, 300.0, 400.0, 550.0, 700.0)
CENTRES_OHM = (100.0, 140.0, 180.0)
SWITCH_FINGERS = (50, 76, 100)
REFERENCES_KOHM = (16.0, 19.0, 22.0, 26.0)
RATIOS = (48, 64, 80)
SINK_LENGTHS = (1.0, 2.0, 3.0)
SINK_WIDTHS = (300.0, 500.0, 700.0)
# the v(vcm) windows that the vga may be sized for, narrowest first
WINDOWS = ((0.30, 0.50), (0.28, 0.50), (0.30, 0.54), (0.28, 0.54))
WINDOW_LIMITS = (0.28, 0.54)

# drawing rules of the sized cell
PAIR_UNITS = 3
PAIR_FINGER_UM = 4.0
TAIL_UNITS = 4
TAIL_FINGER_UM = 6.0
REF_FINGERS = 3
REF_K = 8
SINK_UNITS = 6
SINK_FINGER_UM = 5.0
SWITCH_FINGER_UM = 5.0
SWITCH_SHARES = {"switch2": 0.4, "switch1": 0.2}
CM_LOAD_SHARE = 128
LOAD_WIDTH_UM = 0.5
REF_WIDTH_UM = 0.5
SEGMENT_WIDTHS_UM = {"deg0": 4.0, "deg1": 1.54, "deg2": 0.74, "deg3": 0.5}
GRID_UM = 0.005
FINGER_GRID_UM = 0.01

# spans are held this far inside their windows for the model's own error, and
# the chain's peaking (an own row of the sign-off) to this much
SPAN_GUARD_DB = 0.03
SPAN_WINDOW_DB = 0.15
PEAKING_MAX_DB = 0.9
PEAKING_FREQUENCIES = np.logspace(6, 9.5, 22)
# the top switch against the pair, g_m R_on at typical
SWITCH_SHARE_MAX = 0.05
# the trim devices are scaled together by one of these, whichever holds the spans closest
TRIM_SCALES = (0.6, 1.0, 1.6)
TRIM_FINGERS = {"trim3": 10, "trim2": 16}
NOMINAL = {"step1": 20 * math.log10(2), "span2": 40 * math.log10(2), "span3": 60 * math.log10(2)}

# at most this many screened candidates are predicted at every corner point
SURVIVORS = 120
BATCH = 100
SCREEN_FREQUENCIES = np.array([1e6, 5e7, 9e7, 1.2e8, 1.5e8, 2e8, 3e8])
SURVIVOR_FREQUENCIES = np.logspace(6, 9.5, 36)
SURVIVOR_RANGE_STEP = 0.002

OBJECTIVES = {"noise": "chain.vn_top", "current": "vga_op.idd_ua", "area": "area_um2"}
ROWS = ("step_error", "top_gain", "noise", "bandwidth", "supply_current", "range", "input_capacitance")


class SizingError(Stop):
    pass


def snap(value, grid):
    return np.round(np.asarray(value, dtype=float) / grid) * grid


def sizable(spec):
    """The specification, once every row the search holds is there with a design margin."""
    figures = {"step_error": "chain.step_error_db", "top_gain": "chain.gain_top_db", "noise": "chain.vn_top",
               "bandwidth": "chain.bw_min_mhz", "supply_current": "vga_op.idd_ua", "range": "range.range_mv",
               "input_capacitance": "ports.cin_top_pf"}
    for name, figure in figures.items():
        row = spec.rows.get(name)
        if row is None:
            raise DesignError(spec.path, f"row.{name}", f"missing, the sizing of gimfo_vga holds {figure}")
        if row.figure != figure:
            raise DesignError(spec.path, f"row.{name}.figure", f"expected {figure}, found {row.figure}")
        if row.margin is None:
            raise DesignError(spec.path, f"row.{name}.margin", "missing, the sizing holds this row to its margin")
    if spec.input_cm_v is None:
        raise DesignError(spec.path, "input_cm_v", "missing, the pair's headroom and the switches depend on it")
    return spec


def worst(values, sense):
    """The worst of values over the first axis in the sense of a row, with its index."""
    stack = np.stack(values)
    index = np.argmin(stack, axis=0) if sense == "min" else np.argmax(stack, axis=0)
    return np.take_along_axis(stack, index[None], axis=0)[0], index


class Candidates:
    """Every combination of the search grid in one group of lengths, as arrays."""

    FIELDS = ("load", "pair_w", "centre", "switch", "reference", "ratio", "sink_w")

    def __init__(self, pair_l, sink_l, values):
        self.pair_l, self.sink_l = pair_l, sink_l
        self.values = values

    @classmethod
    def grid(cls, pair_l, sink_l):
        rows = np.array(list(itertools.product(LOADS_OHM, PAIR_WIDTHS, CENTRES_OHM, SWITCH_FINGERS,
                                               REFERENCES_KOHM, RATIOS, SINK_WIDTHS)), dtype=float)
        return cls(pair_l, sink_l, {name: rows[:, k] for k, name in enumerate(cls.FIELDS)})

    def __len__(self):
        return next(iter(self.values.values())).size

    def take(self, keep):
        return Candidates(self.pair_l, self.sink_l, {name: value[keep] for name, value in self.values.items()})

    def key(self, k):
        return (self.pair_l, self.sink_l) + tuple(float(self.values[name][k]) for name in self.FIELDS)


class Sizer:
    def __init__(self, spec, library, passives, junctions, buffer, report=print):
        self.spec, self.library, self.passives, self.junctions = spec, library, passives, junctions
        self.buffer, self.report = buffer, report
        self.grid = vga_model.points(spec)
        self.typical = vga_model.typical(self.grid)
        cold, hot = min(spec.temperatures), max(spec.temperatures)
        self.narrow = self.find("ff", "wcs", hot)
        self.hungry = self.find("ss", "bcs", hot)
        self.sink_edge = self.find("ss", "bcs", cold)
        self.rows = {name: spec.rows[name] for name in ROWS}
        self.base = load_vga(START)
        self.window = self.choose_window()
        self.counts = {"candidates": 0, "screened": 0, "survivors": 0, "kept": 0}
        self.closest = None
        self.closest_survivor = None
        self.failures = {}

    def find(self, process, res, temp):
        return next(p for p in self.grid if p.process == process and p.res == res and p.temp == temp)

    def choose_window(self):
        """The narrowest window that holds the buffer's predicted v(vcm) at every corner point."""
        levels = [self.buffer[point]["op.vcm"] for point in self.grid]
        for low, high in WINDOWS:
            if low <= min(levels) and max(levels) <= high:
                return low, high
        raise SizingError(f"the buffer's predicted v(vcm) spans {min(levels):.3f} V to {max(levels):.3f} V, "
                          f"outside the window of {WINDOW_LIMITS[0]:g} V to {WINDOW_LIMITS[1]:g} V")

    # geometry

    def exact_length(self, resistance, width):
        """The rppd length that gives a resistance at the typical corner."""
        unit = vga_model.rppd(self.passives, self.typical, width, 1.0)
        contact = vga_model.rppd(self.passives, self.typical, width, 0.0)
        return (np.asarray(resistance) - contact) / (unit - contact)

    def length_for(self, resistance, width):
        return np.maximum(snap(self.exact_length(resistance, width), GRID_UM), 0.5)

    def ladder_guess(self, centre, gm):
        """First ladder values, each setting's degeneration doubling with 1/g_m, at typical."""
        half3 = centre / 2
        half2 = 2 * half3 + 1 / gm
        half1 = 2 * half2 + 1 / gm
        half0 = 2 * half1 + 1 / gm
        return {"deg1": half2 - half3, "deg2": half1 - half2, "deg3": (half0 - half1) / 2}

    def sizes(self, group, ladder=None, trims=None):
        """The Sizes of a group of candidates with the start point's fixed parts."""
        base = Sizes.of(self.base)
        n = len(group)
        v = group.values
        models, lengths = dict(base.models), dict(base.lengths)
        widths = {name: np.repeat(value, n) for name, value in base.widths.items()}
        fingers = {name: np.repeat(value, n) for name, value in base.fingers.items()}
        units = {name: np.repeat(value, n) for name, value in base.units.items()}

        def mos(name, width, count, unit_count, length=None):
            widths[name] = np.asarray(width, dtype=float) * count * unit_count
            fingers[name] = np.broadcast_to(count, (n,)).astype(int)
            units[name] = np.broadcast_to(unit_count, (n,)).astype(int)
            if length is not None:
                lengths[name] = length

        pair_fingers = np.clip(np.round(v["pair_w"] / (PAIR_UNITS * PAIR_FINGER_UM)), 1, 100)
        pair_finger = snap(v["pair_w"] / (PAIR_UNITS * pair_fingers), FINGER_GRID_UM)
        mos("pair", pair_finger, pair_fingers, PAIR_UNITS, group.pair_l)
        pair_total = pair_finger * pair_fingers * PAIR_UNITS

        # the reference diode keeps the pair's W/L over the mirror ratio, so both run at one inversion level
        ref_finger = snap(pair_total / group.pair_l * lengths["ref_a"] / v["ratio"] / REF_FINGERS, FINGER_GRID_UM)
        mos("ref_a", ref_finger, REF_FINGERS, 1)
        mos("ref_b", ref_finger, REF_FINGERS * 2, REF_K // 2)
        mos("tail", TAIL_FINGER_UM, (v["ratio"] / TAIL_UNITS).astype(int), TAIL_UNITS)

        sink_fingers = np.clip(np.round(v["sink_w"] / (SINK_UNITS * SINK_FINGER_UM)), 1, 100)
        mos("sink", SINK_FINGER_UM, sink_fingers, SINK_UNITS, group.sink_l)
        mos("cm_load", snap(SINK_FINGER_UM * sink_fingers * SINK_UNITS / CM_LOAD_SHARE, FINGER_GRID_UM), 1, 1,
            group.sink_l)

        for name, count in (trims or {}).items():
            device = self.base.devices[name]
            mos(name, device.w_um, np.asarray(count).astype(int), device.units)

        switch = v["switch"].astype(int)
        mos("switch3", SWITCH_FINGER_UM, switch, 1)
        for name, share in SWITCH_SHARES.items():
            mos(name, SWITCH_FINGER_UM, np.maximum(np.round(switch * share), 1).astype(int), 1)

        resistors = {name: (np.repeat(w, n), np.repeat(l, n)) for name, (w, l) in base.resistors.items()}
        resistors["load"] = (np.full(n, LOAD_WIDTH_UM), self.length_for(v["load"], LOAD_WIDTH_UM))
        resistors["ref_r"] = (np.full(n, REF_WIDTH_UM), self.length_for(v["reference"] * 1e3, REF_WIDTH_UM))
        segments = {"deg0": v["centre"] / 2, **(ladder or {})}
        for name, value in segments.items():
            width = SEGMENT_WIDTHS_UM[name]
            resistors[name] = (np.full(n, width), self.length_for(value, width))
        return Sizes(models, lengths, widths, resistors, dict(base.bends), fingers, units)

    def stage(self, sizes, point, vcm=None):
        vcm = self.buffer[point]["op.vcm"] if vcm is None else vcm
        return Stage(sizes, point, self.library, self.passives, np.full(sizes.size(), vcm), self.spec.input_cm_v,
                     self.buffer[point], self.spec.supply_v, self.junctions).solve()

    def keeps(self, name, value):
        row = self.rows[name]
        return value >= row.margin if row.sense == "min" else value <= row.margin

    def margin(self, name, value):
        row = self.rows[name]
        return (value - row.margin if row.sense == "min" else row.margin - value) / abs(row.margin)

    # search

    def screen(self, group):
        """The supply current where the reference runs hottest, then bandwidth, input capacitance and top
        gain at the narrowest case of the channel with a first ladder; the passing candidates and their
        figures."""
        sizes = self.sizes(group)
        hungry = self.stage(sizes, self.hungry)
        current = hungry.idd * 1e6
        self.note({"supply_current": current})
        ok = self.keeps("supply_current", current)
        if not ok.any():
            return group.take(ok), {}
        group, sizes = group.take(ok), sizes.take(ok)
        narrow = self.stage(sizes, self.narrow)
        values = narrow.small()
        for name, value in self.ladder_guess(group.values["centre"], values["gm_pair"]).items():
            self.set_segment(narrow, name, value)
        nodes, _ = narrow.response(3, SCREEN_FREQUENCIES)
        gain = np.abs(nodes[..., vga_model.INDEX["bout"]])
        bandwidth = equations.bandwidth(SCREEN_FREQUENCIES, gain) / 1e6
        at = int(np.flatnonzero(SCREEN_FREQUENCIES == vga_model.CIN_AT)[0])
        figures = {"supply_current": current[ok], "bandwidth": np.where(np.isfinite(bandwidth), bandwidth, 1e4),
                   "input_capacitance": narrow.input_capacitance(3, nodes[:, at]) * 1e12,
                   "top_gain": 20 * np.log10(gain[:, 0])}
        self.note(figures)
        keep = np.ones(len(group), dtype=bool)
        for name, value in figures.items():
            keep &= self.keeps(name, value)
        group, sizes = group.take(keep), sizes.take(keep)
        figures = {name: value[keep] for name, value in figures.items()}
        if not len(group):
            return group, figures

        # the lowest setting peaks most where the sources' junctions are largest against the ladder
        edge = self.stage(sizes, self.sink_edge)
        values = edge.small()
        for name, value in self.ladder_guess(group.values["centre"], values["gm_pair"]).items():
            self.set_segment(edge, name, value)
        nodes, _ = edge.response(0, PEAKING_FREQUENCIES)
        peaking = 20 * np.log10(equations.peaking(np.abs(nodes[..., vga_model.INDEX["bout"]])))
        keep = peaking <= PEAKING_MAX_DB
        return group.take(keep), {name: value[keep] for name, value in figures.items()}

    def note(self, figures):
        """Keeps the best worst margin seen and its row, for the report when nothing is kept."""
        margins = {name: self.margin(name, value) for name, value in figures.items()}
        stack = np.stack(list(margins.values()))
        least = stack.min(axis=0)
        k = int(np.argmax(least))
        name = list(margins)[int(np.argmin(stack[:, k]))]
        if self.closest is None or least[k] > self.closest[1]:
            self.closest = (name, float(least[k]))

    def trim(self, group, stages):
        """The outer segments from the step relation, each centring its step or span over the corner
        points: deg1 on the first step, deg2 on the two-step span and deg3 on the three-step span."""
        ladder = dict(self.ladder_guess(group.values["centre"], stages[self.typical].values["gm_pair"]))
        targets = (("deg1", 2, NOMINAL["step1"]), ("deg2", 1, NOMINAL["span2"]), ("deg3", 0, NOMINAL["span3"]))
        out = vga_model.INDEX["bout"]
        for name, code, nominal in targets:
            for stage in stages.values():
                self.set_segment(stage, name, ladder[name])
            # the conductance matrices without the segment, and the segment's own stamp
            parts = {}
            for point, stage in stages.items():
                saved = stage.resistance[name]
                stage.resistance[name] = np.inf
                top, _, rhs, _ = stage.matrices(3)
                low, _, _, _ = stage.matrices(code)
                stage.resistance[name] = saved
                parts[point] = (top, low, rhs, stamp(name))

            def centre(value):
                spans = []
                for point, (top, low, rhs, segment) in parts.items():
                    width = SEGMENT_WIDTHS_UM[name]
                    conductance = 1 / vga_model.rppd(self.passives, point, width, self.exact_length(value, width))
                    gains = [np.abs(np.linalg.solve(matrix + conductance[:, None, None] * segment,
                                                    rhs[..., None])[:, out, 0]) for matrix in (top, low)]
                    spans.append(20 * np.log10(gains[0] / gains[1]))
                spans = np.stack(spans)
                return (spans.min(axis=0) + spans.max(axis=0)) / 2 - nominal

            low, high = ladder[name] * 0.5, ladder[name] * 1.8
            for _ in range(14):
                middle = (low + high) / 2
                above = centre(middle) > 0
                low, high = np.where(above, low, middle), np.where(above, middle, high)
            ladder[name] = (low + high) / 2
            for stage in stages.values():
                self.set_segment(stage, name, ladder[name])
        return ladder

    def set_segment(self, stage, name, resistance):
        width = SEGMENT_WIDTHS_UM[name]
        stage.resistance[name] = vga_model.rppd(self.passives, stage.point, width, self.exact_length(resistance, width))

    @staticmethod
    def gain(stage, code):
        nodes, _ = stage.response(code, [vga_model.LOW])
        return np.abs(nodes[:, 0, vga_model.INDEX["bout"]])

    def predict(self, group):
        """Every row of a batch of survivors at every corner point, with the trim devices scaled and the
        ladder trimmed across the corner points."""
        sizes = self.sizes(group)
        stages = {point: self.stage(sizes, point) for point in self.grid}
        base = {point: dict(stage.small()) for point, stage in stages.items()}

        # each scale of the trim devices, its ladder and the worst span error over the corner points
        trials = []
        for scale in TRIM_SCALES:
            counts = {name: max(1, round(fingers * scale)) for name, fingers in TRIM_FINGERS.items()}
            for point, stage in stages.items():
                stage.values = dict(base[point])
                for name, fingers in counts.items():
                    share = fingers / TRIM_FINGERS[name]
                    for kind in ("g", "sid", "c", "coff"):
                        stage.values[f"{kind}_{name}"] = base[point][f"{kind}_{name}"] * share
            ladder = self.trim(group, stages)
            error = np.zeros(len(group))
            top = {point: self.gain(stage, 3) for point, stage in stages.items()}
            for code, nominal in ((1, NOMINAL["span2"]), (0, NOMINAL["span3"])):
                for point, stage in stages.items():
                    span = 20 * np.log10(top[point] / self.gain(stage, code))
                    error = np.maximum(error, np.abs(span - nominal))
            trials.append((counts, ladder, error))
        best = np.argmin(np.stack([error for _, _, error in trials]), axis=0)
        ladder = {name: np.choose(best, [trial[1][name] for trial in trials]) for name in trials[0][1]}
        trims = {name: np.choose(best, [trial[0][name] for trial in trials]) for name in TRIM_FINGERS}

        sizes = self.sizes(group, ladder, trims)
        results = {}
        for point, stage in stages.items():
            # the ladder carries no DC current, so the operating point stands and only its values change
            stage.sizes, stage.scales = sizes, {}
            stage.resistance.update({name: vga_model.rppd(self.passives, point, *sizes.resistors[name])
                                     for name in vga_model.SEGMENTS})
            stage.small()
            results[point] = vga_model.figures(stage, frequencies=SURVIVOR_FREQUENCIES, with_range=False)
            if point == self.typical:
                results[point]["switch_share"] = stage.values["gm_pair"] / stage.values["g_switch3"]

        # the range at the window's ends, where the sinks and the pair run out of headroom
        low, high = self.window
        edges = {}
        for point, level in ((self.sink_edge, low), (self.narrow, high)):
            stage = self.stage(sizes, point, level)
            stage.small()
            edges[point] = {"range.range_mv": stage.range(step=SURVIVOR_RANGE_STEP) * 1e3,
                            "range.range_vcm_low_mv": stage.range(-vga_model.VCM_LOW, SURVIVOR_RANGE_STEP) * 1e3}
        return sizes, ladder, results, edges

    def verdict(self, results, edges):
        """Whether each candidate keeps every row's design margin at its worst corner point, the spans
        inside their windows and the peaking below its ceiling, and the least relative margin."""
        worsts = {}
        for name, row in self.rows.items():
            source = edges if row.figure.startswith("range.") else results
            values = [figures[row.figure] for figures in source.values()]
            worsts[name] = worst(values, row.sense)[0]
        if "range" in self.rows:
            worsts["range_vcm_low"] = np.minimum.reduce([figures["range.range_vcm_low_mv"] for figures in edges.values()])
        ok = np.ones_like(worsts["noise"], dtype=bool)
        margins = {}
        for name, value in worsts.items():
            key = "range" if name == "range_vcm_low" else name
            ok &= self.keeps(key, value)
            margins[name] = self.margin(key, value)
        allowed = SPAN_WINDOW_DB - SPAN_GUARD_DB
        for span, nominal in (("chain.span2_db", NOMINAL["span2"]), ("chain.span3_db", NOMINAL["span3"])):
            error = np.max(np.abs(np.stack([figures[span] for figures in results.values()]) - nominal), axis=0)
            ok &= error <= allowed
            margins[span] = (allowed - error) / SPAN_WINDOW_DB
        share = results[self.typical]["switch_share"]
        ok &= share <= SWITCH_SHARE_MAX
        margins["switch_share"] = (SWITCH_SHARE_MAX - share) / SWITCH_SHARE_MAX
        peaking = np.max(np.stack([figures["chain.peaking_db"] for figures in results.values()]), axis=0)
        ok &= peaking <= PEAKING_MAX_DB
        margins["chain.peaking_db"] = (PEAKING_MAX_DB - peaking) / PEAKING_MAX_DB
        return ok, worsts, margins

    def area(self, sizes):
        """Gate and resistor area in um2, the area objective's measure."""
        gates = sum(sizes.widths[name] * sizes.lengths[name] for name in vga_model.MOS)
        resistors = sum(w * l for w, l in sizes.resistors.values())
        return gates + resistors

    def run(self, objective):
        groups = [Candidates.grid(pair_l, sink_l) for pair_l in PAIR_LENGTHS for sink_l in SINK_LENGTHS]
        progress = Progress("size vga: length groups screened", len(groups))
        screened = []
        for group in groups:
            progress.step()
            self.counts["candidates"] += len(group)
            try:
                passed, figures = self.screen(group)
            except PredictionError:
                continue
            self.counts["screened"] += len(passed)
            if len(passed):
                # the most margin over the screened rows first
                least = np.min(np.stack([self.margin(name, value) for name, value in figures.items()]), axis=0)
                screened.append((passed, -least))
        if not screened:
            raise self.failure()

        # the survivors: the best by the screen's own figure in each group in turn
        queues = [(group, np.argsort(rank, kind="stable")) for group, rank in screened]
        picked = {id(group): [] for group, _ in queues}
        depth, total = 0, 0
        while total < SURVIVORS and any(depth < order.size for _, order in queues):
            for group, order in queues:
                if depth < order.size and total < SURVIVORS:
                    picked[id(group)].append(int(order[depth]))
                    total += 1
            depth += 1
        self.counts["survivors"] = total

        kept = []
        progress = Progress("size vga: survivors predicted", total)
        for group, _ in queues:
            index = np.array(sorted(picked[id(group)]), dtype=int)
            for start in range(0, index.size, BATCH):
                batch = group.take(index[start:start + BATCH])
                progress.step(len(batch))
                try:
                    sizes, ladder, results, edges = self.predict(batch)
                except PredictionError:
                    continue
                ok, worsts, margins = self.verdict(results, edges)
                least = np.min(np.stack(list(margins.values())), axis=0)
                k = int(np.argmax(least))
                binding = min(margins, key=lambda name: margins[name][k])
                if self.closest_survivor is None or least[k] > self.closest_survivor[1]:
                    self.closest_survivor = (binding, float(least[k]))
                for name, value in margins.items():
                    self.failures[name] = self.failures.get(name, 0) + int((value < 0).sum())
                area = self.area(sizes)
                for k in np.flatnonzero(ok):
                    score = {"chain.vn_top": float(worsts["noise"][k]), "vga_op.idd_ua": float(worsts["supply_current"][k]),
                             "area_um2": float(area[k])}
                    kept.append((batch, k, sizes, ladder, score))
        self.counts["kept"] = len(kept)
        if not kept:
            raise self.failure()
        names = [OBJECTIVES[objective]] + [OBJECTIVES[name] for name in OBJECTIVES if name != objective]
        return min(kept, key=lambda item: tuple(round(item[4][name], 6) for name in names) + item[0].key(item[1]))

    def failure(self):
        name, margin = self.closest_survivor or self.closest or ("every row", -math.inf)
        return SizingError(f"no candidate meets the specification; the binding row is {name}, with a best "
                           f"margin of {margin:+.3g} against its design margin")


def stamp(name):
    """The conductance stamp of a size's resistors in the half ladder, per unit of their conductance."""
    matrix = np.zeros((len(vga_model.NODES), len(vga_model.NODES)))
    for a, b, segment in vga_model.LADDER:
        if segment != name:
            continue
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                matrix[vga_model.INDEX[i], vga_model.INDEX[j]] += sign
    return matrix


def design_text(spec_path, sizes, k):
    """The chosen candidate as a design point in the format of the start point."""
    base = load_vga(START)
    # devices in the start point's own order
    order = tomllib.loads(START.read_text())["device"]
    lines = [f"# Design point of gimfo_vga written by gimfo size vga from {spec_path}.", "",
             'cell = "gimfo_vga"', 'origin = "sizing"', ""]
    for name in order:
        device = base.devices[name]
        lines.append(f"[device.{name}]")
        lines.append(f'model = "{device.model}"')
        if name in sizes.resistors:
            w, l = sizes.resistors[name]
            lines += [f"w_um = {round(float(w[k]), 4):g}", f"l_um = {round(float(l[k]), 4):g}", f"bends = {device.bends}"]
        elif name in sizes.widths:
            fingers, units = int(sizes.fingers[name][k]), int(sizes.units[name][k])
            finger = round(float(sizes.widths[name][k]) / fingers / units, 4)
            lines += [f"w_um = {finger:g}", f"l_um = {sizes.lengths[name]:g}", f"fingers = {fingers}",
                      f"units = {units}"]
        else:
            lines += [f"w_um = {device.w_um:g}", f"l_um = {device.l_um:g}", f"fingers = {device.fingers}",
                      f"units = {device.units}"]
        lines.append("")
    return "\n".join(lines)


def worst_rows(spec, results, spread=None):
    """Each row of the specification as predicted: (value, corner point) at its worst."""
    rows = {}
    for row in spec.rows.values():
        if row.samples is not None:
            if spread and f"mismatch.{row.figure}" in spread:
                rows[row.name] = (spread[f"mismatch.{row.figure}"], f"{row.samples} samples at typ")
            continue
        values = [(figures[row.figure], point) for point, figures in results.items() if row.figure in figures]
        if not values:
            rows[row.name] = (math.nan, "not predicted")
            continue
        pick = min if row.sense == "min" else max
        value, point = pick(values, key=lambda item: item[0])
        rows[row.name] = (value, point.label)
    return rows


def table(spec, rows, counts, seconds):
    lines = [f"{'row':<20} {'limit':>10} {'design':>8} {'predicted':>10}  at"]
    for name, (value, where) in rows.items():
        row = spec.rows[name]
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"
        design = "" if row.margin is None else f"{row.margin:g}"
        lines.append(f"{name:<20} {limit:>10} {design:>8} {value:>10.4g}  {where}")
    lines.append(f"candidates {counts['candidates']}, screened {counts['screened']}, predicted at every corner "
                 f"point {counts['survivors']}, kept {counts['kept']}, in {seconds:.1f} s")
    return "\n".join(lines)


def size_vga(spec_path, objective, out_folder, tables_folder, report=print, buffer_design=BUFFER_DESIGN):
    """Sizes gimfo_vga for a specification file and writes the design point and its predictions, with the
    buffer of buffer_design on its outputs."""
    spec = sizable(load_spec(spec_path))
    objective = objective or spec.objective
    if objective not in OBJECTIVES:
        raise DesignError(spec_path, "objective", f"expected one of {', '.join(OBJECTIVES)}, found {objective!r}")
    grid = vga_model.points(spec)
    library = Library(tables_folder, temps=spec.temperatures).require({point.process for point in grid})
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    passives = vga_model.passives_of(grid, out_folder / "passives")
    junctions = Junctions(grid, out_folder / "junctions")
    buffer = vga_model.buffer_predictions(buffer_design, BUFFER_SPEC, grid, library, passives)

    start = time.monotonic()
    sizer = Sizer(spec, library, passives, junctions, buffer, report)
    batch, k, sizes, _, score = sizer.run(objective)
    seconds = time.monotonic() - start

    design_path = out_folder / "design.toml"
    design_path.write_text(design_text(spec_path, sizes, k))
    design = load_vga(design_path)
    results, spread = vga_model.predict(design, spec, grid, library, passives, buffer, junctions)
    rows = worst_rows(spec, results, spread)
    record = {
        "design": str(design_path),
        "spec": str(spec_path),
        "objective": objective,
        "window_v": list(sizer.window),
        "search": {**sizer.counts, "seconds": round(seconds, 1)},
        "points": [{"corner": point.corner, "process": point.process, "res": point.res, "cap": point.cap,
                    "temp": point.temp, "vcm": buffer[point]["op.vcm"], "figures": figures}
                   for point, figures in results.items()],
        "mismatch": spread,
        "rows": {name: {"value": value, "at": where} for name, (value, where) in rows.items()},
    }
    (out_folder / "prediction.json").write_text(json.dumps(record, indent=1) + "\n")
    report(table(spec, rows, sizer.counts, seconds))
    return [design_path, out_folder / "prediction.json", render_vga(design, out_folder / "gimfo_vga.spice")]
