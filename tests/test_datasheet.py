import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from gimfo.fvf import datasheet
from gimfo.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "vga_buffer.toml"
CASES = ROOT / "tests" / "cases" / "datasheet"
CHECK = CASES / "check.json"
SIGNOFF = ROOT / "tests" / "fixtures" / "datasheet"


@pytest.fixture
def tree(tmp_path):
    """A build folder with a check, a layout and a sign-off report written after it."""
    build, report = tmp_path / "build" / "fvf", tmp_path / "build" / "signoff" / "fvf"
    (report / "spec").mkdir(parents=True)
    build.mkdir(parents=True, exist_ok=True)
    shutil.copy(CHECK, build / "check.json")
    library = gdstk.Library()
    library.new_cell("gimfo_fvf").add(gdstk.rectangle((0, 0), (35, 43.5), layer=8))
    library.write_gds(str(build / "gimfo_fvf.gds"))
    shutil.copy(SIGNOFF / "report.json", report / "report.json")
    shutil.copy(SIGNOFF / "values.csv", report / "spec" / "values.csv")
    later = (build / "gimfo_fvf.gds").stat().st_mtime + 10
    os.utime(report / "report.json", (later, later))
    return tmp_path, build, report


def run(tree_root):
    return subprocess.run([sys.executable, "-m", "gimfo.cli", "datasheet", "fvf", "--spec", str(SPEC)],
                          cwd=tree_root, capture_output=True, text=True)


def rewrite(path, record, newer_than=None):
    """Writes a record, as JSON unless it is already text, and dates it after the file newer_than."""
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    if newer_than is not None:
        later = Path(newer_than).stat().st_mtime + 10
        os.utime(path, (later, later))


def edit(path, change, newer_than=None):
    record = json.loads(path.read_text())
    change(record)
    rewrite(path, record, newer_than)


def stopped(result, *parts):
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    for part in parts:
        assert part in result.stderr


def write(tree, monkeypatch):
    """The datasheet written in this process, its frequency sweeps left out as the fixture has no extracted netlist."""
    _, build, report = tree
    monkeypatch.setattr(datasheet, "frequency_sweeps", lambda netlist, folder: {})
    monkeypatch.setattr(datasheet, "sweep_plots", lambda sweeps, folder: [])
    path, _ = datasheet.datasheet_fvf(SPEC, build, report, report=lambda line: None)
    return path.read_text()


def gather_stop(tree):
    """The one line that gather stops with."""
    _, build, report = tree
    with pytest.raises(datasheet.DatasheetError) as stop:
        datasheet.gather(SPEC, build / "check.json", report / "report.json", build / "gimfo_fvf.gds",
                         report / "spec" / "values.csv")
    assert "\n" not in str(stop.value)
    return str(stop.value)


def table(text):
    """The specification table's cells by row name, and the column table's by column."""
    cells = {}
    for line in text.splitlines():
        if line.startswith("| "):
            parts = [part.strip() for part in line.strip("|").split(" | ")]
            cells[parts[0].removesuffix(" (stretch)")] = parts
    return cells


def head(text):
    return text.split("## Ports")[0]


def test_missing_report(tree):
    root, _, report = tree
    (report / "report.json").unlink()
    result = run(root)
    assert result.returncode == 2
    assert "build/signoff/fvf/report.json: missing" in result.stderr


def test_report_older_than_the_layout(tree):
    root, build, report = tree
    earlier = (build / "gimfo_fvf.gds").stat().st_mtime - 10
    os.utime(report / "report.json", (earlier, earlier))
    result = run(root)
    assert result.returncode == 2
    assert "report.json: older than build/fvf/gimfo_fvf.gds" in result.stderr


def test_report_without_a_row(tree):
    root, _, report = tree
    record = json.loads((report / "report.json").read_text())
    record["checks"]["spec"]["items"] = [item for item in record["checks"]["spec"]["items"] if item["name"] != "noise"]
    (report / "report.json").write_text(json.dumps(record))
    later = (root / "build" / "fvf" / "gimfo_fvf.gds").stat().st_mtime + 10
    os.utime(report / "report.json", (later, later))
    result = run(root)
    assert result.returncode == 2
    assert "report.json: the spec section has no row noise" in result.stderr


