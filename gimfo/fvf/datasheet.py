import csv
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from gimfo.corners import Point, corner_lines
from gimfo.errors import Stop
from gimfo.fvf import model as fvf
from gimfo.fvf.benches import bias_ua, text_ua
from gimfo.spec import load_spec
from gimfo.spice import START, SpiceError, run_deck

SWEEP_POINTS = {"typ": 27.0, "slow": 85.0, "fast": 0.0}


def ports(ibias_ua):
    """The port table, with the bias current that the benches run."""
    return [
        ("vdd", "supply", "1.2 V"),
        ("vss", "supply", "ground and substrate"),
        ("in", "input", "signal from the VGA, quiescent level equal to v(vcm)"),
        ("out", "output", "drives 2 kΩ ∥ 1 pF to ground"),
        ("ibias", "input", f"{text_ua(ibias_ua)} µA sunk into the mirror, from the chip's bias generator"),
        ("vcm", "output", "preferred input level, the reference of the VGA's common-mode feedback"),
    ]


class DatasheetError(Stop):
    pass


def commit():
    """The checkout's commit, marked where the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def kind_of(value):
    if value is None:
        return "null"
    if isinstance(value, bool):
        return "true or false"
    if isinstance(value, (int, float)):
        return f"the number {value!r}"
    if isinstance(value, str):
        return f"the string {value!r}"
    return "a list" if isinstance(value, list) else "an object"


def typed(path, where, value, kind):
    names = {dict: "an object", list: "a list", str: "a string"}
    if not isinstance(value, kind):
        raise DatasheetError(f"{path}: {where}: expected {names[kind]}, found {kind_of(value)}")
    return value


def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing, written by {what}")
    if path.is_dir():
        raise DatasheetError(f"{path}: a directory, not the file written by {what}")
    try:
        record = json.loads(path.read_bytes())
    except OSError as error:
        raise DatasheetError(f"{path}: can't read it ({error.strerror})") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    return typed(path, "top level", record, dict)


def number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {where}: expected a number, found {kind_of(value)}")
    return float(value)


def whole(path, where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 2:
        raise DatasheetError(f"{path}: {where}: expected a whole number of at least 2, found {kind_of(value)}")
    return value


# a row may set testbench parameters of its own before the temperature (typ rsource=1.8k temp=0)
CORNER_POINT = re.compile(r"(\S+)(?: [A-Za-z_]\w*=\S+)*? temp=(\S+?)(?: sample (\d+))?")


def extracted_values(path):
    """Each row's extracted figure at each corner point, from sign-off's values.csv."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing, written by `signoff run signoff/fvf.toml`")
    values = {}
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: can't read it ({getattr(error, 'strerror', None) or error})") from None
    for record in records:
        where = record.get("where") or ""
        if record.get("netlist") != "layout" or "temp=" not in where:
            continue
        try:
            value = float(record["value"])
            corner, temp, sample = CORNER_POINT.fullmatch(where).groups()
            temp = float(temp)
        except (KeyError, TypeError, ValueError, AttributeError):
            raise DatasheetError(f"{path}: row {record.get('row')}: garbled value {record.get('value')!r} "
                                 f"at {where!r}") from None
        # a mismatch sample at a corner is judged from the report's item, not plotted per point
        if sample is None:
            points = values.setdefault(record["row"], {})
            if (corner, temp) in points:
                raise DatasheetError(f"{path}: row {record['row']}: two values at {corner} {temp:g} degC")
            points[(corner, temp)] = value
    return values


def report_checks(path, report):
    """The report's checks, each with its status, items and notes, in the types that the datasheet reads."""
    checks = typed(path, "checks", report.get("checks"), dict)
    for name, result in checks.items():
        typed(path, f"checks.{name}", result, dict)
        typed(path, f"checks.{name}.status", result.get("status"), str)
        for index, item in enumerate(typed(path, f"checks.{name}.items", result.get("items", []), list)):
            where = f"checks.{name}.items[{index}]"
            typed(path, where, item, dict)
            for key in ("name", "status", "text"):
                typed(path, f"{where}.{key}", item.get(key), str)
            if "pending" in item:
                typed(path, f"{where}.pending", item["pending"], str)
        for index, note in enumerate(typed(path, f"checks.{name}.notes", result.get("notes", []), list)):
            typed(path, f"checks.{name}.notes[{index}]", note, str)
    return checks


