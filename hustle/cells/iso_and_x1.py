"""ISO_AND_X1 layout."""

from hustle import rules, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate

NAME = "ISO_AND_X1"

# fingers the floorplan draws for each device
FINGERS = {"XMNI": 1, "XMPI": 1, "XMNA": 1, "XMNE": 1, "XMPA": 1, "XMPE": 1, "XMNO": 1, "XMPO": 1}

# Device columns left to right. The NMOS break into two strips after the series pair, and
# X keeps the left side, so no trunk in C1 has to cross a drain column joined straight through.
COLUMNS = (
    "output",           # X, drains of both output devices
    "output_gate",      # XN to the output stage
    "output_source",
    "a",                # the NAND's A devices
    "nand_middle",      # N1 between the series NMOS below, XN between the parallel PMOS above
    "ison",             # the NAND's ISON devices
    "nand_output",      # XN at the end of the NMOS chain below, VDDH shared with the ISO inverter above
    "iso_upper",        # the ISO inverter's PMOS gate, over the gap between the NMOS strips
    "inverter_source",  # ISON above, VSS below
    "iso_lower",        # the ISO inverter's NMOS gate
    "inverter_output",  # ISON below
)

# Columns 0.42 apart, just over the 0.415 that Cnt.f allows beside a thick gate, fit all eleven in 10 sites.
PITCH = 0.42
FIRST_X = 0.28

# The PMOS island narrows from the output device to the NAND's at the output source column, so that
# column stands further from the output gate to keep Act.c's 0.23 of diffusion beyond the gate.
OUTPUT_SOURCE_PITCH = 0.46


def columns():
    places = {}
    x = FIRST_X
    for name in COLUMNS:
        if places:
            x += OUTPUT_SOURCE_PITCH if name == "output_source" else PITCH
        places[name] = round(x, 3)
    return places


X = columns()

# Metal1 track of every pin's Via1 place, the lowest level in C1
PIN_LEVEL = 4 * template.TRACK


def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS, "hv")

    # draw the output NMOS and the series pair as one chain sharing the source
    chain = common.strip(layout, template.HV_NMOS, [
        Diffusion("X", X["output"]), Gate("XN", X["output_gate"], width["XMNO"]),
        Diffusion("VSS", X["output_source"]), Gate("A", X["a"], width["XMNA"]), Diffusion("N1", X["nand_middle"]),
        Gate("ISON", X["ison"], width["XMNE"]), Diffusion("XN", X["nand_output"])])

    # draw the ISO inverter's NMOS apart, turned so that its ISON drain lies at the right side
    inverter_low = common.strip(layout, template.HV_NMOS, [
        Diffusion("VSS", X["inverter_source"]), Gate("ISO", X["iso_lower"], width["XMNI"]),
        Diffusion("ISON", X["inverter_output"])])

    # draw every PMOS as one strip from the top of the band
    pmos = common.strip(layout, template.HV_PMOS, [
        Diffusion("X", X["output"]), Gate("XN", X["output_gate"], width["XMPO"]),
        Diffusion("VDDH", X["output_source"]), Gate("A", X["a"], width["XMPA"]), Diffusion("XN", X["nand_middle"]),
        Gate("ISON", X["ison"], width["XMPE"]), Diffusion("VDDH", X["nand_output"]),
        Gate("ISO", X["iso_upper"], width["XMPI"]), Diffusion("ISON", X["inverter_source"])])

    # tie sources to their supplies and the HV NWell to VDDH between the VDDH straps
    for terminal in chain.diffusions("VSS") + inverter_low.diffusions("VSS"):
        common.to_rail(layout, terminal, "VSS")
    for terminal in pmos.diffusions("VDDH"):
        common.to_rail(layout, terminal, "VDDH")
    half = template.HV_TIE_MIN_WIDTH / 2
    template.draw_hv_tie(layout, X["nand_middle"] - half, X["nand_middle"] + half)

    # carry A across the channel as gate-wide poly with a contact under its pin
    kit_rules = rules.get()
    low = {terminal.x: terminal for terminal in chain.terminals}
    high = {terminal.x: terminal for terminal in pmos.terminals}
    gate_low, gate_high = low[X["a"]], high[X["a"]]
    layout.add("GatPoly", gate_low.x0, gate_low.y1, gate_low.x1, gate_high.y0, "A")
    contact = kit_rules["Cnt.a"] / 2
    layout.add("Cont", X["a"] - contact, PIN_LEVEL - contact, X["a"] + contact, PIN_LEVEL + contact, "A")

    # widen A back to the empty source column to give the pin Metal1's least area
    tracks = template.metal2_tracks(layout.width)
    input_track = min(track for track in tracks if track > X["a"])
    pad = common.pin_box((X["output_source"], PIN_LEVEL, X["a"] + contact, PIN_LEVEL), input_track, PIN_LEVEL, "x")
    layout.port("Metal1", "A", pad)

    # mark X on its drain column, with a tab over a Via1 place on the first Metal2 track
    drain_low, drain_high = chain.diffusions("X")[0], pmos.diffusions("X")[0]
    tab = common.pin_box((drain_low.x0, PIN_LEVEL, drain_low.x1, PIN_LEVEL), tracks[0], PIN_LEVEL, "y")
    layout.port("Metal1", "X", tab, (drain_low.x0, drain_low.y1, drain_low.x1, drain_high.y0))

    # route XN, ISON and ISO across the channel, which A crosses as poly and N1 not at all
    routing = common.route(layout, "C1", max(chain.active[3], inverter_low.active[3]), pmos.active[1],
                           common.pair([chain, inverter_low], [pmos],
                                       leave={(X["a"], "bottom"), (X["a"], "top"), (X["nand_middle"], "bottom")}),
                           pins=["ISO"])

    # mark ISO on its Via1 place and its trunk
    place = routing.pads["ISO"]
    trunk = max((shape for shape in routing.shapes if shape.layer == "Metal1" and shape.net == "ISO"
                 and shape is not place), key=lambda shape: shape.x1 - shape.x0)
    layout.port("Metal1", "ISO", (place.x0, place.y0, place.x1, place.y1), (trunk.x0, trunk.y0, trunk.x1, trunk.y1))
    return layout
