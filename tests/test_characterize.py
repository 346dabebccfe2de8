"""Characteriser and Liberty tests."""

import csv
import fnmatch
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hustle import characterize, kit, library, liberty
from hustle.library import Cell, Pin

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/characterize"
EXTRACTED = ROOT / "build/extracted"
MISSES = ROOT / "build/lib/misses.csv"
PENDING = ROOT / "signoff/pending"

# Input edge in the decks below, a straight ramp of slew / 0.6 from 1 ns and then a 10 ns hold
START_NS = 1.0
HOLD_NS = 10.0
STEP_PS = 2
WORKERS = 2

UP_SHIFTERS = ("LS_DCVSL_X1", "LS_CM_X1", "LS_BOOST_X1")
ISOLATION = {"ISO_AND_X1": {"enable": "ISO", "data": "A"}}

ENERGY_CELL = "LS_DCVSL_X1"
ENERGY_SLEW_NS = 0.2
ENERGY_LOAD_PF = 0.01
ENERGY_SHARE = 0.05
ENERGY_FLOOR_PJ = 0.0005
TIMING_SHARE = 0.05

# Arcs of each logic cell: input, output, sense, side inputs held as logic levels
ARCS = {
    "INV_LV_X1": [("A", "Y", "negative", {})],
    "LS_DCVSL_X1": [("A", "X", "positive", {})],
    "LS_CM_X1": [("A", "X", "positive", {})],
    "LS_BOOST_X1": [("A", "X", "positive", {})],
    "ISO_AND_X1": [("A", "X", "positive", {"ISO": 0}), ("ISO", "X", "negative", {"A": 1})],
    "BUF_HV_X1": [("A", "X", "positive", {})],
}

# An inverter behind a large resistor, so that the RC with the load decides whether Y reaches
# its levels within the hold. The 120 kOhm netlist reaches them at 0.05 pF, 122.5 kOhm does not.
SLOW = Cell("SLOW_X1", 3, "logic", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD", 0.05)),
            {"Y": ("not", "A")})
SLOW_SLEW_NS = 0.02
SLOW_MEASURED = CASES / "measured"
SLOW_MISSED = CASES / "missed"


def corners():
    return {corner.name: corner for corner in liberty.read_corners()}


def volts(corner, supply):
    return {"VDD": corner.vdd, "VDDH": corner.vddh}[supply]


def other(edge):
    return "fall" if edge == "rise" else "rise"


def committed(corner):
    path = ROOT / corner.lib
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


# Liberty reading

def spans(text, kind, start=0, end=None):
    """(name, body start, body end) of each group of one kind in text[start:end], nested ones too."""
    pattern = re.compile(rf"\b{kind} \(([^)]*)\) \{{")
    found = []
    for match in pattern.finditer(text, start, len(text) if end is None else end):
        close = liberty.block_end(text, match.end() - 1)
        found.append((match[1].strip(), match.end(), close - 1))
    return found


def attribute(body, name):
    match = re.search(rf"^\s*{name} : ([^;]*);", body, re.MULTILINE)
    return match[1].strip().strip('"') if match else None


def one(found, what):
    if len(found) != 1:
        pytest.fail(f"{len(found)} groups for {what}, not one")
    return found[0]


def table_span(text, cell, output, related, kind, supply=None):
    """Body of one timing table, or with a supply one internal_power table, as a span of text."""
    what = f"{cell} {related} to {output} {kind}" + (f" of {supply}" if supply else "")
    _, cell_start, cell_end = one([entry for entry in spans(text, "cell") if entry[0] == cell], what)
    _, pin_start, pin_end = one([entry for entry in spans(text, "pin", cell_start, cell_end) if entry[0] == output],
                                what)
    group = "timing" if supply is None else "internal_power"
    matching = []
    for _, start, end in spans(text, group, pin_start, pin_end):
        body = text[start:end]
        if attribute(body, "related_pin") != related:
            continue
        if supply is None or attribute(body, "related_pg_pin") == supply:
            matching.append((start, end))
    group_start, group_end = one(matching, what)
    _, start, end = one(spans(text, kind, group_start, group_end), what)
    return start, end


def part(pattern, body, what):
    match = re.search(pattern, body, re.DOTALL)
    if match is None:
        pytest.fail(f"a table has no {what}")
    return match[1]


