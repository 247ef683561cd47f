"""Bandgap core: pnp table and the Kuijk cell solved from it"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from minshunt.errors import MinshuntError
from minshunt.spice import corner_header, run_deck

BOLTZMANN_Q = 8.617333262e-5

# Emitter currents and temperatures of the pnp table
CURRENTS = np.logspace(-9, -5, 33)
TEMPERATURES = np.arange(-25.0, 125.0 + 1e-9, 5.0)


def thermal_voltage(temperature):
    return BOLTZMANN_Q * (temperature + 273.15)


@dataclass
class PnpTable:
    """VBE of one diode-connected pnp against emitter current and temperature."""

    currents: np.ndarray
    temperatures: np.ndarray
    vbe: np.ndarray

    def at(self, current, temperature):
        """VBE at an emitter current in A and a temperature in C, inside the table."""
        if not self.currents[0] <= current <= self.currents[-1]:
            raise MinshuntError(f"pnp current {current:.3g} A is outside the table's {self.currents[0]:.3g} to {self.currents[-1]:.3g} A")
        if not self.temperatures[0] - 1e-9 <= temperature <= self.temperatures[-1] + 1e-9:
            raise MinshuntError(f"temperature {temperature:g} C is outside the pnp table")
        logs = np.log(self.currents)
        column = [np.interp(math.log(current), logs, self.vbe[:, index], left=np.nan, right=np.nan)
                  for index in range(len(self.temperatures))]
        return float(np.interp(temperature, self.temperatures, column))


def pnp_deck(model, corner):
    """A deck that sweeps temperature over diode-connected pnps, one for each emitter current."""
    lines = [f"* pnp table of {model}", corner_header(corner, 27.0)]
    for index, current in enumerate(CURRENTS):
        lines.append(f"XQ{index} 0 0 e{index} {model}")
        lines.append(f"I{index} 0 e{index} {current:.6g}")
    vectors = " ".join(f"v(e{index})" for index in range(len(CURRENTS)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}",
        f"wrdata pnp.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pnp_table(model, corner, folder):
    """Run the pnp deck at a corner and read its table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pnp.spice"
    deck.write_text(pnp_deck(model, corner))
    out = folder / "pnp.txt"
    out.unlink(missing_ok=True)
    run_deck(deck, folder)
    if not out.is_file():
        raise MinshuntError(f"the pnp table run at {corner.name} wrote no {out}")
    data = np.loadtxt(out, ndmin=2)
    if data.shape != (len(TEMPERATURES), len(CURRENTS) + 1) or not np.allclose(data[:, 0], TEMPERATURES):
        raise MinshuntError(f"the pnp table {out} has {data.shape} values, not the sweep's {(len(TEMPERATURES), len(CURRENTS) + 1)}")
    return PnpTable(CURRENTS.copy(), TEMPERATURES.copy(), data[:, 1:].T.copy())


@dataclass(frozen=True)
class Parts:
    """Resistances in ohms and the offsets that the core is solved with."""

    r1: float
    r2a: float
    r2b: float
    ratio: int
    single_scale: float = 1.0
    array_scale: float = 1.0
    offset: float = 0.0


@dataclass(frozen=True)
class Solution:
    vref: float
    node: float
    current_single: float
    current_array: float


def solve(table, parts, temperature):
    """The core with the amplifier holding A at B plus offset: VREF, A and both branch currents."""
    vt = thermal_voltage(temperature)

    def single(current):
        return table.at(current, temperature) - vt * math.log(parts.single_scale)

    def array(current):
        return table.at(current / parts.ratio, temperature) - vt * math.log(parts.array_scale)

    # Branch B current where the single pnp's VBE equals R1's drop over the array's VBE
    def error(current):
        single_current = (current * parts.r2b - parts.offset) / parts.r2a
        return single(single_current) - current * parts.r1 - array(current) - parts.offset

    low = max(table.currents[0] * 1.001 * parts.ratio, (table.currents[0] * 1.001 * parts.r2a + parts.offset) / parts.r2b, 1e-12)
    high = table.currents[-1] * 0.999
    if error(low) * error(high) > 0:
        raise MinshuntError(f"the core has no operating point between {low:.3g} and {high:.3g} A at {temperature:g} C")
    current = brentq(error, low, high, xtol=1e-15, rtol=1e-12)
    single_current = (current * parts.r2b - parts.offset) / parts.r2a
    node = single(single_current)
    return Solution(node + single_current * parts.r2a, node, single_current, current)
