import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from gimfo.design import FVF_PORTS, load_fvf
from gimfo.layout import build_fvf
from gimfo.layout.assemble import centroid_order, mos_cell, resistor_cell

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
