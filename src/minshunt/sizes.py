"""Size files and their checks"""

import json
import math
import tomllib
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit


def read_sizes(path):
    """The device sizes of a sizing file (JSON, under 'devices') or a sizes file (TOML), which must exist and parse."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"sizes file {path} is missing")
    try:
        if path.suffix == ".json":
            devices = json.loads(path.read_text()).get("devices")
            if not isinstance(devices, dict):
                raise MinshuntError(f"sizing file {path} has no 'devices' table")
            return devices
        return tomllib.loads(path.read_text())
    except (json.JSONDecodeError, tomllib.TOMLDecodeError, UnicodeDecodeError, AttributeError) as error:
        raise MinshuntError(f"sizes file {path} can't be read: {error}") from None


def section(tables, name, missing):
    """A table of tables; missing is the message when it is absent."""
    table = tables.get(name)
    if not isinstance(table, dict):
        raise MinshuntError(missing)
    return table


def positive(table, key, where):
    if key not in table:
        raise MinshuntError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MinshuntError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def whole(table, key, where, default=None):
    value = table.get(key, default)
    if value is None:
        raise MinshuntError(f"{where}: '{key}' is missing")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MinshuntError(f"{where}: '{key}' must be a whole number of 1 or more, not {value!r}")
    return value


def within(value, low, high, what, where):
    if not low <= value <= high:
        raise MinshuntError(f"{where}: {what} {value:g} um is outside the kit's {low:g} to {high:g} um")


def check_transistors(sizes, path, kinds):
    """Each transistor of kinds ({name: 'pfet' or 'nfet'}) present, of its kind, within the kit's length and finger width."""
    mos = section(sizes, "mos", f"{path}: the [mos.NAME] sections are missing")
    for name, expected in kinds.items():
        where = f"{path} [mos.{name}]"
        table = section(mos, name, f"{where} is missing")
        if table.get("kind") != expected:
            raise MinshuntError(f"{where}: kind must be '{expected}', not {table.get('kind')!r}")
        width = positive(table, "w", where)
        length = positive(table, "l", where)
        fingers = whole(table, "nf", where, default=1)
        within(length, kit.MOS_MIN_L, kit.MOS_MAX_L, "length", where)
        within(width / fingers, kit.MOS_MIN_FINGER_W, kit.MOS_MAX_FINGER_W, "finger width", where)
    extra = sorted(set(mos) - set(kinds))
    if extra:
        raise MinshuntError(f"{path}: unknown transistors {', '.join(extra)}")


def check_capacitors(sizes, path, names):
    """Each MIM bank of names present, with sides within the kit's and a whole number of units."""
    caps = section(sizes, "cap", f"{path}: the [cap.NAME] sections are missing")
    for name in names:
        where = f"{path} [cap.{name}]"
        table = section(caps, name, f"{where} is missing")
        within(positive(table, "w", where), kit.MIM_MIN_SIDE, kit.MIM_MAX_SIDE, "side w", where)
        within(positive(table, "l", where), kit.MIM_MIN_SIDE, kit.MIM_MAX_SIDE, "side l", where)
        whole(table, "units", where)
