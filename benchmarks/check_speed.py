import argparse
import os
import time
from pathlib import Path

from gimfo.fvf.check import check_fvf


def main():
    parser = argparse.ArgumentParser(description="wall time and ngspice runs of gimfo check fvf")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args()

    lines = []
    start = time.monotonic()
    check_fvf(Path("build/fvf/design.toml"), Path("specs/vga_buffer.toml"), Path("build/fvf"), Path("build/lut"),
              args.samples, args.jobs, report=lines.append)
    wall = time.monotonic() - start
    runs = next(line for line in lines if line.startswith("check: "))
    print(runs)
    print(f"gimfo check fvf with {args.samples} samples on {args.jobs} workers: {wall:.1f} s in all, "
          "predictions included")


if __name__ == "__main__":
    main()
