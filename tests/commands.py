import subprocess
import sys
from pathlib import Path

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def gimfo(*arguments, cwd, environment=None):
    return subprocess.run([sys.executable, "-m", "gimfo.cli", *arguments], cwd=cwd, capture_output=True, text=True,
                          env=environment)


def stopped(run, *words):
    """A stop of exit status 2 with one line on stderr that holds every word."""
    assert run.returncode == 2, run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def pending_rows():
    """The rows of signoff/pending, key to reason."""
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows
