import json
import math
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gimfo.check import (TOLERANCE, CheckError, body, finite, fmt, plain, point_misses, relative_error, seeds_of,
                         workers_of, worst)
from gimfo.corners import TYPICAL, WINDOW_ENDS, corner_lines, crossing_points, points as corner_points, sample_lines
from gimfo.design import DesignError
from gimfo.fvf.check import inputs
from gimfo.passives import Passives
from gimfo.progress import pool_map
from gimfo.spec import load_spec
from gimfo.spice import BENCHES, SpiceError, bench_deck, run_deck
from gimfo.tables import Library
from gimfo.vga import model
from gimfo.vga.cell import load_vga
from gimfo.vga.render import render_vga

ROOT = BENCHES.parent
SIGNOFF = ROOT / "signoff" / "vga.toml"
BUFFER_SPEC = ROOT / "specs" / "vga_buffer.toml"

CODES = (3, 2, 1, 0)


def per_code(*names):
    return tuple(f"{name}{code}_{unit}" for code in CODES for name, unit in names)


# bench name as signoff/vga.toml gives it: deck, figures that it must print; the longest benches go first,
# so that a pool does not end on one of them
DECKS = {
    "cm_step": ("vga_cm_step.sp", (*per_code(("settle", "ns"), ("peak_in", "mv"), ("overshoot", "pct"), ("ring", "mv")),
                                   "settle_max_ns", "peak_in_max_mv", "overshoot_max_pct", "ring_max_mv")),
    "startup": ("vga_startup.sp", ("idd_op_ua", "ramp_pct", "release_pct", "ramp_us", "release_us")),
    "range": ("vga_range.sp", ("range_mv", "range_low_mv", "range_high_mv", "gain_dc", "vga_range_mv", "vga_gain_dc",
                               "range_vcm_low_mv", "range_vcm_low_low_mv", "range_vcm_low_high_mv",
                               "gain_vcm_low_dc", "vga_range_vcm_low_mv")),
    "chain": ("vga_chain.sp", ("vn_top", *per_code(("gain", "db"), ("bw", "mhz"), ("peak", "db")), "gain_top_db",
                               "step1_db", "step2_db", "step3_db", "span2_db", "span3_db", "step_error_db",
                               "bw_min_mhz", "peaking_db")),
    "ports": ("vga_ports.sp", (*per_code(("cin", "pf"), ("rout", "ohm")), "cin_top_pf", "rout_max_ohm")),
    "vga_op": ("vga_op.sp", ("idd_ua", "cm_error_mv", "vcm", "tail_ua", "sat_tail_mv", "sat_pair_mv",
                             "sat_sink_mv")),
}
# the common-mode step and start-up benches take two thirds of the check's time and no prediction covers
# them, so the check leaves them to sign-off, which runs both at every corner point
CHECK_BENCHES = ("range", "chain", "ports", "vga_op")
SAMPLE_BENCHES = ("range", "chain", "vga_op")
CROSSING_BENCHES = ("startup", "range", "chain", "vga_op")
# no prediction covers these, so their rows are held against their limits only
UNPREDICTED = ("cm_step", "startup")


def ratio(db):
    return 10 ** (db / 20)


# gains, steps and spans as voltage ratios, the step error as the worst step against 6.02 dB and the peaking
# as |H|max/|H(1 MHz)|
LINEAR = {f"chain.{name}": ratio for name in ("gain_top_db", "step1_db", "step2_db", "step3_db", "span2_db",
                                               "span3_db", "step_error_db", "peaking_db",
                                               *(f"gain{code}_db" for code in CODES))}

OUTPUT_CM = "vga_op.output_cm_v"
PER_POINT = {"chain.step1_db": "step 3 to 2 (dB)", "chain.step2_db": "step 2 to 1 (dB)",
             "chain.step3_db": "step 1 to 0 (dB)", "chain.span2_db": "two-step span (dB)",
             "chain.span3_db": "three-step span (dB)", OUTPUT_CM: "output common mode (V)"}