def standing(path, report, checks):
    """The run's verdict and the items open on the pending list. Any verdict but PASS and OPEN stops here."""
    verdict = typed(path, "verdict", report.get("verdict"), str)
    failed = [name for name, result in checks.items() if result["status"] in ("fail", "error")]
    if verdict in ("FAIL", "ERROR"):
        raise DatasheetError(f"{path}: verdict: SIGNOFF {verdict}, so the run gives no datasheet"
                             + (f" (failed checks: {', '.join(failed)})" if failed else ""))
    if verdict == "PARTIAL":
        left_out = report.get("not_run")
        left_out = ", ".join(map(str, left_out)) if isinstance(left_out, list) else "not listed"
        raise DatasheetError(f"{path}: verdict: SIGNOFF PARTIAL, so the run left checks out ({left_out}) and gives "
                             "no datasheet")
    if verdict not in ("PASS", "OPEN"):
        raise DatasheetError(f"{path}: verdict: unknown verdict {verdict!r}, expected PASS, OPEN, PARTIAL, FAIL "
                             "or ERROR")

    still_open = [{"check": name, **item} for name, result in checks.items() for item in result.get("items", [])
                  if "pending" in item and item["status"] != "pass"]
    if verdict == "PASS" and (failed or still_open):
        raise DatasheetError(f"{path}: verdict: PASS, yet checks {', '.join(failed or [still_open[0]['check']])} "
                             "did not pass")
    if verdict == "OPEN" and (failed or not still_open):
        reason = f"checks {', '.join(failed)} failed" if failed else "no item stands on the pending list"
        raise DatasheetError(f"{path}: verdict: OPEN, yet {reason}")
    return {"verdict": verdict, "open": still_open}


def check_points(path, check, figures):
    """The corner points of check.json, with a number or nothing for each figure that the plots read."""
    points = typed(path, "points", check.get("points"), list)
    for index, point in enumerate(points):
        where = f"points[{index}]"
        typed(path, where, point, dict)
        typed(path, f"{where}.corner", point.get("corner"), str)
        number(path, f"{where}.temp", point.get("temp"))
        for side in ("simulated", "predicted"):
            table = typed(path, f"{where}.{side}", point.get(side), dict)
            for figure in figures:
                if table.get(figure) is not None:
                    number(path, f"{where}.{side}.{figure}", table[figure])
    return points


def sample_count(text):
    """The count that sign-off gives in an item's text or a note, as in '30 values from' or 'sigma of 30 samples'."""
    found = re.search(r"\b(\d+) (?:values|samples)\b", text)
    return int(found.group(1)) if found else None


def sampled(place, count, statistic):
    """Where a mismatch figure stands, with the count of samples it was taken over."""
    if statistic == "sigma":
        return f"sigma of {count} samples"
    return f"{place}, the worst of {count}" if place else f"the worst of {count} samples"


