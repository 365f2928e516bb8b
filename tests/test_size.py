import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gimfo import fvf, lut, size
from gimfo.design import load_fvf
from gimfo.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "vga_buffer.toml"


@pytest.fixture(scope="session")
def tables():
    # the default tables, kept by header when make has built them already
    folder = ROOT / "build" / "lut"
    lut.build(list(lut.DEVICES), list(lut.DEFAULT_LENGTHS), list(lut.DEFAULT_CORNERS), list(lut.DEFAULT_TEMPS),
              folder, report=lambda line: None)
    return folder


@pytest.fixture(scope="session")
def sized(tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fvf")
    lines = []
    paths = size.size_fvf(SPEC, "noise", folder, tables, report=lines.append)
    return folder, paths, lines


def gimfo(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "gimfo.cli", *arguments], cwd=cwd, capture_output=True, text=True)


def test_default_specification_leaves_survivors(tables, tmp_path):
    spec = load_spec(SPEC)
    grid = fvf.points(spec, spec.temperatures)
    sizer = size.Sizer(spec, fvf.Library(tables), fvf.Passives(grid, tmp_path), report=lambda line: None)
    kept, count = sizer.screen()
    assert count > 10 ** 5
    assert sum(len(group) for group, _, _ in kept) > 0


def test_sized_design_point_can_be_drawn(sized):
    folder, paths, _ = sized
    design = load_fvf(folder / "design.toml")
    assert design.origin == "sizing"
    for device in design.mos():
        assert device.w_um >= 0.3
        assert abs(device.w_um * 100 - round(device.w_um * 100)) < 1e-6, device.name
    m1, m1r = design.devices["m1"], design.devices["m1r"]
    assert (m1r.w_um, m1r.l_um, m1r.fingers) == (m1.w_um, m1.l_um, 1)
    assert design.devices["m3"].units == m1.fingers


def test_sized_design_keeps_its_margins(sized):
    folder, _, lines = sized
    record = json.loads((folder / "prediction.json").read_text())
    spec = load_spec(SPEC)
    for name, row in spec.rows.items():
        if row.stretch or row.margin is None:
            continue
        value = record["rows"][name]["value"]
        assert (value >= row.margin) if row.sense == "min" else (value <= row.margin), name
    assert record["rows"]["phase_margin"]["value"] >= size.PHASE_MARGIN_GOAL
    assert len(record["points"]) == len(spec.corners) * len(spec.temperatures)
    assert record["search"]["candidates"] > 10 ** 5
    assert any(line.startswith("row ") for line in lines)


def test_netlist_and_probe_variant_are_rendered(sized):
    folder, _, _ = sized
    netlist = (folder / "gimfo_fvf.spice").read_text()
    probe = (folder / "gimfo_fvf_probe.spice").read_text()
    assert ".subckt gimfo_fvf vdd vss in out ibias vcm\n" in netlist
    assert ".subckt gimfo_fvf_probe vdd vss in out ibias vcm x xg\n" in probe
    assert "\nXM2 out x vdd vdd " in netlist and "\nXM2 out xg vdd vdd " in probe
    assert netlist.count("\nX") == probe.count("\nX")


def ranked(candidates, objective):
    return sorted(candidates, key=lambda item: size.ranking(item[0], objective, *item[1:]))


def test_ranking_of_an_unequal_pair_in_both_orders():
    group = size.Candidates({"m1": 0.13, "m2": 0.26, "m3": 0.5}, np.array([6, 8]), np.array([16.0, 18.0]),
                            np.array([8.0, 8.0]), np.array([0.7, 0.7]), np.array([0.3, 0.3]))
    widths = {}
    cc = np.array([20.0, 20.0])
    quiet = ({"noise.vn_10meg": 6.0, "op.idd_ua": 530.0, "area_um2": 600.0}, group, widths, cc, 0)
    frugal = ({"noise.vn_10meg": 6.5, "op.idd_ua": 480.0, "area_um2": 500.0}, group, widths, cc, 1)
    for objective, best in (("noise", quiet), ("current", frugal), ("area", frugal)):
        assert ranked([quiet, frugal], objective)[0] is best
        assert ranked([frugal, quiet], objective)[0] is best


def test_ranking_of_a_tie_falls_to_the_sizes():
    group = size.Candidates({"m1": 0.13, "m2": 0.26, "m3": 0.5}, np.array([6, 8]), np.array([16.0, 16.0]),
                            np.array([8.0, 8.0]), np.array([0.7, 0.7]), np.array([0.3, 0.3]))
    figures = {"noise.vn_10meg": 6.0, "op.idd_ua": 530.0, "area_um2": 600.0}
    first, second = (figures, group, {}, np.array([20.0, 20.0]), 0), (figures, group, {}, np.array([20.0, 20.0]), 1)
    assert ranked([first, second], "noise")[0] is first
    assert ranked([second, first], "noise")[0] is first


def test_worst_value_picked_by_the_sense_of_its_row():
    spec = load_spec(SPEC)
    low, high = fvf.Point("a", "tt", "typ", "typ", 0.0), fvf.Point("b", "tt", "typ", "typ", 85.0)
    for results in ({low: {"ac.gain": 0.95, "op.idd_ua": 500.0, "stb.pm_deg": 70.0},
                     high: {"ac.gain": 0.93, "op.idd_ua": 520.0, "stb.pm_deg": 65.0}},
                    {high: {"ac.gain": 0.93, "op.idd_ua": 520.0, "stb.pm_deg": 65.0},
                     low: {"ac.gain": 0.95, "op.idd_ua": 500.0, "stb.pm_deg": 70.0}}):
        rows = size.worst_of(results, {}, spec)
        assert rows["gain"] == (0.93, "b 85 degC")
        assert rows["supply_current"] == (520.0, "b 85 degC")
        assert rows["phase_margin"] == (65.0, "b 85 degC")


@pytest.mark.parametrize("case, message", [
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_no_margin.toml", "margin: missing"),
    ("spec_bad_unit.toml", "can't read the unit"),
])
def test_bad_specification(tmp_path, case, message):
    run = gimfo("size", "fvf", "--spec", str(CASES / case), cwd=tmp_path)
    assert run.returncode == 2
    assert str(CASES / case) in run.stderr and message in run.stderr
    assert "Traceback" not in run.stderr


def test_missing_tables_name_their_command(tmp_path):
    run = gimfo("size", "fvf", "--spec", str(SPEC), "--tables", str(tmp_path / "nowhere"), cwd=tmp_path)
    assert run.returncode == 2
    assert "missing table, built by `gimfo lut --device" in run.stderr
    assert "Traceback" not in run.stderr


def test_unmeetable_specification_names_its_binding_row(tables, tmp_path):
    # the supply-current limit just past what any candidate reaches at the typical corner
    run = gimfo("size", "fvf", "--spec", str(CASES / "spec_unmeetable.toml"), "--tables", str(tables), cwd=tmp_path)
    assert run.returncode == 2
    assert "binding row is supply_current" in run.stderr
    assert "best margin" in run.stderr
    assert not (tmp_path / "build" / "fvf" / "design.toml").exists()
