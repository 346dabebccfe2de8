"""Cell template check."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from hustle import layers, library, rules, template

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2", "Metal2.pin",
    "Metal2.text", "Via1", "NWell", "pSD", "ThickGateOx", "prBoundary.boundary",
    "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim",
)
METAL1_LABEL_LAYERS = ("Metal1", "Metal1.pin", "Metal1.text")
LABEL_LAYERS = METAL1_LABEL_LAYERS + ("Metal2", "Metal2.pin", "Metal2.text")
RAILS = ((template.VSS_RAIL, "VSS"), (template.VDD_RAIL, "VDD"))
EDGE_BANDS = (
    ("NWell", (template.HV_NWELL, template.LV_NWELL)),
    ("ThickGateOx", (template.THICK_OXIDE,)),
    ("pSD", (template.SUBSTRATE_TIE_PSD, template.HV_PMOS_PSD, template.LV_PMOS_PSD)),
)
TIE_SUPPLIES = (
    (template.SUBSTRATE_TIE, "VSS", "Metal1"),
    (template.LV_NWELL_TIE, "VDD", "Metal1"),
    (template.HV_NWELL_TIE, "VDDH", "Metal2"),
)
JOIN_CHAIN = ("Activ", "Cont", "Metal1", "Via1", "Metal2")
RULE_NAMES = ("TGO.d", "Cnt.a", "Mn.b", "Mn.c", "Mn.c1", "V1.a", "V1.c", "V1.c1", "TM1.b", "Mim.b", "TV1.b")
SIDE_LAYERS = ("Metal1", "Metal2", "Via1", "Cont", "GatPoly", "Activ", "Via2", "Metal3", "Via3", "Metal4", "Via4",
               "Metal5")

# Layers above Metal2 that must keep half their own spacing from a side, so that two cells abut cleanly
WIDE_SIDE_LAYERS = (("TopMetal1", "TM1.b"), ("MIM", "Mim.b"), ("TopVia1", "TV1.b"), ("Vmim", "TV1.b"))

# Layers of a via stack, which must stay Mn.b clear of the VDDH stripe's y range
STACK_LAYERS = ("Via2", "Metal3", "Via3", "Metal4", "Via4", "TopVia1")

# device band by (thick oxide, in NWell, under pSD)
DEVICE_BANDS = {
    (True, False, False): template.HV_NMOS,
    (True, True, True): template.HV_PMOS,
    (False, False, False): template.LV_NMOS,
    (False, True, True): template.LV_PMOS,
}


class CellCheck:
    def __init__(self, layout, top, layer_map, kit_rules, tap):
        self.dbu = layout.dbu
        self.tap = tap
        self.kit_rules = kit_rules
        self.regions = {}
        self.texts = {}
        for name in LAYER_NAMES:
            number, datatype = layer_map[name]
            index = layout.find_layer(number, datatype)
            if index is None:
                self.regions[name] = db.Region()
                self.texts[name] = []
            else:
                self.regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
                self.texts[name] = list(db.Texts(top.begin_shapes_rec(index)).each())
        self.width = None

        # reach well past the drawing, so side zones and keep-out boxes see everything
        extent = top.bbox()
        margin = self.dbu_of(template.HEIGHT)
        self.low = min(extent.left, extent.bottom, 0) - margin
        self.high = max(extent.right, extent.top, self.dbu_of(template.HEIGHT)) + margin

    def dbu_of(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def span(self, box):
        return (f"x {self.um(box.left)} to {self.um(box.right)}, "
                f"y {self.um(box.bottom)} to {self.um(box.top)}")

    def band_box(self, band):
        return db.Box(0, self.dbu_of(band.y0), self.width, self.dbu_of(band.y1))

    def across(self, band):
        return db.Box(self.low, self.dbu_of(band.y0), self.high, self.dbu_of(band.y1))

    def ranges(self, pairs):
        if not pairs:
            return "nothing"
        return " and ".join(f"{self.um(low)} to {self.um(high)}" for low, high in pairs)

    def size(self):
        boundary = self.regions["prBoundary.boundary"]
        if boundary.is_empty():
            return ["no prBoundary.boundary box"]
        failures = []
        box = boundary.bbox()
        if boundary.count() != 1 or not list(boundary.each())[0].is_box():
            failures.append(f"prBoundary.boundary is not one box, it spans {self.span(box)}")
        height = self.dbu_of(template.HEIGHT)
        if box.left != 0 or box.bottom != 0 or box.top != height:
            failures.append(f"prBoundary.boundary spans {self.span(box)}, "
                            f"the template needs a box from (0, 0) to (W, {template.HEIGHT:.3f})")
        self.width = box.right
        if self.width <= 0:
            failures.append(f"prBoundary.boundary ends at x {self.um(self.width)}")
            self.width = None
            return failures
        site = self.dbu_of(template.SITE)
        sites = self.width // site
        if self.width % site:
            failures.append(f"width {self.um(self.width)} is not a whole number of "
                            f"{template.SITE:.3f} sites")
        elif sites < template.MIN_SITES:
            failures.append(f"width {self.um(self.width)} is {sites} site(s), "
                            f"fewer than {template.MIN_SITES}")
        return failures

    def rails(self):
        failures = []
        metal1 = self.regions["Metal1"]
        for band, net in RAILS:
            box = self.band_box(band)
            missing = db.Region(box) - metal1
            if not missing.is_empty():
                failures.append(f"{band.name} Metal1 must cover {self.span(box)}, "
                                f"it misses {self.span(missing.bbox())}")
            labels = [text for text in self.texts["Metal1.pin"]
                      if text.string == net and box.contains(db.Point(text.x, text.y))]
            if not labels:
                failures.append(f"no {net} label on Metal1.pin inside the {band.name}, "
                                f"y {band.y0:.3f} to {band.y1:.3f}")
            for name in METAL1_LABEL_LAYERS:
                for text in self.texts[name]:
                    if text.string in ("VSS", "VDD") and text.string != net \
                            and box.contains(db.Point(text.x, text.y)):
                        failures.append(f"{text.string} label on {name} at x {self.um(text.x)}, "
                                        f"y {self.um(text.y)} lies on the {band.name}")
        return failures

    def vddh(self):
        failures = []
        stripe = template.VDDH_STRIPE
        box = self.band_box(stripe)
        metal2 = self.regions["Metal2"]
        missing = db.Region(box) - metal2
        if not missing.is_empty():
            failures.append(f"{stripe.name} Metal2 must cover {self.span(box)}, "
                            f"it misses {self.span(missing.bbox())}")
        labels = [text for text in self.texts["Metal2.pin"]
                  if text.string == "VDDH" and box.contains(db.Point(text.x, text.y))]
        if not labels:
            failures.append(f"no VDDH label on Metal2.pin on the {stripe.name}, "
                            f"y {stripe.y0:.3f} to {stripe.y1:.3f}")

        # VDDH labels on Metal1 or on a rail
        rail_boxes = [(band, self.band_box(band)) for band, _ in RAILS]
        for name in LABEL_LAYERS:
            for text in self.texts[name]:
                if text.string != "VDDH":
                    continue
                point = db.Point(text.x, text.y)
                rails = [band.name for band, rail in rail_boxes if rail.contains(point)]
                if name in METAL1_LABEL_LAYERS or rails:
                    where = f", on the {rails[0]}" if rails else ""
                    failures.append(f"VDDH label on {name} at x {self.um(text.x)}, "
                                    f"y {self.um(text.y)}{where}")

        # VDDH-labelled Metal2 reaching a rail
        vddh_texts = db.Texts()
        for name in ("Metal2", "Metal2.pin", "Metal2.text"):
            for text in self.texts[name]:
                if text.string == "VDDH":
                    vddh_texts.insert(text)
        labelled = metal2.interacting(vddh_texts)
        for band, rail in rail_boxes:
            overlap = labelled & db.Region(rail)
            if not overlap.is_empty():
                failures.append(f"VDDH Metal2 lies on the {band.name} at {self.span(overlap.bbox())}")
        return failures

    def edges(self):
        failures = []
        for name, bands in EDGE_BANDS:
            expected = merge_ranges([(self.dbu_of(band.y0), self.dbu_of(band.y1)) for band in bands])
            region = self.regions[name]
            slices = [(0, db.Box(0, self.low, 1, self.high)),
                      (self.width, db.Box(self.width - 1, self.low, self.width, self.high))]
            if self.tap:
                reach = self.dbu_of(template.TAP_EXTENSION)
                slices += [(-reach, db.Box(-reach, self.low, 1 - reach, self.high)),
                           (self.width + reach, db.Box(self.width + reach - 1, self.low,
                                                       self.width + reach, self.high))]
            for x, slice_box in slices:
                found = sorted((polygon.bbox().bottom, polygon.bbox().top)
                               for polygon in (region & db.Region(slice_box)).merged().each())
                if found != expected:
                    failures.append(f"{name} at x = {self.um(x)} spans y {self.ranges(found)}, "
                                    f"the template {self.ranges(expected)}")
        return failures

    def ties(self):
        failures = []
        activ = self.regions["Activ"]
        nwell = self.regions["NWell"]
        psd = self.regions["pSD"]
        cont = self.regions["Cont"]

        # substrate and LV NWell strips
        for band, in_nwell in ((template.SUBSTRATE_TIE, False), (template.LV_NWELL_TIE, True)):
            box = self.band_box(band)
            missing = db.Region(box) - activ
            if not missing.is_empty():
                failures.append(f"{band.name} Activ must cover {self.span(box)}, "
                                f"it misses {self.span(missing.bbox())}")
            for polygon in activ.overlapping(db.Region(box)).each():
                strip = db.Region(polygon)
                bounds = polygon.bbox()
                problems = []
                if bounds.bottom < box.bottom or bounds.top > box.top:
                    problems.append(f"reaches y {self.um(bounds.bottom)} to {self.um(bounds.top)}")
                if in_nwell and not (strip - nwell).is_empty():
                    problems.append("is not inside NWell")
                if not in_nwell and not (strip & nwell).is_empty():
                    problems.append("overlaps NWell")
                if in_nwell and not (strip & psd).is_empty():
                    problems.append("overlaps pSD")
                if not in_nwell and not (strip - psd).is_empty():
                    problems.append("is not under pSD")
                if cont.inside(strip).is_empty():
                    problems.append("holds no Cont")
                if problems:
                    failures.append(f"{band.name} at {self.span(bounds)} " + ", ".join(problems))

        # HV NWell ties
        band = template.HV_NWELL_TIE
        candidates = activ.overlapping(db.Region(self.across(band)))
        if candidates.is_empty():
            failures.append(f"no HV NWell tie, no Activ in the {band.name} band "
                            f"y {band.y0:.3f} to {band.y1:.3f}")
        least_width = self.dbu_of(template.HV_TIE_MIN_WIDTH)
        for polygon in candidates.each():
            island = db.Region(polygon)
            bounds = polygon.bbox()
            problems = []
            if bounds.bottom < self.dbu_of(band.y0) or bounds.top > self.dbu_of(band.y1):
                problems.append(f"reaches y {self.um(bounds.bottom)} to {self.um(bounds.top)}, "
                                f"outside the band y {band.y0:.3f} to {band.y1:.3f}")
            if not (island - nwell).is_empty():
                problems.append("is not inside the HV NWell")
            if not (island & psd).is_empty():
                problems.append("overlaps pSD")
            if bounds.width() < least_width:
                problems.append(f"is {self.um(bounds.width())} wide, "
                                f"less than {template.HV_TIE_MIN_WIDTH:.3f}")
            if cont.inside(island).is_empty():
                problems.append("holds no Cont")
            if problems:
                failures.append(f"HV NWell tie at {self.span(bounds)} " + ", ".join(problems))
        if self.tap:
            failures += self.tap_inset(candidates, "HV NWell tie", template.TAP_HV_TIE_INSET)
        return failures

    def joins(self):
        """Each tie reaches its own supply's pin through Cont, Metal1, Via1 and Metal2."""
        failures = []
        ties = self.regions["Activ"].overlapping(
            db.Region(self.across(template.SUBSTRATE_TIE)) + db.Region(self.across(template.LV_NWELL_TIE))
            + db.Region(self.across(template.HV_NWELL_TIE)))
        for band, net, metal in TIE_SUPPLIES:
            target = self.pin_metal(net, metal)
            if target.is_empty():
                failures.append(f"no {net} pin on {metal} for the {band.name} to reach")
                continue
            for polygon in ties.overlapping(db.Region(self.across(band))).each():
                reached = self.reach(db.Region(polygon))
                if reached[metal].interacting(target).is_empty():
                    layers_reached = [name for name in JOIN_CHAIN[1:] if not reached[name].is_empty()]
                    failures.append(f"{band.name} at {self.span(polygon.bbox())} does not reach the {net} pin on "
                                    f"{metal}; it reaches {', '.join(layers_reached) or 'nothing'}")
        return failures

    def pin_metal(self, net, metal):
        labels = db.Texts()
        for name in (metal + ".pin", metal + ".text"):
            for text in self.texts[name]:
                if text.string == net:
                    labels.insert(text)
        return self.regions[metal].interacting(labels)

    def reach(self, start):
        """Shapes joined to a tie's Activ, layer by layer, until nothing more is added."""
        reached = {name: db.Region() for name in JOIN_CHAIN}
        reached["Activ"] = start
        grown = True
        while grown:
            grown = False
            for lower, upper in zip(JOIN_CHAIN, JOIN_CHAIN[1:]):
                for source, target in ((lower, upper), (upper, lower)):
                    if target == "Activ":
                        continue
                    more = self.regions[target].overlapping(reached[source]) - reached[target]
                    if not more.is_empty():
                        reached[target] = (reached[target] + more).merged()
                        grown = True
        return reached

    def strip_contacts(self):
        """A contact at the middle of every site in both tie strips."""
        failures = []
        half = self.dbu_of(self.kit_rules["Cnt.a"] / 2)
        site = self.dbu_of(template.SITE)
        for band in (template.SUBSTRATE_TIE, template.LV_NWELL_TIE):
            middle = self.dbu_of((band.y0 + band.y1) / 2)
            missing = []
            for index in range(self.width // site):
                centre = self.dbu_of(template.TIE_CONTACT_OFFSET) + index * site
                contact = db.Region(db.Box(centre - half, middle - half, centre + half, middle + half))
                if not (contact - self.regions["Cont"]).is_empty():
                    missing.append(self.um(centre))
            if missing:
                failures.append(f"{band.name} has no contact at the middle of the site at x "
                                f"{', '.join(missing)}, y {self.um(middle)}")
        return failures

    def tap_inset(self, region, what, inset):
        failures = []
        for polygon in region.each():
            bounds = polygon.bbox()
            for side, distance in ((0, bounds.left), (self.width, self.width - bounds.right)):
                if distance < self.dbu_of(inset):
                    failures.append(f"TAP {what} at {self.span(bounds)} is {self.um(distance)} "
                                    f"from x = {self.um(side)}, its inset is {inset:.3f}")
        return failures

    def sides(self):
        failures = []
        clearance = self.dbu_of(template.SIDE_CLEARANCE)
        keep = {
            "Metal1": db.Region(self.across(template.VSS_RAIL)) + db.Region(self.across(template.VDD_RAIL)),
            "Metal2": db.Region(self.across(template.VDDH_STRIPE)),
            "Activ": (db.Region(self.across(template.SUBSTRATE_TIE))
                      + db.Region(self.across(template.LV_NWELL_TIE))),
        }
        zones = (
            (0, db.Box(self.low, self.low, clearance, self.high), lambda box: box.left),
            (self.width, db.Box(self.width - clearance, self.low, self.high, self.high),
             lambda box: self.width - box.right),
        )
        for name in SIDE_LAYERS:
            others = self.regions[name] - keep.get(name, db.Region())
            for side, zone, distance in zones:
                near = [polygon.bbox() for polygon in others.overlapping(db.Region(zone)).each()]
                if not near:
                    continue
                nearest = min(near, key=distance)
                failures.append(f"{name} at {self.span(nearest)} is {self.um(distance(nearest))} "
                                f"from x = {self.um(side)}, closer than {template.SIDE_CLEARANCE:.3f}")
        return failures

    def upper_sides(self):
        """Plates and their vias keep half their layer's spacing from each side."""
        failures = []
        for name, rule in WIDE_SIDE_LAYERS:
            clearance = self.kit_rules[rule] / 2
            reach = self.dbu_of(clearance)
            for polygon in self.regions[name].each():
                box = polygon.bbox()
                for side, distance in ((0, box.left), (self.width, self.width - box.right)):
                    if distance < reach:
                        failures.append(f"{name} at {self.span(box)} is {self.um(distance)} from x = {self.um(side)}, "
                                        f"closer than half of {rule}, {clearance:.3f}")
        return failures

    def stacks(self):
        """Via stacks, and Metal2 that is not the VDDH stripe's, keep Mn.b clear of the stripe's y range."""
        failures = []
        stripe = template.VDDH_STRIPE
        space = self.kit_rules["Mn.b"]
        keep_out = db.Region(db.Box(self.low, self.dbu_of(stripe.y0 - space) + 1, self.high,
                                    self.dbu_of(stripe.y1 + space) - 1))
        metal2 = self.regions["Metal2"] - self.regions["Metal2"].interacting(db.Region(self.across(stripe)))
        for name, region in [("Metal2", metal2)] + [(name, self.regions[name]) for name in STACK_LAYERS]:
            for polygon in region.interacting(keep_out).each():
                failures.append(f"{name} at {self.span(polygon.bbox())} is within Mn.b {space:.3f} of the "
                                f"{stripe.name}'s y range, {stripe.y0:.2f} to {stripe.y1:.2f}")
        return failures

    def labels(self, ports):
        failures = []
        for port in ports:
            purposes = [metal for metal in ("Metal1", "Metal2")
                        if all(any(text.string == port for text in self.texts[f"{metal}.{purpose}"])
                               for purpose in ("pin", "text"))]
            if not purposes:
                found = [name for name in LABEL_LAYERS if any(text.string == port for text in self.texts[name])]
                failures.append(f"port {port} is not labelled on both the pin and the text purpose of one metal, "
                                f"only on {', '.join(found) or 'no layer'}")

        # every label on a pin shape of its own metal, and naming a port
        for metal in ("Metal1", "Metal2"):
            pin_shapes = self.regions[metal + ".pin"]
            for name in (metal + ".pin", metal + ".text"):
                for text in self.texts[name]:
                    where = f"{text.string} label on {name} at x {self.um(text.x)}, y {self.um(text.y)}"
                    if text.string not in ports:
                        failures.append(f"{where} names no port of the cell")
                    elif pin_shapes.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))) \
                            .is_empty():
                        failures.append(f"{where} sits on no {metal}.pin shape")
        return failures

    def pins(self, signals):
        failures = []
        metal1 = self.regions["Metal1"]
        metal2 = self.regions["Metal2"]
        space = self.dbu_of(self.kit_rules["Mn.b"])
        side = self.dbu_of(template.SIDE_CLEARANCE)
        xs = template.metal2_tracks(self.width * self.dbu)
        ys = [round(index * template.TRACK, 3) for index in range(template.TRACKS + 1)]

        def box(values):
            return db.Box(*(self.dbu_of(value) for value in values))

        def pad_clear(x, y):
            for long_axis in ("x", "y"):
                pad = box(template.via1_pad(x, y, long_axis))
                if pad.left < side or pad.right > self.width - side:
                    continue
                region = db.Region(pad)
                if (region & metal2).is_empty() and region.separation_check(metal2, space).is_empty():
                    return True
            return False

        for signal in signals:
            labels = db.Texts()
            for name in ("Metal1.pin", "Metal1.text"):
                for text in self.texts[name]:
                    if text.string == signal:
                        labels.insert(text)
            pin = self.regions["Metal1.pin"].interacting(labels) & metal1
            if pin.is_empty():
                failures.append(f"signal pin {signal} has no Metal1 pin shape over Metal1")
                continue
            fitting = [(x, y) for x in xs for y in ys
                       if any((db.Region(box(template.via1_enclosure(x, y, long_axis))) - pin).is_empty()
                              for long_axis in ("x", "y"))]
            where = f"signal pin {signal} at {self.span(pin.bbox())}"
            if not fitting:
                failures.append(f"{where} holds no Via1 place: no Via1 centred on a Metal2 track and a Metal1 "
                                f"track has its Metal1 enclosure (V1.c, V1.c1) inside the pin")
            elif not any(pad_clear(x, y) for x, y in fitting):
                places = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in fitting[:3])
                more = f" and {len(fitting) - 3} more" if len(fitting) > 3 else ""
                failures.append(f"{where} holds no Via1 place: the Metal2 pad of the Via1 at {places}{more} comes "
                                f"closer than Mn.b {self.kit_rules['Mn.b']:.3f} to other Metal2 or closer than "
                                f"{template.SIDE_CLEARANCE:.3f} to a side")
        return failures

    def thick_oxide(self):
        oxide = self.regions["ThickGateOx"]
        if oxide.is_empty():
            return ["no ThickGateOx"]
        failures = []
        edge = self.dbu_of(template.THICK_OXIDE.y1)
        top = oxide.bbox().top
        if top != edge:
            failures.append(f"ThickGateOx reaches y {self.um(top)}, "
                            f"its upper edge belongs at {template.THICK_OXIDE.y1:.3f}")
        missing = db.Region(db.Box(0, edge - 1, self.width, edge)) - oxide
        if not missing.is_empty():
            failures.append(f"ThickGateOx stops short of y {template.THICK_OXIDE.y1:.3f} "
                            f"at x {self.um(missing.bbox().left)} to {self.um(missing.bbox().right)}")

        # Activ straddling the oxide edge has no defined distance, so it fails on its own
        activ = self.regions["Activ"]
        for polygon in activ.overlapping(oxide).not_inside(oxide).each():
            failures.append(f"Activ at {self.span(polygon.bbox())} crosses the ThickGateOx edge")

        # TGO.d to Activ outside the oxide
        outside = activ.not_overlapping(oxide)
        limit = self.kit_rules["TGO.d"]
        pairs = list(oxide.separation_check(outside, self.dbu_of(limit)).each())
        if pairs:
            closest = min(pairs, key=lambda pair: pair.distance())
            count = outside.interacting(db.Edges([pair.second for pair in pairs])).count()
            nearest = outside.interacting(db.Edges([closest.second])).bbox()
            failures.append(f"{count} Activ shape(s) closer to ThickGateOx than TGO.d {limit:.3f}, "
                            f"the closest {self.um(closest.distance())} at {self.span(nearest)}")
        return failures

    def devices(self):
        failures = []
        activ = self.regions["Activ"]
        layers_of = (("ThickGateOx", "thick oxide"), ("NWell", "NWell"), ("pSD", "pSD"))
        for polygon in activ.overlapping(self.regions["GatPoly"]).each():
            device = db.Region(polygon)
            bounds = polygon.bbox()
            key = []
            for name, _ in layers_of:
                cover = self.regions[name]
                if (device - cover).is_empty():
                    key.append(True)
                elif (device & cover).is_empty():
                    key.append(False)
                else:
                    key.append(None)
            partial = [words for (_, words), state in zip(layers_of, key) if state is None]
            if partial:
                failures.append(f"MOS Activ at {self.span(bounds)} is only partly under "
                                + " and ".join(partial))
                continue
            band = DEVICE_BANDS.get(tuple(key))
            if band is None:
                oxide, well, implant = key
                failures.append(
                    f"MOS Activ at {self.span(bounds)} is {'thick' if oxide else 'thin'} oxide, "
                    f"{'in' if well else 'outside'} NWell and {'with' if implant else 'without'} pSD, "
                    f"which fits no device band")
            elif bounds.bottom < self.dbu_of(band.y0) or bounds.top > self.dbu_of(band.y1):
                failures.append(f"{band.name} Activ at {self.span(bounds)} leaves its band "
                                f"y {band.y0:.3f} to {band.y1:.3f}")
        return failures


