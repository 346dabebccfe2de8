"""Substrate (ptap1) and NWell (ntap1) ties."""

import math

from hustle import rules
from hustle.layout import GRID


def contact_row(layout, y, net, centres):
    """Place square contacts at the given x centres on one row."""
    contact = rules.get()["Cnt.a"]
    for centre in centres:
        layout.add("Cont", centre - contact / 2, y - contact / 2, centre + contact / 2, y + contact / 2, net)


def strip(layout, x0, x1, y0, y1, net, centres):
    """A tie strip of Activ from x0 to x1 with contacts at the given centres."""
    layout.add("Activ", x0, y0, x1, y1, net)
    contact_row(layout, (y0 + y1) / 2, net, centres)


def island(layout, x0, x1, y0, y1, net, via=False):
    """An NWell tie island with contacts, and with Via1 over each contact when via is set."""
    kit_rules = rules.get()
    contact = kit_rules["Cnt.a"]
    via_width = kit_rules["V1.a"]
    middle = (y0 + y1) / 2
    layout.add("Activ", x0, y0, x1, y1, net)

    # space contacts and vias evenly
    pitch = max(contact + kit_rules["Cnt.b"], via_width + kit_rules["V1.b"]) if via else contact + kit_rules["Cnt.b"]
    enclosure = kit_rules["Cnt.c"]
    count = max(1, int((x1 - x0 - 2 * enclosure - contact) // pitch) + 1)
    span = (count - 1) * pitch
    start = (x0 + x1) / 2 - span / 2
    centres = [start + index * pitch for index in range(count)]
    contact_row(layout, middle, net, centres)
    if not via:
        return centres
    for centre in centres:
        layout.add("Via1", centre - via_width / 2, middle - via_width / 2,
                   centre + via_width / 2, middle + via_width / 2, net)

    # cover contacts and vias with Metal1 of more than the minimum area
    endcap = kit_rules["V1.c1"]
    height = y1 - y0
    least = math.ceil(kit_rules["M1.d"] / height / GRID) * GRID + GRID
    extra = max(0.0, least - (span + via_width + 2 * endcap)) / 2
    layout.add("Metal1", start - via_width / 2 - endcap - extra, y0,
               start + span + via_width / 2 + endcap + extra, y1, net)
    return centres
