import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gimfo import corners
from gimfo.spec import load_spec
from gimfo.spice import SpiceError, bench_deck, run_deck

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "fvf" / "gimfo_fvf.spice"
CONFIG = ROOT / "signoff" / "fvf.toml"
NEVER_RISES = ROOT / "tests" / "faults" / "bias_never_rises.patch"
BIAS_NODES = ("bias_v", "bias_filter_v")
NODES = (*BIAS_NODES, "x_v", "vcm")


def every_point():
    spec = load_spec(ROOT / "specs" / "vga_buffer.toml")
    return corners.points(spec, spec.temperatures) + corners.crossing_points()


def run(bench, point, folder):
    assert SIZED.exists(), f"{SIZED} is missing, written by `make`"
    deck = bench_deck(bench, [SIZED], vdd=point.vdd, lines=corners.corner_lines(point))
    return run_deck(deck, folder, name=Path(bench).stem, kit="ihp-sg13g2")


def off_rails(figures, vdd):
    """The nodes of an operating point that lie outside 0 V to vdd, or that the bench did not print."""
    found = []
    for name in NODES:
        value = figures.get(name)
        if value is None:
            found.append(f"{name} not printed")
        elif not 0.0 <= value <= vdd:
            found.append(f"{name} = {value:g}")
    return found


def powerup_limit(name):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows[name]["max"]


# the operating point from zero

@pytest.mark.parametrize("point", every_point(), ids=lambda point: point.label.replace(" ", "_"))
def test_operating_point_from_zero(point, tmp_path):
    figures = run(ROOT / "benches" / "fvf_op.sp", point, tmp_path)
    assert off_rails(figures, point.vdd) == []
    assert 0.3 < figures["bias_v"] < 0.7
    assert 400 < figures["idd_ua"] < 600


def test_a_node_past_either_rail_is_found():
    inside = {"bias_v": 0.5, "bias_filter_v": 0.5, "x_v": 0.4, "vcm": 0.4}
    assert off_rails(inside, 1.2) == []
    assert off_rails({**inside, "bias_filter_v": -1e-3}, 1.2) == ["bias_filter_v = -0.001"]
    assert off_rails({**inside, "bias_v": 1.201}, 1.2) == ["bias_v = 1.201"]
    assert off_rails({**inside, "bias_v": -6.77, "bias_filter_v": -9.65e15}, 1.2) == \
        ["bias_v = -6.77", "bias_filter_v = -9.65e+15"]


def test_a_node_not_printed_is_found():
    assert off_rails({"bias_v": 0.5, "x_v": 0.4, "vcm": 0.4}, 1.2) == ["bias_filter_v not printed"]


def test_a_bare_newton_run_lands_off_the_rails_at_sf_cold(tmp_path):
    # the same deck without the start by gmin stepping, which the benches carry
    point = corners.Point("sf", "sf", "typ", "typ", 0.0)
    text = (ROOT / "benches" / "fvf_op.sp").read_text()
    assert text.count(".option noopiter\n") == 1
    bare = tmp_path / "fvf_op.sp"
    bare.write_text(text.replace(".option noopiter\n", ""))
    figures = run(bare, point, tmp_path / "run")
    assert "bias_filter_v" in " ".join(off_rails(figures, point.vdd))


# power-up

@pytest.mark.parametrize("point", [corners.Point("typ", "tt", "typ", "typ", 27.0), corners.Point("sf", "sf", "typ", "typ", 0.0)],
                         ids=["typ_27", "sf_0"])
def test_powerup_reaches_the_operating_point(point, tmp_path):
    figures = run(ROOT / "benches" / "fvf_powerup.sp", point, tmp_path)
    for name in ("bias", "x", "vcm"):
        assert 0 <= figures[f"{name}_mv"] <= powerup_limit(f"powerup_{name}")


def test_powerup_fails_when_the_bias_current_never_rises(tmp_path):
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "fvf_powerup.sp", copy / "benches")
    subprocess.run(["patch", "-p1", "-s", "-i", str(NEVER_RISES)], cwd=copy, check=True)
    figures = run(copy / "benches" / "fvf_powerup.sp", corners.Point("typ", "tt", "typ", "typ", 27.0), tmp_path / "run")
    assert figures["bias_mv"] > powerup_limit("powerup_bias")


def test_powerup_bench_that_prints_nothing_fails(tmp_path):
    text = (ROOT / "benches" / "fvf_powerup.sp").read_text().replace('echo "bias_mv = $&bias_mv"\n', "")
    bench = tmp_path / "fvf_powerup.sp"
    bench.write_text(text)
    figures = run(bench, corners.Point("typ", "tt", "typ", "typ", 27.0), tmp_path / "run")
    with pytest.raises(KeyError):
        figures["bias_mv"]


def test_powerup_bench_with_a_garbled_line_fails(tmp_path):
    text = (ROOT / "benches" / "fvf_powerup.sp").read_text().replace("find v(ib) at=20u", "find v(nowhere) at=20u", 1)
    bench = tmp_path / "fvf_powerup.sp"
    bench.write_text(text)
    with pytest.raises(SpiceError):
        run(bench, corners.Point("typ", "tt", "typ", "typ", 27.0), tmp_path / "run")
