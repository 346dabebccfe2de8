"""Build the layouts of every cell."""

import argparse
import sys
from pathlib import Path

from hustle import library, schematic
from hustle.cells import buf_hv_x1, inv_lv_x1, iso_and_x1, ls_boost_x1, ls_cm_x1, ls_dcvsl_x1, ties
from hustle.cells.common import CellError
from hustle.router import RouteError

BUILDERS = {
    "INV_LV_X1": inv_lv_x1.build,
    "LS_DCVSL_X1": ls_dcvsl_x1.build,
    "LS_CM_X1": ls_cm_x1.build,
    "LS_BOOST_X1": ls_boost_x1.build,
    "ISO_AND_X1": iso_and_x1.build,
    "BUF_HV_X1": buf_hv_x1.build,
    "TAP": lambda folder=None: ties.tap(),
    "FILL": lambda folder=None: ties.fill("FILL"),
    "FILL3": lambda folder=None: ties.fill("FILL3"),
}


def build(name, folder=None):
    layout = BUILDERS[name](folder)
    expected = library.get(name).width
    if abs(layout.width - expected) > 1e-9:
        raise CellError(f"{name} is drawn {layout.width} um wide, the library says {expected}")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's GDS.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--schematics", default=str(schematic.SCHEMATICS))
    parser.add_argument("cells", nargs="*", default=[cell.name for cell in library.CELLS])
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in arguments.cells:
        try:
            layout = build(name, arguments.schematics)
        except (CellError, RouteError, schematic.SchematicError, KeyError) as error:
            print(f"{name}: FAIL {error}")
            failed += 1
            continue
        layout.write_gds(out / f"{name}.gds")
        print(f"{name}: {layout.width} x {layout.height} um, {len(layout.rects)} shapes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
