import json
import math
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from gimfo.check import (TOLERANCE, CheckError, body, finite, fmt, plain, point_misses, relative_error, seeds_of,
                         worst, workers_of)
from gimfo.corners import (TYPICAL, WINDOW_ENDS, corner_lines, crossing_points, points as corner_points,
                           sample_lines)
from gimfo.fvf import model as fvf
from gimfo.fvf.benches import bias_ua, text_ua
from gimfo.fvf.cell import load_fvf
from gimfo.fvf.render import fvf_text
from gimfo.passives import Passives
from gimfo.progress import pool_map
from gimfo.spice import BENCHES, START, SpiceError, bench_deck, run_deck
from gimfo.tables import Library

PHASE_MARGIN_GOAL = 60.0

# figures in dB are compared as the linear quantity behind them
LINEAR = {
    "ac.peaking_db": lambda db: 10 ** (db / 20),
    "ac_source.peaking_db": lambda db: 10 ** (db / 20),
    "psrr.psrr_10meg_db": lambda db: 10 ** (-db / 20),
}


def transistors(design):
    """The transistor devices of the design, without the MOS capacitor cf."""
    return [device for device in design.mos() if device.name != "cf"]


def instance_names(device):
    return [f"{device.name}_{unit + 1}" for unit in range(device.units)]


def saturation_deck(design, netlist):
    """An operating point at the benches' bias current that prints V_DS - V_Dsat and V_DS of every transistor
    instance of the design."""
    lines = [
        "* gimfo_fvf saturation margins",
        START,
        f".param ibias_ref = {text_ua(bias_ua())}u",
        "vdd vdd 0 {vdd}",
        "iref vdd ib {ibias_ref}",
        "xdut vdd 0 in out ib vcm gimfo_fvf",
        "evcm vcmb 0 vcm 0 1",
        "rcm vcmb vcmf 1meg noisy=0",
        "ccm vcmf 0 1n",
        "ein in 0 vcmf 0 1",
        "rl out 0 2k",
        "cl out 0 1p",
        ".control",
        "op",
    ]
    for device in transistors(design):
        for unit, name in enumerate(instance_names(device)):
            instance = f"x{device.name}" + (f"_{unit + 1}" if device.units > 1 else "")
            node = f"@n.xdut.{instance}.n{device.model}"
            lines += [f"let {name} = {node}[vds] - {node}[vdss]", f'echo "{name} = $&{name}"',
                      f"let {name}_vds = {node}[vds]", f'echo "{name}_vds = $&{name}_vds"']
    lines += [".endc", ".end"]
    return "\n".join(lines)


def saturation_printed(design):
    return [name + suffix for device in transistors(design) for name in instance_names(device)
            for suffix in ("", "_vds")]


def saturation_of(design, printed, where="saturation deck"):
    """Each transistor's margin V_DS - V_Dsat at its worst instance, the least margin, with that instance's V_DS."""
    figures = {}
    for device in transistors(design):
        instances = []
        for name in instance_names(device):
            margin = finite(printed.get(name), f"{where}: {name}")
            vds = finite(printed.get(f"{name}_vds"), f"{where}: {name}_vds")
            instances.append((margin, vds))
        margin, vds = min(instances, key=lambda item: item[0])
        figures[f"saturation.{device.name}"] = margin
        figures[f"vds.{device.name}"] = vds
    return figures


def _run(job):
    label, text, folder, expected = job
    figures = run_deck(text, folder, name=label, kit="ihp-sg13g2")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"{folder}/{label}.sp: printed no {', '.join(missing)}; log {folder}/{label}.log")
    return figures


