"""Limiter schematic, symbol and bench schematics"""

from dataclasses import dataclass
from pathlib import Path

from minshunt.blocks.limiter.circuit import GROUPS, PORTS, devices, load_sizes
from minshunt.errors import MinshuntError
from minshunt.checks import wiring
from minshunt.schematic import (PINS, Page, block_symbol, block_views, place_device, resistor_chain, symbol_of, write_netlists,
                                write_picture)
from minshunt.spice import nanoseconds
from minshunt.templates import render

BENCHES = ("dc", "iq", "step", "ask", "stb")
CURVES = ("clamp", "step", "ask", "loop")
SYMBOL = "limiter.sym"
INCLUDE = ".include ../../designs/limiter/limiter.spice"

# Pins of the limiter's symbol: position, direction, and where the pin's line meets the box
SYMBOL_PINS = {"VREC": ((0, -80), "inout", (0, -60)), "VREF": ((-100, 0), "in", (-80, 0)), "VSS": ((0, 80), "inout", (0, 60))}
PINS[SYMBOL] = {pin: position for pin, (position, _, _) in SYMBOL_PINS.items()}

# Rows of the page: the supply rails, the first resistor level and pfet row, and the amplifier's nfet rows
VREC_RAIL = 100
TOP = 200
PAIR_ROW = TOP + 280
TAIL_ROW = TOP + 460
MIRROR_ROW = TOP + 640

# Resistor level pitch and column pitch, as resistor_chain draws them, and the space between group boxes
LEVEL = 80
COLUMN_PITCH = 100
GAP = 60

# Spacing inside the amplifier and the capacitor banks
MIRROR = 160
PAIR = 300
CAP_PITCH = 220

# Size of the PNG in pixels, about 1.25 pixels a unit of the page, so that the device texts can be read
PICTURE = (6000, 1500)

# Inner nets that the bench decks read by name
PROBED = ("VB", "G")


def _group(name, found):
    prefixes = dict(GROUPS)[name]
    return [device for device in found if device.name in prefixes or device.name.rstrip("0123456789") in prefixes]


def _prefixed(members, prefix):
    return [device for device in members if device.name.rstrip("0123456789") == prefix]


def _chain(page, members, x, y, per_column, pair_pitch=340):
    symbol = symbol_of(members[0])[0]
    return resistor_chain(page, symbol, [symbol_of(device)[2] for device in members], x, y, per_column, pair_pitch=pair_pitch)


def _rail(page, y, left, right, net):
    page.wire((left, y), (right, y))
    page.label(left, y, net)


