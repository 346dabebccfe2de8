"""Gate stress of a bench's device under test."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from hustle import benches, kit

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "cells"
INSTANCE = "xdut"
GROUND = {"0", "gnd"}

# Gate ratings in volts (SG13G2 Process Specification, sections 2.1 to 2.5)
RATINGS = {"thin": 1.65, "thick": 3.3}

# The thick-oxide rating holds from these gate lengths in um (sections 2.4 and 2.5)
RATED_LENGTH = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

# Oxide and channel of each MOS model of the kit
MODELS = {"sg13_lv_nmos": ("thin", "n"), "sg13_lv_pmos": ("thin", "p"),
          "sg13_hv_nmos": ("thick", "n"), "sg13_hv_pmos": ("thick", "p")}

# Kit devices with no gate that an instance line may name
PASSIVE = {"cap_rfcmim", "rsil", "rppd", "rhigh", "ntap1", "ptap1", "dantenna", "dpantenna"}

# MIM capacitors are read with their plates. The process specification gives them no operating rating, only a
# breakdown voltage of at least 15 V (section 2.12), so their peak is printed as text and is no figure.
MIM = {"cap_cmim"}
MIM_BREAKDOWN = 15.0

# Element letters other than M and X, and the commands that a subcircuit may hold
ELEMENTS = set("bcdefghiklrstvw")
COMMANDS = {".model", ".param"}

OXIDES = ("thin", "thick")
QUANTITIES = ("vgs", "vgd", "vds")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    length: float

    @property
    def oxide(self):
        return MODELS[self.model][0]

    @property
    def channel(self):
        return MODELS[self.model][1]

    @property
    def key(self):
        """Model, gate and the pair of diffusions, which survive extraction and a swap of drain and source."""
        return self.model, self.gate.lower(), frozenset((self.drain.lower(), self.source.lower()))

    @property
    def terminals(self):
        return f"drain {self.drain}, gate {self.gate}, source {self.source}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    model: str

    @property
    def key(self):
        return self.model, self.top.lower(), self.bottom.lower()

    @property
    def terminals(self):
        return f"top {self.top}, bottom {self.bottom}"


def metres(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise StressError(f"{where}: cannot read the number {text!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    """(line number, text) of a SPICE file with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def device(words, where):
    """The MOS device or MIM capacitor of an M or X line, None for another passive kit device, or an error."""
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if not positional:
        raise StressError(f"{where}: {words[0]} names no model")
    model, nodes = positional[-1].lower(), positional[:-1]
    if model in MIM:
        return capacitor(words[0], model, nodes, parameters, where)
    if model in PASSIVE:
        return None
    if model not in MODELS:
        raise StressError(f"{where}: {words[0]} is an instance of {positional[-1]}, neither a MOS model of the kit "
                          f"nor a passive device")
    if len(nodes) != 4:
        raise StressError(f"{where}: {words[0]} has {len(nodes)} terminals, not drain, gate, source and bulk")
    if "l" not in parameters:
        raise StressError(f"{where}: {words[0]} gives no l")
    length = round(metres(parameters["l"], where) * 1e6, 4)
    return Device(words[0], nodes[0], nodes[1], nodes[2], model, length)


def capacitor(name, model, nodes, parameters, where):
    if len(nodes) != 2:
        raise StressError(f"{where}: {name} has {len(nodes)} terminals, not a top and a bottom plate")
    if "w" not in parameters or "l" not in parameters:
        raise StressError(f"{where}: {name} gives no w or l")
    for size in ("w", "l"):
        metres(parameters[size], where)
    if not re.fullmatch(r"[1-9]\d*", parameters.get("m", "1")):
        raise StressError(f"{where}: {name} has m={parameters['m']}, not a whole number of at least 1")
    return Capacitor(name, nodes[0], nodes[1], model)


def subcircuit(path, cell):
    """The ports and MOS devices of the first .subckt of cell in a netlist, the definition that ngspice keeps."""
    ports, devices, _ = read_subcircuit(path, cell)
    return ports, devices


