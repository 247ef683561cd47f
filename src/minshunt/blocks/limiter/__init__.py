"""Rectifier-output voltage limiter"""

from minshunt.blocks.limiter import ceiling, crossings, datasheet, drawing, report, tempco, views

from minshunt.blocks.limiter.circuit import GROUPS, PORTS, check_sizes, devices, load_sizes
from minshunt.blocks.limiter.floorplan import floorplan, guard_ring_plan
from minshunt.blocks.limiter.sizing import size_limiter as sizing

NAME = "limiter"

# The shunt is generated bare: the floorplan draws its substrate and well rings
GENERATOR_OPTIONS = {"MS": {"guard": 0}}

__all__ = ["GENERATOR_OPTIONS", "GROUPS", "ceiling", "crossings", "datasheet", "drawing", "NAME", "PORTS", "check_sizes", "devices", "floorplan", "guard_ring_plan", "load_sizes", "report", "sizing", "tempco", "views"]
