import argparse
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gimfo.corners import corner_lines, crossing_points, sample_lines
from gimfo.corners import Point
from gimfo.vga.render import render_vga
from gimfo.spice import SpiceError, bench_deck, run_deck
from gimfo.vga.cell import load_vga

ROOT = Path(__file__).resolve().parents[1]

CORNERS = {"typ": ("tt", "typ", "typ"), "slow": ("ss", "wcs", "wcs"), "fast": ("ff", "bcs", "bcs"),
           "slow_fast_passives": ("ss", "bcs", "bcs"), "fast_slow_passives": ("ff", "wcs", "wcs")}

# figure: sense of its worst, for the summary
WORST = {"vga_op.idd_ua": "max", "vga_op.cm_error_mv": "abs", "vga_op.sat_sink_mv": "min",
         "vga_op.sat_pair_mv": "min", "vga_op.sat_tail_mv": "min", "vga_op.vcm": "min",
         "chain.gain_top_db": "min", "chain.step_error_db": "max", "chain.step1_db": "abs6",
         "chain.step2_db": "abs6", "chain.step3_db": "abs6", "chain.span2_db": "abs12",
         "chain.span3_db": "abs18", "chain.bw_min_mhz": "min", "chain.vn_top": "max", "chain.peaking_db": "max",
         "range.range_mv": "min", "range.range_vcm_low_mv": "min", "range.vga_range_mv": "min",
         "ports.cin_top_pf": "max", "ports.cin2_pf": "max", "ports.rout_max_ohm": "max",
         "cm_step.settle_max_ns": "max", "cm_step.overshoot_max_pct": "max", "cm_step.ring_max_mv": "max",
         "startup.ramp_pct": "abs100", "startup.release_pct": "abs100", "startup.release_us": "max"}
CENTRES = {"abs": 0.0, "abs6": 6.0206, "abs12": 12.0412, "abs18": 18.0618, "abs100": 100.0}
BENCHES = {"vga_op": "vga_op.sp", "chain": "vga_chain.sp", "range": "vga_range.sp", "ports": "vga_ports.sp",
           "cm_step": "vga_cm_step.sp", "startup": "vga_startup.sp"}


def design_with(base, settings, folder):
    """The design point of base with device.field=value settings applied, written to folder."""
    data = tomllib.loads(Path(base).read_text())
    for setting in settings:
        key, value = setting.split("=")
        device, field = key.split(".")
        entry = data["device"].setdefault(device, {})
        entry[field] = value if field == "model" else (int(value) if field in ("fingers", "units", "bends") else float(value))
    lines = [f'cell = "{data["cell"]}"', f'origin = "{data["origin"]}"', ""]
    for device, entry in data["device"].items():
        lines.append(f"[device.{device}]")
        lines += [f'{field} = "{value}"' if isinstance(value, str) else f"{field} = {value}" for field, value in entry.items()]
        lines.append("")
    path = Path(folder) / "design.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def points(names, temps):
    return [Point(name, *CORNERS[name], float(temp)) for name in names for temp in temps]


def run(job):
    bench, label, lines, netlists, folder, vdd = job
    deck = bench_deck(ROOT / "benches" / BENCHES[bench], netlists, vdd, lines)
    try:
        return bench, label, run_deck(deck, folder, name=bench, kit="ihp-sg13g2")
    except SpiceError as error:
        return bench, label, {"error": str(error)}


def summary(results):
    """Worst of each figure over the points, with where; a point that printed no value is named."""
    rows = []
    for figure, sense in WORST.items():
        bench, name = figure.split(".")
        runs = {label: figures for (b, label), figures in results.items() if b == bench}
        if not runs:
            continue
        missing = [label for label, figures in runs.items() if name not in figures]
        if missing:
            rows.append(f"{figure:28s} missing at {', '.join(missing)}")
            continue
        found = [(figures[name], label) for label, figures in runs.items()]
        if sense == "max":
            value, label = max(found)
        elif sense == "min":
            value, label = min(found)
        else:
            centre = CENTRES[sense]
            value, label = max(found, key=lambda item: abs(item[0] - centre))
        rows.append(f"{figure:28s} {value:10.4g}  {label}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="the vga's testbenches on a design point at the corner points")
    parser.add_argument("--design", default="build/vga/design.toml")
    parser.add_argument("--set", nargs="*", default=[], help="device.field=value")
    parser.add_argument("--buffer", default="build/fvf/gimfo_fvf.spice")
    parser.add_argument("--benches", default="vga_op,chain,range,ports")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temps", default="0,85")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at typical instead of corners")
    parser.add_argument("--crossings", action="store_true", help="the crossing points of the buffer's check instead of corners")
    parser.add_argument("--folder", default="build/studies/vga_point")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--all", action="store_true", help="print every figure at every point")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    design = load_vga(design_with(arguments.design, arguments.set, folder))
    netlist = render_vga(design, folder / "gimfo_vga.spice")
    netlists = [netlist, Path(arguments.buffer)]
    temps = arguments.temps.split(",")
    if arguments.samples:
        cases = [(f"typ {temp} seed {seed}", sample_lines(seed, Point("typ", "tt", "typ", "typ", float(temp))), 1.2)
                 for temp in temps for seed in range(1, arguments.samples + 1)]
    elif arguments.crossings:
        cases = [(f"{point.process}_{point.res} {point.temp:g} {point.vdd:g}", corner_lines(point), point.vdd)
                 for point in crossing_points()]
    else:
        cases = [(f"{point.corner} {point.temp:g}", corner_lines(point), 1.2)
                 for point in points(arguments.corners.split(","), temps)]
    jobs = [(bench, label, lines, netlists, folder / label.replace(" ", "_") / bench, vdd)
            for bench in arguments.benches.split(",") for label, lines, vdd in cases]
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = {(bench, label): figures for bench, label, figures in pool.map(run, jobs)}

    for (bench, label), figures in results.items():
        if "error" in figures:
            print(f"{bench} {label}: {figures['error']}")
        elif arguments.all:
            print(f"{bench} {label}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    print("\n".join(summary(results)))
    return 1 if any("error" in figures for figures in results.values()) else 0


if __name__ == "__main__":
    raise SystemExit(main())
