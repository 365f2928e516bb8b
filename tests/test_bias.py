import re
import shutil
from pathlib import Path

import pytest

from gimfo import cli
from gimfo.design import DesignError
from gimfo.fvf import benches, check, datasheet, size
from gimfo.fvf.cell import load_fvf
from gimfo.spec import load_spec

from commands import gimfo, stopped

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "vga_buffer.toml"
POINT = CASES / "design_point.toml"
POINT_40 = CASES / "design_point_40ua.toml"


def copied(tmp_path, name=None, old=".param ibias_ref = 20u", new=None):
    """A copy of the fvf benches, with one line of one bench replaced (or removed where new is empty)."""
    folder = tmp_path / "benches"
    folder.mkdir()
    for bench in sorted(benches.BENCHES.glob("fvf_*.sp")):
        shutil.copy(bench, folder / bench.name)
    if name is not None:
        path = folder / name
        text = path.read_text()
        assert old in text, (name, old)
        path.write_text(text.replace(old, new, 1) if new else text.replace(old + "\n", "", 1))
    return folder


def point_at(tmp_path, value):
    path = tmp_path / "point.toml"
    text = POINT.read_text()
    assert "\nibias_ua = 20\n" in text
    path.write_text(text.replace("\nibias_ua = 20\n", f"\nibias_ua = {value}\n", 1))
    return path


def refused(folder, path, *words):
    with pytest.raises(DesignError) as caught:
        benches.bias_ua(folder)
    assert caught.value.path == path and caught.value.key == "ibias_ref", caught.value
    for word in words:
        assert word in str(caught.value), caught.value
    assert "\n" not in str(caught.value)


# the benches' current

def test_the_benches_run_one_current():
    assert benches.bias_ua() == 20
    for bench in sorted(benches.BENCHES.glob("fvf_*.sp")):
        assert benches.bench_bias_ua(bench) == 20, bench.name


def test_the_vga_benches_are_not_read():
    assert not [path for path in benches.BENCHES.glob(benches.PATTERN) if not path.name.startswith("fvf_")]


@pytest.mark.parametrize("value", ["0.02m", "2e-5", "20000n", "20.0U"])
def test_one_current_in_other_units(tmp_path, value):
    folder = copied(tmp_path, "fvf_op.sp", new=f".param ibias_ref = {value}")
    assert benches.bias_ua(folder) == pytest.approx(20, rel=1e-12)


def test_benches_that_disagree(tmp_path):
    folder = copied(tmp_path, "fvf_psrr.sp", new=".param ibias_ref = 40u")
    refused(folder, folder / "fvf_psrr.sp", "40 uA", "fvf_ac.sp runs 20 uA")


def test_benches_that_disagree_just_past_equality(tmp_path):
    folder = copied(tmp_path, "fvf_stb.sp", new=".param ibias_ref = 20.000001u")
    refused(folder, folder / "fvf_stb.sp", "20.000001 uA", "20 uA")


def test_bench_without_the_line(tmp_path):
    folder = copied(tmp_path, "fvf_noise.sp", new="")
    refused(folder, folder / "fvf_noise.sp", "missing")


@pytest.mark.parametrize("line", [".param ibias_ref = twenty", ".param ibias_ref = 20uA", ".param ibias_ref =",
                                  ".param ibias_ref = 20u 30u", ".param vref = 1 ibias_ref = 20u"])
def test_garbled_line(tmp_path, line):
    folder = copied(tmp_path, "fvf_span.sp", new=line)
    refused(folder, folder / "fvf_span.sp", "line 2", "expected `.param ibias_ref = <current>`")


def test_line_set_twice(tmp_path):
    folder = copied(tmp_path, "fvf_rout.sp", new=".param ibias_ref = 20u\n.param ibias_ref = 40u")
    refused(folder, folder / "fvf_rout.sp", "set 2 times")


def test_parameter_that_no_line_uses(tmp_path):
    folder = copied(tmp_path, "fvf_thd.sp", old="iref vdd ib {ibias_ref}", new="iref vdd ib 20u")
    refused(folder, folder / "fvf_thd.sp", "no line of the bench uses {ibias_ref}")


@pytest.mark.parametrize("value", ["500u", "0.5u", "-20u"])
def test_current_outside_the_design_range(tmp_path, value):
    folder = copied(tmp_path)
    for bench in folder.glob("fvf_*.sp"):
        bench.write_text(bench.read_text().replace(".param ibias_ref = 20u", f".param ibias_ref = {value}"))
    refused(folder, folder / "fvf_ac.sp", "outside the design point's range of ibias_ua, 1 to 200 uA")


def test_folder_without_benches(tmp_path):
    with pytest.raises(DesignError) as caught:
        benches.bias_ua(tmp_path)
    assert caught.value.path == tmp_path and "no fvf_*.sp bench" in caught.value.reason


def test_benches_at_another_current_agree(tmp_path):
    folder = copied(tmp_path)
    for bench in folder.glob("fvf_*.sp"):
        bench.write_text(bench.read_text().replace(".param ibias_ref = 20u", ".param ibias_ref = 40u"))
    assert benches.bias_ua(folder) == 40


