import math
from pathlib import Path

import numpy as np
from scipy.interpolate import interpn

from gimfo import lut
from gimfo.lut import TableError


class DeviceTables:
    """One device at one corner, over the lengths and temperatures asked for."""

    def __init__(self, folder, device, corner, lengths, temps, version=None):
        self.device, self.corner = device, corner
        self.lengths = np.array(sorted(lengths), dtype=float)
        self.temps = np.array(sorted(temps), dtype=float)
        version = version or lut.kit_version()
        data = {quantity: np.empty((self.temps.size, self.lengths.size, len(lut.VSB), lut.VGS.size, lut.VDS.size))
                for quantity in lut.QUANTITIES}
        for t, temp in enumerate(self.temps):
            for k, length in enumerate(self.lengths):
                path = lut.table_path(folder, device, length, corner, temp)
                command = f"{lut.build_command(device, length, corner, temp)} --out {folder}"
                if not path.exists():
                    raise TableError(f"{path}: missing table, built by `{command}`")
                header = lut.read_header(path)
                if header != lut.header_for(device, length, corner, temp, version):
                    raise TableError(f"{path}: built for another kit or grid, rebuild it with `{command}`")
                with np.load(path) as table:
                    for quantity in lut.QUANTITIES:
                        data[quantity][t, k] = table[quantity]
        self.data = data
        self.axes = (self.temps, self.lengths, np.array(lut.VSB), lut.VGS, lut.VDS)

    def value(self, quantity, vgs, vds, vsb=0.0, length=None, temp=27.0):
        """The quantity per um of width (voltages as they are), interpolated linearly."""
        length = self.lengths[0] if length is None else length
        shape = np.broadcast(vgs, vds, vsb, length, temp).shape
        point = [np.broadcast_to(np.asarray(v, dtype=float), shape).ravel() for v in (temp, length, vsb, vgs, vds)]
        names = ("temperature", "length", "vsb", "vgs", "vds")
        axes, values, columns = [], self.data[quantity], []
        for index, (axis, column, name) in enumerate(zip(self.axes, point, names)):
            if axis.size == 1:
                if not np.allclose(column, axis[0], atol=1e-9):
                    raise TableError(f"{self.device} {self.corner}: {name} {column[0]:g} is not in the tables")
                values = values.take(0, axis=len(axes))
                continue
            if column.min() < axis[0] - 1e-9 or column.max() > axis[-1] + 1e-9:
                raise TableError(f"{self.device} {self.corner}: {name} outside {axis[0]:g} to {axis[-1]:g}")
            axes.append(axis)
            columns.append(np.clip(column, axis[0], axis[-1]))
        result = interpn(tuple(axes), values, np.stack(columns, axis=-1)) if axes else np.full(len(point[0]), values)
        return result.reshape(shape) if shape else float(result[0])

    def plane(self, quantity, length, temp, vsb=0.0):
        """A fast bilinear lookup over (V_GS, V_DS) at one length, temperature and body bias."""
        grid = np.empty((lut.VGS.size, lut.VDS.size))
        gates, drains = np.meshgrid(lut.VGS, lut.VDS, indexing="ij")
        grid[:] = self.value(quantity, gates, drains, vsb, length, temp)
        return Plane(grid)

    def gm_id(self, *bias, **where):
        return self.value("gm", *bias, **where) / self.value("id", *bias, **where)

    def gds_id(self, *bias, **where):
        return self.value("gds", *bias, **where) / self.value("id", *bias, **where)

    def gmb_gm(self, *bias, **where):
        return self.value("gmb", *bias, **where) / self.value("gm", *bias, **where)

    def id_w(self, *bias, **where):
        return self.value("id", *bias, **where)

    def ft(self, *bias, **where):
        return self.value("gm", *bias, **where) / (2 * math.pi * self.value("cgg", *bias, **where))

    def noise(self, frequency, *bias, **where):
        """Drain-current noise density in A^2/Hz per um at a frequency: thermal plus flicker."""
        return self.value("sid", *bias, **where) + self.value("sfl", *bias, **where) / frequency

    def vgs_for_gm_id(self, target, vds, vsb=0.0, length=None, temp=27.0):
        """The gate voltage at which g_m/I_D falls to target, on the side above threshold."""
        # deep below threshold the current is too small for a clean ratio
        gates = lut.VGS[lut.VGS >= 0.1]
        gm_id = self.gm_id(gates, vds, vsb, length, temp)
        peak = int(np.argmax(gm_id))
        falling = gm_id[peak:]
        if not falling[-1] <= target <= falling[0]:
            raise TableError(f"{self.device} {self.corner}: g_m/I_D {target:g} is outside "
                             f"{falling[-1]:.3g} to {falling[0]:.3g} at vds {vds:g}")
        return float(np.interp(target, falling[::-1], gates[peak:][::-1]))


