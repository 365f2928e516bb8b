import hashlib
import json
import os
import re
import shutil
import time
from pathlib import Path

import numpy as np

from gimfo import kit
from gimfo.errors import Stop
from gimfo.progress import pool_map
from gimfo.spice import SpiceError, run_deck

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
VGS = np.round(np.arange(121) * 0.01, 3)
VDS = np.round(np.arange(49) * 0.025, 3)
VSB = (0.0, 0.2, 0.4, 0.6)
WIDTH_UM = 2.0

# table quantity: the PSP operating-point values that make it, summed
QUANTITIES = {
    "id": ("ids",),
    "gm": ("gm",),
    "gds": ("gds",),
    "gmb": ("gmb",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgd": ("cgd", "cgdol"),
    "cdd": ("cdd", "cgdol", "cjd"),
    "vth": ("vth",),
    "vdsat": ("vdss",),
    "sid": ("sid",),
    "sfl": ("sfl",),
}
# quantities scaled to one um of width; voltages are not
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "sid", "sfl")
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
MODELS = Path("libs.tech/ngspice/models")
PSP_MODEL = Path("libs.tech/ngspice/osdi/psp103.osdi")
# enough for the rounding of a decimal length, far below any real offset
GRID_TOLERANCE_UM = 1e-9

DEFAULT_LENGTHS = (0.13, 0.26, 0.5, 1.0)
DEFAULT_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
DEFAULT_TEMPS = (0.0, 27.0, 85.0)
TEMPERATURE_RANGE_C = (-55.0, 175.0)


class TableError(Stop):
    pass


def grid():
    return {"vgs": VGS.tolist(), "vds": VDS.tolist(), "vsb": list(VSB), "width_um": WIDTH_UM,
            "quantities": list(QUANTITIES)}


def kit_files():
    return [MODELS / name for name in MODEL_FILES] + [PSP_MODEL]


def kit_version(kit_name=kit.KIT):
    folder = kit.kit_folder(kit_name)
    digest = hashlib.sha256()
    for name in kit_files():
        digest.update((folder / name).read_bytes())
    return f"{kit.tech_params()['relName']} models {digest.hexdigest()[:16]}"


def corners(kit_name=kit.KIT):
    text = (kit.kit_folder(kit_name) / MODELS / "cornerMOSlv.lib").read_text()
    return [name for name in re.findall(r"^\.LIB\s+(\S+)", text, flags=re.M | re.I)
            if not name.endswith(("_mismatch", "_stat"))]


def table_path(folder, device, length, corner, temp):
    return Path(folder) / device / f"{length:g}_{corner}_{temp:g}.npz"


def run_path(folder, device, length, corner, temp):
    return Path(folder) / "runs" / device / f"{length:g}_{corner}_{temp:g}"


def build_command(device, length, corner, temp):
    return f"gimfo lut --device {device} --L {length:g} --corners {corner} --temps {temp:g}"


def sweep_deck(device, length, corner, temp, vsb):
    # a pmos is swept with every voltage negated, so the tables hold magnitudes
    sign = -1 if device.endswith("pmos") else 1
    instance = f"@n.xm.n{device}"
    names = sorted({name for parts in QUANTITIES.values() for name in parts})
    saves = " ".join(f"{instance}[{name}]" for name in names)
    return "\n".join([
        f"* gimfo lut {device} l={length:g}u {corner} {temp:g} degC vsb={vsb:g}",
        f".lib cornerMOSlv.lib {corner}",
        f".temp {temp:g}",
        "vg g 0 0",
        "vd d 0 0",
        f"vb b 0 {-sign * vsb:g}",
        f"xm d g 0 b {device} w={WIDTH_UM:g}u l={length:g}u ng=1",
        ".control",
        f"save {saves}",
        f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.01:g} vd 0 {sign * VDS[-1]:g} {sign * 0.025:g}",
        f"wrdata sweep.txt {saves}",
        ".endc",
        ".end",
    ]), names


def run_sweep(device, length, corner, temp, vsb, folder, kit_name=kit.KIT):
    deck, names = sweep_deck(device, length, corner, temp, vsb)
    run_deck(deck, folder, name="sweep", kit=kit_name)
    path = Path(folder) / "sweep.txt"
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{folder}/sweep.sp: can't read {path.name} ({error}); log {folder}/sweep.log") from None
    if data.shape != (VGS.size * VDS.size, 2 * len(names)):
        raise SpiceError(f"{folder}/sweep.sp: expected {VGS.size * VDS.size} points of {len(names)} values, "
                         f"found {data.shape}; log {folder}/sweep.log")

    # wrdata writes the sweep value before each vector; vg is the inner loop
    # psp reports a pmos's ids, vth and vdss as positive magnitudes already
    values = {name: data[:, 2 * k + 1].reshape(VDS.size, VGS.size).T for k, name in enumerate(names)}
    table = {}
    for quantity, parts in QUANTITIES.items():
        total = sum(values[name] for name in parts)
        table[quantity] = total / WIDTH_UM if quantity in PER_WIDTH else total
    return table


def write_table(path, header, sweeps):
    arrays = {quantity: np.stack([sweep[quantity] for sweep in sweeps]) for quantity in QUANTITIES}

    # written under a temporary name and renamed when whole, so an interrupted
    # build never leaves a table that reads as finished
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    with open(part, "wb") as handle:
        np.savez(handle, header=json.dumps(header, sort_keys=True), vgs=VGS, vds=VDS, vsb=np.array(VSB), **arrays)
    os.replace(part, path)
    return path


