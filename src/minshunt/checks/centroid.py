"""Common-centroid check of the pnp array"""

from collections import defaultdict
from dataclasses import dataclass
from statistics import median

import klayout.db as db

from minshunt.checks import read_top
from minshunt.checks.guard_ring import RESISTOR_BODY, STACK
from minshunt.errors import MinshuntError
from minshunt.kit.layers import GRID, LAYERS

# Side of the W3p40L3p40 emitter, in nm
EMITTER = 3400

# Layers above the fourth metal, which the project's layer table leaves out
UPPER_LAYERS = {"via4": (71, 44), "met5": (72, 20), "cap2m": (97, 44)}
UPPER_STACK = (("met3", "via3"), ("via3", "met4"), ("met4", "via4"), ("via4", "met5"))

# A via that lands on a MIM top plate joins the plate to the metal above, not to the metal under the capacitor
PLATES = (("capm", "via3", "met4"), ("cap2m", "via4", "met5"))


class CentroidError(MinshuntError):
    pass


@dataclass(frozen=True)
class Array:
    """The pnp array as measured, in nm."""

    ratio: int
    dummies: int
    pitch: tuple
    columns: int
    rows: int
    single: tuple
    centroid: tuple
    offset: tuple
    ring: int


def _shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def _region(layout, top, name):
    return _shapes(layout, top, LAYERS.get(name) or UPPER_LAYERS[name])


def emitters(layout, top):
    """The W3p40L3p40 emitters: 3.40 um squares of p+ diffusion inside an n-well, clear of poly."""
    diffusion = _region(layout, top, "diff").inside(_region(layout, top, "psdm")).inside(_region(layout, top, "nwell"))
    squares = diffusion.not_interacting(_region(layout, top, "poly"))
    return [polygon.bbox() for polygon in squares.each()
            if polygon.is_box() and polygon.bbox().width() == EMITTER and polygon.bbox().height() == EMITTER]