def read_table(body):
    """Slews, loads and rows of values of one table body."""
    slews = liberty.numbers(part(r'index_1 \("([^"]*)"\)', body, "index_1"), "index_1")
    loads = liberty.numbers(part(r'index_2 \("([^"]*)"\)', body, "index_2"), "index_2")
    block = part(r"values \((.*?)\);", body, "values")
    rows = [liberty.numbers(row, "a row of values") for row in re.findall(r'"([^"]*)"', block)]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        pytest.fail(f"a table of {len(slews)} slews and {len(loads)} loads has rows {[len(row) for row in rows]}")
    return slews, loads, rows


def position(index, value):
    found = [number for number, point in enumerate(index) if math.isclose(point, value, rel_tol=1e-6)]
    if not found:
        pytest.fail(f"{value} is not on the grid {index}")
    return found[0]


def entry(text, span, slew, load):
    slews, loads, rows = read_table(text[span[0]:span[1]])
    return rows[position(slews, slew)][position(loads, load)]


def far_corner(text, span):
    slews, loads, _ = read_table(text[span[0]:span[1]])
    return max(slews), max(loads)


def scaled_far_corner(text, span, factor):
    """A copy of text with the entry at the largest slew and load of one table multiplied by factor."""
    start, end = span
    body = text[start:end]
    slews, loads, _ = read_table(body)
    block = re.search(r"values \(.*?\);", body, re.DOTALL)
    row = list(re.finditer(r'"([^"]*)"', block[0]))[slews.index(max(slews))]
    values = row[1].split(",")
    column = loads.index(max(loads))
    values[column] = re.sub(r"\S+", lambda match: f"{float(match[0]) * factor:.6g}", values[column])
    at = start + block.start() + row.start(1)
    return text[:at] + ",".join(values) + text[at + len(row[1]):]


# Simulation

def simulate(folder, text):
    """Run one deck in its own folder on one thread, and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    kit.write_spiceinit(folder)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed with exit {result.returncode}, see {folder / 'run.log'}")
    return result.stdout


def printed(output, names, folder):
    """Values that ngspice printed as name = value; a missing or failed one fails the test."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pytest.fail(f"{match[1]} reads {match[2]!r} in {folder / 'run.log'}")
    missing = sorted(set(names) - set(found))
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}, see {folder / 'run.log'}")
    return found


def instance(cell, label, nodes):
    return f"X{label} {' '.join(nodes[port] for port in cell.ports)} {cell.name}"


def ramp(slew_ns, before, after):
    end = START_NS + slew_ns / 0.6
    return f"pwl(0 {before:.6g} {START_NS:.6g}n {before:.6g} {end:.6g}n {after:.6g})"


# Shifter and isolation attributes

def voltage_range(body, name):
    match = re.search(rf"^\s*{name} \(([^)]*)\);", body, re.MULTILINE)
    try:
        return tuple(float(value) for value in match[1].split(","))
    except (TypeError, ValueError):
        return None


def pin_body(body, name):
    return "".join(body[start:end] for pin, start, end in spans(body, "pin") if pin == name)


def marking_problems(text, corner_list):
    """What is wrong with the level-shifter and isolation attributes of one Liberty text."""
    problems = []
    cells = {name: text[start:end] for name, start, end in spans(text, "cell")}
    low = [corner.vdd for corner in corner_list]
    high = [corner.vddh for corner in corner_list]
    ranges = {"input_voltage_range": (min(low), max(low)), "output_voltage_range": (min(high), max(high))}

    # Find cells marked as something they are not
    for name, body in cells.items():
        if attribute(body, "is_level_shifter") == "true" and name not in UP_SHIFTERS:
            problems.append(f"{name} is marked as a level shifter")
        if attribute(body, "is_isolation_cell") == "true" and name not in ISOLATION:
            problems.append(f"{name} is marked as an isolation cell")

    # Check the up-shifters
    for name in UP_SHIFTERS:
        body = cells.get(name)
        if body is None:
            problems.append(f"{name} is missing")
            continue
        if attribute(body, "is_level_shifter") != "true":
            problems.append(f"{name} has no is_level_shifter : true")
        kind = attribute(body, "level_shifter_type")
        if kind != "LH":
            problems.append(f"{name} has level_shifter_type {kind}, not LH")
        for pin in library.get(name).pins:
            if pin.direction == "input" and attribute(pin_body(body, pin.name), "level_shifter_data_pin") != "true":
                problems.append(f"{name} pin {pin.name} has no level_shifter_data_pin : true")
        for key, expected in ranges.items():
            found = voltage_range(body, key)
            if found is None or len(found) != 2 or not all(map(math.isclose, found, expected)):
                problems.append(f"{name} has {key} {found}, not {expected}")

    # Check the isolation cells
    for name, roles in ISOLATION.items():
        body = cells.get(name)
        if body is None:
            problems.append(f"{name} is missing")
            continue
        if attribute(body, "is_isolation_cell") != "true":
            problems.append(f"{name} has no is_isolation_cell : true")
        for role, pin in roles.items():
            wrong = "data" if role == "enable" else "enable"
            if attribute(pin_body(body, pin), f"isolation_cell_{role}_pin") != "true":
                problems.append(f"{name} pin {pin} has no isolation_cell_{role}_pin : true")
            if attribute(pin_body(body, pin), f"isolation_cell_{wrong}_pin") == "true":
                problems.append(f"{name} pin {pin} is marked as the isolation {wrong} pin")
    return problems


