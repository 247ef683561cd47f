"""xschem pages, symbols and netlists"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.kit import kit_file
from minshunt.templates import render

KIT_RC = "libs.tech/xschem/xschemrc"

# Pin offsets of the symbols placed, at rotation 0
PINS = {
    "sky130_fd_pr/nfet_g5v0d10v5.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sky130_fd_pr/pfet_g5v0d10v5.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sky130_fd_pr/cap_mim_m3_1.sym": {"c0": (0, -30), "c1": (0, 30)},
    "sky130_fd_pr/pnp_05v5.sym": {"collector": (20, 30), "base": (-20, 0), "emitter": (20, -30)},
    "sky130_fd_pr/res_high_po.sym": {"M": (0, 30), "P": (0, -30), "B": (-20, 0)},
    "vsource.sym": {"p": (0, -30), "m": (0, 30)},
    "vcvs.sym": {"p": (0, -30), "m": (0, 30), "cp": (-40, -20), "cm": (-40, 20)},
    "res.sym": {"P": (0, -30), "M": (0, 30)},
    "capa.sym": {"p": (0, -30), "m": (0, 30)},
}
for _width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
    PINS[f"sky130_fd_pr/res_xhigh_po_{_width}.sym"] = {"M": (0, 30), "P": (0, -30), "B": (-20, 0)}

# Names that xschem gives the nets that no label names
UNNAMED = r"net\d+"

# Layer of the dashed box around a group of devices
GROUP_LAYER = 4


def rotate(offset, rotation, flip=0):
    """An offset turned by rotation quarter turns, as xschem turns a symbol after mirroring it in x."""
    x, y = offset
    if flip:
        x = -x
    for _ in range(rotation % 4):
        x, y = -y, x
    return x, y


def escape(text):
    """A value for an xschem attribute in double quotes."""
    return text.replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")


class Raw(str):
    """An attribute value written to the file as it is."""


def _attribute(value):
    if isinstance(value, Raw):
        return str(value)
    text = str(value)
    if re.search(r'[\s"{}\\]', text):
        return f'"{escape(text)}"'
    return text


def _code(text):
    """A netlist text for a code block. Its quotes are read twice, once from the file and once as
    the block's value is netlisted, so they take two escapes."""
    if "\\" in text:
        raise MinshuntError("a code block of a bench may not hold a backslash")
    return '"' + text.replace("{", "\\{").replace("}", "\\}").replace('"', '\\\\"') + '"'


@dataclass
class Instance:
    symbol: str
    x: int
    y: int
    rotation: int = 0
    flip: int = 0
    attributes: dict = field(default_factory=dict)

    def line(self):
        attributes = " ".join(f"{key}={_attribute(value)}" for key, value in self.attributes.items())
        return f"C {{{self.symbol}}} {self.x} {self.y} {self.rotation} {self.flip} {{{attributes}}}"