# sampled figure: the worst sample's sense, or the value that a sample lies farthest from
STATISTICS = {"range.range_mv": "min", "range.range_vcm_low_mv": "min", "chain.gain_top_db": "min",
              "chain.step_error_db": "max", "chain.span2_db": 20 * math.log10(4), "chain.span3_db": 20 * math.log10(8),
              "chain.bw_min_mhz": "min", "chain.vn_top": "max", "vga_op.idd_ua": "max", "vga_op.cm_error_mv": 0.0}


@dataclass
class Limit:
    """A row of signoff/vga.toml or of the specification, with one limit or two."""

    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    samples: int | None = None
    corners: tuple | None = None
    locked: bool = False

    @property
    def sense(self):
        return "min" if self.high is None else "max" if self.low is None else "both"

    @property
    def limit(self):
        return self.low if self.high is None else self.high

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        return f"{'>=' if self.high is None else '<='} {self.limit:g} {self.unit}"

    def margin(self, value):
        margins = [value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf]
        return min(margins)


def printed():
    return {f"{bench}.{name}" for bench, (_, names) in DECKS.items() for name in names}


def spec_limits(spec):
    """The rows of the specification, each figure printed by a bench of gimfo_vga, checked before any run."""
    known = printed()
    sampled = {figure for figure in known if figure.split(".")[0] in SAMPLE_BENCHES}
    limits = {}
    for row in spec.rows.values():
        key = f"row.{row.name}.figure"
        if row.figure not in known:
            raise DesignError(spec.path, key, f"{row.figure} is printed by no bench of gimfo_vga "
                                              "(benches/vga_*.sp), so nothing would hold the row")
        if row.samples is not None and row.figure not in sampled:
            raise DesignError(spec.path, key, f"{row.figure} is not sampled over mismatch, expected a figure of "
                                              f"{', '.join(SAMPLE_BENCHES)}")
        limits[row.name] = Limit(row.name, row.figure, row.limit if row.sense == "min" else None,
                                 row.limit if row.sense == "max" else None, row.unit, row.samples)
    return limits


