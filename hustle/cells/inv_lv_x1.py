"""INV_LV_X1 layout."""

from hustle import router, rules, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate, draw_strip

NAME = "INV_LV_X1"

# columns of the source, gate and drain
SOURCE_X = 0.46
GATE_X = 0.715
DRAIN_X = 0.97
PAD_X = 0.48


def build(folder=None):
    layout = common.new_layout(NAME)
    found = common.devices(NAME, folder) if folder else common.devices(NAME)
    nmos = next(device for device in found.values() if device.model == "sg13_lv_nmos")
    pmos = next(device for device in found.values() if device.model == "sg13_lv_pmos")

    # draw the two transistors
    lower = draw_strip(layout, "nmos", "lv", common.finger_width(nmos, 1.00),
                       [Diffusion("VSS", SOURCE_X), Gate("A", GATE_X), Diffusion("Y", DRAIN_X)],
                       template.LV_NMOS.y0)
    upper = draw_strip(layout, "pmos", "lv", common.finger_width(pmos, 1.00),
                       [Diffusion("VDD", SOURCE_X), Gate("A", GATE_X), Diffusion("Y", DRAIN_X)],
                       template.LV_PMOS.y0)

    # tie the sources and the HV NWell
    common.to_rail(layout, lower.diffusions("VSS")[0], "VSS")
    common.to_rail(layout, upper.diffusions("VDD")[0], "VDD")
    template.draw_hv_tie(layout, 0.82, 0.82 + template.HV_TIE_MIN_WIDTH)

    # join gates and drains across the channel
    low, high = lower.active[3], upper.active[1]
    gate_low, gate_high = lower.gates()[0], upper.gates()[0]
    drain_low, drain_high = lower.diffusions("Y")[0], upper.diffusions("Y")[0]
    common.route(layout, "C3", low, high, [
        router.Column(GATE_X, router.Pin("A", "gate", gate_low.y1), router.Pin("A", "gate", gate_high.y0)),
        router.Column(DRAIN_X, router.Pin("Y", "sd", drain_low.y1), router.Pin("Y", "sd", drain_high.y0)),
    ])

    # reach the input from the left with a poly stub and contact, under a Via1 place on the first Metal2 track
    kit_rules = rules.get()
    middle = 17 * template.TRACK
    contact = kit_rules["Cnt.a"] / 2
    pad = contact + kit_rules["Cnt.d"]
    layout.add("GatPoly", PAD_X - pad, middle - pad, GATE_X, middle + pad, "A")
    layout.add("Cont", PAD_X - contact, middle - contact, PAD_X + contact, middle + contact, "A")
    first, _, last = template.metal2_tracks(layout.width)
    layout.port("Metal1", "A", common.pin_box((0.19, middle - 0.2, 0.61, middle + 0.16), first, middle, "y"))

    # widen the output over a Via1 place on the last Metal2 track
    layout.port("Metal1", "Y", common.pin_box((DRAIN_X - contact, middle - 0.2, DRAIN_X + contact, middle + 0.16),
                                              last, middle, "y"))
    return layout
