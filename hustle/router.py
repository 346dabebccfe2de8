"""Channel router for intra-cell wiring."""

import math
from dataclasses import dataclass, field

from hustle import rules, template
from hustle.layout import Rect, snap


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """Where a terminal meets the channel: a Metal1 strap ('sd') or a GatPoly line ('gate')."""
    net: str
    kind: str
    y: float


@dataclass
class Column:
    x: float
    bottom: Pin = None
    top: Pin = None


@dataclass(frozen=True)
class Access:
    """A net that needs a Via1 place at height y, or on its trunk where y is None, centred on one of the x positions."""
    net: str
    y: float
    xs: tuple


@dataclass
class Channel:
    name: str
    levels: list
    columns: list
    obstacles: list = field(default_factory=list)
    access: list = field(default_factory=list)


@dataclass
class Item:
    """A horizontal Metal1 trunk of one net (or part of one, after a dogleg)."""
    net: str
    columns: list
    part: int = 0
    level: int = None

    @property
    def name(self):
        return self.net if self.part == 0 else f"{self.net}.{self.part}"


@dataclass
class Routing:
    channel: Channel
    items: list
    shapes: list
    pads: dict = field(default_factory=dict)


class Geometry:
    """Wire sizes and spacings taken from the kit's rules."""

    def __init__(self):
        kit_rules = rules.get()
        self.contact = kit_rules["Cnt.a"]
        self.poly_enclosure = kit_rules["Cnt.d"]
        self.contact_to_active = kit_rules["Cnt.e"]
        self.metal_width = kit_rules["M1.a"]
        self.metal_space = kit_rules["M1.b"]
        self.metal_endcap = kit_rules["M1.c1"]
        self.metal_area = kit_rules["M1.d"]
        self.poly_width = kit_rules["Gat.a"]
        self.poly_space = kit_rules["Gat.b"]
        self.poly_to_active = kit_rules["Gat.d"]
        self.pad = self.contact + 2 * self.poly_enclosure

    def level_gap(self, both_pads):
        """Least distance between two levels at one column, with or without poly pads on both."""
        if both_pads:
            return self.pad + self.poly_space
        return self.metal_width + self.metal_space


def distance(first, second):
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def _nets(channel):
    """Map each net to its pins as (column index, side, pin)."""
    nets = {}
    for index, column in enumerate(channel.columns):
        for side in ("bottom", "top"):
            pin = getattr(column, side)
            if pin is None:
                continue
            if pin.kind not in ("sd", "gate"):
                raise RouteError(f"{channel.name}: pin of net {pin.net} has unknown kind {pin.kind}")
            nets.setdefault(pin.net, []).append((index, side, pin))
    return nets


def _needs_trunk(pins):
    """A net needs a trunk unless it is one column of two pins of the same kind."""
    columns = {index for index, _, _ in pins}
    if len(columns) > 1:
        return True
    kinds = {pin.kind for _, _, pin in pins}
    return len(pins) == 1 or len(kinds) > 1


def _items(nets, split):
    items = []
    for net, pins in sorted(nets.items()):
        if not _needs_trunk(pins):
            continue
        columns = sorted({index for index, _, _ in pins})
        if net in split and len(columns) > 2:
            for part, (left, right) in enumerate(zip(columns, columns[1:]), start=1):
                items.append(Item(net, [left, right], part))
        else:
            items.append(Item(net, columns))
    return items


def _covers(item, channel, index):
    x = channel.columns[index].x
    first = channel.columns[item.columns[0]].x
    last = channel.columns[item.columns[-1]].x
    return first <= x <= last


def _constraints(channel, items, geometry):
    """Return {(upper, lower): least distance} between items that share a column."""
    above = {}

    def need(upper, lower, gap):
        if upper is lower:
            return
        key = (id(upper), id(lower))
        above[key] = max(above.get(key, 0.0), gap)

    by_net = {}
    for item in items:
        by_net.setdefault(item.net, []).append(item)

    for index, column in enumerate(channel.columns):
        here = [item for item in items if index in item.columns]
        bottom, top = column.bottom, column.top

        # top pin above bottom pin
        if bottom and top and bottom.net != top.net:
            both_pads = bottom.kind == "gate" and top.kind == "gate"
            for upper in by_net.get(top.net, []):
                for lower in by_net.get(bottom.net, []):
                    if upper in here and lower in here:
                        need(upper, lower, geometry.level_gap(both_pads))

        # straps block what passes below or above them
        for pin, side in ((bottom, "bottom"), (top, "top")):
            if pin is None or pin.kind != "sd":
                continue
            owners = [item for item in by_net.get(pin.net, []) if item in here]
            if not owners:
                # a straight Metal1 column of a net with no trunk blocks every crossing
                for item in items:
                    if item.net != pin.net and _covers(item, channel, index):
                        raise RouteError(
                            f"{channel.name}: net {item.net} must cross the straight Metal1 of net "
                            f"{pin.net} at x = {column.x}")
                continue
            for item in items:
                if item.net == pin.net or not _covers(item, channel, index):
                    continue
                for owner in owners:
                    if side == "bottom":
                        need(item, owner, geometry.level_gap(False))
                    else:
                        need(owner, item, geometry.level_gap(False))
    return above


