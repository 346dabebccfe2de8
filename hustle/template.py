"""HUSTLE cell template."""

from dataclasses import dataclass

from hustle import rules
from hustle.primitives import mos, ties

# Grid and site
TRACK = 0.42
TRACKS = 22
HEIGHT = round(TRACKS * TRACK, 3)
SITE = 0.48
SITE_NAME = "HustleSite"
MIN_SITES = 2
METAL2_PITCH = 0.48
METAL2_OFFSET = 0.24

# Keep inner metal this far from a cell's side, half of Metal2's spacing rounded up to the grid.
SIDE_CLEARANCE = 0.11

# Tie contacts sit at the middle of every site, so rows above and below meet contact on contact.
TIE_CONTACT_PITCH = SITE
TIE_CONTACT_OFFSET = SITE / 2

# Only TAP ends a row. Its wells, oxide and implants reach past its sides, so the tie
# strips that run to its sides keep their enclosures at a row end.
TAP_EXTENSION = 0.27
TAP_HV_TIE_INSET = 0.62


@dataclass(frozen=True)
class Band:
    name: str
    layer: str
    y0: float
    y1: float
    note: str = ""
    device: tuple = None
    grows: str = None

    @property
    def finger(self):
        """The widest finger that a device band holds."""
        return round(self.y1 - self.y0, 3)

    @property
    def edge(self):
        """Where a device band's strips start: its lower edge if they grow up, else its upper edge."""
        return self.y0 if self.grows == "up" else self.y1

    @property
    def align(self):
        return "bottom" if self.grows == "up" else "top"

    @property
    def remark(self):
        if self.device is None:
            return self.note
        side = "lower" if self.grows == "up" else "upper"
        return f"up to {self.finger:.2f} a finger, from the {side} edge"


VSS_RAIL = Band("VSS rail", "Metal1", -0.22, 0.22)
SUBSTRATE_TIE = Band("substrate tie strip", "Activ", -0.15, 0.15, "with pSD")
SUBSTRATE_TIE_PSD = Band("substrate tie implant", "pSD", -0.18, 0.18)
THICK_OXIDE = Band("thick-oxide band", "ThickGateOx", -0.42, 5.34)
HV_NMOS = Band("HV NMOS", "Activ", 0.58, 1.58, device=("nmos", "hv"), grows="up")
HV_NWELL = Band("HV NWell (VDDH)", "NWell", 2.20, 5.37)
HV_PMOS = Band("HV PMOS", "Activ", 2.82, 4.02, device=("pmos", "hv"), grows="down")
HV_PMOS_PSD = Band("HV PMOS implant", "pSD", 2.42, 4.42)
HV_NWELL_TIE = Band("HV NWell ties", "Activ", 4.45, 4.75, "local islands at least 0.42 wide")
VDDH_STRIPE = Band("VDDH stripe", "Metal2", 4.42, 4.82)
LV_NMOS = Band("LV NMOS", "Activ", 5.68, 6.68, device=("nmos", "lv"), grows="up")
LV_NWELL = Band("LV NWell (VDD)", "NWell", 7.17, 9.63, "continues into the row above")
LV_PMOS = Band("LV PMOS", "Activ", 7.48, 8.48, device=("pmos", "lv"), grows="up")
LV_PMOS_PSD = Band("LV PMOS implant", "pSD", 7.18, 9.06)
LV_NWELL_TIE = Band("LV NWell tie strip", "Activ", 9.09, 9.39)
VDD_RAIL = Band("VDD rail", "Metal1", 9.02, 9.46)

BANDS = [
    VSS_RAIL, SUBSTRATE_TIE, SUBSTRATE_TIE_PSD, THICK_OXIDE, HV_NMOS, HV_NWELL, HV_PMOS,
    HV_PMOS_PSD, HV_NWELL_TIE, VDDH_STRIPE, LV_NMOS, LV_NWELL, LV_PMOS, LV_PMOS_PSD,
    LV_NWELL_TIE, VDD_RAIL,
]

HV_TIE_MIN_WIDTH = 0.42
DEVICE_BANDS = {mos.MODEL[band.device]: band for band in (HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS)}

# Channels for intra-cell wiring, between the device bands
CHANNELS = {
    "C1": (HV_NMOS.y1, HV_PMOS.y0),
    "C2": (HV_NWELL_TIE.y1, LV_NMOS.y0),
    "C3": (LV_NMOS.y1, LV_PMOS.y0),
}


