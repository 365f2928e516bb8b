import tomllib
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# device name: (model family, terminals in netlist order)
FVF_DEVICES = {
    "m1": ("mos", ("x", "in", "out", "out")),
    "m2": ("mos", ("out", "x", "vdd", "vdd")),
    "m3": ("mos", ("x", "ibf", "vss", "vss")),
    "m4": ("mos", ("ibias", "ibias", "vss", "vss")),
    "m1r": ("mos", ("vcm", "vcm", "sr", "sr")),
    "m2r": ("mos", ("sr", "xr", "vdd", "vdd")),
    "m3r": ("mos", ("xr", "ibf", "vss", "vss")),
    "m5r": ("mos", ("vcm", "ibf", "vss", "vss")),
    "cf": ("mos", ("vss", "ibf", "vss", "vss")),
    "rf": ("rppd", ("ibias", "ibf", "vss")),
    "rt": ("rppd", ("sr", "xr", "vss")),
    "cc": ("cap_cmim", ("x", "out")),
}

FVF_PORTS = ("vdd", "vss", "in", "out", "ibias", "vcm")


class DesignError(Exception):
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
    ibias_ua: float
    devices: dict

    def mos(self):
        return [d for d in self.devices.values() if d.model in MOS_MODELS]


def _number(path, key, value, low=None, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(path, key, f"expected a number, found {value!r}")
    if integer and not isinstance(value, int):
        raise DesignError(path, key, f"expected a whole number, found {value!r}")
    if low is not None and value < low:
        raise DesignError(path, key, f"{value} is below {low}")
    return value


def _finger_width(path, key, value):
    # the kit's PCells draw contactless fingers below 0.3 um off the 10 nm grid
    _number(path, key, value, low=0.3)
    if abs(round(value * 100) - value * 100) > 1e-6:
        raise DesignError(path, key, f"{value} um is not on the 10 nm grid")
    return value


def load_fvf(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(path, "-", f"can't read the file ({error.strerror})")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(path, "-", f"not valid TOML ({error})")

    for key in ("cell", "origin", "ibias_ua", "device"):
        if key not in data:
            raise DesignError(path, key, "missing")
    if data["cell"] != "gimfo_fvf":
        raise DesignError(path, "cell", f"expected gimfo_fvf, found {data['cell']!r}")
    ibias = _number(path, "ibias_ua", data["ibias_ua"], low=1)

    table = data["device"]
    if not isinstance(table, dict):
        raise DesignError(path, "device", "expected a table of devices")
    for name in table:
        if name not in FVF_DEVICES:
            raise DesignError(path, f"device.{name}", "not a device of gimfo_fvf")

    devices = {}
    for name, (family, terminals) in FVF_DEVICES.items():
        key = f"device.{name}"
        if name not in table:
            raise DesignError(path, key, "missing")
        entry = table[name]
        model = entry.get("model")
        if family == "mos" and model not in MOS_MODELS:
            raise DesignError(path, f"{key}.model", f"expected one of {', '.join(MOS_MODELS)}, found {model!r}")
        if family != "mos" and model != family:
            raise DesignError(path, f"{key}.model", f"expected {family}, found {model!r}")
        for field in ("w_um", "l_um"):
            if field not in entry:
                raise DesignError(path, f"{key}.{field}", "missing")
        known = {"model", "w_um", "l_um"}
        if family == "mos":
            known |= {"fingers", "units"}
            device = Device(
                name, model, terminals,
                w_um=_finger_width(path, f"{key}.w_um", entry["w_um"]),
                l_um=_number(path, f"{key}.l_um", entry["l_um"], low=0.13),
                fingers=_number(path, f"{key}.fingers", entry.get("fingers", 1), low=1, integer=True),
                units=_number(path, f"{key}.units", entry.get("units", 1), low=1, integer=True),
            )
        elif family == "rppd":
            known |= {"bends"}
            device = Device(
                name, model, terminals,
                w_um=_number(path, f"{key}.w_um", entry["w_um"], low=0.4),
                l_um=_number(path, f"{key}.l_um", entry["l_um"], low=0.4),
                bends=_number(path, f"{key}.bends", entry.get("bends", 0), low=0, integer=True),
            )
        else:
            device = Device(
                name, model, terminals,
                w_um=_number(path, f"{key}.w_um", entry["w_um"], low=7.0),
                l_um=_number(path, f"{key}.l_um", entry["l_um"], low=7.0),
            )
        for field in entry:
            if field not in known:
                raise DesignError(path, f"{key}.{field}", "unknown key")
        devices[name] = device

    return Design(path, data["cell"], data["origin"], ibias, devices)