def test_check_with_a_garbled_figure(tree):
    root, build, _ = tree
    record = json.loads((build / "check.json").read_text())
    record["rows"]["gain"]["simulated"] = "0.93x"
    (build / "check.json").write_text(json.dumps(record))
    result = run(root)
    assert result.returncode == 2
    assert "build/fvf/check.json: rows.gain.simulated: expected a number" in result.stderr


def test_plotted_worst_matches_the_report(tree):
    root, build, report = tree
    spec, check, record, rows, extracted, _ = datasheet.gather(SPEC, build / "check.json", report / "report.json",
                                                               build / "gimfo_fvf.gds", report / "spec" / "values.csv")
    figures = record["checks"]["spec"]["figures"]
    for row in rows:
        spec_row = row["row"]
        if spec_row.stretch or spec_row.samples is not None:
            continue
        _, plotted = datasheet.corner_plot(row, check, extracted, root)
        pick = min if spec_row.sense == "min" else max
        assert pick(plotted["extracted"]) == pytest.approx(figures[f"spec.{spec_row.name}"]["value"], rel=1e-4)
        assert pick(plotted["schematic"]) == pytest.approx(row["schematic"], rel=1e-6)


def test_place_named_by_the_report():
    text = "0.926015 V/V (at least 0.9) at fast_slow_passives temp=85; 10 values from 0.92602 to 0.93286"
    assert datasheet.extracted_where(text) == "fast_slow_passives temp=85"
    assert datasheet.extracted_where("no place") == ""


# wrong types

@pytest.mark.parametrize("record", [["PASS"], "PASS"])
def test_report_not_an_object(tree, record):
    root, build, report = tree
    rewrite(report / "report.json", json.dumps(record), build / "gimfo_fvf.gds")
    stopped(run(root), "build/signoff/fvf/report.json: top level: expected an object, found ")


def test_check_not_an_object(tree):
    root, build, _ = tree
    (build / "check.json").write_text("[1, 2]")
    stopped(run(root), "build/fvf/check.json: top level: expected an object, found a list")


@pytest.mark.parametrize("name", ["build/signoff/fvf/report.json", "build/fvf/check.json"])
def test_input_is_a_directory(tree, name):
    root, _, _ = tree
    (root / name).unlink()
    (root / name).mkdir()
    stopped(run(root), f"{name}: a directory")


def set_in(record, keys, value):
    for key in keys[:-1]:
        record = record[key]
    record[keys[-1]] = value


@pytest.mark.parametrize("name, keys, value, says", [
    ("report", ["verdict"], 3, "report.json: verdict: expected a string, found the number 3"),
    ("report", ["checks"], [], "report.json: checks: expected an object, found a list"),
    ("report", ["checks", "spec", "items"], {}, "report.json: checks.spec.items: expected a list, found an object"),
    ("report", ["checks", "spec", "items", 0, "text"], 0.9,
     "report.json: checks.spec.items[0].text: expected a string"),
    ("report", ["checks", "drc", "items", 0], "pass", "report.json: checks.drc.items[0]: expected an object"),
    ("report", ["checks", "spec", "notes", 0], None, "report.json: checks.spec.notes[0]: expected a string"),
    ("report", ["checks", "spec", "figures", "spec.gain"], 0.93,
     "report.json: checks.spec.figures.spec.gain: expected an object"),
    ("report", ["checks", "spec", "figures", "spec.gain", "value"], "0.93",
     "report.json: checks.spec.figures.spec.gain.value: expected a number"),
    ("check", ["rows"], [], "check.json: rows: expected an object, found a list"),
    ("check", ["rows", "gain"], 0.93, "check.json: rows.gain: expected an object"),
    ("check", ["rows", "gain", "simulated_at"], 85, "check.json: rows.gain.simulated_at: expected a string"),
    ("check", ["samples"], "300", "check.json: samples: expected a whole number"),
    ("check", ["points"], {}, "check.json: points: expected a list"),
    ("check", ["points", 0, "simulated"], [], "check.json: points[0].simulated: expected an object"),
    ("check", ["points", 0, "predicted", "ac.gain"], "high",
     "check.json: points[0].predicted.ac.gain: expected a number"),
])
def test_wrong_type_inside(tree, name, keys, value, says):
    _, build, report = tree
    path = report / "report.json" if name == "report" else build / "check.json"
    edit(path, lambda record: set_in(record, keys, value), build / "gimfo_fvf.gds")
    message = gather_stop(tree)
    assert message.startswith(str(path))
    assert says in message