def signoff_limits(path=SIGNOFF):
    """Every row of the sign-off configuration, the locked ones of its included file first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        included = ROOT / data["include"] if "include" in data else None
        locked = tomllib.loads(included.read_text())["spec"] if included else []
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: can't read its rows ({error})")
    known = printed()
    limits = {}
    for entry, is_locked in [(entry, True) for entry in locked] + [(entry, False) for entry in data.get("spec", [])]:
        name, figure = entry.get("name"), entry.get("figure")
        if figure not in known:
            raise CheckError(f"{path}: row {name}: {figure!r} is printed by no bench of gimfo_vga")
        low, high = entry.get("min"), entry.get("max")
        for value in (low, high):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise CheckError(f"{path}: row {name}: limit {value!r} is not a number")
        if low is None and high is None:
            raise CheckError(f"{path}: row {name}: no limit")
        corners = tuple(entry["corners"]) if "corners" in entry else None
        limits[name] = Limit(name, figure, low, high, entry.get("unit", ""), entry.get("samples"), corners, is_locked)
    return limits


def compared_limits(spec, signoff):
    """The rows held to the 15 % rule: the specification's, then the own one-sided rows of sign-off that a
    prediction can cover."""
    rows = spec_limits(spec)
    for name, limit in signoff.items():
        if name in rows:
            rows[name].locked = limit.locked
        elif limit.sense != "both" and limit.figure.split(".")[0] not in UNPREDICTED:
            rows[name] = limit
    return rows


# runs

def run_job(job):
    label, text, folder, expected = job
    figures = run_deck(text, folder, name=label, kit="ihp-sg13g2")
    deck, log = Path(folder) / f"{label}.sp", Path(folder) / f"{label}.log"
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"{deck}: printed no {', '.join(missing)}; log {log}")
    garbled = [name for name in expected if not math.isfinite(figures[name])]
    if garbled:
        raise CheckError(f"{deck}: {', '.join(f'{name} = {figures[name]}' for name in garbled)} is not a finite "
                         f"number; log {log}")
    return figures


def tag_of(point):
    return f"{point.corner}_{point.temp:g}" + ("" if point.vdd == 1.2 else f"_{point.vdd:g}v")


def jobs_for(netlists, grid, seeds, folder, benches=tuple(DECKS), sample_benches=SAMPLE_BENCHES, sampled=TYPICAL):
    jobs, keys = [], []
    for bench in benches:
        deck, expected = DECKS[bench]
        for point in grid:
            text = bench_deck(BENCHES / deck, netlists, vdd=point.vdd, lines=corner_lines(point))
            jobs.append((bench, text, folder / bench / tag_of(point), expected))
            keys.append(("point", point, bench))
    for bench in sample_benches:
        deck, expected = DECKS[bench]
        for seed in seeds:
            text = bench_deck(BENCHES / deck, netlists, vdd=sampled.vdd, lines=sample_lines(seed, sampled))
            jobs.append((bench, text, folder / "samples" / bench / str(seed), expected))
            keys.append(("sample", seed, bench))
    return jobs, keys


def simulate(netlists, grid, seeds, folder, workers, report=print, **choices):
    jobs, keys = jobs_for(netlists, grid, seeds, Path(folder), **choices)
    start = time.monotonic()
    results = pool_map(run_job, jobs, workers, "check vga: ngspice runs")
    report(f"check vga: {len(jobs)} ngspice runs on {workers} workers in {time.monotonic() - start:.1f} s")
    points, samples = {point: {} for point in grid}, {seed: {} for seed in seeds}
    for (kind, where, bench), figures in zip(keys, results):
        target = points[where] if kind == "point" else samples[where]
        target.update({f"{bench}.{name}": value for name, value in figures.items()})
    for figures in [*points.values(), *samples.values()]:
        if "vga_op.vcm" in figures:
            figures[OUTPUT_CM] = figures["vga_op.vcm"] + figures["vga_op.cm_error_mv"] * 1e-3
    return points, samples, len(jobs)


# predictions

def predictions_of(result, grid):
    """The model's (predicted, spread), refused where it is no such pair or holds a value that is not a finite
    number. A figure that it leaves out stays missing, and the comparison lists it as a miss."""
    if not isinstance(result, tuple) or len(result) != 2 or not all(isinstance(part, dict) for part in result):
        raise CheckError(f"the VGA's prediction model returned {type(result).__name__}, expected a pair of "
                         "dictionaries (predicted, spread)")
    predicted, spread = result
    known = set(grid)
    for point, figures in predicted.items():
        if point not in known:
            raise CheckError(f"predicted: {point!r} is no corner point of the check")
        if not isinstance(figures, dict):
            raise CheckError(f"predicted at {point.label}: expected a dictionary of figures, found "
                             f"{type(figures).__name__}")
        for figure, value in figures.items():
            finite(value, f"predicted {figure} at {point.label}")
    for figure, value in spread.items():
        finite(value, f"predicted spread {figure}")
    table = {point: dict(predicted.get(point, {})) for point in grid}
    for figures in table.values():
        if "vga_op.vcm" in figures:
            # the loop holds v(cm) on v(vcm), so without a predicted error the level is v(vcm)
            figures[OUTPUT_CM] = figures["vga_op.vcm"] + figures.get("vga_op.cm_error_mv", 0.0) * 1e-3
    return table, dict(spread)


def error_of(figure, predicted, simulated):
    return relative_error(figure, predicted, simulated, LINEAR)


# comparison

def compare(limits, points, samples, predicted, spread):
    """Each row's prediction at its own worst, its simulated worst, the margin to its limit and the largest
    prediction error over the corner points, and the rows that miss the 15 % rule."""
    rows, misses = {}, []
    for name, limit in limits.items():
        figure = limit.figure
        entry = {"figure": figure, "limit": limit.limit, "sense": limit.sense, "unit": limit.unit,
                 "locked": limit.locked, "error": math.nan, "error_at": "", "prediction": None, "prediction_at": ""}
        if limit.samples is None:
            held = {point: figures for point, figures in points.items()
                    if limit.corners is None or point.corner in limit.corners}
            value, where = worst([(figures[figure], point.label) for point, figures in held.items()], limit.sense,
                                 figure)
            found = [(predicted[point][figure], point) for point in held if figure in predicted.get(point, {})]
            absent = [point.label for point in held if figure not in predicted.get(point, {})]
            if found:
                entry["prediction"], entry["prediction_at"] = worst([(guess, point.label) for guess, point in found],
                                                                    limit.sense, f"predicted {figure}")
                errors = [(error_of(figure, guess, held[point][figure]), point.label) for guess, point in found]
                entry["error"], entry["error_at"] = max(errors, key=lambda item: abs(item[0]))
            if absent:
                entry["missed"] = f"no prediction of {figure} at {len(absent)} of {len(held)} corner points"
        else:
            series = [(figures[figure], f"sample {seed}") for seed, figures in samples.items()]
            value, where = worst(series, limit.sense, figure)
            key = f"mismatch.{figure}"
            if key in spread:
                entry["prediction"], entry["prediction_at"] = spread[key], "predicted worst sample"
                entry["error"], entry["error_at"] = error_of(figure, spread[key], value), where
            else:
                entry["missed"] = f"no prediction of {key}"
        entry.update(simulated=value, simulated_at=where, margin=limit.margin(value))
        if "missed" not in entry and not abs(entry["error"]) <= TOLERANCE:
            entry["missed"] = f"prediction off by {percent(entry['error'])} at {entry['error_at']}, more than " \
                              f"{TOLERANCE * 100:.0f} %"
        entry["miss"] = "missed" in entry
        rows[name] = entry
        if entry["miss"]:
            misses.append(name)
    return rows, misses


def point_figures(points, predicted):
    """The steps, the spans and the output common mode at each corner point, predicted beside simulated."""
    by_point, found = [], {figure: [] for figure in PER_POINT}
    for point, simulated in points.items():
        entries = []
        for figure in PER_POINT:
            value = finite(simulated.get(figure), f"simulated {figure} at {point.label}")
            prediction = predicted.get(point, {}).get(figure)
            error = math.nan if prediction is None else error_of(figure, prediction, value)
            miss = prediction is None or not abs(error) <= TOLERANCE
            entries.append({"figure": figure, "predicted": prediction, "simulated": value, "error": error,
                            "miss": miss})
            if miss:
                found[figure].append((point.label, prediction, error))
        by_point.append({"point": point.label, "corner": point.corner, "temp": point.temp, "figures": entries})

    return by_point, point_misses(found, len(points))


def simulated_only(signoff, compared, points, benches=tuple(DECKS)):
    """The sign-off rows that no row prediction covers, each at its simulated worst against its limits. A row
    whose bench was not run is listed as not run."""
    rows = {}
    for name, limit in signoff.items():
        if name in compared or limit.samples is not None:
            continue
        if limit.figure.split(".")[0] not in benches:
            rows[name] = {"figure": limit.figure, "limit": limit.text(), "simulated": None,
                          "simulated_at": "not run by the check, run by sign-off", "margin": None, "held": None,
                          "prediction": "none"}
            continue
        held = [(figures[limit.figure], point.label) for point, figures in points.items()
                if limit.corners is None or point.corner in limit.corners]
        value, where = min(held, key=lambda item: limit.margin(item[0]))
        covered = "per corner point" if limit.figure in PER_POINT or limit.figure == "vga_op.cm_error_mv" \
            else "none"
        rows[name] = {"figure": limit.figure, "limit": limit.text(), "simulated": value, "simulated_at": where,
                      "margin": limit.margin(value), "held": limit.margin(value) >= 0, "prediction": covered}
    return rows


def statistics(samples, spread):
    result = {}
    for figure, sense in STATISTICS.items():
        series = {seed: figures[figure] for seed, figures in samples.items() if figure in figures}
        if len(series) != len(samples):
            continue
        values = np.array(list(series.values()))
        if sense == "min":
            index = int(np.argmin(values))
        elif sense == "max":
            index = int(np.argmax(values))
        else:
            index = int(np.argmax(np.abs(values - sense)))
        result[figure] = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
                          "worst": float(values[index]), "worst_sample": list(series)[index],
                          "predicted": spread.get(f"mismatch.{figure}")}
    return result


# reports

def percent(error):
    return "-" if error is None or math.isnan(error) else f"{error * 100:+.1f} %"


def table(rows):
    lines = [f"{'row':<19} {'limit':>10} {'predicted':>10} {'simulated':>10}  {'at':<30} {'margin':>8} {'error':>8}"]
    for name, row in rows.items():
        limit = f"{'>=' if row['sense'] == 'min' else '<='} {row['limit']:g}"
        flag = f"  MISS: {row['missed']}" if row["miss"] else ""
        lines.append(f"{name:<19} {limit:>10} {fmt(row['prediction']):>10} {fmt(row['simulated']):>10}  "
                     f"{row['simulated_at']:<30} {fmt(row['margin']):>8} {percent(row['error']):>8}{flag}")
    return "\n".join(lines)


def point_table(by_point):
    lines = []
    for point in by_point:
        lines += [f"{point['point']:<26} {'predicted':>10} {'simulated':>10} {'error':>8}"]
        for entry in point["figures"]:
            flag = "  MISS" + (", no prediction" if entry["predicted"] is None else "") if entry["miss"] else ""
            lines.append(f"  {PER_POINT[entry['figure']]:<24} {fmt(entry['predicted']):>10} "
                         f"{fmt(entry['simulated']):>10} {percent(entry['error']):>8}{flag}")
        lines.append("")
    return "\n".join(lines).rstrip()


def limits_table(rows):
    lines = [f"{'row':<19} {'limit':>18} {'simulated':>10}  {'at':<30} {'margin':>8}  prediction"]
    for name, row in rows.items():
        flag = "  NOT RUN" if row["held"] is None else "" if row["held"] else "  OUTSIDE THE LIMIT"
        lines.append(f"{name:<19} {row['limit']:>18} {fmt(row['simulated']):>10}  {row['simulated_at']:<30} "
                     f"{fmt(row['margin']):>8}  {row['prediction']}{flag}")
    return "\n".join(lines)


def markdown(rows, by_point, others, misses, reasons, stats, runs, seconds, seeds):
    lines = ["# gimfo_vga: predicted against simulated", "",
             f"{runs} ngspice runs of the schematic with the buffer's schematic in {seconds:.0f} s. The error is the "
             "prediction's, relative to the simulated figure at the corner point where it is largest. A figure in dB "
             "is compared as the voltage ratio behind it, the step error as the worst step against 6.02 dB and the "
             f"peaking as |H|max/|H(1 MHz)|. A prediction more than {TOLERANCE * 100:.0f} % off is a miss.", "",
             "| Row | Limit | Predicted | Simulated | At | Margin | Error |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        limit = f"{'≥' if row['sense'] == 'min' else '≤'} {row['limit']:g} {row['unit']}"
        lines.append(f"| {name}{' (locked)' if row['locked'] else ''} | {limit} | {fmt(row['prediction'])} | {fmt(row['simulated'])} | "
                     f"{row['simulated_at']} | {fmt(row['margin'])} | {percent(row['error'])}"
                     f"{' (miss)' if row['miss'] else ''} |")
    lines += ["", "## Steps, spans and output common mode at each corner point", "",
              "Steps and spans in dB, their error taken on the voltage ratio. The output common mode is "
              "(v(outp) + v(outn))/2 in V.", "",
              "| Point | Figure | Predicted | Simulated | Error |", "|---|---|---|---|---|"]
    for point in by_point:
        for entry in point["figures"]:
            flag = " (miss, no prediction)" if entry["predicted"] is None else " (miss)" if entry["miss"] else ""
            lines.append(f"| {point['point']} | {PER_POINT[entry['figure']]} | {fmt(entry['predicted'])} | "
                         f"{fmt(entry['simulated'])} | {percent(entry['error'])}{flag} |")
    lines += ["", "## Rows held by simulation alone", "",
              "These rows of signoff/vga.toml have no row prediction. The steps, spans and common-mode error are "
              "predicted per corner point above.", "",
              "| Row | Limit | Simulated | At | Margin | Within the limit |", "|---|---|---|---|---|---|"]
    for name, row in others.items():
        limit = row["limit"].replace(">=", "≥").replace("<=", "≤")
        lines.append(f"| {name} | {limit} | {fmt(row['simulated'])} | {row['simulated_at']} | "
                     f"{fmt(row['margin'])} | {'not run' if row['held'] is None else 'yes' if row['held'] else 'no'} |")
    lines += ["", f"## Misses of the {TOLERANCE * 100:.0f} % rule", ""]
    lines += [f"- {name}, {reasons[name]}" for name in misses] or ["None."]
    lines += ["", "## Mismatch samples at the typical corner, 27 °C", "",
              f"{len(seeds)} samples, seeds {seeds[0]} to {seeds[-1]}.", "",
              "| Figure | Mean | Sigma | Worst | Sample | Predicted worst |", "|---|---|---|---|---|---|"]
    for figure, entry in stats.items():
        lines.append(f"| {figure} | {entry['mean']:.4g} | {entry['sigma']:.3g} | {entry['worst']:.4g} | "
                     f"{entry['worst_sample']} | {fmt(entry['predicted'])} |")
    return "\n".join(lines) + "\n"


# inputs

@dataclass
class Inputs:
    spec: object
    signoff: dict
    limits: dict
    design: object
    netlist: Path
    buffer_spec: object
    buffer_design: object
    buffer_netlist: Path


def vga_inputs(design_path, spec_path, build):
    """The specification, the sign-off rows, the design point and the rendered netlist of the VGA, and the
    buffer's design point, specification and netlist, each read and checked before any run."""
    build = Path(build)
    spec = load_spec(spec_path)
    signoff = signoff_limits()
    limits = compared_limits(spec, signoff)
    design = load_vga(design_path)
    netlist = build / "gimfo_vga.spice"
    if not netlist.exists():
        raise CheckError(f"{netlist} is missing, rendered by `gimfo render vga` (or `make vga`)")
    with tempfile.TemporaryDirectory() as folder:
        expected = render_vga(design, Path(folder) / "gimfo_vga.spice").read_text()
    if body(netlist.read_text()) != body(expected):
        raise CheckError(f"{netlist}: not rendered from {design_path}, so its devices differ from the design "
                         f"point's; render it with `gimfo render vga --design {design_path}`")
    buffer_folder = build.parent / "fvf"
    buffer_spec, buffer_design, _, buffer_netlist, _ = inputs(buffer_folder / "design.toml", BUFFER_SPEC,
                                                              buffer_folder)
    return Inputs(spec, signoff, limits, design, netlist, buffer_spec, buffer_design, buffer_netlist)


