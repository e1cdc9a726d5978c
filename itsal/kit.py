"""Process kit lookup"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(name=KIT):
    """Return the kit folder under PDK_ROOT, refusing any kit the library is not drawn for."""
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: the library is drawn for {KIT} only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / name
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {name} not found under {base}")
    return root
