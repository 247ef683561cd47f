"""Wiring check of an xschem page"""

import re
import shutil
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.kit import kit_root
from minshunt.schematic import GROUP_LAYER, rotate

KIT_SYMBOLS = "libs.tech/xschem"
LABELS = ("lab_pin.sym", "lab_wire.sym")
PORTS = ("ipin.sym", "opin.sym", "iopin.sym")
NOTES = ("code_shown.sym", "code.sym", "title.sym")
PIN_LAYER = 5

_NUMBER = re.compile(r"^-?\d+(\.\d+)?(e-?\d+)?$")
_ATTRIBUTE = re.compile(r'(\w+)=("(?:\\.|[^"\\])*"|\S+)')


@dataclass
class Placed:
    symbol: str
    x: float
    y: float
    rotation: int
    flip: int
    attributes: dict


@dataclass
class Sheet:
    """The objects of an xschem file that the check reads."""

    instances: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    boxes: list = field(default_factory=list)


@dataclass
class Wiring:
    faults: list
    wires: int
    labels: int
    ports: int
    devices: int
    groups: int


def _block(text, start):
    """The text of the brace block opening at start, and the index after it."""
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise MinshuntError(f"a brace opened at character {start} is never closed")


def _objects(text):
    """Each object of an xschem file as (kind, words, blocks)."""
    index = 0
    while True:
        while index < len(text) and text[index].isspace():
            index += 1
        if index >= len(text):
            return
        kind = text[index]
        if kind not in "vGKVSETLBPANCF":
            line = text[index:].splitlines()[0]
            raise MinshuntError(f"'{line[:60]}' is no xschem object")
        index += 1
        words, blocks = [], []
        # text and instances open with a block of their own before their coordinates
        wanted = 2 if kind in "TC" else 1
        while len(blocks) < wanted:
            while index < len(text) and text[index].isspace():
                index += 1
            if index >= len(text):
                raise MinshuntError(f"an object '{kind}' ends before its attributes")
            if text[index] == "{":
                block, index = _block(text, index)
                blocks.append(block)
            else:
                end = index
                while end < len(text) and not text[end].isspace() and text[end] != "{":
                    end += 1
                words.append(text[index:end])
                index = end
        yield kind, words, blocks


def attributes(block):
    found = {}
    for key, value in _ATTRIBUTE.findall(block):
        if value.startswith('"'):
            value = value[1:-1]
        found[key] = value.replace("\\", "")
    return found


def _numbers(words, count, kind):
    if len(words) != count or not all(_NUMBER.match(word) for word in words):
        raise MinshuntError(f"an object '{kind}' has the fields {words}, not {count} numbers")
    return [float(word) for word in words]


