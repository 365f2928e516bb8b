import re
import subprocess
import sys
from pathlib import Path

import pytest

from gimfo.fvf.cell import FVF_PORTS, load_fvf
from gimfo.fvf.render import render_fvf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE_FUNCTIONS = {"ln", "log", "exp", "sqrt", "sin", "cos", "abs", "pow", "min", "max"}


@pytest.fixture
def netlist(tmp_path):
    path = render_fvf(load_fvf(ROOT / "tests" / "cases" / "design_point.toml"), tmp_path / "gimfo_fvf.spice")
    return path.read_text()


def test_ports_in_order(netlist):
    assert re.search(r"^\.subckt gimfo_fvf (.*)$", netlist, flags=re.M).group(1).split() == list(FVF_PORTS)


def test_units_are_repeated_instances(netlist):
    design = load_fvf(ROOT / "tests" / "cases" / "design_point.toml")
    for device in design.mos():
        prefix = f"X{device.name.upper()}"
        instances = re.findall(rf"^{prefix}(?:_\d+)? ", netlist, flags=re.M)
        assert len(instances) == device.units, device.name


def test_no_multiplier_on_any_instance(netlist):
    template = (ROOT / "gimfo" / "fvf" / "fvf.spice.j2").read_text()
    for text in (netlist, template):
        assert not re.search(r"\bm\s*=", text)


def test_m1_body_is_its_source(netlist):
    assert re.search(r"^XM1 x in out out sg13_lv_pmos ", netlist, flags=re.M)


def test_no_parameter_named_after_an_ngspice_function():
    for path in [*ROOT.glob("benches/*.sp"), *ROOT.glob("gimfo/*/*.j2")]:
        for name in re.findall(r"^\.param\s+(\w+)", path.read_text(), flags=re.M):
            assert name.lower() not in NGSPICE_FUNCTIONS, f"{path.name}: {name}"


@pytest.mark.parametrize("case, key", [
    ("design_garbled.toml", "-"),
    ("design_narrow_finger.toml", "device.m3.w_um"),
    ("design_off_grid.toml", "device.m2.w_um"),
    ("design_missing_device.toml", "device.m5r"),
    ("design_unknown_model.toml", "device.m1.model"),
    ("design_half_finger.toml", "device.m4.units"),
    ("design_absent.toml", "-"),
])
def test_bad_design_point_stops_render(tmp_path, case, key):
    result = subprocess.run(
        [sys.executable, "-m", "gimfo.cli", "render", "fvf", "--design", str(CASES / case)],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert f"{case}: {key}:" in result.stderr
    assert not (tmp_path / "build").exists()
