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


def osdi_models(kit=KIT):
    """The kit's compact models that ngspice loads as OSDI, or an error if there are none."""
    models = sorted((kit_root(kit) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise KitError(f"{kit_root(kit) / 'libs.tech/ngspice/osdi'} holds no OSDI model")
    return models


def write_spiceinit(folder, kit=KIT):
    """Load the kit's compact models and hold ngspice to one thread in a run folder."""
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi_models(kit)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def model_lines(corner, kit=KIT):
    """The kit's model sections for a corner (process, res, cap, temp), and its temperature."""
    models = kit_root(kit) / "libs.tech/ngspice/models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
        f".temp {corner.temp:g}",
    ]