def jobs_for(design, netlist, probe, grid, seeds, folder, sampled=TYPICAL):
    jobs, keys = [], []
    for point in grid:
        lines = corner_lines(point)
        tag = f"{point.corner}_{point.temp:g}" + ("" if point.vdd == 1.2 else f"_{point.vdd:g}v")
        for bench, expected in fvf.BENCH_FIGURES.items():
            include = probe if bench == "stb" else netlist
            text = bench_deck(BENCHES / f"fvf_{bench}.sp", [include], vdd=point.vdd, lines=lines)
            jobs.append((bench, text, folder / bench / tag, expected))
            keys.append(("point", point, bench))
        text = bench_deck_text(saturation_deck(design, netlist), netlist, lines, point.vdd)
        jobs.append(("saturation", text, folder / "saturation" / tag, saturation_printed(design)))
        keys.append(("point", point, "saturation"))
    for seed in seeds:
        for bench in fvf.SAMPLE_BENCHES:
            text = bench_deck(BENCHES / f"fvf_{bench}.sp", [netlist], vdd=sampled.vdd, lines=sample_lines(seed, sampled))
            jobs.append((bench, text, folder / "samples" / bench / str(seed),
                         fvf.BENCH_FIGURES[bench]))
            keys.append(("sample", seed, bench))
    return jobs, keys


def bench_deck_text(text, netlist, lines, vdd=1.2):
    title, _, body = text.partition("\n")
    head = [title, f".param vdd = {vdd}", *lines, f".include {Path(netlist).resolve()}"]
    return "\n".join(head) + "\n" + body


def simulate(design, netlist, probe, grid, seeds, folder, workers=None, report=print, sampled=TYPICAL):
    folder = Path(folder)
    jobs, keys = jobs_for(design, netlist, probe, grid, seeds, folder, sampled)
    workers = workers_of(workers)
    start = time.monotonic()
    results = pool_map(_run, jobs, workers, "check: ngspice runs")
    report(f"check: {len(jobs)} ngspice runs on {workers} workers in {time.monotonic() - start:.1f} s")

    points, samples = {}, {}
    for (kind, where, bench), figures in zip(keys, results):
        if kind == "point":
            target = points.setdefault(where, {})
        else:
            target = samples.setdefault(where, {})
        if bench == "saturation":
            target.update(saturation_of(design, figures, f"saturation deck at {where.label}"))
        else:
            target.update({f"{bench}.{name}": value for name, value in figures.items()})
    return points, samples, len(jobs)


NO_LAYOUT = "no layout drawn yet, so the predicted area is held against nothing; draw it with `gimfo layout fvf`"


def area_row(row, predicted, drawn, missing=NO_LAYOUT):
    """The area row: the box that the floorplan predicts against the bounding box of the drawn layout, held to
    the 15 % rule like every other row. Without a drawn area the row is a miss, for the reason missing."""
    entry = {"limit": row.limit, "sense": row.sense, "stretch": row.stretch, "prediction": predicted,
             "prediction_at": "floorplan of the design point", "simulated": drawn,
             "simulated_at": "bounding box of the drawn layout", "error_at": ""}
    if drawn is None:
        return {**entry, "margin": math.nan, "error": math.nan, "miss": True, "missed": missing}
    margin = drawn - row.limit if row.sense == "min" else row.limit - drawn
    if predicted is None:
        return {**entry, "margin": margin, "error": math.nan, "miss": True,
                "missed": "not predicted, so no prediction is held within 15 %"}
    error = relative_error(row.figure, predicted, drawn, LINEAR)
    return {**entry, "margin": margin, "error": error, "miss": not abs(error) <= TOLERANCE}


