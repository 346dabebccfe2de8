"""Liberty skeleton writer."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hustle import library

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hustle.limits.toml"
CORNERS = ("tt", "ss")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float
    lib: str

    @property
    def library_name(self):
        return Path(self.lib).stem

    @property
    def conditions_name(self):
        return (f"{self.process}_{voltage_tag(self.vdd)}V_{voltage_tag(self.vddh)}V_"
                f"{temperature_tag(self.temp)}C")


def voltage_tag(value):
    return f"{value:.2f}".replace(".", "p")


def temperature_tag(value):
    return f"{value:g}".replace("-", "m")


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


# Corners

def read_corners(path=LIMITS, names=CORNERS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the limits file {path}: {error.strerror}") from error
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"limits file {path} is not valid TOML: {error}") from error

    entries = limits.get("corner")
    if not isinstance(entries, list):
        raise LibertyError(f"limits file {path} has no [[corner]] table")
    by_name = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise LibertyError(f"limits file {path} has a corner without a name")
        if entry["name"] in by_name:
            raise LibertyError(f"corner {entry['name']} appears twice in {path}")
        by_name[entry["name"]] = entry

    corners = []
    for name in names:
        if name not in by_name:
            raise LibertyError(f"corner {name} is missing from {path}")
        corners.append(corner_from(by_name[name], path))
    return corners


def corner_from(entry, path):
    name = entry["name"]

    def fail(what):
        raise LibertyError(f"corner {name} in {path}: {what}")

    def positive(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            fail(f"{what} must be a positive number, not {value!r}")
        return float(value)

    process = entry.get("process")
    if process not in PROCESSES:
        fail(f"process must be one of {', '.join(PROCESSES)}, not {process!r}")
    vdd = positive(entry.get("vdd"), "vdd")
    params = entry.get("params")
    if not isinstance(params, dict):
        fail("params with vddh is missing")
    vddh = positive(params.get("vddh"), "params.vddh")
    temp = entry.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)):
        fail(f"temp must be a number, not {temp!r}")
    lib = entry.get("lib")
    if not (isinstance(lib, list) and len(lib) == 1 and isinstance(lib[0], str) and lib[0].endswith(".lib")):
        fail(f"lib must list exactly one .lib file, not {lib!r}")
    return Corner(name, process, vdd, vddh, float(temp), lib[0])


# Functions

def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char in "!'()|+^&*":
            tokens.append(char)
            position += 1
        elif char.isalnum() or char == "_":
            end = position
            while end < len(text) and (text[end].isalnum() or text[end] == "_"):
                end += 1
            tokens.append(text[position:end])
            position = end
        else:
            raise LibertyError(f"function {text!r} has an unknown character {char!r}")
    return tokens


def parse_function(text):
    """Parse a Liberty function into nested tuples: pin, const, not, and, xor, or."""
    tokens = tokenize(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def starts_operand(token):
        return token is not None and (token in "!(" or token[0].isalnum() or token[0] == "_")

    def parse_or():
        node = parse_xor()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, parse_xor())
        return node

    def parse_xor():
        node = parse_and()
        while peek() == "^":
            take()
            node = ("xor", node, parse_and())
        return node

    # Liberty writes AND as &, * or a bare space between operands
    def parse_and():
        node = parse_unary()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, parse_unary())
        return node

    def parse_unary():
        token = take()
        if token is None:
            raise LibertyError(f"function {text!r} ends early")
        if token == "!":
            node = ("not", parse_unary())
        elif token == "(":
            node = parse_or()
            if take() != ")":
                raise LibertyError(f"function {text!r} has an unclosed parenthesis")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise LibertyError(f"function {text!r} has an unexpected {token!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    node = parse_or()
    if peek() is not None:
        raise LibertyError(f"function {text!r} has an unexpected {peek()!r}")
    return node


def function_pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(function_pins(child) for child in node[1:]))


def evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def cell_functions(cell):
    """Parsed output functions of a cell, each checked against the cell's own pins."""
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    outputs = {pin.name for pin in cell.pins if pin.direction == "output"}
    functions = {}
    for output, text in cell.functions.items():
        if output not in outputs:
            raise LibertyError(f"{cell.name} has a function for {output}, which is not an output pin")
        node = parse_function(text)
        unknown = sorted(function_pins(node) - inputs)
        if unknown:
            raise LibertyError(f"{cell.name} function {output} = {text!r} names {', '.join(unknown)}, "
                               f"which is not an input pin")
        functions[output] = node
    missing = sorted(outputs - set(functions))
    if missing:
        raise LibertyError(f"{cell.name} has no function for {', '.join(missing)}")
    return functions