def swapped(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_committed_shifter_and_isolation_attributes(name):
    found = corners()
    text = committed(found[name])
    problems = marking_problems(text, list(found.values()))
    print(f"{found[name].lib}: up-shifters {', '.join(UP_SHIFTERS)}, isolation {', '.join(ISOLATION)}, "
          f"{len(problems)} problems")
    assert problems == []


@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace("level_shifter_type : LH;", "level_shifter_type : HL;", 1), "not LH"),
    (lambda text: swapped(text, "input_voltage_range", "output_voltage_range"), "input_voltage_range (3"),
    (lambda text: text.replace("      level_shifter_data_pin : true;\n", "", 1), "no level_shifter_data_pin"),
    (lambda text: swapped(text, "isolation_cell_enable_pin", "isolation_cell_data_pin"),
     "ISO_AND_X1 pin A is marked as the isolation enable pin"),
], ids=["HL", "ranges swapped", "data pin removed", "enable on A"])
def test_changed_attributes_are_caught(change, expected):
    found = corners()
    text = change(committed(found["tt"]))
    problems = marking_problems(text, list(found.values()))
    print("\n".join(problems))
    assert any(expected in problem for problem in problems)


# Energy split against a second simulation

def energy_deck(cell, corner, netlist, slew_ns, load_pf):
    """A rising and a falling input edge, each on its own instance and supplies."""
    (pin,) = [entry.name for entry in cell.pins if entry.direction == "input"]
    (output,) = list(cell.functions)
    in_volts = volts(corner, cell.pin(pin).supply)
    stop = START_NS + slew_ns / 0.6 + HOLD_NS
    lines = [f"* {cell.name} energy at {corner.name}, input slew {slew_ns} ns, load {load_pf} pF",
             *kit.model_lines(corner), f".include {netlist}"]
    for edge, before, after in (("rise", 0, in_volts), ("fall", in_volts, 0)):
        nodes = {pin: f"in_{edge}", output: f"out_{edge}", "VDD": f"vdd_{edge}", "VDDH": f"vddh_{edge}", "VSS": "0"}
        lines += [f"Vdd_{edge} vdd_{edge} 0 {corner.vdd:.6g}", f"Vddh_{edge} vddh_{edge} 0 {corner.vddh:.6g}",
                  f"Vin_{edge} in_{edge} 0 {ramp(slew_ns, before, after)}", instance(cell, edge, nodes),
                  f"Cload_{edge} out_{edge} 0 {load_pf:.6g}p"]
        for supply in ("vdd", "vddh"):
            lines.append(f".meas tran charge_{supply}_{edge} integ i({supply}_{edge}) "
                         f"from={START_NS:.6g}n to={stop:.6g}n")
    lines += [".control", "op"]
    for edge in ("rise", "fall"):
        for supply in ("vdd", "vddh"):
            lines += [f"let current_{supply}_{edge} = i({supply}_{edge})", f"print current_{supply}_{edge}"]
    lines += [f"tran {STEP_PS}p {stop:.6g}n", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_energy(folder, cell, corner, slew_ns, load_pf):
    """Internal energy in pJ of each supply for the output's rise and fall: {(supply, output edge): value}."""
    output = simulate(folder, energy_deck(cell, corner, extracted(cell.name), slew_ns, load_pf))
    names = [f"{kind}_{supply}_{edge}" for kind in ("charge", "current") for supply in ("vdd", "vddh")
             for edge in ("rise", "fall")]
    values = printed(output, names, folder)
    (output_pin,) = list(cell.functions)
    (input_pin,) = [entry.name for entry in cell.pins if entry.direction == "input"]
    out_supply = cell.pin(output_pin).supply
    duration = (slew_ns / 0.6 + HOLD_NS) * 1e-9
    found = {}
    for input_edge in ("rise", "fall"):
        output_edge = input_edge if library.evaluate(cell.functions[output_pin], {input_pin: 1}) else other(input_edge)

        # Read the final state's leakage from the other instance, whose operating point is that state
        for supply in ("VDD", "VDDH"):
            supply_volts = volts(corner, supply)
            charge = -values[f"charge_{supply.lower()}_{input_edge}"]
            leakage = -supply_volts * values[f"current_{supply.lower()}_{other(input_edge)}"]
            energy = supply_volts * charge - leakage * duration
            if supply == out_supply and output_edge == "rise":
                energy -= load_pf * 1e-12 * volts(corner, out_supply) ** 2
            found[(supply, output_edge)] = energy * 1e12
    return found


def energy_misses(text, simulated, label):
    """Liberty energies further than 5 % or 0.5 fJ from the second simulation."""
    misses = []
    for (supply, edge), value in sorted(simulated.items()):
        span = table_span(text, ENERGY_CELL, "X", "A", f"{edge}_power", supply)
        table = entry(text, span, ENERGY_SLEW_NS, ENERGY_LOAD_PF)
        ratio = table / value if value else math.inf
        print(f"{label}: {supply} {edge}_power {table:.6g} pJ in the Liberty, {value:.6g} pJ in ngspice, "
              f"ratio {ratio:.4f}")
        if abs(table - value) > max(ENERGY_SHARE * abs(value), ENERGY_FLOOR_PJ):
            misses.append(f"{supply} {edge}_power")
    return misses


@pytest.fixture(scope="module")
def energy_tt(tmp_path_factory):
    corner = corners()["tt"]
    folder = tmp_path_factory.mktemp("energy")
    print(f"simulating {ENERGY_CELL} at tt, slew {ENERGY_SLEW_NS} ns, load {ENERGY_LOAD_PF} pF in {folder}")
    return simulated_energy(folder, library.get(ENERGY_CELL), corner, ENERGY_SLEW_NS, ENERGY_LOAD_PF)


def test_energy_split_matches_second_simulation(energy_tt):
    text = committed(corners()["tt"])
    assert energy_misses(text, energy_tt, "hustle_tt") == []


def test_swapped_supply_groups_are_caught(energy_tt):
    text = swapped(committed(corners()["tt"]), "related_pg_pin : VDD;", "related_pg_pin : VDDH;")
    misses = energy_misses(text, energy_tt, "supplies swapped")
    assert len(misses) == 4


# Delay and slew at the far corner of the grid

def timing_deck(cell, corner, netlist, slew_ns, load_pf):
    """Every arc and input edge of a cell on its own instance, each with its delay and slew measures."""
    stop = START_NS + slew_ns / 0.6 + HOLD_NS
    lines = [f"* {cell.name} delay and slew at {corner.name}, input slew {slew_ns} ns, load {load_pf} pF",
             *kit.model_lines(corner), f".include {netlist}",
             f"Vdd vdd 0 {corner.vdd:.6g}", f"Vddh vddh 0 {corner.vddh:.6g}"]
    edges = []
    for pin, output, sense, side in ARCS[cell.name]:
        in_volts = volts(corner, cell.pin(pin).supply)
        out_volts = volts(corner, cell.pin(output).supply)
        for input_edge in ("rise", "fall"):
            label = len(edges)
            output_edge = input_edge if sense == "positive" else other(input_edge)
            nodes = {pin: f"in{label}", output: f"out{label}", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
            before, after = (0, in_volts) if input_edge == "rise" else (in_volts, 0)
            lines.append(f"Vin{label} in{label} 0 {ramp(slew_ns, before, after)}")
            for name, level in side.items():
                nodes[name] = f"side{label}_{name.lower()}"
                lines.append(f"Vside{label}_{name.lower()} {nodes[name]} 0 "
                             f"{level * volts(corner, cell.pin(name).supply):.6g}")
            first, second = (0.2, 0.8) if output_edge == "rise" else (0.8, 0.2)
            lines += [instance(cell, label, nodes), f"Cload{label} out{label} 0 {load_pf:.6g}p",
                      f".meas tran delay{label} trig v(in{label}) val={0.5 * in_volts:.6g} {input_edge}=1 "
                      f"targ v(out{label}) val={0.5 * out_volts:.6g} {output_edge}=1",
                      f".meas tran slew{label} trig v(out{label}) val={first * out_volts:.6g} {output_edge}=1 "
                      f"targ v(out{label}) val={second * out_volts:.6g} {output_edge}=1"]
            edges.append((pin, output, input_edge, output_edge))
    lines += [f".tran {STEP_PS}p {stop:.6g}n", ".end"]
    return "\n".join(lines) + "\n", edges


def simulated_timing(folder, cell, corner, slew_ns, load_pf):
    """Delay and slew in ns of each arc and output edge: {(input, output, kind): value}."""
    text, edges = timing_deck(cell, corner, extracted(cell.name), slew_ns, load_pf)
    output = simulate(folder, text)
    values = printed(output, [f"{kind}{label}" for label in range(len(edges)) for kind in ("delay", "slew")], folder)
    found = {}
    for label, (pin, out, input_edge, output_edge) in enumerate(edges):
        found[(pin, out, f"cell_{output_edge}")] = values[f"delay{label}"] * 1e9
        found[(pin, out, f"{output_edge}_transition")] = values[f"slew{label}"] * 1e9
    return found


def timing_misses(text, cell, simulated, point, label):
    """Far-corner Liberty delays and slews further than 5 % from the second simulation."""
    misses = []
    for (pin, output, kind), value in sorted(simulated.items()):
        span = table_span(text, cell, output, pin, kind)
        if not all(map(math.isclose, far_corner(text, span), point)):
            misses.append(f"{cell} {pin} to {output} {kind} has its far corner at {far_corner(text, span)}")
            continue
        table = entry(text, span, *point)
        print(f"{label} {cell} {pin} to {output} {kind}: {table:.6g} ns in the Liberty, {value:.6g} ns in ngspice, "
              f"ratio {table / value:.4f}")
        if abs(table - value) > TIMING_SHARE * abs(value):
            misses.append(f"{cell} {pin} to {output} {kind}")
    return misses


def logic_cells():
    return [cell for cell in library.CELLS if cell.kind == "logic"]


def test_every_logic_cell_has_its_arcs_listed():
    names = [cell.name for cell in logic_cells()]
    print(f"logic cells {', '.join(names)}")
    assert sorted(names) == sorted(ARCS)


@pytest.fixture(scope="module")
def far_timing(tmp_path_factory):
    """The second simulation of every logic cell at both corners, at the far corner of its committed tables."""
    folder = tmp_path_factory.mktemp("timing")
    jobs = []
    for corner in corners().values():
        text = committed(corner)
        for cell in logic_cells():
            pin, output, _, _ = ARCS[cell.name][0]
            point = far_corner(text, table_span(text, cell.name, output, pin, "cell_rise"))
            jobs.append((corner, cell, point))
    print(f"simulating {len(jobs)} cells and corners at the far corner of the grid in {folder}")

    def run(job):
        corner, cell, point = job
        return simulated_timing(folder / f"{cell.name}_{corner.name}", cell, corner, *point)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, jobs))
    return {(corner.name, cell.name): (point, result) for (corner, cell, point), result in zip(jobs, results)}


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_far_corner_timing_matches_second_simulation(far_timing, name):
    text = committed(corners()[name])
    misses = []
    for cell in logic_cells():
        point, simulated = far_timing[(name, cell.name)]
        print(f"{cell.name} at {name}: slew {point[0]:g} ns, load {point[1]:g} pF")
        misses += timing_misses(text, cell.name, simulated, point, name)
    assert misses == []


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_scaled_far_corner_is_caught(far_timing, name):
    text = committed(corners()[name])
    caught = 0
    for cell in logic_cells():
        point, simulated = far_timing[(name, cell.name)]
        for pin, output, kind in simulated:
            copy = scaled_far_corner(text, table_span(text, cell.name, output, pin, kind), 1.5)
            misses = timing_misses(copy, cell.name, {(pin, output, kind): simulated[(pin, output, kind)]}, point,
                                   f"{name} scaled by 1.5")
            caught += len(misses)
            assert misses == [f"{cell.name} {pin} to {output} {kind}"]
    print(f"{caught} scaled tables caught at {name}")


