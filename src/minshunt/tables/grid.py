"""Table grid"""

from dataclasses import dataclass

import numpy as np

from minshunt.kit.devices import NFET_5V, PFET_5V

CORNERS = ("tt", "ss", "ff")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODELS = (NFET_5V, PFET_5V)

# Quantities saved from every instance, in the order they are stored
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    widths: tuple
    temperatures: tuple
    vsb: tuple
    vds: Sweep
    vgs: Sweep

    def __post_init__(self):
        # The lookup interpolates between two points of VSB and VDS and along a spline in VGS
        if len(self.vsb) < 2 or len(self.vds.values()) < 2 or len(self.vgs.values()) < 4:
            raise ValueError("a table grid needs two or more VSB and VDS points and four or more VGS points")

    def shape(self):
        """Array shape of one device's table: length, width, temperature, VSB, VDS, VGS, quantity."""
        return (len(self.lengths), len(self.widths), len(self.temperatures), len(self.vsb),
                len(self.vds.values()), len(self.vgs.values()), len(QUANTITIES))


# Lengths and finger widths in um, temperatures in degrees C, voltages in V
GRID = Grid(
    lengths=(0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0),
    widths=(1.0, 2.0, 5.0, 10.0),
    temperatures=(-25.0, 27.0, 125.0),
    vsb=(0.0, 0.3, 0.6),
    vds=Sweep(0.0, 2.5, 0.1),
    vgs=Sweep(0.0, 2.5, 0.025),
)
