"""Sign-off report reader"""

import csv
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from minshunt.errors import MinshuntError

SECTIONS = ("version", "verdict", "not_run", "figures", "checks", "inputs")
_PLACE = re.compile(r"^(?P<corner>\w+)(?: rs=(?P<rs>\S+))? temp=(?P<temp>-?[\d.]+)(?P<rest>,.*)?$")


@dataclass(frozen=True)
class Place:
    """A corner, a temperature and, for benches with a source, its resistance."""
    corner: str
    temp: float
    rs: str = None

    @property
    def where(self):
        rs = f" rs={self.rs}" if self.rs else ""
        return f"{self.corner}{rs} temp={self.temp:g}"

    @property
    def words(self):
        rs = f", {self.rs}ohm" if self.rs else ""
        return f"{self.corner}, {self.temp:g} C{rs}"


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    place: Place = None


def place_of(where):
    """The place that a where of spec/values.csv names, or None for one with no corner (the area)."""
    match = _PLACE.match(where)
    if not match:
        return None
    return Place(match["corner"], float(match["temp"]), match["rs"])


def read_values(path):
    """The rows of spec/values.csv in the order printed. A missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"the sign-off values {path} are missing; run 'signoff run' first")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MinshuntError(f"{path} has no header 'row,where,value,unit,netlist'")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise MinshuntError(f"{path} line {number} has {len(fields)} fields, not 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise MinshuntError(f"{path} line {number}: '{fields[2]}' is no number") from None
        if not math.isfinite(value):
            raise MinshuntError(f"{path} line {number}: the value is not finite")
        values.append(Value(fields[0], fields[1], value, fields[3], place_of(fields[1])))
    if not values:
        raise MinshuntError(f"{path} holds no values")
    return values


class Report:
    """report.json and spec/values.csv of one whole sign-off run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "report.json"
        if not path.is_file():
            raise MinshuntError(f"the sign-off report {path} is missing; run 'signoff run' first")
        try:
            self.data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise MinshuntError(f"the sign-off report {path} can't be read: {error}") from None
        missing = [name for name in SECTIONS if not isinstance(self.data, dict) or name not in self.data]
        if missing:
            raise MinshuntError(f"the sign-off report {path} has no {', '.join(missing)} section")
        if self.data["not_run"]:
            raise MinshuntError(f"the sign-off run of {path} left out {', '.join(self.data['not_run'])}; run it whole")
        spec = self.data["checks"].get("spec")
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
            raise MinshuntError(f"the sign-off report {path} has no spec check with items")
        self.items = {item["name"]: item for item in spec["items"]}
        self.values = read_values(self.folder / "spec" / "values.csv")

    @property
    def verdict(self):
        return self.data["verdict"]

    @property
    def version(self):
        return self.data["version"]

    @property
    def inputs(self):
        return self.data["inputs"]

    def figure(self, row):
        """signoff's worst figure of a spec row."""
        key = f"spec.{row}"
        if key not in self.data["figures"]:
            raise MinshuntError(f"the sign-off report has no figure {key}")
        return float(self.data["figures"][key])

    def status(self, row):
        if row not in self.items:
            raise MinshuntError(f"the sign-off report has no spec item {row}")
        return self.items[row]["status"]

    def stretch(self, row):
        """The word that the spec check's note gives a stretch row, such as met."""
        for note in self.data["checks"]["spec"].get("notes", []):
            match = re.match(rf"^stretch row {re.escape(row)}, (\w+):", note)
            if match:
                return match[1]
        raise MinshuntError(f"the sign-off report has no note of the stretch row {row}")

    def row_values(self, row):
        found = [value for value in self.values if value.row == row]
        if not found:
            raise MinshuntError(f"the sign-off values hold nothing for the row {row}")
        return found

    def at(self, row, place):
        """The values of a row at one place, in the order that the bench printed them."""
        found = [value.value for value in self.row_values(row) if value.place == place]
        if not found:
            raise MinshuntError(f"the sign-off values hold nothing for {row} at {place.where}")
        return found

    def digest(self):
        """One hash of every input that the run read, for a document to name its run by."""
        text = "".join(f"{path} {self.inputs[path]}\n" for path in sorted(self.inputs))
        return hashlib.sha256(text.encode()).hexdigest()[:16]

    def stale_inputs(self, root="."):
        """The inputs whose files are missing or differ from the ones that the run read."""
        stale = []
        for path, digest in sorted(self.inputs.items()):
            file = Path(root) / path
            if not file.is_file():
                stale.append(f"{path} is missing")
            elif hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                stale.append(f"{path} differs from the one that the run read")
        return stale