def check_vga(design_path, spec_path, build, tables, samples=30, workers=None, report=print, seed=1, predict=None):
    seeds = seeds_of(samples, seed)
    workers = workers_of(workers)
    build = Path(build)
    given = vga_inputs(design_path, spec_path, build)
    spec = given.spec
    library = Library(tables, temps=spec.temperatures)
    library.require({corner.process for corner in spec.corners})
    predict = predict or model.predict

    # predictions first, so that a model that fails stops the check before the long runs
    grid = corner_points(spec, spec.temperatures)
    folder = build / "check"
    passives = Passives(grid, folder / "passives", workers=workers)
    buffer = model.buffer_predictions(given.buffer_design.path, BUFFER_SPEC, grid, library, passives)
    predicted, spread = predictions_of(predict(given.design, spec, grid, library, passives, buffer), grid)

    start = time.monotonic()
    points, sampled, runs = simulate([given.netlist, given.buffer_netlist], grid, seeds, folder, workers, report,
                                     benches=CHECK_BENCHES)
    seconds = time.monotonic() - start

    rows, misses = compare(given.limits, points, sampled, predicted, spread)
    by_point, missed = point_figures(points, predicted)
    misses += list(missed)
    reasons = {name: row["missed"] for name, row in rows.items() if row["miss"]} | missed
    others = simulated_only(given.signoff, given.limits, points, CHECK_BENCHES)
    stats = statistics(sampled, spread)

    record = {
        "design": str(design_path),
        "buffer": str(given.buffer_design.path),
        "runs": runs,
        "seconds": round(seconds, 1),
        "samples": samples,
        "seeds": [seeds[0], seeds[-1]],
        "rows": rows,
        "corner_points": by_point,
        "simulated_only": others,
        "misses": misses,
        "missed": reasons,
        "statistics": stats,
        "points": [{"corner": point.corner, "temp": point.temp, "simulated": points[point],
                    "predicted": predicted[point]} for point in grid],
    }
    (build / "check.json").write_text(json.dumps(plain(record), indent=1, allow_nan=False) + "\n")
    (build / "check.md").write_text(markdown(rows, by_point, others, misses, reasons, stats, runs, seconds, seeds))

    report(table(rows))
    report("")
    report(point_table(by_point))
    report("")
    report("rows held by simulation alone")
    report(limits_table(others))
    report("")
    for figure, entry in stats.items():
        predicted_worst = "" if entry["predicted"] is None else f", predicted worst {entry['predicted']:.4g}"
        report(f"mismatch {figure}: mean {entry['mean']:.4g}, sigma {entry['sigma']:.3g}, "
               f"worst {entry['worst']:.4g} (sample {entry['worst_sample']}){predicted_worst}")
    report(f"misses of the {TOLERANCE * 100:.0f} % rule: " + (", ".join(misses) if misses else "none"))
    for name in misses:
        report(f"miss: {name}, {reasons[name]}")
    return [build / "check.json", build / "check.md"]


