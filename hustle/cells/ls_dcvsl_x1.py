"""LS_DCVSL_X1 layout."""

from hustle import router, template
from hustle.cells import common
from hustle.primitives.mos import Diffusion, Gate, draw_strip

NAME = "LS_DCVSL_X1"


def column(index):
    """Device columns sit on the Metal2 tracks."""
    return round(template.METAL2_OFFSET + template.METAL2_PITCH * (index + 1), 3)


def build(folder=None):
    layout = common.new_layout(NAME)
    found = common.devices(NAME, folder) if folder else common.devices(NAME)
    for device in found.values():
        if device.fingers != 1:
            raise common.CellError(f"{NAME}: {device.name} has {device.fingers} fingers, the floorplan draws one")
    x = [column(index) for index in range(12)]

    # draw the HV NMOS: output stage and MN1 share VSS, MN2 stands alone
    lower = template.HV_NMOS.y0
    output_low = draw_strip(layout, "nmos", "hv", None, [
        Diffusion("X", x[0]), Gate("N1", x[1], common.finger_width(found["XMNO"], 1.00)),
        Diffusion("VSS", x[2]), Gate("A", x[3], common.finger_width(found["XMN1"], 1.00)),
        Diffusion("N1", x[4])], lower)
    pull_down = draw_strip(layout, "nmos", "hv", common.finger_width(found["XMN2"], 1.00), [
        Diffusion("N2", x[6]), Gate("AN", x[7]), Diffusion("VSS", x[8])], lower)

    # draw the HV PMOS from the top of their band, leaving the channel below them
    upper = template.HV_PMOS.y1
    output_high = draw_strip(layout, "pmos", "hv", common.finger_width(found["XMPO"], 1.20), [
        Diffusion("X", x[0]), Gate("N1", x[1]), Diffusion("VDDH", x[2])], upper, align="top")
    load_left = draw_strip(layout, "pmos", "hv", common.finger_width(found["XMP1"], 1.20), [
        Diffusion("N1", x[4]), Gate("N2", x[5]), Diffusion("VDDH", x[6])], upper, align="top")
    load_right = draw_strip(layout, "pmos", "hv", common.finger_width(found["XMP2"], 1.20), [
        Diffusion("VDDH", x[8]), Gate("N1", x[9]), Diffusion("N2", x[10])], upper, align="top")

    # draw the LV input inverter
    inverter_low = draw_strip(layout, "nmos", "lv", common.finger_width(found["XMNI"], 1.00), [
        Diffusion("AN", x[9]), Gate("A", x[10]), Diffusion("VSS", x[11])], template.LV_NMOS.y0)
    inverter_high = draw_strip(layout, "pmos", "lv", common.finger_width(found["XMPI"], 1.00), [
        Diffusion("AN", x[9]), Gate("A", x[10]), Diffusion("VDD", x[11])], template.LV_PMOS.y0)

    # tie sources to their supplies and the HV NWell to VDDH
    for strip in (output_low, pull_down):
        for terminal in strip.diffusions("VSS"):
            common.to_rail(layout, terminal, "VSS")
    for strip in (output_high, load_left, load_right):
        for terminal in strip.diffusions("VDDH"):
            common.to_rail(layout, terminal, "VDDH")
    common.to_rail(layout, inverter_low.diffusions("VSS")[0], "VSS")
    common.to_rail(layout, inverter_high.diffusions("VDD")[0], "VDD")
    half = template.HV_TIE_MIN_WIDTH / 2
    template.draw_hv_tie(layout, x[5] - half, x[5] + half)

    # carry A and AN through the PMOS band and the tie row as poly
    through_low = template.HV_PMOS.y0 - 0.02
    through_high = template.CHANNELS["C2"][0] + 0.2
    poly = 0.13 / 2
    for net, index in (("A", 3), ("AN", 7)):
        layout.add("GatPoly", x[index] - poly, through_low, x[index] + poly, through_high, net)

    # route the cross-coupled pair and the output gate
    gates_low = {(t.net, t.x): t for t in output_low.gates() + pull_down.gates()}
    gates_high = {(t.net, t.x): t for t in output_high.gates() + load_left.gates() + load_right.gates()}
    bottom = max(strip.active[3] for strip in (output_low, pull_down))
    top = min(strip.active[1] for strip in (output_high, load_left, load_right))
    common.route(layout, "C1", bottom, top, [
        router.Column(x[0], router.Pin("X", "sd", output_low.diffusions("X")[0].y1),
                      router.Pin("X", "sd", output_high.diffusions("X")[0].y0)),
        router.Column(x[1], router.Pin("N1", "gate", gates_low[("N1", x[1])].y1),
                      router.Pin("N1", "gate", gates_high[("N1", x[1])].y0)),
        router.Column(x[3], router.Pin("A", "gate", gates_low[("A", x[3])].y1),
                      router.Pin("A", "gate", through_low)),
        router.Column(x[4], router.Pin("N1", "sd", output_low.diffusions("N1")[0].y1),
                      router.Pin("N1", "sd", load_left.diffusions("N1")[0].y0)),
        router.Column(x[5], None, router.Pin("N2", "gate", gates_high[("N2", x[5])].y0)),
        router.Column(x[6], router.Pin("N2", "sd", pull_down.diffusions("N2")[0].y1), None),
        router.Column(x[7], router.Pin("AN", "gate", gates_low[("AN", x[7])].y1),
                      router.Pin("AN", "gate", through_low)),
        router.Column(x[9], None, router.Pin("N1", "gate", gates_high[("N1", x[9])].y0)),
        router.Column(x[10], None, router.Pin("N2", "sd", load_right.diffusions("N2")[0].y0)),
    ])

    # route the input and its complement between the tie row and the LV NMOS
    inverter_gate = inverter_low.gates()[0]
    routing = common.route(layout, "C2", template.CHANNELS["C2"][0], inverter_low.active[1], [
        router.Column(x[3], router.Pin("A", "gate", through_high), None),
        router.Column(x[7], router.Pin("AN", "gate", through_high), None),
        router.Column(x[9], None, router.Pin("AN", "sd", inverter_low.diffusions("AN")[0].y0)),
        router.Column(x[10], None, router.Pin("A", "gate", inverter_gate.y0)),
    ])

    # join the inverter's gates and drains
    common.route(layout, "C3", inverter_low.active[3], inverter_high.active[1], [
        router.Column(x[9], router.Pin("AN", "sd", inverter_low.diffusions("AN")[0].y1),
                      router.Pin("AN", "sd", inverter_high.diffusions("AN")[0].y0)),
        router.Column(x[10], router.Pin("A", "gate", inverter_low.gates()[0].y1),
                      router.Pin("A", "gate", inverter_high.gates()[0].y0)),
    ])

    # mark the pins: A on its trunk in C2, X on its straight column in C1
    trunk = next(shape for shape in routing.shapes if shape.layer == "Metal1" and shape.net == "A"
                 and shape.x1 - shape.x0 > 1.0)
    common.pin(layout, "A", trunk.x0, trunk.y0, trunk.x1, trunk.y1)
    drain_low, drain_high = output_low.diffusions("X")[0], output_high.diffusions("X")[0]
    common.pin(layout, "X", drain_low.x0, drain_low.y0, drain_low.x1, drain_high.y1)
    return layout
