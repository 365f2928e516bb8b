import json
import math
from pathlib import Path

import pytest

from gimfo.check import CheckError
from gimfo.corners import Point
from gimfo.spec import load_spec
from gimfo.spice import SpiceError
from gimfo.vga import check as vga_check

from commands import pending_rows

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "vga.toml"
BUILT = ROOT / "build" / "vga" / "check.json"

A, B = Point("typ", "tt", "typ", "typ", 0.0), Point("fast_slow_passives", "ff", "wcs", "wcs", 85.0)

# figures of one typical run of the schematic
FIGURES = {"vga_op.idd_ua": 514.5, "vga_op.vcm": 0.3914, "vga_op.cm_error_mv": -0.15, "chain.gain_top_db": 13.45,
           "chain.step1_db": 6.045, "chain.step2_db": 6.015, "chain.step3_db": 6.036, "chain.step_error_db": 0.025,
           "chain.span2_db": 12.06, "chain.span3_db": 18.10, "chain.bw_min_mhz": 167.7, "chain.vn_top": 5.17,
           "chain.peaking_db": 0.44, "ports.cin_top_pf": 1.31, "range.range_mv": 141.8, "range.range_vcm_low_mv": 144.3,
           "cm_step.settle_max_ns": 254.0, "cm_step.overshoot_max_pct": 0.17, "cm_step.ring_max_mv": 0.0,
           "startup.ramp_pct": 100.0, "startup.release_pct": 100.0, "startup.release_us": 1.18}
FIGURES[vga_check.OUTPUT_CM] = FIGURES["vga_op.vcm"] + FIGURES["vga_op.cm_error_mv"] * 1e-3
SPREAD = {"mismatch.range.range_mv": 141.8}


def limits():
    return vga_check.compared_limits(load_spec(SPEC), vga_check.signoff_limits())


def compared(changes=(), simulated=(), drop=()):
    """The comparison of two corner points and three samples, the prediction at B scaled by each factor of
    changes and the simulated figure at B set by simulated."""
    points = {A: dict(FIGURES), B: dict(FIGURES) | dict(simulated)}
    samples = {seed: dict(FIGURES) for seed in range(1, 4)}
    predicted = {A: dict(FIGURES), B: dict(FIGURES)}
    for figure, factor in dict(changes).items():
        predicted[B][figure] = FIGURES[figure] * factor
    for figure in drop:
        del predicted[B][figure]
    return vga_check.compare(limits(), points, samples, predicted, SPREAD)


# the 15 % rule

@pytest.mark.parametrize("factor, miss", [(1.151, True), (0.849, True), (1.149, False), (0.851, False)])
def test_rule_just_past_fifteen_percent_on_a_linear_figure(factor, miss):
    rows, misses = compared({"chain.vn_top": factor})
    assert rows["noise"]["miss"] is miss and ("noise" in misses) is miss
    assert rows["noise"]["error"] == pytest.approx(factor - 1)
    assert rows["noise"]["error_at"] == B.label


@pytest.mark.parametrize("factor, miss", [(1.151, True), (0.849, True), (1.149, False), (0.851, False)])
def test_rule_just_past_fifteen_percent_on_a_gain_in_db(factor, miss):
    points = {A: dict(FIGURES), B: dict(FIGURES)}
    predicted = {A: dict(FIGURES), B: dict(FIGURES)}
    predicted[B]["chain.gain_top_db"] = FIGURES["chain.gain_top_db"] + 20 * math.log10(factor)
    rows, misses = vga_check.compare(limits(), points, {1: FIGURES, 2: FIGURES}, predicted, SPREAD)
    assert rows["top_gain"]["miss"] is miss and ("top_gain" in misses) is miss
    assert rows["top_gain"]["error"] == pytest.approx(factor - 1)