class Connectivity:
    """Flat nets of the conductors from diffusion and taps up to the fifth metal, with every substrate tap
    on one global net."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        links = list(STACK + UPPER_STACK)
        layers = {name: _region(layout, top, name) for name in {part for pair in links for part in pair} - {"sd", "gate_poly"}}
        poly = _region(layout, top, "poly")
        layers["sd"] = _region(layout, top, "diff") - poly
        layers["gate_poly"] = poly - _shapes(layout, top, RESISTOR_BODY)
        layers["substrate"] = layers["tap"] - _region(layout, top, "nwell")
        links.append(("tap", "substrate"))

        # Split the vias on capacitor plates from those on plain metal
        for plate, via, metal in PLATES:
            layers[plate] = _region(layout, top, plate)
            landed = f"{via}_on_{plate}"
            layers[landed] = layers[via] & layers[plate]
            layers[via] = layers[via] - layers[plate]
            links += [(plate, landed), (landed, metal)]

        for name, region in layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for first, second in links:
            self.l2n.connect(layers[first], layers[second])
        self.l2n.connect_global(layers["substrate"], "substrate")
        self.l2n.extract_netlist()
        self.layers = layers

    def net(self, box):
        """The net of the diffusion at the centre of box, and whether it reaches a substrate tap."""
        net = self.l2n.probe_net(self.layers["sd"], box.center())
        if net is None:
            raise CentroidError(f"centroid: no net found on the emitter at {_um(box.center())}")
        return net.cluster_id, not self.l2n.shapes_of_net(net, self.layers["substrate"], True).is_empty()


def _um(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


def _counts(sizes):
    if len(sizes) == 1:
        return f"one net of {sizes[0]}"
    return f"nets of {', '.join(map(str, sizes[:-1]))} and {sizes[-1]}"


def sort_emitters(boxes, connectivity, ratio):
    """The ratio, single and dummy emitters, sorted by their nets."""
    nets, dummies = defaultdict(list), []
    for box in boxes:
        net, grounded = connectivity.net(box)
        if grounded:
            dummies.append(box)
        else:
            nets[net].append(box)
    groups = sorted(nets.values(), key=len, reverse=True)
    sizes = [len(group) for group in groups]
    if sizes != [ratio, 1]:
        found = f"{sum(sizes)} emitters off the substrate tap on {_counts(sizes)}" if sizes else "no emitter off the substrate tap"
        raise CentroidError(f"centroid: found {found}, where one net of {ratio} ratio emitters and one single emitter "
                            f"on a net of its own were expected ({len(dummies)} emitters reach the substrate tap)")
    return groups[0], groups[1][0], dummies


def _lines(values):
    """Group centre coordinates into the array's lines. Returns the pitch, the first line's place and the
    index of each value, where the pitch is the least space between neighbouring lines."""
    ordered = sorted(values)
    lines = [[ordered[0]]]
    for value in ordered[1:]:
        if value - lines[-1][-1] > EMITTER / 2:
            lines.append([])
        lines[-1].append(value)

    # Place each line at its median, so that one device off the line leaves it where the others are
    places = [median(line) for line in lines]
    spaces = [second - first for first, second in zip(places, places[1:])]
    pitch = min(spaces) if spaces else None
    for space in spaces:
        if abs(space - round(space / pitch) * pitch) > GRID:
            raise CentroidError(f"centroid: the emitters lie on no single pitch, with lines "
                                f"{', '.join(f'{space / 1000:.3f}' for space in spaces)} um apart")
    index = {}
    for line, place in zip(lines, places):
        for value in line:
            index[value] = round((place - places[0]) / pitch) if pitch else 0
    return pitch, places[0], index, len(lines)


def check(gds, ratio):
    """Measure the pnp array of gds against its ratio of devices. Returns an Array or raises CentroidError."""
    layout, top = read_top(gds, CentroidError, "centroid")
    boxes = emitters(layout, top)
    if not boxes:
        raise CentroidError(f"centroid: no W3p40L3p40 emitter (a {EMITTER / 1000:.2f} um p+ square in an n-well) in {gds}")

    # Sort the emitters by their nets
    ratios, single, dummies = sort_emitters(boxes, Connectivity(layout, top), ratio)

    # Place every emitter on the array's grid
    centres = [box.center() for box in boxes]
    pitch_x, left, column, columns = _lines([centre.x for centre in centres])
    pitch_y, bottom, row, rows = _lines([centre.y for centre in centres])
    pitch_x, pitch_y = pitch_x or pitch_y, pitch_y or pitch_x

    def place(box):
        return column[box.center().x], row[box.center().y]

    # Check the ratio devices' centroid against the single device's centre
    centre = single.center()
    centroid = (sum(box.center().x for box in ratios) / ratio, sum(box.center().y for box in ratios) / ratio)
    offset = (centroid[0] - centre.x, centroid[1] - centre.y)
    off = [f"{abs(distance):.1f} nm in {axis}" for axis, distance in zip("xy", offset) if abs(distance) > GRID]
    if off:
        raise CentroidError(f"centroid: the ratio devices' centroid lies {' and '.join(off)} from the single device's centre "
                            f"{_um(centre)}, past the {GRID} nm grid step")

    # Check for a closed ring of dummies around the ratio and single devices
    devices = {place(box) for box in ratios + [single]}
    ring = {(i + di, j + dj) for i, j in devices for di in (-1, 0, 1) for dj in (-1, 0, 1)} - devices
    missing = sorted(ring - {place(box) for box in dummies})
    if missing:
        where = ", ".join(_um(db.Point(left + i * pitch_x, bottom + j * pitch_y)) for i, j in missing)
        raise CentroidError(f"centroid: the dummy ring is open at {len(missing)} of its {len(ring)} places: {where}")

    return Array(ratio, len(dummies), (pitch_x, pitch_y), columns, rows, (centre.x, centre.y), centroid, offset, len(ring))


def measures(array):
    """The check's measures as lines of text."""
    return [
        f"{array.ratio} ratio devices on one net, 1 single device and {array.dummies} dummies on the substrate tap",
        f"array of {array.columns} x {array.rows} places at a pitch of {array.pitch[0] / 1000:.3f} um in x and "
        f"{array.pitch[1] / 1000:.3f} um in y",
        f"single device centred at ({array.single[0] / 1000:.3f}, {array.single[1] / 1000:.3f}) um",
        f"ratio devices' centroid at ({array.centroid[0] / 1000:.4f}, {array.centroid[1] / 1000:.4f}) um, "
        f"{array.offset[0]:+.1f} nm in x and {array.offset[1]:+.1f} nm in y from the single device (limit {GRID} nm)",
        f"dummy ring of {array.ring} places around the {array.ratio + 1} devices, {array.ring} dummies in it and none missing",
    ]
