"""MIM capacitors and the via stacks that reach their plates."""

import math
from dataclasses import dataclass

from hustle import rules

# metal below and above each via of a stack, from Metal1 up
STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"))


class CapError(Exception):
    pass


@dataclass(frozen=True)
class Plates:
    """Boxes of a drawn capacitor: its MIM, the least Metal5 bottom plate and the least TopMetal1 top plate."""
    mim: tuple
    bottom: tuple
    top: tuple


def pad_side():
    """Side of the square Metal2 to Metal4 pads of a stack, large enough for the metal area rule Mn.d."""
    kit_rules = rules.get()
    side = max(kit_rules["Vn.a"] + 2 * kit_rules["Mn.c1"], math.sqrt(kit_rules["Mn.d"]))
    return math.ceil(side / 0.01 - 1e-9) * 0.01


def least_size(width=None):
    """The narrowest capacitor and the least length on the 0.005 um grid that together meet MIM.a and MIM.f."""
    kit_rules = rules.get()
    least_width = kit_rules["Mim.a"]
    width = least_width if width is None else width
    if width < least_width - 1e-9:
        raise CapError(f"a MIM {width} um wide is narrower than MIM.a, {least_width} um")
    length = max(least_width, math.ceil(kit_rules["Mim.f"] / width / 0.005 - 1e-6) * 0.005)
    return round(width, 3), round(length, 3)


def check_size(name, width, length):
    kit_rules = rules.get()
    if min(width, length) < kit_rules["Mim.a"] - 1e-9:
        raise CapError(f"{name} is {width} by {length} um, narrower than MIM.a, {kit_rules['Mim.a']} um")
    if width * length < kit_rules["Mim.f"] - 1e-9:
        raise CapError(f"{name} is {width} by {length} um, {width * length:.4f} um2, less than MIM.f, "
                       f"{kit_rules['Mim.f']} um2")


def via_stack(layout, net, x, y, top_pad=True):
    """Draw Via1 to Via4 centred at (x, y), with a square pad on Metal2 to Metal4.

    The Metal1 below is the caller's. The Metal5 above is a pad of the same size unless top_pad is
    false, where a plate or an island of the caller's covers the Via4.
    """
    kit_rules = rules.get()
    via = kit_rules["Vn.a"] / 2
    half = pad_side() / 2
    for _, cut, upper in STACK:
        layout.add(cut, x - via, y - via, x + via, y + via, net)
        if upper != "Metal5" or top_pad:
            layout.add(upper, x - half, y - half, x + half, y + half, net)


def top_via(layout, net, x, y):
    """Draw a TopVia1 at (x, y) with its Metal5 island, and return the TopMetal1 box that encloses it."""
    kit_rules = rules.get()
    via = kit_rules["TV1.a"] / 2
    island = via + kit_rules["TV1.c"]
    reach = via + kit_rules["TV1.d"]
    layout.add("TopVia1", x - via, y - via, x + via, y + via, net)
    layout.add("Metal5", x - island, y - island, x + island, y + island, net)
    return (x - reach, y - reach, x + reach, y + reach)


def cap_cmim(layout, name, x0, y0, width, length, top, bottom):
    """Draw a cap_cmim's MIM at (x0, y0), its Vmim array and its Metal5 bottom plate.

    The top plate's TopMetal1 is left to the caller, which joins it to its via stack; the box it must
    at least cover is returned with the others.
    """
    check_size(name, width, length)
    kit_rules = rules.get()
    via = kit_rules["TV1.a"]
    inset = kit_rules["Mim.d"]
    enclosure = kit_rules["Mim.c"]
    reach = kit_rules["TV1.d"]
    x1, y1 = x0 + width, y0 + length
    layout.add("MIM", x0, y0, x1, y1)
    layout.add("Metal5", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure, bottom)

    # space the Vmim evenly, as many as fit at twice their own spacing
    pitch = via + 2 * kit_rules["TV1.b"]
    columns = _count(width - 2 * inset, via, pitch)
    rows = _count(length - 2 * inset, via, pitch)
    vias = []
    for row in range(rows):
        for column in range(columns):
            cx = x0 + width / 2 + (column - (columns - 1) / 2) * pitch
            cy = y0 + length / 2 + (row - (rows - 1) / 2) * pitch
            vias.append(layout.add("Vmim", cx - via / 2, cy - via / 2, cx + via / 2, cy + via / 2, top))
    top_box = (min(rect.x0 for rect in vias) - reach, min(rect.y0 for rect in vias) - reach,
               max(rect.x1 for rect in vias) + reach, max(rect.y1 for rect in vias) + reach)
    return Plates((x0, y0, x1, y1), (x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure), top_box)


def _count(room, via, pitch):
    if room < via - 1e-9:
        raise CapError(f"no Vmim fits in {room + 0} um")
    return int((room - via) // pitch + 1e-9) + 1