def table_fault(path, header):
    """Why the table at path does not read back as the one for header, or None."""
    if read_header(path) != header:
        return "its header differs"
    shapes = {"vgs": VGS.shape, "vds": VDS.shape, "vsb": (len(VSB),)}
    shapes.update((quantity, (len(VSB), VGS.size, VDS.size)) for quantity in QUANTITIES)
    try:
        with np.load(path) as data:
            for name, shape in shapes.items():
                if data[name].shape != shape:
                    return f"{name} has the shape {data[name].shape}, expected {shape}"
    except (OSError, ValueError, KeyError) as error:
        return f"it can't be read ({error})"
    return None


def read_header(path):
    try:
        with np.load(path) as data:
            return json.loads(str(data["header"]))
    except (OSError, ValueError, KeyError):
        return None


def header_for(device, length, corner, temp, version):
    return {"kit": version, "device": device, "l_um": length, "corner": corner, "temp": temp, "grid": grid()}


def check_out(out_folder):
    out_folder = Path(out_folder)
    for folder in (out_folder, *out_folder.parents):
        if folder.is_dir():
            return
        if folder.exists():
            where = "is a file" if folder == out_folder else f"is below the file {folder}"
            raise TableError(f"--out: {out_folder} {where}, expected a folder for the tables")


def on_grid(length):
    step = kit.rule("grid")
    return round(round(length / step) * step, 6)


def check_request(devices, lengths, corner_names, temps, kit_name, out_folder=None, workers=None):
    try:
        folder = kit.kit_folder(kit_name)
    except kit.KitError as error:
        raise TableError(str(error))
    for name in kit_files():
        if not (folder / name).is_file():
            raise TableError(f"--kit: {kit_name} has no {name}; the tables are built from {kit.KIT}'s PSP models")
    for device in devices:
        if device not in DEVICES:
            raise TableError(f"--device: unknown device {device}, expected {', '.join(DEVICES)}")
    low, high = kit.size_um("nmos_minL"), kit.size_um("nmos_maxL")
    step = kit.rule("grid")
    for length in lengths:
        if not low <= length <= high:
            raise TableError(f"--L: {length:g} um is outside the models' range {low:g} to {high:g} um")
        if abs(length - on_grid(length)) > GRID_TOLERANCE_UM:
            raise TableError(f"--L: {length:.10g} um is off the kit's {step:g} um grid, "
                             f"the nearest length on it is {on_grid(length):g} um")
    known = corners(kit_name)
    for corner in corner_names:
        if corner not in known:
            raise TableError(f"--corners: {corner} is not a corner of {folder.name}'s cornerMOSlv.lib "
                             f"({', '.join(known)})")
    for temp in temps:
        low, high = TEMPERATURE_RANGE_C
        if not low <= temp <= high:
            raise TableError(f"--temps: {temp:g} degC is outside {low:g} to {high:g} degC")
    if out_folder is not None:
        check_out(out_folder)
    if workers is not None and workers < 1:
        raise TableError(f"--jobs: {workers} workers, expected at least 1")


def _sweep(arguments):
    # a failed run comes back as its error, so the other tables are still written
    try:
        return run_sweep(*arguments)
    except SpiceError as error:
        return error


def remove_runs(run_folder):
    shutil.rmtree(run_folder)
    for folder in (run_folder.parent, run_folder.parent.parent):
        try:
            folder.rmdir()
        except OSError:
            break


def build(devices, lengths, corner_names, temps, out_folder, kit_name=kit.KIT, workers=None, report=print):
    check_request(devices, lengths, corner_names, temps, kit_name, out_folder, workers)
    # a length such as 0.1 + 0.2 is written as 0.3, so its header matches the lookup's
    lengths = [on_grid(length) for length in lengths]
    version = kit_version(kit_name)
    out_folder = Path(out_folder)
    tables, kept = [], []
    for device in devices:
        for length in lengths:
            for corner in corner_names:
                for temp in temps:
                    header = header_for(device, length, corner, temp, version)
                    path = table_path(out_folder, device, length, corner, temp)
                    run_folder = run_path(out_folder, device, length, corner, temp)
                    if path.exists() and read_header(path) == header:
                        kept.append(path)
                        # runs left by the build that wrote the table
                        if run_folder.exists() and table_fault(path, header) is None:
                            remove_runs(run_folder)
                        continue

                    # a stale sweep.txt from an earlier run must never be read as this run's
                    shutil.rmtree(run_folder, ignore_errors=True)
                    tables.append((device, length, corner, temp, path, run_folder, header))

    workers = workers or len(os.sched_getaffinity(0))
    sweeps = [(device, length, corner, temp, vsb, run_folder / f"vsb{vsb:g}", kit_name)
              for device, length, corner, temp, path, run_folder, header in tables for vsb in VSB]
    start = time.monotonic()
    results = pool_map(_sweep, sweeps, workers, "lut: ngspice runs")

    # assemble and check the tables
    built, failures = [], []
    for index, (device, length, corner, temp, path, run_folder, header) in enumerate(tables):
        parts = results[index * len(VSB):(index + 1) * len(VSB)]
        errors = [part for part in parts if isinstance(part, SpiceError)]
        if errors:
            failures += errors
            continue
        write_table(path, header, parts)
        fault = table_fault(path, header)
        if fault is not None:
            path.unlink()
            failures.append(TableError(f"{path}: written but removed, as {fault}; runs kept in {run_folder}"))
            continue
        remove_runs(run_folder)
        built.append(path)

    if failures:
        first = failures[0]
        raise type(first)(f"{first} ({len(failures)} failures in all with their run folders kept, "
                          f"{len(built)} tables built and {len(kept)} kept in {out_folder})")
    report(f"tables: {len(built)} built and {len(kept)} kept in {out_folder}, "
           f"{len(built) * len(VSB)} ngspice runs on {workers} workers in {time.monotonic() - start:.1f} s")
    return built + kept


