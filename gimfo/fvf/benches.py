# sign-off simulates the decks as committed, so their .param ibias_ref is the block's bias current
import math
import re
from pathlib import Path

from gimfo.design import DesignError
from gimfo.fvf.cell import FVF
from gimfo.spice import BENCHES

PATTERN = "fvf_*.sp"
KEY = "ibias_ref"

# SPICE scale factors as powers of ten against uA
SCALES = {"f": -9, "p": -6, "n": -3, "u": 0, "m": 3, "": 6, "k": 9, "meg": 12, "g": 15, "t": 18}
LINE = re.compile(r"\.param\s+ibias_ref\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?",
                  re.IGNORECASE)
# any assignment of the parameter, also one beside others on a .param line
ASSIGNED = re.compile(r"\bibias_ref\s*=", re.IGNORECASE)
USED = re.compile(r"\bibias_ref\b", re.IGNORECASE)
# two currents are one when they differ by no more than the rounding of a written number
RELATIVE = 1e-9


def same(a, b):
    return math.isclose(a, b, rel_tol=RELATIVE, abs_tol=0.0)


def text_ua(value):
    """A current in uA as the messages and the decks write it: every digit, no float noise."""
    return f"{value:.12g}"


def _microamps(number, suffix):
    power = SCALES[suffix.lower()]
    return float(number) * 10.0 ** power if power >= 0 else float(number) / 10.0 ** -power


def bench_bias_ua(path):
    """The current of one bench's `.param ibias_ref = ...` line in uA."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise DesignError(path, KEY, f"can't read the bench ({error.strerror})")
    except UnicodeDecodeError as error:
        raise DesignError(path, KEY, f"not UTF-8 text (byte {error.start})")
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("*")]
    set_at = [(number, line) for number, line in lines if ASSIGNED.search(line)]
    if not set_at:
        raise DesignError(path, KEY, "missing, every benches/fvf_*.sp sets its bias current in a line "
                                     "`.param ibias_ref = 20u`")
    if len(set_at) > 1:
        raise DesignError(path, KEY, f"set {len(set_at)} times, in lines {', '.join(str(n) for n, _ in set_at)}, "
                                     "expected one `.param ibias_ref = ...` line")
    number, line = set_at[0]
    match = LINE.fullmatch(line)
    if match is None:
        raise DesignError(path, KEY, f"line {number}: expected `.param ibias_ref = <current>` such as 20u, "
                                     f"found {line!r}")
    if not any(USED.search(other) for n, other in lines if n != number):
        raise DesignError(path, KEY, f"line {number} sets it, but no line of the bench uses {{ibias_ref}}, so its "
                                     "bias current does not come from it")
    value = _microamps(*match.groups(""))
    low, high = FVF.numbers["ibias_ua"]
    if not math.isfinite(value) or not low <= value <= high:
        raise DesignError(path, KEY, f"line {number}: {text_ua(value)} uA is outside the design point's range "
                                     f"of ibias_ua, {low:g} to {high:g} uA")
    return value


def bias_ua(folder=None):
    """The bias current in uA that every benches/fvf_*.sp runs, once they all agree on it."""
    folder = Path(BENCHES if folder is None else folder)
    benches = sorted(folder.glob(PATTERN))
    if not benches:
        raise DesignError(folder, "-", f"no {PATTERN} bench, so no bias current to run gimfo_fvf at")
    first, value = benches[0], bench_bias_ua(benches[0])
    for bench in benches[1:]:
        other = bench_bias_ua(bench)
        if not same(other, value):
            raise DesignError(bench, KEY, f"{text_ua(other)} uA, but {first.name} runs {text_ua(value)} uA; "
                                          f"every {PATTERN} bench runs one bias current")
    return value


def require_bias(design, folder=None):
    """The design point, once its ibias_ua is the current that the benches run."""
    benches = bias_ua(folder)
    if not same(design.ibias_ua, benches):
        where = Path(BENCHES if folder is None else folder) / PATTERN
        raise DesignError(design.path, "ibias_ua",
                          f"{text_ua(design.ibias_ua)} uA, but the benches run {text_ua(benches)} uA "
                          f"(.param ibias_ref in {where}); size the block at their current with `gimfo size fvf`, "
                          "or set the current in every bench")
    return design
