"""LS_DCVSL_X1 layout."""

from hustle import router, rules, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate, draw_strip, join_gates

NAME = "LS_DCVSL_X1"

# fingers the floorplan draws for each device
FINGERS = {"XMNI": 1, "XMPI": 1, "XMN1": 2, "XMN2": 2, "XMP1": 1, "XMP2": 1, "XMNO": 1, "XMPO": 1}


def column(index):
    """Device columns on the site edges, 0.48 um apart."""
    return round(template.SITE * (index + 1), 3)


def build(folder=None):
    layout = common.new_layout(NAME)
    found = common.devices(NAME, folder) if folder else common.devices(NAME)
    for name, fingers in FINGERS.items():
        if name not in found:
            raise common.CellError(f"{NAME}: the schematic has no {name}")
        if found[name].fingers != fingers:
            raise common.CellError(f"{NAME}: {name} has {found[name].fingers} fingers, the floorplan draws {fingers}")
    x = [column(index) for index in range(12)]
    limits = {"sg13_hv_nmos": 1.00, "sg13_hv_pmos": 1.20, "sg13_lv_nmos": 1.00, "sg13_lv_pmos": 1.00}
    width = {name: common.finger_width(device, limits[device.model]) for name, device in found.items()}

    # draw the HV NMOS as one chain: output stage, MN1 and MN2 sharing their sources
    nmos = draw_strip(layout, "nmos", "hv", None, [
        Diffusion("X", x[0]), Gate("N1", x[1], width["XMNO"]), Diffusion("VSS", x[2]),
        Gate("A", x[3], width["XMN1"]), Diffusion("N1", x[4]), Gate("A", x[5], width["XMN1"]),
        Diffusion("VSS", x[6]), Gate("AN", x[7], width["XMN2"]), Diffusion("N2", x[8]),
        Gate("AN", x[9], width["XMN2"]), Diffusion("VSS", x[10])], template.HV_NMOS.y0)
    join_gates(layout, nmos, "A", "below")
    join_gates(layout, nmos, "AN", "below")

    # draw the HV PMOS from the top of their band, leaving the channel below them
    upper = template.HV_PMOS.y1
    output_high = draw_strip(layout, "pmos", "hv", width["XMPO"], [
        Diffusion("X", x[0]), Gate("N1", x[1]), Diffusion("VDDH", x[2])], upper, align="top")
    loads = draw_strip(layout, "pmos", "hv", None, [
        Diffusion("N1", x[4]), Gate("N2", x[5], width["XMP1"]), Diffusion("VDDH", x[6]),
        Gate("N1", x[7], width["XMP2"]), Diffusion("N2", x[8])], upper, align="top")

    # draw the LV input inverter
    inverter_low = draw_strip(layout, "nmos", "lv", width["XMNI"], [
        Diffusion("AN", x[9]), Gate("A", x[10]), Diffusion("VSS", x[11])], template.LV_NMOS.y0)
    inverter_high = draw_strip(layout, "pmos", "lv", width["XMPI"], [
        Diffusion("AN", x[9]), Gate("A", x[10]), Diffusion("VDD", x[11])], template.LV_PMOS.y0)

    # tie sources to their supplies and the HV NWell to VDDH
    for terminal in nmos.diffusions("VSS") + inverter_low.diffusions("VSS"):
        common.to_rail(layout, terminal, "VSS")
    for terminal in output_high.diffusions("VDDH") + loads.diffusions("VDDH"):
        common.to_rail(layout, terminal, "VDDH")
    common.to_rail(layout, inverter_high.diffusions("VDD")[0], "VDD")
    half = template.HV_TIE_MIN_WIDTH / 2
    middle = (x[7] + x[8]) / 2
    template.draw_hv_tie(layout, middle - half, middle + half)

    # carry A and AN up through the PMOS band and the tie row as poly
    through_low = template.HV_PMOS.y0 - 0.02
    through_high = template.CHANNELS["C2"][0] + 0.2
    poly = rules.get()["Gat.a"] / 2
    for net, index in (("A", 3), ("AN", 9)):
        layout.add("GatPoly", x[index] - poly, through_low, x[index] + poly, through_high, net)

    # mark X on its drain column, with a tab over a Via1 place on the second Metal2 track
    low = {t.x: t for t in nmos.terminals}
    high = {t.x: t for t in output_high.terminals + loads.terminals}
    drain_low, drain_high = low[x[0]], high[x[0]]
    track = template.metal2_tracks(layout.width)[1]
    level = 4 * template.TRACK
    tab = common.pin_box((drain_low.x0, level, drain_low.x1, level), track, level, "x")
    layout.port("Metal1", "X", tab, (drain_low.x0, drain_low.y1, drain_low.x1, drain_high.y0))

    # route the cross-coupled pair and the output gate
    common.route(layout, "C1", nmos.active[3], min(output_high.active[1], loads.active[1]), [
        router.Column(x[0], router.Pin("X", "sd", low[x[0]].y1), router.Pin("X", "sd", high[x[0]].y0)),
        router.Column(x[1], router.Pin("N1", "gate", low[x[1]].y1), router.Pin("N1", "gate", high[x[1]].y0)),
        router.Column(x[3], router.Pin("A", "gate", low[x[3]].y1), router.Pin("A", "gate", through_low)),
        router.Column(x[4], router.Pin("N1", "sd", low[x[4]].y1), router.Pin("N1", "sd", high[x[4]].y0)),
        router.Column(x[5], None, router.Pin("N2", "gate", high[x[5]].y0)),
        router.Column(x[7], None, router.Pin("N1", "gate", high[x[7]].y0)),
        router.Column(x[8], router.Pin("N2", "sd", low[x[8]].y1), router.Pin("N2", "sd", high[x[8]].y0)),
        router.Column(x[9], router.Pin("AN", "gate", low[x[9]].y1), router.Pin("AN", "gate", through_low)),
    ])

    # route the input and its complement between the tie row and the LV NMOS, with A's Via1 place
    routing = common.route(layout, "C2", template.CHANNELS["C2"][0], inverter_low.active[1], [
        router.Column(x[3], router.Pin("A", "gate", through_high), None),
        router.Column(x[9], router.Pin("AN", "gate", through_high),
                      router.Pin("AN", "sd", inverter_low.diffusions("AN")[0].y0)),
        router.Column(x[10], None, router.Pin("A", "gate", inverter_low.gates()[0].y0)),
    ], pins=["A"])

    # join the inverter's gates and drains
    common.route(layout, "C3", inverter_low.active[3], inverter_high.active[1], [
        router.Column(x[9], router.Pin("AN", "sd", inverter_low.diffusions("AN")[0].y1),
                      router.Pin("AN", "sd", inverter_high.diffusions("AN")[0].y0)),
        router.Column(x[10], router.Pin("A", "gate", inverter_low.gates()[0].y1),
                      router.Pin("A", "gate", inverter_high.gates()[0].y0)),
    ])

    # mark A on its Via1 place and its trunk in C2
    pad = routing.pads["A"]
    trunk = next(shape for shape in routing.shapes if shape.layer == "Metal1" and shape.net == "A"
                 and shape.x1 - shape.x0 > 1.0)
    layout.port("Metal1", "A", (pad.x0, pad.y0, pad.x1, pad.y1), (trunk.x0, trunk.y0, trunk.x1, trunk.y1))
    return layout