def test_step_error_as_the_worst_step_against_6_02_db():
    # by hand: a step of 6.52 dB is a gain ratio of 2.1184, which is 1.0592 times the ratio 2 of 6.02 dB
    step = 6.52
    assert vga_check.LINEAR["chain.step_error_db"](step - 20 * math.log10(2)) == pytest.approx(2.1184 / 2, abs=1e-4)
    # 0.00 dB predicted against 0.23 dB simulated is 2.6 % off, not an unbounded error
    error = vga_check.error_of("chain.step_error_db", 0.0, 0.23)
    assert error == pytest.approx(1 / 1.0269 - 1, abs=1e-4)
    rows, _ = compared(simulated={"chain.step_error_db": 0.23}, changes={"chain.step_error_db": 0.0})
    assert not rows["step_error"]["miss"]


def test_peaking_near_zero_compared_linearly():
    rows, misses = compared({"chain.peaking_db": 0.0})
    assert rows["chain_peaking"]["error"] == pytest.approx(10 ** (-0.44 / 20) - 1)
    assert "chain_peaking" not in misses


# the worst of each row

@pytest.mark.parametrize("first, second", [(141.8, 112.0), (112.0, 141.8)])
def test_min_row_takes_the_least_in_both_orders(first, second):
    points = {A: dict(FIGURES, **{"range.range_mv": first}), B: dict(FIGURES, **{"range.range_mv": second})}
    predicted = {A: dict(FIGURES, **{"range.range_mv": second}), B: dict(FIGURES, **{"range.range_mv": first})}
    rows, _ = vga_check.compare(limits(), points, {1: FIGURES, 2: FIGURES}, predicted, SPREAD)
    row = rows["range"]
    assert (row["simulated"], row["simulated_at"]) == (112.0, A.label if first == 112.0 else B.label)
    assert (row["prediction"], row["prediction_at"]) == (112.0, B.label if first == 112.0 else A.label)
    assert row["margin"] == pytest.approx(12.0)


@pytest.mark.parametrize("first, second", [(5.2, 6.1), (6.1, 5.2)])
def test_max_row_takes_the_greatest_in_both_orders(first, second):
    points = {A: dict(FIGURES, **{"chain.vn_top": first}), B: dict(FIGURES, **{"chain.vn_top": second})}
    rows, _ = vga_check.compare(limits(), points, {1: FIGURES, 2: FIGURES}, {A: FIGURES, B: FIGURES}, SPREAD)
    row = rows["noise"]
    assert (row["simulated"], row["simulated_at"]) == (6.1, A.label if first == 6.1 else B.label)
    assert row["margin"] == pytest.approx(3.9)


@pytest.mark.parametrize("first, second", [(130.0, 98.0), (98.0, 130.0)])
def test_mismatch_row_takes_the_worst_sample_in_both_orders(first, second):
    samples = {7: dict(FIGURES, **{"range.range_mv": first}), 8: dict(FIGURES, **{"range.range_mv": second})}
    points = {A: FIGURES, B: FIGURES}
    rows, misses = vga_check.compare(limits(), points, samples, points, {"mismatch.range.range_mv": 98.0})
    row = rows["range_mismatch"]
    assert (row["simulated"], row["simulated_at"]) == (98.0, "sample 7" if first == 98.0 else "sample 8")
    assert row["margin"] == pytest.approx(-2.0) and "range_mismatch" not in misses


def test_vcm_low_row_held_at_its_own_corners_only():
    points = {A: dict(FIGURES, **{"range.range_vcm_low_mv": 50.0}), B: dict(FIGURES)}
    rows, _ = vga_check.compare(limits(), points, {1: FIGURES, 2: FIGURES}, points, SPREAD)
    assert rows["range_vcm_low"]["simulated_at"] == B.label


# missing and garbled predictions

def test_missing_prediction_is_a_miss_that_names_it():
    rows, misses = compared(drop=["chain.vn_top"])
    assert "noise" in misses
    assert rows["noise"]["missed"] == "no prediction of chain.vn_top at 1 of 2 corner points"
    rows, misses = vga_check.compare(limits(), {B: FIGURES}, {1: FIGURES, 2: FIGURES}, {B: FIGURES}, {})
    assert rows["range_mismatch"]["missed"] == "no prediction of mismatch.range.range_mv"
    assert misses == ["range_mismatch"]


