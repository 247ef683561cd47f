"""Specification, conditions and choices files"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from minshunt.errors import MinshuntError


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MinshuntError(f"{what} {path} can't be read: {error}") from None


def number(table, key, where, positive=True):
    """A finite number, positive unless told otherwise."""
    if not isinstance(table, dict) or key not in table:
        raise MinshuntError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or (positive and value <= 0):
        kind = "a positive number" if positive else "a number"
        raise MinshuntError(f"{where}: '{key}' must be {kind}, not {value!r}")
    return float(value)


def quantity(text, where):
    """A SPICE value such as 1k, 10k or 1n."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    if isinstance(text, str):
        lowered = text.strip().lower()
        for suffix in sorted(scales, key=len, reverse=True):
            if lowered.endswith(suffix):
                try:
                    return float(lowered[: -len(suffix)]) * scales[suffix]
                except ValueError:
                    break
        try:
            return float(lowered)
        except ValueError:
            pass
    raise MinshuntError(f"{where}: {text!r} is not a SPICE value")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    res: str
    cap: str
    vref: float = None
    cload: float = None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    temperatures: tuple
    rs: tuple
    unit: str = ""
    about: str = ""
    stretch: bool = False


class Spec:
    """The locked limits of a block: corners and rows."""

    def __init__(self, path):
        self.path = Path(path)
        tables = read_toml(path, "limits file")
        corners = tables.get("corner")
        if not isinstance(corners, list) or not corners:
            raise MinshuntError(f"{path}: no [[corner]] tables")
        self.corners = [self._corner(table, index) for index, table in enumerate(corners)]
        rows = tables.get("spec")
        if not isinstance(rows, list) or not rows:
            raise MinshuntError(f"{path}: no [[spec]] rows")
        self.rows = {}
        for index, table in enumerate(rows):
            row = self._row(table, index)
            self.rows[row.name] = row

    def _corner(self, table, index):
        where = f"{self.path} corner {index + 1}"
        name = table.get("name")
        process = table.get("process")
        if not isinstance(name, str) or process not in ("tt", "ss", "ff", "sf", "fs"):
            raise MinshuntError(f"{where}: needs a name and a process of tt, ss, ff, sf or fs")
        res = table.get("res", "nom")
        cap = table.get("cap", "nom")
        if res not in ("low", "nom", "high") or cap not in ("low", "nom", "high"):
            raise MinshuntError(f"{where}: res and cap must be low or high, not {res!r} and {cap!r}")
        # A block that takes no reference or load from its corners (the bandgap) gives no params
        params = table.get("params")
        if params is None:
            return Corner(name, process, number(table, "vdd", where), res, cap)
        if not isinstance(params, dict):
            raise MinshuntError(f"{where}: params must be a table, not {params!r}")
        return Corner(name, process, number(table, "vdd", where), res, cap,
                      number(params, "vref", f"{where} params"), quantity(params.get("cload"), f"{where} params cload"))

    def _row(self, table, index):
        where = f"{self.path} row {index + 1}"
        name = table.get("name")
        if not isinstance(name, str):
            raise MinshuntError(f"{where}: the row has no name")
        where = f"{self.path} row {name}"
        low = number(table, "min", where, positive=False) if "min" in table else -math.inf
        high = number(table, "max", where, positive=False) if "max" in table else math.inf
        if "min" not in table and "max" not in table:
            raise MinshuntError(f"{where}: the row has neither min nor max")
        at = table.get("at", {})
        temperatures = at.get("temp", [])
        temperatures = tuple(float(value) for value in (temperatures if isinstance(temperatures, list) else [temperatures]))
        rs = at.get("rs", [])
        rs = tuple(quantity(value, f"{where} rs") for value in (rs if isinstance(rs, list) else [rs]))
        return Row(name, str(table.get("figure", "")), low, high, temperatures, rs, str(table.get("unit", "")),
                   str(table.get("about", "")), table.get("stretch") is True)

    def row(self, name):
        if name not in self.rows:
            raise MinshuntError(f"{self.path}: the row '{name}' is missing")
        return self.rows[name]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise MinshuntError(f"{self.path}: the corner '{name}' is missing")
