"""Cell datasheets."""

import argparse
import csv
import html
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hustle import benches, docs, kit, layers, liberty, library, report, schematic, template, verilog

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = {"tt": ROOT / "lib/hustle_tt.lib", "ss": ROOT / "lib/hustle_ss.lib"}
GEOMETRY = ROOT / "geometry"
GDS = ROOT / "build/gds"
RESULTS = ROOT / "doc/results.csv"
SIZING = ROOT / "doc/sizing.rst"
OUT = ROOT / "build/doc/cells"
CORNERS = liberty.CORNERS
GENERATOR = "hustle/datasheet.py"

# Single-point figures are taken where the Verilog specify delays are
SLEW_ENTRY = verilog.SLEW_ENTRY
LOAD_ENTRY = verilog.LOAD_ENTRY

# Every picture must stay under 100 kB
SVG_LIMIT = 100_000

EDGES = ("rise", "fall")
SUPPLIES = ("VDD", "VDDH")
DELAY_KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
ENERGY_KINDS = {"rise": "rise_power", "fall": "fall_power"}
FLAGS = ("is_level_shifter", "is_isolation_cell", "is_filler_cell", "is_physical_only", "dont_use")


class DatasheetError(Exception):
    pass


def shown(path):
    """A path as the documents name it, relative to the repository where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise DatasheetError(f"cannot read the {what} {shown(path)}: {reason}") from None


def real(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} reads {text!r}, not a finite number")
    return value


# Liberty

@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    rows: tuple

    def at(self, slew, load):
        return self.rows[slew][load]


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    when: str
    tables: dict
    energy: dict

    @property
    def label(self):
        return f"{self.pin} to {self.output}" + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class LibertyPin:
    name: str
    direction: str
    supply: str
    function: str
    capacitance: float | None
    max_capacitance: float | None


@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float
    flags: tuple
    leakage: tuple
    mean_leakage: float | None
    pins: dict
    arcs: tuple


@dataclass(frozen=True)
class Library:
    path: Path
    voltages: dict
    cells: dict


def own_text(body):
    """The body without its nested groups, so that only its own attributes remain."""
    kept, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            kept.append(char)
    return "".join(kept)


def attributes(body):
    return {match[1]: match[2].strip().strip('"')
            for match in re.finditer(r"^\s*(\w+) : ([^;\n]*);", own_text(body), re.MULTILINE)}


def read_table(body, kind, what):
    found = liberty.groups(body, kind)
    if len(found) != 1:
        raise DatasheetError(f"{what} has {'no' if not found else len(found)} {kind} table"
                             f"{'s' if len(found) > 1 else ''}")
    inner = found[0][1]
    index_1 = re.search(r'index_1 \("([^"]*)"\);', inner)
    index_2 = re.search(r'index_2 \("([^"]*)"\);', inner)
    values = re.search(r"values \((.*?)\);", inner, re.DOTALL)
    if not (index_1 and index_2 and values):
        raise DatasheetError(f"{what} {kind} lacks its index_1, index_2 or values")
    slews = liberty.numbers(index_1[1], f"{what} {kind} index_1")
    loads = liberty.numbers(index_2[1], f"{what} {kind} index_2")
    rows = [liberty.numbers(row, f"{what} {kind} values") for row in re.findall(r'"([^"]*)"', values[1])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise DatasheetError(f"{what} {kind} is not {len(slews)} by {len(loads)}")
    if not all(math.isfinite(entry) for entry in [*slews, *loads, *(entry for row in rows for entry in row)]):
        raise DatasheetError(f"{what} {kind} holds a value that is not finite")
    return Table(tuple(slews), tuple(loads), tuple(tuple(row) for row in rows))


def read_arcs(output, body, cell):
    arcs = []
    powers = []
    for _, power in liberty.groups(body, "internal_power"):
        own = attributes(power)
        powers.append((own.get("related_pin"), own.get("when", ""), own.get("related_pg_pin"), power))
    for _, timing in liberty.groups(body, "timing"):
        own = attributes(timing)
        pin, when = own.get("related_pin"), own.get("when", "")
        if not pin:
            raise DatasheetError(f"a timing group of {cell} pin {output} has no related_pin")
        what = f"{cell} {pin} to {output}" + (f" when {when}" if when else "")
        tables = {kind: read_table(timing, kind, what) for pair in DELAY_KINDS.values() for kind in pair}
        energy = {}
        for supply in SUPPLIES:
            matches = [power for related, condition, pg_pin, power in powers
                       if (related, condition, pg_pin) == (pin, when, supply)]
            if len(matches) != 1:
                raise DatasheetError(f"{what} has {len(matches)} internal_power groups for {supply}, not one")
            for edge, kind in ENERGY_KINDS.items():
                energy[(supply, edge)] = read_table(matches[0], kind, f"{what} internal_power {supply}")
        arcs.append(Arc(pin, output, when, tables, energy))
    return arcs


def read_cell(cell, body):
    own = attributes(body)
    area = real(own.get("area"), f"{cell.name} area")
    flags = tuple(flag for flag in FLAGS if own.get(flag) == "true")
    leakage = []
    for _, group in liberty.groups(body, "leakage_power"):
        state = attributes(group)
        leakage.append((state.get("when", ""), real(state.get("value"), f"{cell.name} leakage_power value")))
    mean = real(own["cell_leakage_power"], f"{cell.name} cell_leakage_power") if "cell_leakage_power" in own else None
    found = dict(liberty.groups(body, "pin"))
    pins, arcs = {}, []
    for pin in cell.pins:
        if pin.name not in found:
            raise DatasheetError(f"{cell.name} has no pin {pin.name}")
        pin_body = found[pin.name]
        values = attributes(pin_body)
        what = f"{cell.name} pin {pin.name}"
        if values.get("direction") != pin.direction:
            raise DatasheetError(f"{what} is {values.get('direction')!r}, hustle/library.py has it {pin.direction}")
        if values.get("related_power_pin") != pin.supply:
            raise DatasheetError(f"{what} has related_power_pin {values.get('related_power_pin')!r}, "
                                 f"hustle/library.py gives {pin.supply}")
        capacitance = maximum = None
        if pin.direction == "input":
            capacitance = real(values.get("capacitance"), f"{what} capacitance")
        else:
            maximum = real(values.get("max_capacitance"), f"{what} max_capacitance")
            arcs += read_arcs(pin.name, pin_body, cell.name)
        function = values.get("function", "")
        if pin.name in cell.functions and not function:
            raise DatasheetError(f"{what} has no function")
        pins[pin.name] = LibertyPin(pin.name, pin.direction, pin.supply, function, capacitance, maximum)

    # Hold the arcs to the function
    for output, function in cell.functions.items():
        related = sorted({arc.pin for arc in arcs if arc.output == output})
        if related != sorted(library.function_pins(function)):
            raise DatasheetError(f"{cell.name} {output} has arcs from {', '.join(related) or 'no pin'}, "
                                 f"its function reads {', '.join(sorted(library.function_pins(function)))}")
    if cell.kind == "logic" and (not leakage or mean is None):
        raise DatasheetError(f"{cell.name} has no leakage_power")
    if cell.kind != "logic" and "dont_use" not in flags:
        raise DatasheetError(f"{cell.name} is not marked dont_use")
    return LibertyCell(cell.name, area, flags, tuple(leakage), mean, pins, tuple(arcs))


def read_liberty(path, cells=None):
    """The figures of every cell of the library from one Liberty file; anything odd fails, naming the file."""
    text = read_text(path, "Liberty file")
    try:
        opening = re.search(r"^library \([^)]*\) \{", text, re.MULTILINE)
        if not opening:
            raise DatasheetError("is not a Liberty library")
        units = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
        header = attributes(text[opening.end():])
        for name, unit in units.items():
            if header.get(name) != unit:
                raise DatasheetError(f"has {name} {header.get(name)!r}, not {unit}")
        if not re.search(r"^\s*capacitive_load_unit \(1, pf\);", text, re.MULTILINE):
            raise DatasheetError("has no capacitive_load_unit (1, pf)")
        voltages = {name: real(value, f"voltage_map {name}")
                    for name, value in re.findall(r"^\s*voltage_map \((\w+), ([^)]*)\);", text, re.MULTILINE)}
        for supply in SUPPLIES:
            if supply not in voltages:
                raise DatasheetError(f"has no voltage_map for {supply}")
        found = dict(liberty.groups(text, "cell"))
        read = {}
        for cell in library.CELLS if cells is None else cells:
            if cell.name not in found:
                raise DatasheetError(f"has no cell {cell.name}")
            read[cell.name] = read_cell(cell, found[cell.name])
    except (DatasheetError, liberty.LibertyError) as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    return Library(Path(path), voltages, read)


def stated_point(cell, libraries):
    """(slew index, load index, slew, load) of the cell's single-point figures, the same in every table."""
    first = libraries[0].cells[cell].arcs[0].tables["cell_rise"]
    for lib in libraries:
        for arc in lib.cells[cell].arcs:
            for table in [*arc.tables.values(), *arc.energy.values()]:
                if (table.slews, table.loads) != (first.slews, first.loads):
                    raise DatasheetError(f"{shown(lib.path)}: {cell} {arc.label} has other table indices than "
                                         f"{shown(libraries[0].path)}, so no one point can be stated")
    if len(first.slews) < SLEW_ENTRY or len(first.loads) < LOAD_ENTRY:
        raise DatasheetError(f"{shown(libraries[0].path)}: {cell} has no table entry {SLEW_ENTRY}, {LOAD_ENTRY}")
    return SLEW_ENTRY - 1, LOAD_ENTRY - 1, first.slews[SLEW_ENTRY - 1], first.loads[LOAD_ENTRY - 1]


