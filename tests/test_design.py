import re
import subprocess
import sys
from pathlib import Path

import pytest

from gimfo.design import DesignError, bounds, um
from gimfo.fvf.cell import load_fvf
from gimfo.fvf.layout import requests
from gimfo.fvf.render import render_fvf

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "tests" / "cases" / "design_point.toml"


def edited(tmp_path, section, key, value):
    """The committed design point with one value of one section replaced."""
    lines = POINT.read_text().splitlines()
    start = lines.index(f"[{section}]") + 1 if section else 0
    end = next((k for k in range(start, len(lines)) if lines[k].startswith("[")), len(lines))
    found = [k for k in range(start, end) if re.match(rf"{key}\s*=", lines[k])]
    if found:
        lines[found[0]] = f"{key} = {value}"
    else:
        lines.insert(start, f"{key} = {value}")
    path = tmp_path / "point.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def refused(path, key):
    with pytest.raises(DesignError) as caught:
        load_fvf(path)
    assert caught.value.key == key, caught.value
    return caught.value.reason


# a value just past each bound, on both sides
PAST = []
for device, family in (("m2", "mos"), ("rf", "rppd"), ("cc", "cap_cmim")):
    for field, (low, high, step) in bounds()[family].items():
        for value in (low - step, high + step):
            PAST.append((device, field, round(value, 4)))


@pytest.mark.parametrize("device, field, value", PAST)
def test_value_past_a_bound(tmp_path, device, field, value):
    refused(edited(tmp_path, f"device.{device}", field, value), f"device.{device}.{field}")


@pytest.mark.parametrize("device, field", [(d, f) for d, f, _ in PAST[::2]])
def test_value_on_each_bound(tmp_path, device, field):
    family = {"m2": "mos", "rf": "rppd", "cc": "cap_cmim"}[device]
    low, high, _ = bounds()[family][field]
    # the cap's longest side is only legal on the narrowest one, which test_cap_over_the_kit_area covers
    for value in (low,) if device == "cc" else (low, high):
        assert load_fvf(edited(tmp_path, f"device.{device}", field, value))


@pytest.mark.parametrize("value", [0.99, 200.01])
def test_bias_past_a_bound(tmp_path, value):
    refused(edited(tmp_path, None, "ibias_ua", value), "ibias_ua")


@pytest.mark.parametrize("section, key, value, reason", [
    ("device.rf", "w_um", 0.4, "below 0.5"),
    ("device.m1", "l_um", 0.1325, "not on the 5 nm grid"),
    ("device.m1", "w_um", "nan", "finite"),
    ("device.m1", "l_um", "inf", "finite"),
    (None, "ibias_ua", "nan", "finite"),
    ("device.m2", "w_um", 700, "above 10"),
    ("device.m2", "fingers", 5000, "above 100"),
    ("device.m3", "units", 1000, "above 32"),
    ("device.cc", "w_um", 5000, "above 4934.2"),
])
def test_implausible_value(tmp_path, section, key, value, reason):
    path = edited(tmp_path, section, key, value)
    assert reason in refused(path, f"{section}.{key}" if section else key)


def test_cap_over_the_kit_area(tmp_path):
    path = edited(tmp_path, "device.cc", "w_um", 75.0)
    path.write_text(path.read_text().replace("l_um = 21.0", "l_um = 75.0", 1))
    assert load_fvf(path)
    path.write_text(path.read_text().replace("l_um = 75.0", "l_um = 75.005"))
    assert "Mim_g" in refused(path, "device.cc")


def test_device_given_as_a_number(tmp_path):
    text = POINT.read_text()
    text = re.sub(r"\[device\.m1\]\n(.+\n)+?\n", "", text)
    path = tmp_path / "point.toml"
    path.write_text(text.replace("[device.m2]", "[device]\nm1 = 8.0\n\n[device.m2]", 1))
    refused(path, "device.m1")


def test_file_not_utf8(tmp_path):
    path = tmp_path / "point.toml"
    path.write_bytes(POINT.read_bytes().replace(b"gimfo_fvf", b"gimfo_\xe9fvf", 1))
    assert "UTF-8" in refused(path, "-")


@pytest.mark.parametrize("value", ['"nowhere"', '"gimfo size"'])
def test_unknown_origin(tmp_path, value):
    refused(edited(tmp_path, None, "origin", value), "origin")


def test_unknown_top_key(tmp_path):
    refused(edited(tmp_path, None, "trim", 1), "trim")


def test_netlist_carries_the_drawn_sizes(tmp_path):
    path = edited(tmp_path, "device.m1", "w_um", 8.01)
    path.write_text(path.read_text().replace("fingers = 8", "fingers = 16", 1))
    design = load_fvf(path)
    netlist = render_fvf(design, tmp_path / "gimfo_fvf.spice").read_text()
    assert re.search(r"^XM1 x in out out sg13_lv_pmos w=128\.16u l=0\.26u ng=16$", netlist, flags=re.M)

    drawn = {entry["name"]: entry["params"] for entry in requests(design)}
    for device in design.mos():
        line = re.search(rf"^X{device.name.upper()}(?:_1)? .* w=(\S+) l=(\S+) ng=(\d+)$", netlist, flags=re.M)
        params = next(p for name, p in drawn.items() if name.startswith(device.model.split("_")[-1])
                      and p["ng"] == str(device.fingers) and float(p["w"][:-1]) == pytest.approx(device.total_w_um))
        assert line.groups() == (params["w"], params["l"], params["ng"]), device.name


def test_um_keeps_every_drawn_digit():
    assert um(8.01 * 16) == "128.16u"
    assert um(0.135) == "0.135u"
    assert um(1000.005) == "1000.005u"


@pytest.mark.parametrize("command", ["render", "layout"])
@pytest.mark.parametrize("section, key, value", [
    ("device.rf", "w_um", 0.4),
    ("device.m1", "l_um", 0.1325),
    ("device.m1", "w_um", "nan"),
    ("device.m2", "fingers", 5000),
])
def test_command_stops_with_file_and_key(tmp_path, command, section, key, value):
    path = edited(tmp_path, section, key, value)
    run = subprocess.run([sys.executable, "-m", "gimfo.cli", command, "fvf", "--design", str(path)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2
    assert f"{path}: {section}.{key}:" in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "build").exists()


def without(tmp_path, section, key):
    """The committed design point with one key of one section removed."""
    lines = POINT.read_text().splitlines()
    start = lines.index(f"[{section}]") + 1
    end = next((k for k in range(start, len(lines)) if lines[k].startswith("[")), len(lines))
    found = [k for k in range(start, end) if re.match(rf"{key}\s*=", lines[k])]
    assert found, (section, key)
    del lines[found[0]]
    path = tmp_path / "point.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("section, key", [
    ("device.m2", "fingers"),
    ("device.m3", "units"),
    ("device.rf", "bends"),
    ("device.m6r", "l_um"),
    ("device.m1", "w_um"),
    ("device.cc", "l_um"),
])
def test_missing_device_key(tmp_path, section, key):
    assert refused(without(tmp_path, section, key), f"{section}.{key}") == "missing"


@pytest.mark.parametrize("command", ["render", "layout"])
def test_command_stops_on_a_missing_finger_count(tmp_path, command):
    path = without(tmp_path, "device.m2", "fingers")
    run = subprocess.run([sys.executable, "-m", "gimfo.cli", command, "fvf", "--design", str(path)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.strip().splitlines() == [f"gimfo {command}: {path}: device.m2.fingers: missing"]
    assert not (tmp_path / "build").exists()