class Page:
    """An xschem schematic: placed symbols, wires between their pins, labels and group boxes."""

    def __init__(self, note):
        self.note = note
        self.instances = []
        self.wires = []
        self.boxes = []
        self.texts = []
        self._labels = 0

    def device(self, symbol, x, y, rotation=0, flip=0, **attributes):
        """Place symbol at (x, y) and return where each of its pins lies."""
        self.instances.append(Instance(symbol, x, y, rotation, flip, attributes))
        found = {}
        for pin, offset in PINS.get(symbol, {}).items():
            dx, dy = rotate(offset, rotation, flip)
            found[pin] = (x + dx, y + dy)
        return found

    def place(self, symbol, x, y, nets=None, rotation=0, **attributes):
        """Place symbol at (x, y) and label its pins with nets ({pin: net}), as a bench page does."""
        pins = self.device(symbol, x, y, rotation, **attributes)
        for pin, net in (nets or {}).items():
            if pin not in pins:
                raise MinshuntError(f"{symbol} has no pin {pin} that the drawing knows")
            self.label(*pins[pin], net, right=pins[pin][0] > x)
        return pins

    def wire(self, *points):
        """A wire through points, each leg horizontal or vertical."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise MinshuntError(f"a wire from ({x1}, {y1}) to ({x2}, {y2}) is neither horizontal nor vertical")
            if (x1, y1) != (x2, y2):
                self.wires.append((x1, y1, x2, y2))

    def label(self, x, y, net, right=False):
        self._labels += 1
        self.instances.append(Instance("lab_pin.sym", x, y, 0, 1 if right else 0, {"name": f"l{self._labels}", "lab": net}))

    def port(self, kind, x, y, net, right=False):
        self.instances.append(Instance(f"{kind}.sym", x, y, 0, 1 if right else 0, {"name": f"p_{net}", "lab": net}))

    def group(self, name, x1, y1, x2, y2, caption=None):
        """A dashed box around a group of devices, with its caption above it."""
        self.boxes.append(f"B {GROUP_LAYER} {x1} {y1} {x2} {y2} {{fill=false dash=5 group={_attribute(name)}}}")
        self.text(x1, y1 - 30, caption or name, size=0.3)

    def text(self, x, y, words, size=0.4):
        self.texts.append(f"T {{{escape(words)}}} {x} {y} 0 0 {size} {size} {{}}")

    def code(self, x, y, name, text):
        self.instances.append(Instance("code_shown.sym", x, y, 0, 0, {"name": name, "only_toplevel": "false", "value": Raw(_code(text))}))

    def render(self):
        lines = [f"N {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in self.wires] + [instance.line() for instance in self.instances]
        return render("xschem/page.sch.j2", note=escape(self.note), texts=self.texts, boxes=self.boxes, lines=lines)


# Pins of each kind of device, in the order of the device's nets
PIN_ORDER = {"nfet": ("D", "G", "S", "B"), "pfet": ("D", "G", "S", "B"), "resistor": ("M", "P", "B"), "mim": ("c0", "c1"),
             "pnp": ("collector", "base", "emitter")}


def symbol_of(device):
    """The kit symbol of a netlist device, its pins in the order of the device's nets, and its attributes."""
    kind = kit.kind(device.model)
    short = device.model.removeprefix(kit.PREFIX)
    params = {key: (f"{value:g}" if isinstance(value, float) else str(value)) for key, value in device.params.items()}
    if kind in ("nfet", "pfet"):
        attributes = {"name": device.name, "L": params["L"], "W": params["W"], "nf": params.get("nf", "1"), "mult": "1",
                      "model": short, "spiceprefix": "X"}
    elif kind == "resistor" and device.model == kit.HIGH_PO:
        attributes = {"name": device.name, "W": params["W"], "L": params["L"], "model": short, "spiceprefix": "X", "mult": "1"}
    elif kind == "resistor":
        attributes = {"name": device.name, "L": params["L"], "model": short, "spiceprefix": "X", "mult": "1"}
    elif kind == "pnp":
        attributes = {"name": device.name, "model": short, "m": "1", "spiceprefix": "X"}
    else:
        attributes = {"name": device.name, "W": params["W"], "L": params["L"], "MF": "1", "model": short, "spiceprefix": "X"}
    symbol = "sky130_fd_pr/pnp_05v5.sym" if kind == "pnp" else f"sky130_fd_pr/{short}.sym"
    return symbol, PIN_ORDER[kind], attributes


def place_device(page, device, x, y, rotation=0, flip=0):
    """Place a netlist device by its kit symbol. Returns {net: [pin points]} and {pin: point}."""
    symbol, order, attributes = symbol_of(device)
    pins = page.device(symbol, x, y, rotation, flip, **attributes)
    by_net = {}
    for pin, net in zip(order, device.nets):
        by_net.setdefault(net, []).append(pins[pin])
    return by_net, pins


def rail(page, points, y=None, x=None):
    """Join points by stubs to one horizontal rail at y, or one vertical rail at x. Returns the rail's ends."""
    if (y is None) == (x is None):
        raise MinshuntError("a rail runs at a given y or at a given x")
    if y is not None:
        for px, py in points:
            page.wire((px, py), (px, y))
        ends = (min(px for px, _ in points), y), (max(px for px, _ in points), y)
    else:
        for px, py in points:
            page.wire((px, py), (x, py))
        ends = (x, min(py for _, py in points)), (x, max(py for _, py in points))
    page.wire(*ends)
    return ends


