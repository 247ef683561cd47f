"""Limiter schematic, symbol and bench schematics"""

from dataclasses import dataclass
from pathlib import Path

from minshunt.blocks.limiter.circuit import GROUPS, PORTS, devices, load_sizes
from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.schematic import PINS, Page, Xschem, tidy_netlist
from minshunt.spice import nanoseconds
from minshunt.templates import render

BENCHES = ("dc", "iq", "step", "ask", "stb")
CURVES = ("clamp", "step", "ask", "loop")
SYMBOL = "limiter.sym"
INCLUDE = ".include ../../designs/limiter/limiter.spice"

# Pins of the limiter's symbol: position, direction, and where the pin's line meets the box
SYMBOL_PINS = {"VREC": ((0, -80), "inout", (0, -60)), "VREF": ((-100, 0), "in", (-80, 0)), "VSS": ((0, 80), "inout", (0, 60))}
PINS[SYMBOL] = {pin: position for pin, (position, _, _) in SYMBOL_PINS.items()}

# Where each group is drawn, and how many devices go down a column
GROUP_ORIGIN = {
    "divider": (0, 0),
    "bias": (800, 0),
    "error amplifier": (1300, 0),
    "shunt": (2200, 0),
    "loop capacitors": (2500, 0),
}
ROW = 100
COLUMN = 130
PER_COLUMN = 10

# Amplifier placement, pfets on top and nfets below, reading from the input pair to the output
AMPLIFIER = {"M5": (0, 0), "M3": (200, 0), "M4": (400, 0), "M6": (600, 0),
             "M1": (200, 250), "M2": (400, 250), "MT": (300, 450), "M7": (0, 250), "M8": (600, 250)}

# Pins of each kind of device, in the order of the device's nets
PIN_ORDER = {"nfet": ("D", "G", "S", "B"), "pfet": ("D", "G", "S", "B"), "resistor": ("M", "P", "B"), "mim": ("c0", "c1")}


def _symbol(device):
    kind = kit.kind(device.model)
    short = device.model.removeprefix(kit.PREFIX)
    if kind in ("nfet", "pfet", "mim"):
        return kind, f"sky130_fd_pr/{short}.sym"
    return kind, f"sky130_fd_pr/{short}.sym"


def _attributes(device):
    kind = kit.kind(device.model)
    short = device.model.removeprefix(kit.PREFIX)
    params = {key: (f"{value:g}" if isinstance(value, float) else str(value)) for key, value in device.params.items()}
    if kind in ("nfet", "pfet"):
        return {"name": device.name, "L": params["L"], "W": params["W"], "nf": params.get("nf", "1"), "mult": "1",
                "model": short, "spiceprefix": "X"}
    if kind == "resistor":
        return {"name": device.name, "L": params["L"], "model": short, "spiceprefix": "X", "mult": "1"}
    return {"name": device.name, "W": params["W"], "L": params["L"], "MF": "1", "model": short, "spiceprefix": "X"}


def _place(page, device, x, y):
    kind, symbol = _symbol(device)
    pins = PIN_ORDER[kind]
    # Turn resistors over so that the first net, the upper end of a chain, is drawn on top
    rotation = 2 if kind == "resistor" else 0
    page.place(symbol, x, y, dict(zip(pins, device.nets)), rotation=rotation, **_attributes(device))


def _group(name, found):
    prefixes = dict(GROUPS)[name]
    return [device for device in found if device.name in prefixes or device.name.rstrip("0123456789") in prefixes]


