"""Project checks"""

from pathlib import Path

import klayout.db as db


def read_top(gds, error, what):
    """The layout of a GDS file and its one top cell; error(message) is raised, its message led by what."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{what}: the layout {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"{what}: the layout {gds} can't be read: {str(problem).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{what}: {gds} has {len(tops)} top cells, not one")
    return layout, tops[0]
