import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_missing_kit_stops_the_tests_with_one_message(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_spec.py"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    output = (run.stdout + run.stderr).strip().splitlines()
    assert run.returncode != 0
    assert len(output) <= 3, output
    assert any(f"PDK_ROOT={tmp_path / 'nowhere'}" in line for line in output)
