import math
import re
from pathlib import Path

import numpy as np
import pytest

from gimfo import equations
from gimfo.equations import Fvf

LESSON = Path(__file__).resolve().parent / "fixtures" / "source-follower-lesson.txt"


@pytest.fixture(scope="module")
def lesson():
    line = next(line for line in LESSON.read_text().splitlines() if line.startswith("Expected measurements:"))
    values = dict(re.findall(r"(\w+) = ([-+0-9.e]+)", line))
    return {name: float(value) for name, value in values.items()}


def test_lesson_line_is_read(lesson):
    assert lesson["gm"] == pytest.approx(256.4e-6, rel=1e-3)
    assert lesson["gmb"] == pytest.approx(46.66e-6, rel=1e-3)
    assert lesson["gds"] == pytest.approx(1.666e-6, rel=1e-3)


def test_lesson_gain(lesson):
    gain = equations.follower_gain(lesson["gm"], lesson["gmb"], lesson["gds"])
    assert round(gain, 4) == 0.8414
    assert gain == pytest.approx(lesson["gain_hand"], rel=1e-5)
    assert gain == pytest.approx(lesson["gain"], rel=1e-5)


def test_lesson_gain_rounded_values():
    assert round(equations.follower_gain(256.4e-6, 46.66e-6, 1.666e-6), 4) == 0.8414


def test_lesson_output_resistance(lesson):
    rout = equations.follower_rout(lesson["gm"], lesson["gmb"], lesson["gds"])
    assert rout == pytest.approx(3282, abs=0.6)
    assert rout == pytest.approx(lesson["rout_hand"], rel=1e-5)

    # the approximate form leaves out g_ds, so it lands near 3300 ohm and not on 3282
    approx = equations.follower_rout_approx(lesson["gm"], lesson["gmb"])
    assert approx == pytest.approx(3300, abs=2)


def test_lesson_loaded_gain(lesson):
    loaded = equations.loaded_gain(equations.follower_gain(lesson["gm"], lesson["gmb"], lesson["gds"]), 3298, 10e3)
    assert loaded == pytest.approx(0.6327, abs=1e-4)
    assert round(equations.loaded_gain(0.8414, 3298, 10e3), 4) == 0.6327
    assert equations.loaded_gain(lesson["gain"], lesson["rout"], 10e3) == pytest.approx(lesson["gain_10k"], rel=1e-5)


def test_follower_gain_with_a_load():
    assert equations.follower_gain(1e-3, 0.0, 0.0, 1e-3) == pytest.approx(0.5)


# closed forms against the two-node model at their limits

STRONG = dict(gm1=1e-3, gds1=1e-5, gm2=5e-3, gds2=1e-4, gds3=1e-5)


def test_fvf_output_resistance_against_the_model():
    model = Fvf(**STRONG, gload=0.0, cload=0.0)
    closed = equations.fvf_rout(STRONG["gm1"], 1 / STRONG["gds1"], 1 / STRONG["gds3"], STRONG["gm2"])
    assert model.rout(1.0)[..., 0] == pytest.approx(closed, rel=0.02)
    assert closed == pytest.approx(4.0)


def test_fvf_output_resistance_needs_both_output_resistances_at_x():
    # r_o3 in parallel halves r_x here, so leaving it out is a factor of 2
    model = Fvf(**STRONG, gload=0.0, cload=0.0)
    alone = equations.fvf_rout(STRONG["gm1"], 1 / STRONG["gds1"], math.inf, STRONG["gm2"])
    assert model.rout(1.0)[..., 0] == pytest.approx(2 * alone, rel=0.02)


def test_fvf_short_circuit_transconductance_against_the_model():
    # a very large load conductance stands for the short; r_o3 is left out as the closed form does
    values = {**STRONG, "gds3": 0.0}
    shorted = 1e4
    model = Fvf(**values, gload=shorted, cload=0.0)
    current = abs(model.gain(1.0)[..., 0]) * shorted
    closed = equations.fvf_short_circuit_gm(values["gm1"], 1 / values["gds1"], values["gm2"])
    assert current == pytest.approx(closed, rel=0.02)


def test_fvf_output_pole_against_the_model():
    model = Fvf(**STRONG, gload=0.0, cload=1e-12)
    frequency = np.logspace(6, 11, 2001)
    measured = equations.bandwidth(frequency, model.gain(frequency))
    closed = equations.fvf_pole_out(STRONG["gm2"], STRONG["gm1"], STRONG["gds1"], STRONG["gds3"], 1e-12)
    assert measured == pytest.approx(closed, rel=0.03)


def test_fvf_pole_at_x_against_the_open_loop():
    # with out held by a large load, the open loop falls at the pole of x alone
    cx = 100e-15
    model = Fvf(**STRONG, cgs2=cx, gload=1.0, cload=0.0)
    frequency = np.logspace(3, 11, 4001)
    loop = model.loop_gain(frequency)
    measured = equations.bandwidth(frequency, loop)
    closed = equations.fvf_pole_x(STRONG["gds1"], STRONG["gds3"], cx)
    assert measured == pytest.approx(closed, rel=0.03)


