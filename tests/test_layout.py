import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from gimfo import kit
from gimfo.design import DesignError, um
from gimfo.fvf.cell import FVF_PORTS, load_fvf
from gimfo.fvf.layout import build_fvf, predict_box, requests
from gimfo.layout import draw_pcells
from gimfo.layout.assemble import Footprint, centroid_order, mos_cell, resistor_cell, union
from gimfo.layout.predict import ModelError, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
METALS = {8, 10, 30, 50, 67, 126, 134}


def layout(design, folder):
    command = [sys.executable, "-m", "gimfo.cli", "layout", "fvf", "--design", str(design)]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def design():
    return load_fvf(ROOT / "tests" / "cases" / "design_point.toml")


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fvf")
    paths = build_fvf(design, folder)
    assert all(path.exists() for path in paths)
    devices, cell = (path for path in paths if path.suffix == ".gds")
    return gdstk.read_gds(str(devices)), gdstk.read_gds(str(cell))


@pytest.mark.parametrize("case, reason", [
    ("absent.toml", "can't read"),
    ("fvf_garbled.toml", "device.m2.w_um"),
])
def test_bad_design_point(tmp_path, case, reason):
    path = CASES / case
    run = layout(path, tmp_path)
    assert run.returncode == 2
    assert str(path) in run.stderr and reason in run.stderr
    assert not (tmp_path / "build").exists()


def test_mirror_about_common_centroid():
    order = centroid_order("m3", "m4", 10, 2)
    assert order.count("m3") == 10 and order.count("m4") == 2
    for role in ("m3", "m4"):
        spots = [k for k, name in enumerate(order) if name == role]
        assert sum(spots) / len(spots) == (len(order) - 1) / 2


def test_devices_without_context_cell(built, design):
    devices, _ = built
    names = [cell.name for cell in devices.cells]
    assert "$$$CONTEXT_INFO$$$" not in names
    wanted = {mos_cell(device) for device in design.mos()}
    wanted.add(resistor_cell(design.devices["rf"]))
    assert wanted | {"ptap", "ntap", "cmim"} <= set(names)


def test_every_device_placed(built, design):
    _, cell = built
    top = cell.top_level()[0]
    placed = {}
    for reference in top.references:
        placed[reference.cell.name] = placed.get(reference.cell.name, 0) + 1

    # the two dummies at the row ends are copies of an m3 unit
    wanted = {mos_cell(design.devices["m3"]): 2}
    for device in design.mos():
        wanted[mos_cell(device)] = wanted.get(mos_cell(device), 0) + device.units
    wanted[resistor_cell(design.devices["rf"])] = 1
    wanted["cmim"] = 1
    assert {name: placed.get(name, 0) for name in wanted} == wanted


def test_rf_is_the_only_resistor(built, design):
    devices, _ = built
    assert [cell.name for cell in devices.cells if cell.name.startswith("rppd")] == [
        resistor_cell(design.devices["rf"])]


def test_m6r_in_the_m1r_well(built, design):
    _, cell = built
    top = cell.top_level()[0]
    wells = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (31, 0)]

    def well_of(name):
        found = set()
        for reference in top.references:
            if reference.cell.name != mos_cell(design.devices[name]):
                continue
            for activ in reference.get_polygons(layer=1, datatype=0):
                (x0, y0), (x1, y1) = activ.bounding_box()
                found |= {k for k, ((u0, v0), (u1, v1)) in enumerate(wells)
                          if u0 <= x0 and v0 <= y0 and x1 <= u1 and y1 <= v1}
        return found

    assert len(well_of("m1r")) == 1
    assert well_of("m6r") == well_of("m1r")


def test_single_top_cell(built):
    _, cell = built
    assert [top.name for top in cell.top_level()] == ["gimfo_fvf"]


@pytest.mark.parametrize("port", FVF_PORTS)
def test_port_labelled_on_metal(built, port):
    _, cell = built
    top = cell.top_level()[0]
    labels = [label for label in top.labels if label.text == port and label.layer in METALS]
    assert labels, f"no label {port} on a metal layer"
    for label in labels:
        shapes = [p for p in top.polygons if (p.layer, p.datatype) == (label.layer, 0)]
        assert any(gdstk.inside([label.origin], shapes)), f"label {port} lies on no drawn metal"


# the drawn box predicted without KLayout (gimfo/layout/predict.py)

@pytest.fixture(scope="module")
def fingers_built(tmp_path_factory):
    design = load_fvf(CASES / "design_fingers.toml")
    folder = tmp_path_factory.mktemp("fingers")
    return design, gdstk.read_gds(str(build_fvf(design, folder)[-1]))


def drawn_box(cell):
    (x0, y0), (x1, y1) = cell.top_level()[0].bounding_box()
    return x1 - x0, y1 - y0


# the prediction runs the layout's own floorplan over PCell footprints modelled from the kit's PCell code,
# which test_pcell_models_against_klayout holds to KLayout's to the 5 nm grid, so the predicted box is the
# drawn one to the database unit (1 nm) and no looser tolerance is allowed
@pytest.mark.parametrize("case", ["design_point", "design_fingers"])
def test_predicted_box_is_the_drawn_box(case, built, fingers_built):
    design, cell = (load_fvf(CASES / "design_point.toml"), built[1]) if case == "design_point" else fingers_built
    width, height = drawn_box(cell)
    predicted = predict_box(design)
    assert predicted["width_um"] == pytest.approx(width, abs=0.001)
    assert predicted["height_um"] == pytest.approx(height, abs=0.001)
    assert predicted["area_um2"] == pytest.approx(width * height, rel=1e-6)


