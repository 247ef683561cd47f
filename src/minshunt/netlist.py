"""Netlist writer"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from minshunt.kit import devices as kit
from minshunt.templates import render


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    def card(self):
        values = " ".join(f"{key}={_number(value)}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {values}".rstrip()


def transistor(name, table, nets):
    """The device of a [mos.NAME] size table: kind, w, l and fingers."""
    params = {"W": float(table["w"]), "L": float(table["l"])}
    if table.get("nf", 1) > 1:
        params["nf"] = table["nf"]
    return Device(name, {"pfet": kit.PFET_5V, "nfet": kit.NFET_5V}[table["kind"]], nets, params)


def mim_bank(name, nets, table, separator=""):
    """One MIM instance for each unit of a [cap.NAME] size table."""
    return [Device(f"{name}{separator}{index}", kit.MIM, nets, {"W": float(table["w"]), "L": float(table["l"])})
            for index in range(1, table["units"] + 1)]


def _number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def _prefix(name):
    return name.rstrip("0123456789").rstrip("_")


def render_netlist(name, ports, devices, groups, source):
    """The subcircuit of a block, its devices under the titles of groups ((title, name prefixes), ...)."""
    grouped = {title: [] for title, _ in groups}
    for device in devices:
        title = next((title for title, prefixes in groups if device.name in prefixes or _prefix(device.name) in prefixes), None)
        if title is None:
            raise ValueError(f"device {device.name} belongs to no group of {name}")
        grouped[title].append(device)
    return render("netlist.spice.j2", name=name, ports=ports, source=source, groups=list(grouped.items()))


def write_netlist(block, sizes_path, out_path):
    """Write a block's netlist from its sizes file."""
    devices = block.devices(block.load_sizes(sizes_path))
    text = render_netlist(block.NAME, block.PORTS, devices, block.GROUPS, Path(sizes_path).as_posix())
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def read_cards(text):
    """{name: (nets, model, params)} of the X cards of a netlist, with continuation lines joined.

    The multiplier parameters m and mult are left out, as they are 1 wherever the project draws, and so is nf=1."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith(("*", ".")):
            joined.append(line)
    cards = {}
    for line in joined:
        fields = line.split()
        if not fields[0].upper().startswith("X"):
            raise ValueError(f"'{line}' is not a subcircuit card")
        words = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        multipliers = {key: params.pop(key) for key in ("m", "mult") if key in params}
        # one finger is the kit's default, which the kit's symbols write and the netlist writer leaves out
        if params.get("nf") == "1":
            del params["nf"]
        if any(value != "1" for value in multipliers.values()):
            raise ValueError(f"'{line}' has a multiplier other than 1")
        if fields[0] in cards:
            raise ValueError(f"{fields[0]} is named twice")
        cards[fields[0]] = (tuple(words[:-1]), words[-1], params)
    return cards


def compare_cards(drawn, written, unnamed=None):
    """The differences between two netlists' devices, nets and sizes, each in a line.

    A drawn net whose name matches unnamed (xschem's net1, net2, ...) stands for one written net,
    the same one on every pin that it reaches."""
    differences = []
    mapped, claimed, named = {}, {}, set()
    for name in sorted(set(drawn) | set(written)):
        if name not in drawn:
            differences.append(f"{name} is missing from the drawn netlist")
            continue
        if name not in written:
            differences.append(f"{name} is only in the drawn netlist")
            continue
        nets, model, params = drawn[name]
        if unnamed is not None and len(nets) == len(written[name][0]):
            renamed = []
            for net, other in zip(nets, written[name][0]):
                if re.fullmatch(unnamed, net) is None:
                    named.add(net)
                    renamed.append(net)
                    continue
                if mapped.setdefault(net, other) != other or claimed.setdefault(other, net) != net:
                    differences.append(f"{name}: the unnamed net {net} stands for both {mapped[net]} and {other}"
                                       if mapped[net] != other else f"{name}: {other} is drawn as both {claimed[other]} and {net}")
                renamed.append(other)
            nets = tuple(renamed)
        if (nets, model, params) != written[name]:
            differences.append(f"{name}: drawn {drawn[name]}, written {written[name]}")
    for other, net in sorted(claimed.items()):
        if other in named:
            differences.append(f"{other} is drawn both by its name and as the unnamed net {net}")
    return differences
