import math
import re
from pathlib import Path

import numpy as np
import pytest

from gimfo.corners import corner_lines
from gimfo.corners import Point
from gimfo.spec import load_spec
from gimfo.spice import run_deck
from gimfo.vga.cell import load_vga

ROOT = Path(__file__).resolve().parents[1]
VGA = ROOT / "build" / "vga" / "gimfo_vga.spice"
BUFFER = ROOT / "build" / "fvf" / "gimfo_fvf.spice"
TYPICAL = Point("typ", "tt", "typ", "typ", 27.0)

SWITCHES = {"ms3a": ("sa", "a3"), "ms3b": ("b3", "sb"), "ms2a": ("sa", "a2"), "ms2b": ("b2", "sb"),
            "ms1a": ("sa", "a1"), "ms1b": ("b1", "sb")}
CLOSED = {3: ("ms3a", "ms3b", "ms2a", "ms2b", "ms1a", "ms1b"), 2: ("ms2a", "ms2b", "ms1a", "ms1b"),
          1: ("ms1a", "ms1b"), 0: ()}
# the trim devices are always on, in series with the two outer segments
TRIMS = {"mc3a": ("sa", "c3a"), "mc2a": ("a1", "c2a"), "mc2b": ("c2b", "b1"), "mc3b": ("c3b", "sb")}
LADDER = (("c3a", "e3a", "deg3"), ("e3a", "a1", "deg3"), ("c2a", "a2", "deg2"), ("a2", "a3", "deg1"),
          ("a3", "mid", "deg0"), ("mid", "b3", "deg0"), ("b3", "b2", "deg1"), ("b2", "c2b", "deg2"),
          ("b1", "e3b", "deg3"), ("e3b", "c3b", "deg3"))


def deck(body, lines):
    return "\n".join(["* gimfo_vga step relation", ".param vdd = 1.2", *lines,
                      f".include {VGA.resolve()}", f".include {BUFFER.resolve()}", body, ".end"])


def resistances(design, folder):
    body = []
    names = ("deg0", "deg1", "deg2", "deg3", "load")
    for name in names:
        device = design.devices[name]
        body.append(f"v{name} t{name} 0 0.1\nx{name} t{name} 0 0 rppd w={device.w_um}u l={device.l_um}u "
                    f"b={device.bends}")
    body.append(".control\nop")
    body += [f'let r_{name} = -0.1 / i(v{name})\necho "r_{name} = $&r_{name}"' for name in names]
    body.append(".endc")
    figures = run_deck(deck("\n".join(body), corner_lines(TYPICAL)), folder, name="rppd", kit="ihp-sg13g2")
    return {name: figures[f"r_{name}"] for name in names}


def small_signal(design, code, vicm, folder):
    """g_m and r_o of the pair, sink and tail, each switch's g_ds and the vga's gain, from one operating point."""
    units = {name: design.devices[name].units for name in ("pair", "sink", "tail")}
    total = lambda instance, size, kind, field: " + ".join(
        f"@n.xvga.x{instance}_{k + 1}.nsg13_lv_{kind}[{field}]" for k in range(units[size]))
    names = {"gm": total("mpa", "pair", "pmos", "gm"), "gds_pair": total("mpa", "pair", "pmos", "gds"),
             "gds_sink": total("mkp", "sink", "nmos", "gds"), "gds_tail": total("mta", "tail", "pmos", "gds")}
    names.update({f"g_{switch}": f"@n.xvga.x{switch}.nsg13_lv_pmos[gds]" for switch in (*SWITCHES, *TRIMS)})
    # the pair's n-well sits at its source, so gate to bulk counts with gate to source
    names["cgs"] = " + ".join(total("mpa", "pair", "pmos", field) for field in ("cgs", "cgsol", "cgb"))
    names["cgd"] = " + ".join(total("mpa", "pair", "pmos", field) for field in ("cgd", "cgdol"))
    body = f"""
.option noopiter
vdd vdd 0 {{vdd}}
vg0 g0 0 {1.2 if code & 1 else 0}
vg1 g1 0 {1.2 if code & 2 else 0}
vcmi cmi 0 {vicm}
vsig sig 0 dc 0 ac 1
einp dp cmi sig 0 0.5
einn inn cmi sig 0 -0.5
vip dp inp dc 0
xvga vdd 0 inp inn outp outn 0 vcm g0 g1 gimfo_vga
ibp vdd ibp 20u
ibn vdd ibn 20u
xbp vdd 0 outp bufp ibp vcm gimfo_fvf
xbn vdd 0 outn bufn ibn vcmn gimfo_fvf
rlp bufp 0 2k
clp bufp 0 1p
rln bufn 0 2k
cln bufn 0 1p
.control
op
""" + "\n".join(f'let {name} = {value}\necho "{name} = $&{name}"' for name, value in names.items()) + """
ac lin 1 1e6 1e6
let vga = mag(v(outp) - v(outn))
echo "vga = $&vga"
ac lin 1 50e6 50e6
let miller = -real(v(outn) / v(inp))
let cin = imag(i(vip)) / (2 * pi * 50e6 * 0.5)
echo "miller = $&miller"
echo "cin = $&cin"
.endc"""
    return run_deck(deck(body, corner_lines(TYPICAL)), folder, name=f"code{code}", kit="ihp-sg13g2")


