"""gm/ID lookup"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from minshunt.errors import MinshuntError
from minshunt.tables.grid import MODELS, QUANTITIES
from minshunt.tables.store import load_table, table_path

# Quantities that scale with the finger count
_SCALED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd")


@dataclass(frozen=True)
class OperatingPoint:
    """A device of whole fingers at one bias. Voltages are magnitudes in the device's own sense."""

    model: str
    corner: str
    temperature: float
    length: float
    width: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cgs: float
    cgd: float
    vth: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def density(self):
        """Drain current per um of total width, in A/um."""
        return self.id / (self.width * self.fingers)

    @property
    def gain(self):
        return self.gm / self.gds

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)

    def times(self, fingers):
        """The same bias with fingers fingers in place of this point's."""
        if fingers != int(fingers) or fingers < 1:
            raise MinshuntError(f"a device has a whole number of fingers, not {fingers}")
        scale = fingers / self.fingers
        return replace(self, fingers=int(fingers), **{name: getattr(self, name) * scale for name in _SCALED})


def _bracket(axis, value, name, unit):
    """Lower index and weight of value between two points of axis."""
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise MinshuntError(f"{name} {value:g} {unit} is outside the tables' {axis[0]:g} to {axis[-1]:g} {unit}")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(weight, 0.0, 1.0))


def _member(values, value, name, model, unit, reason):
    for index, member in enumerate(values):
        if abs(member - value) < 1e-9:
            return index
    listed = ", ".join(f"{member:g}" for member in values)
    raise MinshuntError(f"{name} {value:g} {unit} is not in the tables of {model}, which hold {listed} {unit}; {reason}")


_DRAWN = "every device is drawn as whole fingers of a table width at a table length"


