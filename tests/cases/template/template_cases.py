"""Template check cases."""

import klayout.db as db

from hustle import build, layers, library, rules, template
from hustle import layout as layout_module
from hustle.layout import Layout, Rect
from hustle.primitives import ties

STEP = layout_module.GRID

# Signal pins of the clean frames sit in channel C3, on every other Metal2 track
PIN_LEVEL = 17 * template.TRACK


def frame(name, sites=None, width=None, tap=False, hv_tie=True, pins=True):
    cell_width = template.SITE * sites if width is None else width
    cell = Layout(name, round(cell_width, 3), template.HEIGHT)
    template.draw_frame(cell, tap=tap)
    if hv_tie:
        if tap:
            template.draw_hv_tie(cell, template.TAP_HV_TIE_INSET, cell.width - template.TAP_HV_TIE_INSET)
        else:
            centre_tie(cell, template.HV_TIE_MIN_WIDTH)
    if pins and name in [known.name for known in library.CELLS]:
        tracks = template.metal2_tracks(cell.width)
        for index, pin in enumerate(library.get(name).pins):
            cell.port("Metal1", pin.name, template.via1_enclosure(tracks[2 * index], PIN_LEVEL, "y"))
    return cell


def centre_tie(cell, tie_width):
    x0 = layout_module.snap((cell.width - tie_width) / 2)
    template.draw_hv_tie(cell, x0, x0 + tie_width)


def replace(cell, layer, match, **changes):
    """Swap the one rect on layer that match accepts for a copy with changes."""
    found = [rect for rect in cell.rects if rect.layer == layer and match(rect)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} rects on {layer} match in {cell.name}")
    old = found[0]
    values = {key: getattr(old, key) for key in ("layer", "x0", "y0", "x1", "y1", "net")}
    values.update(changes)
    cell.rects[cell.rects.index(old)] = Rect(**values)
    return old


def on_band(band):
    return lambda rect: rect.y0 == band.y0 and rect.y1 == band.y1