# Writer

def check_cell(cell):
    for pin in cell.pins:
        if pin.direction not in ("input", "output"):
            raise LibertyError(f"{cell.name} pin {pin.name} has direction {pin.direction!r}")
        if pin.supply not in library.SUPPLIES or pin.supply == "VSS":
            raise LibertyError(f"{cell.name} pin {pin.name} has supply {pin.supply!r}")
    cell_functions(cell)
    if cell.level_shifter:
        shift_direction(cell)
    if cell.isolation:
        isolation_enable(cell)


def isolation_enable(cell):
    for pin in cell.pins:
        if pin.name == cell.isolation_enable and pin.direction == "input":
            return pin
    raise LibertyError(f"{cell.name} names {cell.isolation_enable!r} as its isolation enable, "
                       f"which is not an input pin")


def shift_direction(cell):
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    supplies = (inputs[0].supply, outputs[0].supply) if len(inputs) == len(outputs) == 1 else None
    if supplies == ("VDD", "VDDH"):
        return "LH"
    if supplies == ("VDDH", "VDD"):
        return "HL"
    raise LibertyError(f"{cell.name} is a level shifter but not one input and one output on different supplies")


def voltage_range(values):
    return f"({number(min(values))}, {number(max(values))})"


def header(corner):
    return [
        "/* Generated by hustle/liberty.py from hustle/library.py and the locked limits. */",
        "/* Do not edit by hand; run python -m hustle.liberty instead. */",
        "",
        f"library ({corner.library_name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "",
        "  /* Thresholds are shares of each pin's own supply, VDD or VDDH. */",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({corner.conditions_name}) {{",
        "    process : 1;",
        f"    process_corner : \"{corner.process}\";",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.conditions_name};",
        "",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        f"  voltage_map (VDDH, {number(corner.vddh)});",
        "  voltage_map (VSS, 0);",
    ]


def cell_lines(cell, corners):
    check_cell(cell)
    lines = ["", f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]

    # Mark physical-only cells
    if cell.kind == "fill":
        lines += ["    is_filler_cell : true;", "    dont_use : true;", "    dont_touch : true;"]
    elif cell.kind == "tap":
        lines += ["    is_physical_only : true;", "    dont_use : true;", "    dont_touch : true;"]
    elif cell.kind != "logic":
        raise LibertyError(f"{cell.name} has unknown kind {cell.kind!r}")

    # Describe the shifter
    if cell.level_shifter:
        low = voltage_range([corner.vdd for corner in corners])
        high = voltage_range([corner.vddh for corner in corners])
        kind = shift_direction(cell)
        lines += [
            "    is_level_shifter : true;",
            f"    level_shifter_type : {kind};",
            f"    input_voltage_range {low if kind == 'LH' else high};",
            f"    output_voltage_range {high if kind == 'LH' else low};",
        ]

    # Describe the isolation cell
    if cell.isolation:
        lines.append("    is_isolation_cell : true;")

    # Add supplies
    for supply in library.SUPPLIES:
        kind = "primary_ground" if supply == "VSS" else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};",
                  f"      voltage_name : {supply};", "    }"]

    # Add signal pins
    for pin in cell.pins:
        lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
        if cell.level_shifter and pin.direction == "input":
            lines.append("      level_shifter_data_pin : true;")
        if cell.isolation and pin.name == cell.isolation_enable:
            lines.append("      isolation_cell_enable_pin : true;")
        if pin.name in cell.functions:
            lines.append(f"      function : \"{cell.functions[pin.name]}\";")
        lines += [f"      related_power_pin : {pin.supply};", "      related_ground_pin : VSS;", "    }"]
    lines.append("  }")
    return lines


def render(corner, corners, cells=None):
    lines = header(corner)
    for cell in library.CELLS if cells is None else cells:
        lines += cell_lines(cell, corners)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(out=None, limits=LIMITS):
    corners = read_corners(limits)
    texts = {}
    for corner in corners:
        path = (ROOT / corner.lib) if out is None else Path(out) / Path(corner.lib).name
        texts[path] = render(corner, corners)

    # Write only once every corner has rendered
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Liberty skeletons of HUSTLE.")
    parser.add_argument("--out", help="folder for the .lib files (default: the paths in the limits file)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the corners")
    args = parser.parse_args(argv)
    try:
        paths = write(args.out, args.limits)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"liberty: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