def _cycle(items, above):
    """Return the nets on a cycle of the constraint graph, or an empty list."""
    successors = {id(item): [] for item in items}
    for upper, lower in above:
        successors[upper].append(lower)
    names = {id(item): item.net for item in items}
    state = {}
    stack = []

    def visit(node):
        state[node] = "open"
        stack.append(node)
        for nxt in successors[node]:
            if state.get(nxt) == "open":
                return stack[stack.index(nxt):]
            if nxt not in state:
                found = visit(nxt)
                if found:
                    return found
        state[node] = "done"
        stack.pop()
        return None

    for item in items:
        if id(item) not in state:
            found = visit(id(item))
            if found:
                return sorted({names[node] for node in found})
    return []


def route(channel):
    """Assign every net of the channel a level and draw the wiring, or raise RouteError."""
    geometry = Geometry()
    levels = sorted(channel.levels)
    if not levels:
        raise RouteError(f"{channel.name} has no levels")
    xs = [column.x for column in channel.columns]
    if xs != sorted(xs) or len(set(xs)) != len(xs):
        raise RouteError(f"{channel.name}: columns are not in increasing x")
    nets = _nets(channel)

    # order the levels, with doglegs where a cycle needs them
    split = set()
    while True:
        items = _items(nets, split)
        above = _constraints(channel, items, geometry)
        cycle = _cycle(items, above)
        if not cycle:
            break
        splittable = [net for net in cycle if net not in split and len({i for i, _, _ in nets[net]}) > 2]
        if not splittable:
            raise RouteError(f"{channel.name}: vertical constraints of nets {', '.join(cycle)} form a cycle "
                             "that no dogleg breaks")
        split.update(splittable)

    _assign(channel, items, above, levels, geometry)
    shapes = _draw(channel, items, levels, geometry)
    _check(channel, shapes, geometry)
    pads = {}
    for access in channel.access:
        pads[access.net] = _pad(channel, items, levels, shapes, access, geometry)
        shapes.append(pads[access.net])
    return Routing(channel, items, shapes, pads)


def _pad(channel, items, levels, shapes, access, geometry):
    """Widen a pin net's trunk around a Via1 place at access.y, with a spur up or down to it if needed.

    The first x of access.xs whose pad lies on the trunk and clears every other net wins.
    """
    trunks = [_trunk(channel, item, levels, geometry) for item in items if item.net == access.net]
    if not trunks:
        raise RouteError(f"{channel.name}: pin {access.net} has no trunk to carry its Via1")
    for x in sorted(access.xs):
        for trunk in trunks:
            y = (trunk.y0 + trunk.y1) / 2 if access.y is None else access.y
            x0, y0, x1, y1 = template.via1_enclosure(x, y, "x")
            if x0 < trunk.x0 - 1e-9 or x1 > trunk.x1 + 1e-9:
                continue
            pad = Rect("Metal1", snap(x0), snap(min(y0, trunk.y0)), snap(x1), snap(max(y1, trunk.y1)), access.net)
            if not violations([pad], list(shapes) + list(channel.obstacles), geometry):
                return pad
    what = f"{access.net} on its trunk" if access.y is None else f"pin {access.net} at y = {access.y}"
    raise RouteError(f"{channel.name}: no Via1 place for {what} on any of "
                     f"x = {', '.join(str(x) for x in sorted(access.xs))}")


def _assign(channel, items, above, levels, geometry):
    """Fill levels from the top down, left edge first, keeping every constraint."""
    uppers = {id(item): [] for item in items}
    for (upper, lower), gap in above.items():
        uppers[lower].append((upper, gap))
    by_id = {id(item): item for item in items}
    pending = sorted(items, key=lambda item: (channel.columns[item.columns[0]].x, item.name))

    for level in range(len(levels) - 1, -1, -1):
        y = levels[level]
        placed = []
        for item in list(pending):
            ready = all(by_id[upper].level is not None and levels[by_id[upper].level] - y >= gap - 1e-9
                        for upper, gap in uppers[id(item)])
            if not ready:
                continue
            # pieces of one net after a dogleg may share a level, where they merge
            if any(other.net != item.net and _overlap(channel, item, other, geometry) for other in placed):
                continue
            item.level = level
            if _clear(channel, item, levels, geometry):
                placed.append(item)
                pending.remove(item)
            else:
                item.level = None
    if pending:
        names = ", ".join(item.name for item in pending)
        raise RouteError(f"{channel.name}: no level left for nets {names}")


def _extent(channel, item, geometry):
    first = channel.columns[item.columns[0]].x
    last = channel.columns[item.columns[-1]].x
    reach = geometry.contact / 2 + geometry.metal_endcap
    return first - reach, last + reach


