"""LS_DCVSL_X1 layout."""

from hustle import template
from hustle.cells import common, shifter
from hustle.primitives.mos import Diffusion, Gate, join_gates

NAME = "LS_DCVSL_X1"

# fingers the floorplan draws for each device
FINGERS = {"XMNI": 1, "XMPI": 1, "XMN1": 3, "XMN2": 3, "XMP1": 1, "XMP2": 1, "XMK1": 1, "XMK2": 1,
           "XMNO": 1, "XMPO": 1}

# Device columns on the site edges, 0.48 um apart, left to right. The keepers sit under the loads,
# so each cross-coupled gate runs straight through C1 as one poly line.
COLUMNS = (
    "output",         # X, drains of both output devices
    "output_gate",    # N1 to the output stage
    "output_source",
    "a",              # first MN1 finger, A arriving as poly from C2
    "n1_inner",       # drains of MN1's first two fingers
    "a_second",
    "a_source",
    "a_third",
    "n1",             # MN1's last drain and MK1's below, MP1's drain above
    "pair_left",      # MK1 gate below and MP1 gate above, both N2
    "pair_source",
    "pair_right",     # MK2 gate below and MP2 gate above, both N1
    "n2",             # MK2's drain and MN2's first below, MP2's drain above
    "an_first",
    "an_source",
    "an",             # second MN2 finger, AN arriving as poly from C2
    "n2_outer",       # MN2's last drain below, the input inverter's AN drain above
    "an_third",       # third MN2 finger below, the input inverter's gate (A) above
    "outer_source",   # VSS below, shared with the input inverter's source above
)
X = {name: round(template.SITE * (index + 1), 3) for index, name in enumerate(COLUMNS)}


def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS)
    draw(layout, width)
    return layout


def draw(layout, width, places=()):
    """Draw the shifter into layout and return its channels' routings by name.

    places are router.Access entries for C1, each a Via1 place that another cell's via stack stands on.
    """

    # draw the HV NMOS as one chain: output stage, MN1, the keepers and MN2 sharing diffusions
    nmos = common.strip(layout, template.HV_NMOS, [
        Diffusion("X", X["output"]), Gate("N1", X["output_gate"], width["XMNO"]),
        Diffusion("VSS", X["output_source"]),
        Gate("A", X["a"], width["XMN1"]), Diffusion("N1", X["n1_inner"]),
        Gate("A", X["a_second"], width["XMN1"]), Diffusion("VSS", X["a_source"]),
        Gate("A", X["a_third"], width["XMN1"]), Diffusion("N1", X["n1"]),
        Gate("N2", X["pair_left"], width["XMK1"]), Diffusion("VSS", X["pair_source"]),
        Gate("N1", X["pair_right"], width["XMK2"]), Diffusion("N2", X["n2"]),
        Gate("AN", X["an_first"], width["XMN2"]), Diffusion("VSS", X["an_source"]),
        Gate("AN", X["an"], width["XMN2"]), Diffusion("N2", X["n2_outer"]),
        Gate("AN", X["an_third"], width["XMN2"]), Diffusion("VSS", X["outer_source"])])
    join_gates(layout, nmos, "A", "below")
    join_gates(layout, nmos, "AN", "below")

    # draw the HV PMOS from the top of their band, leaving the channel below them
    output_high = common.strip(layout, template.HV_PMOS, [
        Diffusion("X", X["output"]), Gate("N1", X["output_gate"]), Diffusion("VDDH", X["output_source"])],
        width["XMPO"])
    loads = common.strip(layout, template.HV_PMOS, [
        Diffusion("N1", X["n1"]), Gate("N2", X["pair_left"], width["XMP1"]), Diffusion("VDDH", X["pair_source"]),
        Gate("N1", X["pair_right"], width["XMP2"]), Diffusion("N2", X["n2"])])

    # draw the LV input inverter, its source over the chain's last source
    inverter_low, inverter_high = shifter.input_inverter(layout, X["n2_outer"], X["an_third"], X["outer_source"],
                                                         width)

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

    # route the latch and the output gate; the other fingers' gates are joined below
    joined = {(X[name], "bottom") for name in ("a_second", "a_third", "an_first", "an_third")}
    latch = common.route(layout, "C1", nmos.active[3], min(output_high.active[1], loads.active[1]),
                         common.pair([nmos], [output_high, loads], leave=joined, add=arriving), places=places)

    # route A and AN to the input inverter, with A's Via1 place
    inputs = shifter.input_side(layout, inputs, inverter_low, inverter_high)
    return {"C1": latch, "C2": inputs}