def ladder(code, values, conductances):
    """R_S + R_on between the pair's sources: 1 A into sa with sb held at 0 V."""
    nodes = ["sa", "c3a", "e3a", "a1", "c2a", "a2", "a3", "mid", "b3", "b2", "c2b", "b1", "e3b", "c3b", "sb"]
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    branches = [(a, b, 1 / values[key]) for a, b, key in LADDER]
    branches += [(*SWITCHES[switch], conductances[switch]) for switch in CLOSED[code]]
    branches += [(*TRIMS[trim], conductances[trim]) for trim in TRIMS]
    for a, b, g in branches:
        i, j = index[a], index[b]
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    keep = list(range(len(nodes) - 1))
    current = np.zeros(len(keep))
    current[0] = 1
    return np.linalg.solve(matrix[np.ix_(keep, keep)], current)[0]


def relation(gm, ro_pair, ro_sink, ro_tail, load, degeneration):
    """R_eff/(1/g_m + R_S/2 + R_on/2) of a half circuit, with the tail's r_o across its half of the ladder."""
    half = 1 / (1 / degeneration + 1 / ro_tail)
    r_eff = 1 / (1 / load + 1 / ro_sink + 1 / (ro_pair * (1 + gm * half) + half))
    return r_eff / (1 / gm + half)


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    assert VGA.exists() and BUFFER.exists(), "the netlists are rendered by `make`"
    folder = tmp_path_factory.mktemp("steps")
    design = load_vga(ROOT / "build" / "vga" / "design.toml")
    vicm = load_spec(ROOT / "specs" / "vga.toml").input_cm_v
    values = resistances(design, folder)
    rows, inputs = {}, {}
    for code in CLOSED:
        small = small_signal(design, code, vicm, folder)
        conductances = {switch: small[f"g_{switch}"] for switch in (*SWITCHES, *TRIMS)}
        degeneration = ladder(code, values, conductances) / 2
        hand = relation(small["gm"], 1 / small["gds_pair"], 1 / small["gds_sink"], 1 / small["gds_tail"],
                        values["load"], degeneration)
        # the top switch of each half lies in series with the centre segment
        rows[code] = (hand, small["vga"], small["gm"] / conductances["ms3a"])
        inputs[code] = (small["cgs"] / (1 + small["gm"] * degeneration) + small["cgd"] * (1 + small["miller"]),
                        small["cin"])
    return rows, inputs


def test_each_setting_against_the_relation(steps):
    for code, (hand, simulated, _) in steps[0].items():
        assert hand == pytest.approx(simulated, rel=0.03), code


def test_steps_in_order_and_near_six_db(steps):
    rows = steps[0]
    gains = [rows[code][1] for code in (3, 2, 1, 0)]
    assert gains == sorted(gains, reverse=True)
    for high, low in zip((3, 2, 1), (2, 1, 0)):
        hand = 20 * math.log10(rows[high][0] / rows[low][0])
        simulated = 20 * math.log10(rows[high][1] / rows[low][1])
        assert hand == pytest.approx(simulated, abs=0.1)
        assert simulated == pytest.approx(6.02, abs=0.5)


def test_top_switch_is_small_against_the_pair(steps):
    assert steps[0][3][2] <= 0.05


@pytest.mark.parametrize("code", [3, 2])
def test_input_capacitance_against_the_hand_relation(steps, code):
    # C_gs/(1 + g_m R_S/2) + C_gd (1 + A) from the pair's charges, with A taken at 50 MHz
    hand, simulated = steps[1][code]
    assert simulated == pytest.approx(hand, rel=0.2)


def test_benches_hold_the_input_level():
    level = load_spec(ROOT / "specs" / "vga.toml").input_cm_v
    for bench in sorted((ROOT / "benches").glob("vga_*.sp")):
        match = re.search(r"^\.param vicm = (\S+)$", bench.read_text(), flags=re.M)
        if "vicm" in bench.read_text():
            assert match and float(match.group(1)) == level, bench.name
