import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import test_vga_steps as steps  # noqa: E402
from vga_point import CORNERS  # noqa: E402
from gimfo.corners import Point  # noqa: E402
from gimfo.spec import load_spec  # noqa: E402
from gimfo.vga.cell import load_vga  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="the vga's gain relation and input capacitance by hand at each code")
    parser.add_argument("--design", default="build/vga/design.toml")
    parser.add_argument("--corner", default="typ", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--folder", default="build/studies/vga_hand")
    arguments = parser.parse_args()

    # the relation's helpers read the rendered netlists and the point from their module
    steps.TYPICAL = Point(arguments.corner, *CORNERS[arguments.corner], arguments.temp)
    design = load_vga(arguments.design)
    vicm = load_spec(ROOT / "specs" / "vga.toml").input_cm_v
    folder = Path(arguments.folder)
    values = steps.resistances(design, folder)
    print(" ".join(f"{name} {value:.1f} ohm" for name, value in values.items()))
    print("code  gm_mS  rop_k  rosink_k  rotail_k  RS+Ron  Reff  hand  hand_rotail  vga  cin_hand_pF  cin_pF")
    for code in (3, 2, 1, 0):
        small = steps.small_signal(design, code, vicm, folder)
        conductances = {name: small[f"g_{name}"] for name in (*steps.SWITCHES, *steps.TRIMS)}
        degeneration = steps.ladder(code, values, conductances) / 2
        ro_pair, ro_sink, ro_tail = 1 / small["gds_pair"], 1 / small["gds_sink"], 1 / small["gds_tail"]
        r_eff = 1 / (1 / values["load"] + 1 / ro_sink + 1 / (ro_pair * (1 + small["gm"] * degeneration) + degeneration))
        plain = r_eff / (1 / small["gm"] + degeneration)
        hand = steps.relation(small["gm"], ro_pair, ro_sink, ro_tail, values["load"], degeneration)
        cin = small["cgs"] / (1 + small["gm"] * degeneration) + small["cgd"] * (1 + small["miller"])
        print(f"{code}  {small['gm'] * 1e3:.3f}  {ro_pair / 1e3:.1f}  {ro_sink / 1e3:.2f}  {ro_tail / 1e3:.1f}  "
              f"{2 * degeneration:.1f}  {r_eff:.0f}  {plain:.3f}  {hand:.3f}  {small['vga']:.3f}  "
              f"{cin * 1e12:.3f}  {small['cin'] * 1e12:.3f}")


if __name__ == "__main__":
    main()
