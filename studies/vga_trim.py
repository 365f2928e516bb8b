import argparse
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vga_point import CORNERS, design_with, points, run, summary
from gimfo.corners import corner_lines
from gimfo.corners import Point
from gimfo.vga.render import render_vga
from gimfo.vga.cell import load_vga

SEGMENTS = ("deg0", "deg1", "deg2", "deg3")
NOMINAL = {"step1_db": 6.0206, "span2_db": 12.0412, "span3_db": 18.0618}
TYPICAL = Point("typ", "tt", "typ", "typ", 27.0)


def snap(length):
    return max(0.5, round(round(length / 0.005) * 0.005, 3))


class Trim:
    """Ladder lengths trimmed by ngspice runs of the chain testbench on a design point."""

    def __init__(self, design, settings, buffer, folder, workers):
        self.design, self.settings, self.buffer = design, list(settings), Path(buffer)
        self.folder, self.workers, self.count = Path(folder), workers, 0

    def render(self, lengths, folder):
        settings = self.settings + [f"{name}.l_um={lengths[name]:.3f}" for name in SEGMENTS]
        return render_vga(load_vga(design_with(self.design, settings, folder)), folder / "gimfo_vga.spice")

    def run(self, cases):
        """cases: (lengths, bench, point); the figures of each."""
        jobs = []
        for lengths, bench, point in cases:
            self.count += 1
            folder = self.folder / f"run{self.count}"
            jobs.append((bench, point.corner, corner_lines(point), [self.render(lengths, folder), self.buffer],
                         folder / bench, 1.2))
        with ThreadPoolExecutor(self.workers) as pool:
            results = [figures for _, _, figures in pool.map(run, jobs)]
        failed = [figures["error"] for figures in results if "error" in figures]
        if failed:
            raise SystemExit(failed[0])
        return results

    def typical(self, lengths, goal, rounds=5):
        """Newton steps on the four lengths toward top gain, step1, step2 and step3 at typical, 27 degC."""
        names = ("gain3_db", "step1_db", "step2_db", "step3_db")
        for _ in range(rounds):
            trials = [dict(lengths)] + [{**lengths, name: snap(lengths[name] * 1.1 + 0.05)} for name in SEGMENTS]
            figures = self.run([(trial, "chain", TYPICAL) for trial in trials])
            base = np.array([figures[0][name] for name in names])
            if np.max(np.abs(goal - base)) < 0.004:
                break
            jacobian = np.array([[(figures[k + 1][name] - base[i]) / (trials[k + 1][segment] - lengths[segment])
                                  for k, segment in enumerate(SEGMENTS)] for i, name in enumerate(names)])
            change = np.linalg.lstsq(jacobian, goal - base, rcond=None)[0]
            lengths = {segment: snap(lengths[segment] + change[k]) for k, segment in enumerate(SEGMENTS)}
        return lengths

    def corners(self, lengths, benches):
        grid = points(CORNERS, (0, 85))
        cases = [(lengths, bench, point) for bench in benches for point in grid]
        figures = self.run(cases)
        return {(bench, f"{point.corner} {point.temp:g}"): result
                for (_, bench, point), result in zip(cases, figures)}

    def centred(self, lengths, gain, rounds):
        """The typical targets move by the offset of the centre of each span's corner spread."""
        goal = np.array([gain, 6.0206, 6.0206, 6.0206])
        lengths = self.typical(lengths, goal)
        for _ in range(rounds):
            results = self.corners(lengths, ("chain",))
            centre = {name: np.mean([min(r[name] for r in results.values()), max(r[name] for r in results.values())])
                      for name in NOMINAL}
            step1 = goal[1] + NOMINAL["step1_db"] - centre["step1_db"]
            span2 = goal[1] + goal[2] + NOMINAL["span2_db"] - centre["span2_db"]
            span3 = goal[1:].sum() + NOMINAL["span3_db"] - centre["span3_db"]
            goal = np.array([gain, step1, span2 - step1, span3 - span2])
            lengths = self.typical(lengths, goal, rounds=4)
        return lengths, goal


def main():
    parser = argparse.ArgumentParser(description="the vga's ladder trimmed at typical and centred over the corners")
    parser.add_argument("--design", default="build/vga/design.toml")
    parser.add_argument("--set", nargs="*", default=[], help="device.field=value")
    parser.add_argument("--gain", type=float, default=13.45, help="top gain of the chain at typical, 27 degC")
    parser.add_argument("--rounds", type=int, default=2)
    parser.add_argument("--buffer", default="build/fvf/gimfo_fvf.spice")
    parser.add_argument("--folder", default="build/studies/vga_trim")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args()

    trim = Trim(arguments.design, arguments.set, arguments.buffer, arguments.folder, arguments.workers)
    start = load_vga(design_with(arguments.design, arguments.set, Path(arguments.folder) / "start"))
    lengths = {name: start.devices[name].l_um for name in SEGMENTS}
    lengths, goal = trim.centred(lengths, arguments.gain, arguments.rounds)
    print(" ".join(f"{name}.l_um={lengths[name]:.3f}" for name in SEGMENTS))
    print("typical targets: " + ", ".join(f"{value:.4f}" for value in goal))
    print("\n".join(summary(trim.corners(lengths, ("vga_op", "chain", "range", "ports")))))


if __name__ == "__main__":
    main()