@dataclass
class Chain:
    """Where a drawn resistor chain's start, end, taps and body rail can be reached by a wire."""

    start: tuple
    end: tuple
    taps: list
    body: tuple


def resistor_chain(page, symbol, segments, x, y, per_column, pitch=80, column_pitch=100, pair_pitch=340):
    """Draw a chain of resistor segments [{attributes}, ...], stacked in columns that run down and up in
    turn, joined end to end. Each pair of columns faces its bodies to one rail between them, and the
    rails meet above the chain. taps[k] lies on the wire between segment k + 1 and k + 2."""
    placed = []
    for index, attributes in enumerate(segments):
        column, row = divmod(index, per_column)
        down = column % 2 == 0
        level = y + (row if down else per_column - 1 - row) * pitch
        # down: the first net on top; up: on the bottom, the body on the left
        left = x + column // 2 * pair_pitch + column % 2 * column_pitch
        pins = page.device(symbol, left, level, 2 if down else 0, **attributes)
        placed.append(pins)

    taps = []
    for first, second in zip(placed, placed[1:]):
        (x1, y1), (x2, y2) = first["P"], second["M"]
        if x1 == x2:
            page.wire((x1, y1), (x2, y2))
            taps.append((x1, (y1 + y2) // 2))
        else:
            turn = y1 + (20 if y1 > y else -20)
            page.wire((x1, y1), (x1, turn), (x2, turn), (x2, y2))
            taps.append(((x1 + x2) // 2, turn))

    columns = (len(segments) + per_column - 1) // per_column
    top = y - 60 - (20 if columns > 1 else 0)
    joins = []
    for pair in range(0, columns, 2):
        middle = x + pair // 2 * pair_pitch + column_pitch // 2
        bodies = [pins["B"] for index, pins in enumerate(placed) if index // per_column in (pair, pair + 1)]
        rail(page, bodies, x=middle)
        page.wire((middle, min(py for _, py in bodies)), (middle, top))
        joins.append((middle, top))
    if len(joins) > 1:
        page.wire(joins[0], joins[-1])
    return Chain(placed[0]["M"], placed[-1]["P"], taps, joins[-1])


def block_symbol(note, include, pins, half_width, half_height):
    """A block's symbol text: a box with its pins ({name: ((x, y), direction, (x, y) where the pin's line
    meets the box)}), the netlist included wherever it is placed."""
    found = []
    for name, ((x, y), direction, (inner_x, inner_y)) in pins.items():
        # names of pins on the right read inwards from the box's edge
        right = inner_x >= half_width
        found.append({"name": name, "direction": direction, "x": x, "y": y, "inner_x": inner_x, "inner_y": inner_y,
                      "text_x": inner_x - 5 if right else inner_x + 5, "text_y": inner_y - 15 if y >= 0 else inner_y + 5,
                      "text_flip": 1 if right else 0})
    return render("xschem/block.sym.j2", note=note, include=include, half_width=half_width, half_height=half_height, pins=found)


@dataclass(frozen=True)
class Xschem:
    """xschem runs with the kit's start-up file, each in its own folder and home."""

    folder: Path
    library: tuple = ()

    def run(self, source, options, name, display=False):
        """Run xschem on source in the folder name; with display, under a virtual display rather than with -x."""
        if shutil.which("xschem") is None:
            raise MinshuntError("xschem is not on PATH; install xschem 3.4 to draw and netlist the schematics")
        folder = (Path(self.folder) / name).resolve()
        if folder.exists():
            shutil.rmtree(folder)
        home = folder / "home"
        (home / ".xschem").mkdir(parents=True)
        rc = kit_file(KIT_RC)
        paths = "".join(f" :{Path(path).resolve()}" for path in self.library)
        start = ["xvfb-run", "-a", "xschem", "-q"] if display else ["xschem", "-q", "-x"]
        command = [*start, "--rcfile", str(rc), "--tcl", f"append XSCHEM_LIBRARY_PATH{paths}", *options, str(Path(source).resolve())]
        environment = dict(os.environ, HOME=str(home))
        try:
            done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            raise MinshuntError(f"xschem ran past 5 minutes on {source}") from None
        text = done.stdout + done.stderr
        (folder / "xschem.log").write_text(" ".join(command) + "\n" + text)
        errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(Error|error)\b", line)]
        if done.returncode != 0 or errors:
            first = errors[0] if errors else f"exit code {done.returncode}"
            raise MinshuntError(f"xschem failed on {source}: {first} (see {folder / 'xschem.log'})")
        return folder

    def netlist(self, source, name, cell=False):
        """The SPICE netlist of a schematic; a cell is netlisted as a subcircuit in the LVS format."""
        options = ["-n", "-s", "-o", ".", "-N", f"{name}.spice"]
        if cell:
            options[0:0] = ["--tcl", "set top_is_subckt 1; set lvs_netlist 1"]
        folder = self.run(source, options, f"netlist_{name}")
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise MinshuntError(f"xschem wrote no netlist for {source}")
        return path.read_text()

    def svg(self, source, name):
        folder = self.run(source, ["--svg", "--plotfile", f"{name}.svg"], f"svg_{name}")
        return folder / f"{name}.svg"

    def png(self, source, name, width=1600, height=1000):
        """A PNG of width by height pixels drawn by xschem under a virtual display, the page zoomed to fit."""
        if shutil.which("xvfb-run") is None:
            raise MinshuntError("xvfb-run is not on PATH; install xvfb to draw the schematic as PNG")
        command = f"xschem zoom_full; xschem print png {name}.png {width} {height}; exit"
        folder = self.run(source, ["--command", command], f"png_{name}", display=True)
        path = folder / f"{name}.png"
        if not path.is_file():
            raise MinshuntError(f"xschem drew no PNG of {source} (see {folder / 'xschem.log'})")
        return path


def tidy_netlist(text, schematic, note):
    """An xschem netlist with its schematic path relative to the project and a line saying what wrote it.

    Other path comments name build folders of this machine, so they are dropped."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("** sch_path:"):
        raise MinshuntError("the xschem netlist does not begin with its sch_path line")
    kept = [f"** sch_path: {schematic}", f"* {note}"]
    kept += [line for line in lines[1:] if not line.startswith(("** sch_path:", "** sym_path:"))]
    return "\n".join(kept) + "\n"


def block_views(block, benches, build="build"):
    """{built path: committed path} of a block's page, symbol, netlist, bench schematics and decks."""
    build = Path(build)
    drawn = build / "draw" / block
    found = {
        drawn / f"{block}.sch": Path(f"designs/{block}/{block}.sch"),
        drawn / f"{block}.sym": Path(f"designs/{block}/{block}.sym"),
        build / "netlist" / f"{block}.spice": Path(f"designs/{block}/{block}.spice"),
    }
    for name in benches:
        found[drawn / f"{name}.sch"] = Path(f"benches/{block}/{name}.sch")
        found[build / "benches" / block / f"{name}.spice"] = Path(f"benches/{block}/{name}.spice")
    return found


def write_netlists(block, benches, drawn, build, check=None):
    """Netlist a block's page and bench schematics with xschem from the drawn folder, into build/netlist and
    build/benches/BLOCK. check(bench, deck), when given, judges each bench deck before it is written."""
    drawn, build = Path(drawn), Path(build)
    xschem = Xschem(build / "xschem" / block, library=(drawn,))
    note = "Written by xschem from {}, which minshunt draw " + block + " wrote. Do not edit."
    cell = xschem.netlist(drawn / f"{block}.sch", block, cell=True)
    target = build / "netlist" / f"{block}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(tidy_netlist(cell, f"designs/{block}/{block}.sch", note.format(f"designs/{block}/{block}.sch")))
    for name in benches:
        deck = tidy_netlist(xschem.netlist(drawn / f"{name}.sch", name), f"benches/{block}/{name}.sch",
                            note.format(f"benches/{block}/{name}.sch"))
        if check is not None:
            check(name, deck)
        target = build / "benches" / block / f"{name}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(deck)


def write_picture(block, drawn, build, size):
    """Draw a block's page as build/draw/BLOCK/BLOCK.png, size (width, height) in pixels."""
    picture = Xschem(Path(build) / "xschem" / block, library=(Path(drawn),)).png(Path(drawn) / f"{block}.sch", block, *size)
    (Path(drawn) / f"{block}.png").write_bytes(picture.read_bytes())
