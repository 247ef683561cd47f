"""Table build"""

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from minshunt.errors import MinshuntError
from minshunt.kit import KIT, kit_file
from minshunt.kit.devices import NFET_5V
from minshunt.spice import run_deck
from minshunt.tables.grid import CORNERS, GRID, MODELS, PROCESS_CORNERS, QUANTITIES
from minshunt.tables.store import grid_header, save_table, table_path
from minshunt.templates import render

LIBRARY = "libs.tech/combined/sky130.lib.spice"

# Quantities that the raw file names as a current or a voltage
_RAW_WRAPPER = {"id": "i", "vth": "v", "vdsat": "v"}

# ngspice gives cgs and cgd as derivatives of the gate charge, which are negative
_NEGATED = ("cgs", "cgd")


@dataclass(frozen=True)
class Instance:
    model: str
    length: float
    width: float

    @property
    def instance(self):
        kind = "n" if self.model == NFET_5V else "p"
        return f"x{kind}_l{self.length:g}_w{self.width:g}".replace(".", "p")

    @property
    def gate(self):
        return "g" if self.model == NFET_5V else "gp"

    @property
    def drain(self):
        return "d" if self.model == NFET_5V else "dp"

    @property
    def bulk(self):
        return "bn" if self.model == NFET_5V else "bp"

    def vector(self, quantity):
        name = f"@m.{self.instance}.m{self.model}[{quantity}]"
        return f"{_RAW_WRAPPER[quantity]}({name})" if quantity in _RAW_WRAPPER else name


def instances(grid):
    return [Instance(model, length, width) for model in MODELS for length in grid.lengths for width in grid.widths]


def raw_name(temperature_index, vsb_index):
    return f"t{temperature_index}_b{vsb_index}.raw"


def write_deck(folder, corner, grid):
    """Write the corner's deck into folder."""
    text = render("tables.spice.j2", corner=corner, library=kit_file(LIBRARY),
                  devices=instances(grid), quantities=QUANTITIES, temperatures=grid.temperatures,
                  vsb_values=grid.vsb, vds=grid.vds, vgs=grid.vgs, raw_name=raw_name)
    deck = Path(folder) / "tables.spice"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    return deck


def read_raw(path):
    """(header lines, {vector: values}) of an ngspice binary raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise MinshuntError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        if fields["Flags"].strip() != "real":
            raise MinshuntError(f"{path} holds {fields['Flags'].strip()} values, not real ones")
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise MinshuntError(f"{path} has a garbled header ({error})") from None
    if len(body) != 8 * count * points:
        raise MinshuntError(f"{path} holds {len(body)} bytes of values, where {count} vectors of {points} points need {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return lines, {name: values[:, index] for index, name in enumerate(names)}


def _sweep(vectors, path, grid):
    """Check that the raw file's sweep is the grid's VGS inside VDS."""
    vgs, vds = grid.vgs.values(), grid.vds.values()
    expected = np.tile(vgs, len(vds))
    scale = vectors.get("v(v-sweep)")
    if scale is None or len(scale) != len(expected) or not np.allclose(scale, expected, atol=1e-9):
        raise MinshuntError(f"{path} does not hold the sweep of {len(vgs)} VGS points at each of {len(vds)} VDS points")


def read_corner(folder, grid):
    """{model: values} of one corner from the raw files of its run, and ngspice's version."""
    folder = Path(folder)
    tables = {model: np.empty(grid.shape()) for model in MODELS}
    version = None
    for temperature_index in range(len(grid.temperatures)):
        for vsb_index in range(len(grid.vsb)):
            path = folder / raw_name(temperature_index, vsb_index)
            lines, vectors = read_raw(path)
            _sweep(vectors, path, grid)
            version = version or next((line.split(":", 1)[1].split(",")[0].strip() for line in lines if line.startswith("Command:")), "unknown")
            for device in instances(grid):
                length = grid.lengths.index(device.length)
                width = grid.widths.index(device.width)
                for index, quantity in enumerate(QUANTITIES):
                    name = device.vector(quantity)
                    if name not in vectors:
                        raise MinshuntError(f"{path} has no vector {name}")
                    column = vectors[name].reshape(len(grid.vds.values()), len(grid.vgs.values()))
                    sense = -1.0 if quantity in _NEGATED else 1.0
                    tables[device.model][length, width, temperature_index, vsb_index, :, :, index] = sense * column
            path.unlink()
    return tables, version


def build_corner(folder, corner, grid=GRID):
    """Run one corner and write its tables. Returns the seconds it took."""
    started = time.monotonic()
    folder = Path(folder)
    deck = write_deck(folder / corner, corner, grid)
    print(f"minshunt: tables {corner}: running ngspice in {deck.parent}", flush=True)
    run_deck(deck, deck.parent, minutes=30)
    tables, version = read_corner(deck.parent, grid)
    for model, values in tables.items():
        save_table(table_path(folder, corner, model), model, corner, grid, values, version)
    seconds = time.monotonic() - started
    print(f"minshunt: tables {corner}: done in {seconds:.0f} s", flush=True)
    return seconds


def build_tables(folder, corners=CORNERS, grid=GRID, jobs=None):
    """Build the tables of every corner, the corners side by side. Returns the index file."""
    folder = Path(folder)
    unknown = [corner for corner in corners if corner not in PROCESS_CORNERS]
    if unknown:
        raise MinshuntError(f"corner {unknown[0]!r} is not one of the model library's process corners {', '.join(PROCESS_CORNERS)}")
    started = time.monotonic()
    index = folder / "index.json"
    index.unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=jobs or len(corners)) as pool:
        seconds = dict(zip(corners, pool.map(lambda corner: build_corner(folder, corner, grid), corners)))
    total = time.monotonic() - started
    index.write_text(json.dumps({"kit": KIT, "corners": list(corners), "seconds": seconds,
                                 "total_seconds": total, **grid_header(grid)}, indent=1) + "\n")
    print(f"minshunt: tables of {', '.join(corners)} built in {total:.0f} s", flush=True)
    return index
