"""Device cells from Magic's kit generators"""

import shutil
import subprocess
from dataclasses import dataclass

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.kit import kit_file
from minshunt.templates import render

MAGIC_SECONDS = 300
FINISHED = "MINSHUNT CELLS WRITTEN"

# Generator options of a transistor unless its block asks otherwise: a guard ring with full contact rows
MOS_OPTIONS = {"guard": 1, "viagb": 100, "viagt": 100}


@dataclass(frozen=True)
class GeneratorCell:
    name: str
    model: str
    parameters: str
    generator: str


def _number(value):
    return f"{float(value):.4g}" if isinstance(value, float) else str(value)


def generator_values(device, options=None):
    """The Magic generator's parameters for one device."""
    kind = kit.kind(device.model)
    if kind == "resistor":
        width = float(device.params["W"]) if device.model == kit.HIGH_PO else kit.xhigh_po_width(device.model)
        return {"w": width, "l": device.params["L"], "nx": 1, "guard": 0}
    if kind == "mim":
        return {"w": device.params["W"], "l": device.params["L"], "nx": 1, "ny": 1}
    if kind == "pnp":
        return {"nx": 1, "ny": 1}

    # Magic takes the width of one finger, the models the total
    fingers = device.params.get("nf", 1)
    values = {"w": device.params["W"] / fingers, "l": device.params["L"], "nf": fingers}
    return values | (MOS_OPTIONS if options is None else options)


def _cell_name(prefix, model, values):
    sizes = "_".join(f"{key}{_number(values[key])}" for key in ("w", "l", "nf") if key in values)
    text = f"{prefix}_{model.removeprefix(kit.PREFIX)}" + (f"_{sizes}" if sizes else "")
    return text.replace(".", "p")


def generator_cells(prefix, devices, options=None):
    """One generator cell for each distinct model and parameter set, and the cell of every device by name.

    options maps a device name, or "*" for every transistor not named, to the generator options that replace
    a transistor's defaults.
    """
    options = options or {}
    cells, used = {}, {}
    for device in devices:
        values = generator_values(device, options.get(device.name, options.get("*")))
        parameters = " ".join(f"{key} {_number(value)}" for key, value in values.items())
        key = (device.model, parameters)
        if key not in cells:
            base = _cell_name(prefix, device.model, values)
            taken = {cell.name for cell in cells.values()}
            name, count = base, 1
            while name in taken:
                count += 1
                name = f"{base}_{count}"
            cells[key] = GeneratorCell(name, device.model, parameters, kit.generator(device.model, device.params))
        used[device.name] = cells[key].name
    return list(cells.values()), used


def run_magic(cells, folder):
    """Run Magic's device generators; return {cell name: GDS path}."""
    magic = shutil.which("magic")
    if magic is None:
        raise MinshuntError("magic is not on PATH; install Magic or add its folder to PATH to build the layout")
    rcfile = kit_file("libs.tech/magic/sky130A.magicrc")
    folder.mkdir(parents=True, exist_ok=True)

    # Clear old cells so that a missing one is noticed
    for old in folder.glob("*.gds"):
        old.unlink()
    script = folder / "cells.tcl"
    script.write_text(render("cells.tcl.j2", cells=cells, finished=FINISHED))

    # Run Magic in the cell folder
    log = folder / "cells.log"
    print(f"minshunt: generating {len(cells)} device cells in Magic")
    with log.open("w") as output:
        try:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=MAGIC_SECONDS)
        except subprocess.TimeoutExpired:
            raise MinshuntError(f"Magic took longer than {MAGIC_SECONDS} s; see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FINISHED not in text:
        raise MinshuntError(f"Magic failed while generating the device cells; see {log}")

    # Check every cell
    paths = {cell.name: folder / f"{cell.name}.gds" for cell in cells}
    missing = [name for name, path in paths.items() if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise MinshuntError(f"Magic wrote no GDS for {', '.join(missing)}; see {log}")
    return paths
