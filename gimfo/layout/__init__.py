import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from gimfo import kit
from gimfo.design import um as length
from gimfo.layout.assemble import RING, RING_TILE, TAP, assemble, mos_cell, resistor_cell

PCELLS = Path(__file__).with_name("pcells.py")


def requests(design):
    devices = {}
    for device in design.mos():
        devices[mos_cell(device)] = {
            "pcell": device.model.split("_")[-1],
            "params": {"w": length(device.total_w_um), "l": length(device.l_um), "ng": str(device.fingers)},
        }
    rf = design.devices["rf"]
    devices[resistor_cell(rf)] = {
        "pcell": "rppd",
        "params": {"w": length(rf.w_um), "l": length(rf.l_um), "b": str(rf.bends)},
    }
    cc = design.devices["cc"]
    devices["cmim"] = {"pcell": "cmim", "params": {"w": length(cc.w_um), "l": length(cc.l_um)}}
    devices["ptap"] = {"pcell": "ptap1", "params": {"w": length(RING_TILE), "l": length(RING)}}
    devices["ntap"] = {"pcell": "ntap1", "params": {"w": length(TAP), "l": length(TAP)}}
    return [{"name": name, **entry} for name, entry in devices.items()]


def place_devices(design, folder):
    return draw_pcells(requests(design), folder)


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


def build_fvf(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    request, devices = place_devices(design, folder)
    layout = assemble(design, devices, folder / "gimfo_fvf.gds")
    return [request, devices, layout]
