import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from gimfo import kit, lut, tables
from gimfo.lut import TableError
from gimfo.spice import run_deck
from gimfo.tables import DeviceTables

from commands import gimfo

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    run = gimfo("lut", "--device", ",".join(DEVICES), "--L", "0.13,0.5", "--corners", "mos_tt", "--temps", "27",
                "--out", str(folder), cwd=folder)
    assert run.returncode == 0, run.stderr
    return folder, run


@pytest.fixture(scope="module")
def folder(built):
    return built[0]


def sweep(gates, drains):
    return {quantity: np.zeros((gates, drains)) for quantity in lut.QUANTITIES}


def device_deck(device, vgs, vds, vsb, length, analysis):
    sign = DEVICES[device]
    return "\n".join([
        f"* one {device}",
        ".lib cornerMOSlv.lib mos_tt",
        f"vg g 0 {sign * vgs} ac 1",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        "vm d dm 0",
        f"xm dm g 0 b {device} w={lut.WIDTH_UM:g}u l={length:g}u ng=1",
        "hout sense 0 vm 1",
        ".control",
        *analysis,
        ".endc",
        ".end",
    ])


def single_device(tmp_path, device, vgs, vds, vsb, length):
    """g_m by a difference of two operating points, g_ds likewise, C_gg from the ac gate current."""
    sign = DEVICES[device]
    step = 1e-3
    analysis = [
        "op", "let id0 = abs(i(vm))",
        f"alter vg dc = {sign * (vgs + step)}", "op", "let idg = abs(i(vm))",
        f"alter vg dc = {sign * vgs}", f"alter vd dc = {sign * (vds + step)}", "op", "let idd = abs(i(vm))",
        f"alter vd dc = {sign * vds}", "ac lin 1 1e6 1e6", "let cgg = abs(i(vg)) / (2 * pi * 1e6)",
        f"let gm = (op2.idg - op1.id0) / {step}", f"let gds = (op3.idd - op1.id0) / {step}",
        "let id0 = op1.id0",
        'echo "id = $&id0"', 'echo "gm = $&gm"', 'echo "gds = $&gds"', 'echo "cgg = $&cgg"',
        "noise v(sense) vg lin 1 1e7 1e7", "let sid = onoise_spectrum ^ 2",
        'echo "sid = $&sid"',
    ]
    figures = run_deck(device_deck(device, vgs, vds, vsb, length, analysis), tmp_path, kit="ihp-sg13g2")
    return {name: value / lut.WIDTH_UM for name, value in figures.items()}


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("vgs, vds, vsb, tolerance", [
    (0.6, 0.6, 0.0, 0.01),
    (0.555, 0.5125, 0.1, 0.03),
])
def test_table_against_one_device(tmp_path, folder, device, vgs, vds, vsb, tolerance):
    tables = DeviceTables(folder, device, "mos_tt", [0.13, 0.5], [27.0])
    measured = single_device(tmp_path, device, vgs, vds, vsb, 0.13)
    where = dict(length=0.13, temp=27.0)

    assert tables.id_w(vgs, vds, vsb, **where) == pytest.approx(measured["id"], rel=tolerance)
    assert tables.value("gm", vgs, vds, vsb, **where) == pytest.approx(measured["gm"], rel=tolerance)
    assert tables.value("gds", vgs, vds, vsb, **where) == pytest.approx(measured["gds"], rel=2 * tolerance)
    ft = measured["gm"] / (2 * math.pi * measured["cgg"])
    assert tables.ft(vgs, vds, vsb, **where) == pytest.approx(ft, rel=2 * tolerance)


@pytest.mark.parametrize("device", DEVICES)
def test_noise_against_noise_analysis(tmp_path, folder, device):
    # at 10 MHz the flicker term is still a large part of the total at L = 0.13 um
    tables = DeviceTables(folder, device, "mos_tt", [0.13, 0.5], [27.0])
    measured = single_device(tmp_path, device, 0.6, 0.6, 0.0, 0.13)
    table = tables.noise(1e7, 0.6, 0.6, 0.0, length=0.13, temp=27.0)
    assert table == pytest.approx(measured["sid"], rel=0.03)
    assert tables.value("sid", 0.6, 0.6, 0.0, length=0.13) < table


def test_interpolates_between_lengths(folder):
    tables = DeviceTables(folder, "sg13_lv_nmos", "mos_tt", [0.13, 0.5], [27.0])
    short, long = (tables.value("gds", 0.6, 0.6, 0.0, length=length) for length in (0.13, 0.5))
    middle = tables.value("gds", 0.6, 0.6, 0.0, length=0.315)
    assert middle == pytest.approx((short + long) / 2)
    assert long < short


def test_gm_id_inverse(folder):
    tables = DeviceTables(folder, "sg13_lv_pmos", "mos_tt", [0.13, 0.5], [27.0])
    for target in (8.0, 12.0, 16.0):
        vgs = tables.vgs_for_gm_id(target, 0.4, length=0.5)
        assert tables.gm_id(vgs, 0.4, length=0.5) == pytest.approx(target, rel=0.01)
    with pytest.raises(TableError, match="outside"):
        tables.vgs_for_gm_id(60.0, 0.4, length=0.5)


