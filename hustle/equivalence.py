"""Icarus equivalence of the logic cells."""

import argparse
import re
import shutil
import subprocess
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from hustle import library, schematic

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "verilog"
OUT = ROOT / "build" / "equivalence"

SWITCHES = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}

# A capacitor carries no DC current and switches nothing, so the switch-level model leaves these kinds out.
# Any other kind that the schematic holds fails.
LEFT_OUT = {"cap_cmim"}
LEVELS = {"VDD": 1, "VDDH": 1, "VSS": 0}

# Every switch takes 1 ns, so feedback loops advance time and the run ends at its own count of steps
DELAY_NS = 1
SETTLE_NS_PER_NET = 10
SETTLE_NS_MIN = 100

KEYWORDS = set("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default defparam
    design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive endspecify
    endtable endtask event for force forever fork function generate genvar highz0 highz1 if ifnone incdir include
    initial inout input instance integer join large liblist library localparam macromodule medium module nand
    negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
    pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release repeat rnmos rpmos
    rtran rtranif0 rtranif1 scalared showcancelled signed small specify specparam strong0 strong1 supply0 supply1
    table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
    weak0 weak1 while wire wor xnor xor
""".split())


class EquivalenceError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    kind: str
    output: str
    data: str
    gate: str
    diode: bool


def identifier(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) and name not in KEYWORDS:
        return name
    return f"\\{name} "


def unique(name, taken):
    while name in taken:
        name += "_"
    taken.add(name)
    return name


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# Schematic to switches

def read_schematic(cell, folder):
    try:
        ports, devices, capacitors = schematic.parse(cell.name, folder)
    except schematic.SchematicError as error:
        raise EquivalenceError(f"{cell.name}: {error}") from error

    path = Path(folder) / f"{cell.name}.spice"
    if ports != cell.ports:
        raise EquivalenceError(f"{cell.name}: {shown(path)} has the ports {' '.join(ports)}, "
                               f"but the library gives {' '.join(cell.ports)}")
    if not devices:
        raise EquivalenceError(f"{cell.name}: {shown(path)} has no devices")
    unknown = sorted(f"{device.name} ({device.model})" for device in devices.values()
                     if device.model not in SWITCHES)
    unknown += sorted(f"{capacitor.name} ({capacitor.model})" for capacitor in capacitors.values()
                      if capacitor.model not in LEFT_OUT)
    if unknown:
        raise EquivalenceError(f"{cell.name}: {shown(path)} has devices with no switch-level model: "
                               f"{', '.join(unknown)}")
    return path, devices, list(capacitors.values())


def distances(devices, rails):
    """Channel steps from the nearest rail, through the given devices and never across a supply."""
    reach = {rail: 0 for rail in rails}
    queue = deque(rails)
    while queue:
        net = queue.popleft()
        if net in LEVELS and reach[net]:
            continue
        for device in devices:
            ends = {device.drain, device.source}
            if net in ends:
                other = (ends - {net}).pop()
                if other not in reach:
                    reach[other] = reach[net] + 1
                    queue.append(other)
    return reach


def switches(cell, devices):
    """Turn each device into a one-way switch whose data side is the one nearer its own supply."""
    devices = list(devices.values())
    kinds = {device.name: SWITCHES[device.model] for device in devices}
    own = {kind: distances([device for device in devices if kinds[device.name] == kind],
                           [net for net, level in LEVELS.items() if level == (kind == "pmos")])
           for kind in ("nmos", "pmos")}
    every = distances(devices, list(LEVELS))
    far = len(devices) + 1

    result = []
    for device in devices:
        kind = kinds[device.name]
        ends = (device.drain, device.source)
        if ends[0] == ends[1]:
            raise EquivalenceError(f"{cell.name}: {device.name} has its drain and source on {ends[0]}, "
                                   f"so it is no switch")
        if all(end in LEVELS for end in ends):
            raise EquivalenceError(f"{cell.name}: {device.name} joins the supplies {ends[0]} and {ends[1]}")

        # prefer a supply, then the nearer side through its own kind, then through any device
        order = None
        for reach in ({net: 0 for net in LEVELS}, own[kind], every):
            steps = [reach.get(end, far) for end in ends]
            if steps[0] != steps[1]:
                order = (0, 1) if steps[0] > steps[1] else (1, 0)
                break
        if order is None:
            raise EquivalenceError(f"{cell.name}: cannot tell which way {device.name} passes between "
                                   f"{ends[0]} and {ends[1]}, and a switch-level model has no two-way switch")
        output, data = ends[order[0]], ends[order[1]]
        result.append(Switch(device.name, ("r" if device.ratioed else "") + kind, output, data, device.gate,
                             device.gate == output))
    return result


def held_nets(cell, switch_list):
    """Nets that drive a gate hold their charge; inputs and supplies are driven already."""
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    gates = {switch.gate for switch in switch_list if not switch.diode}
    return sorted(gates - inputs - set(LEVELS))


def switch_module(cell, source, switch_list, left_out=()):
    pins = [pin.name for pin in cell.pins]
    nets = {end for switch in switch_list for end in (switch.output, switch.data, switch.gate)}
    inner = sorted(nets - set(pins) - set(LEVELS))
    held = held_nets(cell, switch_list)
    taken = nets | {switch.name for switch in switch_list} | set(LEVELS)
    keepers = {net: [unique(f"{net}_held", taken), unique(f"hold_{net}", taken), unique(f"charge_{net}", taken)]
               for net in held}

    lines = [
        f"// {cell.name} switch-level model from {shown(source)}",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {cell.name}_switch ({', '.join(identifier(pin) for pin in pins)});",
    ]
    lines += [f"  {pin.direction} wire {identifier(pin.name)};" for pin in cell.pins]
    lines += [
        "",
        f"  supply1 {', '.join(identifier(net) for net, level in LEVELS.items() if level)};",
        f"  supply0 {', '.join(identifier(net) for net, level in LEVELS.items() if not level)};",
    ]
    if inner:
        lines.append(f"  wire {', '.join(identifier(net) for net in inner)};")
    if keepers:
        lines.append(f"  wire {', '.join(identifier(names[0]) for names in keepers.values())};")

    if left_out:
        lines += ["", "  // capacitors left out, since they switch nothing"]
        lines += [f"  //   {capacitor.name} ({capacitor.model}) from {capacitor.top} to {capacitor.bottom}"
                  for capacitor in left_out]

    lines += ["", "  // devices, ratioed loads as resistive switches"]
    if any(switch.diode for switch in switch_list):
        lines += ["  // A diode-connected device is held on, because gated by its own node it would pass x for ever",
                  "  // once that node is x. It conducts until its node is a threshold from the supply."]
    for switch in switch_list:
        gate = identifier(switch.gate)
        if switch.diode:
            gate = "1'b0" if switch.kind.endswith("pmos") else "1'b1"
        lines.append(f"  {switch.kind} #{DELAY_NS} {identifier(switch.name)} ({identifier(switch.output)}, "
                     f"{identifier(switch.data)}, {gate});")

    if keepers:
        lines += [
            "",
            "  // Icarus has no trireg, so each gate net holds its last value through a keeper that a resistive",
            "  // switch brings down to medium strength, below any device. Channel-only nets stay plain wires,",
            "  // because a one-way switch would pass a held charge on as a driver.",
        ]
        for net, (keeper, hold, charge) in keepers.items():
            lines.append(f"  buf (weak0, weak1) {identifier(hold)} ({identifier(keeper)}, {identifier(net)});")
            lines.append(f"  rnmos {identifier(charge)} ({identifier(net)}, {identifier(keeper)}, 1'b1);")

    lines += ["endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n", sorted(nets - set(LEVELS))


# Vectors and testbench

def vector_text(cell, vector):
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    bits = format(vector, f"0{len(inputs)}b")
    return " ".join(f"{name}={bit}" for name, bit in zip(inputs, bits))


def sequence(count):
    """Visit every vector from every other vector, starting at vector 0."""
    order = [0]
    for first in range(count):
        if order[-1] != first:
            order.append(first)
        for second in range(first + 1, count):
            order += [second, first]
    return order


def testbench(cell, nets, settle):
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    order = sequence(2 ** len(inputs))
    steps = [f"{vector_text(cell, now)} after {vector_text(cell, before)}" for before, now in zip(order, order[1:])]
    width = 8 * max(len(step) for step in steps)
    top = f"{cell.name}_equivalence"
    taken = set(inputs) | {"checks", "changed", "check", "model", "switched"}
    model = {name: unique(f"model_{name}", taken) for name in outputs}
    switched = {name: unique(f"switch_{name}", taken) for name in outputs}

    lines = [
        f"// {cell.name} equivalence testbench",
        "`timescale 1ns / 1ps",
        "",
        f"module {top};",
        f"  reg {', '.join(identifier(name) for name in inputs)};",
        f"  wire {', '.join(identifier(name) for name in [*model.values(), *switched.values()])};",
        "  integer checks;",
        "  time changed;",
        "",
    ]
    connections = ", ".join(f".{identifier(name)}({identifier(name)})" for name in inputs)
    lines.append(f"  {cell.name} model ({connections}, "
                 f"{', '.join(f'.{identifier(name)}({identifier(model[name])})' for name in outputs)});")
    lines.append(f"  {cell.name}_switch switched ({connections}, "
                 f"{', '.join(f'.{identifier(name)}({identifier(switched[name])})' for name in outputs)});")

    lines += ["", "  // note the last change of any net in the switch-level model"]
    watched = " or ".join(f"switched.{identifier(net)}" for net in nets)
    lines += [f"  always @({watched})", "    changed = $time;", ""]

    lines += [f"  task check(input [{width}:1] step);", "    begin", "      checks = checks + 1;",
              f"      if ($time - changed < {settle // 2})",
              f'        $display("equivalence;unsettled;%0s;%0d;{settle}", step, $time - changed);']
    for name in outputs:
        mine, theirs = identifier(switched[name]), identifier(model[name])
        lines += [f"      if ({mine} !== {theirs} || ({mine} !== 1'b0 && {mine} !== 1'b1))",
                  f'        $display("equivalence;mismatch;%0s;{name};%b;%b", step, {theirs}, {mine});']
    lines += ["    end", "  endtask", ""]

    lines += ["  initial begin", "    checks = 0;", "    changed = 0;", "",
              "    // power up at the first vector without a check, because a latch starts with every node at x"]
    names = "{" + ", ".join(identifier(name) for name in inputs) + "}"
    lines += [f"    {names} = {len(inputs)}'b{format(order[0], f'0{len(inputs)}b')};", f"    #{settle};", "",
              "    // every vector from every other vector"]
    for vector, step in zip(order[1:], steps):
        lines += [f"    {names} = {len(inputs)}'b{format(vector, f'0{len(inputs)}b')};",
                  f'    #{settle} check("{step}");']
    lines += ["", '    $display("equivalence;done;%0d", checks);', "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n", len(steps)


# Verilog model

def read_model(cell, folder):
    path = Path(folder) / f"{cell.name}.v"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise EquivalenceError(f"{cell.name}: cannot read the Verilog model {shown(path)}: "
                               f"{error.strerror}") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    match = re.search(rf"\bmodule\s+{re.escape(cell.name)}\s*\(([^)]*)\)\s*;", text)
    if not match:
        raise EquivalenceError(f"{cell.name}: {shown(path)} has no module {cell.name}")
    ports = [port.split()[-1] for port in match.group(1).split(",") if port.strip()]
    pins = [pin.name for pin in cell.pins]
    if ports != pins:
        raise EquivalenceError(f"{cell.name}: {shown(path)} has the ports {' '.join(ports) or 'none'}, "
                               f"but the library gives {' '.join(pins)}")
    return path


# Run

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise EquivalenceError(f"{name} is not installed or not on PATH")
    return path


def run(command, log, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise EquivalenceError(f"{what}: cannot run {command[0]}: {error.strerror}") from error
    log.write_text(done.stdout + done.stderr)
    return done


def parse(cell, output, expected, log):
    failures = []
    done = None
    for line in output.splitlines():
        fields = line.split(";")
        if fields[0] != "equivalence":
            continue
        if fields[1:2] == ["mismatch"] and len(fields) == 6:
            step, pin, model, switched = fields[2:]
            failures.append(f"{step}: {pin} is {model} in the Verilog model and {switched} in the switch-level model")
        elif fields[1:2] == ["unsettled"] and len(fields) == 5:
            failures.append(f"{fields[2]}: the switch-level model had not settled {fields[4]} ns after the inputs "
                            f"changed (a net changed {fields[3]} ns before the check)")
        elif fields[1:2] == ["done"] and len(fields) == 3 and fields[2].isdigit():
            done = int(fields[2])
        else:
            raise EquivalenceError(f"{cell.name}: cannot read the simulation line {line!r} in {shown(log)}")
    if done is None:
        raise EquivalenceError(f"{cell.name}: the simulation ended before its last vector (see {shown(log)})")
    if done != expected:
        raise EquivalenceError(f"{cell.name}: the simulation made {done} checks, not {expected} (see {shown(log)})")
    return list(dict.fromkeys(failures))


def check(cell, schematics=schematic.SCHEMATICS, models=MODELS, out=OUT):
    """Prove the cell's Verilog model against its schematic, or raise EquivalenceError naming what differs."""
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    others = [pin.name for pin in cell.pins if pin.direction not in ("input", "output")]
    if not inputs or not outputs or others:
        raise EquivalenceError(f"{cell.name}: needs input and output pins only, "
                               f"not {' '.join(f'{pin.name} ({pin.direction})' for pin in cell.pins) or 'none'}")
    compiler, simulator = tool("iverilog"), tool("vvp")

    # write the switch-level model and the testbench
    source, devices, left_out = read_schematic(cell, schematics)
    model = read_model(cell, models)
    switch_list = switches(cell, devices)
    text, nets = switch_module(cell, source, switch_list, left_out)
    settle = max(SETTLE_NS_MIN, SETTLE_NS_PER_NET * len(nets))
    bench, expected = testbench(cell, nets, settle)
    folder = Path(out) / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell.name}_switch.v").write_text(text)
    (folder / f"{cell.name}_equivalence.v").write_text(bench)

    # compile and simulate
    program = folder / f"{cell.name}.vvp"
    program.unlink(missing_ok=True)
    log = folder / "iverilog.log"
    done = run([compiler, "-g2005", "-s", f"{cell.name}_equivalence", "-o", str(program), str(model),
                str(folder / f"{cell.name}_switch.v"), str(folder / f"{cell.name}_equivalence.v")], log, cell.name)
    if done.returncode or not program.is_file():
        complaint = (done.stderr or done.stdout).strip().splitlines()
        raise EquivalenceError(f"{cell.name}: iverilog failed with exit code {done.returncode}: "
                               f"{complaint[0] if complaint else 'no message'} (see {shown(log)})")
    log = folder / "vvp.log"
    done = run([simulator, "-n", str(program)], log, cell.name)
    if done.returncode:
        raise EquivalenceError(f"{cell.name}: vvp failed with exit code {done.returncode} (see {shown(log)})")

    failures = parse(cell, done.stdout, expected, log)
    if failures:
        raise EquivalenceError("\n".join(f"{cell.name}: {failure}" for failure in failures))
    ratioed = sum(switch.kind.startswith("r") for switch in switch_list)
    capacitors = f", {len(left_out)} capacitors left out" if left_out else ""
    return (f"{cell.name}: all {2 ** len(inputs)} vectors, each reached from every other, match {shown(model)} "
            f"({expected} checks, {len(switch_list)} switches of which {ratioed} ratioed{capacitors}, "
            f"{settle} ns a vector)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prove each logic cell's Verilog model against its schematic.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every logic cell)")
    parser.add_argument("--out", default=str(OUT), help="folder for the models, testbenches and logs")
    parser.add_argument("--schematics", default=str(schematic.SCHEMATICS), help="folder of CELL.spice")
    parser.add_argument("--models", default=str(MODELS), help="folder of CELL.v")
    args = parser.parse_args(argv)

    names = args.cells or [cell.name for cell in library.CELLS if cell.kind == "logic"]
    failed = 0
    for name in names:
        try:
            cell = library.get(name)
        except KeyError as error:
            failed += 1
            print(f"equivalence: FAIL {error.args[0]}", flush=True)
            continue
        try:
            print(f"equivalence: PASS {check(cell, args.schematics, args.models, args.out)}", flush=True)
        except EquivalenceError as error:
            failed += 1
            for line in str(error).splitlines():
                print(f"equivalence: FAIL {line}", flush=True)
    print(f"equivalence: {len(names) - failed} of {len(names)} cells pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
