import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from gimfo.vga.size import size_vga

BUDGET_S = 30.0


def main():
    parser = argparse.ArgumentParser(description="time of the search of gimfo size vga on one core")
    parser.add_argument("--spec", default="specs/vga.toml")
    parser.add_argument("--tables", default="build/lut")
    args = parser.parse_args()

    # the whole process, numpy's threads included, is held to one core
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})

    with tempfile.TemporaryDirectory() as folder:
        size_vga(Path(args.spec), None, Path(folder), Path(args.tables), report=lambda text: None)
        search = json.loads((Path(folder) / "prediction.json").read_text())["search"]
    print(f"gimfo size vga on core {core}: {search['candidates']} candidates, {search['screened']} screened, "
          f"{search['survivors']} predicted at every corner point, {search['kept']} kept, "
          f"{search['seconds']:.1f} s of search against {BUDGET_S:g} s")
    return 0 if search["seconds"] <= BUDGET_S else 1


if __name__ == "__main__":
    sys.exit(main())
