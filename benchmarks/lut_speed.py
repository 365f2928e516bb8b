import argparse
import os
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gimfo import lut
from gimfo.spice import run_deck

DEVICE, LENGTH, CORNER, TEMP = "sg13_lv_nmos", 0.13, "mos_tt", 27.0


def one_point(arguments):
    folder, vgs, vds = arguments
    names = sorted({name for parts in lut.QUANTITIES.values() for name in parts})
    deck = "\n".join([
        f"* one bias point vgs={vgs:g} vds={vds:g}",
        f".lib cornerMOSlv.lib {CORNER}",
        f".temp {TEMP:g}",
        f"vg g 0 {vgs:g}",
        f"vd d 0 {vds:g}",
        "vb b 0 0",
        f"xm d g 0 b {DEVICE} w={lut.WIDTH_UM:g}u l={LENGTH:g}u ng=1",
        ".control",
        "op",
        *[f'echo "{name} = $&@n.xm.n{DEVICE}[{name}]"' for name in names],
        ".endc",
        ".end",
    ])
    return run_deck(deck, folder, name="point", kit="ihp-sg13g2", count=len(names))


def main():
    parser = argparse.ArgumentParser(description="wall time of the table sweeps against one bias point per ngspice call")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)

        start = time.monotonic()
        lut.build(list(lut.DEVICES), list(lut.DEFAULT_LENGTHS), list(lut.DEFAULT_CORNERS), list(lut.DEFAULT_TEMPS),
                  scratch / "grid", workers=args.jobs)
        grid = time.monotonic() - start

        start = time.monotonic()
        lut.run_sweep(DEVICE, LENGTH, CORNER, TEMP, 0.0, scratch / "sweep")
        sweep = time.monotonic() - start

        points = [(scratch / "points" / f"{i}_{j}", vgs, vds)
                  for i, vgs in enumerate(lut.VGS) for j, vds in enumerate(lut.VDS)]
        start = time.monotonic()
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for _ in pool.map(one_point, points, chunksize=16):
                pass
        single = time.monotonic() - start

    print(f"default grid, {len(lut.DEVICES) * len(lut.DEFAULT_LENGTHS) * len(lut.DEFAULT_CORNERS) * len(lut.DEFAULT_TEMPS) * len(lut.VSB)} "
          f"sweeps on {args.jobs} workers: {grid:.1f} s")
    print(f"{DEVICE} L={LENGTH:g} um {CORNER} {TEMP:g} degC vsb=0, {len(points)} bias points:")
    print(f"  one dc sweep in one ngspice call: {sweep:.2f} s")
    print(f"  one bias point per ngspice call on {args.jobs} workers: {single:.1f} s")
    print(f"  ratio: {single / sweep:.0f}")


if __name__ == "__main__":
    main()