# verdicts

@pytest.mark.parametrize("verdict", ["FAIL", "ERROR"])
def test_failed_verdict_stops(tree, verdict):
    root, build, report = tree

    def fail(record):
        record["verdict"] = verdict
        record["checks"]["spec"]["status"] = "fail"
        record["checks"]["spec"]["items"][1]["status"] = "fail"

    edit(report / "report.json", fail, build / "gimfo_fvf.gds")
    stopped(run(root), f"build/signoff/fvf/report.json: verdict: SIGNOFF {verdict}", "failed checks: spec")
    assert not (build / "datasheet.md").exists()


OPEN_ITEMS = {("spec", "span_mismatch"): "the layout's span under mismatch waits for the wider replica",
              ("lvs", "gimfo_fvf"): "tool: the substrate tie is read as a second port"}


def opened(record):
    record["verdict"] = "OPEN"
    for (check, name), reason in OPEN_ITEMS.items():
        record["checks"][check]["status"] = "open"
        item = next(item for item in record["checks"][check]["items"] if item["name"] == name)
        item.update(status="fail", pending=reason)


def test_open_verdict_is_written_and_named(tree, monkeypatch):
    _, build, report = tree
    edit(report / "report.json", opened, build / "gimfo_fvf.gds")
    text = write(tree, monkeypatch)
    top = head(text)
    assert "SIGNOFF OPEN" in top
    assert "not signed off" in top
    assert "SIGNOFF PASS" in top
    cells = table(top)
    for (check, name), reason in OPEN_ITEMS.items():
        assert cells[check][1] == name
        assert cells[check][2] == "fail"
        assert cells[check][4] == reason
    assert table(text)["span_mismatch"][5] == "open"


def test_pass_verdict_says_signed_off(tree, monkeypatch):
    text = write(tree, monkeypatch)
    top = head(text)
    assert "gave the verdict SIGNOFF PASS, so gimfo_fvf is signed off." in top
    assert "not signed off" not in text
    assert "| Check |" not in text


def test_open_verdict_without_open_items_stops(tree):
    _, build, report = tree
    edit(report / "report.json", lambda record: record.update(verdict="OPEN"), build / "gimfo_fvf.gds")
    assert "report.json: verdict: OPEN, yet no item stands on the pending list" in gather_stop(tree)


# sample counts

