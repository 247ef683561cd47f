"""Transistor rows wired through channels of tracks"""

from dataclasses import dataclass, field

from minshunt.errors import MinshuntError
from minshunt.layout.sheet import snap

# Wire widths, above each metal's least width (m2.1, m3.1, m4.1)
M2_WIDTH = 300
TRACK_WIDTH = 500
M4_WIDTH = 400

# Tracks on the third metal: the pitch keeps the via pads 300 apart (m3.2)
TRACK_PITCH = 800
TRACK_CLEARANCE = 1200
STRIPE_END = 250
RING_END = 120

# Widest pad on a drop and the metal's least space (m2.2, m4.2)
DROP_PAD = {"met2": 370, "met4": 500}
DROP_SPACE = {"met2": 140, "met4": 300}


@dataclass
class Channel:
    """Horizontal tracks on the third metal, one for each net, from the bottom up."""
    name: str
    bottom: int
    nets: list
    spans: dict = field(default_factory=dict)

    def y(self, net):
        if net not in self.nets:
            raise MinshuntError(f"channel {self.name} has no track for {net}")
        return self.bottom + TRACK_CLEARANCE + self.nets.index(net) * TRACK_PITCH

    @property
    def top(self):
        return self.bottom + 2 * TRACK_CLEARANCE + (len(self.nets) - 1) * TRACK_PITCH

    def reach(self, net, x):
        """Extend the net's track to x."""
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def shields(self):
        """Give each shield track the span of its two neighbours."""
        for index, net in enumerate(self.nets):
            if net != shielded(net) and shielded(net) != EMPTY:
                spans = [self.spans[other] for other in (self.nets[index - 1], self.nets[index + 1]) if other in self.spans]
                if spans:
                    self.spans[net] = (min(low for low, _ in spans), max(high for _, high in spans))

    def draw(self, sheet):
        for net, (low, high) in self.spans.items():
            sheet.wire("met3", low, self.y(net), high, self.y(net), TRACK_WIDTH)


def order_tracks(below, above, rank=(), apart=()):
    """Track order for a channel: nets reached only from below first, shared ones next, then those from above.

    A drop from below then ends under every drop from above, so drops on one metal from both sides can't meet.
    Each group follows rank where it names the nets, and a shield track (NET#N) goes between two neighbours
    that apart pairs, as ((first, second), shield net)."""
    below, above = list(dict.fromkeys(below)), list(dict.fromkeys(above))
    shared = [net for net in below if net in above]
    place = {net: index for index, net in enumerate(rank)}

    def ranked(nets):
        return sorted(nets, key=lambda net: place.get(net, len(place)))

    order = ranked([net for net in below if net not in shared]) + ranked(shared) + ranked([net for net in above if net not in shared])
    pairs = {frozenset(pair): shield for pair, shield in apart}
    spaced = order[:1]
    for net in order[1:]:
        shield = pairs.get(frozenset((spaced[-1], net)))
        if shield is not None:
            spaced.append(f"{shield}#{sum(item.startswith(shield + '#') for item in spaced) + 1}")
        spaced.append(net)
    return spaced


# A shield net that draws nothing: the track is left empty, which spaces its neighbours
EMPTY = "-"


def shielded(net):
    """The net that a track belongs to: a shield track is on its shield's net."""
    return net.split("#", 1)[0]


@dataclass(frozen=True)
class Pin:
    net: str
    x: int
    y: int
    device: str


