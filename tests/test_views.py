import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from gimfo.corners import TYPICAL, corner_lines
from gimfo.fvf.views import build_fvf
from gimfo.spice import BENCHES, bench_deck, run_deck
from gimfo.views import subcircuit_ports
from gimfo.views.lef import PINS, routing_layers
from gimfo.views.model import before_end_of_control

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "fvf"
SPEC = ROOT / "specs" / "vga_buffer.toml"
CASES = ROOT / "tests" / "cases" / "views"
NETLIST = BUILD / "gimfo_fvf.spice"
LAYOUT = BUILD / "gimfo_fvf.gds"
VIEWS = ("gimfo_fvf.sym", "gimfo_fvf.lef", "gimfo_fvf.va", "gimfo_fvf_va.spice")

# model against transistors at the typical point
GAIN_TOLERANCE = 0.01
EDGE_TOLERANCE = 0.05
PHASE_TOLERANCE_DEG = 10
ROUT_TOLERANCE = 0.05
LEVEL_TOLERANCE_V = 0.005


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    build_fvf(BUILD / "design.toml", SPEC, BUILD, folder)
    return folder


def test_same_inputs_same_views(views, tmp_path):
    build_fvf(BUILD / "design.toml", SPEC, BUILD, tmp_path)
    for name in VIEWS:
        assert (tmp_path / name).read_bytes() == (views / name).read_bytes(), name


# symbol

