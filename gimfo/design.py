import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gimfo import kit
from gimfo.errors import Stop

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
ORIGINS = {"simulation": "chosen by ngspice runs of the schematic", "sizing": "written by gimfo size"}


@dataclass(frozen=True)
class Shape:
    """What a block's design point holds: its cell, ports, devices and top-level numbers with their bounds."""

    cell: str
    ports: tuple
    devices: dict
    numbers: dict


# the project's own ceilings, far above any real size, so that a value typed
# in nanometres or a stray digit stops the read
UNITS_MAX = 32
RPPD_MAX_W_UM = 10
RPPD_MAX_L_UM = 500

# the PCells draw contactless fingers below 0.3 um that are off the 10 nm grid
FINGER_MIN_UM = 0.3
FINGER_GRID_UM = 0.01


class DesignError(Stop):
    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path = path
        self.key = key
        self.reason = reason


@dataclass
class Device:
    name: str
    model: str
    terminals: tuple
    w_um: float
    l_um: float
    fingers: int = 1
    units: int = 1
    bends: int = 0

    @property
    def total_w_um(self):
        return self.w_um * self.fingers


@dataclass
class Design:
    path: Path
    cell: str
    origin: str
    numbers: dict
    devices: dict

    @property
    def ibias_ua(self):
        return self.numbers["ibias_ua"]

    def mos(self):
        return [d for d in self.devices.values() if d.model in MOS_MODELS]


def um(value):
    """A size in um as the netlist and the PCells take it, exactly as drawn."""
    return f"{round(value, 4):.10g}u"


def bounds():
    """Each device key's (low, high, grid) in um or as a count, read from the kit where it states them."""
    grid = kit.rule("grid")
    cmim_side = math.floor(kit.rule("Mim_g") / kit.size_um("cmim_minLW") / grid) * grid
    return {
        "mos": {
            "w_um": (max(FINGER_MIN_UM, kit.size_um("nmos_minW")), kit.size_um("nmos_maxW"), FINGER_GRID_UM),
            "l_um": (kit.size_um("nmos_minL"), kit.size_um("nmos_maxL"), grid),
            "fingers": (1, kit.count("nmos_maxNG"), 1),
            "units": (1, UNITS_MAX, 1),
        },
        "rppd": {
            "w_um": (kit.size_um("rppd_minW"), RPPD_MAX_W_UM, grid),
            "l_um": (kit.size_um("rppd_minL"), RPPD_MAX_L_UM, grid),
            "bends": (0, kit.count("rppd_maxB"), 1),
        },
        "cap_cmim": {
            "w_um": (kit.size_um("cmim_minLW"), cmim_side, grid),
            "l_um": (kit.size_um("cmim_minLW"), cmim_side, grid),
        },
    }


def _number(path, key, value, low, high, step=None, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(path, key, f"expected a number, found {value!r}")
    if not math.isfinite(value):
        raise DesignError(path, key, f"expected a finite number, found {value!r}")
    if integer and not isinstance(value, int):
        raise DesignError(path, key, f"expected a whole number, found {value!r}")
    if value < low:
        raise DesignError(path, key, f"{value:g} is below {low:g}")
    if value > high:
        raise DesignError(path, key, f"{value:g} is above {high:g}")
    if step is not None and not integer and abs(round(value / step) * step - value) > 1e-9:
        raise DesignError(path, key, f"{value:g} um is not on the {step * 1000:g} nm grid")
    return value


def _table(path):
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise DesignError(path, "-", f"can't read the file ({error.strerror})")
    except UnicodeDecodeError as error:
        raise DesignError(path, "-", f"not UTF-8 text (byte {error.start})")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(path, "-", f"not valid TOML ({error})")


def _device(path, name, family, terminals, entry, limits):
    key = f"device.{name}"
    if not isinstance(entry, dict):
        raise DesignError(path, key, f"expected a table, found {entry!r}")
    model = entry.get("model")
    if family == "mos" and model not in MOS_MODELS:
        raise DesignError(path, f"{key}.model", f"expected one of {', '.join(MOS_MODELS)}, found {model!r}")
    if family != "mos" and model != family:
        raise DesignError(path, f"{key}.model", f"expected {family}, found {model!r}")

    known = {"model", *limits}
    for field in entry:
        if field not in known:
            raise DesignError(path, f"{key}.{field}", "unknown key")
    values = {}
    for field, (low, high, step) in limits.items():
        if field not in entry:
            raise DesignError(path, f"{key}.{field}", "missing")
        values[field] = _number(path, f"{key}.{field}", entry[field], low, high, step,
                                integer=field not in ("w_um", "l_um"))

    if family == "cap_cmim":
        area = values["w_um"] * values["l_um"]
        if area > kit.rule("Mim_g"):
            raise DesignError(path, key, f"{area:g} um2 is above the kit's largest MIM area (Mim_g, {kit.rule('Mim_g'):g} um2)")
    return Device(name, model, terminals, **values)


def load_design(path, shape):
    path = Path(path)
    data = _table(path)

    # the cell goes first, so a design point of another block is named as such
    if "cell" in data and data["cell"] != shape.cell:
        raise DesignError(path, "cell",
                          f"expected {shape.cell}, found {data['cell']!r}, a design point of another block")
    keys = ("cell", "origin", *shape.numbers, "device")
    for key in keys:
        if key not in data:
            raise DesignError(path, key, "missing")
    for key in data:
        if key not in keys:
            raise DesignError(path, key, "unknown key")
    if data["origin"] not in ORIGINS:
        raise DesignError(path, "origin", f"expected one of {', '.join(ORIGINS)}, found {data['origin']!r}")
    numbers = {key: float(_number(path, key, data[key], low, high)) for key, (low, high) in shape.numbers.items()}

    table = data["device"]
    if not isinstance(table, dict):
        raise DesignError(path, "device", "expected a table of devices")
    for name in table:
        if name not in shape.devices:
            raise DesignError(path, f"device.{name}", f"not a device of {shape.cell}")

    try:
        limits = bounds()
    except kit.KitError as error:
        raise DesignError(path, "-", str(error))
    devices = {}
    for name, (family, terminals) in shape.devices.items():
        if name not in table:
            raise DesignError(path, f"device.{name}", "missing")
        devices[name] = _device(path, name, family, terminals, table[name], limits[family])

    return Design(path, data["cell"], data["origin"], numbers, devices)


