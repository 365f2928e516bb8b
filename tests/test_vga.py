import re
import subprocess
import sys
from pathlib import Path

import pytest

from gimfo.vga.render import render_vga
from gimfo.vga.cell import INSTANCES, PORTS, VGA, load_vga

ROOT = Path(__file__).resolve().parents[1]
START = ROOT / "gimfo" / "vga" / "start.toml"


def test_clean_make_leaves_the_netlist_of_the_sized_point(tmp_path):
    built = ROOT / "build" / "vga" / "gimfo_vga.spice"
    assert built.exists(), f"{built} is missing, rendered by `make` (gimfo render vga)"
    fresh = render_vga(load_vga(ROOT / "build" / "vga" / "design.toml"), tmp_path / "gimfo_vga.spice").read_text()
    body = lambda text: [line for line in text.splitlines() if not line.startswith("*")]
    assert body(built.read_text()) == body(fresh)


@pytest.fixture
def netlist(tmp_path):
    return render_vga(load_vga(START), tmp_path / "gimfo_vga.spice").read_text()


def test_ports_in_order(netlist):
    assert re.search(r"^\.subckt gimfo_vga (.*)$", netlist, flags=re.M).group(1).split() == list(PORTS)


def test_every_instance_repeated_and_no_multiplier(netlist):
    design = load_vga(START)
    for name, (size, _) in INSTANCES.items():
        device = design.devices[size]
        count = 1 if device.model == "rppd" else device.units
        assert len(re.findall(rf"^X{name.upper()}(?:_\d+)? ", netlist, flags=re.M)) == count, name
    assert not re.search(r"\bm\s*=", netlist)


def test_pair_wells_at_their_sources(netlist):
    assert re.search(r"^XMPA(?:_1)? outn inp sa sa sg13_lv_pmos ", netlist, flags=re.M)
    assert re.search(r"^XMPB(?:_1)? outp inn sb sb sg13_lv_pmos ", netlist, flags=re.M)


def test_only_kit_devices(netlist):
    for line in netlist.splitlines():
        if line and not line.startswith(("*", ".")):
            assert line.startswith("X"), line
            assert line.split()[5 if "sg13_lv" in line else 4] in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"), line


def test_every_size_used():
    used = {size for size, _ in INSTANCES.values()}
    assert used == set(VGA.devices)


def edited(tmp_path, section, key, value):
    lines = START.read_text().splitlines()
    start = lines.index(f"[{section}]") + 1
    end = next((k for k in range(start, len(lines)) if lines[k].startswith("[")), len(lines))
    for k in range(start, end):
        if re.match(rf"{key}\s*=", lines[k]):
            lines[k] = f"{key} = {value}"
    path = tmp_path / "vga.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("make, key", [
    (lambda tmp: (tmp / "vga.toml", (tmp / "vga.toml").write_text(START.read_text().replace("[device.pair]", "[device.pair", 1)))[0], "-"),
    (lambda tmp: (tmp / "vga.toml", (tmp / "vga.toml").write_text(re.sub(r"\[device\.sink\]\n(.+\n)+?\n", "", START.read_text())))[0], "device.sink"),
    (lambda tmp: edited(tmp, "device.pair", "w_um", 0.25), "device.pair.w_um"),
    (lambda tmp: edited(tmp, "device.load", "w_um", 0.4), "device.load.w_um"),
    (lambda tmp: edited(tmp, "device.tail", "l_um", 0.1325), "device.tail.l_um"),
])
def test_bad_design_point_stops_render(tmp_path, make, key):
    path = make(tmp_path)
    run = subprocess.run([sys.executable, "-m", "gimfo.cli", "render", "vga", "--design", str(path)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2
    assert f"{path}: {key}:" in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("block, point, cell", [
    ("vga", ROOT / "tests" / "cases" / "design_point.toml", "gimfo_fvf"),
    ("fvf", START, "gimfo_vga"),
])
def test_design_point_of_the_other_block(tmp_path, block, point, cell):
    run = subprocess.run([sys.executable, "-m", "gimfo.cli", "render", block, "--design", str(point)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.strip().splitlines() == [
        f"gimfo render: {point}: cell: expected gimfo_{block}, found '{cell}', a design point of another block"]