def crossings_vga(design_path, spec_path, build, samples=30, workers=None, report=print, seed=1):
    """The operating point, chain, range and start-up benches at the crossing points and the range under
    mismatch at both ends of the buffer's v(vcm) window, each figure held against its row's limits."""
    seeds = seeds_of(samples, seed)
    workers = workers_of(workers)
    build = Path(build)
    given = vga_inputs(design_path, spec_path, build)
    netlists = [given.netlist, given.buffer_netlist]
    folder = build / "crossings"
    points, _, runs = simulate(netlists, crossing_points(), (), folder, workers, report, benches=CROSSING_BENCHES,
                               sample_benches=())
    spread = {}
    for corner in WINDOW_ENDS:
        _, sampled, count = simulate(netlists, (), seeds, folder / f"samples_{tag_of(corner)}", workers, report,
                                     sample_benches=("range", "vga_op"), sampled=corner)
        spread[corner.label] = statistics(sampled, {})
        runs += count

    limits = [limit for limit in given.signoff.values()
              if limit.samples is None and limit.figure.split(".")[0] in CROSSING_BENCHES]
    lines = ["# gimfo_vga at the crossing points", "",
             f"{runs} ngspice runs of the schematic of {design_path} with the buffer's schematic.", "",
             "| Point | v(vcm) (V) | Least saturation margin (mV) | "
             + " | ".join(limit.name for limit in limits) + " |",
             "|---" * (3 + len(limits)) + "|"]
    misses = []
    for point, figures in points.items():
        cells = []
        for limit in limits:
            value = figures[limit.figure]
            if limit.corners is not None and point.corner not in limit.corners:
                cells.append(f"{value:.5g} (not held here)")
                continue
            held = limit.margin(value) >= 0
            cells.append(f"{value:.5g}" + ("" if held else " (miss)"))
            if not held:
                misses.append(f"{limit.name} at {point.label}: {value:.4g}")
        saturation = min((figures[f"vga_op.sat_{name}_mv"], name) for name in ("pair", "tail", "sink"))
        lines.append(f"| {point.label} | {figures['vga_op.vcm']:.4g} | {saturation[0]:.0f} ({saturation[1]}) | "
                     + " | ".join(cells) + " |")
    lines += ["", "| Samples | Figure | Mean | Sigma | Worst | Sample |", "|---|---|---|---|---|---|"]
    for label, stats in spread.items():
        for figure, entry in stats.items():
            lines.append(f"| {label} | {figure} | {entry['mean']:.4g} | {entry['sigma']:.3g} | {entry['worst']:.4g} | "
                         f"{entry['worst_sample']} |")
            if figure == "range.range_mv" and given.signoff["range_mismatch"].margin(entry["worst"]) < 0:
                misses.append(f"range_mismatch at {label}: {entry['worst']:.4g} (sample {entry['worst_sample']})")
    lines += ["", "Rows missed: " + ("; ".join(misses) if misses else "none")]
    (build / "crossings.md").write_text("\n".join(lines) + "\n")
    report("rows missed at the crossing points: " + ("; ".join(misses) if misses else "none"))
    return [build / "crossings.md"]
