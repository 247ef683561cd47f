"""Limiter netlist writer"""

from pathlib import Path

from minshunt.limiter.circuit import devices, load_sizes
from minshunt.templates import render

TITLES = (
    ("divider", ("RA", "RB", "RD")),
    ("bias", ("RC", "MB")),
    ("error amplifier", ("MT", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")),
    ("shunt", ("MS",)),
    ("loop capacitors", ("CFF", "CG")),
)


def _group_of(device):
    for title, prefixes in TITLES:
        if device.name in prefixes or (device.name.rstrip("0123456789") in prefixes):
            return title
    raise ValueError(f"device {device.name} belongs to no group")


def render_netlist(sizes, source):
    grouped = {title: [] for title, _ in TITLES}
    for device in devices(sizes):
        grouped[_group_of(device)].append(device)
    return render("limiter.spice.j2", source=source, groups=list(grouped.items()))


def write_netlist(sizes_path, out_path):
    sizes = load_sizes(sizes_path)
    text = render_netlist(sizes, Path(sizes_path).as_posix())
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
