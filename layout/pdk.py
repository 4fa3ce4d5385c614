"""Files of the IHP SG13G2 kit under PDK_ROOT."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


def kit_path(relative, what, error, folder=False):
    """The kit's file or folder at a path below PDK_ROOT/ihp-sg13g2, or error naming what."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set, so {what} cannot be found")
    path = Path(root) / KIT / relative
    if not (path.is_dir() if folder else path.is_file()):
        raise error(f"{what} is missing: {path}")
    return path
