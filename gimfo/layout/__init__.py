import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from gimfo import kit

PCELLS = Path(__file__).with_name("pcells.py")


def draw_pcells(devices, folder):
    """The kit's PCells of a list of requests drawn by KLayout into folder/devices.gds, one cell each."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("gimfo layout: klayout is not on PATH")
    pdk_root = kit.pdk_root()
    tech = kit.kit_folder() / "libs.tech" / "klayout"

    output = folder / "devices.gds"
    request = folder / "devices.json"
    request.write_text(json.dumps({"output": str(output.resolve()), "devices": devices}, indent=1))
    output.unlink(missing_ok=True)

    # each run gets a temp folder of its own, as the kit's PCell library writes
    # its preprocessed modules there under fixed names and deletes them after
    # loading, which breaks klayout runs that load it at the same time
    with tempfile.TemporaryDirectory(prefix="gimfo-pcells-") as scratch:
        environment = dict(os.environ, KLAYOUT_PATH=str(tech), PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2",
                           GIMFO_DEVICES=str(request.resolve()), TMPDIR=scratch)
        run = subprocess.run([klayout, "-zz", "-r", str(PCELLS)], env=environment, capture_output=True, text=True)
    if run.returncode != 0 or not output.exists():
        log = folder / "devices.log"
        log.write_text(run.stdout + run.stderr)
        raise SystemExit(f"gimfo layout: klayout failed to place the PCells, see {log}")
    return request, output
