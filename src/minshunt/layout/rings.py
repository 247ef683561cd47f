"""Tap rings"""

import klayout.db as db

from minshunt.kit import rules
from minshunt.layout.sheet import snap


def _contact_row(sheet, cut, size, pitch, start, end):
    """Cuts along a straight line from start to end, centred and clear of both corners."""
    (x1, y1), (x2, y2) = start, end
    span = abs(x2 - x1) + abs(y2 - y1)
    count = max(0, (span - 2 * rules.RING_CORNER_CLEARANCE) // pitch + 1)
    first = (span - (count - 1) * pitch) // 2
    for step in range(count):
        offset = snap(first + step * pitch)
        x, y = (x1 + offset, y1) if y1 == y2 else (x1, y1 + offset)
        sheet.square(cut, x, y, size)


def tap_ring(sheet, hole, kind, width=rules.TAP_RING_WIDTH):
    """A closed tap ring around hole with contacts up to a first-metal ring; kind 'p' on the substrate, 'n' in a well."""
    outer = hole.enlarged(width, width)
    ring = db.Region(outer) - db.Region(hole)
    sheet.top.shapes(sheet.index["tap"]).insert(ring)
    implant = rules.IMPLANT_ENCLOSURE_TAP
    ring = db.Region(outer.enlarged(implant, implant)) - db.Region(hole.enlarged(-implant, -implant))
    sheet.top.shapes(sheet.index["psdm" if kind == "p" else "nsdm"]).insert(ring)
    if kind == "n":
        well = rules.HV_NWELL_ENCLOSURE_TAP
        ring = db.Region(outer.enlarged(well, well)) - db.Region(hole.enlarged(-well, -well))
        sheet.top.shapes(sheet.index["nwell"]).insert(ring)

    # Draw the local interconnect and first metal along the centre line
    inset = (width - rules.LI_WIDTH) // 2
    sheet.top.shapes(sheet.index["li"]).insert(db.Region(outer.enlarged(-inset, -inset)) - db.Region(hole.enlarged(inset, inset)))
    centre = width // 2
    half = rules.RING_METAL_WIDTH // 2
    metal = db.Region(hole.enlarged(centre + half, centre + half)) - db.Region(hole.enlarged(centre - half, centre - half))
    sheet.top.shapes(sheet.index["met1"]).insert(metal)

    # Space contacts along each side
    line = hole.enlarged(centre, centre)
    sides = (((line.left, line.bottom), (line.right, line.bottom)), ((line.left, line.top), (line.right, line.top)),
             ((line.left, line.bottom), (line.left, line.top)), ((line.right, line.bottom), (line.right, line.top)))
    for cut, size, space in (("licon", rules.LICON_SIZE, rules.LICON_SPACE), ("mcon", rules.MCON_SIZE, rules.MCON_SPACE)):
        for start, end in sides:
            _contact_row(sheet, cut, size, size + space, start, end)
    return outer