def check_corners(cell, libraries):
    """Both corners must list the same arcs and leakage states."""
    first = libraries[0].cells[cell]
    for lib in libraries[1:]:
        other = lib.cells[cell]
        if [arc.label for arc in other.arcs] != [arc.label for arc in first.arcs]:
            raise DatasheetError(f"{shown(lib.path)}: {cell} has other arcs than in {shown(libraries[0].path)}")
        if [state for state, _ in other.leakage] != [state for state, _ in first.leakage]:
            raise DatasheetError(f"{shown(lib.path)}: {cell} has other leakage states than in "
                                 f"{shown(libraries[0].path)}")


# Geometry summary

@dataclass(frozen=True)
class Geometry:
    path: Path
    width: float
    height: float
    sites: int
    area: float
    extent: tuple


def read_geometry(path, cell):
    """Size, sites and area of a cell from its geometry summary."""
    text = read_text(path, "geometry summary")
    lines = text.split("\n")
    where = shown(path)
    if not lines[0].startswith("# Generated by hustle/summary.py"):
        raise DatasheetError(f"{where} is not a geometry summary")
    if f"cell {cell.name}" not in lines:
        raise DatasheetError(f"{where} does not summarise {cell.name}")
    size = next((re.fullmatch(r"size (\S+) x (\S+) um, from \((\S+), (\S+)\)", line) for line in lines
                 if line.startswith("size ")), None)
    if not size:
        raise DatasheetError(f"{where} has no size line")
    extent = (real(size[1], f"{where} size"), real(size[2], f"{where} size"))
    boundary = [line.split() for line in lines if line.startswith("prBoundary.boundary ")]
    if len(boundary) != 1 or len(boundary[0]) != 4:
        raise DatasheetError(f"{where} has no prBoundary.boundary row")
    area = real(boundary[0][2], f"{where} prBoundary.boundary area")
    width = round(area / template.HEIGHT, 3)
    sites = width / template.SITE
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{where}: a boundary of {area} um2 is {sites:.3f} sites wide, not a whole number")
    if round(sites) != cell.sites:
        raise DatasheetError(f"{where} gives {round(sites)} sites, hustle/library.py {cell.sites}")
    return Geometry(Path(path), width, template.HEIGHT, round(sites), area, extent)


# Sign-off figures

FIRST_LINE = re.compile(r"# Generated by hustle/report\.py from the sign-off report (\S+) \(verdict (\w+)\) of commit "
                        r"([0-9a-f]{7,40}) (with a clean working tree|with uncommitted changes in the working tree); "
                        r"edit the study, not this file\.")
HEADER = ["cell", "bench", "corner", "figure", "unit", "netlist", "value", "schematic", "change_pct"]

# Bench figures of a datasheet, and the isolation figures of each state with VDD off
BENCH_FIGURES = ("tplh_ps", "tphl_ps", "tp_ps", "a_rise_ps", "a_fall_ps", "energy_fj", "leak_nw", "leak_high_nw",
                 "leak_low_nw", "thick_vgs_v", "thick_vgd_v", "thick_vds_v", "thick_vgs_over_ps", "thin_vgs_v",
                 "thin_vgd_v", "thin_vds_v", "translates")
STATE_FIGURES = {name: unit for name, (unit, _) in benches.ISOLATION_RECORDED.items()}
VDDH_FIGURE = "vddh_nw"


@dataclass(frozen=True)
class Results:
    path: Path
    verdict: str
    commit: str
    tree: str
    rows: dict

    @property
    def run(self):
        return f"the sign-off run of commit {self.commit} (verdict {self.verdict}, {self.tree})"


def read_results(path):
    """The sign-off figures that doc/results.csv holds, with the run that made them."""
    text = read_text(path, "sign-off figures")
    where = shown(path)
    lines = text.split("\n")
    first = FIRST_LINE.fullmatch(lines[0])
    if not first:
        raise DatasheetError(f"{where}: the first line does not name the sign-off report and commit")
    rows = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if number == 2:
            if fields != HEADER:
                raise DatasheetError(f"{where}:2: the header is not {','.join(HEADER)}")
            continue
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}:{number}: cannot read {','.join(fields)!r}")
        cell, bench, corner, figure, unit, netlist, value, schematic, change = fields
        if corner not in CORNERS:
            raise DatasheetError(f"{where}:{number}: corner {corner!r} is neither {' nor '.join(CORNERS)}")
        numbers = [None if entry == "" else real(entry, f"{where}:{number}: {figure}")
                   for entry in (value, schematic, change)]
        key = (cell, bench, corner, figure)
        if key in rows:
            raise DatasheetError(f"{where}:{number}: {cell} {bench} {figure} at {corner} appears twice")
        rows[key] = (unit, netlist, numbers[0])
    if len(lines) < 2 or not rows:
        raise DatasheetError(f"{where} holds no figures")
    return Results(Path(path), first[2], first[3], first[4], rows)


