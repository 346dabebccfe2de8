"""Input side and output pin shared by the up-shifters."""

from hustle import router, rules, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate

# A and AN are carried as poly from C2 past the PMOS band and the tie row. The poly ends
# just below the PMOS band, where C1's trunk picks it up, and 0.2 um into C2, which leaves
# room for the contact pad of C2's trunk.
POLY_BELOW_PMOS = 0.02
POLY_INTO_C2 = 0.2
THROUGH_LOW = template.HV_PMOS.y0 - POLY_BELOW_PMOS
THROUGH_HIGH = template.CHANNELS["C2"][0] + POLY_INTO_C2

# X's Via1 place, on Metal1 track 1.68 and the second Metal2 track
OUTPUT_PIN_LEVEL = 4 * template.TRACK


def input_inverter(layout, drain, gate, source, width):
    """Draw the LV inverter that makes AN from A, its drain, gate and source in those columns."""
    low = common.strip(layout, template.LV_NMOS,
                       [Diffusion("AN", drain), Gate("A", gate), Diffusion("VSS", source)], width["XMNI"])
    high = common.strip(layout, template.LV_PMOS,
                        [Diffusion("AN", drain), Gate("A", gate), Diffusion("VDD", source)], width["XMPI"])
    return low, high


def carry_inputs(layout, columns):
    """Draw A and AN as poly from C2 down to C1 at their columns, {net: x}, and return C1's top pins."""
    poly = rules.get()["Gat.a"] / 2
    for net, x in columns.items():
        layout.add("GatPoly", x - poly, THROUGH_LOW, x + poly, THROUGH_HIGH, net)
    return {x: (None, router.Pin(net, "gate", THROUGH_LOW)) for net, x in columns.items()}


def output_pin(layout, drain_low, drain_high):
    """Mark X on its drain column, with a tab over a Via1 place on the second Metal2 track."""
    track = template.metal2_tracks(layout.width)[1]
    tab = common.pin_box((drain_low.x0, OUTPUT_PIN_LEVEL, drain_low.x1, OUTPUT_PIN_LEVEL), track,
                         OUTPUT_PIN_LEVEL, "x")
    layout.port("Metal1", "X", tab, (drain_low.x0, drain_low.y1, drain_low.x1, drain_high.y0))


def input_side(layout, columns, inverter_low, inverter_high):
    """Route A and AN in C2 with A's Via1 place, join the input inverter in C3, and mark A."""
    routing = common.route(layout, "C2", template.CHANNELS["C2"][0], inverter_low.active[1], common.pair(
        [], [inverter_low], add={x: (router.Pin(net, "gate", THROUGH_HIGH), None) for net, x in columns.items()}),
        pins=["A"])
    common.route(layout, "C3", inverter_low.active[3], inverter_high.active[1],
                 common.pair([inverter_low], [inverter_high]))

    # mark A on its Via1 place and its trunk in C2
    pad = routing.pads["A"]
    trunk = next(shape for shape in routing.shapes if shape.layer == "Metal1" and shape.net == "A"
                 and shape.x1 - shape.x0 > 1.0)
    layout.port("Metal1", "A", (pad.x0, pad.y0, pad.x1, pad.y1), (trunk.x0, trunk.y0, trunk.x1, trunk.y1))
    return routing
