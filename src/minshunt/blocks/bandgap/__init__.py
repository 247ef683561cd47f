"""pnp bandgap reference"""

from minshunt.blocks.bandgap import benches, drawing, report
from minshunt.blocks.bandgap.circuit import GROUPS, PORTS, check_sizes, devices, load_sizes
from minshunt.blocks.bandgap.floorplan import floorplan, layout_devices
from minshunt.blocks.bandgap.sizing import size_bandgap as sizing

NAME = "bandgap"

GENERATOR_OPTIONS = {}

__all__ = ["GENERATOR_OPTIONS", "GROUPS", "NAME", "PORTS", "benches", "drawing", "check_sizes", "devices", "floorplan", "layout_devices",
           "load_sizes", "report", "sizing"]