@pytest.mark.parametrize("schematic, extracted", [(300, 30), (30, 300)])
def test_each_column_names_its_sample_count(tree, monkeypatch, schematic, extracted):
    _, build, report = tree
    expected = load_spec(SPEC).rows["gain_mismatch"].samples

    def check_run(record):
        record["samples"] = schematic
        for entry in record["rows"].values():
            entry["prediction_at"] = entry["prediction_at"].replace("30 samples", f"{schematic} samples")
            entry["simulated_at"] = entry["simulated_at"].replace("30 samples", f"{schematic} samples")

    def signoff_run(record):
        spec = record["checks"]["spec"]
        for item in spec["items"]:
            item["text"] = item["text"].replace("; 30 values", f"; {extracted} values")
        spec["notes"] = [note.replace("sigma of 30 samples", f"sigma of {extracted} samples") for note in spec["notes"]]

    edit(build / "check.json", check_run)
    edit(report / "report.json", signoff_run, build / "gimfo_fvf.gds")
    text = write(tree, monkeypatch)
    cells = table(text)
    for name in ("gain_mismatch", "span_mismatch"):
        assert cells[name][2].endswith(f"({expected} samples)")
        assert cells[name][3].endswith(f", the worst of {schematic})")
        assert cells[name][4].endswith(f", the worst of {extracted})")
    assert cells["level_shift_sigma"][2].endswith(f"({expected} samples)")
    assert cells["level_shift_sigma"][3].endswith(f"(sigma of {schematic} samples)")
    assert cells["level_shift_sigma"][4].endswith(f"(sigma of {extracted} samples)")
    assert cells["Predicted"][2] == str(expected)
    assert cells["Schematic"][2] == str(schematic)
    assert cells["Extracted"][2] == str(extracted)


# garbled and missing inputs

@pytest.mark.parametrize("name, says", [
    ("build/signoff/fvf/report.json", "build/signoff/fvf/report.json: not valid JSON"),
    ("build/fvf/check.json", "build/fvf/check.json: not valid JSON"),
])
def test_garbled_input(tree, name, says):
    root, build, _ = tree
    rewrite(root / name, (CASES / "garbled.json").read_text(), build / "gimfo_fvf.gds")
    stopped(run(root), says)


@pytest.mark.parametrize("name, says", [
    ("build/fvf/check.json", "build/fvf/check.json: missing, written by `gimfo check fvf`"),
    ("build/signoff/fvf/spec/values.csv", "build/signoff/fvf/spec/values.csv: missing"),
])
def test_missing_input(tree, name, says):
    root, _, _ = tree
    (root / name).unlink()
    stopped(run(root), says)


def test_garbled_corner_in_the_values(tree):
    _, _, report = tree
    path = report / "spec" / "values.csv"
    path.write_text(path.read_text().replace(" temp=85", " temp=hot", 1))
    assert "values.csv: row gain: garbled value '0.929605' at 'typ temp=hot'" in gather_stop(tree)


def sampled_at_a_corner(path, label):
    rows = [f"vcm_floor_mismatch,slow_fast_passives temp=0 sample {label},0.3{k}1,V,layout" for k in range(3)]
    path.write_text(path.read_text().rstrip("\n") + "\n" + "\n".join(rows) + "\n")


def test_samples_at_a_corner_are_no_corner_points(tree):
    _, build, report = tree
    path = report / "spec" / "values.csv"
    sampled_at_a_corner(path, "1")
    values = datasheet.extracted_values(path)
    assert "vcm_floor_mismatch" not in values
    assert values["gain"][("typ", 85.0)] == pytest.approx(0.929605)


def test_garbled_sample_at_a_corner(tree):
    _, _, report = tree
    sampled_at_a_corner(report / "spec" / "values.csv", "one")
    assert "values.csv: row vcm_floor_mismatch: garbled value '0.301' at 'slow_fast_passives temp=0 sample one'" \
        in gather_stop(tree)



def test_a_row_at_a_parameter_of_its_own(tree):
    _, _, report = tree
    path = report / "spec" / "values.csv"
    path.write_text(path.read_text().rstrip("\n") + "\npeaking_vga,typ rsource=1.8k temp=85,0.21,dB,layout\n")
    assert datasheet.extracted_values(path)["peaking_vga"] == {("typ", 85.0): pytest.approx(0.21)}


def test_two_values_of_a_row_at_one_point(tree):
    _, _, report = tree
    path = report / "spec" / "values.csv"
    rows = ["peaking_vga,typ rsource=1.8k temp=85,0.21,dB,layout", "peaking_vga,typ rsource=2.2k temp=85,0.35,dB,layout"]
    path.write_text(path.read_text().rstrip("\n") + "\n" + "\n".join(rows) + "\n")
    assert "values.csv: row peaking_vga: two values at typ 85 degC" in gather_stop(tree)