def test_follower_gain_in_the_model():
    # at low frequency the model is M1's follower gain into the load through the loop's output resistance
    model = Fvf(**STRONG, gload=1 / 2000, cload=0.0)
    follower = equations.follower_gain(STRONG["gm1"], 0.0, STRONG["gds1"])
    expected = equations.loaded_gain(follower, model.rout(1.0)[..., 0], 2000)
    assert abs(model.gain(1.0)[..., 0]) == pytest.approx(expected, rel=0.002)


def test_fvf_window():
    low, high = equations.fvf_window(1.2, 0.7, 0.1, 0.2)
    assert (low, high) == pytest.approx((0.6, 1.0))
    assert equations.follower_lower_limit(0.763, 0.128) == pytest.approx(0.891)


# the figures drawn from a response

def test_bandwidth_and_peaking_of_a_known_second_order_response():
    frequency = np.logspace(6, 10, 4001)
    s = 2j * math.pi * frequency
    natural = 2 * math.pi * 1e8
    for damping, peak in ((1 / math.sqrt(2), 1.0), (0.3, 1 / (2 * 0.3 * math.sqrt(1 - 0.09)))):
        response = natural ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2)
        assert equations.peaking(response) == pytest.approx(peak, rel=1e-3)
    response = natural ** 2 / (s ** 2 + math.sqrt(2) * natural * s + natural ** 2)
    assert equations.bandwidth(frequency, response) == pytest.approx(1e8, rel=1e-3)


def test_phase_margin_of_a_known_loop():
    # two poles, unity gain where the second pole adds 45 degrees
    frequency = np.logspace(3, 10, 7001)
    s = 2j * math.pi * frequency
    first, second = 2 * math.pi * 1e4, 2 * math.pi * 1e8
    gain = abs((1j * second / first + 1) * (1j + 1))
    loop = gain / ((1 + s / first) * (1 + s / second))
    margin, crossing = equations.phase_margin(frequency, loop)
    assert crossing == pytest.approx(1e8, rel=2e-3)
    assert margin == pytest.approx(45, abs=0.2)


def test_phase_margin_without_a_crossing_is_nan():
    frequency = np.logspace(3, 6, 301)
    margin, crossing = equations.phase_margin(frequency, 0.5 / (1 + 2j * math.pi * frequency / 1e4))
    assert math.isnan(margin) and math.isnan(crossing)


# the start point's half circuit at typical, 27 degC, as doc/vga.rst gives it
VGA_HALF = {"gm": 5.136e-3, "ro_pair": 14.1e3, "ro_sink": 8.72e3, "ro_tail": 22.7e3, "r_load": 1968.1}
VGA_LADDER = {3: 200.5, 2: 846.1, 1: 2188.1, 0: 5132.9}


def vga_half_circuit(gm, ro_pair, ro_sink, ro_tail, r_load, degeneration):
    """Nodal solution of the half circuit at DC: nodes source and drain, the gate at 1 V."""
    g = np.array([[gm + 1 / ro_pair + 1 / ro_tail + 1 / degeneration, -1 / ro_pair],
                  [-(gm + 1 / ro_pair), 1 / ro_pair + 1 / ro_sink + 1 / r_load]])
    source, drain = np.linalg.solve(g, [gm, -gm])
    return abs(drain)


def test_vga_setting_gain_is_the_half_circuit():
    for total in VGA_LADDER.values():
        gain = equations.vga_setting_gain(**VGA_HALF, degeneration=total / 2)
        assert gain == pytest.approx(vga_half_circuit(**VGA_HALF, degeneration=total / 2), rel=1e-9)


def test_vga_steps_near_six_db_and_the_pair_ro_in_the_transconductance():
    gains = {code: equations.vga_setting_gain(**VGA_HALF, degeneration=total / 2) for code, total in VGA_LADDER.items()}
    for high, low in ((3, 2), (2, 1), (1, 0)):
        assert 20 * math.log10(gains[high] / gains[low]) == pytest.approx(6.02, abs=0.1)
    # without r_o of the pair in the transconductance the lowest setting reads about 1 % high
    gm, source = VGA_HALF["gm"], equations.parallel(VGA_LADDER[0] / 2, VGA_HALF["ro_tail"])
    plain = equations.degenerated_gm(gm, 0.0, source)
    assert plain / equations.degenerated_gm(gm, 1 / VGA_HALF["ro_pair"], source) == pytest.approx(1.013, abs=0.003)


def test_vga_input_capacitance_bootstrap_and_miller():
    assert equations.vga_input_capacitance(1e-12, 0.1e-12, 5e-3, 100.0, 4.0) == pytest.approx(1e-12 / 1.5 + 0.5e-12)
    assert equations.vga_input_capacitance(1e-12, 0.0, 5e-3, 0.0, 4.0) == pytest.approx(1e-12)
