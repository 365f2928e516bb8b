import hashlib
import json
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from gimfo import kit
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

DEFAULT_LENGTHS = (0.13, 0.26, 0.5, 1.0)
DEFAULT_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
DEFAULT_TEMPS = (0.0, 27.0, 85.0)


class TableError(Exception):
    pass


def grid():
    return {"vgs": VGS.tolist(), "vds": VDS.tolist(), "vsb": list(VSB), "width_um": WIDTH_UM,
            "quantities": list(QUANTITIES)}


def kit_version(kit_name=kit.KIT):
    folder = kit.kit_folder(kit_name)
    models = folder / "libs.tech" / "ngspice" / "models"
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update((models / name).read_bytes())
    digest.update((folder / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi").read_bytes())
    return f"{kit.tech_params()['relName']} models {digest.hexdigest()[:16]}"


def corners(kit_name=kit.KIT):
    text = (kit.kit_folder(kit_name) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").read_text()
    return [name for name in re.findall(r"^\.LIB\s+(\S+)", text, flags=re.M | re.I)
            if not name.endswith(("_mismatch", "_stat"))]


def table_path(folder, device, length, corner, temp):
    return Path(folder) / device / f"{length:g}_{corner}_{temp:g}.npz"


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


def build_table(device, length, corner, temp, out_folder, run_folder, header, kit_name=kit.KIT):
    path = table_path(out_folder, device, length, corner, temp)
    sweeps = [run_sweep(device, length, corner, temp, vsb, Path(run_folder) / f"vsb{vsb:g}", kit_name)
              for vsb in VSB]
    arrays = {quantity: np.stack([sweep[quantity] for sweep in sweeps]) for quantity in QUANTITIES}

    # written under a temporary name and renamed when whole, so an interrupted
    # build never leaves a table that reads as finished
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    with open(part, "wb") as handle:
        np.savez(handle, header=json.dumps(header, sort_keys=True), vgs=VGS, vds=VDS, vsb=np.array(VSB), **arrays)
    os.replace(part, path)
    return path


def read_header(path):
    try:
        with np.load(path) as data:
            return json.loads(str(data["header"]))
    except (OSError, ValueError, KeyError):
        return None


def header_for(device, length, corner, temp, version):
    return {"kit": version, "device": device, "l_um": length, "corner": corner, "temp": temp, "grid": grid()}


def check_request(devices, lengths, corner_names, temps, kit_name):
    try:
        folder = kit.kit_folder(kit_name)
    except kit.KitError as error:
        raise TableError(str(error))
    for device in devices:
        if device not in DEVICES:
            raise TableError(f"--device: unknown device {device}, expected {', '.join(DEVICES)}")
    low, high = kit.size_um("nmos_minL"), kit.size_um("nmos_maxL")
    for length in lengths:
        if not low <= length <= high:
            raise TableError(f"--L: {length:g} um is outside the models' range {low:g} to {high:g} um")
    known = corners(kit_name)
    for corner in corner_names:
        if corner not in known:
            raise TableError(f"--corners: {corner} is not a corner of {folder.name}'s cornerMOSlv.lib "
                             f"({', '.join(known)})")
    for temp in temps:
        if not -55 <= temp <= 175:
            raise TableError(f"--temps: {temp:g} degC is outside -55 to 175 degC")


def _job(arguments):
    return build_table(*arguments)


def build(devices, lengths, corner_names, temps, out_folder, kit_name=kit.KIT, workers=None, report=print):
    check_request(devices, lengths, corner_names, temps, kit_name)
    version = kit_version(kit_name)
    out_folder = Path(out_folder)
    jobs, kept = [], []
    for device in devices:
        for length in lengths:
            for corner in corner_names:
                for temp in temps:
                    header = header_for(device, length, corner, temp, version)
                    path = table_path(out_folder, device, length, corner, temp)
                    if path.exists() and read_header(path) == header:
                        kept.append(path)
                        continue
                    run_folder = out_folder / "runs" / device / f"{length:g}_{corner}_{temp:g}"
                    jobs.append((device, length, corner, temp, out_folder, run_folder, header, kit_name))

    workers = workers or len(os.sched_getaffinity(0))
    start = time.monotonic()
    built = []
    if jobs:
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            for path in pool.map(_job, jobs):
                built.append(path)
    report(f"tables: {len(built)} built and {len(kept)} kept in {out_folder}, "
           f"{len(built) * len(VSB)} ngspice runs on {workers} workers in {time.monotonic() - start:.1f} s")
    return built + kept


def plot(folder, devices=DEVICES, lengths=DEFAULT_LENGTHS, corner="mos_tt", temp=27.0, vds=0.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from gimfo.tables import DeviceTables

    out = Path(folder) / "plots"
    out.mkdir(parents=True, exist_ok=True)
    written = []
    gates = VGS[VGS >= 0.2]
    for device in devices:
        tables = DeviceTables(folder, device, corner, lengths, [temp])
        figure, (left, middle, right) = plt.subplots(1, 3, figsize=(15, 4.5))
        for length in lengths:
            where = dict(length=length, temp=temp)
            gm_id = tables.gm_id(gates, vds, 0.0, **where)
            label = f"L = {length:g} um"
            left.semilogx(tables.id_w(gates, vds, 0.0, **where), gm_id, label=label)
            middle.semilogy(gm_id, tables.ft(gates, vds, 0.0, **where), label=label)
            right.plot(gm_id, tables.value("gm", gates, vds, 0.0, **where) / tables.value("gds", gates, vds, 0.0, **where),
                       label=label)
        left.set(xlabel="I_D/W (A/um)", ylabel="g_m/I_D (1/V)")
        middle.set(xlabel="g_m/I_D (1/V)", ylabel="f_T (Hz)")
        right.set(xlabel="g_m/I_D (1/V)", ylabel="g_m/g_ds")
        for axis in (left, middle, right):
            axis.grid(True, which="both", alpha=0.3)
            axis.legend()
        figure.suptitle(f"{device}, {corner}, {temp:g} degC, |V_DS| = {vds:g} V, V_SB = 0")
        figure.tight_layout()
        path = out / f"{device}_{corner}_{temp:g}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written