def edge_rules():
    """Each band edge, the kit rule it meets, and the distance drawn."""
    edges = [
        ("NW.b1", "HV NWell to LV NWell", LV_NWELL.y0 - HV_NWELL.y1),
        ("NW.c1", "HV NWell below the HV PMOS", HV_PMOS.y0 - HV_NWELL.y0),
        ("NW.d1", "HV NWell to the HV NMOS", HV_NWELL.y0 - HV_NMOS.y1),
        ("NW.e1", "HV NWell above the HV ties", HV_NWELL.y1 - HV_NWELL_TIE.y1),
        ("NW.c", "LV NWell below the LV PMOS", LV_PMOS.y0 - LV_NWELL.y0),
        ("NW.d", "HV NWell to the LV NMOS", LV_NMOS.y0 - HV_NWELL.y1),
        ("NW.d", "LV NWell to the LV NMOS", LV_NWELL.y0 - LV_NMOS.y1),
        ("NW.e", "LV NWell above the LV tie strip", LV_NWELL.y1 - LV_NWELL_TIE.y1),
        ("NW.e", "LV NWell beyond TAP's sides", TAP_EXTENSION),
        ("NW.e1", "HV ties inside TAP's sides", TAP_HV_TIE_INSET),
        ("TGO.a", "ThickGateOx beyond the substrate tie", SUBSTRATE_TIE.y0 - THICK_OXIDE.y0),
        ("TGO.a", "ThickGateOx beyond the HV ties", THICK_OXIDE.y1 - HV_NWELL_TIE.y1),
        ("TGO.a", "ThickGateOx beyond TAP's sides", TAP_EXTENSION),
        ("TGO.b", "ThickGateOx to the LV NMOS", LV_NMOS.y0 - THICK_OXIDE.y1),
        ("TGO.d", "ThickGateOx to an LV NMOS gate", LV_NMOS.y0 - THICK_OXIDE.y1),
        ("TGO.e", "ThickGateOx to the next row's", 2 * (HEIGHT - THICK_OXIDE.y1)),
        ("pSD.c1", "pSD beyond the substrate tie", SUBSTRATE_TIE.y0 - SUBSTRATE_TIE_PSD.y0),
        ("pSD.c1", "pSD beyond TAP's sides", TAP_EXTENSION),
        ("pSD.i1", "pSD around an HV PMOS gate, below", HV_PMOS.y0 - HV_PMOS_PSD.y0),
        ("pSD.i1", "pSD around an HV PMOS gate, above", HV_PMOS_PSD.y1 - HV_PMOS.y1),
        ("pSD.j1", "pSD to an HV NMOS gate", HV_NMOS.y0 - SUBSTRATE_TIE_PSD.y1),
        ("pSD.d1", "HV PMOS pSD to the HV ties", HV_NWELL_TIE.y0 - HV_PMOS_PSD.y1),
        ("pSD.i", "pSD around an LV PMOS gate, below", LV_PMOS.y0 - LV_PMOS_PSD.y0),
        ("pSD.i", "pSD around an LV PMOS gate, above", LV_PMOS_PSD.y1 - LV_PMOS.y1),
        ("pSD.j", "LV PMOS pSD to an LV NMOS gate", LV_PMOS_PSD.y0 - LV_NMOS.y1),
        ("pSD.d1", "LV PMOS pSD to the LV tie strip", LV_NWELL_TIE.y0 - LV_PMOS_PSD.y1),
        ("Act.b", "HV NMOS to the substrate tie", HV_NMOS.y0 - SUBSTRATE_TIE.y1),
        ("Act.b", "LV PMOS to the LV tie strip", LV_NWELL_TIE.y0 - LV_PMOS.y1),
        ("Act.d", "the smallest HV tie", HV_TIE_MIN_WIDTH * (HV_NWELL_TIE.y1 - HV_NWELL_TIE.y0)),
    ]
    return [(rule, what, round(drawn, 4)) for rule, what, drawn in edges]


def check_edges(kit_rules=None):
    """Return the edges that do not meet their rule, as (rule, what, drawn, needed)."""
    kit_rules = kit_rules or rules.get()
    return [(rule, what, drawn, kit_rules[rule])
            for rule, what, drawn in edge_rules() if drawn < kit_rules[rule] - 1e-9]


