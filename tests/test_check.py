import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from gimfo.corners import Point
from gimfo.fvf import check
from gimfo.tables import Library
from gimfo.fvf.cell import load_fvf
from gimfo.fvf.render import render_fvf
from gimfo.spec import load_spec
from gimfo.spice import SpiceError, bench_deck, run_deck

from commands import gimfo, pending_rows

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "vga_buffer.toml"
BUILT = ROOT / "build" / "fvf" / "check.json"


def built():
    assert BUILT.exists(), f"{BUILT} is missing, written by `make` (gimfo check fvf)"
    return json.loads(BUILT.read_text())


# the 15 % rule

A, B = Point("a", "tt", "typ", "typ", 0.0), Point("b", "ss", "wcs", "wcs", 85.0)
FIGURES = {"ac.gain": 0.95, "rout.rout_1meg": 40.0, "ac.bw_mhz": 250.0, "ac.peaking_db": 0.05,
           "noise.vn_10meg": 6.0, "op.idd_ua": 500.0, "span.span_mv": 300.0, "psrr.psrr_10meg_db": 22.0,
           "stb.pm_deg": 65.0, "op.level_shift_mv": 400.0, "op.vcm": 0.4}


def rows_for(changes):
    spec = load_spec(SPEC)
    points = {A: dict(FIGURES), B: dict(FIGURES)}
    samples = {seed: dict(FIGURES) for seed in range(1, 4)}
    predicted = {A: dict(FIGURES), B: dict(FIGURES)}
    for figure, factor in changes.items():
        predicted[B][figure] = FIGURES[figure] * factor
    spread = {"mismatch.ac.gain": 0.95, "mismatch.span.span_mv": 300.0, "mismatch.op.level_shift_mv": 0.0}
    return check.compare(spec, points, samples, predicted, spread)


@pytest.mark.parametrize("factor, miss", [(1.151, True), (0.849, True), (1.149, False), (0.851, False)])
def test_rule_just_past_fifteen_percent(factor, miss):
    rows, misses = rows_for({"noise.vn_10meg": factor})
    assert rows["noise"]["miss"] is miss
    assert ("noise" in misses) is miss
    assert rows["noise"]["error_at"] == "b 85 degC"


def test_db_figure_near_zero_compared_linearly():
    # 0.00 dB predicted against 0.05 dB simulated is 0.6 % in |H|max/|H(1 MHz)|
    assert check.relative_error("ac.peaking_db", 0.0, 0.05, check.LINEAR) == pytest.approx(10 ** (-0.05 / 20) - 1)
    rows, misses = rows_for({"ac.peaking_db": 0.0})
    assert not rows["peaking"]["miss"] and "peaking" not in misses
    # psrr compares the supply gain: 3 dB off is 41 % off
    assert abs(check.relative_error("psrr.psrr_10meg_db", 19.0, 22.0, check.LINEAR)) > 0.15


@pytest.mark.parametrize("sense, values, expected", [
    ("min", [(0.95, "a"), (0.93, "b")], (0.93, "b")),
    ("min", [(0.93, "b"), (0.95, "a")], (0.93, "b")),
    ("max", [(500.0, "a"), (520.0, "b")], (520.0, "b")),
    ("max", [(520.0, "b"), (500.0, "a")], (520.0, "b")),
])
def test_worst_in_both_orders(sense, values, expected):
    assert check.worst(values, sense) == expected


@pytest.mark.parametrize("values", [[], [(math.nan, "a")], [("0.9", "a")]])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(check.CheckError):
        check.worst(values, "min")


# the area row, the predicted box against the drawn one

def area_row(drawn, predicted, **keywords):
    spec = load_spec(SPEC)
    points, predictions = {A: dict(FIGURES)}, {A: dict(FIGURES)}
    samples = {seed: dict(FIGURES) for seed in range(1, 4)}
    spread = {"mismatch.ac.gain": 0.95, "mismatch.span.span_mv": 300.0, "mismatch.op.level_shift_mv": 0.0}
    rows, misses = check.compare(spec, points, samples, predictions, spread, drawn, predicted, **keywords)
    return rows["area"], "area" in misses


