import os
import re
import shutil
import subprocess
from pathlib import Path

from gimfo.errors import Stop

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
BENCHES = Path(__file__).resolve().parents[1] / "benches"


# every deck of the project solves its operating point by gmin stepping from zero, because a
# bare newton run from zero can land on a root of the device models far outside their range
START = ".option noopiter"


class SpiceError(Stop):
    pass


def bench_deck(bench_path, include_paths, vdd, lines=()):
    """The bench with its supply parameter, extra lines and includes ahead of .end."""
    text = Path(bench_path).read_text()
    title, _, body = text.partition("\n")
    head = [title, f".param vdd = {vdd}", *lines]
    head += [f".include {Path(path).resolve()}" for path in include_paths]
    body, count = re.subn(r"^\.end\s*$", "", body, flags=re.M | re.I)
    if count != 1:
        raise SpiceError(f"{bench_path}: expected exactly one .end line, found {count}")
    return "\n".join(head) + "\n" + body.rstrip() + "\n.end\n"


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise SpiceError(f"{source}: figure {name} has no number ({value!r})") from None
    return figures


def run_deck(deck_text, folder, name="deck", kit=None, count=None):
    """Runs one deck in its own folder with one ngspice thread and returns its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # ngspice starts a second openmp thread even with one thread asked for, and
    # its spinning starves the other runs of a pool; the thread limit stops it
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    if kit is not None:
        root = Path(environment.get("PDK_ROOT", "/opt/pdk"))
        # ihp-sg13g2 ships a .spiceinit, sky130a the spinit of the same purpose
        found = [path for name in (".spiceinit", "spinit") if (path := root / kit / "libs.tech" / "ngspice" / name).is_file()]
        if not found:
            raise SpiceError(f"kit {kit} is not installed under {root}")
        shutil.copy(found[0], folder / ".spiceinit")
        environment["PDK"] = kit

    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=environment,
        capture_output=True, text=True,
    )
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SpiceError(f"{deck}: ngspice failed ({reason}); log {log}")

    figures = parse_figures(output, log)
    if count is not None and len(figures) < count:
        raise SpiceError(f"{deck}: expected {count} figures, found {len(figures)}; log {log}")
    return figures