def bench_of(cell):
    return next((entry for entry in report.ENTRIES if entry.cell == cell and not entry.reference), None)


def value_of(results, cell, bench, corner, name, unit, optional=False):
    row = results.rows.get((cell, bench, corner, name))
    where = shown(results.path)
    if row is None or row[2] is None:
        if optional:
            return None
        raise DatasheetError(f"{where} has no {'value in its ' if row else ''}row {cell},{bench},{corner},{name}")
    if row[0] != unit:
        raise DatasheetError(f"{where}: {cell} {name} at {corner} is in {row[0]!r}, not {unit!r}")
    if row[1] != "extracted":
        raise DatasheetError(f"{where}: {cell} {name} at {corner} was measured on the {row[1]} netlist, "
                             f"not the extracted one")
    return row[2]


def bench_figures(results, cell):
    """{corner: {figure: value}} of the cell's own bench; a delay may be absent only where it does not translate."""
    entry = bench_of(cell)
    found = {}
    for corner in CORNERS:
        values = {}
        translates = value_of(results, cell, entry.bench, corner, "translates", "")
        if translates not in (0, 1):
            raise DatasheetError(f"{shown(results.path)}: {cell} translates reads {translates} at {corner}")
        for figure in report.figures_of(entry.group):
            if figure.name not in BENCH_FIGURES:
                continue
            optional = figure.may_miss and translates == 0
            value = value_of(results, cell, entry.bench, corner, figure.name, figure.unit, optional)
            if value is not None:
                values[figure.name] = value
        found[corner] = values
    return found


def vdd_off_states(results, cell):
    """{(state, corner): {figure: value}} of the shifter with VDD off, and {corner: VDDH power} where given."""
    where = shown(results.path)
    found = {}
    for state in ("high", "low"):
        for corner in CORNERS:
            values = {name: value_of(results, cell, benches.ISOLATION, corner, f"a_{state}_{name}", unit)
                      for name, unit in STATE_FIGURES.items()}
            wrong = report.state_problems(f"{cell} a_{state}", corner, values)
            if wrong:
                raise DatasheetError(f"{where}: " + "; ".join(wrong))
            found[(state, corner)] = values
    powers = {corner: value_of(results, cell, benches.ISOLATION, corner, VDDH_FIGURE, "nW", True) for corner in CORNERS}
    return found, {corner: power for corner, power in powers.items() if power is not None}


# Sizing study

def simple_tables(text):
    """Every reStructuredText simple table of a text as (header, rows), each row a list of cells."""
    lines = text.split("\n")
    rule = re.compile(r"=+( +=+)*")
    tables = []
    index = 0
    while index < len(lines):
        if not (rule.fullmatch(lines[index]) and index + 2 < len(lines) and rule.fullmatch(lines[index + 2])):
            index += 1
            continue
        spans = [(match.start(), match.end()) for match in re.finditer("=+", lines[index])]

        def cells(line):
            parts = [line[start:end].strip() for start, end in spans[:-1]]
            return parts + [line[spans[-1][0]:].strip()]

        header = cells(lines[index + 1])
        rows = []
        index += 3
        while index < len(lines) and not rule.fullmatch(lines[index]):
            rows.append(cells(lines[index]))
            index += 1
        tables.append((header, rows))
        index += 1
    return tables


@dataclass(frozen=True)
class Sizing:
    path: Path
    widths: dict
    keeper: dict
    vddl: dict


def find_table(tables, header, where, what):
    for found, rows in tables:
        if found[:len(header)] == header:
            return found, rows
    raise DatasheetError(f"{where} has no table of {what} (a table headed {'  '.join(header)})")


def read_sizing(path):
    """The chosen sizes and the lowest-VDDL search on LS_DCVSL_X1's extraction from the sizing study."""
    text = read_text(path, "sizing study")
    where = shown(path)
    tables = simple_tables(text)

    # Read the load width of each shifter
    header, rows = find_table(tables, ["cell", "swept", "chosen um"], where, "load widths")
    widths = {}
    for row in rows:
        widths[row[0]] = (row[1], real(row[2], f"{where}: chosen width of {row[0]}"))

    # Read the chosen keeper form
    forms = [(header, rows) for header, rows in tables
             if header[0] == "form" and any(row[0] == "chosen" for row in rows)]
    if len(forms) != 1:
        raise DatasheetError(f"{where} has {len(forms)} tables of keeper forms (headed form, with a row chosen), "
                             f"not one")
    header, rows = forms[0]
    named = {row[0]: row for row in rows}
    for name in ("keeper", "keeper W/L um", "pull-down fingers", "output PMOS um"):
        if name not in named:
            raise DatasheetError(f"{where}: the table of keeper forms has no row {name!r}")
    chosen = [column for column, mark in enumerate(named["chosen"]) if column and mark == "yes"]
    if len(chosen) != 1:
        raise DatasheetError(f"{where}: the table of keeper forms marks {len(chosen)} forms chosen, not one")
    column = chosen[0]
    fingers = real(named["pull-down fingers"][column], f"{where}: pull-down fingers")
    if fingers != int(fingers):
        raise DatasheetError(f"{where}: form {header[column]} has {fingers} pull-down fingers, not a whole number")
    keeper = {"form": header[column], "keeper": named["keeper"][column], "size": named["keeper W/L um"][column],
              "fingers": int(fingers), "output": real(named["output PMOS um"][column], f"{where}: output PMOS width")}

    # Read the lowest VDDL found on the extraction
    header, rows = find_table(tables, ["corner", "lowest VDDL mV", "rerun there", "rerun 1 mV below"], where,
                              "the lowest VDDL after extraction")
    vddl = {}
    for row in rows:
        vddl[row[0]] = (real(row[1], f"{where}: lowest VDDL at {row[0]}"), row[2], row[3])
    missing = [corner for corner in CORNERS if corner not in vddl]
    if missing:
        raise DatasheetError(f"{where}: the lowest VDDL after extraction has no row for {', '.join(missing)}")
    return Sizing(Path(path), widths, keeper, vddl)


# Layer properties

@dataclass(frozen=True)
class Style:
    name: str
    fill: str
    frame: str
    dither: str
    order: int


