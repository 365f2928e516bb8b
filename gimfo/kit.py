import functools
import json
import os
import re
from pathlib import Path

from gimfo.errors import Stop

KIT = "ihp-sg13g2"
TECH_JSON = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3}


class KitError(Stop):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_folder(kit=KIT):
    folder = pdk_root() / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT={pdk_root()}")
    return folder


@functools.cache
def _tech(path):
    try:
        return json.loads(Path(path).read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"can't read the kit's technology parameters in {path} ({error})") from None


def tech_params():
    return _tech(str(kit_folder() / TECH_JSON))


def rule(name):
    """A rule value in um (or a count) by its kit name, such as Cnt_a or M1_b."""
    value = tech_params().get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"the kit has no numeric rule {name}")
    return value


def size_um(name):
    """A PCell bound such as nmos_maxW ('10u') or rppd_maxL ('1m'), in um."""
    text = tech_params().get(name)
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", str(text).strip())
    if match is None:
        raise KitError(f"the kit has no size {name} (found {text!r})")
    return float(match.group(1)) * SCALE[match.group(2)]


def count(name):
    """A PCell bound that is a count, such as nmos_maxNG or rppd_maxB."""
    text = str(tech_params().get(name)).strip()
    if not text.isdigit():
        raise KitError(f"the kit has no count {name} (found {text!r})")
    return int(text)