def compare(spec, points, samples, predicted, spread, layout_area=None, predicted_area=None, no_layout=NO_LAYOUT):
    """Each row's prediction, simulated worst, margin and prediction error, and the list of misses. The area
    row holds predicted_area against layout_area, the drawn one, or is a miss for the reason no_layout."""
    rows, misses = {}, []
    for row in spec.rows.values():
        if row.figure.endswith(".area_um2"):
            rows[row.name] = area_row(row, predicted_area, layout_area, no_layout)
            if rows[row.name]["miss"]:
                misses.append(row.name)
            continue
        if row.samples is None:
            simulated = [(figures[row.figure], point.label) for point, figures in points.items()]
            value, where = worst(simulated, row.sense, row.figure)
            errors = [(relative_error(row.figure, predicted[point][row.figure], figures[row.figure], LINEAR), point.label)
                      for point, figures in points.items()]
            error, error_at = max(errors, key=lambda item: abs(item[0]))
            prediction, prediction_at = worst([(predicted[point][row.figure], point.label) for point in points],
                                              row.sense, f"predicted {row.figure}")
        else:
            series = [figures[row.figure] for figures in samples.values()]
            if row.statistic == "sigma":
                value, where = float(np.std(series, ddof=1)), f"sigma of {len(series)} samples"
            else:
                value, where = worst([(figures[row.figure], f"sample {seed}") for seed, figures in samples.items()],
                                     row.sense, row.figure)
            prediction = spread[f"mismatch.{row.figure}"]
            prediction_at = "predicted sigma" if row.statistic == "sigma" else \
                f"expected worst of {fvf.PREDICTED_SAMPLES} samples"
            error, error_at = relative_error(row.figure, prediction, value, LINEAR), where
        margin = value - row.limit if row.sense == "min" else row.limit - value
        entry = {"limit": row.limit, "sense": row.sense, "stretch": row.stretch, "prediction": prediction,
                 "prediction_at": prediction_at, "simulated": value, "simulated_at": where, "margin": margin,
                 "error": error, "error_at": error_at, "miss": not abs(error) <= TOLERANCE}
        rows[row.name] = entry
        if entry["miss"]:
            misses.append(row.name)

    # phase margin from the probe, held to its goal
    simulated = [(figures["stb.pm_deg"], point.label) for point, figures in points.items()]
    value, where = worst(simulated, "min", "stb.pm_deg")
    errors = [(relative_error("stb.pm_deg", predicted[point]["stb.pm_deg"], figures["stb.pm_deg"]), point.label)
              for point, figures in points.items()]
    error, error_at = max(errors, key=lambda item: abs(item[0]))
    prediction, prediction_at = worst([(predicted[point]["stb.pm_deg"], point.label) for point in points], "min",
                                      "predicted stb.pm_deg")
    rows["phase_margin"] = {"limit": PHASE_MARGIN_GOAL, "sense": "min", "stretch": False, "goal": True,
                            "prediction": prediction, "prediction_at": prediction_at, "simulated": value,
                            "simulated_at": where, "margin": value - PHASE_MARGIN_GOAL, "error": error,
                            "error_at": error_at, "miss": not abs(error) <= TOLERANCE}
    if rows["phase_margin"]["miss"]:
        misses.append("phase_margin")
    return rows, misses


def point_figures(design, points, predicted):
    """v(vcm) and each transistor's saturation margin at each corner point, predicted beside simulated."""
    figures = ["op.vcm"] + [f"saturation.{device.name}" for device in transistors(design)]
    by_point, found = [], {figure: [] for figure in figures}
    for point, simulated in points.items():
        entries = []
        for figure in figures:
            # a margin near zero has no meaningful error of its own, so it is taken relative to |V_DS|
            scale = "op.vcm" if figure == "op.vcm" else "vds." + figure.split(".", 1)[1]
            value = finite(simulated.get(figure), f"simulated {figure} at {point.label}")
            reference = abs(finite(simulated.get(scale), f"simulated {scale} at {point.label}"))
            prediction = predicted.get(point, {}).get(figure)
            if prediction is None:
                error = math.nan
            else:
                prediction = finite(prediction, f"predicted {figure} at {point.label}")
                error = (prediction - value) / reference if reference else \
                    (0.0 if prediction == value else math.inf)
            miss = prediction is None or abs(error) > TOLERANCE
            entries.append({"figure": figure, "predicted": prediction, "simulated": value,
                            "reference": reference, "error": error, "miss": miss,
                            "missed": "no prediction" if prediction is None else
                            f"prediction off by more than {TOLERANCE * 100:.0f} %" if miss else ""})
            if miss:
                found[figure].append((point.label, prediction, error))
        by_point.append({"point": point.label, "corner": point.corner, "temp": point.temp, "figures": entries})

    return by_point, point_misses(found, len(points))


