"""LS_BOOST_X1 layout."""

import math

from hustle import router, rules, schematic, template
from hustle.cells import common, ls_dcvsl_x1
from hustle.layout import GRID, Rect
from hustle.primitives import cap

NAME = "LS_BOOST_X1"
FINGERS = ls_dcvsl_x1.FINGERS
X = ls_dcvsl_x1.X

# Each capacitor is centred on the stack of its top plate, which stands on its latch node's trunk in C1.
# The two centres are 3.6 um apart, so the 1.64 um top plates keep TM1.b and the MIMs keep MIM.e.
CAPACITORS = {
    "XCB1": {"top": "N1", "bottom": "AN", "x": X["a_source"]},
    "XCB2": {"top": "N2", "bottom": "A", "x": X["an_source"] - 0.24},
}

# The bottom plates' stacks sit under their own plates, away from the other capacitor's side
AN_STACK_OFFSET = 0.72
A_STACK_OFFSET = -0.48

# The MIMs sit over the LV bands, above the VDDH stripe, where their Metal5 plates clear the top
# plates' Metal5 islands in the HV band by far more than Mn.e.
MIM_Y0 = 5.6

# AN reaches its stack along C3, left of the input inverter. A rises from its trunk in C2 into the
# LV NMOS band, which holds no device left of the inverter.
AN_SPUR_Y = 7.14
A_STACK_Y = 6.3


def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS)
    found = schematic.capacitors(NAME, folder) if folder else schematic.capacitors(NAME)
    check_capacitors(found)

    # draw the shifter with a Via1 place on each latch node's trunk
    places = [router.Access(plan["top"], None, (plan["x"],)) for plan in CAPACITORS.values()]
    routings = ls_dcvsl_x1.draw(layout, width, places)

    # stand a stack on each latch node's Via1 place, with its TopVia1 on top
    tops = {}
    for name, plan in CAPACITORS.items():
        pad = routings["C1"].pads[plan["top"]]
        y = (pad.y0 + pad.y1) / 2
        cap.via_stack(layout, plan["top"], plan["x"], y, top_pad=False)
        tops[name] = cap.top_via(layout, plan["top"], plan["x"], y)

    # run A and AN out to the stacks of their bottom plates
    bottoms = {"AN": an_spur(layout), "A": a_spur(layout, routings["C2"])}
    for net, (x, y) in bottoms.items():
        cap.via_stack(layout, net, x, y, top_pad=False)

    # draw each capacitor over its stacks, its top plate down to its TopVia1
    kit_rules = rules.get()
    half = kit_rules["TM1.a"] / 2
    for name, plan in CAPACITORS.items():
        device = found[name]
        plates = cap.cap_cmim(layout, name, plan["x"] - device.width / 2, MIM_Y0, device.width, device.length,
                              plan["top"], plan["bottom"])
        check_covered(name, plates.bottom, bottoms[plan["bottom"]])
        low = min(tops[name][1], plates.top[1])
        high = max(tops[name][3], plates.top[3])
        layout.add("TopMetal1", plan["x"] - half, _down(low), plan["x"] + half, _up(high), plan["top"])
    return layout


def check_capacitors(found):
    """Refuse a schematic whose capacitors are not the two that the floorplan draws, on the nets it draws."""
    if set(found) != set(CAPACITORS):
        raise common.CellError(f"{NAME}: the schematic's capacitors are {sorted(found)}, the floorplan draws "
                               f"{sorted(CAPACITORS)}")
    for name, plan in CAPACITORS.items():
        device = found[name]
        if (device.top, device.bottom) != (plan["top"], plan["bottom"]):
            raise common.CellError(f"{NAME}: {name} joins {device.top} and {device.bottom}, the floorplan joins "
                                   f"{plan['top']} (top plate) and {plan['bottom']}")
        if device.multiplier != 1:
            raise common.CellError(f"{NAME}: {name} has m={device.multiplier}, the floorplan draws one")


def check_covered(name, plate, foot):
    """Refuse a bottom plate that does not cover its stack's Via4 with the enclosure that Vn.c1 asks."""
    kit_rules = rules.get()
    reach = kit_rules["Vn.a"] / 2 + kit_rules["Vn.c1"]
    x, y = foot
    if x - reach < plate[0] - 1e-9 or x + reach > plate[2] + 1e-9 or y - reach < plate[1] - 1e-9 \
            or y + reach > plate[3] + 1e-9:
        raise common.CellError(f"{NAME}: the bottom plate of {name} does not cover its stack at ({x}, {y})")


def an_spur(layout):
    """Run AN from the input inverter's drain strap left along C3 to its stack, and return the stack's place."""
    strap = next((rect for rect in layout.on("Metal1") if rect.net == "AN" and rect.y0 < AN_SPUR_Y < rect.y1
                  and rect.y1 - rect.y0 > rect.x1 - rect.x0), None)
    if strap is None:
        raise common.CellError(f"{NAME}: no vertical Metal1 of AN crosses y = {AN_SPUR_Y} for its spur")
    x = CAPACITORS["XCB1"]["x"] + AN_STACK_OFFSET
    half = rules.get()["M1.a"] / 2
    enclosure = template.via1_enclosure(x, AN_SPUR_Y, "x")
    add_checked(layout, [Rect("Metal1", enclosure[0], AN_SPUR_Y - half, strap.x1, AN_SPUR_Y + half, "AN"),
                         Rect("Metal1", *enclosure, "AN")])
    return x, AN_SPUR_Y


def a_spur(layout, routing):
    """Raise A from its trunk in C2 into the LV NMOS band to its stack, and return the stack's place."""
    trunks = [shape for shape in routing.shapes if shape.layer == "Metal1" and shape.net == "A"]
    if not trunks:
        raise common.CellError(f"{NAME}: C2 holds no Metal1 of A for its spur")
    trunk = max(trunks, key=lambda shape: shape.x1 - shape.x0)
    x = CAPACITORS["XCB2"]["x"] + A_STACK_OFFSET
    half = rules.get()["Cnt.a"] / 2
    enclosure = template.via1_enclosure(x, A_STACK_Y, "y")
    add_checked(layout, [Rect("Metal1", x - half, trunk.y0, x + half, A_STACK_Y, "A"),
                         Rect("Metal1", *enclosure, "A")])
    return x, A_STACK_Y


def add_checked(layout, shapes):
    """Add Metal1 shapes that keep M1.b from every other net's Metal1, or refuse them."""
    others = [rect for rect in layout.on("Metal1") if rect.net not in (None, shapes[0].net)]
    problems = router.violations(shapes, others, router.Geometry())
    if problems:
        shape, other = problems[0]
        raise common.CellError(f"{NAME}: {shape.net}'s spur at ({shape.x0}, {shape.y0}) is too close to "
                               f"{other.net} at ({other.x0}, {other.y0})")
    for shape in shapes:
        layout.add(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)


def _down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def _up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)