def gather(spec_path, check_path, report_path, gds_path, values_path):
    spec = load_spec(spec_path)
    check = read_json(check_path, "`gimfo check fvf`")
    report_path, gds_path = Path(report_path), Path(gds_path)
    report = read_json(report_path, "`signoff run signoff/fvf.toml`")
    checks = report_checks(report_path, report)
    sign_off = standing(report_path, report, checks)
    if not gds_path.exists():
        raise DatasheetError(f"{gds_path}: missing, drawn by `gimfo layout fvf`")
    if report_path.stat().st_mtime < gds_path.stat().st_mtime:
        raise DatasheetError(f"{report_path}: older than {gds_path}, run `signoff run signoff/fvf.toml` again")

    section = typed(report_path, "checks.spec", checks.get("spec"), dict)
    items = {item["name"]: item for item in section.get("items", [])}
    figures = typed(report_path, "checks.spec.figures", section.get("figures", {}), dict)
    entries = typed(check_path, "rows", check.get("rows"), dict)
    schematic_samples = whole(check_path, "samples", check.get("samples"))
    check_points(check_path, check, [row.figure for row in spec.rows.values() if row.samples is None])

    rows = []
    for row in spec.rows.values():
        # stretch rows stand in the figures and the notes only, binding rows in the items too
        if f"spec.{row.name}" not in figures or (not row.stretch and row.name not in items):
            raise DatasheetError(f"{report_path}: the spec section has no row {row.name}")
        entry = entries.get(row.name)
        if entry is None:
            raise DatasheetError(f"{check_path}: rows: no row {row.name}")
        typed(check_path, f"rows.{row.name}", entry, dict)
        predicted = None if entry.get("prediction") is None else number(check_path, f"rows.{row.name}.prediction",
                                                                         entry["prediction"])
        schematic = number(check_path, f"rows.{row.name}.simulated", entry.get("simulated"))
        predicted_at = typed(check_path, f"rows.{row.name}.prediction_at", entry.get("prediction_at", ""), str)
        schematic_at = typed(check_path, f"rows.{row.name}.simulated_at", entry.get("simulated_at", ""), str)
        figure = typed(report_path, f"checks.spec.figures.spec.{row.name}", figures[f"spec.{row.name}"], dict)
        extracted = number(report_path, f"checks.spec.figures.spec.{row.name}.value", figure.get("value"))
        text = text_of(report, row, items)
        extracted_at = extracted_where(text)
        samples = {}
        if row.samples is not None:
            # the prediction is made for the sizing's count, whatever count check.json was run with
            samples = {"predicted": fvf.PREDICTED_SAMPLES, "schematic": schematic_samples,
                       "extracted": sample_count(text) or row.samples}
            predicted_at = f"{samples['predicted']} samples"
            schematic_at = sampled(schematic_at, samples["schematic"], row.statistic)
            extracted_at = sampled(extracted_at, samples["extracted"], row.statistic)
        rows.append({
            "row": row, "predicted": predicted, "predicted_at": predicted_at,
            "schematic": schematic, "schematic_at": schematic_at,
            "extracted": extracted, "extracted_at": extracted_at,
            "verdict": verdict_of(report, row, items), "samples": samples,
        })
    return spec, check, report, rows, extracted_values(values_path), sign_off


def text_of(report, row, items):
    if row.name in items:
        return items[row.name]["text"]
    notes = report["checks"]["spec"].get("notes", [])
    return next((note for note in notes if note.startswith(f"stretch row {row.name},")), "")


def verdict_of(report, row, items):
    if row.name in items:
        item = items[row.name]
        return "open" if "pending" in item and item["status"] != "pass" else item["status"]
    note = text_of(report, row, items)
    return "met (stretch)" if ", met:" in note else "missed (stretch)" if note else "?"


def extracted_where(text):
    """The place sign-off names after 'at' in an item's text, such as 'slow_fast_passives temp=85'."""
    if " at " not in text:
        return ""
    return text.split(" at ", 1)[1].split(";")[0].strip()


