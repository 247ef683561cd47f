"""Limiter devices and nets"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from minshunt.errors import MinshuntError

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "cap": "sky130_fd_pr__cap_mim_m3_1",
}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# Device limits of the kit's 5 V devices, MIM capacitor and xhigh_po resistor
MOS_MIN_L = 0.5
MOS_MIN_FINGER_W = 0.42
MOS_MAX_FINGER_W = 100.0
MOS_MAX_L = 20.0
CAP_MIN_SIDE = 2.0
CAP_MAX_SIDE = 30.0
RES_MIN_L = 0.5
RES_MAX_L = 400.0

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


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    def card(self):
        values = " ".join(f"{key}={_number(value)}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {values}".rstrip()


def _number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"sizes file {path} is missing")
    try:
        sizes = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MinshuntError(f"sizes file {path} can't be read: {error}") from None
    check_sizes(sizes, path)
    return sizes


def _positive(table, key, where):
    if key not in table:
        raise MinshuntError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MinshuntError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _whole(table, key, where, default=None):
    value = table.get(key, default)
    if value is None:
        raise MinshuntError(f"{where}: '{key}' is missing")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MinshuntError(f"{where}: '{key}' must be a whole number of 1 or more, not {value!r}")
    return value


def _within(value, low, high, what, where):
    if not low <= value <= high:
        raise MinshuntError(f"{where}: {what} {value:g} um is outside the kit's {low:g} to {high:g} um")


def check_sizes(sizes, path="sizes"):
    """Raise MinshuntError on any size that is missing, malformed or past a device limit."""
    for group in ("divider", "bias_resistor"):
        where = f"{path} [{group}]"
        table = sizes.get(group)
        if not isinstance(table, dict):
            raise MinshuntError(f"{path}: section [{group}] is missing")
        width = _positive(table, "width", where)
        if width not in RESISTOR_WIDTHS:
            raise MinshuntError(f"{where}: width {width:g} um is not one of the xhigh_po widths {sorted(RESISTOR_WIDTHS)}")
        _within(_positive(table, "segment_length", where), RES_MIN_L, RES_MAX_L, "segment length", where)
        _whole(table, "segments", where)

    mos = sizes.get("mos")
    if not isinstance(mos, dict):
        raise MinshuntError(f"{path}: the [mos.NAME] sections are missing")
    for name in MOS_NETS:
        where = f"{path} [mos.{name}]"
        table = mos.get(name)
        if not isinstance(table, dict):
            raise MinshuntError(f"{where} is missing")
        kind = table.get("kind")
        expected = "pfet" if MOS_NETS[name][3] == "VREC" else "nfet"
        if kind != expected:
            raise MinshuntError(f"{where}: kind must be '{expected}', not {kind!r}")
        width = _positive(table, "w", where)
        length = _positive(table, "l", where)
        fingers = _whole(table, "nf", where, default=1)
        _within(length, MOS_MIN_L, MOS_MAX_L, "length", where)
        _within(width / fingers, MOS_MIN_FINGER_W, MOS_MAX_FINGER_W, "finger width", where)
    extra = sorted(set(mos) - set(MOS_NETS))
    if extra:
        raise MinshuntError(f"{path}: unknown transistors {', '.join(extra)}")

    caps = sizes.get("cap")
    if not isinstance(caps, dict):
        raise MinshuntError(f"{path}: the [cap.NAME] sections are missing")
    for name in CAP_NETS:
        where = f"{path} [cap.{name}]"
        table = caps.get(name)
        if not isinstance(table, dict):
            raise MinshuntError(f"{where} is missing")
        _within(_positive(table, "w", where), CAP_MIN_SIDE, CAP_MAX_SIDE, "side w", where)
        _within(_positive(table, "l", where), CAP_MIN_SIDE, CAP_MAX_SIDE, "side l", where)
        _whole(table, "units", where)


def _resistor_chain(prefix, start, end, table, inner):
    model = f"sky130_fd_pr__res_xhigh_po_{RESISTOR_WIDTHS[float(table['width'])]}"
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
            found.append(Device(f"{name}{index}", MODELS["cap"], nets, {"W": float(table["w"]), "L": float(table["l"])}))
    return found
