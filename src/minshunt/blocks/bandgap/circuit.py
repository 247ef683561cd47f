"""Bandgap devices and nets"""

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.netlist import Device, mim_bank, transistor
from minshunt.sizes import check_capacitors, check_transistors, positive, read_sizes, section, whole, within

PORTS = ("VREC", "VREF", "READY", "VSS")

# Drain, gate, source and body of every transistor
MOS_NETS = {
    # input pair, its body on the tail node
    "MP1": ("X0", "A", "T", "T"),
    "MP2": ("X1", "B", "T", "T"),
    # mirror and second stage
    "MN3": ("X0", "X0", "VSS", "VSS"),
    "MN4": ("X1", "X0", "VSS", "VSS"),
    "MN5": ("Y", "X1", "VSS", "VSS"),
    # output mirror: diode and branch current
    "MP6": ("Y", "Y", "VREC", "VREC"),
    "MP7": ("VREF", "Y", "VREC", "VREC"),
    # start-up: S integrates the output current, SB holds the pair and the mirror equal and the kick bypasses the tail
    "MSS": ("S", "Y", "VREC", "VREC"),
    "MSL": ("S", "X0", "VSS", "VSS"),
    "MSIP": ("SB", "S", "VREC", "VREC"),
    "MSIN": ("SB", "S", "VSS", "VSS"),
    "MSK": ("K", "S", "VREC", "VREC"),
    "MSAB": ("A", "SB", "B", "VSS"),
    "MSE": ("X1", "SB", "X0", "VSS"),
    # READY: VREC over a tap of R2A sensed at H, then the delay on D and two inverters
    "MRH": ("H", "TAP", "VREC", "VREC"),
    "MRHN": ("H", "X0", "VSS", "VSS"),
    "MRHIP": ("HB", "H", "VREC", "VREC"),
    "MRHIN": ("HB", "H", "VSS", "VSS"),
    "MRU": ("DU", "Y", "VREC", "VREC"),
    "MRUH": ("DS", "HB", "DU", "VREC"),
    "MRUS": ("D", "SB", "DS", "VREC"),
    "MRDS": ("D", "SB", "VSS", "VSS"),
    "MRDH": ("D", "HB", "DD", "VSS"),
    "MRD": ("DD", "X1", "VSS", "VSS"),
    "MRL": ("D", "X0", "VSS", "VSS"),
    "MRDIP": ("DB", "D", "VREC", "VREC"),
    "MRDIN": ("DB", "D", "VSS", "VSS"),
    "MROP": ("READY", "DB", "VREC", "VREC"),
    "MRON": ("READY", "DB", "VSS", "VSS"),
}

# Top and bottom plate of each capacitor bank
CAP_NETS = {"CC": ("X1", "VSS"), "CFB": ("VREF", "B"), "CY": ("VREC", "Y"), "CREF": ("VREF", "VSS"),
            "CS": ("S", "VSS"), "CD": ("D", "VSS"), "CR": ("READY", "VSS")}

# Resistor chains: first and last net
RESISTOR_NETS = {"R2A": ("VREF", "A"), "R2B": ("VREF", "B"), "R1": ("B", "C")}

# Tail resistor: VREC to the kick tap K, and K to the tail node
TAIL_NETS = {"RT": ("VREC", "K"), "RK": ("K", "T")}

# Netlist sections and the devices in each
GROUPS = (
    ("core", ("Q1", "Q2", "R2A", "R2B", "R1")),
    ("amplifier", ("RT", "RK", "MP1", "MP2", "MN3", "MN4", "MN5", "MP6", "MP7")),
    ("compensation", ("CC", "CFB", "CY", "CREF")),
    ("start-up", ("MSS", "MSL", "MSIP", "MSIN", "MSK", "MSAB", "MSE", "CS")),
    ("ready", ("MRH", "MRHN", "MRHIP", "MRHIN", "MRU", "MRUH", "MRUS", "MRDS", "MRDH", "MRD", "MRL", "MRDIP", "MRDIN", "MROP", "MRON",
               "CD", "CR")),
)


def kind(name):
    """pfet or nfet, from the device's nets: a pfet's body is VREC or the tail node."""
    return "pfet" if MOS_NETS[name][3] in ("VREC", "T") else "nfet"


