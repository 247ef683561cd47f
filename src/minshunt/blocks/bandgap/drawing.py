"""Bandgap schematic, symbol and bench schematics"""

import json
from pathlib import Path

from minshunt.blocks.bandgap import benches, circuit, page
from minshunt.checks import wiring
from minshunt.schematic import PINS, Page, block_symbol, block_views, write_netlists, write_picture
from minshunt.spec import Spec
from minshunt.templates import render_text

BENCHES = benches.BENCHES
SYMBOL = "bandgap.sym"
INCLUDE = ".include ../../designs/bandgap/bandgap.spice"
SIZING = "designs/bandgap/sizing.json"
CONDITIONS = "designs/bandgap/conditions.toml"
PICTURE = page.PICTURE
NOTE = "Written by minshunt draw bandgap from {}. Do not edit: 'make update' rewrites it."

# Pins of the bandgap's symbol: position, direction, and where the pin's line meets the box
SYMBOL_PINS = {"VREC": ((0, -80), "inout", (0, -60)), "VREF": ((100, -20), "out", (80, -20)),
               "READY": ((100, 20), "out", (80, 20)), "VSS": ((0, 80), "inout", (0, 60))}
PINS[SYMBOL] = {pin: position for pin, (position, _, _) in SYMBOL_PINS.items()}

# Nets of the bandgap's pins in every bench
DUT = {"VREC": "vrec", "VREF": "vref", "READY": "ready", "VSS": "0"}

# Sources of each bench: name, symbol, nets and value, the value a template on the bench's values
SUPPLY = ("vrec", "vsource.sym", {"p": "vrec", "m": "0"}, "{vdd}")
HALF = ("ehalf", "vcvs.sym", {"p": "half", "m": "0", "cp": "vrec", "cm": "0"}, "0.5")
PARTS = {
    "tempco": [SUPPLY],
    "dc": [SUPPLY],
    "start": [("vrec", "vsource.sym", {"p": "vrec", "m": "0"}, "pwl(0 0 {ramp} {vdd})"), HALF],
    "restart": [("vsrc", "vsource.sym", {"p": "src", "m": "0"},
                 "pwl(0 0 1u {vdd} {{ (pause) | g }} {vdd} {{ (pause + edge) | g }} 0 {{ (pause + bit) | g }} 0 "
                 "{{ (pause + bit + edge) | g }} {vdd})"),
                ("rsrc", "res.sym", {"P": "src", "M": "vrec"}, "{rs}"),
                ("cstore", "capa.sym", {"p": "vrec", "m": "0"}, "{{ (cload) | g }}"), HALF],
    "step": [("vrec", "vsource.sym", {"p": "vrec", "m": "0"},
              "pwl(0 {{ (low) | g }} {{ (up) | g }} {{ (low) | g }} {{ (up + edge) | g }} {{ (high) | g }} {{ (down) | g }} "
              "{{ (high) | g }} {{ (down + edge) | g }} {{ (low) | g }} {{ (back) | g }} {{ (low) | g }} {{ (back + edge) | g }} {vdd} "
              "{{ (ramp) | g }} {vdd} {{ (ramp + fall) | g }} {{ (bottom) | g }})"), HALF],
    "ac": [("vrec", "vsource.sym", {"p": "vrec", "m": "0"}, "dc {vdd} ac 1")],
}


def symbol_text(source):
    return block_symbol(NOTE.format(source), INCLUDE, SYMBOL_PINS, 80, 60)


def bench_page(name, value, source):
    """A bench drawn as the bandgap, its sources, and its deck as a code block."""
    bench = Page(NOTE.format(source))
    bench.place(SYMBOL, 300, 0, DUT, name="xdut")
    for index, (part, symbol, nets, text) in enumerate(PARTS[name]):
        attributes = {"name": part, "value": render_text(text, **value)}
        if symbol in ("res.sym", "capa.sym"):
            attributes["m"] = "1"
        bench.place(symbol, -400 + index * 150, 0, nets, **attributes)
    bench.code(500, -100, "deck", benches.render_bench(name, value))
    return bench


def probed():
    """Inner nets that the benches set by name: the node sets' nets other than the ports."""
    return tuple(net for net in benches.NODESET_NETS if net not in circuit.PORTS)


def draw(sizing, conditions, out, limits):
    """Write bandgap.sch, bandgap.sym and the bench schematics into out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = circuit.load_sizes(sizing)
    found = benches.values(json.loads(Path(sizing).read_text()), conditions, Spec(limits))
    source = f"{SIZING} and {CONDITIONS}"
    written = {"bandgap.sch": page.bandgap_page(sizes, SIZING).render(), SYMBOL: symbol_text(SIZING)}
    for name in BENCHES:
        written[f"{name}.sch"] = bench_page(name, dict(found[name], source=source), CONDITIONS).render()
    for file, text in written.items():
        (out / file).write_text(text)
    return [out / file for file in written]


def views(build="build"):
    """Where the build writes each view, and where its committed copy lives."""
    return block_views("bandgap", BENCHES, build)


def build_views(sizing, conditions, build="build", png=True, limits="signoff/bandgap.limits.toml"):
    """Draw the schematics, check the page's wiring, netlist them with xschem and, with png, draw the page as a picture."""
    drawn = Path(build) / "draw" / "bandgap"
    draw(sizing, conditions, drawn, limits)
    wiring.require_wired(drawn / "bandgap.sch", wiring.library([drawn]), probed())
    write_netlists("bandgap", BENCHES, drawn, build)
    if png:
        write_picture("bandgap", drawn, build, PICTURE)
    return views(build)
