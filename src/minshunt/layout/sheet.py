"""Top cell and its drawing"""

import klayout.db as db

from minshunt.kit.layers import GRID, LABEL_PURPOSE, LAYERS, PIN_PURPOSE
from minshunt.kit.rules import VIAS


def snap(value):
    return GRID * int(round(value / GRID))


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
        self.square(rule.cut, x, y, rule.size)
        self.square(rule.low, x, y, rule.low_pad)
        self.square(rule.high, x, y, rule.high_pad)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def via_array(self, level, left, bottom, right, top):
        """Fill a box that both metals already cover with cuts."""
        rule = VIAS[level]
        pitch = rule.size + rule.space
        columns = max(1, (right - left - 2 * rule.margin + rule.space) // pitch)
        rows = max(1, (top - bottom - 2 * rule.margin + rule.space) // pitch)
        x0 = snap((left + right - (columns - 1) * pitch) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch) / 2)
        for column in range(columns):
            for row in range(rows):
                self.square(rule.cut, x0 + column * pitch, y0 + row * pitch, rule.size)

    def label(self, metal, text, left, bottom, right, top):
        number = LAYERS[metal][0]
        self.box(metal, left, bottom, right, top)
        self.top.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(db.Box(left, bottom, right, top))
        x, y = snap((left + right) / 2), snap((bottom + top) / 2)
        self.top.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(x, y)))

    def name(self, metal, text, x, y):
        """A net name on a metal, with no pin shape, so that extraction keeps the net's name."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def place(self, device, x, y):
        self.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, y)))

    def write(self, path):
        # Write no timestamps, so that the same sizes give the same bytes
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
