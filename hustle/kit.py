"""Process kit paths."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    """Return the kit's folder under PDK_ROOT, or raise naming what is missing."""
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': HUSTLE is drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def tech_json(kit=KIT):
    return kit_root(kit) / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def layer_properties(kit=KIT):
    return kit_root(kit) / "libs.tech/klayout/tech/sg13g2.lyp"
