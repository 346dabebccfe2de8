"""Liberty writer."""

import re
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
    res: str = "typ"
    cap: str = "typ"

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
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    for value, what in ((res, "res"), (cap, "cap")):
        if value not in ("typ", "bcs", "wcs"):
            fail(f"{what} must be typ, bcs or wcs, not {value!r}")
    return Corner(name, process, vdd, vddh, float(temp), lib[0], res, cap)


# Reader

def block_end(text, start):
    """Index just past the brace that closes the group whose opening brace is at start."""
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise LibertyError("a group is not closed")


def groups(text, kind):
    """(name, body) of each group of one kind in text, such as cell (NAME) { ... }, in order."""
    found = []
    for match in re.finditer(rf"\b{kind} \(([^)]*)\) \{{", text):
        end = block_end(text, match.end() - 1)
        found.append((match.group(1).strip(), text[match.end():end - 1]))
    return found


def numbers(text, what):
    try:
        return [float(entry) for entry in text.replace("\\", " ").replace('"', " ").split(",")]
    except ValueError:
        raise LibertyError(f"{what} has a value that is not a number") from None


# Writer

def check_cell(cell):
    names = [pin.name for pin in cell.pins]
    for pin in cell.pins:
        if pin.direction not in ("input", "output"):
            raise LibertyError(f"{cell.name} pin {pin.name} has direction {pin.direction!r}")
        if pin.supply not in library.SUPPLIES or pin.supply == "VSS":
            raise LibertyError(f"{cell.name} pin {pin.name} has supply {pin.supply!r}")
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    outputs = {pin.name for pin in cell.pins if pin.direction == "output"}
    for output, function in cell.functions.items():
        if output not in outputs:
            raise LibertyError(f"{cell.name} has a function for {output}, which is not an output pin")
        unknown = sorted(library.function_pins(function) - inputs)
        if unknown:
            raise LibertyError(f"{cell.name} function {output} names {', '.join(unknown)}, which is not an input pin")
        if library.operators(function) > 2:
            raise LibertyError(f"{cell.name} function {output} has more than two operators")
    missing = sorted(outputs - set(cell.functions))
    if missing:
        raise LibertyError(f"{cell.name} has no function for {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise LibertyError(f"{cell.name} names a pin twice")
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


def value(figure):
    return f"{figure:.6g}"


def index(values):
    return ", ".join(value(entry) for entry in values)


def header(corner, slews, loads):
    return [
        "/* Generated by hustle/characterize.py from ngspice runs on the netlists that signoff extract writes. */",
        "/* Do not edit by hand; run make instead. */",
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
        "",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{index(slews)}\");",
        f"    index_2 (\"{index(loads)}\");",
        "  }",
        # OpenSTA's internal-power model takes input_transition_time as the slew axis, as the kit's Liberty names it
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{index(slews)}\");",
        f"    index_2 (\"{index(loads)}\");",
        "  }",
    ]


def table(kind, template, slews, loads, entries, indent="        "):
    rows = []
    for slew_index in range(len(slews)):
        row = ", ".join(value(entries[(slew_index, load_index)]) for load_index in range(len(loads)))
        rows.append(f"{indent}  \"{row}\"")
    return [f"{indent}{kind} ({template}) {{",
            f"{indent}  index_1 (\"{index(slews)}\");",
            f"{indent}  index_2 (\"{index(loads)}\");",
            f"{indent}  values ( \\",
            *[line + (", \\" if number_ < len(rows) - 1 else " \\") for number_, line in enumerate(rows)],
            f"{indent}  );",
            f"{indent}}}"]


def arc_conditions(timing):
    """The when of each arc, needed only where one pin reaches the output under several side states."""
    conditions = []
    for entry in timing:
        arc = entry["arc"]
        several = sum(1 for other in timing if other["arc"].pin == arc.pin) > 1
        conditions.append("&".join(name if level else f"!{name}" for name, level in arc.side) if several else "")
    return conditions


def timing_lines(output, figures):
    lines = []
    timing = [entry for entry in figures["timing"] if entry["arc"].output == output]
    conditions = arc_conditions(timing)
    for entry, condition in zip(timing, conditions):
        arc = entry["arc"]
        lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";"]
        if condition:
            lines.append(f"        when : \"{condition}\";")
        lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
        for kind, key in (("cell_rise", ("cell", "rise")), ("rise_transition", ("transition", "rise")),
                          ("cell_fall", ("cell", "fall")), ("fall_transition", ("transition", "fall"))):
            lines += table(kind, "delay_7x7", entry["slews"], entry["loads"], entry["tables"][key])
        lines.append("      }")
    for entry, condition in zip(timing, conditions):
        arc = entry["arc"]
        for supply in ("VDD", "VDDH"):
            lines += ["      internal_power () {", f"        related_pin : \"{arc.pin}\";"]
            if condition:
                lines.append(f"        when : \"{condition}\";")
            lines.append(f"        related_pg_pin : {supply};")
            for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                lines += table(kind, "energy_7x7", entry["slews"], entry["loads"],
                               entry["tables"][("power", supply, edge)])
            lines.append("      }")
    return lines