def limiter_page(sizes, source):
    """The limiter drawn in signal order: divider, bias, amplifier, shunt and loop capacitors."""
    page = Page(f"Written by minshunt draw limiter from {source}. Do not edit: 'make update' rewrites it.")
    found = devices(sizes)

    # ports, top to bottom in the order of the subcircuit
    for index, port in enumerate(PORTS):
        page.port("ipin" if port == "VREF" else "iopin", -300, index * 60, port)

    for name, (x0, y0) in GROUP_ORIGIN.items():
        members = _group(name, found)
        if name == "error amplifier":
            for device in members:
                dx, dy = AMPLIFIER[device.name]
                _place(page, device, x0 + dx, y0 + 80 + dy)
        else:
            for index, device in enumerate(members):
                _place(page, device, x0 + (index // PER_COLUMN) * COLUMN, y0 + 80 + (index % PER_COLUMN) * ROW)
        page.text(x0, y0 - 40, _caption(name, members, sizes), size=0.3)
    return page


def _caption(name, members, sizes):
    if name == "divider":
        table = sizes["divider"]
        return f"divider: 2 x {table['segments']} x {table['segment_length']:g} um, {table['width']:g} um wide"
    if name == "bias":
        table = sizes["bias_resistor"]
        return f"bias: {table['segments']} x {table['segment_length']:g} um, {table['width']:g} um wide"
    if name == "loop capacitors":
        caps = sizes["cap"]
        return f"Cff {caps['CFF']['units']} and Cg {caps['CG']['units']} units of {caps['CFF']['w']:g} x {caps['CFF']['l']:g} um"
    return name


@dataclass(frozen=True)
class BenchPart:
    name: str
    symbol: str
    nets: dict
    value: str


def bench_parts(name, conditions):
    """The sources, resistor and capacitor of a bench, as its deck lists them."""
    network = [BenchPart("rsrc", "res.sym", {"P": "src", "M": "vrec"}, "{rs}"),
               BenchPart("cstore", "capa.sym", {"p": "vrec", "m": "0"}, "{cload}")]
    reference = BenchPart("vreference", "vsource.sym", {"p": "ref", "m": "0"}, "{vref}")
    if name == "dc":
        return [BenchPart("vsrc", "vsource.sym", {"p": "src", "m": "0"}, "{vsource}"), *network, reference]
    if name == "iq":
        return [BenchPart("vhold", "vsource.sym", {"p": "vrec", "m": "0"}, f"{conditions.hold:g}"), reference]
    if name == "step":
        return [BenchPart("vsrc", "vsource.sym", {"p": "src", "m": "0"}, "pwl(0 0 {tdelay} 0 {tdelay+tedge} {vstep} {trun} {vstep})"),
                *network, reference]
    if name == "ask":
        wave = "pwl(0 {vdd} {tpause} {vdd} {tpause+tedge} 0 {tpause+tbit} 0 {tpause+tbit+tedge} {vdd} {tpause+tbit+trun} {vdd})"
        return [BenchPart("vsrc", "vsource.sym", {"p": "src", "m": "0"}, wave), *network, reference]
    if name == "stb":
        return [BenchPart("vsrc", "vsource.sym", {"p": "src", "m": "0"}, "{vlow}"),
                BenchPart("rsrc", "res.sym", {"P": "src", "M": "net"}, "{rs}"),
                BenchPart("cstore", "capa.sym", {"p": "net", "m": "0"}, "{cload}"),
                BenchPart("vinject", "vsource.sym", {"p": "net", "m": "vrec"}, "dc 0 ac 1"), reference]
    raise MinshuntError(f"the limiter has no bench '{name}'; its benches are {', '.join(BENCHES)}")


def _values(conditions):
    """The conditions as the bench templates print them."""
    return dict(source_low=f"{conditions.source_low:g}", hold=f"{conditions.hold:g}", bit_rate=f"{conditions.bit_rate:.6g}",
                run=f"{conditions.run * 1e6:g}u", window=f"{conditions.window * 1e6:g}u", ceiling=nanoseconds(conditions.ceiling))


def bench_text(name, conditions):
    return render(f"limiter/{name}.spice.j2", **_values(conditions), bit_rate_text=f"{conditions.bit_rate / 1e3:g} kbit/s",
                  run_text=f"{conditions.run * 1e6:g} us")


def curve_text(name, conditions, source):
    """A datasheet curve deck, which repeats its sign-off bench and writes the waveform."""
    return render(f"limiter/datasheet/{name}.spice.j2", **_values(conditions),
                  note=f"Written by minshunt draw limiter from {source}. Do not edit: 'make update' rewrites it.")


def bench_page(name, conditions, source):
    page = Page(f"Written by minshunt draw limiter from {source}. Do not edit: 'make update' rewrites it.")
    page.place(SYMBOL, 300, 0, {"VREC": "vrec", "VREF": "ref", "VSS": "0"}, name="xdut")
    for index, part in enumerate(bench_parts(name, conditions)):
        page.place(part.symbol, -400 + index * 150, 0, part.nets, name=part.name, value=part.value,
                   **({"m": "1"} if part.symbol in ("res.sym", "capa.sym") else {}))
    page.code(500, -100, "deck", bench_text(name, conditions))
    return page


def symbol_text(source):
    pins = [{"name": name, "direction": direction, "x": x, "y": y, "inner_x": inner_x, "inner_y": inner_y,
             "text_x": inner_x + 5, "text_y": inner_y - 15 if y >= 0 else inner_y + 5}
            for name, ((x, y), direction, (inner_x, inner_y)) in SYMBOL_PINS.items()]
    return render("xschem/block.sym.j2", note=f"Written by minshunt draw limiter from {source}. Do not edit: 'make update' rewrites it.",
                  include=INCLUDE, half_width=80, half_height=60, pins=pins)


def draw(sizing, conditions, out):
    """Write limiter.sch, limiter.sym and the bench schematics into out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = load_sizes(sizing)
    written = {"limiter.sch": limiter_page(sizes, "designs/limiter/sizing.json").render(), SYMBOL: symbol_text("designs/limiter/sizing.json")}
    for name in BENCHES:
        written[f"{name}.sch"] = bench_page(name, conditions, "designs/limiter/conditions.toml").render()
    for name in CURVES:
        written[f"datasheet/{name}.spice"] = curve_text(name, conditions, "designs/limiter/conditions.toml")
    (out / "datasheet").mkdir(exist_ok=True)
    for file, text in written.items():
        (out / file).write_text(text)
    return [out / file for file in written]


# Where the build writes each view, and where its committed copy lives
def views(build="build"):
    build = Path(build)
    drawn = build / "draw" / "limiter"
    found = {
        drawn / "limiter.sch": Path("designs/limiter/limiter.sch"),
        drawn / SYMBOL: Path("designs/limiter/limiter.sym"),
        build / "netlist" / "limiter.spice": Path("designs/limiter/limiter.spice"),
    }
    for name in BENCHES:
        found[drawn / f"{name}.sch"] = Path(f"benches/limiter/{name}.sch")
        found[build / "benches" / "limiter" / f"{name}.spice"] = Path(f"benches/limiter/{name}.spice")
    for name in CURVES:
        found[drawn / "datasheet" / f"{name}.spice"] = Path(f"benches/limiter/datasheet/{name}.spice")
    return found


def printed_figures(deck):
    """The names that a deck's print statements print."""
    names = []
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0] == "print":
            names += fields[1:]
    return set(names)


def check_figures(name, deck, spec):
    """Stop unless a bench deck prints exactly the figures that the locked rows read from it."""
    locked = {row.figure.split(".", 1)[1] for row in spec.rows.values() if row.figure.startswith(f"{name}.")}
    printed = printed_figures(deck)
    if printed != locked:
        extra = ", ".join(sorted(printed - locked)) or "none"
        missing = ", ".join(sorted(locked - printed)) or "none"
        raise MinshuntError(f"bench {name} prints figures that no locked row reads ({extra}) "
                            f"and leaves out locked figures ({missing})")


def build_views(sizing, conditions, build="build", png=True, limits="signoff/limiter.limits.toml"):
    """Draw the schematics, netlist them with xschem and, with png, draw the schematic as a picture."""
    from minshunt.spec import Spec

    spec = Spec(limits)
    build = Path(build)
    drawn = build / "draw" / "limiter"
    draw(sizing, conditions, drawn)
    for name, text in netlist(drawn, build / "xschem" / "limiter").items():
        if name != "limiter.spice":
            check_figures(name.removesuffix(".spice"), text, spec)
        target = build / "netlist" / name if name == "limiter.spice" else build / "benches" / "limiter" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    if png:
        picture = Xschem(build / "xschem" / "limiter", library=(drawn,)).png(drawn / "limiter.sch", "limiter")
        (drawn / "limiter.png").write_bytes(picture.read_bytes())
    return views(build)


def netlist(drawn, build):
    """The limiter's netlist and the bench decks, netlisted by xschem from the drawn folder."""
    drawn = Path(drawn)
    xschem = Xschem(Path(build), library=(drawn,))
    written = {}
    cell = xschem.netlist(drawn / "limiter.sch", "limiter", cell=True)
    written["limiter.spice"] = tidy_netlist(cell, "designs/limiter/limiter.sch",
                                            "Written by xschem from designs/limiter/limiter.sch, which minshunt draw limiter wrote. Do not edit.")
    for name in BENCHES:
        deck = xschem.netlist(drawn / f"{name}.sch", name)
        written[f"{name}.spice"] = tidy_netlist(deck, f"benches/limiter/{name}.sch",
                                                f"Written by xschem from benches/limiter/{name}.sch, which minshunt draw limiter wrote. Do not edit.")
    return written