class Drops:
    """Vertical wires from pins to tracks and straps, checked for meeting wires of other nets."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.wires = {"met2": [], "met4": []}

    def add(self, layer, net, x, y1, y2, width):
        low, high = sorted((y1, y2))
        reach = DROP_PAD[layer] + DROP_SPACE[layer]
        for other, ox, olow, ohigh, _ in self.wires[layer]:
            if other != net and abs(ox - x) < reach and low < ohigh + reach and olow < high + reach:
                raise MinshuntError(f"a {layer} drop of {net} at x {x / 1000:g} um from {low / 1000:g} to {high / 1000:g} um "
                                    f"meets one of {other} at x {ox / 1000:g} um")
        self.wires[layer].append((net, x, low, high, width))
        self.sheet.wire(layer, x, y1, x, y2, width)

    def up(self, pin, channel):
        """A pin below the channel: the second metal up to its track."""
        y = channel.y(pin.net)
        self.sheet.via(1, pin.x, pin.y)
        self.add("met2", pin.net, pin.x, pin.y, y, M2_WIDTH)
        self.sheet.via(2, pin.x, y)
        channel.reach(pin.net, pin.x)

    def down(self, pin, channel, layer="met4"):
        """A pin above the channel: down to its track on the second metal, or on the fourth past stacked vias."""
        y = channel.y(pin.net)
        if layer == "met2":
            self.sheet.via(1, pin.x, pin.y)
            self.add("met2", pin.net, pin.x, pin.y, y, M2_WIDTH)
            self.sheet.via(2, pin.x, y)
        else:
            self.sheet.stack(pin.x, pin.y, 1, 4)
            self.add("met4", pin.net, pin.x, pin.y, y, M4_WIDTH)
            self.sheet.via(3, pin.x, y)
        channel.reach(pin.net, pin.x)

    def strap(self, pin, y):
        """A pin to a supply strap on the third metal, on the second metal."""
        self.sheet.via(1, pin.x, pin.y)
        self.add("met2", pin.net, pin.x, pin.y, y, M2_WIDTH)
        self.sheet.via(2, pin.x, y)


def place_row(sheet, cells, names, left, edge, gaps, align):
    """Place transistors left to right from left, their tops (align 'top') or bottoms at edge.

    gaps(first, second) gives the space between two neighbours' cells. Returns each device's offset."""
    placed, x, previous = {}, left, None
    for name in names:
        if previous is not None:
            x += gaps(previous, name)
        box = cells[name].box
        dx = snap(x - box.left)
        dy = snap(edge - box.top) if align == "top" else snap(edge - box.bottom)
        sheet.place(cells[name], dx, dy)
        placed[name] = (dx, dy)
        x += box.width()
        previous = name
    return placed


def row_width(cells, names, gaps):
    return sum(cells[name].box.width() for name in names) + sum(gaps(first, second) for first, second in zip(names, names[1:]))


def mos_pins(cell, offset, device, toward, strap=None):
    """A placed transistor's pins: (pins to the channel, pins to the strap, ties).

    toward is 'up' or 'down', the channel's side. Pins on the strap's net leave on the other side. A body on
    the source's net that goes to the channel is a tie, a point on the ring and the first source pin, since its
    own drop would crowd that pin's."""
    dx, dy = offset
    parts = cell.parts
    drain, gate, source, body = device.nets
    near, far = ("top", "bottom") if toward == "up" else ("bottom", "top")
    channel, straps = [], []
    for position, stripe in enumerate(parts["stripes"]):
        stripe = stripe.moved(dx, dy)
        net = source if position % 2 == 0 else drain
        to_strap = net == strap
        side = far if to_strap else near
        y = stripe.top - STRIPE_END if side == "top" else stripe.bottom + STRIPE_END
        (straps if to_strap else channel).append(Pin(net, snap(stripe.center().x), snap(y), device.name))
    for pad in parts[f"gates_{near}"]:
        pad = pad.moved(dx, dy)
        channel.append(Pin(gate, snap(pad.center().x), snap(pad.center().y), device.name))

    # Take the body from the left end of the ring's bar, clear of the stripes, on the side that it leaves by
    side = far if body == strap else near
    ties = []
    for bar in parts[f"ring_{side}"]:
        bar = bar.moved(dx, dy)
        pin = Pin(body, snap(bar.left + RING_END), snap(bar.center().y), device.name)
        if body == strap:
            straps.append(pin)
        elif body == source:
            ties.append((pin, channel[0]))
        else:
            channel.append(pin)
    return channel, straps, ties


def tie(sheet, ring, pin):
    """Join a ring point to a source pin on the second metal, across to the pin's column and along it."""
    sheet.via(1, ring.x, ring.y)
    sheet.wire("met2", ring.x, ring.y, pin.x, ring.y, M2_WIDTH)
    sheet.wire("met2", pin.x, ring.y, pin.x, pin.y, M2_WIDTH)
