"""Limiter devices and nets"""

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.netlist import Device
from minshunt.sizes import positive, read_sizes, section, whole, within

PORTS = ("VREC", "VREF", "VSS")
MODELS = {"nfet": kit.NFET_5V, "pfet": kit.PFET_5V}

# Drain, gate, source and body of every transistor
MOS_NETS = {
    "MB": ("NBIAS", "NBIAS", "VSS", "VSS"),
    "MT": ("NT", "NBIAS", "VSS", "VSS"),
    "M1": ("D1", "VREF", "NT", "VSS"),
    "M2": ("D2", "VB", "NT", "VSS"),
    "M3": ("D1", "D1", "VREC", "VREC"),
    "M4": ("D2", "D2", "VREC", "VREC"),
    "M5": ("X", "D1", "VREC", "VREC"),
    "M6": ("G", "D2", "VREC", "VREC"),
    "M7": ("X", "X", "VSS", "VSS"),
    "M8": ("G", "X", "VSS", "VSS"),
    "MS": ("VREC", "G", "VSS", "VSS"),
}

# Top and bottom plate of each capacitor bank
CAP_NETS = {"CFF": ("G", "VREC"), "CG": ("G", "VSS")}

# Netlist sections and the devices in each
GROUPS = (
    ("divider", ("RA", "RB", "RD")),
    ("bias", ("RC", "MB")),
    ("error amplifier", ("MT", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")),
    ("shunt", ("MS",)),
    ("loop capacitors", ("CFF", "CG")),
)


def load_sizes(path):
    sizes = read_sizes(path)
    check_sizes(sizes, path)
    return sizes


def check_sizes(sizes, path="sizes"):
    """Raise MinshuntError on any size that is missing, malformed or past a device limit."""
    for group in ("divider", "bias_resistor"):
        where = f"{path} [{group}]"
        table = section(sizes, group, f"{path}: section [{group}] is missing")
        width = positive(table, "width", where)
        try:
            kit.xhigh_po(width)
        except MinshuntError as error:
            raise MinshuntError(f"{where}: {error}") from None
        within(positive(table, "segment_length", where), kit.XHIGH_PO_MIN_L, kit.XHIGH_PO_MAX_L, "segment length", where)
        whole(table, "segments", where)

    mos = section(sizes, "mos", f"{path}: the [mos.NAME] sections are missing")
    for name in MOS_NETS:
        where = f"{path} [mos.{name}]"
        table = section(mos, name, f"{where} is missing")
        kind = table.get("kind")
        expected = "pfet" if MOS_NETS[name][3] == "VREC" else "nfet"
        if kind != expected:
            raise MinshuntError(f"{where}: kind must be '{expected}', not {kind!r}")
        width = positive(table, "w", where)
        length = positive(table, "l", where)
        fingers = whole(table, "nf", where, default=1)
        within(length, kit.MOS_MIN_L, kit.MOS_MAX_L, "length", where)
        within(width / fingers, kit.MOS_MIN_FINGER_W, kit.MOS_MAX_FINGER_W, "finger width", where)
    extra = sorted(set(mos) - set(MOS_NETS))
    if extra:
        raise MinshuntError(f"{path}: unknown transistors {', '.join(extra)}")

    caps = section(sizes, "cap", f"{path}: the [cap.NAME] sections are missing")
    for name in CAP_NETS:
        where = f"{path} [cap.{name}]"
        table = section(caps, name, f"{where} is missing")
        within(positive(table, "w", where), kit.MIM_MIN_SIDE, kit.MIM_MAX_SIDE, "side w", where)
        within(positive(table, "l", where), kit.MIM_MIN_SIDE, kit.MIM_MAX_SIDE, "side l", where)
        whole(table, "units", where)


def _resistor_chain(prefix, start, end, table, inner):
    model = kit.xhigh_po(float(table["width"]))
    count = table["segments"]
    nodes = [start] + [f"{inner}{index}" for index in range(1, count)] + [end]
    return [Device(f"{prefix}{index + 1}", model, (nodes[index], nodes[index + 1], "VSS"), {"L": float(table["segment_length"])})
            for index in range(count)]


def devices(sizes):
    """Every device of the limiter, in netlist order."""
    found = []

    # divider legs and their end dummies
    divider = sizes["divider"]
    found += _resistor_chain("RA", "VREC", "VB", divider, "NA")
    found += _resistor_chain("RB", "VB", "VSS", divider, "NB")
    model = found[0].model
    found += [Device(f"RD{index}", model, ("VSS", "VSS", "VSS"), {"L": float(divider["segment_length"])}) for index in (1, 2)]

    # bias branch
    found += _resistor_chain("RC", "VREC", "NBIAS", sizes["bias_resistor"], "NC")

    # transistors
    for name, nets in MOS_NETS.items():
        table = sizes["mos"][name]
        params = {"W": float(table["w"]), "L": float(table["l"])}
        if table.get("nf", 1) > 1:
            params["nf"] = table["nf"]
        found.append(Device(name, MODELS[table["kind"]], nets, params))

    # loop capacitors, one instance a unit
    for name, nets in CAP_NETS.items():
        table = sizes["cap"][name]
        for index in range(1, table["units"] + 1):
            found.append(Device(f"{name}{index}", kit.MIM, nets, {"W": float(table["w"]), "L": float(table["l"])}))
    return found