def write(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


# clean cells

def clean(folder, name="FILL", sites=2):
    return write(frame(name, sites), folder)


def clean_tap(folder):
    return write(frame("TAP", 4, tap=True), folder)


# one limit just passed each

def rail_short(folder):
    cell = frame("FILL", 2)
    replace(cell, "Metal1", on_band(template.VSS_RAIL), x1=cell.width - STEP)
    return write(cell, folder)


def vss_rail_thin(folder):
    cell = frame("FILL", 2)
    replace(cell, "Metal1", on_band(template.VSS_RAIL), y1=template.VSS_RAIL.y1 - STEP)
    return write(cell, folder)


def oxide_high(folder):
    cell = frame("FILL", 2)
    replace(cell, "ThickGateOx", on_band(template.THICK_OXIDE), y1=template.THICK_OXIDE.y1 + STEP)
    return write(cell, folder)


def nwell_one_side(folder):
    cell = frame("FILL", 2)
    cell.add("NWell", cell.width - template.SITE, template.HV_NWELL.y1, cell.width, template.HV_NWELL.y1 + STEP)
    return write(cell, folder)


def one_site(folder):
    return write(frame("FILL", 1, hv_tie=False), folder)


def part_site(folder):
    return write(frame("FILL", width=template.SITE * 2 + STEP), folder)


def vddh_on_rail(folder):
    cell = frame("FILL", 2)
    cell.rects = [rect for rect in cell.rects if rect.layer not in ("Metal2", "Metal2.pin")]
    cell.labels = [label for label in cell.labels if label.text != "VDDH"]
    rail = template.VDD_RAIL
    cell.add("Metal1.pin", 0, rail.y0, cell.width, rail.y1, "VDDH")
    cell.label("Metal1.pin", "VDDH", cell.width / 4, (rail.y0 + rail.y1) / 2)
    return write(cell, folder)


def no_hv_tie(folder):
    return write(frame("FILL", 2, hv_tie=False), folder)


def hv_tie_narrow(folder):
    cell = frame("FILL", 2)
    band = template.HV_NWELL_TIE
    replace(cell, "Activ", on_band(band), x1=cell.width / 2 + template.HV_TIE_MIN_WIDTH / 2 - STEP)
    return write(cell, folder)


def tap_tie_near_side(folder):
    cell = frame("TAP", 4, tap=True, hv_tie=False)
    inset = template.TAP_HV_TIE_INSET
    template.draw_hv_tie(cell, inset - STEP, cell.width - inset)
    return write(cell, folder)


def metal1_near_side(folder, clearances=(template.SIDE_CLEARANCE - STEP,)):
    cell = frame("FILL3", 3)
    bottom = template.CHANNELS["C1"][0]
    for index, clearance in enumerate(clearances):
        y0 = bottom + 0.1 + index * 0.4
        cell.add("Metal1", clearance, y0, clearance + 0.16, y0 + 0.2)
    return write(cell, folder)


def activ_near_oxide(folder, gaps=None):
    cell = frame("FILL3", 3)
    limit = rules.get()["TGO.d"]
    gaps = (limit - STEP,) if gaps is None else gaps
    edge = template.THICK_OXIDE.y1
    for index, gap in enumerate(gaps):
        x0 = 0.3 + index * 0.45
        cell.add("Activ", x0, edge + gap, x0 + 0.3, edge + gap + 0.5)
    return write(cell, folder)


def hv_ties(folder, widths):
    """Two HV ties side by side, widths in drawing order."""
    cell = frame("LS_DCVSL_X1", 12, hv_tie=False)
    x0 = 1.0
    for tie_width in widths:
        ties.island(cell, x0, x0 + tie_width, template.HV_NWELL_TIE.y0, template.HV_NWELL_TIE.y1, "VDDH", via=True)
        x0 += 2.0
    return write(cell, folder)


def devices(folder, shift=None):
    """One finger in each device band, and one band's Activ moved by shift."""
    cell = frame("INV_LV_X1", 8)
    draw_devices(cell, shift)
    return write(cell, folder)


def draw_devices(cell, shift=None):
    overhang = rules.get()["Gat.c"]
    for index, band in enumerate((template.HV_NMOS, template.HV_PMOS, template.LV_NMOS, template.LV_PMOS)):
        y0, y1 = band.y0, band.y1
        if shift and shift[0] is band:
            y0, y1 = y0 + shift[1], y1 + shift[1]
        x0 = 0.4 + index * 0.9
        cell.add("Activ", x0, y0, x0 + 0.6, y1)
        cell.add("GatPoly", x0 + 0.22, y0 - overhang, x0 + 0.38, y1 + overhang)


def nmos_under_psd(folder):
    """The clean devices with pSD over the HV NMOS finger."""
    cell = frame("INV_LV_X1", 8)
    draw_devices(cell)
    finger = [rect for rect in cell.on("Activ") if rect.y0 == template.HV_NMOS.y0][0]
    cell.add("pSD", finger.x0 - 0.2, finger.y0 - 0.1, finger.x1 + 0.2, finger.y1 + 0.1)
    return write(cell, folder)


def tap_extension_short(folder):
    cell = frame("TAP", 4, tap=True)
    replace(cell, "pSD", on_band(template.SUBSTRATE_TIE_PSD), x0=-template.TAP_EXTENSION + STEP)
    return write(cell, folder)


def tie_strip_short(folder):
    cell = frame("FILL", 2)
    replace(cell, "Activ", on_band(template.LV_NWELL_TIE), x0=STEP)
    return write(cell, folder)


def no_strip_contacts(folder):
    cell = frame("FILL", 2)
    middle = (template.LV_NWELL_TIE.y0 + template.LV_NWELL_TIE.y1) / 2
    cell.rects = [rect for rect in cell.rects
                  if not (rect.layer == "Cont" and rect.y0 < middle < rect.y1)]
    return write(cell, folder)


def no_vss_label(folder):
    cell = frame("FILL", 2)
    cell.labels = [label for label in cell.labels if label.text != "VSS"]
    return write(cell, folder)


def boundary_high(folder):
    cell = frame("FILL", 2)
    replace(cell, "prBoundary.boundary", lambda rect: True, y1=template.HEIGHT + STEP)
    return write(cell, folder)


def no_boundary(folder):
    cell = frame("FILL", 2)
    cell.rects = [rect for rect in cell.rects if rect.layer != "prBoundary.boundary"]
    return write(cell, folder)


def label_on_vss_rail(folder, layer, text):
    cell = frame("FILL", 2)
    cell.label(layer, text, cell.width / 4, 0.0)
    return write(cell, folder)


def shape_near_side(folder, layer, right):
    cell = frame("FILL3", 3)
    clearance = template.SIDE_CLEARANCE - STEP
    x0 = cell.width - clearance - 0.2 if right else clearance
    y0 = template.CHANNELS["C1"][0] + 0.3
    cell.add(layer, x0, y0, x0 + 0.2, y0 + 0.2)
    return write(cell, folder)


def empty_top(folder):
    return write(Layout("FILL", 0.96, template.HEIGHT), folder)


def missing(folder):
    return folder / "FILL.gds"


def garbled(folder):
    path = folder / "FILL.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 8)
    return path


def truncated(folder):
    path = clean(folder)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def wrong_top(folder):
    path = write(frame("FILL3", 3), folder)
    return path.rename(folder / "FILL.gds")


# signal pins and labels

def shifter_with_pin(folder, box, blocker=None):
    """LS_DCVSL_X1's frame with A drawn as box (x0, y0, x1, y1) and, if given, a Metal2 blocker."""
    cell = frame("LS_DCVSL_X1", 13, pins=False)
    cell.port("Metal1", "A", box)
    tracks = template.metal2_tracks(cell.width)
    cell.port("Metal1", "X", template.via1_enclosure(tracks[1], 4 * template.TRACK, "y"))
    if blocker:
        cell.add("Metal2", *blocker)
    return write(cell, folder)


def pin_on_level(folder, level):
    """A on a Metal1 track of channel C2, as wide as a Via1's enclosure needs."""
    x = template.metal2_tracks(template.SITE * 13)[4]
    return shifter_with_pin(folder, template.via1_enclosure(x, level, "x"))


def pin_narrow(folder, width):
    """A a width-wide Metal1 strip along a Metal2 track, far from the VDDH stripe."""
    x = template.metal2_tracks(template.SITE * 13)[4]
    return shifter_with_pin(folder, (x - width / 2, 6.9, x + width / 2, 7.4))


def pin_beside_metal2(folder, space):
    """A exactly one Via1 enclosure on track 7.14, with Metal2 space from its narrowest pad to the right."""
    x = template.metal2_tracks(template.SITE * 13)[4]
    level = 17 * template.TRACK
    pad = template.via1_pad(x, level, "y")
    return shifter_with_pin(folder, template.via1_enclosure(x, level, "x"),
                            (pad[2] + space, level - 0.5, pad[2] + space + 0.3, level + 0.5))


def labels_changed(folder, drop=None, add=None):
    """INV_LV_X1's clean frame with the labels on one layer dropped or one label added."""
    cell = frame("INV_LV_X1", 3)
    if drop:
        cell.labels = [label for label in cell.labels if not (label.layer == drop[0] and label.text == drop[1])]
    if add:
        cell.label(*add)
    return write(cell, folder)


def pin_shape_dropped(folder, net):
    """INV_LV_X1's clean frame with the pin-purpose shape of one signal removed, its metal and labels kept."""
    cell = frame("INV_LV_X1", 3)
    cell.rects = [rect for rect in cell.rects if not (rect.layer == "Metal1.pin" and rect.net == net)]
    return write(cell, folder)


# edits of built cells

def built(folder, name):
    """A fresh copy of the cell as the generator builds it."""
    path = folder / f"{name}.gds"
    build.build(name).write_gds(path)
    return path


def erase(path, layer, keep=lambda box: False, near=None, band=None):
    """Delete from the GDS every shape on layer that overlaps a tie Activ of band, or the box near.

    Shapes for which keep(box in um) is true stay. Returns the number of shapes deleted.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*layers.get()[layer])
    if band is not None:
        activ = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.get()["Activ"])))
        across = db.DBox(-10, band.y0, 100, band.y1).to_itype(layout.dbu)
        zone = activ.overlapping(db.Region(across))
    else:
        zone = db.Region(db.DBox(*near).to_itype(layout.dbu))
    doomed = [shape for shape in top.shapes(index).each()
              if not shape.is_text() and not zone.overlapping(db.Region(shape.polygon)).is_empty()
              and not keep(shape.dbbox())]
    for shape in doomed:
        top.shapes(index).erase(shape)
    layout.write(str(path))
    return len(doomed)


def hv_tie_via_removed(folder, name):
    path = built(folder, name)
    assert erase(path, "Via1", band=template.HV_NWELL_TIE) > 0
    return path


def hv_tie_metal1_cut(folder, name):
    """The Metal1 that joins the HV tie's contacts to their Via1 removed."""
    path = built(folder, name)
    assert erase(path, "Metal1", band=template.HV_NWELL_TIE) == 1
    return path


def strip_contact_moved(folder, name, band, site, step=None):
    """One site's contact removed from a tie strip, or moved along it by step."""
    path = built(folder, name)
    middle = (band.y0 + band.y1) / 2
    x = template.TIE_CONTACT_OFFSET + site * template.SITE
    assert erase(path, "Cont", near=(x - 0.01, middle - 0.01, x + 0.01, middle + 0.01)) == 1
    if step is not None:
        half = rules.get()["Cnt.a"] / 2
        layout = db.Layout()
        layout.read(str(path))
        index = layout.find_layer(*layers.get()["Cont"])
        layout.top_cell().shapes(index).insert(db.DBox(x + step - half, middle - half, x + step + half, middle + half))
        layout.write(str(path))
    return path


def stack_near_stripe(folder, layer, gap, above=False):
    """A via stack's piece on layer, gap below (or above) the VDDH stripe's y range."""
    cell = frame("FILL", 20)
    stripe = template.VDDH_STRIPE
    y0 = stripe.y1 + gap if above else stripe.y0 - gap - 0.38
    cell.add(layer, 3.0, y0, 3.38, y0 + 0.38)
    return write(cell, folder)


def plate_near_side(folder, layer, distance, right=False, size=1.64):
    """A plate or via on layer, distance from one side of a 20-site cell, in channel C3."""
    cell = frame("FILL", 20)
    x0 = cell.width - distance - size if right else distance
    cell.add(layer, x0, 5.8, x0 + size, 5.8 + size)
    return write(cell, folder)