def cell_lines(cell, corners, figures=None):
    """Lines of one cell; a logic cell needs its characterised figures."""
    check_cell(cell)
    lines = ["", f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]

    # Mark physical-only cells
    if cell.kind == "fill":
        lines += ["    is_filler_cell : true;", "    dont_use : true;", "    dont_touch : true;"]
    elif cell.kind == "tap":
        lines += ["    is_physical_only : true;", "    dont_use : true;", "    dont_touch : true;"]
    elif cell.kind != "logic":
        raise LibertyError(f"{cell.name} has unknown kind {cell.kind!r}")
    if cell.kind == "logic" and figures is None:
        raise LibertyError(f"{cell.name} has no characterised figures")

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

    # Add leakage in every input state
    if figures is not None:
        states = figures["leakage"]
        lines.append(f"    cell_leakage_power : {value(sum(power for _, power in states) / len(states))};")
        for condition, power in states:
            lines += ["    leakage_power () {", f"      when : \"{condition}\";", f"      value : {value(power)};",
                      "    }"]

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
        if cell.isolation and pin.direction == "input":
            if pin.name == cell.isolation_enable:
                lines.append("      isolation_cell_enable_pin : true;")
            else:
                lines.append("      isolation_cell_data_pin : true;")
        if pin.name in cell.functions:
            lines.append(f"      function : \"{library.expression(cell.functions[pin.name], 'liberty')}\";")
        lines += [f"      related_power_pin : {pin.supply};", "      related_ground_pin : VSS;"]
        if figures is not None and pin.direction == "input":
            capacitance = figures["capacitance"].get(pin.name)
            if capacitance is None:
                raise LibertyError(f"{cell.name} pin {pin.name} has no measured capacitance")
            lines += [f"      capacitance : {value((capacitance['rise'] + capacitance['fall']) / 2)};",
                      f"      rise_capacitance : {value(capacitance['rise'])};",
                      f"      rise_capacitance_range ({index(capacitance['rise_range'])});",
                      f"      fall_capacitance : {value(capacitance['fall'])};",
                      f"      fall_capacitance_range ({index(capacitance['fall_range'])});",
                      f"      max_transition : {value(figures['max_transition'])};"]
        if figures is not None and pin.direction == "output":
            lines.append(f"      max_capacitance : {value(pin.max_capacitance)};")
            lines += timing_lines(pin.name, figures)
        lines.append("    }")
    lines.append("  }")
    return lines


def render(corner, corners, figures, slews, loads, cells=None):
    """One corner's library; figures holds {(cell, corner): ...} for the logic cells that it lists."""
    lines = header(corner, slews, loads)
    for cell in library.CELLS if cells is None else cells:
        if cell.kind == "logic" and (cell.name, corner.name) not in figures:
            continue
        lines += cell_lines(cell, corners, figures.get((cell.name, corner.name)))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(out, limits, figures, slews, loads, cells=None):
    corners = read_corners(limits)
    texts = {}
    for corner in corners:
        path = Path(out) / Path(corner.lib).name
        texts[path] = render(corner, corners, figures, slews, loads, cells)

    # Write only once every corner has rendered
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)
