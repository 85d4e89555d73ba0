import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under {root}")
    return path
