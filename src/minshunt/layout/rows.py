"""Resistor and capacitor rows"""

from minshunt.kit import rules
from minshunt.layout.sheet import snap


def resistor_offsets(cells, left, pad_bottom):
    """Offsets of resistor segments side by side at the generator's own array pitch, their lower pads at pad_bottom."""
    pitch = cells[0].parts["poly"].width() + rules.XHIGH_PO_ARRAY_SPACE
    return [(snap(left + position * pitch - cell.parts["poly"].left), pad_bottom - cell.parts["bottom"].bottom)
            for position, cell in enumerate(cells)]


def resistor_row_right(cells, left):
    dx, _ = resistor_offsets(cells, left, 0)[-1]
    return cells[-1].box.right + dx


def place_resistor_row(sheet, named_cells, left, pad_bottom):
    """Place (name, cell) resistor segments in a row; return their end pads, by name, in the sheet's nm."""
    cells = [cell for _, cell in named_cells]
    pads, implant = {}, None
    for (name, cell), (dx, dy) in zip(named_cells, resistor_offsets(cells, left, pad_bottom)):
        sheet.place(cell, dx, dy)
        pads[name] = {side: cell.parts[side].moved(dx, dy) for side in ("bottom", "top")}
        moved = cell.parts["implant"].moved(dx, dy)
        implant = moved if implant is None else implant + moved

    # Merge the segments' implant, which the kit draws once over an array
    sheet.box("psdm", implant.left, implant.bottom, implant.right, implant.top)
    return pads


def capacitor_offsets(cells, left, bottom):
    """Offsets of MIM units side by side at the generator's own array pitch, their lower plates at bottom."""
    pitch = cells[0].parts["bottom"].width() + rules.MIM_ARRAY_SPACE
    return [(snap(left + index * pitch - cell.parts["bottom"].left), bottom - cell.parts["bottom"].bottom)
            for index, cell in enumerate(cells)]


def place_capacitor_row(sheet, cells, left, bottom):
    offsets = capacitor_offsets(cells, left, bottom)
    for cell, (dx, dy) in zip(cells, offsets):
        sheet.place(cell, dx, dy)
    return offsets