# A grid point just past a miss

def read_misses(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            fields = reader.fieldnames
    except OSError as error:
        pytest.fail(f"cannot read {path}: {error.strerror}")
    if tuple(fields or ()) != characterize.MISS_FIELDS:
        pytest.fail(f"{path} has the columns {fields}, not {characterize.MISS_FIELDS}")
    return rows


def characterize_slow(monkeypatch, netlists, out):
    """Characterise the stand-in at tt and one slew only, and return its misses and Liberty text."""
    tt = corners()["tt"]

    # Narrow the run to tt and one slew
    monkeypatch.setattr(characterize, "SLEWS_NS", (SLOW_SLEW_NS,))
    monkeypatch.setattr(liberty, "read_corners", lambda *args, **kwargs: [tt])

    print(f"characterizing {SLOW.name} from {netlists.relative_to(ROOT)} at tt, slew {SLOW_SLEW_NS} ns")
    paths, misses = characterize.characterize(out=out, netlists=netlists, workers=WORKERS, cells=[SLOW])
    rows = read_misses(out / characterize.MISSES)
    for row in rows:
        print(f"miss: {row}")
    assert len(rows) == len(misses)
    assert [path.name for path in paths] == [Path(tt.lib).name]
    return rows, paths[0].read_text()


def test_stand_in_is_measured_at_the_largest_load(monkeypatch, tmp_path):
    rows, text = characterize_slow(monkeypatch, SLOW_MEASURED, tmp_path)
    assert rows == []
    assert [name for name, _, _ in spans(text, "cell")] == [SLOW.name]
    largest = SLOW.pin("Y").max_capacitance
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        value = entry(text, table_span(text, SLOW.name, "Y", "A", kind), SLOW_SLEW_NS, largest)
        print(f"{kind} at {largest} pF: {value:.6g} ns")


def test_stand_in_misses_at_the_largest_load(monkeypatch, tmp_path):
    rows, text = characterize_slow(monkeypatch, SLOW_MISSED, tmp_path)
    largest = SLOW.pin("Y").max_capacitance
    assert {"cell": SLOW.name, "corner": "tt", "arc": "A fall to Y rise",
            "slew_ns": f"{SLOW_SLEW_NS}", "load_pf": f"{largest}"} in rows
    for row in rows:
        assert (row["cell"], row["corner"]) == (SLOW.name, "tt")
        assert row["arc"] in ("A fall to Y rise", "A rise to Y fall")
        assert math.isclose(float(row["slew_ns"]), SLOW_SLEW_NS) and math.isclose(float(row["load_pf"]), largest)
    assert spans(text, "cell") == []


# Garbled ngspice output and a missing netlist

def standin_runs(count=2 * len(characterize.LOAD_SHARES)):
    return [["time v(a) v(y) i(vdd) i(vddh) i(vin)", "0 0 1.2 0 0 0", "1e-09 0 1.2 0 0 0"] for _ in range(count)]


def joined(runs):
    return "".join("\n".join(run) + "\n" for run in runs)


def non_number():
    runs = standin_runs()
    runs[4][1] = "0 0 1.2x 0 0 0"
    return joined(runs)


def wrong_length():
    runs = standin_runs()
    runs[7][2] = "1e-09 0 1.2 0 0"
    return joined(runs)


def failing_points(monkeypatch, tmp_path, text):
    """The error that run_job raises when ngspice leaves text in points.txt."""
    def fake_run(folder, deck, what):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / characterize.POINTS).write_text(text)
        return ""

    monkeypatch.setattr(characterize, "run_deck", fake_run)
    job = characterize.Job(SLOW, corners()["tt"], characterize.arcs(SLOW)[0], 0)
    with pytest.raises(characterize.CharacterizeError) as caught:
        characterize.run_job(job, tmp_path, SLOW_MEASURED)
    print(caught.value)
    return str(caught.value)


