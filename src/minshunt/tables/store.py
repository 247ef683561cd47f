"""Table files"""

import json
import os
import zipfile
from pathlib import Path

import numpy as np

from minshunt.errors import MinshuntError
from minshunt.kit import KIT
from minshunt.tables.grid import QUANTITIES, Grid, Sweep

FORMAT = 1


def table_path(folder, corner, model):
    """build/tables/CORNER/MODEL.npz"""
    return Path(folder) / corner / f"{model}.npz"


def grid_header(grid):
    return {
        "lengths": list(grid.lengths),
        "widths": list(grid.widths),
        "temperatures": list(grid.temperatures),
        "vsb": list(grid.vsb),
        "vds": [grid.vds.start, grid.vds.stop, grid.vds.step],
        "vgs": [grid.vgs.start, grid.vgs.stop, grid.vgs.step],
    }


def save_table(path, model, corner, grid, values, ngspice):
    """Write one device's table at one corner, replacing the file only once it is whole."""
    header = {
        "format": FORMAT,
        "kit": KIT,
        "model": model,
        "corner": corner,
        "quantities": list(QUANTITIES),
        "ngspice": ngspice,
        **grid_header(grid),
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, values=np.asarray(values, dtype=np.float32), header=np.array(json.dumps(header)))
    os.replace(partial, path)


def load_table(path, model, corner):
    """(grid, values) of a table file, after checking that it is whole and is the one asked for."""
    path = Path(path)
    if not path.is_file():
        raise MinshuntError(f"the table file {path} is missing; run 'minshunt tables' to build the tables")
    try:
        with np.load(path, allow_pickle=False) as archive:
            header = json.loads(str(archive["header"]))
            values = archive["values"]
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise MinshuntError(f"the table file {path} can't be read ({error}); run 'minshunt tables' again") from None

    try:
        grid = Grid(tuple(header["lengths"]), tuple(header["widths"]), tuple(header["temperatures"]),
                    tuple(header["vsb"]), Sweep(*header["vds"]), Sweep(*header["vgs"]))
        found = {key: header[key] for key in ("format", "kit", "model", "corner", "quantities")}
    except (KeyError, TypeError, ValueError) as error:
        raise MinshuntError(f"the table file {path} has a garbled header ({error})") from None
    expected = {"format": FORMAT, "kit": KIT, "model": model, "corner": corner, "quantities": list(QUANTITIES)}
    for key, value in expected.items():
        if found[key] != value:
            raise MinshuntError(f"the table file {path} was built for {key} {found[key]!r}, not {value!r}")
    if values.shape != grid.shape():
        raise MinshuntError(f"the table file {path} holds values of shape {values.shape}, where its header gives {grid.shape()}")
    if not np.all(np.isfinite(values)):
        raise MinshuntError(f"the table file {path} holds values that are not finite")
    if not np.all(values[..., -1, -1, QUANTITIES.index("id")] > 0):
        raise MinshuntError(f"the table file {path} has a device that carries no current at the greatest VGS and VDS")
    return grid, values