@pytest.mark.parametrize("factor, miss", [(1.151, True), (0.849, True), (1.149, False), (0.851, False)])
def test_area_row_held_to_fifteen_percent(factor, miss):
    row, missed = area_row(1737.0, 1737.0 * factor)
    assert row["miss"] is miss and missed is miss
    assert row["error"] == pytest.approx(factor - 1)
    assert row["margin"] == pytest.approx(2500.0 - 1737.0)
    assert "missed" not in row


def test_area_row_without_a_layout_is_a_listed_miss():
    row, missed = area_row(None, 1737.0)
    assert missed and row["miss"] and row["simulated"] is None and row["prediction"] == 1737.0
    assert "no layout drawn yet" in row["missed"] and "gimfo layout fvf" in row["missed"]
    row, _ = area_row(None, 1737.0, no_layout="drawn from another design point")
    assert row["missed"] == "drawn from another design point"


def box_layout(path, width, height):
    import gdstk

    cell = gdstk.Cell("gimfo_fvf")
    cell.add(gdstk.rectangle((0, 0), (width, height)))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))


def test_layout_of_a_missing_stale_garbled_or_drawn_layout(tmp_path):
    from gimfo.fvf.layout import requests

    design = load_fvf(CASES / "design_point.toml")
    area, reason = check.layout_of(design, tmp_path)
    assert area is None and "gimfo_fvf.gds is missing" in reason and "gimfo layout fvf" in reason

    (tmp_path / "gimfo_fvf.gds").write_bytes(b"not a layout")
    with pytest.raises(check.CheckError, match="gimfo_fvf.gds: can't read the layout"):
        check.layout_of(design, tmp_path)

    box_layout(tmp_path / "gimfo_fvf.gds", 10.0, 20.0)
    area, reason = check.layout_of(design, tmp_path)
    assert area is None and "was not drawn from" in reason
    other = load_fvf(CASES / "design_fingers.toml")
    (tmp_path / "devices.json").write_text(json.dumps({"devices": requests(other)}))
    area, reason = check.layout_of(design, tmp_path)
    assert area is None and "was not drawn from" in reason

    (tmp_path / "devices.json").write_text(json.dumps({"devices": requests(design)}))
    assert check.layout_of(design, tmp_path) == (pytest.approx(200.0), None)


def test_garbled_layout_stops_the_check_before_any_run(tmp_path):
    folder = rendered(tmp_path)
    (folder / "gimfo_fvf.gds").write_bytes(b"not a layout")
    run = gimfo("check", "fvf", "--design", str(CASES / "design_point.toml"), "--spec", str(SPEC), "--jobs", "1",
                "--tables", str(ROOT / "build" / "lut"), cwd=tmp_path)
    assert run.returncode == 2
    assert "gimfo_fvf.gds: can't read the layout" in run.stderr and "Traceback" not in run.stderr
    assert not (folder / "check").exists()


# two rows on one figure

@pytest.mark.parametrize("low, high", [(A, B), (B, A)])
def test_vcm_floor_and_ceiling_take_opposite_worsts(low, high):
    spec = load_spec(SPEC)
    points = {low: dict(FIGURES, **{"op.vcm": 0.31}), high: dict(FIGURES, **{"op.vcm": 0.50})}
    predicted = {low: dict(FIGURES, **{"op.vcm": 0.30}), high: dict(FIGURES, **{"op.vcm": 0.52})}
    samples = {seed: dict(FIGURES) for seed in range(1, 4)}
    spread = {"mismatch.ac.gain": 0.95, "mismatch.span.span_mv": 300.0, "mismatch.op.level_shift_mv": 0.0}
    rows, _ = check.compare(spec, points, samples, predicted, spread)
    floor, ceiling = rows["vcm_floor"], rows["vcm_ceiling"]
    assert (floor["simulated"], floor["prediction"], floor["simulated_at"]) == (0.31, 0.30, low.label)
    assert (ceiling["simulated"], ceiling["prediction"], ceiling["simulated_at"]) == (0.50, 0.52, high.label)
    assert floor["margin"] == pytest.approx(0.03) and ceiling["margin"] == pytest.approx(0.04)


# v(vcm) and saturation margins at each corner point

DESIGN = CASES / "design_point.toml"


@pytest.fixture(scope="module")
def design():
    return load_fvf(DESIGN)


def simulated_at(design, vcm=0.40, margin=0.10, vds=0.40):
    figures = {"op.vcm": vcm}
    for device in check.transistors(design):
        figures[f"saturation.{device.name}"] = margin
        figures[f"vds.{device.name}"] = vds
    return figures


