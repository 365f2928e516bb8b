import argparse
import json
import re
import sys
from pathlib import Path

from gimfo.spec import load_spec
from gimfo.tables import Library
from gimfo.vga import model as vga_model
from gimfo.vga.cell import load_vga

ROOT = Path(__file__).resolve().parents[1]

# figures held against simulation, and how each is compared
FIGURES = ("vga_op.idd_ua", "chain.gain_top_db", "chain.step1_db", "chain.step2_db", "chain.step3_db",
           "chain.span2_db", "chain.span3_db", "chain.bw_min_mhz", "chain.vn_top", "chain.peaking_db",
           "ports.cin_top_pf", "range.range_mv", "range.range_vcm_low_mv")


def read_log(path):
    """Figures of each corner point from the printout of ``vga_point.py --all``."""
    points = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) (\w+) (\d+): (.*)$", line)
        if not match:
            continue
        bench, corner, temp, rest = match.groups()
        for part in rest.split(", "):
            name, value = part.split("=")
            points.setdefault(f"{corner} {temp}", {})[f"{bench}.{name}"] = float(value)
    return points


def error(figure, predicted, simulated):
    """The relative error, dB figures as their linear quantity."""
    if figure.endswith("_db") and "error" not in figure:
        return 10 ** ((predicted - simulated) / 20) - 1
    return predicted / simulated - 1


def compare(predicted, simulated):
    """(figure, worst error, where, predicted, simulated, greatest difference) over the corner points."""
    rows = []
    for figure in FIGURES:
        found = [(error(figure, predicted[label][figure], values[figure]), label, predicted[label][figure],
                  values[figure]) for label, values in simulated.items() if figure in values]
        if not found:
            continue
        worst = max(found, key=lambda item: abs(item[0]))
        rows.append((figure, *worst, max(abs(p - s) for _, _, p, s in found)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="the vga model's predictions against simulated figures")
    parser.add_argument("--design", default="gimfo/vga/start.toml")
    parser.add_argument("--simulated", default="tests/cases/vga_start_simulated.json")
    parser.add_argument("--log", help="a printout of vga_point.py --all, written to --simulated first")
    parser.add_argument("--buffer", default="build/fvf/design.toml")
    parser.add_argument("--folder", default="build/studies/vga_model")
    arguments = parser.parse_args()

    if arguments.log:
        Path(arguments.simulated).write_text(json.dumps(read_log(arguments.log), indent=1, sort_keys=True) + "\n")
    simulated = json.loads(Path(arguments.simulated).read_text())
    spec = load_spec(ROOT / "specs" / "vga.toml")
    grid = vga_model.points(spec)
    library = Library(ROOT / "build" / "lut", temps=spec.temperatures)
    passives = vga_model.passives_of(grid, Path(arguments.folder) / "passives")
    buffer = vga_model.buffer_predictions(arguments.buffer, ROOT / "specs" / "vga_buffer.toml", grid, library, passives)
    results, _ = vga_model.predict(load_vga(arguments.design), spec, grid, library, passives, buffer)
    predicted = {f"{point.corner} {point.temp:g}": figures for point, figures in results.items()}

    print(f"{'figure':24} {'error':>8}  {'at':24} {'predicted':>10} {'simulated':>10} {'greatest difference':>20}")
    failed = False
    for figure, worst, label, value, reference, difference in compare(predicted, simulated):
        print(f"{figure:24} {worst * 100:+7.2f}%  {label:24} {value:10.4g} {reference:10.4g} {difference:20.3g}")
        failed |= abs(worst) > 0.15
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
