import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import minimize_scalar

from gimfo.corners import TYPICAL, corner_lines
from gimfo.spice import BENCHES, SpiceError, bench_deck, run_deck
from gimfo.views.errors import ViewsError

TEMPLATE = Path(__file__).with_name("model.va.j2")
FIGURES = ("op.vout", "op.vcm", "op.level_shift_mv", "op.idd_ua", "ac.gain", "ac.bw_mhz", "rout.rout_1meg",
           "span.span_low", "span.span_high")

# the ac run of the fit must give the gain that check.json holds, or the
# check was run on another netlist
SAME_RUN = 1e-3


# levels in V are written to the millivolt, as three digits of 1.014 V would
# move a span edge by 4 mV
LEVELS = ("level_shift", "vcm_level", "vout_min", "vout_max", "bias_level")


def three(value):
    """A value to three significant digits, in plain decimals near 1 and with an exponent of three otherwise."""
    rounded = float(f"{value:.2e}")
    exponent = int(f"{value:.2e}".split("e")[1])
    if -3 <= exponent < 4:
        return f"{rounded:.{max(0, 2 - exponent)}f}"
    step = 3 * math.floor(exponent / 3)
    return f"{rounded / 10 ** step:.{max(0, 2 - (exponent - step))}f}e{step}"


def typical_figures(check):
    check = Path(check)
    if not check.is_file():
        raise ViewsError(f"{check}: missing, written by `gimfo check fvf` (or `make check`)")
    try:
        record = json.loads(check.read_text())
        points = record["points"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ViewsError(f"{check}: can't read the corner points ({error})") from None
    if not isinstance(points, list):
        raise ViewsError(f"{check}: points: expected a list, found {type(points).__name__}")
    found = [point for point in points if isinstance(point, dict) and point.get("corner") == TYPICAL.corner
             and point.get("temp") == TYPICAL.temp]
    if not found:
        raise ViewsError(f"{check}: no point at {TYPICAL.label}")
    simulated = found[0].get("simulated", {})
    figures = {}
    for name in FIGURES:
        value = simulated.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ViewsError(f"{check}: points[{TYPICAL.label}].simulated.{name}: expected a number, found {value!r}")
        figures[name] = float(value)
    return figures


def before_end_of_control(deck, lines):
    text, count = re.subn(r"^\.endc\s*$", lambda _: "\n".join([*lines, ".endc"]), deck, flags=re.M | re.I)
    if count != 1:
        raise ViewsError(f"expected one .endc in the deck, found {count}")
    return text


def response(netlist, folder):
    """The ac bench at the typical point: its figures, its response v(out) and the level of ibias."""
    folder = Path(folder)
    deck = bench_deck(BENCHES / "fvf_ac.sp", [netlist], vdd=TYPICAL.vdd, lines=corner_lines(TYPICAL))
    deck = before_end_of_control(deck, [
        "wrdata response.txt v(out)",
        "op",
        "let ibias_level = v(ib)",
        'echo "ibias_v = $&ibias_level"',
    ])
    try:
        figures = run_deck(deck, folder, name="ac", kit="ihp-sg13g2")
    except SpiceError as error:
        raise ViewsError(str(error)) from None
    for name in ("gain", "ibias_v"):
        if name not in figures:
            raise ViewsError(f"{folder / 'ac.sp'}: printed no {name}; log {folder / 'ac.log'}")
    data = np.loadtxt(folder / "response.txt")
    return {**figures, "frequency": data[:, 0], "transfer": data[:, 1] + 1j * data[:, 2]}


def edge_ratio(q):
    """The -3 dB frequency of a second-order low-pass over its f0."""
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def fit_poles(gain, bandwidth_hz, frequency, transfer):
    """f0 and q of two poles that give the bandwidth and follow the response up to it."""
    band = frequency <= bandwidth_hz

    def mismatch(q):
        s = 1j * frequency[band] / (bandwidth_hz / edge_ratio(q))
        model = gain / (1 + s / q + s * s)
        return float(np.sum(np.abs(model / transfer[band] - 1) ** 2))

    q = minimize_scalar(mismatch, bounds=(0.2, 5.0), method="bounded", options={"xatol": 1e-7}).x
    return bandwidth_hz / edge_ratio(q), q


def parameters(figures, run, check):
    gain, rerun = figures["ac.gain"], run["gain"]
    if abs(rerun / gain - 1) > SAME_RUN:
        raise ViewsError(f"{check}: ac.gain at {TYPICAL.label} is {gain:g}, and the netlist gives {rerun:g} there; "
                         "run `gimfo check fvf` again")
    f0, q = fit_poles(gain, figures["ac.bw_mhz"] * 1e6, run["frequency"], run["transfer"])
    return {
        "gain": gain,
        "level_shift": figures["op.level_shift_mv"] * 1e-3,
        "vcm_level": figures["op.vcm"],
        "rout": figures["rout.rout_1meg"],
        "f0": f0,
        "q": q,
        "vout_min": figures["span.span_low"],
        "vout_max": figures["span.span_high"],
        "supply_current": figures["op.idd_ua"] * 1e-6,
        "bias_level": run["ibias_v"],
    }


def model_text(cell_name, ports, values, rload, ibias_ua, check):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(TEMPLATE.name).render(
        cell=cell_name, ports=ports, check=Path(check).as_posix(), rload=f"{rload:g}", bias_current=f"{ibias_ua:g}e-6",
        **{name: f"{value:.3f}" if name in LEVELS else three(value) for name, value in values.items()},
    )


def wrapper_text(cell_name, ports):
    lines = [
        f"* {cell_name} as its Verilog-A model, for ngspice with {cell_name}.osdi loaded",
        "* generated by gimfo views fvf, do not edit",
        f".subckt {cell_name} {' '.join(ports)}",
        f"nmodel {' '.join(ports)} {cell_name}_va",
        f".ends {cell_name}",
        f".model {cell_name}_va {cell_name}",
    ]
    return "\n".join(lines) + "\n"


def compile_model(source, out_path):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ViewsError("openvaf is not on PATH, which compiles the Verilog-A model")
    run = subprocess.run([openvaf, str(source), "-o", str(out_path)], capture_output=True, text=True)
    if run.returncode != 0 or not Path(out_path).is_file():
        log = Path(out_path).with_suffix(".log")
        log.write_text(run.stdout + run.stderr)
        raise ViewsError(f"{source}: openvaf failed (exit status {run.returncode}); log {log}")
    return Path(out_path)