def predicted_at(design, vcm=0.40, margin=0.10):
    return {"op.vcm": vcm, **{f"saturation.{device.name}": margin for device in check.transistors(design)}}


def entry_of(table, figure, label=A.label):
    point = next(point for point in table if point["point"] == label)
    return next(entry for entry in point["figures"] if entry["figure"] == figure)


@pytest.mark.parametrize("factor, miss", [(1.151, True), (0.849, True), (1.149, False), (0.851, False)])
def test_vcm_just_past_fifteen_percent(design, factor, miss):
    predicted = {A: predicted_at(design, vcm=0.40 * factor)}
    table, misses = check.point_figures(design, {A: simulated_at(design)}, predicted)
    assert entry_of(table, "op.vcm")["miss"] is miss
    assert ("op.vcm" in misses) is miss


@pytest.mark.parametrize("share, miss", [(0.151, True), (-0.151, True), (0.149, False), (-0.149, False)])
def test_margin_error_relative_to_vds(design, share, miss):
    # 0.149 of a 0.4 V V_DS on a 0.1 V margin is 60 % of the margin itself, and still within the rule
    predicted = {A: dict(predicted_at(design), **{"saturation.m2": 0.10 + share * 0.40})}
    table, misses = check.point_figures(design, {A: simulated_at(design)}, predicted)
    entry = entry_of(table, "saturation.m2")
    assert entry["error"] == pytest.approx(share)
    assert entry["miss"] is miss
    assert ("saturation.m2" in misses) is miss
    assert not entry_of(table, "saturation.m1")["miss"]


def test_table_covers_every_transistor_at_every_point(design):
    points = {A: simulated_at(design), B: simulated_at(design)}
    table, misses = check.point_figures(design, points, {A: predicted_at(design), B: predicted_at(design)})
    assert [point["point"] for point in table] == [A.label, B.label]
    figures = [entry["figure"] for entry in table[0]["figures"]]
    assert figures == ["op.vcm"] + [f"saturation.{name}" for name in
                                    ("m1", "m2", "m3", "m4", "m1r", "m2r", "m3r", "m5r", "m6r")]
    assert misses == {}


def test_device_without_prediction_is_a_listed_miss(design):
    old = {A: predicted_at(design), B: predicted_at(design)}
    for figures in old.values():
        del figures["saturation.m6r"]
    table, misses = check.point_figures(design, {A: simulated_at(design), B: simulated_at(design)}, old)
    entry = entry_of(table, "saturation.m6r", B.label)
    assert entry["miss"] and entry["predicted"] is None and entry["missed"] == "no prediction"
    assert misses == {"saturation.m6r": "no prediction at 2 of 2 corner points"}


def test_point_without_prediction_is_a_listed_miss(design):
    table, misses = check.point_figures(design, {A: simulated_at(design), B: simulated_at(design)},
                                        {A: predicted_at(design)})
    assert all(entry["miss"] for entry in table[1]["figures"])
    assert set(misses) == {"op.vcm"} | {f"saturation.{device.name}" for device in check.transistors(design)}


@pytest.mark.parametrize("figure", ["op.vcm", "saturation.m6r", "vds.m3"])
def test_missing_simulated_figure_fails(design, figure):
    simulated = simulated_at(design)
    del simulated[figure]
    with pytest.raises(check.CheckError, match=f"simulated {figure} at a 0 degC"):
        check.point_figures(design, {A: simulated}, {A: predicted_at(design)})


@pytest.mark.parametrize("side, value", [("simulated", math.nan), ("simulated", "0.4"), ("predicted", "0.4"),
                                         ("predicted", math.inf), ("predicted", True)])
def test_garbled_figure_fails(design, side, value):
    simulated, predicted = simulated_at(design), predicted_at(design)
    (simulated if side == "simulated" else predicted)["saturation.m1"] = value
    with pytest.raises(check.CheckError, match=f"{side} saturation.m1 at a 0 degC"):
        check.point_figures(design, {A: simulated}, {A: predicted})


def printed(design, margin=0.2, vds=0.5):
    return {name + suffix: value for device in check.transistors(design) for name in check.instance_names(device)
            for suffix, value in (("", margin), ("_vds", vds))}