def _chain_top(page, chain, x, vss):
    """Lead the top of a chain out to a VREC label, and take its body rail round the left down to VSS."""
    start_x, start_y = chain.start
    page.wire(chain.start, (start_x, start_y - 20), (start_x - 60, start_y - 20))
    page.label(start_x - 60, start_y - 20, "VREC")
    page.wire((x + COLUMN_PITCH // 2, chain.body[1]), (x - 160, chain.body[1]), (x - 160, vss))
    _rail(page, vss, x - 200, x - 160, "VSS")


def _divider(page, members, x, vss):
    upper, lower = _prefixed(members, "RA"), _prefixed(members, "RB")
    rows = _divider_rows(members)
    top = _chain(page, upper, x, TOP, rows)
    bottom = _chain(page, lower, x + 4 * COLUMN_PITCH, TOP, rows)
    _chain_top(page, top, x, vss)

    # join the legs at VB
    page.wire(top.end, (top.end[0], TOP - 50), (bottom.start[0], TOP - 50), bottom.start)
    middle = (top.end[0] + bottom.start[0]) // 2
    page.wire((middle, TOP - 50), (middle, TOP - 110))
    page.label(middle, TOP - 110, "VB", right=True)

    # tie the lower leg's end and body to the end dummies, and these to VSS
    dummy_x = bottom.end[0] + 280
    dummies = _chain(page, _prefixed(members, "RD"), dummy_x, vss - 200, 2)
    corner = (bottom.end[0], bottom.body[1])
    page.wire(bottom.body, corner, bottom.end)
    page.wire(corner, (dummy_x, corner[1]), dummies.start)
    page.wire(dummies.body, (dummy_x, dummies.body[1]))
    page.wire(dummies.taps[0], (dummies.body[0], dummies.taps[0][1]))
    page.wire(dummies.end, (dummy_x, vss))
    page.wire((dummies.body[0], vss - 200 + LEVEL), (dummies.body[0], vss))
    page.wire((x - 160, vss), (dummies.body[0], vss))
    return x - 260, dummies.body[0] + 50


def _divider_rows(members):
    """Levels in each column of a divider leg: a leg runs down one column and back up the next."""
    return (max(len(_prefixed(members, "RA")), len(_prefixed(members, "RB"))) + 1) // 2


def _bias(page, members, x, vss):
    resistors = _prefixed(members, "RC")
    chain = _chain(page, resistors, x, TOP, -(-len(resistors) // 3), pair_pitch=400)
    _chain_top(page, chain, x, vss)

    # hang the diode below the chain, its gate tied to its drain
    end_x, end_y = chain.end
    _, pins = place_device(page, _prefixed(members, "MB")[0], end_x - 20, end_y + 110)
    page.wire(chain.end, pins["D"])
    page.wire(pins["G"], (end_x - 60, end_y + 110), (end_x - 60, end_y + 50), (end_x, end_y + 50))
    page.wire(pins["B"], (end_x, vss))
    page.wire((x - 160, vss), (end_x, vss))

    # lead NBIAS out to the amplifier
    page.wire((end_x, end_y + 20), (end_x + 160, end_y + 20))
    page.label(end_x + 160, end_y + 20, "NBIAS", right=True)
    return x - 260, end_x + 240


def _amplifier(page, members, x, vss):
    """Pfet loads and mirrors on top, the pair and its tail below them, the nfet mirror along the bottom.
    Returns the box's sides and the point on the G wire that leads to the shunt."""
    by_name = {device.name: device for device in members}
    load_x = x + MIRROR
    other_x = load_x + PAIR
    out_x = other_x + MIRROR
    pins = {}
    for name, px, py, flip in (("M5", x, TOP, 1), ("M3", load_x, TOP, 0), ("M4", other_x, TOP, 1), ("M6", out_x, TOP, 0),
                               ("M1", load_x, PAIR_ROW, 0), ("M2", other_x, PAIR_ROW, 1), ("MT", other_x, TAIL_ROW, 1),
                               ("M7", x, MIRROR_ROW, 1), ("M8", out_x, MIRROR_ROW, 0)):
        pins[name] = place_device(page, by_name[name], px, py, flip=flip)[1]

    # tie the pfet bodies and sources to VREC
    for name in ("M5", "M3", "M4", "M6"):
        page.wire(pins[name]["B"], (pins[name]["B"][0], VREC_RAIL))
    _rail(page, VREC_RAIL, x - 140, pins["M6"]["S"][0], "VREC")

    # join each diode load to the pair and to its mirror
    page.wire(pins["M3"]["D"], pins["M1"]["D"])
    page.wire(pins["M4"]["D"], pins["M2"]["D"])
    page.wire(pins["M5"]["G"], pins["M3"]["G"])
    page.wire(pins["M4"]["G"], pins["M6"]["G"])
    for gate_x, drain in ((x + 80, pins["M3"]["D"]), (other_x + 80, pins["M4"]["D"])):
        page.wire((gate_x, TOP), (gate_x, TOP + 60), (drain[0], TOP + 60))

    # label the inputs and the tail's bias, and join the sources to the tail
    page.wire(pins["M1"]["G"], (load_x - 60, PAIR_ROW))
    page.label(load_x - 60, PAIR_ROW, "VREF")
    page.wire(pins["M2"]["G"], (other_x + 60, PAIR_ROW))
    page.label(other_x + 60, PAIR_ROW, "VB", right=True)
    page.wire(pins["MT"]["G"], (other_x + 60, TAIL_ROW))
    page.label(other_x + 60, TAIL_ROW, "NBIAS", right=True)
    page.wire(pins["M2"]["S"], pins["MT"]["D"])
    page.wire(pins["M1"]["S"], (pins["M1"]["S"][0], PAIR_ROW + 70), (pins["M2"]["S"][0], PAIR_ROW + 70))

    # Run the pair's bodies and the tail's source down the middle to VSS. The wire crosses the tail
    # and X wires without joining them, as no wire ends on another there.
    middle = (load_x + other_x) // 2
    page.wire(pins["M1"]["B"], pins["M2"]["B"])
    page.wire((middle, PAIR_ROW), (middle, vss))
    page.wire(pins["MT"]["B"], (pins["MT"]["B"][0], TAIL_ROW + 70), (middle, TAIL_ROW + 70))

    # take X down to the nfet mirror and G down the right side
    page.wire(pins["M5"]["D"], pins["M7"]["D"])
    page.wire(pins["M7"]["G"], pins["M8"]["G"])
    page.wire((pins["M7"]["D"][0], MIRROR_ROW - 60), (x + 50, MIRROR_ROW - 60), (x + 50, MIRROR_ROW))
    page.wire(pins["M6"]["D"], pins["M8"]["D"])
    for name in ("M7", "M8"):
        page.wire(pins[name]["B"], (pins[name]["B"][0], vss))
    _rail(page, vss, x - 140, pins["M8"]["S"][0], "VSS")
    return (x - 200, out_x + 160), (pins["M6"]["D"][0], PAIR_ROW)


def _shunt(page, members, x, vss):
    _, pins = place_device(page, members[0], x, PAIR_ROW)
    drain_x = pins["D"][0]
    page.wire(pins["D"], (drain_x, VREC_RAIL))
    page.wire(pins["B"], (drain_x, vss))
    _rail(page, VREC_RAIL, x - 40, drain_x, "VREC")
    _rail(page, vss, x - 40, drain_x, "VSS")
    return (x - 140, x + 160), pins["G"]


def _capacitors(page, members, x, vss):
    """Cff above the G wire and Cg below it, the units of each bank side by side, the banks half a pitch apart."""
    tops, bottoms = [], []
    for index, device in enumerate(_prefixed(members, "CFF")):
        unit_x = x + index * CAP_PITCH
        _, pins = place_device(page, device, unit_x, PAIR_ROW - 120, rotation=2)
        page.wire(pins["c1"], (unit_x, VREC_RAIL))
        page.wire(pins["c0"], (unit_x, PAIR_ROW))
        tops.append(unit_x)
    for index, device in enumerate(_prefixed(members, "CG")):
        unit_x = x + CAP_PITCH // 2 + index * CAP_PITCH
        _, pins = place_device(page, device, unit_x, PAIR_ROW + 120)
        page.wire(pins["c0"], (unit_x, PAIR_ROW))
        page.wire(pins["c1"], (unit_x, vss))
        bottoms.append(unit_x)
    right = max(tops + bottoms)
    _rail(page, VREC_RAIL, x - 80, max(tops), "VREC")
    _rail(page, PAIR_ROW, x - 80, right, "G")
    _rail(page, vss, x - 80, max(bottoms), "VSS")
    return x - 160, right + 120


def limiter_page(sizes, source):
    """The limiter drawn in signal order: divider, bias, amplifier, shunt and loop capacitors."""
    page = Page(f"Written by minshunt draw limiter from {source}. Do not edit: 'make update' rewrites it.")
    found = devices(sizes)

    # ports, top to bottom in the order of the subcircuit
    for index, port in enumerate(PORTS):
        y = VREC_RAIL + index * 60
        page.port("ipin" if port == "VREF" else "iopin", 0, y, port, right=port != "VREF")
        page.wire((0, y), (60, y))
        page.label(60, y, port, right=True)

    # draw the groups left to right, with the VSS rails below the divider's legs
    members = {name: _group(name, found) for name, _ in GROUPS}
    vss = max(TOP + (_divider_rows(members["divider"]) - 1) * LEVEL + 100, MIRROR_ROW + 180)
    boxes = {"divider": _divider(page, members["divider"], 460, vss)}
    boxes["bias"] = _bias(page, members["bias"], boxes["divider"][1] + GAP + 260, vss)
    boxes["error amplifier"], output = _amplifier(page, members["error amplifier"], boxes["bias"][1] + GAP + 200, vss)
    boxes["shunt"], gate = _shunt(page, members["shunt"], boxes["error amplifier"][1] + GAP + 140, vss)
    boxes["loop capacitors"] = _capacitors(page, members["loop capacitors"], boxes["shunt"][1] + GAP + 160, vss)
    for name, (left, right) in boxes.items():
        page.group(name, left, TOP - 160, right, vss + 40, _caption(name, members[name], sizes))

    # run G from the amplifier straight into the shunt's gate, and name it beside the gate
    page.wire(output, gate)
    page.wire((gate[0] - 70, gate[1]), (gate[0] - 70, gate[1] - 60))
    page.label(gate[0] - 70, gate[1] - 60, "G", right=True)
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
    return block_symbol(f"Written by minshunt draw limiter from {source}. Do not edit: 'make update' rewrites it.", INCLUDE, SYMBOL_PINS, 80, 60)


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


def views(build="build"):
    """Where the build writes each view, and where its committed copy lives."""
    found = block_views("limiter", BENCHES, build)
    for name in CURVES:
        found[Path(build) / "draw" / "limiter" / "datasheet" / f"{name}.spice"] = Path(f"benches/limiter/datasheet/{name}.spice")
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
    """Draw the schematics, check the page's wiring, netlist them with xschem and, with png, draw the page as a picture."""
    from minshunt.spec import Spec

    spec = Spec(limits)
    drawn = Path(build) / "draw" / "limiter"
    draw(sizing, conditions, drawn)
    wiring.require_wired(drawn / "limiter.sch", wiring.library([drawn]), PROBED)
    write_netlists("limiter", BENCHES, drawn, build, check=lambda bench, deck: check_figures(bench, deck, spec))
    if png:
        write_picture("limiter", drawn, build, PICTURE)
    return views(build)