def test_standin_points_are_read(tmp_path):
    path = tmp_path / characterize.POINTS
    path.write_text(joined(standin_runs()))
    blocks = characterize.read_points(path, "stand-in", 2 * len(characterize.LOAD_SHARES))
    print(f"read {len(blocks)} runs of {len(blocks[0])} columns")
    assert len(blocks) == 14 and all(len(columns) == characterize.ARC_COLUMNS for columns in blocks)


GARBLED = [
    pytest.param(non_number, 3, id="non-number"),
    pytest.param(wrong_length, 4, id="wrong length"),
    pytest.param(lambda: joined(standin_runs(9)), 5, id="too few runs"),
    pytest.param(lambda: standin_runs(1)[0][0] + "\n", 1, id="header only"),
]


@pytest.mark.parametrize("points, load", GARBLED)
def test_garbled_points_name_the_cell_arc_and_load(monkeypatch, tmp_path, points, load):
    message = failing_points(monkeypatch, tmp_path, points())
    assert SLOW.name in message and "A to Y" in message and f"slew {SLOW_SLEW_NS} ns" in message
    assert re.search(rf"\bload {load}\b", message)


def test_missing_netlist_fails_before_any_run(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(characterize, "run_deck", lambda *args: runs.append(args))
    empty = tmp_path / "netlists"
    empty.mkdir()
    with pytest.raises(characterize.CharacterizeError, match=SLOW.name) as caught:
        characterize.characterize(out=tmp_path / "out", netlists=empty, workers=1, cells=[SLOW])
    print(caught.value)
    job = characterize.Job(SLOW, corners()["tt"], characterize.arcs(SLOW)[0], 0)
    with pytest.raises(characterize.CharacterizeError, match=SLOW.name) as caught:
        characterize.run_job(job, tmp_path / "runs", empty)
    print(caught.value)
    assert runs == []


# Misses and pending rows

PENDING_CHECKS = ("liberty", "arcs")


def pending_rows(text):
    """(check, item pattern, key) of each pending row of the liberty and arcs checks."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, _, rest = fields[0].partition(":")
        check, _, item = rest.partition(":")
        if fnmatch.fnmatchcase("hustle", name) and check in PENDING_CHECKS:
            rows.append((check, item or "*", fields[0]))
    return rows


def covers(item, cell, corner):
    """Whether a pending item, which may hold *, names items of this cell and corner."""
    parts = item.split("/", 2)
    tail = parts[2] if len(parts) == 3 else ""
    return fnmatch.fnmatchcase(f"{cell}/{corner}/{tail}", item)


def pending_mismatches(misses, pending):
    """Cells and corners with a miss and no pending row of each check, and pending rows with no miss."""
    missed = sorted({(row["cell"], row["corner"]) for row in misses})
    rows = pending_rows(pending)
    problems = []
    for cell, corner in missed:
        for check in PENDING_CHECKS:
            if not any(row_check == check and covers(item, cell, corner) for row_check, item, _ in rows):
                problems.append(f"{cell} misses at {corner} with no pending row hustle:{check}:{cell}/{corner}/...")
    for _, item, key in rows:
        if not any(covers(item, cell, corner) for cell, corner in missed):
            problems.append(f"{key} is pending with no miss")
    return problems


def miss(cell, corner):
    return {"cell": cell, "corner": corner, "arc": "A rise to X rise", "slew_ns": "2", "load_pf": "0.05"}


HELD = "hustle:liberty:LS_CM_X1/ss/present   left out at ss\nhustle:arcs:LS_CM_X1/ss/*   left out at ss\n"


def test_misses_and_pending_rows_agree():
    rows = read_misses(MISSES)
    problems = pending_mismatches(rows, PENDING.read_text())
    print(f"{len(rows)} misses in {MISSES.relative_to(ROOT)}, {len(problems)} disagreements with signoff/pending")
    print("\n".join(problems))
    assert problems == []


@pytest.mark.parametrize("misses, pending, expected", [
    ([miss("LS_CM_X1", "ss")], HELD, []),
    ([miss("LS_CM_X1", "ss")], "", ["LS_CM_X1 misses at ss with no pending row hustle:liberty:LS_CM_X1/ss/...",
                                    "LS_CM_X1 misses at ss with no pending row hustle:arcs:LS_CM_X1/ss/..."]),
    ([miss("LS_CM_X1", "ss")], HELD.splitlines()[0], ["LS_CM_X1 misses at ss with no pending row "
                                                      "hustle:arcs:LS_CM_X1/ss/..."]),
    ([miss("LS_CM_X1", "tt")], HELD, ["LS_CM_X1 misses at tt with no pending row hustle:liberty:LS_CM_X1/tt/...",
                                      "LS_CM_X1 misses at tt with no pending row hustle:arcs:LS_CM_X1/tt/...",
                                      "hustle:liberty:LS_CM_X1/ss/present is pending with no miss",
                                      "hustle:arcs:LS_CM_X1/ss/* is pending with no miss"]),
    ([], HELD, ["hustle:liberty:LS_CM_X1/ss/present is pending with no miss",
                "hustle:arcs:LS_CM_X1/ss/* is pending with no miss"]),
    ([miss("LS_CM_X1", "ss")], "hustle:liberty:*/ss/present   slow\nhustle:arcs:*   slow\n", []),
    ([], "hustle:arcs:*   slow\n", ["hustle:arcs:* is pending with no miss"]),
    ([], "hustle:spec:ls_cm_x1_tp   slow\n", []),
    ([], "", []),
], ids=["held", "miss with no row", "miss with one row", "other corner", "row with no miss", "held by patterns",
        "pattern with no miss", "other check", "both empty"])
def test_pending_mismatches(misses, pending, expected):
    problems = pending_mismatches(misses, pending)
    print(f"{len(misses)} misses, {len(pending_rows(pending))} rows: {problems}")
    assert problems == expected


def test_garbled_misses_file_fails(tmp_path):
    path = tmp_path / characterize.MISSES
    path.write_text("cell,corner,arc\nLS_CM_X1,ss,A rise to X rise\n")
    with pytest.raises(pytest.fail.Exception, match="columns"):
        read_misses(path)
    with pytest.raises(pytest.fail.Exception, match="cannot read"):
        read_misses(tmp_path / "absent.csv")


# Last and greatest in both orders

@pytest.mark.parametrize("order", ["steep first", "shallow first"])
def test_last_crossing_takes_the_later_one(order):
    steep, shallow = [0.0, 1.0], [0.2, 0.6]
    first, second = (steep, shallow) if order == "steep first" else (shallow, steep)
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    rising = [first[0], first[1], 0.0, second[0], second[1]]
    falling = [1 - value for value in rising]
    found = characterize.last_crossing(times, rising, 0.5, True, 0.0, 4e-9)
    found_falling = characterize.last_crossing(times, falling, 0.5, False, 0.0, 4e-9)
    expected = (3.0 + (0.5 - second[0]) / (second[1] - second[0])) * 1e-9
    print(f"{order}: last crossings at {found} and {found_falling}, expected {expected}")
    assert math.isclose(found, expected) and math.isclose(found_falling, expected)
    assert characterize.last_crossing(times, rising, 0.5, True, 0.0, 2e-9) == pytest.approx(
        (0.5 if first == steep else 0.75) * 1e-9)


def test_last_crossing_in_whole_units():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 0.0, 1.0]
    print("finding the last rising crossing with times in whole units")
    assert characterize.last_crossing(times, values, 0.5, True, 0.0, 4.0) == 3.5


def standin_results(cell, corner, charges):
    """Results keyed as run_all keys them, each edge taking its input charge in turn from charges."""
    results = {characterize.Job(cell, corner).key: {index: (0.0, 0.0, 0.0)
                                                      for index in range(len(characterize.states(cell)))}}
    values = iter(charges)
    for arc in characterize.arcs(cell):
        for index in range(len(characterize.SLEWS_NS)):
            edges = {"rise": [], "fall": []}
            for edge, sign in (("rise", 1), ("fall", -1)):
                for _ in characterize.LOAD_SHARES:
                    edges[edge].append({"delay": 1e-10, "transition": 1e-10, "charge_vdd": 0.0, "charge_vddh": 0.0,
                                        "charge_input": sign * next(values), "duration": 1e-8})
            results[characterize.Job(cell, corner, arc, index).key] = edges
    return results


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_capacitance_ranges_in_both_orders(order):
    corner = corners()["tt"]
    count = 2 * len(characterize.SLEWS_NS) * len(characterize.LOAD_SHARES)
    charges = [(1 + index) * 1e-16 for index in range(count)]
    if order == "descending":
        charges.reverse()
    figures, misses = characterize.assemble(SLOW, corner, standin_results(SLOW, corner, charges))
    capacitance = figures["capacitance"]["A"]
    rise = sorted(charge / corner.vdd * 1e12 for number, charge in enumerate(charges)
                  if number // len(characterize.LOAD_SHARES) % 2 == 0)
    fall = sorted(charge / corner.vdd * 1e12 for number, charge in enumerate(charges)
                  if number // len(characterize.LOAD_SHARES) % 2 == 1)
    print(f"{order}: rise {capacitance['rise_range']} against {rise[0]:.6g} to {rise[-1]:.6g} pF, "
          f"fall {capacitance['fall_range']} against {fall[0]:.6g} to {fall[-1]:.6g} pF")
    assert misses == []
    assert capacitance["rise_range"] == pytest.approx((rise[0], rise[-1]))
    assert capacitance["fall_range"] == pytest.approx((fall[0], fall[-1]))


@pytest.mark.parametrize("values", [[1.08, 1.2], [1.2, 1.08]])
def test_voltage_range_in_both_orders(values):
    found = liberty.voltage_range(values)
    print(f"{values} gives {found}")
    assert found == "(1.08, 1.2)"
