import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gimfo.fvf.cell import load_fvf
from gimfo.fvf.layout import build_fvf
from gimfo.fvf.render import render_fvf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "structure"
PLACE = re.compile(r"^(\S+)  (.+?)  \((\S+), (\S+)\) to \((\S+), (\S+)\)  (.*)$", re.M)
BOTH_DUMMIES = "dummies at both ends of the nmos row at y 0.000 um"


@pytest.fixture(scope="module")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a python that has the klayout module")
    if subprocess.run([path, "-c", "import klayout.db"], capture_output=True).returncode != 0:
        pytest.fail(f"PYTHON_EXE={path} has no klayout module")
    return path


def check(python_exe, *args):
    command = [python_exe, "-m", "gimfo.rules.structure", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def worst(run):
    return dict(re.findall(r"^(\S+)  worst  (.*)$", run.stdout, re.M))


def places(run):
    found = PLACE.findall(run.stdout)
    return [(rule, what, *(round(float(value), 3) for value in box), detail) for rule, what, *box, detail in found]


def test_drawn_cases_match_script(tmp_path):
    subprocess.run([sys.executable, str(CASES / "draw.py"), str(tmp_path)], check=True)
    drawn = sorted(path.name for path in tmp_path.iterdir())
    assert drawn == sorted(path.name for path in CASES.iterdir() if path.suffix in (".gds2", ".spice"))
    for name in drawn:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


@pytest.mark.parametrize("case, dummy, centroid", [
    ("row_ok", BOTH_DUMMIES, "0.0000 um between the M3 and M4 centroids (at most 0.001 um), 2 M3 and 2 M4 units"),
    ("cc_exact", BOTH_DUMMIES, "0.0000 um between the M3 and M4 centroids (at most 0.001 um), 6 M3 and 2 M4 units, "
                               "M3 M3 M4 M3 M3 M4 M3 M3"),
    ("cc_at_tolerance", BOTH_DUMMIES, "0.0010 um between"),
])
def test_passing_case(python_exe, case, dummy, centroid):
    run = check(python_exe, CASES / f"{case}.gds2")
    assert run.returncode == 0, run.stdout + run.stderr
    assert worst(run)["DUMMY"].startswith(dummy)
    assert worst(run)["CENTROID"].startswith(centroid)
    assert places(run) == []
    assert run.stdout.splitlines()[-1] == "PASS"


# the row's units stand at a pitch of 1.6 um, each 1.2 um wide and 1 um high
@pytest.mark.parametrize("case, rule, what, left, detail", [
    ("no_left_ab", "DUMMY", "left end", 0.0, "not a dummy: gate on ibf, source and drain on vcm and vss"),
    ("no_right_ab", "DUMMY", "right end", 8.0, "not a dummy: gate on ibf, source and drain on vcm and vss"),
    ("dummy_gate_open", "DUMMY", "left end", 0.0, "not a dummy: gate on an unlabelled net, source and drain on vss"),
    ("dummy_gate_ibf", "DUMMY", "right end", 8.0, "not a dummy: gate on ibf, source and drain on vss"),
    ("cc_split", "CENTROID", "in the group", 4.8, "not a mirror unit: gate on ibf, source and drain on vcm and vss"),
])
def test_failing_unit(python_exe, case, rule, what, left, detail):
    run = check(python_exe, CASES / f"{case}.gds2")
    assert run.returncode == 1, run.stdout + run.stderr
    assert places(run) == [(rule, what, left, 0.0, round(left + 1.2, 3), 1.0, detail)]
    assert run.stdout.splitlines()[-1] == "FAIL  1 violation"


@pytest.mark.parametrize("pair, end", [
    (("no_left_ab", "no_left_ba"), "left"),
    (("no_right_ab", "no_right_ba"), "right"),
])
def test_missing_dummy_in_either_order(python_exe, pair, end):
    runs = [check(python_exe, CASES / f"{case}.gds2") for case in pair]
    for run in runs:
        assert run.returncode == 1
        assert worst(run)["DUMMY"] == f"no dummy at the {end} end of the nmos row at y 0.000 um (6 units)"
        assert worst(run)["CENTROID"].startswith("0.0000 um between")
    assert runs[0].stdout == runs[1].stdout


def test_mirror_shifted_by_one_unit(python_exe):
    run = check(python_exe, CASES / "cc_shifted.gds2")
    assert run.returncode == 1
    group = (1.6, 0.0, 14.0, 1.0)
    assert places(run) == [
        ("CENTROID", "pattern", *group, "M3 M3 M3 M4 M3 M3 M4 M3 is not mirror-symmetric"),
        ("CENTROID", "centroids", *group,
         "M4 at x 9.4000 um, M3 at x 7.2667 um, 2.1333 um apart (at most 0.001 um)"),
    ]
    assert worst(run)["DUMMY"].startswith(BOTH_DUMMIES)
    assert run.stdout.splitlines()[-1] == "FAIL  2 violations"


def test_centroid_just_past_tolerance(python_exe):
    # the second M4 unit drawn 3 nm right moves the M4 centroid 1.5 nm
    run = check(python_exe, CASES / "cc_past_tolerance.gds2")
    assert run.returncode == 1
    assert places(run) == [("CENTROID", "centroids", 1.6, 0.0, 14.0, 1.0,
                            "M4 at x 7.8015 um, M3 at x 7.8000 um, 0.0015 um apart (at most 0.001 um)")]
    assert worst(run)["CENTROID"].startswith("0.0015 um between the M3 and M4 centroids (at most 0.001 um)")

    run = check(python_exe, CASES / "cc_past_tolerance.gds2", "--tolerance", "0.002")
    assert run.returncode == 0
    assert worst(run)["CENTROID"].startswith("0.0015 um between the M3 and M4 centroids (at most 0.002 um)")


def test_counts_against_netlist(python_exe):
    run = check(python_exe, CASES / "cc_exact.gds2", "--netlist", CASES / "cc_exact.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    run = check(python_exe, CASES / "cc_exact.gds2", "--netlist", CASES / "cc_count.spice")
    assert run.returncode == 1
    assert places(run) == [("CENTROID", "M3 count", 1.6, 0.0, 14.0, 1.0, "6 M3 units drawn, the netlist has 7")]


@pytest.mark.parametrize("args, reason", [
    (["absent.gds2"], "does not exist"),
    (["empty.gds2"], "holds no cells"),
    (["garbled.gds2"], "can't read"),
    (["no_vss_label.gds2"], "no label vss on metal in top cell no_vss_label"),
    (["no_mirror.gds2"], "holds a unit of the mirror (M3 or M4)"),
    (["row_ok.gds2", "--netlist", "absent.spice"], "can't read the netlist"),
])
def test_bad_input(python_exe, args, reason):
    run = check(python_exe, CASES / args[0], *[CASES / arg if arg.endswith(".spice") else arg for arg in args[1:]])
    assert run.returncode == 2
    assert reason in run.stderr
    assert run.stdout == ""


def test_zero_byte_file(python_exe, tmp_path):
    path = tmp_path / "zero.gds2"
    path.touch()
    run = check(python_exe, path)
    assert run.returncode == 2 and "can't read" in run.stderr


def test_built_layout_passes(python_exe, tmp_path):
    design = load_fvf(ROOT / "tests" / "cases" / "design_point.toml")
    layout = next(path for path in build_fvf(design, tmp_path) if path.name == "gimfo_fvf.gds")
    netlist = render_fvf(design, tmp_path / "gimfo_fvf.spice")
    run = check(python_exe, layout, "--netlist", netlist)
    assert run.returncode == 0, run.stdout + run.stderr
    assert worst(run)["DUMMY"].startswith("dummies at both ends of the nmos row")
    m3, m4 = design.devices["m3"].units, design.devices["m4"].units
    assert f"0.0000 um between the M3 and M4 centroids (at most 0.001 um), {m3} M3 and {m4} M4 units" in run.stdout
