import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from gimfo import datasheet

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "vga_buffer.toml"
CHECK = ROOT / "tests" / "cases" / "datasheet" / "check.json"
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
    spec, check, record, rows, extracted = datasheet.gather(SPEC, build / "check.json", report / "report.json",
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