@pytest.mark.parametrize("value", [math.nan, "4.7", None, math.inf])
def test_garbled_prediction_fails_naming_it(value):
    predicted = {A: dict(FIGURES, **{"chain.vn_top": value})}
    with pytest.raises(CheckError, match=f"predicted chain.vn_top at {A.label}"):
        vga_check.predictions_of((predicted, SPREAD), [A])
    with pytest.raises(CheckError, match="predicted spread mismatch.range.range_mv"):
        vga_check.predictions_of(({A: FIGURES}, {"mismatch.range.range_mv": value}), [A])


@pytest.mark.parametrize("result", [None, ({},), [{}, {}], ({}, {}, {}), ({A: [1.0]}, {})])
def test_model_that_returns_no_pair_of_tables_fails(result):
    with pytest.raises(CheckError, match="predict"):
        vga_check.predictions_of(result, [A])


def test_prediction_at_an_unknown_point_fails():
    with pytest.raises(CheckError, match="no corner point of the check"):
        vga_check.predictions_of(({B: FIGURES}, {}), [A])


# the corner-point table

def test_output_common_mode_from_the_predicted_vcm():
    table, _ = vga_check.predictions_of(({A: {"vga_op.vcm": 0.40}}, {}), [A, B])
    assert table[A][vga_check.OUTPUT_CM] == 0.40 and vga_check.OUTPUT_CM not in table[B]
    table, _ = vga_check.predictions_of(({A: {"vga_op.vcm": 0.40, "vga_op.cm_error_mv": 2.0}}, {}), [A])
    assert table[A][vga_check.OUTPUT_CM] == pytest.approx(0.402)


@pytest.mark.parametrize("factor, miss", [(1.151, True), (0.849, True), (1.149, False), (0.851, False)])
def test_corner_point_step_just_past_fifteen_percent(factor, miss):
    predicted = {A: dict(FIGURES), B: dict(FIGURES)}
    predicted[B]["chain.step2_db"] = FIGURES["chain.step2_db"] + 20 * math.log10(factor)
    by_point, misses = vga_check.point_figures({A: FIGURES, B: FIGURES}, predicted)
    assert ("chain.step2_db" in misses) is miss
    entry = next(entry for entry in by_point[1]["figures"] if entry["figure"] == "chain.step2_db")
    assert entry["error"] == pytest.approx(factor - 1) and entry["miss"] is miss


def test_corner_point_without_prediction_is_a_listed_miss():
    predicted = {A: dict(FIGURES), B: {key: value for key, value in FIGURES.items() if key != vga_check.OUTPUT_CM}}
    _, misses = vga_check.point_figures({A: FIGURES, B: FIGURES}, predicted)
    assert misses == {vga_check.OUTPUT_CM: "no prediction at 1 of 2 corner points"}


@pytest.mark.parametrize("value", [None, math.nan])
def test_missing_or_garbled_simulated_step_fails(value):
    points = {A: dict(FIGURES, **{"chain.span3_db": value})}
    with pytest.raises(CheckError, match=f"simulated chain.span3_db at {A.label}"):
        vga_check.point_figures(points, {A: FIGURES})


# rows held by simulation alone

@pytest.mark.parametrize("step, held", [(6.521, False), (6.519, True), (5.519, False), (5.521, True)])
def test_two_sided_row_just_past_each_limit(step, held):
    rows = vga_check.simulated_only(vga_check.signoff_limits(), limits(),
                                    {A: FIGURES, B: dict(FIGURES, **{"chain.step1_db": step})})
    assert rows["step_3_to_2"]["held"] is held and rows["step_3_to_2"]["simulated"] == step
    assert rows["step_3_to_2"]["prediction"] == "per corner point"


def test_common_mode_and_start_up_rows_are_not_prediction_rows():
    rows = vga_check.simulated_only(vga_check.signoff_limits(), limits(), {A: FIGURES, B: FIGURES})
    assert {"cm_settling", "cm_overshoot", "cm_ringing", "startup_ramp", "startup_release", "startup_time"} <= set(rows)
    assert rows["startup_time"]["prediction"] == "none"
    assert not {"cm_settling", "startup_ramp"} & set(limits())