class Line:
    """One device's quantities along VGS at a fixed VDS and VSB, as cubic splines."""

    def __init__(self, vgs, values, base):
        self.vgs = vgs
        self.base = base
        self.values = values
        self._splines = {}
        self._logarithmic = {}
        for index, quantity in enumerate(QUANTITIES):
            column = values[:, index]
            positive = bool(np.all(column > 0))
            self._logarithmic[quantity] = positive
            self._splines[quantity] = CubicSpline(vgs, np.log(column) if positive else column)

    def quantity(self, name, vgs):
        value = float(self._splines[name](vgs))
        return math.exp(value) if self._logarithmic[name] else value

    def at(self, vgs):
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise MinshuntError(f"VGS {vgs:g} V is outside the tables' {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        return replace(self.base, vgs=float(vgs), **{name: self.quantity(name, vgs) for name in QUANTITIES})

    def _solve(self, figure, target, grid_values, what, unit, falling):
        """VGS where figure(vgs) equals target: the last falling crossing, or the first rising one."""
        above = grid_values > target
        if falling:
            crossings = np.nonzero(above[:-1] & ~above[1:])[0]
            index = int(crossings[-1]) if len(crossings) else None
        else:
            crossings = np.nonzero(~above[:-1] & above[1:])[0]
            index = int(crossings[0]) if len(crossings) else None
        if index is None:
            raise MinshuntError(f"{what} {target:g} {unit} is out of reach of {self.base.model} at {self._where()}; "
                                f"it spans {grid_values.min():.4g} to {grid_values.max():.4g} {unit}")
        if grid_values[index + 1] == target:
            return float(self.vgs[index + 1])
        return float(brentq(lambda vgs: figure(vgs) - target, self.vgs[index], self.vgs[index + 1], xtol=1e-7))

    def _where(self):
        base = self.base
        return (f"{base.corner}, {base.temperature:g} C, L {base.length:g} um, finger width {base.width:g} um, "
                f"VDS {base.vds:g} V, VSB {base.vsb:g} V")

    def grid_figure(self, name):
        """gm/ID or current density (A/um) at each VGS of the grid."""
        current = self.values[:, QUANTITIES.index("id")]
        if name == "gm_id":
            with np.errstate(divide="ignore", invalid="ignore"):
                return np.where(current > 0, self.values[:, QUANTITIES.index("gm")] / current, 0.0)
        return current / self.base.width

    def vgs_for_gm_id(self, gm_id):
        """VGS at which the device reaches gm_id, at the crossing nearest strong inversion."""
        figure = lambda vgs: self.quantity("gm", vgs) / self.quantity("id", vgs)
        return self._solve(figure, gm_id, self.grid_figure("gm_id"), "gm/ID", "1/V", falling=True)

    def vgs_for_density(self, density):
        """VGS at which the device carries density A per um of width."""
        figure = lambda vgs: self.quantity("id", vgs) / self.base.width
        return self._solve(figure, density, self.grid_figure("density"), "current density", "A/um", falling=False)


class DeviceTable:
    """The table of one device type at one corner."""

    def __init__(self, grid, values, model, corner):
        self.grid = grid
        self.values = values
        self.model = model
        self.corner = corner
        self._lines = {}

    def line(self, temperature, length, width, vds, vsb):
        key = (temperature, length, width, vds, vsb)
        if key not in self._lines:
            grid = self.grid
            table = self.values[_member(grid.lengths, length, "length", self.model, "um", _DRAWN),
                                _member(grid.widths, width, "finger width", self.model, "um", _DRAWN),
                                _member(grid.temperatures, temperature, "temperature", self.model, "C",
                                        "the lookup does not interpolate in temperature")].astype(np.float64)
            vsb_index, vsb_weight = _bracket(np.array(grid.vsb), vsb, "VSB", "V")
            vds_index, vds_weight = _bracket(grid.vds.values(), vds, "VDS", "V")

            # Combine the four neighbouring lines, in the logarithm where a quantity is positive on all four
            corners = [(table[vsb_index + i, vds_index + j], (vsb_weight if i else 1 - vsb_weight) * (vds_weight if j else 1 - vds_weight))
                       for i in (0, 1) for j in (0, 1)]
            stacked = np.stack([values for values, _ in corners])
            weights = np.array([weight for _, weight in corners])[:, None, None]
            positive = np.all(stacked > 0, axis=(0, 1))
            linear = np.sum(weights * stacked, axis=0)
            with np.errstate(divide="ignore", invalid="ignore"):
                logarithmic = np.exp(np.sum(weights * np.log(np.where(stacked > 0, stacked, 1.0)), axis=0))
            combined = np.where(positive[None, :], logarithmic, linear)

            base = OperatingPoint(self.model, self.corner, float(temperature), float(length), float(width), 1,
                                  math.nan, float(vds), float(vsb), *([math.nan] * len(QUANTITIES)))
            self._lines[key] = Line(grid.vgs.values(), combined, base)
        return self._lines[key]

    def point(self, temperature, length, width, vds, vsb, vgs=None, gm_id=None, density=None):
        """One finger biased by exactly one of vgs, gm_id (1/V) or density (A/um)."""
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("density", density)) if value is not None]
        if len(given) != 1:
            raise MinshuntError(f"a bias point takes exactly one of vgs, gm_id and density, not {given or 'none'}")
        line = self.line(temperature, length, width, vds, vsb)
        if gm_id is not None:
            vgs = line.vgs_for_gm_id(gm_id)
        elif density is not None:
            vgs = line.vgs_for_density(density)
        return line.at(vgs)


class Tables:
    """The tables under one folder, loaded as they are asked for."""

    def __init__(self, folder="build/tables"):
        self.folder = Path(folder)
        self._tables = {}

    def table(self, model, corner):
        if model not in MODELS:
            raise MinshuntError(f"{model} has no gm/ID table; the tables hold {' and '.join(MODELS)}")
        if (model, corner) not in self._tables:
            if not self.folder.is_dir():
                raise MinshuntError(f"there are no tables in {self.folder}; run 'minshunt tables' to build them")
            path = table_path(self.folder, corner, model)
            if not path.is_file():
                built = sorted(folder.name for folder in self.folder.iterdir() if table_path(self.folder, folder.name, model).is_file())
                raise MinshuntError(f"corner {corner!r} has no table of {model} in {self.folder} (built: {', '.join(built) or 'none'}); "
                                    "run 'minshunt tables' with that corner")
            grid, values = load_table(path, model, corner)
            self._tables[model, corner] = DeviceTable(grid, values, model, corner)
        return self._tables[model, corner]

    def point(self, model, corner, temperature, length, width, vds, vsb, vgs=None, gm_id=None, density=None):
        return self.table(model, corner).point(temperature, length, width, vds, vsb, vgs=vgs, gm_id=gm_id, density=density)

    def weakest(self, model, corners, temperatures, length, width, vgs, vds, vsb):
        """The point of least current at vgs over every corner and temperature given."""
        points = [self.point(model, corner, temperature, length, width, vds, vsb, vgs=vgs)
                  for corner in corners for temperature in temperatures]
        if not points:
            raise MinshuntError("the weakest corner is asked for among no corners or temperatures")
        return min(points, key=lambda point: point.id)
