"""Layout drawing helpers"""

from dataclasses import dataclass, field

import klayout.db as db

from minshunt.errors import MinshuntError

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "capm": (89, 44),
}
LABEL_PURPOSE, PIN_PURPOSE = 5, 16
GRID = 5

# Cut, its spacing and the pad of the metal below and above, in nm
VIAS = {
    1: {"cut": "via1", "size": 150, "space": 170, "low": ("met1", 320), "high": ("met2", 320), "margin": 85},
    2: {"cut": "via2", "size": 200, "space": 200, "low": ("met2", 370), "high": ("met3", 500), "margin": 85},
    3: {"cut": "via3", "size": 200, "space": 200, "low": ("met3", 500), "high": ("met4", 500), "margin": 90},
}
METAL = {1: "met1", 2: "met2", 3: "met3", 4: "met4"}


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return GRID * int(round(value / GRID))


@dataclass
class DeviceCell:
    """A generated device, flattened into the limiter's layout, with its terminals in the cell's own nm."""
    name: str
    cell: object
    box: db.Box
    parts: dict = field(default_factory=dict)


class Sheet:
    """The top cell and the layers drawn into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.top.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight horizontal or vertical wire, ending half a width past both points."""
        half = width // 2
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{layer} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, level, x, y):
        rule = VIAS[level]
        self.square(rule["cut"], x, y, rule["size"])
        for layer, pad in (rule["low"], rule["high"]):
            self.square(layer, x, y, pad)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def via_array(self, level, left, bottom, right, top):
        """Fill a box that both metals already cover with cuts."""
        rule = VIAS[level]
        size, pitch, margin = rule["size"], rule["size"] + rule["space"], rule["margin"]
        columns = max(1, (right - left - 2 * margin + rule["space"]) // pitch)
        rows = max(1, (top - bottom - 2 * margin + rule["space"]) // pitch)
        x0 = snap((left + right - (columns - 1) * pitch) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch) / 2)
        for column in range(columns):
            for row in range(rows):
                self.square(rule["cut"], x0 + column * pitch, y0 + row * pitch, size)

    def label(self, metal, text, left, bottom, right, top):
        number = LAYERS[metal][0]
        self.box(metal, left, bottom, right, top)
        self.top.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(db.Box(left, bottom, right, top))
        x, y = snap((left + right) / 2), snap((bottom + top) / 2)
        self.top.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(x, y)))

    def place(self, device, x, y):
        self.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def _boxes(cell, layer):
    return sorted((polygon.bbox() for polygon in db.Region(cell.shapes(layer)).merged().each()),
                  key=lambda box: (box.left, box.bottom))


def read_device(sheet, name, path):
    """Copy a generated device into the sheet as its own flat cell and find its terminals."""
    source = db.Layout()
    source.read(str(path))
    tops = [cell for cell in source.top_cells() if cell.name == name] or list(source.top_cells())
    if len(tops) != 1:
        raise MinshuntError(f"{path} holds no single top cell for {name}")
    tops[0].flatten(-1, True)
    cell = sheet.layout.create_cell(name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        shapes = tops[0].shapes(index)
        if not shapes.is_empty():
            cell.shapes(sheet.layout.layer(info.layer, info.datatype)).insert(shapes)
    device = DeviceCell(name, cell, cell.bbox())
    if device.box.empty():
        raise MinshuntError(f"{path} holds no shapes for {name}")

    # Sort the first metal into terminals
    index = sheet.index
    metal = _boxes(cell, index["met1"])
    diff = db.Region(cell.shapes(index["diff"]))
    tap = db.Region(cell.shapes(index["tap"]))
    if not diff.is_empty():
        stripes = [box for box in metal if not diff.interacting(db.Region(box)).is_empty()]
        ring = [box for box in metal if box not in stripes and not tap.interacting(db.Region(box)).is_empty()]
        gates = [box for box in metal if box not in stripes and box not in ring]
        middle = diff.bbox().center().y
        device.parts = {
            "stripes": sorted(stripes, key=lambda box: box.left),
            "ring_bottom": [box for box in ring if box.center().y < middle],
            "ring_top": [box for box in ring if box.center().y > middle],
            "gates_bottom": sorted((box for box in gates if box.center().y < middle), key=lambda box: box.left),
            "gates_top": sorted((box for box in gates if box.center().y > middle), key=lambda box: box.left),
        }
    elif not db.Region(cell.shapes(index["capm"])).is_empty():
        upper = sorted(_boxes(cell, index["met4"]), key=lambda box: box.area(), reverse=True)
        device.parts = {"top": upper[0], "contact": upper[1:], "bottom": _boxes(cell, index["met3"])[0]}
    else:
        pads = sorted(metal, key=lambda box: box.bottom)
        device.parts = {"bottom": pads[0], "top": pads[-1], "poly": db.Region(cell.shapes(index["poly"])).bbox(),
                        "implant": db.Region(cell.shapes(index["psdm"])).bbox()}
    return device


def tap_ring(sheet, hole, kind, width=290):
    """A closed tap ring around hole with contacts up to a first-metal ring; kind 'p' on the substrate, 'n' in a well."""
    outer = hole.enlarged(width, width)
    ring = db.Region(outer) - db.Region(hole)
    sheet.top.shapes(sheet.index["tap"]).insert(ring)
    implant = db.Region(outer.enlarged(125, 125)) - db.Region(hole.enlarged(-125, -125))
    sheet.top.shapes(sheet.index["psdm" if kind == "p" else "nsdm"]).insert(implant)
    if kind == "n":
        well = db.Region(outer.enlarged(330, 330)) - db.Region(hole.enlarged(-330, -330))
        sheet.top.shapes(sheet.index["nwell"]).insert(well)

    # Draw the local interconnect and first metal along the centre line
    inset = (width - 170) // 2
    sheet.top.shapes(sheet.index["li"]).insert(db.Region(outer.enlarged(-inset, -inset)) - db.Region(hole.enlarged(inset, inset)))
    centre = width // 2
    metal = db.Region(hole.enlarged(centre + 160, centre + 160)) - db.Region(hole.enlarged(centre - 160, centre - 160))
    sheet.top.shapes(sheet.index["met1"]).insert(metal)

    # Space contacts along each side, clear of the corners
    line = hole.enlarged(centre, centre)
    for cut, pitch in (("licon", 340), ("mcon", 360)):
        for (x1, y1), (x2, y2) in (((line.left, line.bottom), (line.right, line.bottom)), ((line.left, line.top), (line.right, line.top)),
                                   ((line.left, line.bottom), (line.left, line.top)), ((line.right, line.bottom), (line.right, line.top))):
            length = abs(x2 - x1) + abs(y2 - y1) - 2 * 500
            count = max(0, length // pitch + 1)
            start = (abs(x2 - x1) + abs(y2 - y1) - (count - 1) * pitch) // 2
            for step in range(count):
                offset = snap(start + step * pitch)
                x, y = (x1 + offset, y1) if y1 == y2 else (x1, y1 + offset)
                sheet.square(cut, x, y, 170)
    return outer