def drawn_area(gds):
    """The bounding-box area of the layout's top cell in um2, or None where no layout is built yet."""
    if not Path(gds).exists():
        return None
    import gdstk

    try:
        tops = gdstk.read_gds(str(gds)).top_level()
    except (OSError, RuntimeError) as error:
        raise CheckError(f"{gds}: can't read the layout ({error}); draw it again with `gimfo layout fvf`")
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise CheckError(f"{gds}: expected one top cell with shapes, found {len(tops)} top cells"
                         f"{'' if len(tops) != 1 else ' and no shapes'}; draw it again with `gimfo layout fvf`")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return round((x1 - x0) * (y1 - y0), 6)


def layout_of(design, build):
    """The drawn area of the layout in build, and why it is missing where it is: not drawn yet, or drawn
    from another design point than this one (its PCell requests differ)."""
    from gimfo.fvf.layout import requests

    gds, drawn = build / "gimfo_fvf.gds", build / "devices.json"
    area = drawn_area(gds)
    if area is None:
        return None, f"no layout drawn yet ({gds} is missing), so the predicted area is held against nothing; " \
                     "draw it with `gimfo layout fvf` (or `make layout`)"
    try:
        asked = json.loads(drawn.read_text())["devices"]
    except (OSError, ValueError, KeyError, TypeError):
        asked = None
    if asked != requests(design):
        return None, f"{gds} was not drawn from {design.path} ({drawn} asks for other PCells or is missing), so " \
                     "the predicted area is held against nothing; draw it again with `gimfo layout fvf`"
    return area, None


def saturation_misses(points):
    found = []
    for point, figures in points.items():
        for name, value in sorted(figures.items()):
            if name.startswith("saturation.") and value < 0:
                found.append({"device": name.split(".", 1)[1], "at": point.label, "margin_mv": value * 1e3})
    return found


def statistics(samples):
    result = {}
    for figure in ("ac.gain", "span.span_mv", "op.level_shift_mv"):
        series = np.array([figures[figure] for figures in samples.values()])
        low = int(np.argmin(series)) if figure != "op.level_shift_mv" else int(np.argmax(np.abs(series - series.mean())))
        seed = list(samples)[low]
        result[figure] = {"mean": float(series.mean()), "sigma": float(series.std(ddof=1)),
                          "worst": float(series[low]), "worst_sample": seed}
    return result


def table(rows):
    header = f"{'row':<19} {'limit':>10} {'predicted':>10} {'simulated':>10}  {'at':<28} {'margin':>8} {'error':>7}"
    lines = [header]
    for name, row in rows.items():
        limit = f"{'>=' if row['sense'] == 'min' else '<='} {row['limit']:g}"
        flag = f"  MISS: {row.get('missed', 'prediction off by more than 15 %')}" if row["miss"] else ""
        kind = "  (goal)" if row.get("goal") else "  (stretch)" if row["stretch"] else ""
        error = "-" if math.isnan(row["error"]) else f"{row['error'] * 100:+.1f}%"
        lines.append(f"{name:<19} {limit:>10} {fmt(row['prediction']):>10} {fmt(row['simulated']):>10}  "
                     f"{row['simulated_at']:<28} {fmt(row['margin']):>8} {error:>7}{flag}{kind}")
    return "\n".join(lines)


def label_of(figure):
    return "v(vcm)" if figure == "op.vcm" else f"{figure.split('.', 1)[1]} margin"


def millivolts(value):
    return "-" if value is None else f"{value * 1e3:.1f}"


