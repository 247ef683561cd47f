"""Limiter layout"""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from minshunt.errors import MinshuntError
from minshunt.kit import kit_file
from minshunt.limiter.circuit import devices, load_sizes
from minshunt.limiter.layout_plan import assemble
from minshunt.templates import render

MAGIC_SECONDS = 300
FINISHED = "LIMITER CELLS WRITTEN"


@dataclass
class GeneratorCell:
    name: str
    model: str
    parameters: str


def _number(value):
    return f"{float(value):.4g}"


def generator_cells(sizes):
    """One Magic generator call for every device of the limiter."""
    cells = []
    for device in devices(sizes):
        if device.model.startswith("sky130_fd_pr__res"):
            table = sizes["bias_resistor" if device.name.startswith("RC") else "divider"]
            values = {"w": table["width"], "l": device.params["L"], "nx": 1, "guard": 0}
        elif device.model.startswith("sky130_fd_pr__cap"):
            values = {"w": device.params["W"], "l": device.params["L"], "nx": 1, "ny": 1}
        else:
            # Magic takes the width of one finger, the models the total
            fingers = device.params.get("nf", 1)
            values = {"w": device.params["W"] / fingers, "l": device.params["L"], "nf": fingers}
            if device.name == "MS":
                values["guard"] = 0
            else:
                values |= {"guard": 1, "viagb": 100, "viagt": 100}
        text = " ".join(f"{key} {_number(value) if isinstance(value, float) else value}" for key, value in values.items())
        cells.append(GeneratorCell(device.name, device.model, text))
    return cells


def generate_cells(sizes, folder):
    """Run Magic's device generators; return {device name: GDS path}."""
    magic = shutil.which("magic")
    if magic is None:
        raise MinshuntError("magic is not on PATH; install Magic or add its folder to PATH to build the layout")
    rcfile = kit_file("libs.tech/magic/sky130A.magicrc")
    folder.mkdir(parents=True, exist_ok=True)

    # Clear old cells so that a missing one is noticed
    cells = generator_cells(sizes)
    for old in folder.glob("*.gds"):
        old.unlink()
    script = folder / "cells.tcl"
    script.write_text(render("limiter_cells.tcl.j2", cells=cells))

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


def build_layout(sizes_path, build_dir):
    sizes = load_sizes(sizes_path)
    build = Path(build_dir)
    paths = generate_cells(sizes, build / "layout")
    target = build / "gds" / "limiter.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    print("minshunt: placing and wiring the limiter")
    assemble(sizes, paths, target)
    return target