# the design point against the benches

@pytest.mark.parametrize("value", [20, "20.0"])
def test_design_point_at_the_benches_current(tmp_path, value):
    assert load_fvf(point_at(tmp_path, value)).ibias_ua == 20
    assert load_fvf(POINT).ibias_ua == 20


@pytest.mark.parametrize("value", [40, 20.000001, 19.999999, 1, 200])
def test_design_point_at_another_current(tmp_path, value):
    path = point_at(tmp_path, value)
    with pytest.raises(DesignError) as caught:
        load_fvf(path)
    assert caught.value.path == path and caught.value.key == "ibias_ua"
    assert caught.value.reason.startswith(f"{value:.12g} uA, but the benches run 20 uA")


def test_design_point_follows_the_benches(tmp_path, monkeypatch):
    folder = copied(tmp_path)
    for bench in folder.glob("fvf_*.sp"):
        bench.write_text(bench.read_text().replace(".param ibias_ref = 20u", ".param ibias_ref = 40u"))
    monkeypatch.setattr(benches, "BENCHES", folder)
    assert load_fvf(POINT_40).ibias_ua == 40
    with pytest.raises(DesignError, match="20 uA, but the benches run 40 uA"):
        load_fvf(POINT)


@pytest.mark.parametrize("command", [
    ("render", "fvf"), ("layout", "fvf"), ("check", "fvf", "--spec", str(SPEC)),
    ("check", "fvf", "--crossings", "--spec", str(SPEC)), ("views", "fvf", "--spec", str(SPEC)),
])
def test_command_stops_on_a_design_point_at_another_current(tmp_path, command):
    line = stopped(gimfo(*command, "--design", str(POINT_40), cwd=tmp_path),
                   f"gimfo {command[0]}: {POINT_40}: ibias_ua: 40 uA, but the benches run 20 uA")
    assert "Traceback" not in line
    # stopped before any ngspice run or any file written
    assert not (tmp_path / "build").exists()


# the commands with benches that do not agree, in this process

@pytest.mark.parametrize("arguments", [
    ["render", "fvf", "--design", str(POINT)],
    ["layout", "fvf", "--design", str(POINT)],
    ["check", "fvf", "--design", str(POINT), "--spec", str(SPEC)],
    ["views", "fvf", "--design", str(POINT), "--spec", str(SPEC)],
    ["size", "fvf", "--spec", str(SPEC)],
    ["datasheet", "fvf", "--spec", str(SPEC)],
])
def test_command_stops_on_benches_that_disagree(tmp_path, monkeypatch, capsys, arguments):
    folder = copied(tmp_path, "fvf_ac_source.sp", new=".param ibias_ref = 40u")
    monkeypatch.setattr(benches, "BENCHES", folder)
    monkeypatch.chdir(tmp_path)
    assert cli.main(arguments) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == [f"gimfo {arguments[0]}: {folder / 'fvf_ac_source.sp'}: ibias_ref: 40 uA, but fvf_ac.sp runs "
                     "20 uA; every fvf_*.sp bench runs one bias current"]
    assert not (tmp_path / "build").exists()


# what takes the benches' current

def at_40(tmp_path, monkeypatch):
    folder = copied(tmp_path)
    for bench in folder.glob("fvf_*.sp"):
        bench.write_text(bench.read_text().replace(".param ibias_ref = 20u", ".param ibias_ref = 40u"))
    monkeypatch.setattr(benches, "BENCHES", folder)


def test_sizing_at_the_benches_current(tmp_path, monkeypatch):
    spec = load_spec(SPEC)
    assert size.Sizer(spec, None, None).ibias == 20e-6
    at_40(tmp_path, monkeypatch)
    sizer = size.Sizer(spec, None, None)
    assert sizer.ibias == pytest.approx(40e-6, rel=1e-12)
    assert sizer.unit == pytest.approx(40e-6 / size.UNITS_M4, rel=1e-12)


def test_saturation_deck_at_the_benches_current(tmp_path, monkeypatch):
    design = load_fvf(POINT)
    assert ".param ibias_ref = 20u\n" in check.saturation_deck(design, "cell.spice")
    at_40(tmp_path, monkeypatch)
    text = check.saturation_deck(design, "cell.spice")
    assert ".param ibias_ref = 40u\n" in text and "iref vdd ib {ibias_ref}\n" in text


def test_datasheet_deck_and_ports_at_the_benches_current(tmp_path, monkeypatch):
    assert ".param ibias_ref = 20u\n" in datasheet.sweep_deck(tmp_path)
    assert ("ibias", "input", "20 µA sunk into the mirror, from the chip's bias generator") in datasheet.ports(20)
    at_40(tmp_path, monkeypatch)
    text = datasheet.sweep_deck(tmp_path)
    assert ".param ibias_ref = 40u\n" in text and "iref vdd ib {ibias_ref}\n" in text
    assert not re.search(r"\b20u\b", text)
