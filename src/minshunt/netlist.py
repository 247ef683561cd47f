"""Netlist writer"""

from dataclasses import dataclass, field
from pathlib import Path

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


def _number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def _prefix(name):
    return name.rstrip("0123456789")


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
