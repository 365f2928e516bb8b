import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gimfo.corners import Point
from gimfo.design import DesignError
from gimfo.spec import load_spec
from gimfo.tables import Library
from gimfo.vga import model as vga_model, size as vga_size
from gimfo.vga.cell import load_vga
from gimfo.vga.render import render_vga

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "vga.toml"
TABLES = ROOT / "build" / "lut"
TOLERANCE = 0.15

# figures the model is held to at the start point, as in studies/vga_model.py
FIGURES = ("vga_op.idd_ua", "chain.gain_top_db", "chain.step1_db", "chain.step2_db", "chain.step3_db",
           "chain.span2_db", "chain.span3_db", "chain.bw_min_mhz", "chain.vn_top", "chain.peaking_db",
           "ports.cin_top_pf", "range.range_mv", "range.range_vcm_low_mv")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vga")
    lines = []
    paths = vga_size.size_vga(SPEC, None, folder, TABLES, report=lines.append)
    return folder, paths, lines


@pytest.fixture(scope="module")
def start_predictions(tmp_path_factory):
    spec = load_spec(SPEC)
    grid = vga_model.points(spec)
    library = Library(TABLES, temps=spec.temperatures)
    passives = vga_model.passives_of(grid, tmp_path_factory.mktemp("passives"))
    buffer = vga_model.buffer_predictions(vga_size.BUFFER_DESIGN, vga_size.BUFFER_SPEC, grid, library, passives)
    results, _ = vga_model.predict(load_vga(vga_size.START), spec, grid, library, passives, buffer)
    return {f"{point.corner} {point.temp:g}": figures for point, figures in results.items()}


def test_default_specification_leaves_survivors(sized):
    folder, _, lines = sized
    search = json.loads((folder / "prediction.json").read_text())["search"]
    assert search["candidates"] > 5 * 10 ** 4
    assert 0 < search["survivors"] <= vga_size.SURVIVORS
    assert search["kept"] > 0
    assert "\ncandidates " in "\n".join(lines)


def test_design_point_loads_and_renders(sized, tmp_path):
    folder, paths, _ = sized
    design_path = folder / "design.toml"
    text = design_path.read_text()
    assert text.startswith("# ") and "gimfo size vga" in text.splitlines()[0]
    design = load_vga(design_path)
    assert design.origin == "sizing"
    start = tomllib.loads((vga_size.START).read_text())
    assert list(tomllib.loads(text)["device"]) == list(start["device"])
    assert render_vga(design, tmp_path / "gimfo_vga.spice").read_text().count("\nX") > 50
    assert design_path in paths


def test_every_row_keeps_its_design_margin_as_predicted(sized):
    folder, _, _ = sized
    record = json.loads((folder / "prediction.json").read_text())
    spec = load_spec(SPEC)
    for name, row in spec.rows.items():
        value = record["rows"][name]["value"]
        assert value >= row.margin if row.sense == "min" else value <= row.margin, name
    levels = [point["vcm"] for point in record["points"]]
    low, high = record["window_v"]
    assert low <= min(levels) and max(levels) <= high
    assert vga_size.WINDOW_LIMITS[0] <= low and high <= vga_size.WINDOW_LIMITS[1]


def test_just_past_the_supply_current_names_it(tmp_path):
    # the least current of any candidate is 356.35 uA, and the case holds 356 uA
    with pytest.raises(vga_size.SizingError, match=r"binding row is supply_current, with a best margin of -0\.000"):
        vga_size.size_vga(CASES / "vga_spec_current_past.toml", None, tmp_path, TABLES, report=lambda line: None)


@pytest.mark.parametrize("path", [CASES / "spec_garbled.toml", CASES / "no_such_spec.toml"])
def test_garbled_or_missing_specification_stops(path, tmp_path):
    with pytest.raises(DesignError):
        vga_size.size_vga(path, None, tmp_path, TABLES, report=lambda line: None)


def test_worst_corner_in_both_orders():
    spec = load_spec(SPEC)
    cold, hot = Point("typ", "tt", "typ", "typ", 0.0), Point("slow", "ss", "wcs", "wcs", 85.0)
    for first, second in ((cold, hot), (hot, cold)):
        results = {first: {"chain.gain_top_db": 13.4, "vga_op.idd_ua": 700.0},
                   second: {"chain.gain_top_db": 13.1, "vga_op.idd_ua": 650.0}}
        rows = vga_size.worst_rows(spec, results)
        assert rows["top_gain"] == (13.1, second.label)
        assert rows["supply_current"] == (700.0, first.label)
    for values in (([1.0, 3.0], [2.0, 0.5]), ([2.0, 0.5], [1.0, 3.0])):
        low, _ = vga_size.worst([np.array(v) for v in values], "min")
        high, _ = vga_size.worst([np.array(v) for v in values], "max")
        assert low.tolist() == [1.0, 0.5] and high.tolist() == [2.0, 3.0]


def linear_error(figure, predicted, simulated):
    if figure.endswith("_db") and "error" not in figure:
        return 10 ** ((predicted - simulated) / 20) - 1
    return predicted / simulated - 1


def test_model_against_simulation_at_the_start_point(start_predictions):
    simulated = json.loads((CASES / "vga_start_simulated.json").read_text())
    assert set(simulated) == set(start_predictions)
    misses = []
    for label, figures in simulated.items():
        for figure in FIGURES:
            error = linear_error(figure, start_predictions[label][figure], figures[figure])
            if not abs(error) <= TOLERANCE:
                misses.append(f"{figure} at {label}: {error:+.1%}")
    assert not misses


def test_spans_near_simulation_at_the_start_point(start_predictions):
    simulated = json.loads((CASES / "vga_start_simulated.json").read_text())
    for label, figures in simulated.items():
        for figure in ("chain.span2_db", "chain.span3_db"):
            assert start_predictions[label][figure] == pytest.approx(figures[figure], abs=0.1), (figure, label)