def load(device, corner, lengths=lut.DEFAULT_LENGTHS, temps=lut.DEFAULT_TEMPS, folder=Path("build/lut")):
    return DeviceTables(folder, device, corner, lengths, temps)


class Plane:
    """Bilinear interpolation on the tables' uniform V_GS and V_DS grid, clipped to its edges."""

    def __init__(self, grid):
        self.grid = grid
        self.rows, self.columns = grid.shape
        # corners are gathered from the flattened grid, which is faster than two index arrays
        self.flat = np.ascontiguousarray(grid).ravel()
        self.gate_step = lut.VGS[1] - lut.VGS[0]
        self.drain_step = lut.VDS[1] - lut.VDS[0]

    def __call__(self, vgs, vds):
        g = np.clip(np.asarray(vgs, dtype=float) / self.gate_step, 0, self.rows - 1)
        d = np.clip(np.asarray(vds, dtype=float) / self.drain_step, 0, self.columns - 1)
        i = np.minimum(g.astype(int), self.rows - 2)
        j = np.minimum(d.astype(int), self.columns - 2)
        a, b = g - i, d - j
        k = i * self.columns + j
        flat = self.flat
        return ((1 - a) * (1 - b) * flat.take(k) + a * (1 - b) * flat.take(k + self.columns)
                + (1 - a) * b * flat.take(k + 1) + a * b * flat.take(k + self.columns + 1))


class Library:
    """Fast planes of the device tables, built once for each device, length, corner, temperature and quantity."""

    def __init__(self, folder, lengths=lut.DEFAULT_LENGTHS, temps=lut.DEFAULT_TEMPS):
        self.folder, self.lengths, self.temps = folder, list(lengths), list(temps)
        self.tables, self.planes = {}, {}

    def device(self, model, process):
        key = (model, process)
        if key not in self.tables:
            self.tables[key] = DeviceTables(self.folder, model, f"mos_{process}", self.lengths, self.temps)
        return self.tables[key]

    def require(self, processes):
        """Reads every table of both devices at these processes, so a missing one stops before any run."""
        for process in sorted(processes):
            for model in lut.DEVICES:
                self.device(model, process)
        return self

    def plane(self, model, process, length, temp, quantity):
        key = (model, process, length, temp, quantity)
        if key not in self.planes:
            self.planes[key] = self.device(model, process).plane(quantity, length, temp)
        return self.planes[key]


class Mixed:
    """One device's planes where its length differs between candidates, the candidates on the last axis."""

    def __init__(self, planes, lengths):
        self.planes, self.lengths = planes, np.asarray(lengths)

    def __call__(self, vgs, vds):
        shape = np.broadcast_shapes(np.shape(vgs), np.shape(vds), self.lengths.shape)
        vgs, vds = np.broadcast_to(vgs, shape), np.broadcast_to(vds, shape)
        value = np.empty(shape)
        for length, plane in self.planes.items():
            pick = self.lengths == length
            value[..., pick] = plane(vgs[..., pick], vds[..., pick])
        return value


def plot(folder, devices=lut.DEVICES, lengths=lut.DEFAULT_LENGTHS, corner="mos_tt", temp=27.0, vds=0.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(folder) / "plots"
    out.mkdir(parents=True, exist_ok=True)
    written = []
    gates = lut.VGS[lut.VGS >= 0.2]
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