def merge_ranges(pairs):
    merged = []
    for low, high in sorted(pairs):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def check(path, tap=None):
    """Return one line per broken template item of the cell in path, empty if it passes."""
    path = Path(path)
    name = path.stem

    # fail early on a missing layer or rule
    try:
        layer_map = layers.get()
        kit_rules = rules.get()
        [layer_map[layer] for layer in LAYER_NAMES]
        [kit_rules[rule] for rule in RULE_NAMES]
    except (layers.LayerError, rules.RuleError) as error:
        return [f"{name}: kit: {error}"]

    # read the file
    if not path.is_file():
        return [f"{name}: file: {path} does not exist"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{name}: file: {path} cannot be read: {str(error).strip()}"]
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        return [f"{name}: file: {path} has {len(tops)} top cells ({names}), it must have one"]
    if tops[0].name != name:
        return [f"{name}: file: the top cell is {tops[0].name}, it must be named like the file"]

    # find the cell's ports and whether it ends rows
    failures = []
    try:
        known = library.get(name)
    except KeyError:
        known = None
        failures.append(f"{name}: library: no cell {name} in the library, so it is checked as a row cell "
                        f"with no ports, labels or pins")
    if tap is None:
        tap = known is not None and known.kind == "tap"

    cell = CellCheck(layout, tops[0], layer_map, kit_rules, tap)
    failures += [f"{name}: size: {line}" for line in cell.size()]
    if cell.width is None:
        return failures + [f"{name}: size: without a boundary width no other item is checked"]
    items = [
        ("rails", cell.rails), ("VDDH", cell.vddh), ("edges", cell.edges), ("ties", cell.ties),
        ("tie joins", cell.joins), ("tie contacts", cell.strip_contacts), ("sides", cell.sides),
        ("upper sides", cell.upper_sides), ("stacks", cell.stacks), ("thick oxide", cell.thick_oxide),
        ("devices", cell.devices),
    ]
    if known is not None:
        items += [("labels", lambda: cell.labels(known.ports)),
                  ("pins", lambda: cell.pins([pin.name for pin in known.pins]))]
    for item, method in items:
        failures += [f"{name}: {item}: {line}" for line in method()]
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hustle.template_check",
                                     description="Hold cell GDS files to the HUSTLE cell template.")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS, named like its top cell")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        try:
            failures = check(path)
        except Exception as error:
            failures = [f"{path.stem}: check: stopped with {type(error).__name__}: {error}"]
        if failures:
            failed += 1
            print(f"{path.stem}: FAIL", flush=True)
            for line in failures:
                print(f"  {line}", flush=True)
        else:
            print(f"{path.stem}: PASS", flush=True)
    print(f"{len(arguments.gds) - failed} of {len(arguments.gds)} cells pass the template")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
