"""Bandgap floorplan and wiring"""

from dataclasses import dataclass

import klayout.db as db

from minshunt.blocks.bandgap.benches import NODESET_NETS
from minshunt.blocks.bandgap.circuit import PORTS
from minshunt.errors import MinshuntError
from minshunt.kit import rules
from minshunt.layout.channels import (M2_WIDTH, TRACK_WIDTH, Channel, Drops, Pin, mos_pins, order_tracks, place_row, row_width, shielded,
                                      tie)
from minshunt.layout.rows import place_resistor_row
from minshunt.layout.sheet import snap
from minshunt.netlist import Device

# Matched groups, drawn as equal units of each device
PAIR_UNITS = 4
MIRROR_UNITS = 2

# Transistor rows from the bottom up, each with its channel's side and the strap on the other side.
# The pair's four rows and the mirror's two are each a common-centroid array.
ROWS = (
    ("N1", "down", "VSS", ("MN3_1", "MN4_1", "MN5")),
    ("N2", "up", "VSS", ("MN4_2", "MN3_2", "MRD", "MRL")),
    ("P1", "down", None, ("MP1_1", "MP2_1")),
    ("P2", "up", None, ("MP2_2", "MP1_2")),
    ("P3", "down", None, ("MP2_3", "MP1_3")),
    ("P4", "up", None, ("MP1_4", "MP2_4")),
    ("M", "down", "VREC", ("MP6", "MP7", "MSS", "MSK", "MSIP", "MRU", "MRUH", "MRUS", "MRDIP", "MROP", "MRH", "MRHIP",
                           "MRHN", "MRHIN", "MSL", "MSIN", "MSAB", "MSE", "MRDS", "MRDH", "MRDIN", "MRON")),
)

# Channels: the row below and the row above each, the core band being the first's lower side
CHANNELS = (("C1", "core", "N1"), ("C2", "N2", "P1"), ("C3", "P2", "P3"), ("C4", "P4", "M"))

# Order of the lines in the corridor, and of tracks within a channel's groups: each node of high impedance
# lies between quiet ones (the supplies, the tail and the mirror's diode), VREF away from VREC and the
# tail's kick tap, and the output mirror's gate Y beside VREC, which CY ties it to
NET_ORDER = ("VSS", "X1", "T", "A", "X0", "B", "VREF", "R2A_30", "H", "DD", "READY", "S", "SB", "HB", "DB", "DU", "DS", "D", "K",
             "VREC", "Y")

# Neighbouring tracks that a shield track must part, and its net: couplings that the extracted netlist
# showed to move the loop (Y on the amplifier's nodes) or to carry ripple to VREF. A shield beside Y is on
# VREC, since Y must follow VREC and a ground beside it undoes part of CY.
APART = ((("X1", "Y"), "VREC"), (("X0", "Y"), "VREC"), (("VREF", "VREC"), "VSS"), (("VREF", "Y"), "VSS"), (("VREF", "K"), "VSS"),
         (("X1", "X0"), "VSS"))

# Rows whose drops from above reach shared tracks on the fourth metal, past the second-metal drops from below
FOURTH_METAL = ("N1", "P1", "P3")

# Capacitors: the Miller bank over the resistor rows, the loop's others over the pnp array, and the
# start-up's and READY's timing capacitors over the pair's upper rows, next to the logic rows
CC_COLUMNS = 5
CORE_CAPS = ("CFB_1", "CFB_2", "CY_1")
UNDER_CAPS = {"CFB_1": ("CFB_3", "CREF_1")}
PAIR_CAPS = ("CD_1", "CS_1", "CR_1")

# Nets that the benches' node sets name, kept by name through extraction
PROBED = tuple(net for net in NODESET_NETS if net not in PORTS)

# Supply straps on the third metal, and spaces
STRAP = 2500
ROW_TO_STRAP = 1500
NFET_GAP = 1500
PFET_GAP = rules.HV_NWELL_SPACE
PAIR_ROW_GAP = rules.HV_NWELL_SPACE
CORE_GAP = 2500
RESISTOR_GAP = 2500
PAD_OFFSET = 500
CAP_GAP = rules.MIM_ARRAY_SPACE
OTHER_CAP_GAP = 1500
CAP_ROW_GAP = 2000
CAP_TO_TRACKS = 1000
BAR_CLEARANCE = 300
COLUMN_WIDTH = 4000
GROUND_STRIP = 3000