def read_subcircuit(path, cell):
    """The ports, MOS devices and MIM capacitors of the first .subckt of cell in a netlist."""
    ports, devices, capacitors, ended = None, [], [], False
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                listed = words[2:]
                if "params:" in (word.lower() for word in listed):
                    listed = listed[:[word.lower() for word in listed].index("params:")]
                ports = [word for word in listed if "=" not in word]
            continue
        where = f"{path}, line {number}"
        if head == ".ends":
            ended = True
            break
        if head[0] in "mx":
            found = device(words, where)
            if isinstance(found, Capacitor):
                capacitors.append(found)
            elif found:
                devices.append(found)
        elif head[0] not in ELEMENTS and head not in COMMANDS:
            raise StressError(f"{where}: cannot read {line.strip()!r} inside {cell}")
    if ports is None:
        raise StressError(f"{path} holds no .subckt {cell}")
    if not ended:
        raise StressError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise StressError(f"{path}: {cell} holds no MOS device")
    return ports, devices, capacitors


def instance_nodes(deck, cell, ports):
    """{port in lower case: bench node} from the deck's Xdut line."""
    for number, line in logical_lines(deck):
        words = line.split()
        if words[0].lower() != INSTANCE:
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or nodes[-1].lower() != cell.lower():
            raise StressError(f"{deck}, line {number}: Xdut is not an instance of {cell}")
        if len(nodes) - 1 != len(ports):
            raise StressError(f"{deck}, line {number}: Xdut gives {len(nodes) - 1} nodes for the {len(ports)} ports of {cell}")
        return {port.lower(): node.lower() for port, node in zip(ports, nodes[:-1])}
    raise StressError(f"{deck} has no Xdut line")


def read_waves(path):
    """{vector in lower case: values} of a wrdata file with one time column and a header of names."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if not header or header[0] != "time":
        raise StressError(f"{path} does not begin with a header whose first name is time")
    if len(set(header)) != len(header):
        raise StressError(f"{path} names a vector twice in its header")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != len(header):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise StressError(f"{path}, line {number}: cannot read {line.strip()[:80]!r} as {len(header)} numbers") from None

    data = numpy.array(rows).reshape(-1, len(header))
    if len(rows) < 2 or data[-1, 0] <= data[0, 0]:
        raise StressError(f"{path} holds no transient ({len(rows)} time points)")
    if not numpy.isfinite(data).all():
        raise StressError(f"{path} holds a value that is not a finite number")
    if (numpy.diff(data[:, 0]) < 0).any():
        raise StressError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def net_volts(net, owner, nodes, waves, path):
    """v(net) at every time point, zero on ground; owner is the device named in an error."""
    net = net.lower()
    node = nodes.get(net, f"{INSTANCE}.{net}")
    if net in GROUND or node in GROUND:
        return numpy.zeros_like(waves["time"])
    if node not in waves:
        raise StressError(f"{path} has no v({node}), the net {net} of {owner}")
    return waves[node]


def device_stress(device, nodes, waves, path):
    """{quantity: |volts| at every time point} of one device."""
    def volts(net):
        return net_volts(net, device.name, nodes, waves, path)

    gate, drain, source = volts(device.gate), volts(device.drain), volts(device.source)
    low, high = numpy.minimum(drain, source), numpy.maximum(drain, source)

    # Take the source as the lower diffusion of an NMOS and the higher of a PMOS at each instant, as the
    # device itself does, so that the order of drain and source in the line does not matter
    source, drain = (low, high) if device.channel == "n" else (high, low)
    return {"vgs": numpy.abs(gate - source), "vgd": numpy.abs(gate - drain), "vds": high - low}


def millivolts(volts):
    return int(numpy.floor(volts * 1000 + 0.5))


def over(volts, rating):
    """Whether a value read to 1 mV is above a rating, so a few uV of solver noise on a supply is not."""
    return millivolts(volts) > millivolts(rating)


def time_over(time, values, rating):
    """Seconds for which any row of values, read to 1 mV and linear between time points, is above rating."""
    level = (millivolts(rating) + 0.5) / 1000
    values = numpy.atleast_2d(values)
    first, last = values[:, :-1], values[:, 1:]
    before, after = first >= level, last >= level
    step = numpy.diff(time)

    # Split each step into the part above the level at its start and the part at its end, per row,
    # and join the rows step by step, since they share their time points
    with numpy.errstate(divide="ignore", invalid="ignore"):
        crossing = numpy.where(before != after, (level - first) / (last - first), 0.0)
    leading = numpy.where(before & ~after, crossing, 0.0).max(axis=0)
    trailing = numpy.where(~before & after, 1 - crossing, 0.0).max(axis=0)
    whole = (before & after).any(axis=0)
    return float(numpy.where(whole, step, numpy.minimum(1.0, leading + trailing) * step).sum())


@dataclass(frozen=True)
class Peak:
    oxide: str
    quantity: str
    volts: float
    seconds_over: float
    device: Device = None
    time: float = 0.0


def reference_names(cell, schematics):
    """{device key: names} from the cell's schematic, or from the kit's netlist for a kit reference."""
    path = Path(schematics) / f"{cell}.spice"
    if not path.is_file():
        netlists = [entry.kit_netlist for entry in benches.BENCHES if entry.cell == cell and entry.kit_netlist]
        if not netlists:
            return {}
        try:
            path = kit.kit_root() / netlists[0]
        except kit.KitError as error:
            raise StressError(str(error)) from None
    names = {}
    _, devices, capacitors = read_subcircuit(path, cell)
    for found in devices + capacitors:
        names.setdefault(found.key, []).append(found.name)
    return names


def label(device, names):
    """The schematic's name of a device, else its own name and terminals."""
    found = list(dict.fromkeys(names.get(device.key, [])))
    if not found:
        return f"{device.name} ({device.terminals})"
    if device.name.lower() in (name.lower() for name in found):
        return device.name
    return f"{' or '.join(found)} ({device.name} in the netlist)"


