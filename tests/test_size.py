import json
from pathlib import Path

import numpy as np
import pytest

from gimfo import lut
from gimfo.corners import Point, points
from gimfo.fvf import model as fvf, size
from gimfo.passives import Passives
from gimfo.tables import Library
from gimfo.fvf.cell import load_fvf
from gimfo.spec import load_spec

from commands import gimfo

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


def test_default_specification_leaves_survivors(tables, tmp_path):
    spec = load_spec(SPEC)
    grid = points(spec, spec.temperatures)
    sizer = size.Sizer(spec, Library(tables), Passives(grid, tmp_path), report=lambda line: None)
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


def test_prediction_carries_the_drawn_box(sized):
    from gimfo.fvf.layout import predict_box

    folder, _, lines = sized
    record = json.loads((folder / "prediction.json").read_text())
    layout = record["layout"]
    assert layout == predict_box(load_fvf(folder / "design.toml"))
    assert layout["area_um2"] == pytest.approx(layout["width_um"] * layout["height_um"], abs=1e-3)
    assert record["rows"]["area"]["value"] == layout["area_um2"]
    assert any(line.startswith("area ") and f"{layout['area_um2']:.4g}" in line for line in "\n".join(lines).splitlines())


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
    group = size.Candidates({"m1": 0.13, "m2": 0.26, "m3": 0.5, "m6r": 0.5}, np.array([6, 8]), np.array([16.0, 18.0]),
                            np.array([8.0, 8.0]), np.array([0.7, 0.7]), np.array([0.3, 0.3]))
    widths = {}
    cc = np.array([20.0, 20.0])
    quiet = ({"noise.vn_10meg": 6.0, "op.idd_ua": 530.0, "area_um2": 600.0}, group, widths, cc, 0)
    frugal = ({"noise.vn_10meg": 6.5, "op.idd_ua": 480.0, "area_um2": 500.0}, group, widths, cc, 1)
    for objective, best in (("noise", quiet), ("current", frugal), ("area", frugal)):
        assert ranked([quiet, frugal], objective)[0] is best
        assert ranked([frugal, quiet], objective)[0] is best


def test_ranking_of_a_tie_falls_to_the_sizes():
    group = size.Candidates({"m1": 0.13, "m2": 0.26, "m3": 0.5, "m6r": 0.5}, np.array([6, 8]), np.array([16.0, 16.0]),
                            np.array([8.0, 8.0]), np.array([0.7, 0.7]), np.array([0.3, 0.3]))
    figures = {"noise.vn_10meg": 6.0, "op.idd_ua": 530.0, "area_um2": 600.0}
    first, second = (figures, group, {}, np.array([20.0, 20.0]), 0), (figures, group, {}, np.array([20.0, 20.0]), 1)
    assert ranked([first, second], "noise")[0] is first
    assert ranked([second, first], "noise")[0] is first


def test_worst_value_picked_by_the_sense_of_its_row():
    spec = load_spec(SPEC)
    low, high = Point("a", "tt", "typ", "typ", 0.0), Point("b", "tt", "typ", "typ", 85.0)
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


# the v(vcm) window: two rows on one figure, held in their own senses

def window_sizer():
    spec = load_spec(SPEC)
    sizer = size.Sizer.__new__(size.Sizer)
    sizer.spec = spec
    sizer.rows = [row for row in spec.rows.values() if row.name in ("vcm_floor", "vcm_ceiling")]
    return sizer


def test_window_margins_just_past_each_end():
    sizer = window_sizer()
    vcm = np.array([0.299, 0.301, 0.499, 0.501])
    assert sizer.margin_ok({"op.vcm": vcm}).tolist() == [False, True, True, False]


def test_window_takes_each_end_at_its_own_worst_point_in_both_orders():
    sizer = window_sizer()
    low, high = Point("a", "ss", "bcs", "bcs", 0.0), Point("b", "ff", "wcs", "wcs", 85.0)
    for results in ({low: {"op.vcm": np.array([0.31])}, high: {"op.vcm": np.array([0.49])}},
                    {high: {"op.vcm": np.array([0.49])}, low: {"op.vcm": np.array([0.31])}}):
        margins = sizer.margins(results)
        assert margins["vcm_floor"][0] == pytest.approx((0.31 - 0.30) / 0.30)
        assert margins["vcm_ceiling"][0] == pytest.approx((0.50 - 0.49) / 0.50)


@pytest.mark.parametrize("name, change, message", [
    ("vcm_floor", None, "row.vcm_floor: missing"),
    ("vcm_ceiling", {"sense": "min", "limit": 0.2, "margin": 0.25}, "row.vcm_ceiling: expected a max limit"),
    ("vcm_floor", {"figure": "op.vout"}, "row.vcm_floor.figure: expected op.vcm"),
])
def test_specification_without_the_window_is_refused(name, change, message):
    from dataclasses import replace
    from gimfo.design import DesignError
    spec = load_spec(SPEC)
    rows = dict(spec.rows)
    if change is None:
        del rows[name]
    else:
        rows[name] = replace(rows[name], **change)
    with pytest.raises(DesignError, match=message):
        size.sizable(replace(spec, rows=rows))


# the replica's reference diode

def test_diode_voltage_gives_back_its_current(tables, tmp_path):
    design = load_fvf(CASES / "design_point.toml")
    sizes = fvf.Sizes.of(design)
    spec = load_spec(SPEC)
    point = Point("typ", "tt", "typ", "typ", 27.0)
    block = fvf.Block(sizes, point, Library(tables), Passives([point], tmp_path))
    for current in (2e-6, 10e-6, 40e-6):
        gate = block.diode("m6r", np.array([current]))
        assert block.current("m6r", gate, gate)[0] == pytest.approx(current, rel=0.02)


def test_diode_of_mixed_lengths_matches_each_length_alone(tables, tmp_path):
    design = load_fvf(CASES / "design_point.toml")
    point = Point("typ", "tt", "typ", "typ", 27.0)
    passives = Passives([point], tmp_path)
    library = Library(tables)
    alone = []
    for length in (0.13, 1.0):
        sizes = fvf.Sizes.of(design)
        sizes.lengths["m6r"] = length
        alone.append(fvf.Block(sizes, point, library, passives).diode("m6r", np.array([10e-6]))[0])
    assert alone[0] != pytest.approx(alone[1], abs=0.01)
    for order in ((0.13, 1.0), (1.0, 0.13)):
        sizes = fvf.Sizes.of(design)
        sizes.lengths["m6r"] = np.array(order)
        sizes.widths = {name: np.repeat(value, 2) for name, value in sizes.widths.items()}
        mixed = fvf.Block(sizes, point, library, passives).diode("m6r", np.array([10e-6, 10e-6]))
        expected = alone if order == (0.13, 1.0) else alone[::-1]
        assert mixed.tolist() == pytest.approx(expected, abs=1e-9)
