import math
from pathlib import Path

import pytest

from gimfo.spice import bench_deck, run_deck

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "cells"


def measure(tmp_path, bench, cell):
    deck = bench_deck(ROOT / "benches" / f"vga_{bench}.sp", [CELLS / f"{cell}.sp", CELLS / "vga_follower.sp"], vdd=1.2)
    return run_deck(deck, tmp_path, name=f"{bench}_{cell}")


def test_spans_and_steps_of_known_gains(tmp_path):
    figures = measure(tmp_path, "chain", "vga_steps")
    assert figures["gain_top_db"] == pytest.approx(20 * math.log10(4), abs=0.005)
    assert figures["step1_db"] == pytest.approx(20 * math.log10(2), abs=0.005)
    assert figures["step2_db"] == pytest.approx(20 * math.log10(2 / 0.9), abs=0.005)
    assert figures["step3_db"] == pytest.approx(20 * math.log10(0.9 / 0.5), abs=0.005)
    assert figures["span2_db"] == pytest.approx(20 * math.log10(4 / 0.9), abs=0.005)
    assert figures["span3_db"] == pytest.approx(20 * math.log10(8), abs=0.005)
    assert figures["step_error_db"] == pytest.approx(20 * math.log10(2 / 0.9) - 20 * math.log10(2), abs=0.005)


@pytest.mark.parametrize("cell", ["vga_ports_p", "vga_ports_n"])
def test_input_capacitance_of_the_greater_side_at_the_top_code(tmp_path, cell):
    figures = measure(tmp_path, "ports", cell)
    assert figures["cin_top_pf"] == pytest.approx(1.5, rel=1e-3)
    assert figures["cin3_pf"] == pytest.approx(1.5, rel=1e-3)
    assert figures["cin1_pf"] == pytest.approx(0.75, rel=1e-3)


def test_output_resistance_greatest_over_the_codes_in_both_orders(tmp_path):
    first = measure(tmp_path / "p", "ports", "vga_ports_p")
    later = measure(tmp_path / "n", "ports", "vga_ports_n")
    assert (first["rout3_ohm"], first["rout2_ohm"]) == (pytest.approx(1500), pytest.approx(1000))
    assert (later["rout3_ohm"], later["rout2_ohm"]) == (pytest.approx(1000), pytest.approx(1500))
    assert first["rout_max_ohm"] == pytest.approx(1500, rel=1e-3)
    assert later["rout_max_ohm"] == pytest.approx(1500, rel=1e-3)


def test_range_with_the_vcm_input_held_low(tmp_path):
    # each output is v(vcm) +- (v(vcm) - 0.1) tanh(u), whose slope falls to 90 % at tanh(u) = sqrt(0.1)
    figures = measure(tmp_path, "range", "vga_limiter")
    edge = math.sqrt(0.1)
    assert figures["range_mv"] == pytest.approx((0.4 - 0.1) * edge * 1e3, abs=1)
    assert figures["range_vcm_low_mv"] == pytest.approx((0.37 - 0.1) * edge * 1e3, abs=1)
    assert figures["gain_dc"] == pytest.approx(4, rel=1e-3)
