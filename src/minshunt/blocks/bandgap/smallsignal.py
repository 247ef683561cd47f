"""Small-signal model of the bandgap: loop gain and supply rejection"""

import math
from dataclasses import dataclass

import numpy as np

from minshunt.kit.devices import NFET_5V

NODES = ("VREF", "A", "B", "C", "T", "X0", "X1", "Y")


@dataclass
class Model:
    """Conductances, transconductances and capacitances of one operating point, in S and F."""

    r2a: float
    r2b: float
    r1: float
    tail: float
    g_single: float
    g_array: float
    points: dict
    caps: dict

    def _matrices(self, broken):
        size = len(NODES)
        index = {name: position for position, name in enumerate(NODES)}
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        supply_g = np.zeros(size)
        supply_c = np.zeros(size)
        test = np.zeros(size)

        def stamp(matrix, vector, first, second, value):
            # VREC is the source and VSS the ground: neither is a node of the matrix
            for node, other, sign in ((first, second, 1), (second, first, 1)):
                if node in index:
                    matrix[index[node], index[node]] += value
                    if other in index:
                        matrix[index[node], index[other]] -= value
                    elif other == "VREC" and vector is not None:
                        vector[index[node]] += value

        def transconductance(out, back, plus, minus, value):
            # current value*(v(plus) - v(minus)) flows from out to back through the device
            for node, sign in ((out, 1), (back, -1)):
                if node not in index:
                    continue
                for control, polarity in ((plus, 1), (minus, -1)):
                    if control in index:
                        conductance[index[node], index[control]] += sign * polarity * value
                    elif control == "VREC":
                        supply_g[index[node]] -= sign * polarity * value
                    elif control == "TEST":
                        test[index[node]] -= sign * polarity * value

        for first, second, resistance in (("VREF", "A", self.r2a), ("VREF", "B", self.r2b), ("B", "C", self.r1), ("T", "VREC", self.tail)):
            stamp(conductance, supply_g, first, second, 1 / resistance)
        stamp(conductance, supply_g, "A", "VSS", self.g_single)
        stamp(conductance, supply_g, "C", "VSS", self.g_array)

        # Each transistor: drain, gate, source, its gm, gds and gate capacitances. Every body here is
        # its source's net, so the gate-body part of the gate's charge goes to the source too.
        for name, (drain, gate, source, point) in self.points.items():
            control = "TEST" if broken and name == "MN5" else gate
            if point.model == NFET_5V:
                transconductance(drain, source, control, source, point.gm)
            else:
                transconductance(source, drain, source, control, point.gm)
            stamp(conductance, supply_g, drain, source, point.gds)
            stamp(capacitance, supply_c, gate, source, max(point.cgs, 0.0) + max(point.cgg - point.cgs - point.cgd, 0.0))
            stamp(capacitance, supply_c, gate, drain, max(point.cgd, 0.0))
        for (first, second), value in self.caps.items():
            stamp(capacitance, supply_c, first, second, value)
        return conductance, capacitance, supply_g, supply_c, test, index

    def supply_gain(self, frequencies):
        """VREF over a ripple on VREC at each frequency."""
        conductance, capacitance, supply_g, supply_c, _, index = self._matrices(broken=False)
        found = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            found.append(np.linalg.solve(conductance + s * capacitance, supply_g + s * supply_c)[index["VREF"]])
        return np.array(found)

    def loop_gain(self, frequencies):
        """Return ratio of the loop broken at the gate of MN5, loaded by that gate."""
        conductance, capacitance, _, _, test, index = self._matrices(broken=True)
        found = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            found.append(-np.linalg.solve(conductance + s * capacitance, test)[index["X1"]])
        return np.array(found)

    def margin(self, low=1.0, high=1e8, points=400):
        """Crossover in Hz and phase margin in degrees of the loop gain."""
        frequencies = np.logspace(math.log10(low), math.log10(high), points)
        gain = self.loop_gain(frequencies)
        magnitude = np.abs(gain)
        phase = np.unwrap(np.angle(gain))
        phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
        below = np.nonzero(magnitude < 1)[0]
        if magnitude[0] < 1 or not len(below):
            return math.nan, math.nan
        cross = below[0]
        fraction = math.log(magnitude[cross - 1]) / (math.log(magnitude[cross - 1]) - math.log(magnitude[cross]))
        frequency = math.exp(math.log(frequencies[cross - 1]) + fraction * (math.log(frequencies[cross]) - math.log(frequencies[cross - 1])))
        angle = phase[cross - 1] + fraction * (phase[cross] - phase[cross - 1])
        return frequency, 180 + math.degrees(angle)