def test_rows_of_a_bench_the_check_does_not_run_are_listed_as_not_run():
    rows = vga_check.simulated_only(vga_check.signoff_limits(), limits(), {A: FIGURES, B: FIGURES},
                                    vga_check.CHECK_BENCHES)
    assert rows["startup_time"]["held"] is None and rows["startup_time"]["simulated"] is None
    assert rows["cm_settling"]["simulated_at"] == "not run by the check, run by sign-off"
    assert rows["step_3_to_2"]["held"] is True


# bench output

def test_bench_without_a_figure_names_deck_log_and_figure(tmp_path):
    text = "* prints one figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"idd_ua = 500\"\n.endc\n.end\n"
    with pytest.raises(SpiceError) as caught:
        vga_check.run_job(("vga_op", text, tmp_path, ("idd_ua", "vcm")))
    message = str(caught.value)
    assert f"{tmp_path}/vga_op.sp" in message and f"{tmp_path}/vga_op.log" in message and "printed no vcm" in message


def test_bench_with_a_nan_figure_names_it(tmp_path):
    text = "* prints nan\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"gain_top_db = nan\"\n.endc\n.end\n"
    with pytest.raises(CheckError) as caught:
        vga_check.run_job(("chain", text, tmp_path, ("gain_top_db",)))
    message = str(caught.value)
    assert "gain_top_db = nan" in message and f"{tmp_path}/chain.log" in message


def test_every_row_figure_is_printed_by_a_bench():
    known = vga_check.printed()
    assert all(limit.figure in known for limit in vga_check.signoff_limits().values())
    assert all(figure in known or figure == vga_check.OUTPUT_CM for figure in vga_check.PER_POINT)


def test_jobs_cover_every_bench_at_every_point_and_the_sampled_benches(tmp_path):
    jobs, keys = vga_check.jobs_for([tmp_path / "vga.spice"], [A, B], [5, 6], tmp_path)
    assert len(jobs) == 2 * len(vga_check.DECKS) + 2 * len(vga_check.SAMPLE_BENCHES)
    sampled = [job for job, key in zip(jobs, keys) if key[0] == "sample"]
    assert all(".options seed=" in text and "mos_tt_mismatch" in text for _, text, _, _ in sampled)
    assert len({folder for _, _, folder, _ in jobs}) == len(jobs)


# the built check

def test_pending_rows_equal_the_prediction_misses():
    if not BUILT.exists():
        pytest.skip(f"{BUILT} is not built yet (gimfo check vga)")
    record = json.loads(BUILT.read_text())
    listed = {key.split(":", 3)[-1] for key in pending_rows() if key.startswith("gimfo:prediction:vga:")}
    assert listed == set(record["misses"])


# inputs, refused before any run

def test_row_that_no_bench_prints_is_refused(tmp_path):
    spec = tmp_path / "vga.toml"
    spec.write_text(SPEC.read_text().replace('figure = "chain.vn_top"', 'figure = "chain.vn_10meg"'))
    with pytest.raises(vga_check.DesignError, match="chain.vn_10meg is printed by no bench of gimfo_vga"):
        vga_check.spec_limits(load_spec(spec))


def test_missing_or_stale_netlist_is_refused(tmp_path):
    design = ROOT / "gimfo" / "vga" / "start.toml"
    with pytest.raises(CheckError, match="gimfo_vga.spice is missing, rendered by `gimfo render vga`"):
        vga_check.vga_inputs(design, SPEC, tmp_path / "vga")
    (tmp_path / "vga").mkdir()
    vga_check.render_vga(vga_check.load_vga(design), tmp_path / "vga" / "gimfo_vga.spice")
    text = (tmp_path / "vga" / "gimfo_vga.spice").read_text()
    (tmp_path / "vga" / "gimfo_vga.spice").write_text(text.replace("l=3.6u", "l=3.7u", 1))
    with pytest.raises(CheckError, match="not rendered from"):
        vga_check.vga_inputs(design, SPEC, tmp_path / "vga")


def test_locked_rows_are_marked():
    held = limits()
    assert {name for name, limit in held.items() if limit.locked} == {"step_error", "top_gain", "noise", "bandwidth",
                                                                       "supply_current"}
    assert {"chain_peaking", "range_vcm_low", "range_mismatch"} <= set(held)
