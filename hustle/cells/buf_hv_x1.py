"""BUF_HV_X1 layout."""

from hustle import rules, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate, join_gates

NAME = "BUF_HV_X1"

# fingers the floorplan draws for each device
FINGERS = {"XMNI": 1, "XMPI": 1, "XMNO": 1, "XMPO": 2}

# Columns 0.46 apart fit seven in 7 sites and put the input gate on the second Metal2 track.
PITCH = 0.46
FIRST_X = 0.26

# Metal1 track of both pins' Via1 places, low in C1 so the AN trunk passes above them
PIN_LEVEL = 5 * template.TRACK


def column(index):
    return round(FIRST_X + index * PITCH, 3)


def build(folder=None):
    layout, width = common.begin(NAME, folder, FINGERS, "hv")
    x = [column(index) for index in range(7)]

    # draw both stages' NMOS as one strip sharing the source
    nmos = common.strip(layout, template.HV_NMOS, [
        Diffusion("AN", x[0]), Gate("A", x[1], width["XMNI"]), Diffusion("VSS", x[2]),
        Gate("AN", x[3], width["XMNO"]), Diffusion("X", x[4])])

    # draw the PMOS from the top of their band, the output device in two fingers around X
    pmos = common.strip(layout, template.HV_PMOS, [
        Diffusion("AN", x[0]), Gate("A", x[1], width["XMPI"]), Diffusion("VDDH", x[2]),
        Gate("AN", x[3], width["XMPO"]), Diffusion("X", x[4]), Gate("AN", x[5], width["XMPO"]),
        Diffusion("VDDH", x[6])])
    join_gates(layout, pmos, "AN", "above")

    # tie sources to their supplies and the HV NWell to VDDH between the VDDH straps
    for terminal in nmos.diffusions("VSS"):
        common.to_rail(layout, terminal, "VSS")
    for terminal in pmos.diffusions("VDDH"):
        common.to_rail(layout, terminal, "VDDH")
    half = template.HV_TIE_MIN_WIDTH / 2
    middle = (x[4] + x[5]) / 2
    template.draw_hv_tie(layout, middle - half, middle + half)

    # carry A across the channel as gate-wide poly with a contact under its Via1 place
    kit_rules = rules.get()
    low = {terminal.x: terminal for terminal in nmos.terminals}
    high = {terminal.x: terminal for terminal in pmos.terminals}
    gate_low, gate_high = low[x[1]], high[x[1]]
    layout.add("GatPoly", gate_low.x0, gate_low.y1, gate_low.x1, gate_high.y0, "A")
    contact = kit_rules["Cnt.a"] / 2
    layout.add("Cont", x[1] - contact, PIN_LEVEL - contact, x[1] + contact, PIN_LEVEL + contact, "A")

    # widen A towards the empty source column to give the pin Metal1's least area
    input_track = template.metal2_tracks(layout.width)[1]
    pad = common.pin_box((x[1] - contact, PIN_LEVEL, x[2], PIN_LEVEL), input_track, PIN_LEVEL, "x")
    layout.port("Metal1", "A", pad)

    # mark X on its drain column, with a tab over a Via1 place on the next Metal2 track
    output_track = min(track for track in template.metal2_tracks(layout.width) if track > x[4])
    drain_low, drain_high = low[x[4]], high[x[4]]
    tab = common.pin_box((drain_low.x0, PIN_LEVEL, drain_low.x1, PIN_LEVEL), output_track, PIN_LEVEL, "x")
    layout.port("Metal1", "X", tab, (drain_low.x0, drain_low.y1, drain_low.x1, drain_high.y0))

    # join the stages across the channel; A crosses it as poly and the second output finger is joined above
    common.route(layout, "C1", nmos.active[3], pmos.active[1], common.pair(
        [nmos], [pmos], leave={(x[1], "bottom"), (x[1], "top"), (x[5], "top")}))
    return layout