def percent(error, space=""):
    return "-" if math.isnan(error) else f"{error * 100:+.1f}{space}%"


def point_table(by_point):
    lines = ["v(vcm) and V_DS - V_Dsat of each transistor at its worst instance, in mV. A margin's error is "
             "relative to |V_DS|."]
    for point in by_point:
        lines += ["", f"{point['point']:<28} {'predicted':>10} {'simulated':>10} {'|V_DS|':>8} {'error':>8}"]
        for entry in point["figures"]:
            reference = "-" if entry["figure"] == "op.vcm" else millivolts(entry["reference"])
            flag = f"  MISS: {entry['missed']}" if entry["miss"] else ""
            lines.append(f"  {label_of(entry['figure']):<26} {millivolts(entry['predicted']):>10} "
                         f"{millivolts(entry['simulated']):>10} {reference:>8} {percent(entry['error']):>8}{flag}")
    return "\n".join(lines)


def markdown(rows, by_point, misses, reasons, saturation, stats, runs, seconds, seeds):
    lines = ["# gimfo_fvf: predicted against simulated", "",
             f"{runs} ngspice runs of the schematic in {seconds:.0f} s. The error is the prediction's, relative to "
             "the simulated figure at the point where it is largest; a figure in dB is compared as the linear "
             f"quantity behind it. A prediction more than {TOLERANCE:.0%} off is a miss.", "",
             "| Row | Limit | Predicted | Simulated | At | Margin | Error |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        limit = f"{'≥' if row['sense'] == 'min' else '≤'} {row['limit']:g}"
        error = "-" if math.isnan(row["error"]) else f"{row['error'] * 100:+.1f} %"
        lines.append(f"| {name} | {limit} | {fmt(row['prediction'])} | {fmt(row['simulated'])} | "
                     f"{row['simulated_at']} | {fmt(row['margin'])} | {error}{' (miss)' if row['miss'] else ''} |")
    lines += ["", "## v(vcm) and saturation margins at each corner point", "",
              "Figures are in mV. The margin is V_DS - V_Dsat of the device's worst instance, and its error is "
              "taken relative to the simulated |V_DS| of that instance. The error of v(vcm) is taken relative to "
              "v(vcm).", "",
              "| Point | Figure | Predicted | Simulated | \\|V_DS\\| | Error |", "|---|---|---|---|---|---|"]
    for point in by_point:
        for entry in point["figures"]:
            reference = "-" if entry["figure"] == "op.vcm" else millivolts(entry["reference"])
            flag = " (miss, no prediction)" if entry["predicted"] is None else " (miss)" if entry["miss"] else ""
            lines.append(f"| {point['point']} | {label_of(entry['figure'])} | {millivolts(entry['predicted'])} | "
                         f"{millivolts(entry['simulated'])} | {reference} | {percent(entry['error'], ' ')}{flag} |")
    lines += ["", "## Misses of the 15 % rule", ""]
    lines += [f"- {name}" + (f", {reasons[name]}" if name in reasons else "") for name in misses] or ["None."]
    lines += ["", "## Saturation margins below zero", "",
              "The margin is V_DS - V_Dsat of each transistor instance. Below zero the device has left saturation "
              "there. The list stands in signoff/pending as gimfo:check:fvf:saturation.", ""]
    lines += [f"- {entry['device']} at {entry['at']}: {entry['margin_mv']:.0f} mV" for entry in saturation] or ["None."]
    lines += ["", "## Mismatch samples at the typical corner", "",
              f"{len(seeds)} samples, seeds {seeds[0]} to {seeds[-1]}.", "",
              "| Figure | Mean | Sigma | Worst | Sample |", "|---|---|---|---|---|"]
    for figure, entry in stats.items():
        lines.append(f"| {figure} | {entry['mean']:.4g} | {entry['sigma']:.3g} | {entry['worst']:.4g} | "
                     f"{entry['worst_sample']} |")
    return "\n".join(lines) + "\n"


def inputs(design_path, spec_path, build):
    """The specification, the design point and the two rendered netlists of a check."""
    from gimfo.spec import load_spec

    build = Path(build)
    netlist, probe = build / "gimfo_fvf.spice", build / "gimfo_fvf_probe.spice"
    spec = fvf.check_spec(load_spec(spec_path))
    design = load_fvf(design_path)
    for path, probed in ((netlist, False), (probe, True)):
        if not path.exists():
            raise CheckError(f"{path} is missing, rendered by `gimfo size fvf` (or `make netlist`)")
        if body(path.read_text()) != body(fvf_text(design, probed)):
            raise CheckError(f"{path}: not rendered from {design_path}, so its devices differ from the design "
                             f"point's; render it with `gimfo size fvf` or `gimfo render fvf --design {design_path}`")
    return spec, design, build, netlist, probe


def check_fvf(design_path, spec_path, build, tables, samples=30, workers=None, report=print, seed=1):
    seeds = seeds_of(samples, seed)
    workers = workers_of(workers)
    spec, design, build, netlist, probe = inputs(design_path, spec_path, build)
    library = Library(tables, temps=spec.temperatures)
    library.require({corner.process for corner in spec.corners})
    # the drawn area as the floorplan predicts it and as drawn, before any run
    from gimfo.fvf.layout import predict_box

    area = predict_box(design)["area_um2"]
    drawn, no_layout = layout_of(design, build)

    grid = corner_points(spec, spec.temperatures)
    start = time.monotonic()
    points, sampled, runs = simulate(design, netlist, probe, grid, seeds, build / "check", workers, report,
                                     replace(TYPICAL, vdd=spec.supply_v))
    seconds = time.monotonic() - start

    passives = Passives(grid, build / "check" / "passives", workers=workers)
    predicted, spread = fvf.predict(design, spec, grid, library, passives)

    rows, misses = compare(spec, points, sampled, predicted, spread, drawn, area, no_layout or NO_LAYOUT)
    by_point, missed = point_figures(design, points, predicted)
    misses += list(missed)
    reasons = {name: row["missed"] for name, row in rows.items() if "missed" in row} | missed
    saturation = saturation_misses(points)
    stats = statistics(sampled)

    record = {
        "design": str(design_path),
        "runs": runs,
        "seconds": round(seconds, 1),
        "samples": samples,
        "seeds": [seeds[0], seeds[-1]],
        "rows": rows,
        "corner_points": by_point,
        "misses": misses,
        "missed": reasons,
        "saturation": saturation,
        "statistics": stats,
        "points": [{"corner": point.corner, "temp": point.temp, "simulated": points[point],
                    "predicted": predicted[point]} for point in grid],
    }
    (build / "check.json").write_text(json.dumps(plain(record), indent=1) + "\n")
    (build / "check.md").write_text(markdown(rows, by_point, misses, reasons, saturation, stats, runs, seconds, seeds))

    report(table(rows))
    report("")
    report(point_table(by_point))
    report("")
    report(f"misses of the {TOLERANCE:.0%} rule: " + (", ".join(misses) if misses else "none"))
    for figure, reason in missed.items():
        report(f"miss: {figure}, {reason}")
    if saturation:
        report("saturation: V_DS - V_Dsat below zero, so the device leaves saturation there; the list stands in "
               "signoff/pending as gimfo:check:fvf:saturation")
    for entry in saturation:
        report(f"saturation: {entry['device']} at {entry['at']}: {entry['margin_mv']:.0f} mV")
    if rows["phase_margin"]["simulated"] < PHASE_MARGIN_GOAL:
        report(f"phase margin: {rows['phase_margin']['simulated']:.1f} deg at {rows['phase_margin']['simulated_at']},"
               f" under the {PHASE_MARGIN_GOAL:g} deg goal")
    for figure, entry in stats.items():
        report(f"mismatch {figure}: mean {entry['mean']:.4g}, sigma {entry['sigma']:.3g}, "
               f"worst {entry['worst']:.4g} (sample {entry['worst_sample']})")
    return [build / "check.json", build / "check.md"]


def crossings_fvf(design_path, spec_path, build, samples=30, workers=None, report=print, seed=1):
    """The corner benches at the crossing points and mismatch samples at both ends of the v(vcm) window, each
    figure held against its row's limit."""
    seeds = seeds_of(samples, seed)
    workers = workers_of(workers)
    spec, design, build, netlist, probe = inputs(design_path, spec_path, build)

    folder = build / "crossings"
    points, _, runs = simulate(design, netlist, probe, crossing_points(), (), folder, workers, report)
    spread = {}
    for corner in WINDOW_ENDS:
        _, sampled, count = simulate(design, netlist, probe, (), seeds,
                                     folder / f"samples_{corner.corner}_{corner.temp:g}", workers, report, corner)
        spread[corner.label] = statistics(sampled)
        for figure, pick in (("op.idd_ua", max), ("op.vcm", min), ("op.vcm", max)):
            series = {sample: figures[figure] for sample, figures in sampled.items()}
            worst = pick(series, key=series.get)
            name = figure if figure != "op.vcm" else f"op.vcm ({'least' if pick is min else 'greatest'})"
            spread[corner.label][name] = {"mean": float(np.mean(list(series.values()))),
                                          "sigma": float(np.std(list(series.values()), ddof=1)),
                                          "worst": float(series[worst]), "worst_sample": worst}
        runs += count

    lines = [f"# gimfo_fvf at the crossing points", "", f"{runs} ngspice runs of the schematic of {design_path}.", "",
             "| Point | " + " | ".join(row.name for row in spec.rows.values() if row.samples is None
                                     and not row.figure.endswith(".area_um2")) +
             " | ibias, ibf (V) | Power-up (mV) | Out of saturation |",
             "|---" * (4 + sum(1 for row in spec.rows.values() if row.samples is None
                                and not row.figure.endswith(".area_um2"))) + "|"]
    misses = []
    for point, figures in points.items():
        cells = []
        for row in spec.rows.values():
            if row.samples is not None or row.figure.endswith(".area_um2"):
                continue
            value = figures[row.figure]
            held = value >= row.limit if row.sense == "min" else value <= row.limit
            cells.append(f"{value:.4g}" + ("" if held else " (miss)"))
            if not held and not row.stretch:
                misses.append(f"{row.name} at {point.label}: {value:.4g}")
        low = [f"{name.split('.')[1]} {value * 1e3:.0f} mV" for name, value in sorted(figures.items())
               if name.startswith("saturation.") and value < 0]
        bias = f"{figures['op.bias_v']:.4g}, {figures['op.bias_filter_v']:.4g}"
        powerup = max(figures[f"powerup.{name}"] for name in ("bias_mv", "x_mv", "vcm_mv"))
        lines.append(f"| {point.label} | " + " | ".join(cells) + f" | {bias} | {powerup:.2g} | {', '.join(low) or 'none'} |")
    lines += ["", "| Samples | Figure | Mean | Sigma | Worst | Sample |", "|---|---|---|---|---|---|"]
    for label, stats in spread.items():
        for figure, entry in stats.items():
            lines.append(f"| {label} | {figure} | {entry['mean']:.4g} | {entry['sigma']:.3g} | {entry['worst']:.4g} | "
                         f"{entry['worst_sample']} |")
    lines += ["", "Binding rows missed: " + ("; ".join(misses) if misses else "none")]
    text = "\n".join(lines) + "\n"
    (build / "crossings.md").write_text(text)
    report("binding rows missed at the crossing points: " + ("; ".join(misses) if misses else "none"))
    return [build / "crossings.md"]