def corner_plot(row, check, extracted, folder):
    """One row against corner and temperature: predicted, schematic and extracted, with its limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec_row = row["row"]
    points = [(point["corner"], float(point["temp"])) for point in check["points"]]
    labels = [f"{corner}\n{temp:g} °C" for corner, temp in points]
    series = {
        "predicted": [point["predicted"].get(spec_row.figure) for point in check["points"]],
        "schematic": [point["simulated"].get(spec_row.figure) for point in check["points"]],
        "extracted": [extracted.get(spec_row.name, {}).get(key) for key in points],
    }
    figure, axis = plt.subplots(figsize=(11, 4))
    positions = np.arange(len(points))
    plotted = {}
    for (name, values), marker in zip(series.items(), ("o", "s", "^")):
        keep = [k for k, value in enumerate(values) if value is not None]
        plotted[name] = [values[k] for k in keep]
        axis.plot(positions[keep], plotted[name], marker, label=name)
    axis.axhline(spec_row.limit, color="red", linestyle="--", label=f"limit ({spec_row.sense} {spec_row.limit:g})")
    axis.set_xticks(positions, labels, fontsize=7, rotation=45, ha="right")
    axis.set_ylabel(f"{spec_row.name} ({spec_row.unit})")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = Path(folder) / f"{spec_row.name}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path, plotted


SWEEP_DECK = """* gimfo_fvf gain and input-referred noise against frequency
{start}
.param ibias_ref = {ibias}u
vdd vdd 0 1.2
iref vdd ib {{ibias_ref}}
xdut vdd 0 in out ib vcm gimfo_fvf
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein inb 0 vcmf 0 1
vsig in inb dc 0 ac 1
rl out 0 2k
cl out 0 1p
.control
ac dec 20 1e5 1e10
let gain = mag(v(out))
let points = length(gain)
echo "points = $&points"
wrdata {folder}/gain.txt gain
noise v(out) vsig dec 20 1e5 1e10
setplot noise1
wrdata {folder}/noise.txt inoise_spectrum
.endc
.end
"""


def sweep_deck(folder):
    """The sweep deck at the benches' bias current, writing its sweeps into folder."""
    return SWEEP_DECK.format(start=START, folder=Path(folder).resolve(), ibias=text_ua(bias_ua()))


def frequency_sweeps(netlist, folder):
    """Gain and input-referred noise of the extracted netlist at the typical and the two extreme corners."""
    sweeps = {}
    for corner, temp in SWEEP_POINTS.items():
        point = {"typ": Point("typ", "tt", "typ", "typ", temp), "slow": Point("slow", "ss", "wcs", "wcs", temp),
                 "fast": Point("fast", "ff", "bcs", "bcs", temp)}[corner]
        run = Path(folder) / f"{corner}_{temp:g}"
        run.mkdir(parents=True, exist_ok=True)
        deck = sweep_deck(run)
        title, _, body = deck.partition("\n")
        deck = "\n".join([title, *corner_lines(point), f".include {Path(netlist).resolve()}", body])
        run_deck(deck, run, name="sweep", kit="ihp-sg13g2", count=1)
        try:
            gain = np.loadtxt(run / "gain.txt")
            noise = np.loadtxt(run / "noise.txt")
        except (OSError, ValueError) as error:
            raise SpiceError(f"{run}/sweep.sp: can't read its sweeps ({error}); log {run}/sweep.log") from None
        sweeps[point.label] = {"frequency": gain[:, 0], "gain": gain[:, 1], "noise_frequency": noise[:, 0],
                               "noise": noise[:, 1]}
    return sweeps


