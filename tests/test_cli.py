import re
import time
from pathlib import Path

import pytest

from gimfo.design import DesignError
from gimfo.spec import load_spec

from commands import gimfo, stopped

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "vga_buffer.toml"
VGA_SPEC = ROOT / "specs" / "vga.toml"
POINT = CASES / "design_point.toml"


def spec_with(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def no_runs(tmp_path):
    assert not (tmp_path / "build" / "fvf" / "check").exists()
    assert not (tmp_path / "build" / "fvf" / "passives").exists()


# specification

@pytest.mark.parametrize("command", [("size", "fvf"), ("check", "fvf"), ("views", "fvf")])
def test_spec_not_utf8(tmp_path, command):
    path = tmp_path / "spec.toml"
    path.write_bytes(SPEC.read_bytes().replace(b"noise", b"n\xf6ise", 1))
    design = () if command[0] == "size" else ("--design", str(POINT))
    stopped(gimfo(*command, "--spec", str(path), *design, cwd=tmp_path), str(path), ": -: not UTF-8")
    no_runs(tmp_path)


@pytest.mark.parametrize("command", [("size", "fvf"), ("check", "fvf")])
def test_spec_of_the_vga_given_to_the_buffer(tmp_path, command):
    line = stopped(gimfo(*command, "--spec", str(VGA_SPEC), cwd=tmp_path), str(VGA_SPEC),
                   "printed by no bench of gimfo_fvf")
    assert re.search(r": row\.\w+\.figure: ", line)
    no_runs(tmp_path)


def test_row_whose_figure_no_bench_prints(tmp_path):
    path = spec_with(tmp_path, 'figure = "ac.bw_mhz"', 'figure = "ac.bandwidth_ghz"')
    stopped(gimfo("size", "fvf", "--spec", str(path), cwd=tmp_path),
            f"{path}: row.bandwidth.figure: ac.bandwidth_ghz")
    no_runs(tmp_path)


def test_sampled_row_of_a_figure_without_samples(tmp_path):
    path = spec_with(tmp_path, 'figure = "span.span_mv"\nmin = 200\nmargin = 250',
                     'figure = "op.idd_ua"\nmin = 200\nmargin = 250')
    with pytest.raises(DesignError) as caught:
        from gimfo.fvf import model as fvf
        fvf.check_spec(load_spec(path))
    assert caught.value.key == "row.span_mismatch.figure"


@pytest.mark.parametrize("row", ["span", "peaking"])
def test_row_the_search_reads_is_missing(tmp_path, row):
    text = SPEC.read_text()
    blocks = text.split("\n[[row]]\n")
    kept = [block for block in blocks if not block.startswith(f'name = "{row}"\n')]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "spec.toml"
    path.write_text("\n[[row]]\n".join(kept))
    stopped(gimfo("size", "fvf", "--spec", str(path), cwd=tmp_path), f"{path}: row.{row}: missing")
    no_runs(tmp_path)


@pytest.mark.parametrize("value, refused", [("1.32", False), ("1.321", True), ("1.08", False), ("1.079", True),
                                            ("3.3", True)])
def test_supply_just_past_its_range(tmp_path, value, refused):
    path = spec_with(tmp_path, "supply_v = 1.2", f"supply_v = {value}")
    if not refused:
        assert load_spec(path).supply_v == float(value)
        return
    with pytest.raises(DesignError) as caught:
        load_spec(path)
    assert caught.value.key == "supply_v" and "1.08 to 1.32 V" in caught.value.reason


def test_supply_of_three_volts_stops_the_sizing(tmp_path):
    path = spec_with(tmp_path, "supply_v = 1.2", "supply_v = 3.3")
    stopped(gimfo("size", "fvf", "--spec", str(path), cwd=tmp_path), f"{path}: supply_v: 3.3 V is outside")


@pytest.mark.parametrize("value, refused", [
    ("[-55, 175]", False), ("[-56, 85]", True), ("[0, 176]", True), ("[-300, 1000]", True), ("[30, 85]", True),
    ("[0, 20]", True), ("[27, 27]", False),
])
def test_temperature_just_past_its_range(tmp_path, value, refused):
    path = spec_with(tmp_path, "temperature_c = [0, 85]", f"temperature_c = {value}")
    if not refused:
        load_spec(path)
        return
    with pytest.raises(DesignError) as caught:
        load_spec(path)
    assert caught.value.key == "temperature_c"


def test_temperatures_follow_the_specification(tmp_path):
    assert load_spec(SPEC).temperatures == (0.0, 27.0, 85.0)
    assert load_spec(spec_with(tmp_path, "temperature_c = [0, 85]", "temperature_c = [-40, 125]")).temperatures \
        == (-40.0, 27.0, 125.0)


def test_temperature_of_minus_300_stops_the_sizing(tmp_path):
    path = spec_with(tmp_path, "temperature_c = [0, 85]", "temperature_c = [-300, 1000]")
    stopped(gimfo("size", "fvf", "--spec", str(path), cwd=tmp_path), f"{path}: temperature_c: -300 degC")


def test_missing_tables_name_their_folder(tmp_path):
    folder = tmp_path / "elsewhere"
    line = stopped(gimfo("size", "fvf", "--spec", str(SPEC), "--tables", str(folder), cwd=tmp_path), "missing table")
    assert f"--out {folder}`" in line
    no_runs(tmp_path)


# check fvf

@pytest.mark.parametrize("option, value, reason", [
    ("--jobs", "-2", "at least 1, found -2"),
    ("--jobs", "0", "at least 1, found 0"),
    ("--jobs", "two", "whole number, found 'two'"),
    ("--samples", "1", "at least 2, found 1"),
    ("--samples", "0", "at least 2, found 0"),
    ("--samples", "-5", "at least 2, found -5"),
    ("--seed", "0", "at least 1, found 0"),
])
def test_check_option_refused_before_any_run(tmp_path, option, value, reason):
    start = time.monotonic()
    stopped(gimfo("check", "fvf", option, value, cwd=tmp_path), f"argument {option}:", reason)
    assert time.monotonic() - start < 10
    no_runs(tmp_path)


def test_check_seed_past_the_last_one(tmp_path):
    from gimfo import check

    with pytest.raises(check.CheckError, match="--seed"):
        check.seeds_of(30, check.MAX_SEED - 28)
    assert check.seeds_of(30, check.MAX_SEED - 29)[-1] == check.MAX_SEED
    assert check.seeds_of(3, 20261225) == [20261225, 20261226, 20261227]
    for samples in (1, 0, -5, True, 2.5):
        with pytest.raises(check.CheckError, match="--samples"):
            check.seeds_of(samples, 1)
    for workers in (0, -2, True):
        with pytest.raises(check.CheckError, match="--jobs"):
            check.workers_of(workers)


def test_check_of_a_design_point_without_a_key(tmp_path):
    text = POINT.read_text()
    path = tmp_path / "point.toml"
    path.write_text(re.sub(r"(\[device\.m3\]\n(?:.+\n)*?)units = \d+\n", r"\1", text, count=1))
    stopped(gimfo("check", "fvf", "--design", str(path), "--spec", str(SPEC), cwd=tmp_path), f"{path}: device.m3.units: missing")
    no_runs(tmp_path)


def test_check_of_a_netlist_from_another_design_point(tmp_path):
    from gimfo.fvf.cell import load_fvf
    from gimfo.fvf.render import render_fvf

    design = load_fvf(POINT)
    render_fvf(design, tmp_path / "build" / "fvf" / "gimfo_fvf.spice")
    render_fvf(design, tmp_path / "build" / "fvf" / "gimfo_fvf_probe.spice", probe=True)
    other = tmp_path / "other.toml"
    other.write_text(POINT.read_text().replace("fingers = 8", "fingers = 9", 1))
    stopped(gimfo("check", "fvf", "--design", str(other), "--spec", str(SPEC), cwd=tmp_path),
            "gimfo_fvf.spice: not rendered from")
    no_runs(tmp_path)


# lut

@pytest.mark.parametrize("value", ["0", "-2"])
def test_lut_jobs_refused(tmp_path, value):
    stopped(gimfo("lut", "--jobs", value, "--out", str(tmp_path / "lut"), cwd=tmp_path), "argument --jobs:")
    assert not (tmp_path / "lut").exists()


# help and version

def test_version():
    from gimfo import __version__

    run = gimfo("--version", cwd=ROOT)
    assert run.returncode == 0 and run.stdout.strip() == f"gimfo {__version__}"


@pytest.mark.parametrize("command", ["render", "layout", "size", "check", "datasheet", "views", "lut"])
def test_every_option_has_help_with_its_default(command):
    from gimfo import cli

    parser = None
    original = cli.Parser.parse_args

    def capture(self, args=None, namespace=None):
        nonlocal parser
        parser = self
        raise SystemExit(0)

    cli.Parser.parse_args = capture
    try:
        with pytest.raises(SystemExit):
            cli.main([command])
    finally:
        cli.Parser.parse_args = original
    subparser = parser._subparsers._group_actions[0].choices[command]
    for action in subparser._actions:
        if action.option_strings and action.dest != "help":
            assert action.help and "default" in action.help, (command, action.dest)


def test_lut_help_names_devices_and_corners():
    run = gimfo("lut", "--help", cwd=ROOT)
    text = " ".join(run.stdout.split())
    assert "sg13_lv_nmos, sg13_lv_pmos" in text
    assert "mos_tt" in text and "mos_sf" in text and "mos_fs" in text


# the vga's commands

@pytest.mark.parametrize("spec", ["spec_garbled.toml", "no_such_spec.toml"])
def test_size_vga_stops_on_a_garbled_or_missing_specification(tmp_path, spec):
    path = ROOT / "tests" / "cases" / spec
    stopped(gimfo("size", "vga", "--spec", str(path), cwd=tmp_path), str(path))
    assert not (tmp_path / "build" / "vga").exists()


def test_check_vga_stops_on_a_missing_design_point(tmp_path):
    path = tmp_path / "design.toml"
    stopped(gimfo("check", "vga", "--design", str(path), "--spec", str(VGA_SPEC), cwd=tmp_path), str(path))
    assert not (tmp_path / "build" / "vga" / "check").exists()
