import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = KIT / "libs.tech" / "klayout" / "tech" / "drc"
PLACE = re.compile(r"^(\S+)  (\S+(?: area)?)  \((\S+), (\S+)\) to \((\S+), (\S+)\)$", re.M)


@pytest.fixture(scope="module")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a python that has the klayout module")
    if subprocess.run([path, "-c", "import klayout.db"], capture_output=True).returncode != 0:
        pytest.fail(f"PYTHON_EXE={path} has no klayout module")
    return path


def measure(python_exe, *args, env=None):
    command = [python_exe, "-m", "gimfo.rules.measure", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def worst(run):
    return dict(re.findall(r"^(\S+)  worst  (.*)$", run.stdout, re.M))


def places(run):
    found = PLACE.findall(run.stdout)
    return {(rule, layer, *(round(float(value), 3) for value in box)) for rule, layer, *box in found}


def test_drawn_cases_match_script(tmp_path):
    subprocess.run([sys.executable, str(CASES / "draw.py"), str(tmp_path)], check=True)
    drawn = sorted(path.name for path in tmp_path.iterdir())
    assert drawn == sorted(path.name for path in CASES.glob("*.gds2"))
    for name in drawn:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


@pytest.mark.parametrize("case, status, rule, figure", [
    ("lu_near", 0, "LU.b", "19.900 um"),
    ("lu_far", 1, "LU.b", "20.100 um"),
    ("lu_beyond", 1, "LU.b", "21.100 um"),
    ("lu_diagonal", 0, "LU.b", "19.898 um"),
    ("lu_in_well", 0, "LU.b", "none found"),
    ("lu_under_gate", 1, "LU.b", "no substrate tie"),
    ("m1e_0215", 1, "M1.e", "0.215 um on Metal1"),
    ("m1e_0220", 0, "M1.e", "0.220 um on Metal1"),
    ("m1e_narrow", 0, "M1.e", "none found"),
    ("m1e_short", 0, "M1.e", "none found"),
    ("m1e_both_wide", 1, "M1.e", "0.215 um on Metal1"),
    ("m1f_0590", 1, "M1.f", "0.590 um on Metal1"),
    ("m1f_0600", 0, "M1.f", "0.600 um on Metal1"),
    ("m3e_0235", 1, "Mn.e", "0.235 um on Metal3"),
    ("m3e_0240", 0, "Mn.e", "0.240 um on Metal3"),
    ("m3e_narrow", 0, "Mn.e", "none found"),
    ("m3e_short", 0, "Mn.e", "none found"),
    ("m5f_0590", 1, "Mn.f", "0.590 um on Metal5"),
    ("m5f_0600", 0, "Mn.f", "0.600 um on Metal5"),
    ("tm2_4995", 1, "TM2.bR", "4.995 um on TopMetal2"),
    ("tm2_5000", 0, "TM2.bR", "5.000 um on TopMetal2"),
    ("tm2_inductor", 0, "TM2.bR", "none found"),
])
def test_drawn_case(python_exe, case, status, rule, figure):
    run = measure(python_exe, CASES / f"{case}.gds2")
    assert run.returncode == status, run.stdout + run.stderr
    assert worst(run)[rule].startswith(figure)
    found = {place[0] for place in places(run)}
    assert found == ({rule} if status else set())
    assert run.stdout.splitlines()[-1] == ("FAIL  1 violation" if status else "PASS")


@pytest.mark.parametrize("pair, rule, figure", [
    (("lu_order_ab", "lu_order_ba"), "LU.b", "23.000 um"),
    (("m1e_order_ab", "m1e_order_ba"), "M1.e", "0.200 um on Metal1"),
])
def test_worst_of_two_in_either_order(python_exe, pair, rule, figure):
    runs = [measure(python_exe, CASES / f"{case}.gds2") for case in pair]
    for run in runs:
        assert run.returncode == 1
        assert worst(run)[rule].startswith(figure)
        assert run.stdout.splitlines()[-1] == "FAIL  2 violations"
    assert places(runs[0]) == places(runs[1])


def test_worst_names_the_good_side_of_its_limit(python_exe):
    run = measure(python_exe, CASES / "m1f_0600.gds2")
    assert worst(run)["M1.f"] == "0.600 um on Metal1 (at least 0.6 um)"
    run = measure(python_exe, CASES / "lu_order_ab.gds2")
    assert worst(run)["LU.b"].endswith("(at most 20 um)")


def test_top_cell_by_name(python_exe):
    run = measure(python_exe, CASES / "two_tops.gds2", "--top", "first")
    assert run.returncode == 0
    assert all(figure.startswith("none found") for figure in worst(run).values())


@pytest.mark.parametrize("args, reason", [
    (["absent.gds2"], "does not exist"),
    (["empty.gds2"], "holds no cells"),
    (["blank.gds2"], "holds no shapes"),
    (["garbled.gds2"], "can't read"),
    (["two_tops.gds2"], "has 2 top cells (first, second)"),
    (["two_tops.gds2", "--top", "third"], "has no cell third"),
])
def test_bad_input(python_exe, args, reason):
    run = measure(python_exe, CASES / args[0], *args[1:])
    assert run.returncode == 2
    assert reason in run.stderr and str(CASES / args[0]) in run.stderr
    assert run.stdout == ""


def test_zero_byte_file(python_exe, tmp_path):
    path = tmp_path / "zero.gds2"
    path.touch()
    run = measure(python_exe, path)
    assert run.returncode == 2 and "can't read" in run.stderr


def test_layer_map_unresolved(python_exe, tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    cells = Path("libs.tech/klayout/python/sg13g2_pycell_lib")
    (kit / cells).mkdir(parents=True)
    for name in ("sg13g2_tech.json", "sg13g2_tech_mod.json"):
        shutil.copy(KIT / cells / name, kit / cells / name)
    tree = ElementTree.parse(KIT / "libs.tech/klayout/tech/sg13g2.lyp")
    root = tree.getroot()
    for entry in root.findall("properties"):
        if entry.findtext("name") == "Metal3.drawing":
            root.remove(entry)
    (kit / "libs.tech/klayout/tech").mkdir(parents=True)
    tree.write(kit / "libs.tech/klayout/tech/sg13g2.lyp")

    run = measure(python_exe, CASES / "m1e_0215.gds2", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert run.returncode == 2
    assert "does not resolve Metal3.drawing" in run.stderr


# the kit's deck names the Metal2 to Metal5 rules by layer, M3.e for Mn.e on Metal3
DECK_CASES = [
    ("lu_near", "latchup"), ("lu_beyond", "latchup"),
    ("m1e_0220", "metal1"), ("m1e_0215", "metal1"),
    ("m1f_0600", "metal1"), ("m1f_0590", "metal1"),
    ("m3e_0240", "metaln"), ("m3e_0235", "metaln"),
    ("m5f_0600", "metaln"), ("m5f_0590", "metaln"),
    ("tm2_5000", "topmetal2"), ("tm2_4995", "topmetal2"),
]


def deck_places(python_exe, case, table, folder):
    command = [python_exe, str(DECK / "run_drc.py"), f"--path={CASES / case}.gds2", f"--table={table}",
               f"--run_dir={folder}", "--density_thr=1"]
    subprocess.run(command, cwd=DECK, capture_output=True, text=True)
    reports = list(folder.glob("*.lyrdb"))
    assert len(reports) == 1, f"the kit's deck wrote no report for {case}"
    found = set()
    for item in ElementTree.parse(reports[0]).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        numbers = [float(value) for value in re.findall(r"-?[0-9.]+", item.findtext("values/value").split(":", 1)[1])]
        xs, ys = numbers[0::2], numbers[1::2]
        found.add((rule, *(round(value, 3) for value in (min(xs), min(ys), max(xs), max(ys)))))
    return found


@pytest.fixture(scope="module")
def deck(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {case: pool.submit(deck_places, python_exe, case, table, folder / case) for case, table in DECK_CASES}
    return {case: run.result() for case, run in runs.items()}


@pytest.mark.parametrize("case", [case for case, _ in DECK_CASES])
def test_same_as_kit_deck(python_exe, deck, case):
    run = measure(python_exe, CASES / f"{case}.gds2")
    ours = set()
    for rule, layer, *box in places(run):
        if rule.startswith("Mn."):
            rule = rule.replace("Mn", f"M{layer[-1]}")
        ours.add((rule, *box))
    assert ours == deck[case]