def load_sizes(path):
    sizes = read_sizes(path)
    check_sizes(sizes, path)
    return sizes


def check_sizes(sizes, path="sizes"):
    """Raise MinshuntError on any size that is missing, malformed or past a device limit."""
    core = section(sizes, "core", f"{path}: section [core] is missing")
    ratio = whole(core, "ratio", f"{path} [core]")
    if ratio < 2:
        raise MinshuntError(f"{path} [core]: ratio must be 2 or more, not {ratio}")
    if core.get("pnp") != kit.PNP_LARGE:
        raise MinshuntError(f"{path} [core]: pnp must be {kit.PNP_LARGE}, not {core.get('pnp')!r}")

    resistors = section(sizes, "resistor", f"{path}: the [resistor.NAME] sections are missing")
    for name in ("R1", "R2"):
        where = f"{path} [resistor.{name}]"
        table = section(resistors, name, f"{where} is missing")
        width = positive(table, "width", where)
        if width < kit.HIGH_PO_MIN_W:
            raise MinshuntError(f"{where}: width {width:g} um is under the kit's {kit.HIGH_PO_MIN_W:g} um")
        within(positive(table, "segment_length", where), kit.HIGH_PO_MIN_L, kit.HIGH_PO_MAX_L, "segment length", where)
        whole(table, "segments", where)

    tail = section(sizes, "tail", f"{path}: section [tail] is missing")
    where = f"{path} [tail]"
    try:
        kit.xhigh_po(positive(tail, "width", where))
    except MinshuntError as error:
        raise MinshuntError(f"{where}: {error}") from None
    within(positive(tail, "segment_length", where), kit.XHIGH_PO_MIN_L, kit.XHIGH_PO_MAX_L, "segment length", where)
    if whole(tail, "kick_segments", where) >= whole(tail, "segments", where):
        raise MinshuntError(f"{where}: the kick tap must leave fewer segments than the chain has")

    ready = section(sizes, "ready", f"{path}: section [ready] is missing")
    tap = whole(ready, "tap", f"{path} [ready]")
    if not 1 <= tap < sizes["resistor"]["R2"]["segments"]:
        raise MinshuntError(f"{path} [ready]: the tap must lie inside R2A's {sizes['resistor']['R2']['segments']} segments, not at {tap}")

    check_transistors(sizes, path, {name: kind(name) for name in MOS_NETS})
    check_capacitors(sizes, path, CAP_NETS)


def _chain(name, start, end, table):
    count = table["segments"]
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    params = {"W": float(table["width"]), "L": float(table["segment_length"])}
    return [Device(f"{name}_{index + 1}", kit.HIGH_PO, (nodes[index], nodes[index + 1], "VSS"), dict(params)) for index in range(count)]


def devices(sizes):
    """Every device of the bandgap, in netlist order."""
    found = []

    # core: one pnp under R2A, ratio pnps in parallel under R2B and R1
    core = sizes["core"]
    found.append(Device("Q1", core["pnp"], ("VSS", "VSS", "A")))
    found += [Device(f"Q2_{index + 1}", core["pnp"], ("VSS", "VSS", "C")) for index in range(core["ratio"])]
    resistors = sizes["resistor"]
    for name, (start, end) in RESISTOR_NETS.items():
        found += _chain(name, start, end, resistors["R1" if name == "R1" else "R2"])

    # tail resistor, split at the kick tap
    tail = sizes["tail"]
    model = kit.xhigh_po(float(tail["width"]))
    counts = {"RT": tail["segments"] - tail["kick_segments"], "RK": tail["kick_segments"]}
    for name, (start, end) in TAIL_NETS.items():
        nodes = [start] + [f"{name}_{index}" for index in range(1, counts[name])] + [end]
        found += [Device(f"{name}_{index + 1}", model, (nodes[index], nodes[index + 1], "VSS"), {"L": float(tail["segment_length"])})
                  for index in range(counts[name])]

    # transistors, MRH's gate on the R2A tap
    tap = f"R2A_{sizes['ready']['tap']}"
    for name, nets in MOS_NETS.items():
        found.append(transistor(name, sizes["mos"][name], tuple(tap if net == "TAP" else net for net in nets)))

    # compensation, one instance a unit
    for name, nets in CAP_NETS.items():
        found += mim_bank(name, nets, sizes["cap"][name], "_")
    return found
