"""HUSTLE block GDS from the routed DEF and the cells' GDS."""

import os
import sys
from pathlib import Path

import klayout.db as kdb

from hustle import layers

TOP = "hustle_block"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class MergeError(Exception):
    pass


def setting(name, default):
    return Path(os.environ.get(name) or default)


def layer_map_text():
    """A LEF/DEF map with the kit's layer numbers for wires, vias, pins and labels."""
    kit = layers.get()
    lines = []
    for metal in METALS:
        drawing, pin, text = kit[metal], kit[metal + ".pin"], kit[metal + ".text"]
        lines.append(f"{metal} NET,SPNET,VIA,PIN {drawing[0]} {drawing[1]}")
        lines.append(f"{metal} PIN {pin[0]} {pin[1]}")
        lines.append(f"NAME {metal}/PIN {text[0]} {text[1]}")
    for cut in CUTS:
        drawing = kit[cut]
        lines.append(f"{cut} NET,SPNET,VIA,PIN {drawing[0]} {drawing[1]}")
    boundary = kit["prBoundary.boundary"]
    lines.append(f"DIEAREA ALL {boundary[0]} {boundary[1]}")
    return "\n".join(lines) + "\n"


def merge(def_path, lef_dir, gds_dir, tech_lef, out_dir):
    # write the layer map beside the outputs
    map_path = out_dir / f"{TOP}.map"
    map_path.write_text(layer_map_text())

    # read the routed DEF with the tech LEF and the cells' LEF
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_path.resolve())
    config.read_lef_with_def = False
    # KLayout takes relative LEF paths from the DEF's folder and only warns when
    # one is missing, so every path is made absolute and checked here.
    lefs = [tech_lef, lef_dir / "hustle_site.lef"] + [
        path for path in sorted(lef_dir.glob("*.lef")) if path.name != "hustle_site.lef"]
    for path in lefs:
        if not path.is_file():
            raise MergeError(f"{path} does not exist")
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.produce_lef_pins = False
    config.produce_obstructions = False
    options.lefdef_config = config
    layout = kdb.Layout()
    layout.dbu = 0.001
    print(f"merge: reading {def_path}")
    layout.read(str(def_path), options)
    top = layout.cell(TOP)
    if top is None:
        raise MergeError(f"{def_path} holds no design {TOP}")

    # empty the LEF views of the cells, then fill them from the cells' GDS
    placed = {layout.cell(index).name for index in top.called_cells()}
    masters = sorted(name for name in placed if not name.startswith("VIA_"))
    for name in masters:
        layout.cell(name).clear()
    for name in masters:
        gds = gds_dir / f"{name}.gds"
        if not gds.exists():
            raise MergeError(f"cell {name} is placed but {gds} does not exist")
        print(f"merge: reading {gds}")
        layout.read(str(gds))
        if layout.cell(name).is_empty():
            raise MergeError(f"{gds} holds no cell {name} with shapes")

    # keep the block's own tree only
    out = kdb.Layout()
    out.dbu = layout.dbu
    out.create_cell(TOP).copy_tree(top)
    for cell in out.each_cell():
        if cell.is_empty():
            raise MergeError(f"cell {cell.name} is empty in the merged block")

    # write the block
    gds_path = out_dir / f"{TOP}.gds"
    save = kdb.SaveLayoutOptions()
    save.format = "GDS2"
    save.write_context_info = False
    out.write(str(gds_path), save)
    counts = {}
    for instance in out.cell(TOP).each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + instance.size()
    for name in masters:
        print(f"merge: {name} placed {counts.get(name, 0)} times")
    print(f"merge: wrote {gds_path}")


def main():
    os.environ["PDK_ROOT"] = os.environ.get("PDK_ROOT") or "/opt/pdk"
    pdk_root = Path(os.environ["PDK_ROOT"])
    tech_lef = pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    out_dir = setting("BLOCK_OUT", "build/block")
    try:
        merge(out_dir / f"{TOP}.def", setting("BLOCK_LEF", "build/lef"), setting("BLOCK_GDS", "build/gds"),
              tech_lef, out_dir)
    except (MergeError, layers.LayerError, RuntimeError) as error:
        print(f"merge: FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