@pytest.mark.parametrize("low, high", [("m3_2", "m3_7"), ("m3_7", "m3_2")])
def test_worst_instance_in_both_orders(design, low, high):
    figures = printed(design)
    figures.update({low: 0.05, f"{low}_vds": 0.30, high: 0.15, f"{high}_vds": 0.45})
    result = check.saturation_of(design, figures)
    assert (result["saturation.m3"], result["vds.m3"]) == (0.05, 0.30)
    assert (result["saturation.m1"], result["vds.m1"]) == (0.2, 0.5)


def test_saturation_deck_prints_margin_and_vds_of_every_instance(design):
    deck = check.saturation_deck(design, "netlist")
    assert 'echo "m3_8 = $&m3_8"' in deck and 'echo "m3_8_vds = $&m3_8_vds"' in deck
    assert "let m6r_1_vds = @n.xdut.xm6r.nsg13_lv_pmos[vds]" in deck
    assert "xcf" not in deck
    assert len(check.saturation_printed(design)) == 2 * (1 + 1 + 8 + 2 + 1 + 1 + 1 + 1 + 1)


@pytest.mark.parametrize("name", ["m3_8", "m6r_1_vds"])
def test_saturation_deck_missing_a_print_fails(design, name):
    figures = printed(design)
    del figures[name]
    with pytest.raises(check.CheckError, match=f"{name}: missing"):
        check.saturation_of(design, figures)


# bench output

def test_bench_without_a_figure_names_deck_and_log(tmp_path):
    text = "* prints nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError) as caught:
        check._run(("quiet", text, tmp_path, ("gain",)))
    assert f"{tmp_path}/quiet.sp" in str(caught.value) and f"{tmp_path}/quiet.log" in str(caught.value)


def test_garbled_figure_names_the_log(tmp_path):
    text = "* garbled\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"gain = 0.9x5\"\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="gain has no number") as caught:
        run_deck(text, tmp_path, name="garbled")
    assert "garbled.log" in str(caught.value)


def test_missing_netlist_names_its_command(tmp_path):
    run = gimfo("check", "fvf", "--design", str(CASES / "design_point.toml"), "--spec", str(SPEC), cwd=tmp_path)
    assert run.returncode == 2
    assert "gimfo_fvf.spice is missing, rendered by `gimfo size fvf`" in run.stderr


def rendered(folder):
    design = load_fvf(CASES / "design_point.toml")
    render_fvf(design, folder / "build" / "fvf" / "gimfo_fvf.spice")
    render_fvf(design, folder / "build" / "fvf" / "gimfo_fvf_probe.spice", probe=True)
    return folder / "build" / "fvf"


def test_ngspice_failure_names_deck_and_log(tmp_path):
    rendered(tmp_path)
    (tmp_path / "benches").symlink_to(ROOT / "benches")
    environment = dict(os.environ, PATH=f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}")
    # the tables are read before any run, so the built ones are named
    run = gimfo("check", "fvf", "--design", str(CASES / "design_point.toml"), "--spec", str(SPEC), "--jobs", "1",
                "--tables", str(ROOT / "build" / "lut"), cwd=tmp_path, environment=environment)
    assert run.returncode == 2
    assert "ngspice failed" in run.stderr and ".sp:" in run.stderr and ".log" in run.stderr
    assert "Traceback" not in run.stderr


# the probe bench on a loop of known phase margin

def test_probe_on_a_known_loop(tmp_path):
    deck = bench_deck(ROOT / "benches" / "fvf_stb.sp", [CASES / "cells" / "stb_two_pole.sp"], vdd=1.2)
    figures = run_deck(deck, tmp_path)
    frequency = np.logspace(5, 11, 200001)
    s = 2j * math.pi * frequency
    z1 = 1 / (1 / 100e3 + s * 1.59155e-12)
    zx = 1 / (1 / 1e3 + s * 1.59155e-12)
    zin = 1 / (1 / 10e3 + s * 1e-12)
    loop = 1e-3 * z1 * 1e-3 * (1 / (1 / zx + 1 / zin))
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    assert figures["ugf_mhz"] == pytest.approx(frequency[k] / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(loop[k])), abs=0.5)


# the built check

def test_pending_rows_equal_the_prediction_misses():
    record = built()
    listed = {key.split(":")[-1] for key in pending_rows() if key.startswith("gimfo:prediction:fvf:")}
    assert listed == set(record["misses"])


