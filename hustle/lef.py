"""LEF abstracts from the cells' own layouts."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from hustle import layers, library, template

METALS = {"Metal1": "Metal1", "Metal2": "Metal2", "Metal3": "Metal3", "Metal4": "Metal4", "Metal5": "Metal5",
          "TopMetal1": "TopMetal1"}
USES = {"VSS": "GROUND", "VDD": "POWER", "VDDH": "POWER"}
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
ANTENNA_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


class LefError(Exception):
    pass


def _boxes(region):
    """Rectangles covering a region, in um."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        box = polygon.bbox().to_dtype(0.001)
        if polygon.is_box():
            boxes.append(box)
        else:
            raise LefError(f"metal shape {polygon} is not rectangular")
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def _rect(box):
    return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"


def antenna_areas(layout, top, points):
    """{pin: (gate area, diffusion area)} in um2 of the nets that each pin's label point lies on.

    A gate is GatPoly over Activ, and a diffusion is Activ outside GatPoly, so a source or drain is counted
    on the net that its contacts reach."""
    layer_map = layers.get()
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    netlist.threads = 1

    def layer(name):
        index = layout.find_layer(*layer_map[name])
        return netlist.make_layer(layout.layer(*layer_map[name]) if index is None else index, name)

    activ, poly, contact, metal1, via1, metal2 = (layer(name) for name in ANTENNA_LAYERS)
    diffusion = activ - poly
    netlist.register(diffusion, "diffusion")
    for conductor in (poly, diffusion, metal1, metal2):
        netlist.connect(conductor)
    for lower, cut, upper in ((poly, contact, metal1), (diffusion, contact, metal1), (metal1, via1, metal2)):
        netlist.connect(lower, cut)
        netlist.connect(cut, upper)
    netlist.extract_netlist()

    areas = {}
    for name, (metal, point) in points.items():
        net = netlist.probe_net(metal1 if metal == "Metal1" else metal2, point)
        if net is None:
            raise LefError(f"{top.name}: pin {name} lies on no net at {point}")
        gate = netlist.shapes_of_net(net, poly, True) & activ
        drain = netlist.shapes_of_net(net, diffusion, True)
        areas[name] = (gate.area() * layout.dbu ** 2, drain.area() * layout.dbu ** 2)
    return areas


def _antenna_lines(cell, name, layer, gate, drain):
    """The kit's antenna statements of one signal pin, after refusing a pin that has no area where it must."""
    direction = cell.pin(name).direction
    if direction == "input" and gate <= 0:
        raise LefError(f"{cell.name}: input {name} reaches no gate")
    if direction == "output" and drain <= 0:
        raise LefError(f"{cell.name}: output {name} reaches no diffusion")
    # Thick-oxide gates go under OXIDE1 too, because the kit's technology LEF defines no other model.
    lines = []
    if drain > 0:
        lines.append(f"    ANTENNADIFFAREA {drain:.4f} LAYER {layer} ;")
    if gate > 0:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER {layer} ;"]
    return lines


def abstract(gds, cell):
    """Return the LEF MACRO text of one cell read from its GDS."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}") from error
    top = layout.cell(cell.name)
    if top is None:
        raise LefError(f"{gds} has no cell {cell.name}")
    layer_map = layers.get()

    def region(name):
        index = layout.find_layer(*layer_map[name])
        return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()

    # collect each pin's shapes from its label
    pins = {}
    points = {}
    for metal in METALS:
        pin_layer = layout.find_layer(*layer_map[metal + ".pin"])
        if pin_layer is None:
            continue
        pin_shapes = region(metal + ".pin")
        for shape in top.shapes(pin_layer).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            touched = pin_shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
            if touched.is_empty():
                raise LefError(f"{cell.name}: label {shape.text.string} sits on no {metal} pin shape")
            pins.setdefault(shape.text.string, {}).setdefault(metal, kdb.Region()).insert(touched)
            points.setdefault(shape.text.string, (metal, point.to_dtype(layout.dbu)))

    expected = set(cell.ports)
    if set(pins) != expected:
        raise LefError(f"{cell.name}: pins {sorted(pins)} differ from the ports {sorted(expected)}")

    # refuse pin shapes off their metal, and inner metal on a side, which would short a neighbour
    width = int(round(cell.width / layout.dbu))
    sides = kdb.Region(kdb.Box(-1, -10**6, 0, 10**6)) + kdb.Region(kdb.Box(width, -10**6, width + 1, 10**6))
    for metal in METALS:
        drawn = region(metal)
        supplies = kdb.Region()
        for name, shapes in pins.items():
            outside = shapes.get(metal, kdb.Region()) - drawn
            if not outside.is_empty():
                raise LefError(f"{cell.name}: pin {name} reaches past its {metal} at {outside.bbox().to_dtype(layout.dbu)}")
            if name in USES:
                supplies += shapes.get(metal, kdb.Region())
        inner = drawn.merged() - drawn.merged().interacting(supplies)
        touching = inner.interacting(sides)
        if not touching.is_empty():
            raise LefError(f"{cell.name}: {metal} at {touching.bbox().to_dtype(layout.dbu)} touches a side")

    # measure the gate and diffusion that each signal pin reaches
    signals = {name: points[name] for name in cell.ports if name not in USES}
    areas = antenna_areas(layout, top, signals) if signals else {}

    # write the macro
    lines = [f"MACRO {cell.name}", f"  CLASS {CLASSES[cell.kind]} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {cell.width:.3f} BY {template.HEIGHT:.3f} ;", "  SYMMETRY X Y ;",
             f"  SITE {template.SITE_NAME} ;"]
    for name in cell.ports:
        direction = cell.pin(name).direction.upper() if name not in USES else "INOUT"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {USES.get(name, 'SIGNAL')} ;"]
        if name in ("VSS", "VDD"):
            lines.append("    SHAPE ABUTMENT ;")
        if name in areas:
            lines += _antenna_lines(cell, name, METALS[signals[name][0]], *areas[name])
        lines.append("    PORT")
        for metal, shapes in pins[name].items():
            lines.append(f"      LAYER {METALS[metal]} ;")
            lines += [f"        {_rect(box)}" for box in _boxes(shapes)]
        lines += ["    END", f"  END {name}"]

    # obstruct all other metal
    obstruction = []
    for metal in METALS:
        covered = kdb.Region()
        for shapes in pins.values():
            covered += shapes.get(metal, kdb.Region())
        rest = region(metal) - covered
        if not rest.is_empty():
            obstruction.append(f"    LAYER {METALS[metal]} ;")
            obstruction += [f"      {_rect(box)}" for box in _boxes(rest)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def site():
    return (f"SITE {template.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {template.SITE:.2f} BY {template.HEIGHT:.2f} ;\nEND {template.SITE_NAME}\n")


HEADER = "# Generated by hustle/lef.py from the cell layouts; do not edit.\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract for each cell's GDS.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "hustle_site.lef").write_text(HEADER + site() + "END LIBRARY\n")
    failed = 0
    for cell in library.CELLS:
        try:
            text = abstract(Path(arguments.gds) / f"{cell.name}.gds", cell)
        except LefError as error:
            print(f"{cell.name}: FAIL {error}")
            failed += 1
            continue
        (out / f"{cell.name}.lef").write_text(HEADER + text + "END LIBRARY\n")
        print(f"{cell.name}: LEF written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
