"""MIM capacitors and the via stacks that reach their plates."""

import math
from dataclasses import dataclass

from hustle import rules
from hustle.layout import GRID

# metal below and above each via of a stack, from Metal1 up
STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"))


# layout grid in nm, on which every capacitor size must lie
GRID_NM = round(GRID * 1000)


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


def least_size(table=None):
    """The kit's least cap_cmim: w at cmim_minLW and the least l on the layout grid that gives MIM.f's area."""
    table = table or rules.get()
    width, area = table.size("cmim_minLW"), table["Mim.f"]
    if not width > 0 or not area > 0:
        raise CapError(f"the kit gives cmim_minLW {width} um and MIM.f {area} um2, so no capacitor fits")
    width_nm = -(-round(width * 1000) // GRID_NM) * GRID_NM
    length_nm = -(-round(area * 1e6) // width_nm)
    length_nm = max(-(-length_nm // GRID_NM) * GRID_NM, width_nm)
    check_size("the least capacitor", width_nm / 1000, length_nm / 1000, table)
    return width_nm / 1000, length_nm / 1000


def check_size(name, width, length, table=None):
    """Refuse a capacitor off the layout grid, narrower than MIM.a or smaller than MIM.f."""
    table = table or rules.get()
    width_nm, length_nm = round(width * 1000), round(length * 1000)
    if abs(width * 1000 - width_nm) > 1e-6 or abs(length * 1000 - length_nm) > 1e-6 \
            or width_nm % GRID_NM or length_nm % GRID_NM:
        raise CapError(f"{name} is {width:g} by {length:g} um, off the {GRID:g} um grid")
    if min(width_nm, length_nm) < round(table["Mim.a"] * 1000):
        raise CapError(f"{name} is {width:g} by {length:g} um, narrower than MIM.a, {table['Mim.a']:g} um")
    if width_nm * length_nm < round(table["Mim.f"] * 1e6):
        raise CapError(f"{name} is {width:g} by {length:g} um, {width * length:.4f} um2, less than MIM.f, "
                       f"{table['Mim.f']:g} um2")


def capacitance_ff(width, length, table=None):
    """A cap_cmim's capacitance from the kit's area and edge figures, in fF."""
    table = table or rules.get()
    area = table.quantity("cmim_caspec") * 1e3
    edge = table.quantity("cmim_cpspec") * 1e9
    return area * width * length + edge * 2 * (width + length)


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
