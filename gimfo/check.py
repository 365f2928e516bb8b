import math
import os

from gimfo.errors import Stop
from gimfo.spice import BENCHES, bench_deck, run_deck

TOLERANCE = 0.15

MIN_SAMPLES = 2
# ngspice reads the seed option as a signed 32-bit number
MAX_SEED = 2 ** 31 - 1


class CheckError(Stop):
    pass


def workers_of(workers):
    if workers is None:
        return len(os.sched_getaffinity(0))
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise CheckError(f"--jobs: expected a whole number of at least 1, found {workers!r}")
    return workers


def relative_error(figure, predicted, simulated, linear=None):
    """The prediction's error relative to the simulated figure, on the linear quantity behind a dB figure,
    where linear maps the figure to its conversion."""
    convert = (linear or {}).get(figure, lambda value: value)
    p, s = convert(predicted), convert(simulated)
    if s == 0:
        return 0.0 if p == 0 else math.inf
    return (p - s) / abs(s)


def point_misses(found, count):
    """The reason of each per-point figure that missed, from its (point, prediction, error) misses over count
    corner points."""
    misses = {}
    for figure, missed in found.items():
        if not missed:
            continue
        reasons = []
        unpredicted = [label for label, prediction, _ in missed if prediction is None]
        if unpredicted:
            reasons.append(f"no prediction at {len(unpredicted)} of {count} corner points")
        off = [(label, error) for label, prediction, error in missed if prediction is not None]
        if off:
            label, error = max(off, key=lambda item: abs(item[1]))
            reasons.append(f"off by more than {TOLERANCE * 100:.0f} % at {len(off)} corner points, "
                           f"at most {error * 100:+.1f} % at {label}")
        misses[figure] = " and ".join(reasons)
    return misses


def worst(values, sense, figure="figure"):
    """The worst (value, where) of a list in the sense of its row: the least for a min row, the greatest for a max."""
    if not values:
        raise CheckError(f"{figure}: no values to take the worst of")
    for value, where in values:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise CheckError(f"{figure} at {where} is not a number ({value!r})")
    pick = min if sense == "min" else max
    return pick(values, key=lambda item: item[0])


def plain(value):
    """The record with every nan or infinity written as null, so that check.json is strict JSON."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, list):
        return [plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def seeds_of(samples, seed):
    """The mismatch seeds seed to seed + samples - 1, refused before any run where they can't give a sigma."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < MIN_SAMPLES:
        raise CheckError(f"--samples: expected a whole number of at least {MIN_SAMPLES}, found {samples!r}, "
                         "as a sigma needs two samples")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1 or seed + samples - 1 > MAX_SEED:
        raise CheckError(f"--seed: expected a whole number from 1 to {MAX_SEED - samples + 1} for {samples} "
                         f"samples, found {seed!r}")
    return list(range(seed, seed + samples))


LESSON = {"gain": 0.8414, "vout": 0.3776}


def check_sky130_follower(folder, report=print):
    """The lesson's follower on sky130a, printed beside the lesson's figures. It gates nothing."""
    from gimfo import kit

    library = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise CheckError(f"{library} is missing, the sky130A kit is not installed under PDK_ROOT")
    deck = bench_deck(BENCHES / "sky130_follower.sp", [], vdd=1.8, lines=[f".lib {library} tt"])
    figures = run_deck(deck, folder, name="sky130_follower", kit="sky130A", count=2)
    report(f"{'figure':<8} {'simulated':>10} {'lesson':>8}")
    for name, lesson in LESSON.items():
        report(f"{name:<8} {figures[name]:>10.4f} {lesson:>8.4f}")
    return figures


def finite(value, where):
    if value is None:
        raise CheckError(f"{where}: missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: expected a finite number, found {value!r}")
    return float(value)


def fmt(value):
    if value is None:
        return "-"
    if isinstance(value, float) and (math.isinf(value) or math.isnan(value)):
        return str(value)
    return f"{value:.4g}"


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]