def test_fingers_case_differs_from_the_design_point(fingers_built):
    # the second case takes other finger and unit counts, and its rppd, not the m1r well, sets the width
    design, _ = fingers_built
    point = load_fvf(CASES / "design_point.toml")
    counts = lambda d: {name: (d.devices[name].fingers, d.devices[name].units) for name in ("m1", "m2", "m3")}
    assert all(counts(design)[name] != counts(point)[name] for name in ("m1", "m2", "m3"))
    assert predict_box(design)["width_um"] != predict_box(point)["width_um"]


MOS = [("nmos", 0.3, 0.13, 1), ("nmos", 1.11, 1.0, 1), ("nmos", 3.0, 0.5, 2), ("nmos", 10.0, 10.0, 1),
       ("nmos", 20.0, 0.13, 4), ("nmos", 3.5, 0.26, 10), ("nmos", 7.0, 2.0, 7),
       ("pmos", 0.3, 0.13, 1), ("pmos", 0.9, 0.13, 2), ("pmos", 0.5, 0.5, 1), ("pmos", 19.6, 0.26, 20),
       ("pmos", 72.16, 0.13, 8), ("pmos", 37.95, 1.0, 5), ("pmos", 10.0, 0.13, 1), ("pmos", 1.98, 0.13, 3)]
RPPD = [(0.5, 12.0, 3), (0.5, 0.5, 0), (0.5, 12.0, 1), (1.0, 5.0, 0), (0.5, 40.0, 2), (0.8, 20.0, 4),
        (2.0, 30.0, 5), (0.5, 3.0, 6)]
CMIM = [(22.0, 22.0), (1.14, 1.14), (16.0, 26.0), (6.5, 30.0), (75.0, 75.0)]
TAPS = [("ntap1", 1.0, 1.0), ("ntap1", 2.5, 2.5), ("ptap1", 4.0, 0.78), ("ptap1", 2.0, 2.0)]


def pcell_requests():
    entries = [{"pcell": kind, "params": {"w": um(w), "l": um(l), "ng": str(ng)}} for kind, w, l, ng in MOS]
    entries += [{"pcell": "rppd", "params": {"w": um(w), "l": um(l), "b": str(b)}} for w, l, b in RPPD]
    entries += [{"pcell": "cmim", "params": {"w": um(w), "l": um(l)}} for w, l in CMIM]
    entries += [{"pcell": kind, "params": {"w": um(w), "l": um(l)}} for kind, w, l in TAPS]
    return [{"name": f"cell{k}", **entry} for k, entry in enumerate(entries)]


def test_pcell_models_against_klayout(tmp_path):
    # every layer a model draws holds the same boxes as the kit's PCell, and no layer it leaves out reaches
    # past them, so a change of the kit's PCells shows here
    entries = pcell_requests()
    _, output = draw_pcells(entries, tmp_path)
    drawn = {cell.name: Footprint(cell) for cell in gdstk.read_gds(str(output)).cells}
    for entry in entries:
        modelled, real = Footprint(model(entry)), drawn[entry["name"]]
        where = f"{entry['pcell']} {entry['params']}"
        for layer, boxes in modelled.shapes.items():
            assert boxes == real.shapes.get(layer), f"{where}: layer {layer}"
        assert union(b for boxes in modelled.shapes.values() for b in boxes) == \
            union(b for boxes in real.shapes.values() for b in boxes), f"{where}: extent"


def test_models_of_the_design_point_against_its_devices(built, design):
    devices, _ = built
    drawn = {cell.name: Footprint(cell) for cell in devices.cells}
    for entry in requests(design):
        modelled = Footprint(model(entry))
        for layer, boxes in modelled.shapes.items():
            assert boxes == drawn[entry["name"]].shapes.get(layer), f"{entry['name']}: layer {layer}"


def test_prediction_runs_without_klayout(design, monkeypatch):
    def refused(*arguments, **keywords):
        raise AssertionError("the prediction called a program")

    monkeypatch.setattr("gimfo.layout.shutil.which", refused)
    monkeypatch.setattr("gimfo.layout.subprocess.run", refused)
    monkeypatch.setenv("PATH", "")
    assert predict_box(design)["area_um2"] > 0


@pytest.mark.parametrize("params, reason", [
    ({"w": "wide", "l": "0.13u", "ng": "1"}, "can't read the PCell size 'wide'"),
    ({"w": "0.2u", "l": "0.13u", "ng": "1"}, "narrower than a contact"),
])
def test_model_refuses_a_garbled_request(params, reason):
    with pytest.raises(ModelError, match=reason):
        model({"name": "m", "pcell": "nmos", "params": params})
    with pytest.raises(ModelError, match="no model of the PCell npn13G2"):
        model({"name": "q", "pcell": "npn13G2", "params": {}})


@pytest.mark.parametrize("text, reason", [
    ("{not json", "can't read the kit's technology parameters"),
    ('{"techParams": {"grid": 0.005}}', "the kit has no numeric rule"),
])
def test_prediction_fails_on_a_garbled_kit(design, tmp_path, monkeypatch, text, reason):
    tech = tmp_path / "ihp-sg13g2" / kit.TECH_JSON
    tech.parent.mkdir(parents=True)
    tech.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=reason):
        predict_box(design)


def test_prediction_fails_without_the_kit(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(kit.KitError, match="is not installed"):
        predict_box(design)


@pytest.mark.parametrize("case, reason", [("absent.toml", "can't read"), ("fvf_garbled.toml", "device.m2.w_um")])
def test_prediction_of_a_bad_design_point(case, reason):
    with pytest.raises(DesignError, match=reason):
        predict_box(load_fvf(CASES / case))

