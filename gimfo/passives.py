from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from gimfo.design import um
from gimfo.spice import run_deck


# reference geometries of the passives' characterisation
RPPD_LENGTHS = (10.0, 20.0)
CMIM_SIDES = (10.0, 20.0)


def _passive_deck(res, cap, temp, width, bends):
    lines = [
        f"* gimfo passives res_{res} cap_{cap} {temp:g} degC",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp:g}",
    ]
    for k, length in enumerate(RPPD_LENGTHS):
        lines += [f"vr{k} r{k} 0 0.4", f"xr{k} r{k} 0 0 rppd w={um(width)} l={um(length)} b={bends}"]
    for k, side in enumerate(CMIM_SIDES):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 cap_cmim w={um(side)} l={um(side)}"]
    lines += [".control", "op"]
    lines += [f'let r{k} = 0.4 / abs(i(vr{k}))' for k in range(len(RPPD_LENGTHS))]
    lines += [f'echo "r{k} = $&r{k}"' for k in range(len(RPPD_LENGTHS))]
    lines += ["ac lin 1 1e6 1e6"]
    lines += [f"let c{k} = abs(i(vc{k})) / (2 * pi * 1e6)" for k in range(len(CMIM_SIDES))]
    lines += [f'echo "c{k} = $&c{k}"' for k in range(len(CMIM_SIDES))]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def _passive_job(arguments):
    res, cap, temp, width, bends, folder = arguments
    figures = run_deck(_passive_deck(res, cap, temp, width, bends), folder, name="passives", kit="ihp-sg13g2",
                       count=4)
    r0, r1 = figures["r0"], figures["r1"]
    c0, c1 = figures["c0"], figures["c1"]
    slope = (r1 - r0) / (RPPD_LENGTHS[1] - RPPD_LENGTHS[0])
    # c = area * a + perimeter * p, from the two squares
    (s0, s1) = CMIM_SIDES
    matrix = np.array([[s0 * s0, 4 * s0], [s1 * s1, 4 * s1]])
    area, perimeter = np.linalg.solve(matrix, [c0, c1])
    return {"rppd_ohm": r0 - slope * RPPD_LENGTHS[0], "rppd_ohm_per_um": slope,
            "cmim_f_per_um2": area, "cmim_f_per_um": perimeter}


class Passives:
    """The rppd and cap_cmim devices at each (res, cap, temp), as linear fits of ngspice runs."""

    def __init__(self, grid, folder, width=0.5, bends=3, workers=None):
        self.width, self.bends = width, bends
        keys = sorted({(p.res, p.cap, p.temp) for p in grid})
        jobs = [(res, cap, temp, width, bends, Path(folder) / f"res_{res}_cap_{cap}_{temp:g}")
                for res, cap, temp in keys]
        with ProcessPoolExecutor(max_workers=workers) as pool:
            self.fits = dict(zip(keys, pool.map(_passive_job, jobs)))

    def fit(self, point):
        return self.fits[(point.res, point.cap, point.temp)]

    def rppd(self, point, length):
        fit = self.fit(point)
        return fit["rppd_ohm"] + fit["rppd_ohm_per_um"] * np.asarray(length)

    def cmim(self, point, width, length):
        fit = self.fit(point)
        width, length = np.asarray(width), np.asarray(length)
        return fit["cmim_f_per_um2"] * width * length + fit["cmim_f_per_um"] * 2 * (width + length)
