"""LS_CM_X1 layout."""

from hustle import template
from hustle.cells import common, shifter
from hustle.primitives.mos import Diffusion, Gate, join_gates

NAME = "LS_CM_X1"

# fingers the floorplan draws for each device
FINGERS = {"XMNI": 1, "XMPI": 1, "XMN1": 1, "XMNF": 1, "XMP1": 1, "XMP2": 1, "XMN2": 2, "XMPK": 1, "XMNO": 1,
           "XMPO": 1}

# Device columns on the site edges, 0.48 um apart, left to right. No net has its NMOS and
# PMOS drains in one column except X at the left side, so every trunk in C1 can pass.
COLUMNS = (
    "output",         # X, drains of both output devices
    "output_gate",    # N2 to the output stage
    "output_source",
    "a",              # first MN2 finger, A arriving as poly from C2
    "pull_down",      # MN2's drain (N2) below, the keeper's source above
    "keeper_gate",    # second MN2 finger below, the keeper's gate (X) above
    "keeper_drain",   # MN2 and MN1 source below, the keeper's drain (N2) above
    "an",             # MN1, AN arriving as poly from C2
    "mirror_output",  # NF between MN1 and the feedback NMOS below, MP2's drain (N2) above
    "feedback_gate",  # the feedback NMOS (X) below, MP2's gate (NG) above
    "reference",      # the feedback NMOS's drain (NG) below, MP2 and MP1 source above
    "diode_gate",
    "diode",          # MP1's drain (NG); the input inverter's AN drain in the LV band
    "inverter_gate",
    "inverter_source",
)
X = {name: round(template.SITE * (index + 1), 3) for index, name in enumerate(COLUMNS)}

def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS)

    # draw the HV NMOS as one chain: output stage, MN2, then MN1 in series with the feedback NMOS
    nmos = common.strip(layout, template.HV_NMOS, [
        Diffusion("X", X["output"]), Gate("N2", X["output_gate"], width["XMNO"]),
        Diffusion("VSS", X["output_source"]), Gate("A", X["a"], width["XMN2"]), Diffusion("N2", X["pull_down"]),
        Gate("A", X["keeper_gate"], width["XMN2"]), Diffusion("VSS", X["keeper_drain"]),
        Gate("AN", X["an"], width["XMN1"]), Diffusion("NF", X["mirror_output"]),
        Gate("X", X["feedback_gate"], width["XMNF"]), Diffusion("NG", X["reference"])])
    join_gates(layout, nmos, "A", "below")

    # draw the HV PMOS from the top of their band: output stage, keeper, then the mirror
    output_high = common.strip(layout, template.HV_PMOS, [
        Diffusion("X", X["output"]), Gate("N2", X["output_gate"]), Diffusion("VDDH", X["output_source"])],
        width["XMPO"])
    keeper = common.strip(layout, template.HV_PMOS, [
        Diffusion("VDDH", X["pull_down"]), Gate("X", X["keeper_gate"]), Diffusion("N2", X["keeper_drain"])],
        width["XMPK"])
    mirror = common.strip(layout, template.HV_PMOS, [
        Diffusion("N2", X["mirror_output"]), Gate("NG", X["feedback_gate"], width["XMP2"]),
        Diffusion("VDDH", X["reference"]), Gate("NG", X["diode_gate"], width["XMP1"]),
        Diffusion("NG", X["diode"])])

    # draw the LV input inverter
    inverter_low, inverter_high = shifter.input_inverter(layout, X["diode"], X["inverter_gate"],
                                                         X["inverter_source"], width)

    # tie sources to their supplies and the HV NWell to VDDH
    for terminal in nmos.diffusions("VSS") + inverter_low.diffusions("VSS"):
        common.to_rail(layout, terminal, "VSS")
    for strip in (output_high, keeper, mirror):
        for terminal in strip.diffusions("VDDH"):
            common.to_rail(layout, terminal, "VDDH")
    common.to_rail(layout, inverter_high.diffusions("VDD")[0], "VDD")
    half = template.HV_TIE_MIN_WIDTH / 2
    middle = (X["keeper_gate"] + X["keeper_drain"]) / 2
    template.draw_hv_tie(layout, middle - half, middle + half)

    # carry A and AN up through the PMOS band and the tie row as poly
    inputs = {"A": X["a"], "AN": X["an"]}
    arriving = shifter.carry_inputs(layout, inputs)

    # mark X on its drain column
    shifter.output_pin(layout, nmos.diffusions("X")[0], output_high.diffusions("X")[0])

    # route the output, the keeper and the mirror; NF needs no wire, and the second MN2 gate is joined below
    common.route(layout, "C1", nmos.active[3], min(strip.active[1] for strip in (output_high, keeper, mirror)),
                 common.pair([nmos], [output_high, keeper, mirror],
                             leave={(X["keeper_gate"], "bottom"), (X["mirror_output"], "bottom")},
                             add=arriving))

    # route A and AN to the input inverter, with A's Via1 place
    shifter.input_side(layout, inputs, inverter_low, inverter_high)
    return layout
