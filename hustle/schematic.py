"""Device sizes read from the hand-written schematics."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

SCHEMATICS = Path(__file__).resolve().parent.parent / "cells"
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAPACITORS = {"cap_cmim"}


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int
    ratioed: bool


@dataclass(frozen=True)
class Capacitor:
    """A MIM capacitor, its top plate first as the kit's cap_cmim takes it."""
    name: str
    top: str
    bottom: str
    model: str
    width: float
    length: float
    multiplier: int

    @property
    def area(self):
        return round(self.width * self.length, 6)


def _value(text):
    """Read a SPICE number in metres (with a u or n suffix) and return it in um."""
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([unm]?)", text.lower())
    if not match:
        raise SchematicError(f"cannot read the number {text!r}")
    number = float(match.group(1))
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match.group(2)]
    return round(number * scale, 4)


def read(cell, folder=SCHEMATICS):
    """Return the ports and MOS devices of cell's subcircuit, checking the file as it goes."""
    ports, devices, _ = parse(cell, folder)
    return ports, devices


def capacitors(cell, folder=SCHEMATICS):
    """The MIM capacitors of cell's subcircuit, keyed by instance name."""
    return parse(cell, folder)[2]


def parse(cell, folder=SCHEMATICS):
    """Return the ports, MOS devices and capacitors of cell's subcircuit."""
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error.strerror}") from error

    # join continuation lines and keep the ratioed marks of trailing comments
    lines = []
    ratioed = set()
    for raw in text.splitlines():
        line, _, comment = raw.partition("$")
        line = line.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
        if comment.strip() == "ratioed" and lines[-1].split():
            ratioed.add(lines[-1].split()[0])

    ports = None
    devices = {}
    capacitances = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise SchematicError(f"{path}: expected .subckt {cell}")
            ports = words[2:]
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and any(word in CAPACITORS for word in words[1:]):
            model, nodes, parameters = _fields(path, words, CAPACITORS, 2)
            capacitances[words[0]] = Capacitor(words[0], *nodes, model, _value(parameters["w"]),
                                               _value(parameters["l"]), _count(path, words[0], parameters))
        elif inside and head.startswith("x"):
            model, nodes, parameters = _fields(path, words, MODELS, 4)
            if parameters.get("ng", "1") != "1":
                raise SchematicError(f"{path}: {words[0]} has ng={parameters['ng']}; the generators draw one "
                                     f"finger a device, so give more fingers as m")
            devices[words[0]] = Device(words[0], *nodes, model, _value(parameters["w"]),
                                       _value(parameters["l"]), _count(path, words[0], parameters), False)
        elif inside:
            raise SchematicError(f"{path}: cannot read the line {line!r}")
    if ports is None:
        raise SchematicError(f"{path} has no .subckt {cell}")
    if inside:
        raise SchematicError(f"{path}: .subckt {cell} has no .ends")
    unknown = ratioed - set(devices)
    if unknown:
        raise SchematicError(f"{path}: ratioed names unknown devices {sorted(unknown)}")
    devices = {name: replace(device, ratioed=name in ratioed) for name, device in devices.items()}
    return ports, devices, capacitances


def _fields(path, words, models, terminals):
    """The model, nodes and parameters of a device line, whose model is one of models."""
    model = next((word for word in words[1:] if word in models), None)
    if model is None:
        raise SchematicError(f"{path}: {words[0]} is not a kit MOS device or MIM capacitor")
    nodes = words[1:words.index(model)]
    if len(nodes) != terminals:
        raise SchematicError(f"{path}: {words[0]} has {len(nodes)} nodes, not {terminals}")
    parameters = dict(word.split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
    if "w" not in parameters or "l" not in parameters:
        raise SchematicError(f"{path}: {words[0]} has no w or l")
    return model, nodes, parameters


def _count(path, name, parameters):
    """A device's m, a whole number of at least 1."""
    text = parameters.get("m", "1")
    if not text.isdigit() or int(text) < 1:
        raise SchematicError(f"{path}: {name} has m={text}, not a whole number of at least 1")
    return int(text)
