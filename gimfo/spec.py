import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gimfo import lut
from gimfo.design import DesignError

UNITS = ("V", "V/V", "ohm", "MHz", "dB", "nV/rtHz", "uA", "mV", "um2", "pF")
OBJECTIVES = ("noise", "current", "area")
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")

SPEC_KEYS = {"supply_v", "temperature_c", "objective", "load", "corner", "row"}
OPTIONAL_KEYS = {"input_cm_v"}
LOAD_KEYS = {"resistance_ohm", "capacitance_pf"}
CORNER_KEYS = {"name", "process", "res", "cap"}
ROW_KEYS = {"name", "figure", "min", "max", "unit", "margin", "stretch", "samples", "statistic"}

SUPPLY_V = (1.08, 1.32)

# the locked file also carries notes and temperatures that the comparison ignores
LOCK_ROW_KEYS = ROW_KEYS - {"margin"} | {"about", "at"}


@dataclass
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    unit: str
    margin: float | None = None
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None


@dataclass
class Corner:
    name: str
    process: str
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Spec:
    path: Path
    supply_v: float
    temperature_c: tuple
    load_ohm: float
    load_pf: float
    objective: str
    corners: list
    rows: dict
    input_cm_v: float | None = None

    @property
    def temperatures(self):
        """The temperatures that sizing and check run at: both ends of the range and 27 degC."""
        return tuple(sorted({*self.temperature_c, 27.0}))


def tighter(sense, value, reference):
    return value > reference if sense == "min" else value < reference


def _read(path):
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


def _known(path, prefix, table, keys):
    for key in table:
        if key not in keys:
            raise DesignError(path, f"{prefix}{key}", "unknown key")


