"""Limiter floorplan and wiring"""

import klayout.db as db

from minshunt.errors import MinshuntError
from minshunt.limiter.circuit import CAP_NETS, MOS_NETS, devices
from minshunt.limiter.layout_draw import Sheet, read_device, snap, tap_ring

# Floorplan order, left to right
NFET_ROW = ("MB", "MT", "M1", "M2", "M7", "M8")
PFET_ROW = ("M5", "M3", "M4", "M6")
TRACKS = ("VREF", "VB", "NBIAS", "NT", "D1", "X", "D2", "G")

# Drawing rules and clearances in nm. The segment and MIM spacings are those the kit's generators use inside their own arrays.
STRAP = 3000
RESISTOR_SPACE = 480
MIM_SPACE = 1200
MIM_ROW_GAP = 3000
TRACK_PITCH = 1000
TRACK_WIDTH = 500
LANE_PITCH = 1000
M2_WIDTH = 300
M4_WIDTH = 400
NFET_GAP = 1500
PFET_GAP = 2000
PAD_OFFSET = 500
STRIPE_END = 250


def _other(side):
    return "bottom" if side == "top" else "top"


def _link_side(index, first_free):
    """Side of the link between segment index and index + 1 (from 1) of a chain whose first segment is free at first_free."""
    return _other(first_free) if index % 2 else first_free


def _end_side(count, first_free):
    return first_free if count % 2 == 0 else _other(first_free)


