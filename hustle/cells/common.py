"""Pieces shared by the cell generators."""

import math

from hustle import library, router, rules, schematic, template
from hustle.layout import Layout
from hustle.primitives.mos import draw_strip


class CellError(Exception):
    pass


def new_layout(name, tap=False):
    cell = library.get(name)
    layout = Layout(name, cell.width, template.HEIGHT)
    template.draw_frame(layout, tap=tap)
    return layout


def devices(name, folder=schematic.SCHEMATICS):
    """The schematic's devices of a cell, keyed by instance name."""
    _, found = schematic.read(name, folder)
    return found


def finger_width(device, limit):
    if device.width > limit + 1e-9:
        raise CellError(f"{device.name} has {device.width} um fingers, more than the band's {limit} um")
    return device.width


def widths(found):
    """Each device's finger width, refused where it is wider than its band holds."""
    result = {}
    for name, device in found.items():
        band = template.DEVICE_BANDS.get(device.model)
        if band is None:
            raise CellError(f"{name} is a {device.model}, which no device band holds")
        result[name] = finger_width(device, band.finger)
    return result


def strip(layout, band, slots, width=None):
    """Draw a MOS strip in a device band, growing from the band's own edge."""
    kind, flavour = band.device
    return draw_strip(layout, kind, flavour, width, slots, band.edge, band.align)


def begin(name, folder, fingers, flavour=None):
    """A cell's frame and the finger widths of its schematic's devices, held to the floorplan's fingers.

    With flavour ('hv' or 'lv'), every device must be of that oxide.
    """
    layout = new_layout(name)
    found = devices(name, folder) if folder else devices(name)
    check_fingers(name, found, fingers)
    if flavour is not None:
        for device_name, device in found.items():
            if not device.model.startswith(f"sg13_{flavour}"):
                raise CellError(f"{name}: {device_name} is {device.model}, the floorplan draws sg13_{flavour} devices")
    return layout, widths(found)


def check_fingers(name, found, fingers):
    """Refuse a schematic whose devices differ from the fingers that the floorplan draws."""
    for device, count in fingers.items():
        if device not in found:
            raise CellError(f"{name}: the schematic has no {device}")
        if found[device].fingers != count:
            raise CellError(f"{name}: {device} has {found[device].fingers} fingers, the floorplan draws {count}")


def pair(lower, upper, leave=(), add=None):
    """Router columns joining the terminals of the strips below and above a channel, by x.

    Supply terminals run to their rails and are left out, as are the (x, side) pairs in leave.
    add gives more pins as {x: (bottom, top)}, None on a side that takes none.
    """
    sides = {}
    for side, strips in (("bottom", lower), ("top", upper)):
        for terminal in (terminal for each in strips for terminal in each.terminals):
            if terminal.net in library.SUPPLIES or (terminal.x, side) in leave:
                continue
            edge = terminal.y1 if side == "bottom" else terminal.y0
            sides.setdefault(terminal.x, {})[side] = router.Pin(terminal.net, terminal.kind, edge)
    for x, (bottom, top) in (add or {}).items():
        for side, pin in (("bottom", bottom), ("top", top)):
            if pin is not None:
                if side in sides.get(x, {}):
                    raise CellError(f"a {side} pin at x = {x} is given twice")
                sides.setdefault(x, {})[side] = pin
    return [router.Column(x, pins.get("bottom"), pins.get("top")) for x, pins in sorted(sides.items())]


def to_rail(layout, terminal, net):
    """Run a diffusion strap straight to its supply: VSS down, VDD up, VDDH to the stripe."""
    kit_rules = rules.get()
    half = kit_rules["Cnt.a"] / 2
    x = terminal.x
    if net == "VSS":
        layout.add("Metal1", x - half, template.VSS_RAIL.y0, x + half, terminal.y1, net)
    elif net == "VDD":
        layout.add("Metal1", x - half, terminal.y0, x + half, template.VDD_RAIL.y1, net)
    elif net == "VDDH":
        via = kit_rules["V1.a"]
        side = kit_rules["V1.c"]
        endcap = kit_rules["V1.c1"]
        middle = (template.VDDH_STRIPE.y0 + template.VDDH_STRIPE.y1) / 2
        layout.add("Metal1", x - half, terminal.y0, x + half, middle, net)
        layout.add("Metal1", x - via / 2 - side, middle - via / 2 - endcap,
                   x + via / 2 + side, middle + via / 2 + endcap, net)
        layout.add("Via1", x - via / 2, middle - via / 2, x + via / 2, middle + via / 2, net)
    else:
        raise CellError(f"no rail for net {net}")


def levels(low, high):
    """Metal1 track heights (multiples of the track pitch) from low to high."""
    first = math.ceil(low / template.TRACK - 1e-9)
    last = math.floor(high / template.TRACK + 1e-9)
    return [round(index * template.TRACK, 3) for index in range(first, last + 1)]


def obstacles(layout):
    """Shapes already drawn that channel wiring must keep its distance from."""
    return [rect for rect in layout.rects if rect.layer in ("Activ", "Metal1", "GatPoly", "Cont")]


def route(layout, name, low, high, columns, pins=(), places=()):
    """Route one channel over the shapes drawn so far and add its wiring.

    Each net in pins gets a Via1 place on the channel's lowest level that can hold one. places are more
    router.Access entries, such as the foot of a via stack on a net's trunk.
    """
    channel_levels = levels(low, high)
    access = []
    if pins:
        usable = [level for level in channel_levels if template.pin_level(level)]
        if not usable:
            raise CellError(f"{name}: no level from {low} to {high} can hold a pin's Via1")
        xs = tuple(template.metal2_tracks(layout.width))
        access = [router.Access(net, usable[0], xs) for net in pins]
    channel = router.Channel(name, channel_levels, columns, obstacles(layout), access + list(places))
    routing = router.route(channel)
    router.draw(layout, routing)
    return routing


def pin_box(box, x, y, long_axis):
    """The smallest box holding box and a Via1's Metal1 enclosure at (x, y)."""
    enclosure = template.via1_enclosure(x, y, long_axis)
    return (min(box[0], enclosure[0]), min(box[1], enclosure[1]),
            max(box[2], enclosure[2]), max(box[3], enclosure[3]))
