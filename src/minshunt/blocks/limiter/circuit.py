"""Limiter devices and nets"""

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.netlist import Device, mim_bank, transistor
from minshunt.sizes import check_capacitors, check_transistors, positive, read_sizes, section, whole, within

PORTS = ("VREC", "VREF", "VSS")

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

    check_transistors(sizes, path, {name: "pfet" if MOS_NETS[name][3] == "VREC" else "nfet" for name in MOS_NETS})
    check_capacitors(sizes, path, CAP_NETS)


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
        found.append(transistor(name, sizes["mos"][name], nets))

    # loop capacitors, one instance a unit
    for name, nets in CAP_NETS.items():
        found += mim_bank(name, nets, sizes["cap"][name])
    return found