def sweep_plots(sweeps, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = []
    for name, key, frequency, label in (("gain_frequency", "gain", "frequency", "|v(out)/v(in)|"),
                                        ("noise_frequency", "noise", "noise_frequency", "input noise (nV/√Hz)")):
        figure, axis = plt.subplots(figsize=(8, 4.5))
        for point, sweep in sweeps.items():
            values = sweep[key] * (1e9 if key == "noise" else 1)
            axis.loglog(sweep[frequency], values, label=point)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
        figure.tight_layout()
        path = Path(folder) / f"{name}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        paths.append(path)
    return paths


def fmt(value, where=""):
    if value is None:
        return "not predicted"
    text = f"{value:.4g}"
    return f"{text} ({where})" if where else text


def cell(text):
    return " ".join(str(text).split()).replace("|", "\\|")


def sign_off_lines(sign_off):
    run = "The sign-off run, `signoff run signoff/fvf.toml`,"
    if sign_off["verdict"] == "PASS":
        return [f"{run} gave the verdict SIGNOFF PASS, so gimfo_fvf is signed off."]
    lines = [f"{run} gave the verdict SIGNOFF {sign_off['verdict']}, so gimfo_fvf is not signed off, as only "
             "SIGNOFF PASS signs a block off. The items below failed and stand on the project's pending list, as "
             "the report gives them.", "",
             "| Check | Item | Status | Result | Pending reason |", "|---|---|---|---|---|"]
    lines += [f"| {cell(item['check'])} | {cell(item['name'])} | {cell(item['status'])} | {cell(item['text'])} | "
              f"{cell(item['pending'])} |" for item in sign_off["open"]]
    return lines


def column_samples(rows, column):
    found = sorted({row["samples"][column] for row in rows if row["samples"]})
    return " and ".join(map(str, found)) or "none"


def datasheet_fvf(spec_path, build, signoff_folder, report=print):
    build, signoff_folder = Path(build), Path(signoff_folder)
    # the benches are read first, so a bench without one bias current stops the datasheet before anything is written
    ibias_ua = bias_ua()
    spec, check, _, rows, extracted, sign_off = gather(spec_path, build / "check.json",
                                                       signoff_folder / "report.json", build / "gimfo_fvf.gds",
                                                       signoff_folder / "spec" / "values.csv")
    plots = build / "datasheet_fvf"
    plots.mkdir(parents=True, exist_ok=True)
    revision = commit()

    lines = ["<!-- written by gimfo datasheet fvf from check.json and the sign-off report, do not edit -->", "",
             "# gimfo_fvf", "", *sign_off_lines(sign_off), "",
             "gimfo_fvf is a flipped voltage follower on the IHP SG13G2 1.2 V core devices. It follows a baseband "
             "VGA output one source-gate voltage higher and drives 2 kΩ ∥ 1 pF to ground. Its input device is a PMOS "
             "with its n-well at its source, and a replica branch exports the input level at which the input device "
             "stays saturated.", "", "## Ports", "", "| Port | Direction | Meaning |", "|---|---|---|"]
    lines += [f"| {name} | {direction} | {meaning} |" for name, direction, meaning in ports(ibias_ua)]
    lines += ["", "## Specification", "",
              "Each figure is the worst over the corners of the specification at 0 °C and 85 °C (the predicted and "
              "schematic columns also at 27 °C). The mismatch rows are taken at the typical corner, and each of "
              "their cells gives the number of samples it stands on. Their predictions are made for "
              f"{fvf.PREDICTED_SAMPLES} samples, whatever count the schematic run used.", "",
              "| Row | Limit | Predicted | Schematic | Extracted | Sign-off |", "|---|---|---|---|---|---|"]
    plotted = {}
    for row in rows:
        spec_row = row["row"]
        limit = f"{'≥' if spec_row.sense == 'min' else '≤'} {spec_row.limit:g} {spec_row.unit}"
        kind = " (stretch)" if spec_row.stretch else ""
        lines.append(f"| {spec_row.name}{kind} | {limit} | {cell(fmt(row['predicted'], row['predicted_at']))} | "
                     f"{cell(fmt(row['schematic'], row['schematic_at']))} | "
                     f"{cell(fmt(row['extracted'], row['extracted_at']))} | {cell(row['verdict'])} |")
        if not spec_row.stretch and spec_row.samples is None:
            path, values = corner_plot(row, check, extracted, plots)
            plotted[spec_row.name] = {"path": path, "values": values}
    lines += ["", "| Column | Made by | Mismatch samples | Commit |", "|---|---|---|---|",
              "| Predicted | `gimfo size fvf` on the device tables, predicted again by `gimfo check fvf` | "
              f"{column_samples(rows, 'predicted')} | {revision} |",
              "| Schematic | `gimfo check fvf`, ngspice on the schematic | "
              f"{column_samples(rows, 'schematic')} | {revision} |",
              "| Extracted | `signoff run signoff/fvf.toml`, ngspice on the extracted layout | "
              f"{column_samples(rows, 'extracted')} | {revision} |",
              "", "## Figures against corner and temperature", ""]
    lines += [f"![{name}](datasheet_fvf/{entry['path'].name})" for name, entry in plotted.items()]

    sweeps = frequency_sweeps(signoff_folder / "netlists" / "gimfo_fvf.spice", build / "datasheet_runs")
    lines += ["", "## Gain and noise against frequency", "",
              "On the extracted netlist at the typical corner at 27 °C, the slow corner at 85 °C and the fast corner "
              "at 0 °C.", ""]
    lines += [f"![{path.stem}](datasheet_fvf/{path.name})" for path in sweep_plots(sweeps, plots)]

    path = build / "datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    report(f"wrote {path} and {len(plotted) + 2} plots in {plots}")
    return path, plotted
