"""MOS devices in a shared-diffusion strip."""

from dataclasses import dataclass

from hustle import rules
from hustle.layout import snap

LENGTH = {"lv": 0.13, "hv": 0.45}
MODEL = {
    ("nmos", "lv"): "sg13_lv_nmos",
    ("pmos", "lv"): "sg13_lv_pmos",
    ("nmos", "hv"): "sg13_hv_nmos",
    ("pmos", "hv"): "sg13_hv_pmos",
}


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Diffusion:
    net: str
    x: float


@dataclass(frozen=True)
class Gate:
    net: str
    x: float
    width: float = None


@dataclass(frozen=True)
class Terminal:
    """A device terminal: the Metal1 strap of a diffusion or the poly of a gate."""
    kind: str
    net: str
    x: float
    y0: float
    y1: float
    x0: float
    x1: float


@dataclass
class Strip:
    kind: str
    flavour: str
    width: float
    active: tuple
    terminals: list

    def diffusions(self, net=None):
        return [t for t in self.terminals if t.kind == "sd" and (net is None or t.net == net)]

    def gates(self, net=None):
        return [t for t in self.terminals if t.kind == "gate" and (net is None or t.net == net)]


def contact_count(span, kit_rules):
    contact = kit_rules["Cnt.a"]
    pitch = contact + kit_rules["Cnt.b"]
    usable = span - 2 * kit_rules["Cnt.c"]
    if usable < contact - 1e-9:
        raise DeviceError(f"diffusion {span} um wide holds no contact")
    return int((usable - contact) // pitch + 1e-9) + 1


def draw_strip(layout, kind, flavour, width, slots, edge, align="bottom"):
    """Draw one Activ island holding the given diffusion and gate slots, left to right.

    The island starts at y = edge and grows up (align 'bottom') or ends there and
    grows down (align 'top'). Slots alternate Diffusion and Gate, starting and
    ending with a Diffusion. A Gate may carry its own width, else width applies.
    """
    kit_rules = rules.get()
    if (kind, flavour) not in MODEL:
        raise DeviceError(f"no device {kind} {flavour}")
    length = LENGTH[flavour]
    contact = kit_rules["Cnt.a"]
    enclosure = kit_rules["Cnt.c"]
    gate_space = kit_rules["Cnt.f"]
    endcap = kit_rules["Gat.c"]
    metal_endcap = kit_rules["M1.c1"]

    # check slot order and spacing
    if not slots or not isinstance(slots[0], Diffusion) or not isinstance(slots[-1], Diffusion):
        raise DeviceError("a strip starts and ends with a diffusion")
    for left, right in zip(slots, slots[1:]):
        if isinstance(left, Diffusion) == isinstance(right, Diffusion):
            raise DeviceError(f"slots at {left.x} and {right.x} do not alternate")
        if right.x <= left.x:
            raise DeviceError(f"slots at {left.x} and {right.x} are out of order")
        needed = contact / 2 + gate_space + length / 2
        if right.x - left.x < needed - 1e-9:
            raise DeviceError(f"gate and contact at {left.x} and {right.x} are closer than Cnt.f")

    def span(gate_width):
        return (edge, edge + gate_width) if align == "bottom" else (edge - gate_width, edge)

    # draw the island, one piece per gate
    widths = {}
    for index in range(1, len(slots) - 1, 2):
        gate = slots[index]
        widths[index] = gate.width or width
        left = slots[index - 1].x - (contact / 2 + enclosure if index == 1 else 0)
        right = slots[index + 1].x + (contact / 2 + enclosure if index == len(slots) - 2 else 0)
        low, high = span(widths[index])
        layout.add("Activ", left, low, right, high)
    x0 = slots[0].x - contact / 2 - enclosure
    x1 = slots[-1].x + contact / 2 + enclosure
    tallest = max(widths.values())
    y0, y1 = span(tallest)

    # draw diffusion contacts and straps
    pitch = contact + kit_rules["Cnt.b"]
    terminals = []
    for index, slot in enumerate(slots):
        if isinstance(slot, Diffusion):
            neighbour = min(widths[i] for i in (index - 1, index + 1) if i in widths)
            low, high = span(neighbour)
            count = contact_count(neighbour, kit_rules)
            first = (low + high) / 2 - ((count - 1) * pitch) / 2
            for number in range(count):
                middle = first + number * pitch
                layout.add("Cont", slot.x - contact / 2, middle - contact / 2,
                           slot.x + contact / 2, middle + contact / 2, slot.net)
            strap_y0 = snap(first - contact / 2 - metal_endcap)
            strap_y1 = snap(first + (count - 1) * pitch + contact / 2 + metal_endcap)
            layout.add("Metal1", slot.x - contact / 2, strap_y0, slot.x + contact / 2, strap_y1, slot.net)
            terminals.append(Terminal("sd", slot.net, slot.x, strap_y0, strap_y1,
                                      snap(slot.x - contact / 2), snap(slot.x + contact / 2)))
        else:
            low, high = span(widths[index])
            gate_y0, gate_y1 = snap(low - endcap), snap(high + endcap)
            layout.add("GatPoly", slot.x - length / 2, gate_y0, slot.x + length / 2, gate_y1, slot.net)
            terminals.append(Terminal("gate", slot.net, slot.x, gate_y0, gate_y1,
                                      snap(slot.x - length / 2), snap(slot.x + length / 2)))
    return Strip(kind, flavour, width, (snap(x0), snap(y0), snap(x1), snap(y1)), terminals)


def join_gates(layout, strip, net, side):
    """Join the strip's gates of one net with a poly bar beyond their end caps, below or above."""
    kit_rules = rules.get()
    gates = strip.gates(net)
    if len(gates) < 2:
        raise DeviceError(f"net {net} has {len(gates)} gate in the strip, nothing to join")
    others = [gate for gate in strip.gates() if gate.net != net]
    x0, x1 = gates[0].x0, gates[-1].x1
    for other in others:
        if x0 - kit_rules["Gat.b"] < other.x1 and other.x0 < x1 + kit_rules["Gat.b"]:
            raise DeviceError(f"a bar for net {net} would touch the gate of net {other.net} at {other.x}")
    height = kit_rules["Gat.a"]
    if side == "below":
        edge = min(gate.y0 for gate in gates)
        return layout.add("GatPoly", x0, edge - height, x1, edge, net)
    edge = max(gate.y1 for gate in gates)
    return layout.add("GatPoly", x0, edge, x1, edge + height, net)
