"""Kit files"""

import os
from pathlib import Path

from minshunt.errors import MinshuntError

KIT = "sky130A"


def kit_root():
    """The kit's folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MinshuntError(f"PDK_ROOT is not set; set it to the folder that holds {KIT}")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise MinshuntError(f"{folder} is missing; set PDK_ROOT to the folder that holds {KIT}")
    return folder


def kit_file(relative):
    """A file of the kit, which must exist."""
    path = kit_root() / relative
    if not path.is_file():
        raise MinshuntError(f"the kit's file {path} is missing")
    return path