class Plan:
    def __init__(self, sizes, paths):
        self.sizes = sizes
        self.sheet = Sheet("limiter")
        self.cells = {name: read_device(self.sheet, name, path) for name, path in paths.items()}
        self.devices = {device.name: device for device in devices(sizes)}
        self.pads = {}
        self.exits = {}
        self.tracks = {net: [] for net in TRACKS}

    # Resistor rows

    def place_row(self, names, left, pad_bottom):
        """Place resistor segments side by side; record their end pads in the sheet's nm."""
        poly = self.cells[names[0]].parts["poly"]
        pitch = poly.width() + RESISTOR_SPACE
        for position, name in enumerate(names):
            parts = self.cells[name].parts
            dx = snap(left + position * pitch - parts["poly"].left)
            dy = pad_bottom - parts["bottom"].bottom
            self.sheet.place(self.cells[name], dx, dy)
            self.pads[name] = {side: parts[side].moved(dx, dy) for side in ("bottom", "top")}
            implant = parts["implant"].moved(dx, dy)
            row = implant if position == 0 else row + implant

        # Merge the segments' implant, which the kit draws once over an array
        self.sheet.box("psdm", row.left, row.bottom, row.right, row.top)
        return self.cells[names[-1]].box.right + dx

    def pad_point(self, name, side, level):
        pad = self.pads[name][side]
        centre = snap(pad.center().y)
        outward = -1 if side == "bottom" else 1
        offset = PAD_OFFSET if level == "outer" else -PAD_OFFSET
        return snap(pad.center().x), centre + outward * offset

    def near_link(self, first, second, side):
        """Join two pads on the second metal, past the pad between them."""
        (x1, y), (x2, _) = self.pad_point(first, side, "inner"), self.pad_point(second, side, "inner")
        self.sheet.via(1, x1, y)
        self.sheet.via(1, x2, y)
        self.sheet.wire("met2", x1, y, x2, y, M2_WIDTH)

    def far_link(self, first, second, side):
        """Join two pads on the third metal, past the pad between them."""
        (x1, y), (x2, _) = self.pad_point(first, side, "outer"), self.pad_point(second, side, "outer")
        self.sheet.stack(x1, y, 1, 3)
        self.sheet.stack(x2, y, 1, 3)
        self.sheet.wire("met3", x1, y, x2, y, TRACK_WIDTH)

    def bridge(self, first, second, side):
        one, two = self.pads[first][side], self.pads[second][side]
        self.sheet.box("met1", min(one.left, two.left), one.bottom, max(one.right, two.right), one.top)

    def divider(self, left, pad_bottom):
        count = self.sizes["divider"]["segments"]
        names = ["RD1"] + [f"RA{(position + 1) // 2}" if position % 2 else f"RB{count + 1 - position // 2}"
                           for position in range(1, 2 * count + 1)] + ["RD2"]
        right = self.place_row(names, left, pad_bottom)

        # Link the A leg from VREC down to VB
        for index in range(1, count):
            self.near_link(f"RA{index}", f"RA{index + 1}", _link_side(index, "top"))
        divided = _end_side(count, "top")

        # Link the B leg from VB down to VSS
        for index in range(1, count):
            self.far_link(f"RB{index}", f"RB{index + 1}", _link_side(index, divided))
        grounded = _end_side(count, divided)
        self.far_link(f"RB{count}", "RD1", grounded)
        self.bridge(f"RA{count}", "RB1", divided)

        # Short the dummies and tie the ends
        for name in ("RD1", "RD2"):
            bottom, top = self.pads[name]["bottom"], self.pads[name]["top"]
            self.sheet.box("met1", bottom.left, bottom.bottom, bottom.right, top.top)
            self.exits.setdefault("VSS", []).append((name, "bottom"))
        self.exits.setdefault("VREC", []).append(("RA1", "top"))
        self.exits["VB"] = [("RB1", divided)]
        return right

    def bias(self, left, pad_bottom):
        count = self.sizes["bias_resistor"]["segments"]
        names = [f"RC{index}" for index in range(1, count + 1)]
        right = self.place_row(names, left, pad_bottom)
        for index in range(1, count):
            self.bridge(f"RC{index}", f"RC{index + 1}", _link_side(index, "top"))
        self.exits.setdefault("VREC", []).append(("RC1", "top"))
        self.exits["NBIAS"] = [(f"RC{count}", _end_side(count, "top"))]
        return right

    # Amplifier

    def place_mos_row(self, names, left, gap, align, edge):
        placed, x = {}, left
        for name in names:
            box = self.cells[name].box
            dx = snap(x - box.left)
            dy = snap(edge - box.bottom) if align == "bottom" else snap(edge - box.top)
            self.sheet.place(self.cells[name], dx, dy)
            placed[name] = (dx, dy)
            x += box.width() + gap
        return placed, x - gap

    def mos_pins(self, name, offset, channel):
        """Each terminal's pins of a placed transistor: [(net, x, y, toward channel)]."""
        dx, dy = offset
        parts = self.cells[name].parts
        drain, gate, source, body = MOS_NETS[name]
        supply = body
        pins = []
        for position, stripe in enumerate(parts["stripes"]):
            stripe = stripe.moved(dx, dy)
            net = source if position % 2 == 0 else drain
            toward = net != supply
            up = toward == (channel == "up")
            y = stripe.top - STRIPE_END if up else stripe.bottom + STRIPE_END
            pins.append((net, snap(stripe.center().x), snap(y), toward))
        for pad in parts["gates_top" if channel == "up" else "gates_bottom"]:
            pad = pad.moved(dx, dy)
            pins.append((gate, snap(pad.center().x), snap(pad.center().y), True))
        for bar in parts["ring_bottom" if channel == "up" else "ring_top"]:
            bar = bar.moved(dx, dy)
            pins.append((body, snap(bar.center().x), snap(bar.center().y), False))
        return pins

    def amplifier(self, left, top, nfet_bottom_limit):
        pfets, pfet_right = self.place_mos_row(PFET_ROW, left, PFET_GAP, "top", top)
        pfet_bottom = min(self.cells[name].box.bottom + dy for name, (_, dy) in pfets.items())
        track_top = pfet_bottom - 1500
        self.track_y = {net: track_top - index * TRACK_PITCH for index, net in enumerate(reversed(TRACKS))}
        nfet_top = min(self.track_y.values()) - 1500
        nfets, nfet_right = self.place_mos_row(NFET_ROW, left, NFET_GAP, "top", nfet_top)
        bottom = min(self.cells[name].box.bottom + dy for name, (_, dy) in nfets.items())
        if bottom < nfet_bottom_limit:
            raise MinshuntError("the amplifier does not fit between the supply straps")

        # Wire the transistors of the lower row on the second metal
        for name, offset in nfets.items():
            for net, x, y, toward in self.mos_pins(name, offset, "up"):
                self.sheet.via(1, x, y)
                if toward:
                    self.sheet.wire("met2", x, y, x, self.track_y[net], M2_WIDTH)
                    self.sheet.via(2, x, self.track_y[net])
                    self.tracks[net].append(x)
                else:
                    self.sheet.wire("met2", x, y, x, self.vss_y, M2_WIDTH)
                    self.sheet.via(2, x, self.vss_y)

        # Wire the upper row on the fourth metal, its supply on the second
        for name, offset in pfets.items():
            for net, x, y, toward in self.mos_pins(name, offset, "down"):
                if toward:
                    self.sheet.stack(x, y, 1, 4)
                    self.sheet.wire("met4", x, y, x, self.track_y[net], M4_WIDTH)
                    self.sheet.via(3, x, self.track_y[net])
                    self.tracks[net].append(x)
                else:
                    self.sheet.via(1, x, y)
                    self.sheet.wire("met2", x, y, x, self.vrec_y, M2_WIDTH)
                    self.sheet.via(2, x, self.vrec_y)
        return max(pfet_right, nfet_right)

    # Shunt

    def shunt(self, left, middle):
        """Place the shunt with its rings and straps; left is the well ring's outer edge. Returns the gate point and the ring marker."""
        cell = self.cells["MS"]
        parts = cell.parts
        stripes = parts["stripes"]
        hole = db.Box(cell.box.left - 1600, cell.box.bottom - 700, cell.box.right + 700, cell.box.top + 700)
        well_hole = hole.enlarged(290 + 1300, 290 + 1300)
        dx = snap(left + 330 + 290 - well_hole.left)
        dy = snap(middle - hole.center().y)
        self.sheet.place(cell, dx, dy)
        hole, well_hole = hole.moved(dx, dy), well_hole.moved(dx, dy)
        stripes = [stripe.moved(dx, dy) for stripe in stripes]

        # Draw the substrate ring and the well ring inside one high-voltage marker
        tap_outer = tap_ring(self.sheet, hole, "p")
        well_outer = tap_ring(self.sheet, well_hole, "n")
        marker = well_outer.enlarged(330, 330)
        self.sheet.box("hvi", marker.left, marker.bottom, marker.right, marker.top)

        # Join the gates along the lower contacts
        gates = [pad.moved(dx, dy) for pad in parts["gates_bottom"]]
        gate_left = stripes[0].left - 1000
        self.sheet.box("met1", gate_left, gates[0].bottom, gates[-1].right, gates[0].top)
        gate_x, gate_y = gate_left + 160, snap(gates[0].center().y)
        self.sheet.via(1, gate_x, gate_y)

        # Strap the sources below and the drains above
        bottom, top = stripes[0].bottom, stripes[0].top
        centre = snap((bottom + top) / 2)
        straps = {"VSS": (bottom + 300, centre - 500), "VREC": (centre + 500, top)}
        self.pin_x = marker.right + 1500
        for position, stripe in enumerate(stripes):
            low, high = straps["VSS" if position % 2 == 0 else "VREC"]
            x = snap(stripe.center().x)
            self.sheet.box("met1", x - 160, low, x + 160, high)
            self.sheet.via_array(1, x - 160, low, x + 160, high)
        for net, (low, high) in straps.items():
            self.sheet.box("met2", stripes[0].left - 200, low, self.pin_x + STRAP, high)
            self.sheet.via_array(2, self.pin_x, low, self.pin_x + STRAP, high)
            ring = tap_outer if net == "VSS" else well_outer
            self.sheet.via_array(1, ring.right - 290 // 2 - 160, low, ring.right - 290 // 2 + 160, high)
        self.shunt_straps = straps
        return (gate_x, gate_y), marker

    # Capacitors

    def capacitors(self, left, bottom):
        first = self.cells[f"{next(iter(CAP_NETS))}1"].parts
        plate, top_plate, contacts = first["bottom"], first["top"], first["contact"]
        pitch = plate.width() + MIM_SPACE
        rows = {}
        y = bottom
        for name in CAP_NETS:
            units = self.sizes["cap"][name]["units"]
            rows[name] = []
            for index in range(units):
                parts = self.cells[f"{name}{index + 1}"].parts
                dx, dy = snap(left + index * pitch - parts["bottom"].left), y - parts["bottom"].bottom
                self.sheet.place(self.cells[f"{name}{index + 1}"], dx, dy)
                rows[name].append((dx, dy))
            y += plate.height() + MIM_ROW_GAP
        return rows, (plate, top_plate, contacts)

    def build(self):
        sheet = self.sheet
        self.vss_y = STRAP // 2

        # Place the resistor rows above the lower lanes
        pad_bottom = STRAP + 1200 + 2 * LANE_PITCH + 1000
        divider_right = self.divider(4500, pad_bottom)
        bias_right = self.bias(divider_right + 3000, pad_bottom)
        pads_top = max(pads["top"].top for pads in self.pads.values())
        pads_low = min(pads["bottom"].bottom for pads in self.pads.values())
        lanes = {"bottom": [pads_low - 1000 - index * LANE_PITCH for index in range(2)],
                 "top": [pads_top + 1000 + index * LANE_PITCH for index in range(2)]}

        # Size the band to the taller of the resistors and the amplifier
        margin = {"VB": bias_right + 1500, "NBIAS": bias_right + 2500, "VREF": bias_right + 3500}
        amp_left = margin["VREF"] + 1500
        amp_height = (max(self.cells[name].box.height() for name in PFET_ROW) + 3000 + len(TRACKS) * TRACK_PITCH
                      + 1500 + max(self.cells[name].box.height() for name in NFET_ROW))
        vrec_bottom = max(lanes["top"][-1] + 1200, STRAP + 1500 + amp_height + 1500)
        self.vrec_y = vrec_bottom + STRAP // 2
        amp_right = self.amplifier(amp_left, vrec_bottom - 1500, STRAP + 1000)

        # Take the resistor ends to the straps and lanes
        for net, ends in self.exits.items():
            for name, side in ends:
                x, y = self.pad_point(name, side, "outer")
                sheet.via(1, x, y)
                if net in ("VSS", "VREC"):
                    end = self.vss_y if net == "VSS" else self.vrec_y
                    sheet.wire("met2", x, y, x, end, M2_WIDTH)
                    sheet.via(2, x, end)
                    continue
                lane = lanes[side][0 if net == "VB" else 1]
                sheet.wire("met2", x, y, x, lane, M2_WIDTH)
                sheet.via(2, x, lane)
                sheet.wire("met3", x, lane, margin[net], lane, TRACK_WIDTH)
                sheet.via(2, margin[net], lane)
                sheet.wire("met2", margin[net], lane, margin[net], self.track_y[net], M2_WIDTH)
                sheet.via(2, margin[net], self.track_y[net])
                self.tracks[net].append(margin[net])

        # Bring VREF to a pad below the ground strap
        x = margin["VREF"]
        sheet.wire("met2", x, self.track_y["VREF"], x, -2000, M2_WIDTH)
        sheet.via(2, x, self.track_y["VREF"])
        self.tracks["VREF"].append(x)
        sheet.label("met2", "VREF", x - 500, -3000, x + 500, -2000)

        # Place the capacitors above the band
        cap_bottom = vrec_bottom + STRAP
        rows, (plate, top_plate, contacts) = self.capacitors(3000, cap_bottom)
        feed_rows = rows["CFF"]
        plates = [(dx + top_plate.left + 600, dx + top_plate.right - 600) for dx, _ in feed_rows]

        # Pick the gate drop: over a feed-forward plate, or past the bank
        drop = amp_right + 2000
        for low, high in plates:
            if drop <= high:
                drop = max(drop, low)
                break
        gate_point, marker = self.shunt(drop + 1500, snap((STRAP + vrec_bottom) / 2))
        if marker.bottom < STRAP + 1000 or marker.top > vrec_bottom - 1000:
            raise MinshuntError("the shunt and its rings do not fit between the supply straps")

        # Join the top plates between the rows and drop the gate net to the amplifier
        ground_rows = rows["CG"]
        bar_bottom = feed_rows[0][1] + max(box.top for box in contacts) + 400
        bar_top = ground_rows[0][1] + min(box.bottom for box in contacts) - 400
        bank_right = max(dx + plate.right for dx, _ in feed_rows + ground_rows)
        bar_left = min(dx + top_plate.left for dx, _ in feed_rows + ground_rows)
        bar_right = max(max(dx + top_plate.right for dx, _ in feed_rows + ground_rows), drop + 300)
        sheet.box("met4", bar_left, bar_bottom, bar_right, bar_top)
        for dx, dy in feed_rows + ground_rows:
            centre = snap(dx + top_plate.center().x)
            if dy < bar_bottom:
                sheet.box("met4", centre - 2000, dy + top_plate.top - 1000, centre + 2000, bar_bottom)
            else:
                sheet.box("met4", centre - 2000, bar_top, centre + 2000, dy + top_plate.bottom + 1000)
        g_y = self.track_y["G"]
        sheet.wire("met4", drop, g_y, drop, (bar_bottom + bar_top) // 2, 600)
        sheet.via(3, drop, g_y)
        self.tracks["G"].append(drop)

        # Take the shunt gate up to the gate track
        gate_x, gate_y = gate_point
        sheet.wire("met2", gate_x, gate_y, drop, gate_y, M2_WIDTH)
        sheet.via(2, drop, gate_y)
        sheet.wire("met3", drop, gate_y, drop, g_y, TRACK_WIDTH)

        # Draw the channel tracks
        for net, xs in self.tracks.items():
            if xs:
                sheet.wire("met3", min(xs), self.track_y[net], max(xs), self.track_y[net], TRACK_WIDTH)

        # Draw the quiet straps, meeting the shunt's straps at the pins
        pin = self.pin_x
        sheet.box("met3", 0, 0, pin + STRAP, STRAP)
        sheet.box("met3", 0, vrec_bottom, pin + STRAP, vrec_bottom + STRAP)
        sheet.box("met3", pin, self.shunt_straps["VREC"][0], pin + STRAP, vrec_bottom)
        sheet.box("met3", pin, STRAP, pin + STRAP, self.shunt_straps["VSS"][1])
        sheet.label("met3", "VREC", pin, vrec_bottom, pin + STRAP, vrec_bottom + STRAP)
        sheet.label("met3", "VSS", pin, 0, pin + STRAP, STRAP)

        # Tie the lower plates: the feed-forward row onto VREC, the ground row to a bus back to VSS
        ground_top = ground_rows[0][1] + plate.top
        sheet.box("met3", 0, ground_top, bank_right, ground_top + 2000)
        sheet.box("met2", 0, 0, 2000, ground_top + 2000)
        sheet.via_array(2, 0, 0, 2000, STRAP)
        sheet.via_array(2, 0, ground_top, 2000, ground_top + 2000)
        return sheet


def assemble(sizes, paths, target):
    plan = Plan(sizes, paths)
    sheet = plan.build()
    sheet.write(target)
    box = sheet.top.dbbox()
    print(f"minshunt: limiter is {box.width():.1f} x {box.height():.1f} um ({box.width() * box.height():,.0f} um2)")
    return target
