"""Shared test set-up."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from hustle import build  # noqa: E402


def write_cell(folder, name, change=None):
    """Build a cell, let change edit its layout, and write its GDS into folder."""
    layout = build.build(name)
    if change:
        change(layout)
    path = folder / f"{name}.gds"
    layout.write_gds(path)
    return path
