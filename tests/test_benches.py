import math
from pathlib import Path

import pytest

from gimfo.spice import SpiceError, bench_deck, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "tests" / "cases" / "cells"
BOLTZMANN = 1.380649e-23


def measure(tmp_path, bench, cell):
    deck = bench_deck(BENCHES / f"fvf_{bench}.sp", [CELLS / f"{cell}.sp"], vdd=1.2)
    return run_deck(deck, tmp_path, name=f"{bench}_{cell}")


@pytest.mark.parametrize("cell", ["span_low_near", "span_high_near"])
def test_span_is_twice_the_nearer_edge(tmp_path, cell):
    figures = measure(tmp_path, "span", cell)
    assert figures["span_mv"] == pytest.approx(160, abs=3)


def test_span_is_zero_when_the_quiescent_point_is_outside(tmp_path):
    assert measure(tmp_path, "span", "span_quiescent_flat")["span_mv"] == 0


def test_span_edges_in_both_orders(tmp_path):
    low = measure(tmp_path / "low", "span", "span_low_near")
    high = measure(tmp_path / "high", "span", "span_high_near")
    assert low["span_low"] == pytest.approx(0.72, abs=0.003)
    assert low["span_high"] == pytest.approx(0.95, abs=0.003)
    assert high["span_low"] == pytest.approx(0.65, abs=0.003)
    assert high["span_high"] == pytest.approx(0.88, abs=0.003)


def test_ac_without_peaking(tmp_path):
    figures = measure(tmp_path, "ac", "ac_flat")
    assert figures["gain"] == pytest.approx(0.95, rel=1e-3)
    assert figures["bw_mhz"] == pytest.approx(200, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)


def test_ac_with_peaking(tmp_path):
    quality = 1.0
    peak = quality / math.sqrt(1 - 1 / (4 * quality**2))
    shape = 1 - 1 / (2 * quality**2)
    edge = math.sqrt(shape + math.sqrt(shape**2 + 1))
    figures = measure(tmp_path, "ac", "ac_peaking")
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.02)
    assert figures["bw_mhz"] == pytest.approx(200 * edge, rel=0.01)


def test_ac_from_the_source_resistor(tmp_path):
    figures = measure(tmp_path, "ac_source", "ac_input_cap")
    assert figures["gain"] == pytest.approx(0.95, rel=1e-3)
    assert figures["bw_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 1e3 * 1e-12), rel=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)


def test_rout_removes_the_load(tmp_path):
    assert measure(tmp_path, "rout", "rout_50")["rout_1meg"] == pytest.approx(50, rel=0.01)


def test_noise_of_a_resistor(tmp_path):
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 6e3) * 1e9
    assert measure(tmp_path, "noise", "noise_6k")["vn_10meg"] == pytest.approx(expected, rel=0.01)


def test_psrr_of_a_tenth(tmp_path):
    assert measure(tmp_path, "psrr", "psrr_tenth")["psrr_10meg_db"] == pytest.approx(20, abs=0.05)


def test_operating_point(tmp_path):
    figures = measure(tmp_path, "op", "op_known")
    assert figures["idd_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["vout"] == pytest.approx(0.7, abs=1e-4)
    assert figures["vcm"] == pytest.approx(0.2, abs=1e-4)
    assert figures["level_shift_mv"] == pytest.approx(500, abs=0.1)
    assert figures["vsd1_mv"] == pytest.approx(300, abs=0.1)
    assert figures["bias_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["bias_filter_v"] == pytest.approx(0.1, abs=1e-4)
    assert figures["x_v"] == pytest.approx(0.4, abs=1e-4)


def test_benches_start_with_a_title_and_take_the_supply_parameter():
    for bench in sorted(BENCHES.glob("fvf_*.sp")):
        text = bench.read_text()
        assert text.startswith("* "), bench.name
        instance = "xdut vdd 0 in out ib vcm x xg gimfo_fvf_probe" if bench.name == "fvf_stb.sp" \
            else "xdut vdd 0 in out ib vcm gimfo_fvf"
        assert "{vdd}" in text and instance in text, bench.name


def test_a_failing_deck_names_its_log(tmp_path):
    deck = "* broken\nv1 a 0 1\nm1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match=r"broken\.log"):
        run_deck(deck, tmp_path, name="broken")


def test_a_figure_without_a_number_fails():
    with pytest.raises(SpiceError, match="span_mv"):
        parse_figures("gain = 0.95\nspan_mv = \n", "run.log")


def test_a_missing_figure_fails(tmp_path):
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="expected 1 figures"):
        run_deck(deck, tmp_path, name="quiet", count=1)


def test_an_unknown_kit_fails(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        run_deck("* empty\n.end\n", tmp_path, kit="nokit")


def test_span_with_the_input_held_off_vcm(tmp_path):
    low = measure(tmp_path / "low", "span", "span_low_near")
    high = measure(tmp_path / "high", "span", "span_high_near")
    assert low["span_below_mv"] == pytest.approx(100, abs=3)
    assert low["span_above_mv"] == pytest.approx(220, abs=3)
    assert high["span_below_mv"] == pytest.approx(220, abs=3)
    assert high["span_above_mv"] == pytest.approx(100, abs=3)


def test_thd_of_a_known_polynomial(tmp_path):
    # out = 0.7 + a1 x + a2 x^2 + a3 x^3: the second harmonic is a2 A^2 / 2 and the third a3 A^3 / 4,
    # against a fundamental of a1 A + 3 a3 A^3 / 4
    figures = measure(tmp_path, "thd", "thd_polynomial")
    a1, a2, a3 = 0.95, 2.0, 4.0
    for peak, name in ((0.05, "100mv"), (0.1, "200mv")):
        fundamental = a1 * peak + 0.75 * a3 * peak ** 3
        second, third = a2 * peak ** 2 / 2, a3 * peak ** 3 / 4
        assert figures[f"hd2_{name}_pct"] == pytest.approx(100 * second / fundamental, rel=0.01)
        assert figures[f"hd3_{name}_pct"] == pytest.approx(100 * third / fundamental, rel=0.01)
        assert figures[f"thd_{name}_pct"] == pytest.approx(100 * math.hypot(second, third) / fundamental, rel=0.01)