def test_point_outside_the_tables(folder):
    tables = DeviceTables(folder, "sg13_lv_nmos", "mos_tt", [0.13, 0.5], [27.0])
    with pytest.raises(TableError, match="length outside"):
        tables.value("gm", 0.6, 0.6, length=1.0)
    with pytest.raises(TableError, match="temperature 85 is not in the tables"):
        tables.value("gm", 0.6, 0.6, length=0.13, temp=85.0)


def test_progress_on_stderr_only(built):
    folder, run = built
    lines = run.stderr.splitlines()
    assert lines and all(re.fullmatch(r"lut: ngspice runs: \d+ of 16", line) for line in lines)
    assert lines[-1] == "lut: ngspice runs: 16 of 16"
    assert run.stdout.startswith("tables: 4 built and 0 kept") and "ngspice runs:" not in run.stdout


def test_runs_removed_once_checked(folder):
    assert not (folder / "runs").exists()
    for device in DEVICES:
        for length in (0.13, 0.5):
            header = lut.header_for(device, length, "mos_tt", 27.0, lut.kit_version())
            assert lut.table_fault(lut.table_path(folder, device, length, "mos_tt", 27.0), header) is None


def test_kept_when_the_header_matches(folder):
    # runs left beside a kept table go once it reads back whole
    stale = lut.run_path(folder, "sg13_lv_nmos", 0.13, "mos_tt", 27.0) / "vsb0"
    stale.mkdir(parents=True)
    (stale / "sweep.txt").write_text("0 0\n")
    lines = []
    lut.build(["sg13_lv_nmos"], [0.13], ["mos_tt"], [27.0], folder, report=lines.append)
    assert lines[0].startswith("tables: 0 built and 1 kept")
    assert not (folder / "runs").exists()


def test_fault_of_a_misshapen_table(tmp_path):
    header = lut.header_for("sg13_lv_nmos", 0.13, "mos_tt", 27.0, "version")
    path = lut.table_path(tmp_path, "sg13_lv_nmos", 0.13, "mos_tt", 27.0)
    lut.write_table(path, header, [sweep(lut.VGS.size, lut.VDS.size)] * len(lut.VSB))
    assert lut.table_fault(path, header) is None
    lut.write_table(path, header, [sweep(lut.VGS.size, lut.VDS.size - 1)] * len(lut.VSB))
    assert lut.table_fault(path, header) == "id has the shape (4, 121, 48), expected (4, 121, 49)"
    assert lut.table_fault(path, dict(header, temp=85.0)) == "its header differs"


def test_rebuilt_when_the_header_differs(tmp_path, folder):
    path = lut.table_path(folder, "sg13_lv_nmos", 0.13, "mos_tt", 27.0)
    copy = lut.table_path(tmp_path, "sg13_lv_nmos", 0.13, "mos_tt", 27.0)
    copy.parent.mkdir(parents=True)
    with np.load(path) as table:
        arrays = dict(table)
    arrays["header"] = arrays["header"].item().replace("SG13G2", "SG13G1")
    np.savez(copy, **arrays)
    with pytest.raises(TableError, match="another kit or grid"):
        DeviceTables(tmp_path, "sg13_lv_nmos", "mos_tt", [0.13], [27.0])
    lines = []
    lut.build(["sg13_lv_nmos"], [0.13], ["mos_tt"], [27.0], tmp_path, report=lines.append)
    assert lines[0].startswith("tables: 1 built and 0 kept")
    DeviceTables(tmp_path, "sg13_lv_nmos", "mos_tt", [0.13], [27.0])


def test_interrupted_table_is_never_read(tmp_path, monkeypatch):
    def interrupted(handle, **arrays):
        handle.write(b"PK\x03\x04 half a table")
        raise KeyboardInterrupt

    monkeypatch.setattr(np, "savez", interrupted)
    header = lut.header_for("sg13_lv_nmos", 0.13, "mos_tt", 27.0, lut.kit_version())
    path = lut.table_path(tmp_path, "sg13_lv_nmos", 0.13, "mos_tt", 27.0)
    with pytest.raises(KeyboardInterrupt):
        lut.write_table(path, header, [sweep(lut.VGS.size, lut.VDS.size)] * len(lut.VSB))
    assert not path.exists() and path.with_name(path.name + ".part").exists()
    with pytest.raises(TableError) as caught:
        DeviceTables(tmp_path, "sg13_lv_nmos", "mos_tt", [0.13], [27.0])
    assert str(caught.value).endswith("missing table, built by `gimfo lut --device sg13_lv_nmos --L 0.13 "
                                      f"--corners mos_tt --temps 27 --out {tmp_path}`")