def length_note(device):
    if device.model not in RATED_LENGTH:
        return f"L {device.length:g} um"
    rated = RATED_LENGTH[device.model]
    if device.length < rated:
        return f"L {device.length:g} um, shorter than the rated length of {rated:g} um"
    return f"L {device.length:g} um, at least the rated length of {rated:g} um"


def measure(cell, netlist, deck, waves_path, schematics=SCHEMATICS):
    """(figures, text lines) of the largest |VGS|, |VGD| and |VDS| of every thin and thick device."""
    ports, devices, capacitors = read_subcircuit(netlist, cell)
    nodes = instance_nodes(deck, cell, ports)
    waves = read_waves(waves_path)

    # Refuse waveforms older than the deck, which an earlier run in the same folder left
    if Path(waves_path).stat().st_mtime < Path(deck).stat().st_mtime:
        raise StressError(f"{waves_path} is older than {deck}, so it is not from this run")
    names = reference_names(cell, schematics)
    time = waves["time"]
    stress = [device_stress(found, nodes, waves, waves_path) for found in devices]

    counts = {oxide: sum(found.oxide == oxide for found in devices) for oxide in OXIDES}
    figures = {f"{oxide}_devices": counts[oxide] for oxide in OXIDES}
    held = f", with {len(capacitors)} MIM capacitors" if capacitors else ""
    lines = [f"{cell} from {netlist}: {len(devices)} MOS devices, {counts['thin']} thin-oxide and "
             f"{counts['thick']} thick-oxide{held}, over {len(time)} time points to {time[-1] * 1e9:.3f} ns"]

    # Take the largest value of each class, and the time for which any of its devices is above the rating
    peaks = []
    for oxide in OXIDES:
        members = [index for index, found in enumerate(devices) if found.oxide == oxide]
        if not members:
            lines.append(f"{cell} holds no {oxide}-oxide device, so its {oxide} figures read 0")
        for quantity in QUANTITIES:
            if not members:
                peaks.append(Peak(oxide, quantity, 0.0, 0.0))
                continue
            table = numpy.vstack([stress[index][quantity] for index in members])
            envelope = table.max(axis=0)
            moment = int(envelope.argmax())
            worst = devices[members[int(table[:, moment].argmax())]]
            peaks.append(Peak(oxide, quantity, float(envelope[moment]),
                              time_over(time, table, RATINGS[oxide]), worst, float(time[moment])))

    for peak in peaks:
        figures[f"{peak.oxide}_{peak.quantity}_v"] = millivolts(peak.volts) / 1000
        figures[f"{peak.oxide}_{peak.quantity}_over_ps"] = peak.seconds_over * 1e12
        if peak.device is None:
            continue
        rating = RATINGS[peak.oxide]
        verdict = (f"above {rating:g} V for {picoseconds(peak.seconds_over * 1e12)} ps" if over(peak.volts, rating)
                   else f"never above {rating:g} V")
        lines.append(f"{peak.oxide} {peak.quantity.upper()} peak {millivolts(peak.volts) / 1000:.3f} V at "
                     f"{peak.time * 1e9:.3f} ns on {label(peak.device, names)}, {peak.device.model}, "
                     f"{length_note(peak.device)}, {verdict}")

    if capacitors:
        lines.append(mim_line(capacitors, nodes, waves, waves_path, names))

    # List every device that goes above its rating
    for found, values in zip(devices, stress):
        for quantity in QUANTITIES:
            moment = int(values[quantity].argmax())
            if over(values[quantity][moment], RATINGS[found.oxide]):
                width = time_over(time, values[quantity], RATINGS[found.oxide]) * 1e12
                lines.append(f"over the rating, {label(found, names)} {found.oxide} {quantity.upper()} "
                             f"{millivolts(values[quantity][moment]) / 1000:.3f} V at {time[moment] * 1e9:.3f} ns, "
                             f"{picoseconds(width)} ps above {RATINGS[found.oxide]:g} V, {length_note(found)}")
    return figures, lines