def _overlap(channel, item, other, geometry):
    left, right = _extent(channel, item, geometry)
    other_left, other_right = _extent(channel, other, geometry)
    return left < other_right + geometry.metal_space and other_left < right + geometry.metal_space


def _clear(channel, item, levels, geometry):
    """Whether the item's trunk and pads at its level keep their spacing to the obstacles."""
    trial = _item_shapes(channel, item, levels, geometry, _pins_of(channel, item))
    return not violations(trial, channel.obstacles, geometry)


def _pins_of(channel, item):
    pins = []
    for index in item.columns:
        column = channel.columns[index]
        for side in ("bottom", "top"):
            pin = getattr(column, side)
            if pin is not None and pin.net == item.net:
                pins.append((column, side, pin))
    return pins


def _trunk(channel, item, levels, geometry):
    y = levels[item.level]
    half = geometry.metal_width / 2
    left, right = _extent(channel, item, geometry)
    if right - left < geometry.metal_area / geometry.metal_width:
        middle = (left + right) / 2
        left = middle - geometry.metal_area / geometry.metal_width / 2
        right = middle + geometry.metal_area / geometry.metal_width / 2
    return Rect("Metal1", snap(left), snap(y - half), snap(right), snap(y + half), item.net)


def _item_shapes(channel, item, levels, geometry, pins):
    y = levels[item.level]
    shapes = [_trunk(channel, item, levels, geometry)]
    for column, side, pin in pins:
        shapes += _pin_shapes(column, pin, y, geometry)
    return shapes


def _pin_shapes(column, pin, y, geometry):
    """Join a pin to the trunk at height y: a Metal1 stub, or poly with a contact pad."""
    x = column.x
    if pin.kind == "sd":
        half = geometry.contact / 2
        low, high = sorted((pin.y, y))
        return [Rect("Metal1", snap(x - half), snap(low - geometry.metal_width / 2 if low == y else low),
                     snap(x + half), snap(high + geometry.metal_width / 2 if high == y else high), pin.net)]
    pad = geometry.pad / 2
    half_poly = geometry.poly_width / 2
    half_contact = geometry.contact / 2
    low, high = sorted((pin.y, y))
    shapes = []
    if high - low > 1e-9:
        # a neck shorter than the poly spacing would leave a notch between the gate and the pad
        neck = high - low - pad
        width = pad if 0 < neck < geometry.poly_space else half_poly
        shapes.append(Rect("GatPoly", snap(x - width), snap(low), snap(x + width), snap(high), pin.net))
    shapes.append(Rect("GatPoly", snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad), pin.net))
    shapes.append(Rect("Cont", snap(x - half_contact), snap(y - half_contact),
                       snap(x + half_contact), snap(y + half_contact), pin.net))
    return shapes


def _straight_shapes(column, geometry):
    bottom, top = column.bottom, column.top
    low, high = sorted((bottom.y, top.y))
    if bottom.kind == "sd":
        half = geometry.contact / 2
        return [Rect("Metal1", snap(column.x - half), snap(low), snap(column.x + half), snap(high), bottom.net)]
    half = geometry.poly_width / 2
    return [Rect("GatPoly", snap(column.x - half), snap(low), snap(column.x + half), snap(high), bottom.net)]


def _draw(channel, items, levels, geometry):
    shapes = []
    for item in items:
        shapes += _item_shapes(channel, item, levels, geometry, _pins_of(channel, item))
    trunked = {item.net for item in items}
    for column in channel.columns:
        if column.bottom and column.top and column.bottom.net == column.top.net \
                and column.bottom.net not in trunked:
            shapes += _straight_shapes(column, geometry)
    return shapes


def violations(shapes, others, geometry):
    """Pairs of shapes of different nets that break a spacing rule."""
    found = []
    spacing = {
        ("Metal1", "Metal1"): geometry.metal_space,
        ("GatPoly", "GatPoly"): geometry.poly_space,
        ("GatPoly", "Activ"): geometry.poly_to_active,
        ("Cont", "Activ"): geometry.contact_to_active,
    }
    for shape in shapes:
        for other in others:
            if other is shape:
                continue
            rule = spacing.get((shape.layer, other.layer)) or spacing.get((other.layer, shape.layer))
            if rule is None:
                continue
            same_net = shape.net is not None and shape.net == other.net
            if same_net and other.layer != "Activ" and shape.layer != "Activ":
                continue
            if distance(shape, other) < rule - 1e-9:
                found.append((shape, other))
    return found


def _check(channel, shapes, geometry):
    problems = violations(shapes, list(shapes) + list(channel.obstacles), geometry)
    if problems:
        shape, other = problems[0]
        raise RouteError(f"{channel.name}: {shape.layer} of net {shape.net} at ({shape.x0}, {shape.y0}) is too "
                         f"close to {other.layer} of net {other.net} at ({other.x0}, {other.y0})")


def draw(layout, routing):
    """Add a routing's wiring to the layout."""
    for shape in routing.shapes:
        layout.add(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)