@pytest.mark.parametrize("arguments, message", [
    (["--device", "sg13_hv_nmos"], "--device: unknown device sg13_hv_nmos"),
    (["--kit", "nokit"], "kit nokit is not installed"),
    (["--L", "0.12"], "--L: 0.12 um is outside the models' range 0.13 to 10 um"),
    (["--L", "10.5"], "--L: 10.5 um is outside the models' range 0.13 to 10 um"),
    (["--L", "0.13,0.1333"], "--L: 0.1333 um is off the kit's 0.005 um grid, the nearest length on it is 0.135 um"),
    (["--corners", "mos_xx"], "--corners: mos_xx is not a corner"),
    (["--L", "0.13,abc"], "expected numbers separated by commas, found '0.13,abc'"),
    (["--temps", "27,"], "empty item in '27,'"),
])
def test_bad_request(tmp_path, arguments, message):
    run = gimfo("lut", "--out", str(tmp_path / "lut"), *arguments, cwd=tmp_path)
    assert run.returncode == 2
    assert message in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "lut").exists()


def test_kit_without_the_psp_models(tmp_path):
    assert (kit.pdk_root() / "sky130A").is_dir(), f"sky130A is not installed under {kit.pdk_root()}"
    run = gimfo("lut", "--kit", "sky130A", "--out", str(tmp_path / "lut"), cwd=tmp_path)
    assert run.returncode == 2
    assert run.stderr.splitlines() == [
        "gimfo lut: --kit: sky130A has no libs.tech/ngspice/models/cornerMOSlv.lib; "
        "the tables are built from ihp-sg13g2's PSP models"]
    assert not (tmp_path / "lut").exists()


@pytest.mark.parametrize("name", ["sg13g2_moslv_parm.lib", "psp103.osdi"])
def test_kit_missing_one_model_file(tmp_path, monkeypatch, name):
    copy = tmp_path / "kits" / "copy"
    for file in lut.kit_files():
        (copy / file).parent.mkdir(parents=True, exist_ok=True)
        if file.name != name:
            (copy / file).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(TableError, match=f"^--kit: copy has no libs.tech/ngspice/.*/{name};"):
        lut.check_request(["sg13_lv_nmos"], [0.13], ["mos_tt"], [27.0], "copy")


def test_length_just_on_the_grid():
    lut.check_request(["sg13_lv_nmos"], [0.1 + 0.2, 0.135, 9.995], ["mos_tt"], [27.0], "ihp-sg13g2")
    with pytest.raises(TableError, match="--L: 0.1300001 um is off the kit's 0.005 um grid"):
        lut.check_request(["sg13_lv_nmos"], [0.1300001], ["mos_tt"], [27.0], "ihp-sg13g2")
    assert lut.on_grid(0.1 + 0.2) == 0.3


@pytest.mark.parametrize("below", [False, True])
def test_out_is_a_file(tmp_path, below):
    file = tmp_path / "lut"
    file.write_text("not a folder")
    out = file / "tables" if below else file
    where = f"is below the file {file}" if below else "is a file"
    with pytest.raises(TableError, match=f"^--out: {re.escape(str(out))} {where}, expected a folder"):
        lut.build(["sg13_lv_nmos"], [0.13], ["mos_tt"], [27.0], out, report=lambda line: None)
    assert file.read_text() == "not a folder"


@pytest.mark.parametrize("workers", [0, -2])
def test_workers_below_one(tmp_path, workers):
    with pytest.raises(TableError, match=f"^--jobs: {workers} workers, expected at least 1$"):
        lut.build(["sg13_lv_nmos"], [0.13], ["mos_tt"], [27.0], tmp_path / "lut", workers=workers)
    assert not (tmp_path / "lut").exists()


def test_ngspice_failure(tmp_path):
    # a stand-in ngspice that fails as a broken model load would
    environment = dict(os.environ, PATH=f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}")
    run = gimfo("lut", "--device", "sg13_lv_nmos", "--L", "0.13", "--corners", "mos_tt", "--temps", "27",
                "--out", str(tmp_path / "lut"), cwd=tmp_path, environment=environment)
    assert run.returncode == 2
    runs = lut.run_path(tmp_path / "lut", "sg13_lv_nmos", 0.13, "mos_tt", 27.0)
    error = run.stderr.splitlines()[-1]
    assert error.startswith(f"gimfo lut: {runs / 'vsb0' / 'sweep.sp'}: ngspice failed")
    assert f"log {runs / 'vsb0' / 'sweep.log'}" in error and "4 failures in all" in error
    for vsb in lut.VSB:
        assert (runs / f"vsb{vsb:g}" / "sweep.sp").is_file() and (runs / f"vsb{vsb:g}" / "sweep.log").is_file()
    assert not lut.table_path(tmp_path / "lut", "sg13_lv_nmos", 0.13, "mos_tt", 27.0).exists()
    assert "tables:" not in run.stdout


def test_plots(tmp_path, folder):
    paths = tables.plot(folder, lengths=[0.13, 0.5])
    assert [path.name for path in paths] == ["sg13_lv_nmos_mos_tt_27.png", "sg13_lv_pmos_mos_tt_27.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in paths)
