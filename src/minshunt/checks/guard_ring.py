"""Guard-ring check of the shunt"""

from dataclasses import dataclass

import klayout.db as db

from minshunt.checks import read_top
from minshunt.errors import MinshuntError
from minshunt.kit.layers import LABEL_PURPOSE, LAYERS

# Conductors from the taps up to the third metal, where the pins are labelled. Diffusion conducts
# beside the gates and poly outside the resistor bodies, which the kit marks on poly's res purpose.
STACK = (("tap", "licon"), ("sd", "licon"), ("gate_poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"))
RESISTOR_BODY = (66, 13)
LABELLED = ("met2", "met3")


@dataclass(frozen=True)
class Plan:
    """The rings as the floorplan draws them, in nm: the shunt's gate length picks it out."""

    gate_length: int
    ring_width: int
    diffusion_space: int
    ring_gap: int


@dataclass(frozen=True)
class Ring:
    net: str
    width: int
    space: int
    hole_area: float


class GuardRingError(MinshuntError):
    pass


class Nets:
    """The layout's conducting nets, named by the pin labels on the second and third metal."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in {part for pair in STACK for part in pair} - {"sd", "gate_poly"}:
            self.layers[name] = self.l2n.make_layer(layout.layer(*LAYERS[name]), name)
        diffusion = self.l2n.make_layer(layout.layer(*LAYERS["diff"]), "diff")
        poly = self.l2n.make_layer(layout.layer(*LAYERS["poly"]), "poly")
        body = self.l2n.make_layer(layout.layer(*RESISTOR_BODY), "resistor_body")
        self.layers["sd"] = diffusion - poly
        self.layers["gate_poly"] = poly - body
        self.l2n.register(self.layers["sd"], "sd")
        self.l2n.register(self.layers["gate_poly"], "gate_poly")
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for first, second in STACK:
            self.l2n.connect(self.layers[first], self.layers[second])
        for metal in LABELLED:
            number = LAYERS[metal][0]
            labels = self.l2n.make_text_layer(layout.layer(number, LABEL_PURPOSE), f"{metal}_label")
            self.l2n.connect(self.layers[metal], labels)
        self.l2n.extract_netlist()

    def names(self, layer, ring, width):
        """The names of the net at the lower left corner of a ring, inside its width."""
        box = ring.bbox()
        point = db.DPoint((box.left + width // 2) * 0.001, (box.bottom + width // 2) * 0.001)
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return set()
        return {name.strip() for name in net.expanded_name().split(",") if not name.strip().startswith("$")}


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def shunt_diffusion(layout, top, plan):
    """The diffusion of the nfet gates of the shunt's length, outside any n-well."""
    diffusion = _region(layout, top, "diff")
    gates = (_region(layout, top, "poly") & diffusion) - _region(layout, top, "nwell")
    shunt_gates = db.Region([polygon for polygon in gates.each() if min(polygon.bbox().width(), polygon.bbox().height()) == plan.gate_length])
    if shunt_gates.is_empty():
        raise GuardRingError(f"guard ring: no nfet gate {plan.gate_length} nm long, so no shunt diffusion was found")
    return diffusion.interacting(shunt_gates), shunt_gates


def _ring(layout, top, implant, inside, plan, what):
    """The closed tap ring of implant that encloses inside, the region of its hole, and its width."""
    taps = _region(layout, top, "tap") & _region(layout, top, implant)
    around = []
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (inside - hole).is_empty():
                around.append((polygon, hole))
    if not around:
        reach = plan.diffusion_space + plan.ring_gap + 2 * plan.ring_width
        near = taps.interacting(db.Region(inside.bbox().enlarged(reach, reach))) - inside
        if not near.is_empty():
            raise GuardRingError(f"guard ring: the {what} around the shunt is open; no closed loop of it encloses the shunt")
        raise GuardRingError(f"guard ring: no {what} encloses the shunt")
    polygon, hole = min(around, key=lambda item: item[0].area())
    ring = db.Region(polygon)
    narrow = ring.width_check(plan.ring_width)
    if not narrow.is_empty():
        raise GuardRingError(f"guard ring: the {what} is narrower than the planned {plan.ring_width} nm in {narrow.count()} places")
    return ring, hole, _width(ring)


def _width(ring):
    """The least width of a ring, from the widest check that it passes, in nm."""
    low, high = 1, 100000
    while low < high:
        middle = (low + high + 1) // 2
        if ring.width_check(middle).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


def _space(one, other, limit):
    """The least space from one to other, up to limit, in nm."""
    low, high = 0, limit
    while low < high:
        middle = (low + high + 1) // 2
        if one.separation_check(other, middle).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


def check(gds, plan):
    """Measure the shunt's rings. Returns the p+ ring and the n-well ring, or raises GuardRingError."""
    layout, top = read_top(gds, GuardRingError, "guard ring")
    diffusion, gates = shunt_diffusion(layout, top, plan)
    nets = Nets(layout, top)

    # p+ tap ring on VSS around the shunt's diffusion
    ring, hole, width = _ring(layout, top, "psdm", diffusion, plan, "p+ tap ring")
    space = _space(diffusion, ring, 100000)
    if space < plan.diffusion_space:
        raise GuardRingError(f"guard ring: the p+ tap ring comes {space} nm from the shunt's diffusion, closer than the planned {plan.diffusion_space} nm")
    names = nets.names("tap", ring, width)
    if names != {"VSS"}:
        raise GuardRingError(f"guard ring: the p+ tap ring is on {', '.join(sorted(names)) or 'no named net'}, not VSS")
    substrate = Ring("VSS", width, space, hole.area() * 1e-6)

    # n+ tap ring in its n-well on VREC around the p+ ring
    well_ring, well_hole, well_width = _ring(layout, top, "nsdm", ring, plan, "n+ tap ring")
    gap = _space(ring, well_ring, 100000)
    if gap < plan.ring_gap:
        raise GuardRingError(f"guard ring: the n+ tap ring comes {gap} nm from the p+ ring, closer than the planned {plan.ring_gap} nm")
    if not (well_ring - _region(layout, top, "nwell")).is_empty():
        raise GuardRingError("guard ring: the n+ tap ring is not all inside its n-well")
    names = nets.names("tap", well_ring, well_width)
    if names != {"VREC"}:
        raise GuardRingError(f"guard ring: the n+ tap ring is on {', '.join(sorted(names)) or 'no named net'}, not VREC")
    well = Ring("VREC", well_width, gap, well_hole.area() * 1e-6)
    return diffusion, gates, substrate, well