def plate_volts(capacitor, nodes, waves, path):
    """|volts| across a capacitor's plates at every time point."""
    top, bottom = (net_volts(net, capacitor.name, nodes, waves, path) for net in (capacitor.top, capacitor.bottom))
    return numpy.abs(top - bottom)


def mim_line(capacitors, nodes, waves, path, names):
    """The largest voltage across any MIM capacitor's plates, against the least breakdown voltage."""
    table = numpy.vstack([plate_volts(found, nodes, waves, path) for found in capacitors])
    envelope = table.max(axis=0)
    moment = int(envelope.argmax())
    worst = capacitors[int(table[:, moment].argmax())]
    side = "above" if over(envelope[moment], MIM_BREAKDOWN) else "never above"
    return (f"MIM peak {millivolts(envelope[moment]) / 1000:.3f} V at {waves['time'][moment] * 1e9:.3f} ns on "
            f"{label(worst, names)}, {worst.model}, {side} the least breakdown voltage of {MIM_BREAKDOWN:g} V")


def picoseconds(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if value < 1 else f"{value:.1f}"


def report(figures, lines):
    """Figures as 'name = number' for signoff, and text lines that it does not read as figures."""
    printed = []
    for name, value in figures.items():
        if name.endswith("_devices"):
            printed.append(f"{name} = {value}")
        elif name.endswith("_over_ps"):
            printed.append(f"{name} = {picoseconds(value)}")
        else:
            printed.append(f"{name} = {value:.3f}")
    return "\n".join(printed + [f"stress: {line}" for line in lines])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the gate stress of a bench's device under test from its run folder.")
    parser.add_argument("cell", help="the cell that the deck's Xdut line instantiates")
    parser.add_argument("--folder", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--deck", default="run.sp", help="the deck that ran, in the folder (default: run.sp)")
    parser.add_argument("--netlist", default="cells.spice",
                        help="the netlist that ran, in the folder (default: cells.spice)")
    parser.add_argument("--schematics", default=str(SCHEMATICS),
                        help="folder of the schematics that name extracted devices (default: cells)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: SIGNOFF_DIR is not set; run this as a bench's post or give --folder", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        figures, lines = measure(arguments.cell, folder / arguments.netlist, folder / arguments.deck,
                                 folder / benches.WAVES, arguments.schematics)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(report(figures, lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