def metal2_tracks(cell_width):
    """x of every Metal2 track inside a cell."""
    count = int((cell_width - METAL2_OFFSET) // METAL2_PITCH + 1e-9) + 1
    return [round(METAL2_OFFSET + index * METAL2_PITCH, 3) for index in range(count)]


def via1_enclosure(x, y, long_axis):
    """Metal1 around a Via1 centred at (x, y), with the end cap V1.c1 along long_axis ('x' or 'y')."""
    kit_rules = rules.get()
    return _around(x, y, kit_rules["V1.a"] / 2, kit_rules["V1.c1"], kit_rules["V1.c"], long_axis)


def via1_pad(x, y, long_axis):
    """Metal2 over a Via1 centred at (x, y), with the end cap Mn.c1 along long_axis."""
    kit_rules = rules.get()
    return _around(x, y, kit_rules["V1.a"] / 2, kit_rules["Mn.c1"], kit_rules["Mn.c"], long_axis)


def _around(x, y, half, cap, side, long_axis):
    if long_axis not in ("x", "y"):
        raise ValueError(f"long_axis is 'x' or 'y', not {long_axis!r}")
    reach_x, reach_y = (half + cap, half + side) if long_axis == "x" else (half + side, half + cap)
    return (round(x - reach_x, 4), round(y - reach_y, 4), round(x + reach_x, 4), round(y + reach_y, 4))


def pin_level(y):
    """Whether a pin's Via1 at height y can have a Metal2 pad Mn.b clear of the VDDH stripe."""
    space = rules.get()["Mn.b"]
    for long_axis in ("x", "y"):
        _, low, _, high = via1_pad(0, y, long_axis)
        if high <= VDDH_STRIPE.y0 - space + 1e-9 or low >= VDDH_STRIPE.y1 + space - 1e-9:
            return True
    return False


def width(sites):
    if sites < MIN_SITES or sites != int(sites):
        raise ValueError(f"a cell is a whole number of sites, at least {MIN_SITES}: {sites}")
    return round(sites * SITE, 3)


def tie_contact_xs(x0, x1):
    """Centres of tie contacts on the site grid that fit between x0 and x1."""
    enclosure = rules.get()["Cnt.c"]
    half = rules.get()["Cnt.a"] / 2
    centres = []
    centre = TIE_CONTACT_OFFSET
    while centre + half + enclosure <= x1 + 1e-9:
        if centre - half - enclosure >= x0 - 1e-9:
            centres.append(round(centre, 3))
        centre += TIE_CONTACT_PITCH
    return centres


def draw_frame(layout, tap=False):
    """Draw rails, wells, implants, tie strips, the VDDH stripe and the boundary."""
    cell_width = layout.width

    # boundary and supplies
    layout.add("prBoundary.boundary", 0, 0, cell_width, HEIGHT)
    for band, net in ((VSS_RAIL, "VSS"), (VDD_RAIL, "VDD")):
        layout.port("Metal1", net, (0, band.y0, cell_width, band.y1))
    layout.port("Metal2", "VDDH", (0, VDDH_STRIPE.y0, cell_width, VDDH_STRIPE.y1))

    # wells, oxide and implants
    reach = TAP_EXTENSION if tap else 0.0
    for band in (THICK_OXIDE, HV_NWELL, LV_NWELL, SUBSTRATE_TIE_PSD, HV_PMOS_PSD, LV_PMOS_PSD):
        layout.add(band.layer, -reach, band.y0, cell_width + reach, band.y1)

    # tie strips under the rails
    for band, net in ((SUBSTRATE_TIE, "VSS"), (LV_NWELL_TIE, "VDD")):
        ties.strip(layout, 0, cell_width, band.y0, band.y1, net, tie_contact_xs(0, cell_width))


def draw_hv_tie(layout, x0, x1):
    """Draw an HV NWell tie island from x0 to x1, joined to the VDDH stripe."""
    if x1 - x0 < HV_TIE_MIN_WIDTH - 1e-9:
        raise ValueError(f"HV tie at {x0} is {x1 - x0:.3f} wide, less than {HV_TIE_MIN_WIDTH}")
    return ties.island(layout, x0, x1, HV_NWELL_TIE.y0, HV_NWELL_TIE.y1, "VDDH", via=True)