def _number(path, key, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(path, key, f"expected a number, found {value!r}")
    if positive and value <= 0:
        raise DesignError(path, key, f"expected a positive number, found {value}")
    return float(value)


def _choice(path, key, value, choices):
    if value not in choices:
        raise DesignError(path, key, f"expected one of {', '.join(choices)}, found {value!r}")
    return value


def _tables(path, key, value):
    if not isinstance(value, list) or not value or not all(isinstance(entry, dict) for entry in value):
        raise DesignError(path, key, f"expected one or more [[{key}]] tables")
    return value


def _row(path, index, entry, locked=False):
    table = "spec" if locked else "row"
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError(path, f"{table}[{index}].name", "missing")
    key = f"{table}.{name}"
    _known(path, f"{key}.", entry, LOCK_ROW_KEYS if locked else ROW_KEYS)

    figure = entry.get("figure")
    if not isinstance(figure, str) or "." not in figure.strip("."):
        raise DesignError(path, f"{key}.figure", f"expected BENCH.FIGURE, found {figure!r}")

    senses = [sense for sense in ("min", "max") if sense in entry]
    if not senses:
        raise DesignError(path, key, "no limit, expected min or max")
    if len(senses) > 1:
        raise DesignError(path, key, "both min and max, expected one limit")
    sense = senses[0]
    limit = _number(path, f"{key}.{sense}", entry[sense])

    if "unit" not in entry:
        raise DesignError(path, f"{key}.unit", "missing")
    unit = entry["unit"]
    if unit not in UNITS:
        raise DesignError(path, f"{key}.unit", f"can't read the unit {unit!r}, expected one of {', '.join(UNITS)}")

    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise DesignError(path, f"{key}.stretch", f"expected true or false, found {stretch!r}")

    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
        raise DesignError(path, f"{key}.samples", f"expected a whole number of at least 2, found {samples!r}")

    statistic = entry.get("statistic")
    if statistic is not None:
        _choice(path, f"{key}.statistic", statistic, ("sigma",))
        if samples is None:
            raise DesignError(path, f"{key}.statistic", "a sigma needs samples")

    margin = entry.get("margin")
    if margin is not None:
        margin = _number(path, f"{key}.margin", margin)
        if not tighter(sense, margin, limit):
            raise DesignError(path, f"{key}.margin", f"{margin:g} is not tighter than the limit {sense} {limit:g}")
    elif not stretch and not locked:
        raise DesignError(path, f"{key}.margin", "missing, a binding row needs a design margin")

    return Row(name, figure, sense, limit, unit, margin, stretch, samples, statistic)


def _rows(path, entries, locked=False):
    rows = {}
    for index, entry in enumerate(entries):
        row = _row(path, index, entry, locked)
        if row.name in rows:
            raise DesignError(path, f"{'spec' if locked else 'row'}.{row.name}", "given twice")
        rows[row.name] = row
    return rows


def load_spec(path):
    path = Path(path)
    data = _read(path)
    _known(path, "", data, SPEC_KEYS | OPTIONAL_KEYS)
    for key in sorted(SPEC_KEYS):
        if key not in data:
            raise DesignError(path, key, "missing")

    supply = _number(path, "supply_v", data["supply_v"], positive=True)
    if not SUPPLY_V[0] <= supply <= SUPPLY_V[1]:
        raise DesignError(path, "supply_v", f"{supply:g} V is outside {SUPPLY_V[0]:g} to {SUPPLY_V[1]:g} V, "
                                            "the 1.2 V core devices' supply within 10 %")

    temperature = data["temperature_c"]
    if not isinstance(temperature, list) or len(temperature) != 2:
        raise DesignError(path, "temperature_c", f"expected [low, high], found {temperature!r}")
    low, high = (_number(path, "temperature_c", value) for value in temperature)
    if low > high:
        raise DesignError(path, "temperature_c", f"low {low:g} is above high {high:g}")
    least, most = lut.TEMPERATURE_RANGE_C
    for value in (low, high):
        if not least <= value <= most:
            raise DesignError(path, "temperature_c", f"{value:g} degC is outside {least:g} to {most:g} degC, "
                                                     "the range of the device tables")
    if not low <= 27.0 <= high:
        raise DesignError(path, "temperature_c", f"[{low:g}, {high:g}] does not hold 27 degC, where the typical "
                                                 "point and the mismatch samples are run")

    objective = _choice(path, "objective", data["objective"], OBJECTIVES)

    load = data["load"]
    if not isinstance(load, dict):
        raise DesignError(path, "load", "expected a table")
    _known(path, "load.", load, LOAD_KEYS)
    for key in sorted(LOAD_KEYS):
        if key not in load:
            raise DesignError(path, f"load.{key}", "missing")
    resistance = _number(path, "load.resistance_ohm", load["resistance_ohm"], positive=True)
    capacitance = _number(path, "load.capacitance_pf", load["capacitance_pf"], positive=True)

    corners = []
    for index, entry in enumerate(_tables(path, "corner", data["corner"])):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DesignError(path, f"corner[{index}].name", "missing")
        key = f"corner.{name}"
        _known(path, f"{key}.", entry, CORNER_KEYS)
        if any(corner.name == name for corner in corners):
            raise DesignError(path, key, "given twice")
        corners.append(Corner(
            name,
            _choice(path, f"{key}.process", entry.get("process"), PROCESSES),
            _choice(path, f"{key}.res", entry.get("res", "typ"), PASSIVES),
            _choice(path, f"{key}.cap", entry.get("cap", "typ"), PASSIVES),
        ))

    rows = _rows(path, _tables(path, "row", data["row"]))
    input_cm = _number(path, "input_cm_v", data["input_cm_v"], positive=True) if "input_cm_v" in data else None
    return Spec(path, supply, (low, high), resistance, capacitance, objective, corners, rows, input_cm)


def compare_with_lock(spec, limits_path, own_path=None):
    """The differences of a specification from its locked limits. A row that is not locked may be one of
    the project's own rows of the sign-off configuration at own_path, and is then held to that row."""
    limits_path = Path(limits_path)
    data = _read(limits_path)
    if "spec" not in data:
        raise DesignError(limits_path, "spec", "missing")
    locked = _rows(limits_path, _tables(limits_path, "spec", data["spec"]), locked=True)

    own = {}
    if own_path is not None:
        own_path = Path(own_path)
        entries = _read(own_path).get("spec", [])
        for index, entry in enumerate(_tables(own_path, "spec", entries)):
            if entry.get("name") in spec.rows and entry.get("name") not in locked:
                own[entry["name"]] = _row(own_path, index, entry, locked=True)

    differences = []
    for name, lock in {**locked, **own}.items():
        row = spec.rows.get(name)
        if row is None:
            differences.append(f"{name}: missing from the specification")
            continue
        if row.figure != lock.figure:
            differences.append(f"{name}: figure {row.figure} against the locked {lock.figure}")
        if row.unit != lock.unit:
            differences.append(f"{name}: unit {row.unit} against the locked {lock.unit}")
        if row.sense != lock.sense:
            differences.append(f"{name}: {row.sense} limit against the locked {lock.sense}")
        elif row.limit != lock.limit:
            word = "tighter" if tighter(lock.sense, row.limit, lock.limit) else "looser"
            differences.append(f"{name}: {word} limit, {row.sense} {row.limit:g} against the locked {lock.limit:g}")
        for field in ("samples", "statistic", "stretch"):
            if getattr(row, field) != getattr(lock, field):
                differences.append(f"{name}: {field} {getattr(row, field)} against the locked {getattr(lock, field)}")

    for name in spec.rows:
        if name in locked or name in own:
            continue
        where = "the locked limits" if own_path is None else f"the locked limits or the own rows of {own_path}"
        differences.append(f"{name}: extra row, not in {where}")

    # corners
    mine = {corner.name: corner for corner in spec.corners}
    for index, entry in enumerate(_tables(limits_path, "corner", data.get("corner", []))):
        name = entry.get("name", f"corner[{index}]")
        corner = mine.pop(name, None)
        if corner is None:
            differences.append(f"corner {name}: missing from the specification")
            continue
        for field in ("process", "res", "cap"):
            if getattr(corner, field) != entry.get(field, "typ"):
                differences.append(f"corner {name}: {field} {getattr(corner, field)} against the locked {entry.get(field, 'typ')}")
        if entry.get("vdd") != spec.supply_v:
            differences.append(f"corner {name}: supply {spec.supply_v:g} V against the locked {entry.get('vdd')}")
    for name in mine:
        differences.append(f"corner {name}: extra corner, not in the locked limits")
    return differences
