import argparse
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gimfo.corners import corner_lines, points
from gimfo.fvf.benches import text_ua
from gimfo.fvf.cell import load_fvf
from gimfo.fvf.model import Sizes
from gimfo.tables import Library
from gimfo.spec import load_spec
from gimfo.spice import START, run_deck

DECK = """* gimfo_fvf replica reference
{start}
.param vdd = {vdd}
{lines}
.include {netlist}
vdd vdd 0 {{vdd}}
iref vdd ib {ibias}u
xdut vdd 0 in out ib vcm gimfo_fvf
ein in 0 vcm 0 1
rl out 0 2k
.control
op
let vsg1r = v(xdut.sr) - v(vcm)
let vsg2r = {vdd} - v(xdut.xr)
let vsg6r = v(xdut.sr) - v(xdut.xr)
let vsd1 = v(out) - v(xdut.x)
echo "vsg1r = $&vsg1r"
echo "vsg2r = $&vsg2r"
echo "vsg6r = $&vsg6r"
echo "vsd1 = $&vsd1"
echo "vcm = $&v(vcm)"
.endc
.end
"""


def source_gate(sizes, point, library, name, current, drop=0.0):
    """V_SG of a device at a drain current with its V_SD drop below its V_SG, by bisection over its table."""
    plane = library.plane(sizes.models[name], point.process, sizes.lengths[name], point.temp, "id")
    low, high = 0.0, 1.2
    for _ in range(50):
        middle = (low + high) / 2
        above = sizes.widths[name][0] * plane(middle, middle - drop) > current
        low, high = (low, middle) if above else (middle, high)
    return (low + high) / 2


def by_tables(design, point, library, unit):
    sizes = Sizes.of(design)
    vsg6 = source_gate(sizes, point, library, "m6r", unit)
    vsg1 = source_gate(sizes, point, library, "m1r", unit)
    vsg2 = source_gate(sizes, point, library, "m2r", 2 * unit, vsg6)
    return vsg1, vsg2, vsg6


def main():
    parser = argparse.ArgumentParser(description="the replica's reference by the tables and by ngspice at every corner point")
    parser.add_argument("--design", default="build/fvf/design.toml")
    parser.add_argument("--netlist", default="build/fvf/gimfo_fvf.spice")
    parser.add_argument("--spec", default="specs/vga_buffer.toml")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--out", default="build/fvf/replica")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    design, spec = load_fvf(args.design), load_spec(args.spec)
    grid = points(spec, spec.temperatures)
    library = Library(args.tables, temps=spec.temperatures).require({point.process for point in grid})
    unit = design.ibias_ua * 1e-6 / design.devices["m4"].units
    netlist = Path(args.netlist).resolve()

    def simulate(point):
        text = DECK.format(start=START, vdd=spec.supply_v, ibias=text_ua(design.ibias_ua), lines="\n".join(corner_lines(point)),
                           netlist=netlist)
        folder = Path(args.out) / f"{point.corner}_{point.temp:g}"
        return run_deck(text, folder, kit="ihp-sg13g2", count=5)

    with ThreadPoolExecutor(args.jobs) as pool:
        simulated = list(pool.map(simulate, grid))

    print(f"{'corner point':<28} {'tables: V_SG1R V_SG2R V_SG6R v(vcm)':>36}   {'ngspice: V_SG1R V_SG2R V_SG6R v(vcm) V_SD1':>44}")
    for point, figures in zip(grid, simulated):
        vsg1, vsg2, vsg6 = by_tables(design, point, library, unit)
        vcm = spec.supply_v - vsg1 - vsg2 + vsg6
        print(f"{point.label:<28} {vsg1:>14.3f} {vsg2:>6.3f} {vsg6:>6.3f} {vcm:>6.3f}   "
              f"{figures['vsg1r']:>15.3f} {figures['vsg2r']:>6.3f} {figures['vsg6r']:>6.3f} {figures['vcm']:>6.3f} "
              f"{figures['vsd1']:>5.3f}")


if __name__ == "__main__":
    main()
