"""Block registry"""

import importlib
from pathlib import Path

from minshunt.errors import MinshuntError

# Every block that the tool builds, in build order
BLOCKS = ("limiter", "bandgap")

FOLDER = Path(__file__).parent


def block(name):
    """The package of a registered block."""
    if name not in BLOCKS:
        raise MinshuntError(f"block '{name}' is not registered; the registered blocks are {', '.join(BLOCKS)}")
    if not (FOLDER / name / "__init__.py").is_file():
        raise MinshuntError(f"block '{name}' is registered but its folder {FOLDER / name} is missing")
    return importlib.import_module(f"minshunt.blocks.{name}")