def test_symbol_netlists_in_port_order(views, tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    shutil.copy(CASES / "place.sch", tmp_path)
    log = tmp_path / "xschem.log"
    command = [xschem, "-n", "-s", "-q", "-x", "-o", str(tmp_path / "netlist"), "-l", str(log),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{views}", str(tmp_path / "place.sch")]
    run = subprocess.run(command, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)

    # xschem 3.4.7 ends a batch netlist with exit status 10 even when it
    # wrote it, so the netlist and the log are the verdict
    netlist = tmp_path / "netlist" / "place.spice"
    assert netlist.is_file(), run.stdout + run.stderr
    assert "not found" not in log.read_text(), log.read_text()
    text = netlist.read_text()
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert instances == [["x1", *subcircuit_ports(NETLIST, "gimfo_fvf"), "gimfo_fvf"]]
    assert ".subckt gimfo_fvf" not in text.lower()


# lef

def read_lef(path):
    words = re.sub(r"#.*", "", path.read_text()).replace(";", " ; ").split()
    macro = {"pins": {}, "obstructions": []}
    at, pin, shapes, layer = 0, None, None, None
    while at < len(words):
        word = words[at]
        if word == "MACRO":
            macro["name"], at = words[at + 1], at + 2
        elif word == "PIN":
            pin = macro["pins"].setdefault(words[at + 1], {"rects": []})
            at += 2
        elif word in ("PORT", "OBS"):
            shapes, at = (pin["rects"] if word == "PORT" else macro["obstructions"]), at + 1
        elif word == "END":
            if shapes is not None:
                shapes = None
                at += 1
            elif pin is not None:
                pin, at = None, at + 2
            else:
                at += 2
        else:
            end = words.index(";", at)
            rest = words[at + 1:end]
            if word == "LAYER":
                layer = rest[0]
            elif word == "RECT":
                shapes.append((layer, *map(float, rest)))
            elif word in ("DIRECTION", "USE") and pin is not None:
                pin[word.lower()] = rest[0]
            elif word in ("SIZE", "ORIGIN", "CLASS"):
                macro[word.lower()] = rest
            at = end + 1
    return macro


@pytest.fixture(scope="module")
def lef(views):
    return read_lef(views / "gimfo_fvf.lef")


@pytest.fixture(scope="module")
def layout():
    top = next(cell for cell in gdstk.read_gds(str(LAYOUT)).cells if cell.name == "gimfo_fvf")
    return top, top.copy("gimfo_fvf_flat").flatten()


def rects_on(shapes, layer):
    return [gdstk.rectangle((x0, y0), (x1, y1)) for name, x0, y0, x1, y1 in shapes if name == layer]


def test_lef_size_is_the_layout_box(lef, layout):
    top, _ = layout
    (x0, y0), (x1, y1) = top.bounding_box()
    assert lef["name"] == "gimfo_fvf" and lef["class"] == ["BLOCK"]
    width, height = float(lef["size"][0]), float(lef["size"][2])
    assert width == pytest.approx(x1 - x0, abs=1e-3) and height == pytest.approx(y1 - y0, abs=1e-3)
    assert [float(value) for value in lef["origin"]] == pytest.approx([-x0, -y0], abs=1e-3)


def test_lef_pins_on_their_labels(lef, layout):
    top, flat = layout
    layers = routing_layers()
    by_number = {number: name for name, (number, _) in layers.items()}
    ports = subcircuit_ports(NETLIST, "gimfo_fvf")
    assert list(lef["pins"]) == ports
    for port in ports:
        pin = lef["pins"][port]
        assert (pin["direction"], pin["use"]) == PINS[port]
        label = next(label for label in top.labels if label.text == port and label.layer in by_number)
        layer = by_number[label.layer]
        assert {name for name, *_ in pin["rects"]} == {layer}, port
        rects = rects_on(pin["rects"], layer)
        assert any(rect.contain(label.origin) for rect in rects), port
        drawn = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layers[layer]]
        assert not gdstk.boolean(rects, drawn, "not", precision=1e-4), f"{port} reaches off its {layer}"


def test_lef_covers_every_metal_shape(lef, layout):
    _, flat = layout
    shapes = lef["obstructions"] + [rect for pin in lef["pins"].values() for rect in pin["rects"]]
    for name, (number, datatype) in routing_layers().items():
        cover = rects_on(shapes, name)
        for polygon in flat.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                bare = gdstk.boolean(polygon, cover, "not", precision=1e-4)
                assert not bare, f"{name} at {polygon.bounding_box()} lies under no PIN or OBS"


# model

def transistor_deck(bench):
    return bench_deck(BENCHES / f"fvf_{bench}.sp", [NETLIST], vdd=TYPICAL.vdd, lines=corner_lines(TYPICAL))


def model_deck(views, bench):
    deck = bench_deck(BENCHES / f"fvf_{bench}.sp", [views / "gimfo_fvf_va.spice"], vdd=TYPICAL.vdd)
    # the model has no inner nodes, so the op bench's figures of x and ibf are left out
    inner = {match.group(1) for match in re.finditer(r"^let (\w+) = .*xdut\.", deck, flags=re.M)}
    return "\n".join(line for line in deck.splitlines()
                     if "xdut." not in line and not any(f"$&{name}" in line for name in inner)) + "\n"


def with_response(deck):
    return before_end_of_control(deck, ["wrdata response.txt v(out)"])


def response(folder):
    data = np.loadtxt(folder / "response.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def at(frequency, transfer, where):
    magnitude = np.interp(np.log(where), np.log(frequency), np.abs(transfer))
    phase = np.interp(np.log(where), np.log(frequency), np.degrees(np.unwrap(np.angle(transfer))))
    return magnitude, phase


@pytest.fixture(scope="module")
def compared(views, tmp_path_factory):
    folder = tmp_path_factory.mktemp("compared")
    (folder / "model").mkdir()
    figures = {"transistor": {}, "model": {}}
    for bench in ("op", "ac", "rout", "span"):
        deck = transistor_deck(bench)
        deck = with_response(deck) if bench == "ac" else deck
        figures["transistor"][bench] = run_deck(deck, folder / "transistor" / bench, name=bench, kit="ihp-sg13g2")

        run = folder / "model" / bench
        run.mkdir()
        (run / ".spiceinit").write_text(f"osdi {views / 'gimfo_fvf.osdi'}\n")
        deck = model_deck(views, bench)
        deck = with_response(deck) if bench == "ac" else deck
        figures["model"][bench] = run_deck(deck, run, name=bench)
    figures["transistor"]["response"] = response(folder / "transistor" / "ac")
    figures["model"]["response"] = response(folder / "model" / "ac")
    return figures


def test_model_gain_at_1_mhz(compared):
    transistor, model = compared["transistor"]["response"], compared["model"]["response"]
    expected, _ = at(*transistor, 1e6)
    found, _ = at(*model, 1e6)
    assert found == pytest.approx(expected, rel=GAIN_TOLERANCE)


def test_model_at_the_bandwidth(compared):
    edge = compared["transistor"]["ac"]["bw_mhz"] * 1e6
    expected, expected_phase = at(*compared["transistor"]["response"], edge)
    found, found_phase = at(*compared["model"]["response"], edge)
    assert found == pytest.approx(expected, rel=EDGE_TOLERANCE)
    assert found_phase == pytest.approx(expected_phase, abs=PHASE_TOLERANCE_DEG)
    assert compared["model"]["ac"]["bw_mhz"] == pytest.approx(edge / 1e6, rel=EDGE_TOLERANCE)


def test_model_output_resistance(compared):
    expected, found = (compared[side]["rout"]["rout_1meg"] for side in ("transistor", "model"))
    assert found == pytest.approx(expected, rel=ROUT_TOLERANCE)


def test_model_output_level(compared):
    for figure in ("vout", "vcm"):
        expected, found = (compared[side]["op"][figure] for side in ("transistor", "model"))
        assert found == pytest.approx(expected, abs=LEVEL_TOLERANCE_V), figure


def test_model_output_limits(compared):
    for figure in ("span_low", "span_high"):
        expected, found = (compared[side]["span"][figure] for side in ("transistor", "model"))
        assert found == pytest.approx(expected, abs=LEVEL_TOLERANCE_V), figure


# inputs

@pytest.mark.parametrize("missing", ["check.json", "gimfo_fvf.gds"])
def test_missing_input(tmp_path, missing):
    build = tmp_path / "build" / "fvf"
    build.mkdir(parents=True)
    for name in ("design.toml", "gimfo_fvf.spice", "gimfo_fvf.gds", "check.json"):
        if name != missing:
            shutil.copy(BUILD / name, build / name)
    run = subprocess.run([sys.executable, "-m", "gimfo.cli", "views", "fvf", "--spec", str(SPEC)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2
    assert f"build/fvf/{missing}: missing" in run.stderr
    assert not (tmp_path / "build" / "views").exists()