def test_pending_rows_name_every_device_out_of_saturation():
    record = built()
    rows = pending_rows()
    devices = {entry["device"] for entry in record["saturation"]}
    if devices:
        assert all(device.upper() in rows["gimfo:check:fvf:saturation"] for device in devices)
    else:
        assert "gimfo:check:fvf:saturation" not in rows


def test_pending_row_for_a_missed_phase_margin_goal():
    record = built()
    missed = record["rows"]["phase_margin"]["simulated"] < check.PHASE_MARGIN_GOAL
    assert ("gimfo:check:fvf:phase_margin" in pending_rows()) is missed


def test_level_shift_sigma_against_pelgrom():
    # by hand: the level shift is V_SG of M1 at the mirror's current, so its sigma is M1's threshold
    # mismatch and the mirror's current mismatch over M1's g_m/I_D, with g_m/I_D read from the tables
    record = built()
    design = load_fvf(record["design"])
    typical = next(p for p in record["points"] if p["corner"] == "typ" and p["temp"] == 27.0)["simulated"]
    devices = design.devices
    avt_n, avt_p = 0.0039, 0.0022
    area = lambda name: devices[name].total_w_um * devices[name].units * devices[name].l_um
    sigma_m1 = avt_p / math.sqrt(area("m1"))

    library = Library(ROOT / "build" / "lut")
    nmos = library.device("sg13_lv_nmos", "tt")
    pmos = library.device("sg13_lv_pmos", "tt")
    unit = design.ibias_ua * 1e-6 / devices["m4"].units / devices["m3"].total_w_um
    gates = np.linspace(0.2, 1.0, 801)
    current = nmos.value("id", gates, gates, 0.0, devices["m3"].l_um, 27.0)
    gate = float(np.interp(unit, current, gates))
    gm_id3 = nmos.gm_id(gate, gate, 0.0, length=devices["m3"].l_um, temp=27.0)
    vsg1 = typical["op.level_shift_mv"] / 1e3
    vsd1 = typical["op.vsd1_mv"] / 1e3
    gm_id1 = pmos.gm_id(vsg1, vsd1, 0.0, length=devices["m1"].l_um, temp=27.0)
    mirror = gm_id3 * math.hypot(avt_n / math.sqrt(area("m3")), avt_n / math.sqrt(area("m4")))
    hand = math.hypot(sigma_m1, mirror / gm_id1) * 1e3

    simulated = record["rows"]["level_shift_sigma"]["simulated"]
    assert simulated == pytest.approx(hand, rel=0.35)


def test_probe_phase_margin_against_the_closed_loop_peaking():
    # a second-order loop with this phase margin peaks as a closed loop of the damping it implies
    record = built()
    worst = max(record["points"], key=lambda p: p["simulated"]["ac.peaking_db"])
    peaking = 10 ** (worst["simulated"]["ac.peaking_db"] / 20)
    margin = worst["simulated"]["stb.pm_deg"]
    damping = np.linspace(0.05, 1.0, 20000)
    implied = np.degrees(np.arctan(2 * damping / np.sqrt(np.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))
    if peaking > 1.001:
        zeta = math.sqrt((1 - math.sqrt(1 - 1 / peaking ** 2)) / 2)
        assert margin == pytest.approx(float(np.interp(zeta, damping, implied)), abs=12)
    else:
        assert margin >= float(np.interp(1 / math.sqrt(2), damping, implied)) - 12


def test_crossing_points_cover_the_ranges():
    grid = check.crossing_points()
    labels = {point.label for point in grid}
    assert {"slow 0 degC", "fast 85 degC", "sf 0 degC", "sf 85 degC", "fs 0 degC", "fs 85 degC"} <= labels
    assert {"slow_fast_passives 0 degC", "slow_fast_passives 85 degC", "fast_slow_passives 0 degC",
            "fast_slow_passives 85 degC"} <= labels
    assert {point.vdd for point in grid} == {1.14, 1.2, 1.26}
    assert all(point.vdd == 1.2 or (point.process, point.temp) == ("ff", 85.0) for point in grid)


def test_sample_lines_of_a_crossing():
    lines = check.sample_lines(7, Point("x", "ss", "bcs", "bcs", 85.0))
    assert lines == [".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerRES.lib res_bcs_mismatch",
                     ".lib cornerCAP.lib cap_bcs_mismatch", ".temp 85", ".options seed=7"]