# Room for the timing capacitors: above the third pair row's via stacks, and 1.34 um (capm.11) under the
# last channel's first track
PAIR_CAP_BOTTOM = 3000
PAIR_CAP_TOP = 1200 - 250 - 1500
COLUMN_OVERLAP = 1000
RISER_WIDTH = 480
RISER_STEP = 250
EDGE = 1000

# Left corridor of second-metal lines that join a net's tracks in several channels
CORRIDOR_PITCH = 800
SUPPLY_LINE = 1000

# pnp array: the generator's own array step, at which neighbours share their collector ring
PNP_PITCH = 6440
PNP_SIDE = 7
BUS_OFFSET = 1200
MCON_HALF = 145


def units(device, count):
    """A device as count equal parallel units, named NAME_1 and on."""
    fingers = device.params.get("nf", 1)
    if fingers % count:
        raise MinshuntError(f"{device.name} has {fingers} fingers, which do not split into {count} equal units")
    params = dict(device.params, W=device.params["W"] / count, nf=fingers // count)
    if params["nf"] == 1:
        del params["nf"]
    return [Device(f"{device.name}_{index}", device.model, device.nets, dict(params)) for index in range(1, count + 1)]


def layout_devices(devices):
    """The schematic's devices as the layout draws them: the pair and the mirror in units."""
    found = []
    for device in devices:
        if device.name in ("MP1", "MP2"):
            found += units(device, PAIR_UNITS)
        elif device.name in ("MN3", "MN4"):
            found += units(device, MIRROR_UNITS)
        else:
            found.append(device)
    return found


# Resistor rows

def main_row(r2, r1):
    """R2A and R2B in mirrored halves of A B B A groups around R1, a dummy at each end."""
    half = []
    for index in range(r2):
        half.append("AB"[index % 2] if (index // 2) % 2 == 0 else "BA"[index % 2])
    mirror = half[::-1]
    names, counters = ["RD_1"], {"A": 0, "B": 0}
    for letter in half + ["R1"] * r1 + mirror:
        if letter == "R1":
            counters["R1"] = counters.get("R1", 0) + 1
            names.append(f"R1_{counters['R1']}")
        else:
            counters[letter] += 1
            names.append(f"R2{letter}_{counters[letter]}")
    return names + ["RD_2"]


def tail_row(through, kick):
    return ["RD_3"] + [f"RT_{index}" for index in range(1, through + 1)] + [f"RK_{index}" for index in range(1, kick + 1)] + ["RD_4"]


def _dummy(name):
    return Device(name, "", ("VSS", "VSS", "VSS"))


@dataclass
class Link:
    chain: str
    first: str
    second: str
    side: str
    layer: str


def chain_links(order, chains):
    """The links of each chain, top or bottom, in first metal between neighbours and second metal past others.

    chains maps a chain to its segment names in series; every chain enters its first segment at the top."""
    position = {name: index for index, name in enumerate(order)}
    links = []
    for chain, names in chains.items():
        for index, (first, second) in enumerate(zip(names, names[1:])):
            side = "bottom" if index % 2 == 0 else "top"
            near = abs(position[first] - position[second]) == 1
            links.append(Link(chain, first, second, side, "met1" if near else "met2"))

    # A link that would overlap another on the second metal moves to the pads' outer level, where none may overlap
    def span(link):
        return sorted((position[link.first], position[link.second]))

    for side in ("top", "bottom"):
        for level in ("met2", "outer"):
            taken = []
            for link in sorted((link for link in links if link.side == side and link.layer == level), key=lambda link: span(link)[1] - span(link)[0]):
                low, high = span(link)
                if any(low <= other_high and other_low <= high for other_low, other_high in taken):
                    if level == "outer":
                        raise MinshuntError(f"the {side} link {link.first}-{link.second} overlaps another at both levels")
                    link.layer = "outer"
                    continue
                taken.append((low, high))
    return links


def exit_side(count):
    """The side by which a chain of count segments, entered at the top, leaves."""
    return "top" if count % 2 == 0 else "bottom"


class Plan:
    def __init__(self, sheet, cells, devices):
        self.sheet = sheet
        self.cells = cells
        self.devices = devices
        self.drops = Drops(sheet)
        self.pads = {}
        self.channels = {}
        self.straps = {}
        self.corridor = {}

    # Cells

    def gap(self, first, second):
        kinds = {self.cells[first].kind, self.cells[second].kind}
        return NFET_GAP if kinds == {"nfet"} else PFET_GAP

    def width(self, names):
        return row_width(self.cells, names, self.gap)

    # Core

    def resistor_chains(self):
        count = lambda prefix: sum(1 for name in self.devices if name.startswith(prefix + "_"))
        chains = {prefix: [f"{prefix}_{index}" for index in range(1, count(prefix) + 1)] for prefix in ("R2A", "R2B", "R1")}
        tail = [f"RT_{index}" for index in range(1, count("RT") + 1)] + [f"RK_{index}" for index in range(1, count("RK") + 1)]
        return chains, tail

    def pad_point(self, name, side, level):
        pad = self.pads[name][side]
        outward = -1 if side == "bottom" else 1
        offset = PAD_OFFSET if level == "outer" else -PAD_OFFSET
        return snap(pad.center().x), snap(pad.center().y) + outward * offset

    def resistor_row(self, order, chains, left, pad_bottom):
        cells = [(name, self.cells[name] if name in self.cells else self.cells[next(iter(chains.values()))[0]]) for name in order]
        self.pads |= place_resistor_row(self.sheet, cells, left, pad_bottom)
        for link in chain_links(order, chains):
            one, two = self.pads[link.first][link.side], self.pads[link.second][link.side]
            if link.layer == "met1":
                self.sheet.box("met1", min(one.left, two.left), one.bottom, max(one.right, two.right), one.top)
                continue
            level = "inner" if link.layer == "met2" else "outer"
            (x1, y), (x2, _) = self.pad_point(link.first, link.side, level), self.pad_point(link.second, link.side, level)
            self.sheet.via(1, x1, y)
            self.sheet.via(1, x2, y)
            self.sheet.wire("met2", x1, y, x2, y, M2_WIDTH)

        # Short the dummies and take them to the ground strap
        for name in order:
            if name.startswith("RD_"):
                bottom, top = self.pads[name]["bottom"], self.pads[name]["top"]
                self.sheet.box("met1", bottom.left, bottom.bottom, bottom.right, top.top)
                x, y = self.pad_point(name, "bottom", "outer")
                self.drops.strap(Pin("VSS", x, y, name), self.straps["S0"])

    def core(self, frame):
        sheet = self.sheet
        chains, tail = self.resistor_chains()
        r2, r1 = len(chains["R2A"]), len(chains["R1"])
        order = main_row(r2, r1)
        self.resistor_row(order, chains, frame.main_left, frame.pad_bottom)
        through = sum(1 for name in tail if name.startswith("RT_"))
        self.resistor_row(tail_row(through, len(tail) - through), {"tail": tail}, frame.tail_left, frame.pad_bottom)

        # Chain ends and the READY tap leave upward to the first channel
        tap = self.devices["MRH"].nets[1]
        index = int(tap.rsplit("_", 1)[1])
        ends = [("R2A_1", "VREF"), ("R2B_1", "VREF"), (f"R2A_{r2}", "A"), (f"R2B_{r2}", "B"), ("R1_1", "B"), (f"R1_{r1}", "C"),
                (f"R2A_{index}", tap), (tail[0], "VREC"), (tail[-1], "T")]
        for name, net in ends:
            x, y = self.pad_point(name, "top", "outer")
            self.drops.up(Pin(net, x, y, name), self.channels["C1"])
        if exit_side(r2) != "top" or exit_side(r1) != "top" or exit_side(len(tail)) != "top" or exit_side(index) != "top":
            raise MinshuntError("every chain end and the READY tap must leave the resistor rows at the top")

        # The kick tap leaves at the bottom and rises beside the tail row
        kick = tail[through - 1]
        x, y = self.pad_point(kick, "bottom", "inner")
        riser = frame.tail_right + RESISTOR_GAP // 2
        sheet.via(1, x, y)
        sheet.wire("met2", x, y, riser, y, M2_WIDTH)
        self.drops.up(Pin("K", riser, y, kick), self.channels["C1"])
        self.pnp_array(frame)

    def pnp_array(self, frame):
        sheet = self.sheet
        cell = self.cells["Q1"]
        parts = cell.parts
        ratio = [name for name in self.devices if name.startswith("Q2_")]
        if len(ratio) != PNP_SIDE ** 2 - 4 * (PNP_SIDE - 1) - 1:
            raise MinshuntError(f"the pnp array holds {PNP_SIDE - 2} x {PNP_SIDE - 2} devices less the middle one, not {len(ratio)}")
        centre = PNP_SIDE // 2
        left, bottom = frame.pnp_left, frame.pnp_bottom

        def offset(column, row):
            return left + column * PNP_PITCH - cell.box.left, bottom + row * PNP_PITCH - cell.box.bottom

        def point(box, column, row):
            dx, dy = offset(column, row)
            return snap(box.center().x + dx), snap(box.center().y + dy)

        collector, base, emitter = parts["collector"], parts["base"], parts["emitter"]
        for column in range(PNP_SIDE):
            for row in range(PNP_SIDE):
                dx, dy = offset(column, row)
                sheet.place(cell, dx, dy)

                # Tie the base to the collector ring at mid-height, and a dummy's emitter too
                y = snap(emitter.center().y + dy)
                xs = [collector.left + (rules.TAP_RING_WIDTH + 205) // 2, base.left + 180]
                for x in xs:
                    sheet.square("mcon", snap(x + dx), y, rules.MCON_SIZE)
                dummy = column in (0, PNP_SIDE - 1) or row in (0, PNP_SIDE - 1)
                right = emitter.left + 100 if dummy else xs[1] + MCON_HALF
                sheet.box("met1", snap(xs[0] + dx - MCON_HALF), y - MCON_HALF, snap(right + dx), y + MCON_HALF)
                if row == 0:
                    self.drops.strap(Pin("VSS", snap(xs[0] + dx), y, "QD"), self.straps["S0"])

        # Ratio emitters on second-metal columns to a bus above the array, the middle column split round Q1
        top = bottom + (PNP_SIDE - 1) * PNP_PITCH + cell.box.height()
        bus = top + BUS_OFFSET
        columns = []
        for column in range(1, PNP_SIDE - 1):
            x, _ = point(emitter, column, 0)
            columns.append(x)
            rows = [row for row in range(1, PNP_SIDE - 1) if (column, row) != (centre, centre)]
            for row in rows:
                sheet.via(1, *point(emitter, column, row))
            lowest = rows[0] if column != centre else centre + 1
            sheet.wire("met2", x, point(emitter, column, lowest)[1], x, bus, M2_WIDTH)
            if column == centre:
                _, y = point(emitter, column, centre - 1)
                sheet.wire("met2", point(emitter, column - 1, 0)[0], y, point(emitter, column + 1, 0)[0], y, M2_WIDTH)
                sheet.wire("met2", x, point(emitter, column, 1)[1], x, y, M2_WIDTH)
        sheet.wire("met2", columns[0], bus, columns[-1], bus, M2_WIDTH)
        self.drops.up(Pin("C", columns[len(columns) // 2], bus, "Q2"), self.channels["C1"])

        # Q1's emitter leaves on the first metal along the collector rings above it, then rises past the array
        x, y = point(emitter, centre, centre)
        line = bottom + (centre + 1) * PNP_PITCH + (cell.box.height() - PNP_PITCH) // 2
        riser = left + (PNP_SIDE - 1) * PNP_PITCH + cell.box.width() + CORE_GAP // 2
        sheet.wire("met1", x, y, x, line, M2_WIDTH)
        sheet.wire("met1", x, line, riser, line, M2_WIDTH)
        self.drops.up(Pin("A", riser, line, "Q1"), self.channels["C1"])

    # Transistor rows

    def rows(self, frame):
        for name, toward, strap, names in ROWS:
            placed = place_row(self.sheet, self.cells, names, frame.row_left, frame.row_edges[name], self.gap,
                               "bottom" if toward == "down" else "top")
            below, above = frame.row_channels[name]
            channel = self.channels[above if toward == "up" else below]
            for device, offset in placed.items():
                pins, straps, ties = mos_pins(self.cells[device], offset, self.devices[device], toward, strap)
                for ring, pin in ties:
                    tie(self.sheet, ring, pin)
                for pin in pins:
                    if toward == "up":
                        self.drops.up(pin, channel)
                    else:
                        layer = "met4" if name in FOURTH_METAL or pin.net in frame.shared[channel.name] else "met2"
                        self.drops.down(pin, channel, layer)
                for pin in straps:
                    self.drops.strap(pin, self.straps[frame.row_straps[name]])

    # Capacitors

    def place_cap(self, name, left, bottom):
        cell = self.cells[name]
        dx, dy = snap(left - cell.parts["bottom"].left), snap(bottom - cell.parts["bottom"].bottom)
        self.sheet.place(cell, dx, dy)
        return {part: (box.moved(dx, dy) if isinstance(box, db.Box) else [item.moved(dx, dy) for item in box])
                for part, box in cell.parts.items()}

    def riser(self, net, span, low, channel):
        """A fourth-metal riser from low up to the net's track, at a free x inside span."""
        left, right = span
        y, middle = channel.y(net), snap((left + right) / 2)
        steps = max(0, (right - left - RISER_WIDTH) // 2 // RISER_STEP)
        for step in range(steps + 1):
            for candidate in dict.fromkeys((middle + step * RISER_STEP, middle - step * RISER_STEP)):
                try:
                    self.drops.add("met4", net, candidate, low, y, RISER_WIDTH)
                except MinshuntError:
                    continue
                self.sheet.via(3, candidate, y)
                channel.reach(net, candidate)
                return
        raise MinshuntError(f"no free place for the fourth-metal riser of {net} to channel {channel.name}")

    def caps(self, frame):
        sheet = self.sheet
        c1 = self.channels["C1"]
        top_net, bottom_net = lambda name: self.devices[name].nets[0], lambda name: self.devices[name].nets[1]

        # Miller bank: two rows, top plates joined by a bar between the rows, bottom plates on the ground strap
        bank = sorted((name for name in self.devices if name.startswith("CC_")), key=lambda name: int(name.split("_")[1]))
        cell = self.cells[bank[0]]
        plate = cell.parts["bottom"]
        placed = []
        for index, name in enumerate(bank):
            row, column = divmod(index, CC_COLUMNS)
            left = frame.cc_left + column * (plate.width() + CAP_GAP)
            placed.append(self.place_cap(name, left, frame.cc_bottom + row * (plate.height() + CAP_ROW_GAP)))
        lower, upper = placed[:CC_COLUMNS], placed[CC_COLUMNS:]
        bar_bottom = max(part["contact"][0].top for part in lower) + BAR_CLEARANCE
        bar_top = min(part["contact"][0].bottom for part in upper) - BAR_CLEARANCE
        left, right = lower[0]["top"].left, max(part["top"].right for part in placed)
        sheet.box("met4", left, bar_bottom, right, bar_top)
        for part in placed:
            centre, half = snap(part["top"].center().x), COLUMN_WIDTH // 2
            if part in lower:
                sheet.box("met4", centre - half, part["top"].top - COLUMN_OVERLAP, centre + half, bar_bottom)
            else:
                sheet.box("met4", centre - half, bar_top, centre + half, part["top"].bottom + COLUMN_OVERLAP)
        for part in placed:
            box = part["bottom"]
            if part is not placed[0] and part is not upper[0]:
                sheet.box("met3", box.left - CAP_GAP, box.bottom, box.left, box.top)
            if part in upper:
                sheet.box("met3", box.left, box.bottom - CAP_ROW_GAP, box.right, box.bottom)
        for part, edge in ((lower[0], "left"), (lower[-1], "right")):
            box = part["bottom"]
            left = box.left if edge == "left" else box.right - GROUND_STRIP
            sheet.box("met3", left, self.straps["S0"], left + GROUND_STRIP, box.bottom)
        middle = upper[len(upper) // 2]["top"]
        self.riser(top_net(bank[0]), (middle.left, middle.right), middle.top - COLUMN_OVERLAP, c1)

        # Timing capacitors over the pair's upper rows, beside the logic that they load, risers to the last channel
        c4, x = self.channels["C4"], frame.row_left
        for name in PAIR_CAPS:
            part = self.place_cap(name, x, frame.pair_caps_bottom)
            self.riser(top_net(name), (part["top"].left, part["top"].right), part["top"].top - COLUMN_OVERLAP, c4)
            strip = part["contact"][0]
            self.riser(bottom_net(name), (strip.left, strip.right), strip.top - COLUMN_OVERLAP, c4)
            x = part["bottom"].right + OTHER_CAP_GAP

        # Small capacitors over the pnp array, a column of them joined to the first through their plates
        x, previous = frame.small_left, None
        for name in CORE_CAPS:
            cell = self.cells[name]
            if previous is not None and bottom_net(previous) != bottom_net(name):
                x += OTHER_CAP_GAP - CAP_GAP
            part = self.place_cap(name, x, frame.small_top - cell.parts["bottom"].height())
            self.riser(top_net(name), (part["top"].left, part["top"].right), part["top"].top - COLUMN_OVERLAP, c1)
            strip = part["contact"][0]
            self.riser(bottom_net(name), (strip.left, strip.right), strip.top - COLUMN_OVERLAP, c1)
            if previous is not None and bottom_net(previous) == bottom_net(name):
                sheet.box("met3", part["bottom"].left - CAP_GAP, part["bottom"].bottom, part["bottom"].left, part["bottom"].top)
            above = part
            for under_name in UNDER_CAPS.get(name, ()):
                height = self.cells[under_name].parts["bottom"].height()
                under = self.place_cap(under_name, x, above["bottom"].bottom - CAP_ROW_GAP - height)
                if top_net(under_name) != top_net(name):
                    raise MinshuntError(f"{under_name} under {name} must share its top plate's net")
                sheet.box("met4", under["top"].left, under["top"].top - COLUMN_OVERLAP, above["top"].left + COLUMN_WIDTH,
                          above["top"].bottom + COLUMN_OVERLAP)
                if bottom_net(under_name) == bottom_net(name):
                    sheet.box("met4", strip.left, under["contact"][0].top - COLUMN_OVERLAP, strip.right, strip.bottom + COLUMN_OVERLAP)
                    sheet.box("met3", under["bottom"].left, under["bottom"].top, under["bottom"].left + COLUMN_WIDTH, above["bottom"].bottom)
                elif bottom_net(under_name) == "VSS":
                    sheet.box("met3", under["bottom"].left, self.straps["S0"], under["bottom"].left + GROUND_STRIP, under["bottom"].bottom)
                else:
                    raise MinshuntError(f"{under_name} under {name} has its bottom plate on neither {bottom_net(name)} nor VSS")
                above = under
            x = part["bottom"].right + CAP_GAP
            previous = name

    # Corridor, supplies and ports

    def corridor_lines(self, frame):
        sheet = self.sheet

        # Bring every net's tracks to its line, then lay the shields along their neighbours
        for net, x in frame.corridor.items():
            for channel in self.channels.values():
                if net in channel.spans:
                    channel.reach(net, x)
        for channel in self.channels.values():
            channel.shields()
        for net, x in frame.corridor.items():
            tracks = [(channel, track) for channel in self.channels.values() for track in channel.spans if shielded(track) == net]
            points = [channel.y(track) for channel, track in tracks]
            points += [self.straps[name] for name, strap_net in frame.strap_nets.items() if strap_net == net]
            if not points:
                raise MinshuntError(f"the corridor line of {net} meets no track or strap")
            width = SUPPLY_LINE if net in ("VSS", "VREC") else M2_WIDTH
            sheet.wire("met2", x, min(points), x, max(points), width)
            for channel, track in tracks:
                channel.reach(track, x)
                sheet.via(2, x, channel.y(track))
            for name, strap_net in frame.strap_nets.items():
                if strap_net == net:
                    sheet.via(2, x, self.straps[name])

    def build(self, frame):
        sheet = self.sheet
        for name, y in frame.strap_y.items():
            self.straps[name] = y
        for name, (bottom, nets) in frame.channels.items():
            self.channels[name] = Channel(name, bottom, nets)
        self.rows(frame)
        self.core(frame)
        self.caps(frame)
        self.corridor_lines(frame)
        for channel in self.channels.values():
            channel.draw(sheet)

        # Straps across the block, the supplies labelled at their left ends
        for name, y in self.straps.items():
            sheet.box("met3", 0, y - STRAP // 2, frame.width, y + STRAP // 2)
        for name, net in (("S0", "VSS"), ("S2", "VREC")):
            y = self.straps[name]
            sheet.label("met3", net, 0, y - STRAP // 2, STRAP, y + STRAP // 2)

        # Outputs: their tracks run to the left edge, where they are labelled
        for net in ("VREF", "READY"):
            channel = next(channel for channel in self.channels.values() if net in channel.spans)
            y = channel.y(net)
            sheet.wire("met3", 0, y, min(channel.spans[net]), y, TRACK_WIDTH)
            sheet.label("met3", net, 0, y - TRACK_WIDTH // 2, STRAP, y + TRACK_WIDTH // 2)

        # Name the probed nets on a track each
        for net in PROBED:
            channel = next(channel for channel in self.channels.values() if net in channel.spans)
            sheet.name("met3", net, max(channel.spans[net]), channel.y(net))


@dataclass
class Frame:
    width: int
    strap_y: dict
    strap_nets: dict
    channels: dict
    shared: dict
    row_edges: dict
    row_channels: dict
    row_straps: dict
    row_left: int
    corridor: dict
    main_left: int
    tail_left: int
    tail_right: int
    pad_bottom: int
    pnp_left: int
    pnp_bottom: int
    cc_left: int
    cc_bottom: int
    small_left: int
    small_top: int
    pair_caps_bottom: int


def _nets(cells, devices, names, toward, strap):
    found = []
    for name in names:
        pins, _, _ = mos_pins(cells[name], (0, 0), devices[name], toward, strap)
        found += [pin.net for pin in pins]
    return list(dict.fromkeys(found))


def frame(plan):
    """Every coordinate of the floorplan, from the cells' sizes, fixed before anything is drawn."""
    cells, devices = plan.cells, plan.devices
    rows = {name: (toward, strap, names) for name, toward, strap, names in ROWS}
    nets = {name: _nets(cells, devices, names, toward, strap) for name, (toward, strap, names) in rows.items()}
    tap = devices["MRH"].nets[1]
    nets["core"] = ["VREF", "A", "B", "C", tap, "VREC", "T", "K"]
    below_caps = {"C1": [devices[name].nets[0] for name in ("CC_1",) + CORE_CAPS] + [devices[name].nets[1] for name in CORE_CAPS],
                  "C4": [net for name in PAIR_CAPS for net in devices[name].nets]}

    # Tracks of each channel
    orders, shared = {}, {}
    for name, below, above in CHANNELS:
        # A capacitor's riser is on the fourth metal, so its net joins the upper row's group where the row has it
        low = [net for net in below_caps.get(name, []) if net not in nets[above]] + nets[below]
        orders[name] = order_tracks(low, nets[above], NET_ORDER, APART)
        shared[name] = [net for net in nets[below] if net in nets[above]]

    # Corridor: nets on tracks of two or more channels, and the supplies
    seen = {}
    for name, order in orders.items():
        for net in order:
            seen.setdefault(net, []).append(name)
    crossing = [net for net, where in seen.items() if shielded(net) == net and (len(where) > 1 or net in ("VSS", "VREC"))]
    crossing = sorted(crossing, key=lambda net: NET_ORDER.index(net) if net in NET_ORDER else len(NET_ORDER))
    corridor, x = {}, EDGE
    for net in crossing:
        width = SUPPLY_LINE if net in ("VSS", "VREC") else M2_WIDTH
        x += width // 2
        corridor[net] = x
        x += width // 2 + CORRIDOR_PITCH - M2_WIDTH
    row_left = x + EDGE

    # Core band widths
    chains, tail = plan.resistor_chains()
    resistor = cells[chains["R2A"][0]]
    pitch = resistor.parts["poly"].width() + rules.XHIGH_PO_ARRAY_SPACE
    main = len(main_row(len(chains["R2A"]), len(chains["R1"])))
    main_left = row_left
    tail_left = main_left + main * pitch + RESISTOR_GAP
    tail_right = tail_left + (len(tail) + 2) * pitch
    pnp_left = tail_right + CORE_GAP
    pnp_cell = cells["Q1"]
    pnp_width = (PNP_SIDE - 1) * PNP_PITCH + pnp_cell.box.width()

    # Straps and rows from the bottom up
    y = 0
    strap_y, strap_nets, edges, channels = {"S0": STRAP // 2}, {"S0": "VSS"}, {}, {}
    pad_bottom = STRAP + ROW_TO_STRAP + PAD_OFFSET
    core_top = max(pad_bottom + resistor.parts["top"].top - resistor.parts["bottom"].bottom + 2 * PAD_OFFSET,
                   STRAP + ROW_TO_STRAP + pnp_width + 2 * BUS_OFFSET)

    # Capacitors over the core: the Miller bank over the resistor rows, the small ones over the array
    cc = cells["CC_1"].parts["bottom"]
    small = [cells[name].parts["bottom"] for name in CORE_CAPS]
    cc_bottom = STRAP + ROW_TO_STRAP
    column = sum(cells[name].parts["bottom"].height() + CAP_ROW_GAP for name in UNDER_CAPS[CORE_CAPS[0]])
    cap_top = max(cc_bottom + 2 * cc.height() + CAP_ROW_GAP, cc_bottom + small[0].height() + column)
    core_top = max(core_top, cap_top) + CAP_TO_TRACKS

    y = core_top
    channels["C1"] = (y, orders["C1"])
    y += Channel("C1", y, orders["C1"]).top - y
    row_straps = {}
    heights = {name: max(cells[device].box.height() for device in names) for name, (_, _, names) in rows.items()}
    for name, toward, strap, names in ROWS:
        if name == "N1":
            edges[name] = y
            y += heights[name] + ROW_TO_STRAP
            strap_y["S1"], strap_nets["S1"] = y + STRAP // 2, "VSS"
            row_straps["N1"] = row_straps["N2"] = "S1"
            y += STRAP + ROW_TO_STRAP
        elif name == "N2":
            y += heights[name]
            edges[name] = y
            channels["C2"] = (y, orders["C2"])
            y = Channel("C2", y, orders["C2"]).top
        elif name in ("P1", "P3"):
            edges[name] = y
            y += heights[name] + PAIR_ROW_GAP
        elif name in ("P2", "P4"):
            y += heights[name]
            edges[name] = y
            channel = "C3" if name == "P2" else "C4"
            channels[channel] = (y, orders[channel])
            y = Channel(channel, y, orders[channel]).top
        elif name == "M":
            edges[name] = y
            y += heights[name] + ROW_TO_STRAP
            strap_y["S2"], strap_nets["S2"] = y + STRAP // 2, "VREC"
            row_straps["M"] = "S2"
            y += STRAP

    row_channels = {}
    for name, below, above in CHANNELS:
        if below != "core":
            row_channels.setdefault(below, [None, None])[1] = name
        row_channels.setdefault(above, [None, None])[0] = name
    width = max(max(row_left + plan.width(names) for _, _, _, names in ROWS), pnp_left + pnp_width) + EDGE
    # Timing capacitors between the third pair row's via stacks and the last channel's first track
    tallest = max(cells[name].parts["bottom"].height() for name in PAIR_CAPS)
    room = channels["C4"][0] + PAIR_CAP_TOP - (edges["P3"] + PAIR_CAP_BOTTOM)
    if tallest > room:
        raise MinshuntError(f"the timing capacitors are {tallest / 1000:g} um tall, over the {room / 1000:g} um between the pair's rows")
    return Frame(pair_caps_bottom=snap(edges["P3"] + PAIR_CAP_BOTTOM + (room - tallest) / 2), width=snap(width), strap_y=strap_y, strap_nets=strap_nets, channels=channels, shared=shared, row_edges=edges,
                 row_channels={name: tuple(pair) for name, pair in row_channels.items()}, row_straps=row_straps,
                 row_left=row_left, corridor=corridor, main_left=main_left, tail_left=tail_left, tail_right=snap(tail_right),
                 pad_bottom=pad_bottom, pnp_left=pnp_left, pnp_bottom=STRAP + ROW_TO_STRAP, cc_left=main_left,
                 cc_bottom=cc_bottom, small_left=pnp_left, small_top=core_top - CAP_TO_TRACKS)


def floorplan(sheet, cells, devices):
    """Place and wire the bandgap's devices on the sheet; cells and devices are by device name."""
    plan = Plan(sheet, cells, devices)
    plan.build(frame(plan))