def read_layer_properties(path):
    """{(layer, datatype): Style} and the custom dither patterns of the kit's layer properties."""
    text = read_text(path, "layer properties")
    styles, patterns = {}, {}
    for order, fields in enumerate(layers.property_entries(text)):
        source = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", fields.get("source", ""))
        if not (source and fields.get("name")):
            continue
        styles[(int(source[1]), int(source[2]))] = Style(fields["name"], fields.get("fill-color", ""),
                                                       fields.get("frame-color", ""),
                                                       fields.get("dither-pattern", ""), order)
    for block in re.findall(r"<custom-dither-pattern>(.*?)</custom-dither-pattern>", text, re.DOTALL):
        order = re.search(r"<order>(\d+)</order>", block)
        lines = re.findall(r"<line>([.*]+)</line>", block)
        if order and lines:
            patterns[f"C{order[1]}"] = lines
    if not styles:
        raise DatasheetError(f"{shown(path)} names no layers")
    return styles, patterns


def layer_properties_path(path=None):
    return Path(path) if path else kit.layer_properties()


def layer_properties_name(path=None):
    """The layer properties as the documents name them, under $PDK_ROOT when they are the kit's."""
    if path:
        return shown(path)
    return f"$PDK_ROOT/{kit.KIT}/libs.tech/klayout/tech/{kit.layer_properties().name}"


# Layout picture

# Picture scale in screen pixels a um, then margin, dither pixel, text and legend sizes in um
PIXELS_PER_UM = 40
MARGIN_UM = 0.3
DITHER_UM = 0.05
TEXT_UM = 0.36
LEGEND_UM = 4.0


def colour(value, what):
    if not re.fullmatch(r"#[0-9a-fA-F]{6}", value):
        raise DatasheetError(f"{what} has colour {value!r}, not #rrggbb")
    return value.lower()


def polygon_path(points):
    """An SVG path of a closed polygon, with H and V where an edge is straight."""
    (x, y), rest = points[0], points[1:]
    parts = [f"M{x} {y}"]
    for next_x, next_y in rest:
        if next_y == y:
            parts.append(f"H{next_x}")
        elif next_x == x:
            parts.append(f"V{next_y}")
        else:
            parts.append(f"L{next_x} {next_y}")
        x, y = next_x, next_y
    return "".join(parts) + "Z"


def dither_path(lines, pixel):
    """The set pixels of a dither pattern as runs, one path."""
    parts = []
    for row, line in enumerate(lines):
        for match in re.finditer(r"\*+", line):
            parts.append(f"M{match.start() * pixel} {row * pixel}h{len(match[0]) * pixel}v{pixel}"
                         f"h-{len(match[0]) * pixel}z")
    return "".join(parts)


def layout_svg(gds, cell, styles, patterns, properties_name):
    """The drawing layers of a cell's GDS as SVG, each merged, in the kit's colours and fill patterns."""
    where = shown(gds)
    if not Path(gds).is_file():
        raise DatasheetError(f"cannot read the layout {where}: there is no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"cannot read the layout {where}: {str(error).strip()}") from None
    top = layout.cell(cell.name)
    if top is None:
        raise DatasheetError(f"{where} has no cell {cell.name}")
    dbu = layout.dbu
    pixel = round(DITHER_UM / dbu)

    # Collect the merged shapes of each drawing layer and the placement boundary
    drawn, boundary = [], None
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        style = styles.get((info.layer, info.datatype))
        if style is None:
            raise DatasheetError(f"{where}: layer {info.layer}/{info.datatype} is not in {properties_name}")
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        if style.name == "prBoundary.boundary":
            boundary = region.bbox()
        elif style.name.endswith(".drawing"):
            drawn.append((style, region))
    if boundary is None:
        raise DatasheetError(f"{where}: {cell.name} has no placement boundary (prBoundary.boundary)")
    if not drawn:
        raise DatasheetError(f"{where}: {cell.name} has no shape on a drawing layer")
    drawn.sort(key=lambda pair: pair[0].order)

    # Place the cell and the legend
    box = db.Box(boundary)
    for _, region in drawn:
        box += region.bbox()
    margin = round(MARGIN_UM / dbu)
    text = round(TEXT_UM / dbu)
    legend_x = box.right + 2 * margin
    legend_rows = len(drawn) + 1
    width = legend_x + round(LEGEND_UM / dbu) - box.left + margin
    height = max(box.height(), legend_rows * 2 * text) + 2 * margin + 3 * text
    left, top_y = box.left - margin, box.top + margin

    def x_of(x):
        return x - left

    def y_of(y):
        return top_y - y

    scale = PIXELS_PER_UM * dbu
    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * scale:.0f}" height="{height * scale:.0f}" '
        f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="{text}">',
        f"<title>{cell.name} layout</title>",
        f"<desc>Drawing layers of {html.escape(where)}, each layer merged, in the colours and fill patterns of "
        f"{html.escape(properties_name)}; the frame is the placement boundary.</desc>",
        '<rect width="100%" height="100%" fill="#ffffff"/>',
        "<defs>",
    ]

    # Add each layer's fill pattern
    for style, _ in drawn:
        what = f"{properties_name} {style.name}"
        fill = colour(style.fill, what)
        layer_id = style.name.split(".")[0]
        if style.dither == "I1":
            continue
        if style.dither == "I0":
            rows = ["*"]
        elif style.dither in patterns:
            rows = patterns[style.dither]
        else:
            raise DatasheetError(f"{what} has dither pattern {style.dither!r}, which cannot be drawn")
        lines.append(f'<pattern id="fill-{layer_id}" width="{len(rows[0]) * pixel}" height="{len(rows) * pixel}" '
                     f'patternUnits="userSpaceOnUse"><path fill="{fill}" d="{dither_path(rows, pixel)}"/></pattern>')
    lines.append("</defs>")

    # Draw each layer, polygons sorted so that the file never changes with the merge order
    for style, region in drawn:
        layer_id = style.name.split(".")[0]
        frame = colour(style.frame, f"{properties_name} {style.name}")
        shapes = []
        for polygon in region.each():
            contours = [[(x_of(point.x), y_of(point.y)) for point in polygon.each_point_hull()]]
            contours += [[(x_of(point.x), y_of(point.y)) for point in polygon.each_point_hole(hole)]
                         for hole in range(polygon.holes())]
            shapes.append(contours)
        shapes.sort()
        path = "".join(polygon_path(contour) for contours in shapes for contour in contours)
        fill = "none" if style.dither == "I1" else f"url(#fill-{layer_id})"
        lines.append(f'<path id="{layer_id}" fill="{fill}" fill-rule="evenodd" stroke="{frame}" '
                     f'stroke-width="1" vector-effect="non-scaling-stroke" d="{path}"/>')

    # Frame the placement boundary
    lines.append(f'<rect x="{x_of(boundary.left)}" y="{y_of(boundary.top)}" width="{boundary.width()}" '
                 f'height="{boundary.height()}" fill="none" stroke="#000000" stroke-width="2" '
                 f'vector-effect="non-scaling-stroke"/>')

    # Add the legend and a 1 um scale bar
    row_y = margin
    for style, _ in drawn:
        layer_id = style.name.split(".")[0]
        fill = "none" if style.dither == "I1" else f"url(#fill-{layer_id})"
        lines.append(f'<rect x="{x_of(legend_x)}" y="{row_y}" width="{text * 2}" height="{text}" fill="{fill}" '
                     f'stroke="{colour(style.frame, style.name)}" stroke-width="1" '
                     f'vector-effect="non-scaling-stroke"/>')
        lines.append(f'<text x="{x_of(legend_x) + text * 3}" y="{row_y + text}">{layer_id}</text>')
        row_y += 2 * text
    bar = round(1 / dbu)
    bar_y = y_of(box.bottom) + margin + text
    lines.append(f'<path d="M{x_of(box.left)} {bar_y}h{bar}" stroke="#000000" stroke-width="2" '
                 f'vector-effect="non-scaling-stroke"/>')
    lines.append(f'<text x="{x_of(box.left) + bar + text // 2}" y="{bar_y + text // 3}">1 um</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# Delay plot

PLOT_WIDTH = 560
PANEL_HEIGHT = 300
PLOT_LEFT, PLOT_RIGHT, PLOT_TOP, PLOT_BOTTOM = 64, 24, 34, 46
LEGEND_HEIGHT = 30
NOTE_HEIGHT = 44
CURVE_COLOURS = {"rise": "#1f5fa8", "fall": "#c0392b"}
CURVE_DASHES = {"tt": "", "ss": ' stroke-dasharray="6 4"'}


def axis(largest, ticks=5):
    """(top, step) of an axis from 0 that holds largest, in steps of 1, 2 or 5 times a power of ten."""
    if not (largest > 0 and math.isfinite(largest)):
        raise DatasheetError(f"cannot scale an axis to {largest}")
    raw = largest / ticks
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 5, 10) if factor * power >= raw * (1 - 1e-9))
    return math.ceil(largest / step - 1e-9) * step, step


