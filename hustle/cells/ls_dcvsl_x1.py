"""LS_DCVSL_X1 layout."""

from hustle import template
from hustle.cells import common, shifter
from hustle.primitives.mos import Diffusion, Gate, join_gates

NAME = "LS_DCVSL_X1"

# fingers the floorplan draws for each device
FINGERS = {"XMNI": 1, "XMPI": 1, "XMN1": 2, "XMN2": 2, "XMP1": 1, "XMP2": 1, "XMNO": 1, "XMPO": 1}

# device columns on the site edges, 0.48 um apart, left to right
COLUMNS = (
    "output",        # X, drains of both output devices
    "output_gate",   # N1 to the output stage
    "output_source",
    "a",             # first MN1 finger, A arriving as poly from C2
    "n1",            # MN1 and MP1 drains
    "pair_left",     # second MN1 finger below, MP1 gate (N2) above
    "pair_source",
    "pair_right",    # first MN2 finger below, MP2 gate (N1) above
    "n2",            # MN2 and MP2 drains
    "an",            # second MN2 finger, AN arriving as poly from C2; the input inverter's AN drain
    "inverter_gate",   # MN2's outer source below, the input inverter's gate (A) above
    "inverter_source",
)
X = {name: round(template.SITE * (index + 1), 3) for index, name in enumerate(COLUMNS)}

def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS)

    # draw the HV NMOS as one chain: output stage, MN1 and MN2 sharing their sources
    nmos = common.strip(layout, template.HV_NMOS, [
        Diffusion("X", X["output"]), Gate("N1", X["output_gate"], width["XMNO"]),
        Diffusion("VSS", X["output_source"]), Gate("A", X["a"], width["XMN1"]), Diffusion("N1", X["n1"]),
        Gate("A", X["pair_left"], width["XMN1"]), Diffusion("VSS", X["pair_source"]),
        Gate("AN", X["pair_right"], width["XMN2"]), Diffusion("N2", X["n2"]), Gate("AN", X["an"], width["XMN2"]),
        Diffusion("VSS", X["inverter_gate"])])
    join_gates(layout, nmos, "A", "below")
    join_gates(layout, nmos, "AN", "below")

    # draw the HV PMOS from the top of their band, leaving the channel below them
    output_high = common.strip(layout, template.HV_PMOS, [
        Diffusion("X", X["output"]), Gate("N1", X["output_gate"]), Diffusion("VDDH", X["output_source"])],
        width["XMPO"])
    loads = common.strip(layout, template.HV_PMOS, [
        Diffusion("N1", X["n1"]), Gate("N2", X["pair_left"], width["XMP1"]), Diffusion("VDDH", X["pair_source"]),
        Gate("N1", X["pair_right"], width["XMP2"]), Diffusion("N2", X["n2"])])

    # draw the LV input inverter
    inverter_low, inverter_high = shifter.input_inverter(layout, X["an"], X["inverter_gate"],
                                                         X["inverter_source"], width)

    # tie sources to their supplies and the HV NWell to VDDH
    for terminal in nmos.diffusions("VSS") + inverter_low.diffusions("VSS"):
        common.to_rail(layout, terminal, "VSS")
    for terminal in output_high.diffusions("VDDH") + loads.diffusions("VDDH"):
        common.to_rail(layout, terminal, "VDDH")
    common.to_rail(layout, inverter_high.diffusions("VDD")[0], "VDD")
    half = template.HV_TIE_MIN_WIDTH / 2
    middle = (X["pair_right"] + X["n2"]) / 2
    template.draw_hv_tie(layout, middle - half, middle + half)

    # carry A and AN up through the PMOS band and the tie row as poly
    inputs = {"A": X["a"], "AN": X["an"]}
    arriving = shifter.carry_inputs(layout, inputs)

    # mark X on its drain column
    shifter.output_pin(layout, nmos.diffusions("X")[0], output_high.diffusions("X")[0])

    # route the cross-coupled pair and the output gate; the second fingers' gates are joined below
    common.route(layout, "C1", nmos.active[3], min(output_high.active[1], loads.active[1]), common.pair(
        [nmos], [output_high, loads], leave={(X["pair_left"], "bottom"), (X["pair_right"], "bottom")},
        add=arriving))

    # route A and AN to the input inverter, with A's Via1 place
    shifter.input_side(layout, inputs, inverter_low, inverter_high)
    return layout
