"""INV_LV_X1 layout."""

from hustle import rules, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate

NAME = "INV_LV_X1"
FINGERS = {"XMN": 1, "XMP": 1}

# columns of the source, gate and drain
SOURCE_X = 0.46
GATE_X = 0.715
DRAIN_X = 0.97

# A's poly stub and contact, left of the gate
PAD_X = 0.48

# Both pins sit in C3 on Metal1 track 7.14. Their boxes reach 0.2 um below the track and
# 0.16 um above it, which holds A's contact pad and Y's drain contact with their enclosures.
PIN_LEVEL = 17 * template.TRACK
PIN_BELOW = 0.2
PIN_ABOVE = 0.16
A_PIN_RIGHT = 0.61

# the HV NWell tie, right of the device columns
HV_TIE_X = 0.82


def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS)

    # draw the two transistors
    lower = common.strip(layout, template.LV_NMOS,
                         [Diffusion("VSS", SOURCE_X), Gate("A", GATE_X), Diffusion("Y", DRAIN_X)], width["XMN"])
    upper = common.strip(layout, template.LV_PMOS,
                         [Diffusion("VDD", SOURCE_X), Gate("A", GATE_X), Diffusion("Y", DRAIN_X)], width["XMP"])

    # tie the sources and the HV NWell
    common.to_rail(layout, lower.diffusions("VSS")[0], "VSS")
    common.to_rail(layout, upper.diffusions("VDD")[0], "VDD")
    template.draw_hv_tie(layout, HV_TIE_X, HV_TIE_X + template.HV_TIE_MIN_WIDTH)

    # join gates and drains across the channel
    common.route(layout, "C3", lower.active[3], upper.active[1], common.pair([lower], [upper]))

    # reach the input from the left with a poly stub and contact, under a Via1 place on the first Metal2 track
    kit_rules = rules.get()
    contact = kit_rules["Cnt.a"] / 2
    pad = contact + kit_rules["Cnt.d"]
    layout.add("GatPoly", PAD_X - pad, PIN_LEVEL - pad, GATE_X, PIN_LEVEL + pad, "A")
    layout.add("Cont", PAD_X - contact, PIN_LEVEL - contact, PAD_X + contact, PIN_LEVEL + contact, "A")
    first, _, last = template.metal2_tracks(layout.width)
    low, high = PIN_LEVEL - PIN_BELOW, PIN_LEVEL + PIN_ABOVE
    layout.port("Metal1", "A", common.pin_box((PAD_X, low, A_PIN_RIGHT, high), first, PIN_LEVEL, "y"))

    # widen the output over a Via1 place on the last Metal2 track
    layout.port("Metal1", "Y", common.pin_box((DRAIN_X - contact, low, DRAIN_X + contact, high), last, PIN_LEVEL,
                                              "y"))
    return layout