def tick_text(value, step):
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    return f"{value:.{decimals}f}"


def delay_curves(cell, slew, libraries):
    """[(arc label, {(corner, edge): [(load fF, delay ps)]})] for every arc of the cell."""
    panels = []
    arcs = libraries[0].cells[cell].arcs
    for index, arc in enumerate(arcs):
        curves = {}
        for corner, lib in zip(CORNERS, libraries):
            own = lib.cells[cell].arcs[index]
            for edge in EDGES:
                table = own.tables[DELAY_KINDS[edge][0]]
                curves[(corner, edge)] = [(load * 1000, table.at(slew, column) * 1000)
                                          for column, load in enumerate(table.loads)]
        panels.append((arc.label, curves))
    return panels


def delay_svg(cell, panels, slew_ns, source):
    """Delay against load of every arc at tt and ss, one panel an arc, written by hand so that it is byte-stable."""
    height = LEGEND_HEIGHT + PANEL_HEIGHT * len(panels) + NOTE_HEIGHT
    inner_width = PLOT_WIDTH - PLOT_LEFT - PLOT_RIGHT
    inner_height = PANEL_HEIGHT - PLOT_TOP - PLOT_BOTTOM
    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT_WIDTH}" height="{height}" '
        f'viewBox="0 0 {PLOT_WIDTH} {height}" font-family="sans-serif" font-size="12">',
        f"<title>{cell} delay against load</title>",
        f"<desc>Delay of each arc against load at an input slew of {slew_ns:g} ns, at tt and ss, from "
        f"{html.escape(source)}.</desc>",
        '<rect width="100%" height="100%" fill="#ffffff"/>',
    ]

    # Add the legend
    x = PLOT_LEFT
    for corner in CORNERS:
        for edge in EDGES:
            lines.append(f'<path d="M{x} 16h24" stroke="{CURVE_COLOURS[edge]}" stroke-width="2" '
                         f'fill="none"{CURVE_DASHES[corner]}/>')
            lines.append(f'<text x="{x + 30}" y="20">{corner}, output {edge}</text>')
            x += 118

    for number, (label, curves) in enumerate(panels):
        offset = LEGEND_HEIGHT + number * PANEL_HEIGHT
        x_top, x_step = axis(max(load for points in curves.values() for load, _ in points))
        y_top, y_step = axis(max(delay for points in curves.values() for _, delay in points))
        left, bottom = PLOT_LEFT, offset + PLOT_TOP + inner_height

        def x_of(load):
            return left + load / x_top * inner_width

        def y_of(delay):
            return bottom - delay / y_top * inner_height

        # Draw the frame, grid and ticks
        lines.append(f'<text x="{left}" y="{offset + 20}" font-weight="bold">{html.escape(label)}</text>')
        lines.append(f'<rect x="{left}" y="{offset + PLOT_TOP}" width="{inner_width}" height="{inner_height}" '
                     f'fill="none" stroke="#000000"/>')
        for step in range(round(y_top / y_step) + 1):
            value = step * y_step
            lines.append(f'<line x1="{left}" y1="{y_of(value):.2f}" x2="{left + inner_width}" y2="{y_of(value):.2f}" '
                         f'stroke="#dddddd"/>')
            lines.append(f'<text class="y-tick" x="{left - 6}" y="{y_of(value):.2f}" text-anchor="end" '
                         f'dominant-baseline="middle">{tick_text(value, y_step)}</text>')
        for step in range(round(x_top / x_step) + 1):
            value = step * x_step
            lines.append(f'<line x1="{x_of(value):.2f}" y1="{bottom}" x2="{x_of(value):.2f}" y2="{bottom + 4}" '
                         f'stroke="#000000"/>')
            lines.append(f'<text class="x-tick" x="{x_of(value):.2f}" y="{bottom + 16}" '
                         f'text-anchor="middle">{tick_text(value, x_step)}</text>')
        lines.append(f'<text x="{left + inner_width / 2:.1f}" y="{bottom + 36}" text-anchor="middle">load (fF)</text>')
        lines.append(f'<text transform="translate(16 {offset + PLOT_TOP + inner_height / 2:.1f}) rotate(-90)" '
                     f'text-anchor="middle">delay (ps)</text>')

        # Draw the curves with a mark at every load of the table
        for corner in CORNERS:
            for edge in EDGES:
                points = curves[(corner, edge)]
                joined = " ".join(f"{x_of(load):.2f},{y_of(delay):.2f}" for load, delay in points)
                lines.append(f'<polyline class="curve" data-arc="{html.escape(label)}" data-corner="{corner}" '
                             f'data-edge="{edge}" points="{joined}" fill="none" stroke="{CURVE_COLOURS[edge]}" '
                             f'stroke-width="2"{CURVE_DASHES[corner]}/>')
                fill = CURVE_COLOURS[edge] if corner == "tt" else "#ffffff"
                for load, delay in points:
                    lines.append(f'<circle cx="{x_of(load):.2f}" cy="{y_of(delay):.2f}" r="3" fill="{fill}" '
                                 f'stroke="{CURVE_COLOURS[edge]}"/>')

    lines.append(f'<text x="{PLOT_LEFT}" y="{height - 20}">Input slew {slew_ns:g} ns.</text>')
    lines.append(f'<text x="{PLOT_LEFT}" y="{height - 6}">{html.escape(sentence(source))}.</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# Numbers as the datasheets print them

def tenths(value):
    text = f"{value:.1f}"
    return "0.0" if float(text) == 0 else text


def picoseconds(nanoseconds):
    return tenths(nanoseconds * 1000)


def femtojoules(picojoules):
    return tenths(picojoules * 1000)


def femtofarads(picofarads):
    return docs.significant(picofarads * 1000)


def nanowatts(value):
    return docs.significant(value)


def bench_value(figure, value):
    if figure.name == "translates":
        return "yes" if value == 1 else "no"
    if figure.unit in ("ps", "fJ"):
        return tenths(value)
    if figure.unit == "nW":
        return nanowatts(value)
    if figure.unit == "V":
        return f"{value:.3f}"
    return f"{value:g}"


def article(words):
    return ("an " if words[0] in "aeiou" else "a ") + words


def sentence(words):
    return words[0].upper() + words[1:]


# Document

@dataclass(frozen=True)
class Inputs:
    liberty: dict
    geometry: Path
    gds: Path
    results: Path
    sizing: Path
    layers: Path | None = None
    schematics: Path = schematic.SCHEMATICS


KIND_WORDS = {"tap": "well and substrate ties", "fill": "filler"}


def function_text(cell, lib_cell):
    if not cell.functions:
        return "none"
    return ", ".join(f"{output} = {lib_cell.pins[output].function}" for output in cell.functions)


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def opening(cell, lib_cell):
    """What the cell does, in a sentence or two."""
    if cell.kind == "tap":
        return [f"{cell.name} ties the substrate to VSS, the LV NWell to VDD and the HV NWell to VDDH, and holds no "
                f"device. It has no logic function and no signal pin."]
    if cell.kind == "fill":
        return [f"{cell.name} is a filler {cell.sites} sites wide. It {cell.about}, and holds no device. It has no "
                f"logic function and no signal pin."]
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    about = cell.about
    if cell.isolation and about.startswith("isolation ") and not about.startswith("isolation cell"):
        about = "isolation cell " + about[len("isolation "):]
    text = [f"{cell.name} is {article(about)}. Its function is ``{function_text(cell, lib_cell)}``."]
    supplies = sorted({pin.supply for pin in cell.pins})
    if len(supplies) > 1:
        text.append(f"{', '.join(pin.name for pin in inputs)} swings between VSS and {inputs[0].supply}, and "
                    f"{', '.join(pin.name for pin in outputs)} between VSS and {outputs[0].supply}.")
    else:
        text.append(f"Every signal pin swings between VSS and {supplies[0]}.")
    if cell.isolation:
        text.append(f"{cell.isolation_enable} is its isolation enable.")
    return [" ".join(text)]


def usage(cell, lib_cell):
    """Where a physical cell goes."""
    flags = " and ".join(flag for flag in lib_cell.flags)
    if cell.kind == "tap":
        text = (f"Place TAP at both ends of every row. Its wells, ThickGateOx and implants reach "
                f"{template.TAP_EXTENSION} um past its sides, so it is the only cell that may end a row and is clean "
                f"on its own there. The block flow also places TAP columns inside its rows, under its power straps.")
    else:
        text = ("FILL (2 sites) and FILL3 (3 sites) carry the rails, the VDDH stripe, the wells, the implants and the "
                "tie strips across a gap between cells. Together they fill every gap of 2 sites or more, so a "
                "placement must never leave a gap of one site.")
    return [text, "", f"The Liberty marks {cell.name} {flags}, so synthesis never picks it."]


def pin_section(cell, libraries, names):
    levels = {supply: " and ".join(f"{lib.voltages[supply]:g} V at {corner}" for corner, lib in zip(CORNERS, libraries))
              for supply in SUPPLIES}
    voltages = ", ".join(f"{supply} ({levels[supply]})" for supply in SUPPLIES)
    text = heading("Pins") + [
        f"Every cell has the supply pins {voltages} and VSS, which the cell template draws as the rails and the "
        f"VDDH stripe.",
        "",
    ]
    if not cell.pins:
        return text
    rows = []
    for pin in cell.pins:
        found = [lib.cells[cell.name].pins[pin.name] for lib in libraries]
        row = [pin.name, pin.direction, pin.supply]
        row += [femtofarads(one.capacitance) if one.capacitance is not None else "" for one in found]
        row.append(femtofarads(found[0].max_capacitance) if found[0].max_capacitance is not None else "")
        rows.append(row)
    headers = ["pin", "direction", "supply"] + [f"capacitance {corner} (fF)" for corner in CORNERS] + ["max load (fF)"]
    text += [
        f"Capacitance is the mean of the rise and fall capacitance, and max load is the output's max_capacitance, "
        f"both from the characterisation in {names}.",
        "",
        docs.table(headers, rows),
        "",
    ]
    return text


def size_section(cell, geometry):
    rows = [
        ("width", f"{geometry.width:.2f} um, {geometry.sites} sites of {template.SITE} um"),
        ("height", f"{geometry.height:.2f} um"),
        ("area", f"{geometry.area:.2f} um2"),
        ("drawn extent", f"{geometry.extent[0]:.2f} x {geometry.extent[1]:.2f} um"),
    ]
    return heading("Size") + [
        f"Width and area are those of the placement boundary in the geometry summary {shown(geometry.path)}. The "
        f"drawn extent is larger, because the wells and implants reach past the boundary.",
        "",
        docs.table(["figure", "value"], rows),
        "",
    ]


def layout_section(cell, gds, properties_name):
    return heading("Layout") + [
        f".. image:: {cell.name}_layout.svg",
        "",
        f"The picture shows the drawing layers of {shown(gds)}, which ``make gds`` builds, each layer merged, in "
        f"the colours and fill patterns of the kit's layer properties ({properties_name}). The black frame is the "
        f"placement boundary.",
        "",
    ]


def read_capacitors(cell, folder):
    try:
        return schematic.capacitors(cell.name, folder)
    except schematic.SchematicError as error:
        raise DatasheetError(f"{cell.name}: {error}") from None


def capacitor_section(cell, capacitors, folder):
    if not capacitors:
        return []
    rows = [[name, item.model, item.top, item.bottom, f"{item.width:g} x {item.length:g}", f"{item.area:g}",
             item.multiplier] for name, item in capacitors.items()]
    return heading("Capacitors") + [
        f"{cell.name} holds these MIM capacitors, read from its schematic "
        f"{shown(Path(folder) / f'{cell.name}.spice')}. The top plate is on TopMetal1 and the bottom plate on Metal5.",
        "",
        docs.table(["capacitor", "model", "top plate", "bottom plate", "W x L (um)", "area (um2)", "m"], rows),
        "",
    ]


def timing_section(cell, libraries, names, point):
    slew_index, load_index, slew, load = point
    rows = []
    for index, arc in enumerate(libraries[0].cells[cell.name].arcs):
        for edge in EDGES:
            delay, transition = DELAY_KINDS[edge]
            arcs = [lib.cells[cell.name].arcs[index] for lib in libraries]
            rows.append([arc.label, edge]
                        + [picoseconds(one.tables[delay].at(slew_index, load_index)) for one in arcs]
                        + [picoseconds(one.tables[transition].at(slew_index, load_index)) for one in arcs])
    headers = (["arc", "output"] + [f"delay {corner} (ps)" for corner in CORNERS]
               + [f"slew {corner} (ps)" for corner in CORNERS])
    return heading("Timing") + [
        f"Delay and output slew are read from the characterisation in {names} at an input slew of {slew:g} ns and a "
        f"load of {femtofarads(load)} fF (index_1 entry {SLEW_ENTRY} and index_2 entry {LOAD_ENTRY} of the tables), "
        f"where the Verilog models take their specify delays. Delay runs from 50 % of the input pin's supply to 50 % "
        f"of the output's, and slew from 20 % to 80 % of the output's supply.",
        "",
        docs.table(headers, rows),
        "",
        f".. image:: {cell.name}_delay.svg",
        "",
        f"The plot gives the delay of each arc against every load of the tables at the same input slew, at tt "
        f"(solid) and ss (dashed), from the same characterisation.",
        "",
    ]


def energy_section(cell, libraries, names, point):
    slew_index, load_index, _, _ = point
    rows = []
    for index, arc in enumerate(libraries[0].cells[cell.name].arcs):
        arcs = [lib.cells[cell.name].arcs[index] for lib in libraries]
        for edge in EDGES:
            for supply in SUPPLIES:
                rows.append([arc.label, edge, supply]
                            + [femtojoules(one.energy[(supply, edge)].at(slew_index, load_index)) for one in arcs])
    headers = ["arc", "output", "supply"] + [f"{corner} (fJ)" for corner in CORNERS]
    return heading("Energy") + [
        f"The internal energy of each transition from each supply is read from the characterisation in {names} at "
        f"the same point. It leaves out that supply's leakage over the transition and, when the output rises, the "
        f"C V^2 that charges the load from the output's supply.",
        "",
        docs.table(headers, rows),
        "",
    ]


def leakage_section(cell, libraries, names):
    states = libraries[0].cells[cell.name].leakage
    rows = [[state] + [nanowatts(dict(lib.cells[cell.name].leakage)[state]) for lib in libraries]
            for state, _ in states]
    rows.append(["mean"] + [nanowatts(lib.cells[cell.name].mean_leakage) for lib in libraries])
    return heading("Leakage") + [
        f"The leakage of each input state, from both supplies and the input drivers, is read from the "
        f"characterisation in {names}.",
        "",
        docs.table(["input state"] + [f"{corner} (nW)" for corner in CORNERS], rows),
        "",
    ]


def bench_section(cell, results):
    entry = bench_of(cell.name)
    found = bench_figures(results, cell.name)
    bench = benches.bench(entry.bench)
    output = next(pin.name for pin in cell.pins if pin.direction == "output")
    rows = []
    for figure in report.figures_of(entry.group):
        if figure.name not in BENCH_FIGURES:
            continue
        cells = []
        for corner in CORNERS:
            values = found[corner]
            if figure.name in values:
                cells.append(bench_value(figure, values[figure.name]))
            else:
                cells.append("miss")
        rows.append([figure.label, figure.unit] + cells)
    return heading("Bench figures") + [
        f"{sentence(results.run)} measured {cell.name} on its extracted netlist in its own bench, which drives A from "
        f"INV_LV_X1 and loads {output} with {bench.load_ff} fF. The topology table describes "
        f"the bench and compares the cell with the kit's own. The figures are read from {shown(results.path)}. "
        f"Unlike the Liberty's internal energy, the energy per transition here holds the load's charge. The topology "
        f"table compares the stress peaks with the gate ratings of the SG13G2 Process Specification.",
        "",
        docs.table(["figure", "unit"] + list(CORNERS), rows),
        "",
    ]


def vdd_off_section(cell, results):
    states, powers = vdd_off_states(results, cell.name)
    rows = []
    for state in ("high", "low"):
        row = [f"A {state}"]
        for corner in CORNERS:
            values = states[(state, corner)]
            row += [report.settled_output(values, state), benches.span(values["length_us"] * 1e-6)]
        rows.append(row)
    drawn = [f"{nanowatts(powers[corner])} nW at {corner}" for corner in CORNERS if corner in powers]
    power = (f" With VDD off, the cell draws {' and '.join(drawn)} from VDDH, the larger of the two states."
             if drawn else "")
    return heading("With VDD off") + [
        f"In the isolation bench of {results.run}, {cell.name} drives {benches.ISOLATION_CELL} with ISO high while "
        f"VDD falls to 0 V, once with A high and once with A low. Held means that X settles at the level that A gave "
        f"it, and X high or low that it settles within {(1 - report.HIGH_SHARE) * 100:.0f} % of that rail. The "
        f"transient is run longer until every latch node has settled, and its column gives the length of the last "
        f"run. The figures are read from {shown(results.path)}.{power}",
        "",
        docs.table(["A before VDD fell"] + [f"{corner} {column}" for corner in CORNERS
                                            for column in ("output", "transient")], rows),
        "",
    ]


# Shifters whose extraction does not translate at a VDDL of 1000 mV at tt or at ss, each listed in signoff/pending
MISSES_VDDL_ROW = ("LS_CM_X1",)


def vddl_section(cell, sizing):
    text = heading("Lowest VDDL") + [
        "The lowest VDDL at which the cell still translates is not given until the lowest-VDDL study is built.",
        "",
    ]
    if cell.name != "LS_DCVSL_X1":
        text.append("The sizing study searched LS_DCVSL_X1 alone, so no value is quoted here.")
        if cell.name in MISSES_VDDL_ROW:
            text.append("The cell does not translate at a VDDL of 1000 mV at tt or at ss, so it misses the "
                        "specification's 1000 mV row, which signoff/pending lists as unmet.")
        return text + [""]
    rows = [[corner, f"{sizing.vddl[corner][0]:.0f}", sizing.vddl[corner][1], sizing.vddl[corner][2]]
            for corner in CORNERS]
    return text + [
        f"Until then, the sizing study ({shown(sizing.path)}) gives the lowest VDDL that its own search found on "
        f"this cell's extracted netlist, with VDDH at the corner's value. These are the sizing study's figures, "
        f"not the lowest-VDDL study's.",
        "",
        docs.table(["corner", "lowest VDDL (mV)", "rerun there", "rerun 1 mV below"], rows),
        "",
    ]


def sizes_section(cell, sizing):
    where = shown(sizing.path)
    if cell.name not in sizing.widths:
        raise DatasheetError(f"{where}: the table of load widths has no row for {cell.name}")
    swept, width = sizing.widths[cell.name]
    rows = [(f"swept PMOS ({swept})", f"{width:.2f} um")]
    if cell.name == "LS_DCVSL_X1":
        keeper = sizing.keeper
        rows += [("keeper", f"{keeper['keeper']} NMOS, W/L {keeper['size']} um"),
                 ("pull-down fingers", f"{keeper['fingers']} a side"),
                 ("output PMOS", f"{keeper['output']:.2f} um")]
    return heading("Sizes") + [
        f"The sizing study ({where}) chose these sizes. The PMOS that sets the output balance is swept by the "
        f"thesis' method until tpLH equals tpHL on the schematic at tt."
        + (f" The keeper form is form {sizing.keeper['form']} of its keeper screen." if cell.name == "LS_DCVSL_X1"
           else ""),
        "",
        docs.table(["item", "value"], rows),
        "",
    ]


def sources(cell, inputs, capacitors=None):
    names = [shown(inputs.liberty[corner]) for corner in CORNERS]
    names.append(shown(Path(inputs.geometry) / f"{cell.name}.txt"))
    names.append(shown(Path(inputs.gds) / f"{cell.name}.gds"))
    if capacitors:
        names.append(shown(Path(inputs.schematics) / f"{cell.name}.spice"))
    if bench_of(cell.name):
        names.append(shown(inputs.results))
    if cell.level_shifter:
        names.append(shown(inputs.sizing))
    return ", ".join(names[:-1]) + " and " + names[-1]


def datasheet_rst(cell, libraries, geometry, results, sizing, inputs, properties_name):
    lib_cell = libraries[0].cells[cell.name]
    names = " and ".join(shown(lib.path) for lib in libraries)
    capacitors = read_capacitors(cell, inputs.schematics)
    text = [
        f".. Generated by {GENERATOR} from {sources(cell, inputs, capacitors)}; edit the generator, not this file.",
        "",
        cell.name,
        "=" * len(cell.name),
        "",
        *opening(cell, lib_cell),
        "",
    ]
    if cell.kind != "logic":
        text += usage(cell, lib_cell) + [""]
    text += pin_section(cell, libraries, names)
    text += size_section(cell, geometry)
    text += layout_section(cell, Path(inputs.gds) / f"{cell.name}.gds", properties_name)
    text += capacitor_section(cell, capacitors, inputs.schematics)
    if cell.kind == "logic":
        point = stated_point(cell.name, libraries)
        text += timing_section(cell, libraries, names, point)
        text += energy_section(cell, libraries, names, point)
        text += leakage_section(cell, libraries, names)
    if bench_of(cell.name):
        text += bench_section(cell, results)
    if cell.level_shifter:
        text += vdd_off_section(cell, results)
        text += vddl_section(cell, sizing)
        text += sizes_section(cell, sizing)
    return "\n".join(text).rstrip() + "\n"


def index_rst(cells, libraries, geometries, inputs):
    rows = []
    for cell in cells:
        lib_cell = libraries[0].cells[cell.name]
        function = function_text(cell, lib_cell) if cell.functions else f"none, {KIND_WORDS[cell.kind]}"
        geometry = geometries[cell.name]
        rows.append([f"`{cell.name} <{cell.name}.rst>`_", function,
                     f"{geometry.sites} sites, {geometry.area:.2f} um2"])
    names = ", ".join(shown(inputs.liberty[corner]) for corner in CORNERS)
    benched = [cell.name for cell in cells if bench_of(cell.name)]
    return "\n".join([
        f".. Generated by {GENERATOR} from {names} and {shown(inputs.geometry)}/*.txt; edit the generator, not this "
        f"file.",
        "",
        "Cell datasheets",
        "===============",
        "",
        "Each datasheet gives a cell's function, pins, size and layout. For a logic cell it adds the delay, slew, "
        f"energy and leakage of the characterised Liberty, and for {', '.join(benched[:-1])} and {benched[-1]} the "
        f"figures of their own benches in the sign-off run. Every cell is {template.HEIGHT} um high, and its width is "
        f"a whole number of {template.SITE} um sites.",
        "",
        docs.table(["cell", "function", "size"], rows),
        "",
    ])


def build(inputs, cells=None):
    """{file name: text} of every datasheet, picture and the index."""
    cells = library.CELLS if cells is None else cells
    libraries = [read_liberty(inputs.liberty[corner], cells) for corner in CORNERS]
    styles, patterns = read_layer_properties(layer_properties_path(inputs.layers))
    properties_name = layer_properties_name(inputs.layers)
    results = read_results(inputs.results) if any(bench_of(cell.name) for cell in cells) else None
    sizing = read_sizing(inputs.sizing) if any(cell.level_shifter for cell in cells) else None
    names = " and ".join(shown(lib.path) for lib in libraries)
    files, geometries = {}, {}
    for cell in cells:
        check_corners(cell.name, libraries)
        geometry = read_geometry(Path(inputs.geometry) / f"{cell.name}.txt", cell)
        geometries[cell.name] = geometry
        for lib in libraries:
            if abs(lib.cells[cell.name].area - geometry.area) > 1e-3:
                raise DatasheetError(f"{shown(lib.path)} gives {cell.name} an area of {lib.cells[cell.name].area} um2, "
                                     f"{shown(geometry.path)} {geometry.area} um2")
        gds = Path(inputs.gds) / f"{cell.name}.gds"
        files[f"{cell.name}_layout.svg"] = layout_svg(gds, cell, styles, patterns, properties_name)
        if libraries[0].cells[cell.name].arcs:
            point = stated_point(cell.name, libraries)
            files[f"{cell.name}_delay.svg"] = delay_svg(
                cell.name, delay_curves(cell.name, point[0], libraries), point[2],
                f"the characterisation in {names}")
        files[f"{cell.name}.rst"] = datasheet_rst(cell, libraries, geometry, results, sizing, inputs, properties_name)
    files["index.rst"] = index_rst(cells, libraries, geometries, inputs)

    # Hold every picture under the size limit
    for name, text in files.items():
        size = len(text.encode())
        if name.endswith(".svg") and size >= SVG_LIMIT:
            raise DatasheetError(f"{name} would be {size} bytes, not under {SVG_LIMIT}")
    return files


def write(out, inputs, cells=None):
    files = build(inputs, cells)

    # Write only once every file has rendered
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out / name).write_text(text)
    return [out / name for name in files]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet of every cell.")
    parser.add_argument("--out", default=str(OUT), help="folder for the datasheets and pictures")
    for corner in CORNERS:
        parser.add_argument(f"--liberty-{corner}", default=str(LIBERTY[corner]), help=f"the {corner} Liberty")
    parser.add_argument("--geometry", default=str(GEOMETRY), help="folder of geometry summaries")
    parser.add_argument("--gds", default=str(GDS), help="folder of built GDS")
    parser.add_argument("--results", default=str(RESULTS), help="the sign-off figures CSV")
    parser.add_argument("--sizing", default=str(SIZING), help="the sizing study")
    parser.add_argument("--layers", help="layer properties (default: the kit's)")
    parser.add_argument("--schematics", default=str(schematic.SCHEMATICS), help="folder of CELL.spice")
    arguments = parser.parse_args(argv)
    inputs = Inputs({corner: Path(getattr(arguments, f"liberty_{corner}")) for corner in CORNERS},
                    Path(arguments.geometry), Path(arguments.gds), Path(arguments.results), Path(arguments.sizing),
                    Path(arguments.layers) if arguments.layers else None, Path(arguments.schematics))
    try:
        paths = write(arguments.out, inputs)
    except (DatasheetError, kit.KitError) as error:
        print(f"datasheet: FAIL {error}", flush=True)
        return 1
    for path in paths:
        print(f"datasheet: wrote {path} ({path.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