def read_sheet(text):
    """The instances, wires and group boxes of an xschem schematic's text."""
    if not text.startswith("v {xschem"):
        raise MinshuntError("the file does not begin with xschem's version line")
    sheet = Sheet()
    for kind, words, blocks in _objects(text):
        if kind == "C":
            x, y, rotation, flip = _numbers(words, 4, kind)
            sheet.instances.append(Placed(blocks[0], x, y, int(rotation), int(flip), attributes(blocks[1])))
        elif kind == "N":
            sheet.wires.append(tuple(_numbers(words, 4, kind)))
        elif kind == "B":
            layer, x1, y1, x2, y2 = _numbers(words, 5, kind)
            named = attributes(blocks[0])
            if int(layer) == GROUP_LAYER and "group" in named:
                sheet.boxes.append((named["group"], min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return sheet


def library(extra=()):
    """Folders that symbols are looked up in: extra ones, the kit's and xschem's own devices."""
    folders = [Path(folder) for folder in extra]
    folders.append(kit_root() / KIT_SYMBOLS)
    program = shutil.which("xschem")
    if program is None:
        raise MinshuntError("xschem is not on PATH, so its device symbols can't be found")
    folders.append(Path(program).resolve().parents[1] / "share/xschem/xschem_library/devices")
    return folders


def symbol_pins(symbol, folders):
    """{pin: (x, y)} of a symbol file, from its boxes on the pin layer."""
    for folder in folders:
        path = Path(folder) / symbol
        if path.is_file():
            break
    else:
        raise MinshuntError(f"the symbol {symbol} is in none of {', '.join(str(folder) for folder in folders)}")
    pins = {}
    for kind, words, blocks in _objects(path.read_text()):
        if kind == "B" and words and words[0] == str(PIN_LAYER):
            _, x1, y1, x2, y2 = _numbers(words, 5, kind)
            name = attributes(blocks[0]).get("name")
            if name is None:
                raise MinshuntError(f"{path}: a pin box has no name")
            pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise MinshuntError(f"{path} has no pins")
    return pins


def _on(point, wire):
    px, py = point
    x1, y1, x2, y2 = wire
    close = 1e-6
    if abs(x1 - x2) < close:
        return abs(px - x1) < close and min(y1, y2) - close <= py <= max(y1, y2) + close
    if abs(y1 - y2) < close:
        return abs(py - y1) < close and min(x1, x2) - close <= px <= max(x1, x2) + close
    return False


def _pieces(wires):
    """A piece number for each wire: wires join where an end of one lies on the other."""
    parent = list(range(len(wires)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, one in enumerate(wires):
        for second, other in enumerate(wires[first + 1:], first + 1):
            ends = ((one[0], one[1]), (one[2], one[3]), (other[0], other[1]), (other[2], other[3]))
            if any(_on(end, other) for end in ends[:2]) or any(_on(end, one) for end in ends[2:]):
                parent[root(first)] = root(second)
    return [root(index) for index in range(len(wires))]


def check_sheet(sheet, folders, probed=()):
    """Faults of a page drawn for a reader, each in a line, and its counts.

    Every device pin must lie on a wire, each group's pins of one net must be joined by wires, and a
    label may name only a port's net, a net that reaches devices of two or more groups, or a net
    that the benches probe (probed)."""
    faults = []
    pieces = _pieces(sheet.wires)
    pin_points = set()

    def touching(point):
        return sorted({pieces[index] for index, wire in enumerate(sheet.wires) if _on(point, wire)})

    names = defaultdict(set)
    ports, labels, devices = [], [], []
    for placed in sheet.instances:
        if placed.symbol in NOTES:
            continue
        if placed.symbol in LABELS or placed.symbol in PORTS:
            net = placed.attributes.get("lab")
            if not net:
                raise MinshuntError(f"the label {placed.attributes.get('name', '?')} names no net")
            (ports if placed.symbol in PORTS else labels).append((net, (placed.x, placed.y)))
            for piece in touching((placed.x, placed.y)):
                names[piece].add(net)
            continue
        devices.append(placed)

    for piece, found in sorted(names.items()):
        if len(found) > 1:
            faults.append(f"a wire joins the nets {' and '.join(sorted(found))}")

    # group of each device, by the box around its origin
    groups = defaultdict(list)
    for placed in devices:
        name = placed.attributes.get("name", "?")
        inside = [box[0] for box in sheet.boxes if box[1] <= placed.x <= box[3] and box[2] <= placed.y <= box[4]]
        if len(inside) != 1:
            faults.append(f"{name} lies in {'no group box' if not inside else 'the group boxes ' + ', '.join(inside)}")
            continue
        groups[inside[0]].append(placed)

    pins_of = {}
    label_points = {point: net for net, point in labels}
    reached = defaultdict(set)
    for group, members in groups.items():
        pieces_of_net = defaultdict(set)
        for placed in members:
            name = placed.attributes.get("name", "?")
            if placed.symbol not in pins_of:
                pins_of[placed.symbol] = symbol_pins(placed.symbol, folders)
            for pin, offset in pins_of[placed.symbol].items():
                dx, dy = rotate(offset, placed.rotation, placed.flip)
                point = (placed.x + dx, placed.y + dy)
                pin_points.add(point)
                found = touching(point)
                if not found:
                    lone = label_points.get(point)
                    faults.append(f"{name} pin {pin} in {group} carries only the label {lone}" if lone
                                  else f"{name} pin {pin} in {group} lies on no wire")
                    continue
                for piece in found:
                    for net in names.get(piece, ()):
                        pieces_of_net[net].add(piece)
                        reached[net].add(group)
        for net, found in sorted(pieces_of_net.items()):
            if len(found) > 1:
                faults.append(f"{net} in {group} is {len(found)} pieces of wire joined only by labels")

    port_nets = {net for net, _ in ports}
    for net, point in labels:
        if not touching(point):
            if point not in pin_points:
                faults.append(f"the label {net} at ({point[0]:g}, {point[1]:g}) lies on no wire")
            continue
        if net in port_nets or net in probed or len(reached[net]) > 1:
            continue
        inside = ", ".join(sorted(reached[net])) or "no group"
        faults.append(f"the label {net} at ({point[0]:g}, {point[1]:g}) names a net inside {inside} only")
    return Wiring(list(dict.fromkeys(faults)), len(sheet.wires), len(labels), len(ports), len(devices), len(sheet.boxes))


def check_page(path, folders, probed=()):
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"{path} is missing")
    return check_sheet(read_sheet(path.read_text()), folders, probed)


def require_wired(path, folders, probed=()):
    """Stop on a page that is not wired for a reader. Returns its counts."""
    found = check_page(path, folders, probed)
    if found.faults:
        more = f"; and {len(found.faults) - 5} more" if len(found.faults) > 5 else ""
        raise MinshuntError(f"{path} is not drawn for a reader: " + "; ".join(found.faults[:5]) + more)
    print(f"minshunt: {path}: {found.devices} devices in {found.groups} groups, {found.wires} wires, "
          f"{found.labels} labels and {found.ports} ports")
    return found
