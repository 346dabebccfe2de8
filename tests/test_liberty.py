"""Liberty writer tests."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hustle import characterize, library, liberty
from hustle.library import Cell, Pin

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/liberty"

SLEWS = characterize.SLEWS_NS
LOADS = tuple(round(0.1 * share, 6) for share in characterize.LOAD_SHARES)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the Liberty files cannot be read")
    return path


def standin_figures(cell, scale=1.0):
    """Figures shaped as the characteriser gives them, with values made from their place in the grid."""
    loads = characterize.loads(cell, next(pin.name for pin in cell.pins if pin.direction == "output"))
    timing = []
    for number, arc in enumerate(characterize.arcs(cell)):
        tables = {}
        for slew_index in range(len(SLEWS)):
            for load_index in range(len(loads)):
                base = scale * (0.1 + 0.01 * number + 0.02 * slew_index + 0.03 * load_index)
                for edge in ("rise", "fall"):
                    tables.setdefault(("cell", edge), {})[(slew_index, load_index)] = base
                    tables.setdefault(("transition", edge), {})[(slew_index, load_index)] = base / 2
                    for supply in ("VDD", "VDDH"):
                        tables.setdefault(("power", supply, edge), {})[(slew_index, load_index)] = base / 100
        timing.append({"arc": arc, "slews": SLEWS, "loads": loads, "tables": tables})
    capacitance = {name: {"rise": 0.003, "fall": 0.004, "rise_range": (0.0029, 0.0031),
                          "fall_range": (0.0039, 0.0041)} for name in characterize.inputs(cell)}
    leakage = [(characterize.when(state), 1.0 + index) for index, state in enumerate(characterize.states(cell))]
    return {"leakage": leakage, "timing": timing, "capacitance": capacitance, "max_transition": SLEWS[-1]}


def all_figures(cells=library.CELLS):
    corners = liberty.read_corners()
    return {(cell.name, corner.name): standin_figures(cell) for cell in cells if cell.kind == "logic"
            for corner in corners}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    print(f"writing Liberty with stand-in figures to {folder}")
    return liberty.write(folder, liberty.LIMITS, all_figures(), SLEWS, LOADS)


def limits_copy(tmp_path, text=None):
    path = tmp_path / "limits.toml"
    path.write_text(liberty.LIMITS.read_text() if text is None else text)
    return path


def corner_block(text, name):
    blocks = text.split("[[corner]]")
    for block in blocks[1:]:
        if re.search(rf'^name = "{name}"', block, re.MULTILINE):
            return "[[corner]]" + block.split("\n\n")[0] + "\n"
    raise AssertionError(f"corner {name} not found in the limits file")


def cell_text(text, name):
    match = re.search(rf"\n  cell \({name}\) \{{\n(.*?)\n  \}}\n", text, re.DOTALL)
    assert match, f"cell {name} not found"
    return match.group(1)


# Readers

def test_opensta_reads_without_complaint(built, tmp_path):
    sta = tool("sta")
    for path in built:
        script = tmp_path / f"{path.stem}.tcl"
        script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
        print(f"running OpenSTA on {path.name}")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True, timeout=60)
        output = result.stdout + result.stderr
        print(output.strip())
        assert result.returncode == 0, output
        assert not re.search(r"warning|error", output, re.IGNORECASE), output
        assert f"cells {len(library.CELLS)}" in output


def test_yosys_reads(built):
    yosys = tool("yosys")
    for path in built:
        print(f"running Yosys on {path.name}")
        result = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"],
                                capture_output=True, text=True, timeout=60)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert not re.search(r"warning|error", output, re.IGNORECASE), output
        assert f"Imported {len(library.CELLS)} cell types" in output, output


def test_opensta_complains_of_unknown_port(tmp_path):
    sta = tool("sta")
    corners = liberty.read_corners()
    text = liberty.render(corners[0], corners, all_figures(), SLEWS, LOADS).replace('function : "!A"',
                                                                                       'function : "!B"')
    path = tmp_path / "broken.lib"
    path.write_text(text)
    script = tmp_path / "broken.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    print("running OpenSTA on a Liberty file with an unknown port")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    assert "Warning" in result.stdout + result.stderr


# A user's power flow

# Toggle every input at 0.2 of a 5 ns clock, 40 M transitions a second
FLOW_PERIOD_NS = 5
FLOW_ACTIVITY = 0.2
FLOW_PROBLEM = re.compile(r"(?im)^.*\b(critical|error|warning)\b.*$")
FLOW_TOTAL = re.compile(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")


class FlowError(Exception):
    pass


def user_netlist(cells=library.CELLS):
    """A Verilog module with one instance of every logic cell, each pin on a port of its own."""
    logic = [cell for cell in cells if cell.kind == "logic"]
    ports = [(pin.direction, f"{cell.name.lower()}_{pin.name.lower()}") for cell in logic for pin in cell.pins]
    lines = [f"module user_block ({', '.join(name for _, name in ports)});"]
    lines += [f"  {direction} {name};" for direction, name in ports]
    for cell in logic:
        pins = ", ".join(f".{pin.name}({cell.name.lower()}_{pin.name.lower()})" for pin in cell.pins)
        lines.append(f"  {cell.name} {cell.name.lower()}_0 ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def flow_script(liberty_path, folder):
    """An OpenSTA script that times and powers the user block, as the final report of a flow does."""
    (folder / "user_block.v").write_text(user_netlist())
    (folder / "user_block.sdc").write_text("\n".join([
        f"create_clock -name user -period {FLOW_PERIOD_NS}",
        "set_input_delay 0.5 -clock user [all_inputs]",
        "set_output_delay 0.5 -clock user [all_outputs]",
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.01 [all_outputs]", ""]))
    script = folder / "user_block.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty_path}",
        f"read_verilog {folder / 'user_block.v'}",
        "link_design user_block",
        f"read_sdc {folder / 'user_block.sdc'}",
        "report_checks",
        "report_check_types -max_slew -max_capacitance -violators",
        f"set_power_activity -input -activity {FLOW_ACTIVITY}",
        "report_power", ""]))
    return script


def flow_power(output, returncode):
    """(internal, switching, leakage, total) in W from the flow's output; any complaint or a missing report fails."""
    problems = FLOW_PROBLEM.findall(output)
    if problems or returncode != 0:
        lines = [line for line in output.split("\n") if FLOW_PROBLEM.match(line)]
        raise FlowError(f"OpenSTA exits {returncode} with {len(lines)} complaints: {' | '.join(lines[:3])}")
    if "VIOLATED" in output:
        raise FlowError("report_check_types finds a slew or capacitance violation")
    totals = FLOW_TOTAL.findall(output)
    if len(totals) != 1:
        raise FlowError(f"report_power gives {len(totals)} Total lines, not one")
    try:
        power = tuple(float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"cannot read the Total line {' '.join(totals[0])!r}") from None
    if not (power[0] > 0 and power[1] > 0 and power[3] > 0):
        raise FlowError(f"report_power gives internal {power[0]} W, switching {power[1]} W and total {power[3]} W")
    return power


def run_flow(liberty_path, folder):
    sta = tool("sta")
    script = flow_script(liberty_path, folder)
    print(f"running a user's timing and power report on {Path(liberty_path).name}", flush=True)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    (folder / "user_block.log").write_text(output)
    power = flow_power(output, result.returncode)
    print(f"internal {power[0]:.3g} W, switching {power[1]:.3g} W, leakage {power[2]:.3g} W, total {power[3]:.3g} W")
    return power


def test_user_netlist_holds_every_logic_cell():
    text = user_netlist()
    for cell in library.CELLS:
        assert (f"  {cell.name} " in text) == (cell.kind == "logic"), cell.name


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_user_flow_powers_the_committed_liberty(tmp_path, corner):
    run_flow(ROOT / f"lib/hustle_{corner}.lib", tmp_path)


def test_user_flow_powers_the_written_liberty(built, tmp_path):
    for path in built:
        folder = tmp_path / path.stem
        folder.mkdir()
        run_flow(path, folder)


def test_user_flow_fails_on_the_old_power_axis(tmp_path):
    source = tmp_path / "liberty_old_axis.py"
    shutil.copy(ROOT / "hustle/liberty.py", source)
    done = subprocess.run(["patch", "--no-backup-if-mismatch", str(source), str(CASES / "old_power_axis.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("liberty_old_axis", source)
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    paths = writer.write(tmp_path / "lib", liberty.LIMITS, all_figures(), SLEWS, LOADS)
    assert "variable_1 : input_net_transition;" in paths[0].read_text().split("power_lut_template")[1]
    with pytest.raises(FlowError, match="(?i)critical|unsupported"):
        run_flow(paths[0], tmp_path)


REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Combinational          3.75e-05   1.95e-05   8.61e-10   5.70e-05 100.0%
----------------------------------------------------------------
Total                  3.75e-05   1.95e-05   8.61e-10   5.70e-05 100.0%
"""


def test_power_report_is_read():
    assert flow_power(REPORT, 0) == (3.75e-05, 1.95e-05, 8.61e-10, 5.70e-05)


@pytest.mark.parametrize("output, returncode, says", [
    (REPORT + "Warning: user_block.sdc line 3, unknown port.\n", 0, "complaints"),
    ("[CRITICAL STA-0226] InternalPower.cc line 166, unsupported table axes\n", 0, "complaints"),
    ("Error: cannot open lib.\n" + REPORT, 0, "complaints"),
    (REPORT, 1, "exits 1"),
    (REPORT.replace("Total  ", "Totals "), 0, "0 Total lines"),
    (REPORT + REPORT.split("\n", 5)[-1], 0, "2 Total lines"),
    ("", 0, "0 Total lines"),
    (REPORT.replace("Total                  3.75e-05", "Total                  3.75e-0x"), 0, "cannot read"),
    (REPORT.replace("Total                  3.75e-05", "Total                  0.00e+00"), 0, "internal 0"),
    (REPORT + "max slew\\n  X  0.1  2.5  -2.4 (VIOLATED)\n", 0, "violation"),
], ids=["warning", "critical", "error", "exit", "no total", "two totals", "empty", "garbled", "no internal",
        "violation"])
def test_flow_complaints_and_missing_report_fail(output, returncode, says):
    with pytest.raises(FlowError, match=says):
        flow_power(output, returncode)


# Header

def test_header_has_corner_values(built):
    expected = {"hustle_tt": (1.2, 3.3, 25), "hustle_ss": (1.08, 3.0, 125)}
    for path in built:
        vdd, vddh, temp = expected[path.stem]
        text = path.read_text()
        print(f"checking the header of {path.name}")
        assert text.startswith("/* Generated by hustle/characterize.py")
        assert "Do not edit by hand" in text.splitlines()[1]
        assert f"library ({path.stem})" in text
        assert f"nom_voltage : {vdd:g};" in text
        assert f"nom_temperature : {temp:g};" in text
        assert f"voltage_map (VDD, {vdd:g});" in text
        assert f"voltage_map (VDDH, {vddh:g});" in text
        assert "voltage_map (VSS, 0);" in text
        assert len(re.findall(r"operating_conditions \(", text)) == 1
        for unit in ('time_unit : "1ns"', 'voltage_unit : "1V"', 'current_unit : "1mA"',
                     'pulling_resistance_unit : "1kohm"', 'leakage_power_unit : "1nW"',
                     "capacitive_load_unit (1, pf)"):
            assert unit in text
        for edge in ("rise", "fall"):
            assert f"input_threshold_pct_{edge} : 50;" in text
            assert f"output_threshold_pct_{edge} : 50;" in text
            assert f"slew_lower_threshold_pct_{edge} : 20;" in text
            assert f"slew_upper_threshold_pct_{edge} : 80;" in text


def test_cells_have_pins_and_supplies(built):
    text = built[0].read_text()
    for cell in library.CELLS:
        print(f"checking {cell.name}")
        body = cell_text(text, cell.name)
        assert float(re.search(r"area : (\S+);", body).group(1)) == cell.area
        for supply in ("VDD", "VDDH", "VSS"):
            assert re.search(rf"pg_pin \({supply}\) \{{\s*pg_type : primary_"
                             rf"{'ground' if supply == 'VSS' else 'power'};\s*voltage_name : {supply};", body)
        for pin in cell.pins:
            match = re.search(rf"pin \({pin.name}\) \{{(.*?)\}}", body, re.DOTALL)
            assert match, f"{cell.name} has no pin {pin.name}"
            assert f"direction : {pin.direction};" in match.group(1)
            assert f"related_power_pin : {pin.supply};" in match.group(1)
            assert "related_ground_pin : VSS;" in match.group(1)
            if pin.name in cell.functions:
                function = library.expression(cell.functions[pin.name], "liberty")
                assert f'function : "{function}";' in match.group(1)
        if cell.kind != "logic":
            assert "capacitance" not in body and "timing" not in body


def test_tables_follow_the_figures(built):
    text = built[0].read_text()
    body = cell_text(text, "ISO_AND_X1")
    print("checking ISO_AND_X1's arcs, senses, tables and leakage states")
    assert re.findall(r'related_pin : "(\w+)";\s*timing_sense : (\w+);', body) == [
        ("A", "positive_unate"), ("ISO", "negative_unate")]
    assert "when : \"!A&!ISO\";" in body and "when : \"A&ISO\";" in body
    assert "cell_leakage_power : 2.5;" in body
    assert body.count("related_pg_pin : VDD;") == 2 and body.count("related_pg_pin : VDDH;") == 2
    assert "max_capacitance : 0.1;" in body
    assert 'index_2 ("0.002, 0.006, 0.012, 0.02, 0.035, 0.06, 0.1");' in body
    first = re.search(r'cell_rise \(delay_7x7\) \{.*?values \( \\\s*"([^"]*)"', body, re.DOTALL).group(1)
    assert first == "0.1, 0.13, 0.16, 0.19, 0.22, 0.25, 0.28"


def test_missed_cell_is_left_out(tmp_path):
    figures = all_figures()
    del figures[("LS_CM_X1", "ss")]
    paths = liberty.write(tmp_path, liberty.LIMITS, figures, SLEWS, LOADS)
    texts = {path.stem: path.read_text() for path in paths}
    print("leaving LS_CM_X1 out of the ss library")
    assert "cell (LS_CM_X1)" in texts["hustle_tt"]
    assert "cell (LS_CM_X1)" not in texts["hustle_ss"]
    assert "cell (LS_DCVSL_X1)" in texts["hustle_ss"]


def test_logic_cell_without_figures_fails():
    with pytest.raises(liberty.LibertyError, match="INV_LV_X1 has no characterised figures"):
        liberty.cell_lines(library.get("INV_LV_X1"), liberty.read_corners())


def test_input_without_capacitance_fails():
    cell = library.get("BUF_HV_X1")
    figures = standin_figures(cell)
    figures["capacitance"] = {}
    with pytest.raises(liberty.LibertyError, match="BUF_HV_X1 pin A has no measured capacitance"):
        liberty.cell_lines(cell, liberty.read_corners(), figures)


def test_level_shifter_attributes(built):
    text = built[0].read_text()
    body = cell_text(text, "LS_DCVSL_X1")
    assert "is_level_shifter : true;" in body
    assert "level_shifter_type : LH;" in body
    assert "input_voltage_range (1.08, 1.2);" in body
    assert "output_voltage_range (3, 3.3);" in body
    assert re.search(r"pin \(A\) \{\s*direction : input;\s*level_shifter_data_pin : true;", body)
    assert "is_level_shifter" not in cell_text(text, "INV_LV_X1")


def test_isolation_attributes(built):
    for path in built:
        text = path.read_text()
        body = cell_text(text, "ISO_AND_X1")
        print(f"checking the isolation attributes in {path.name}")
        assert "is_isolation_cell : true;" in body
        assert re.search(r"pin \(ISO\) \{\s*direction : input;\s*isolation_cell_enable_pin : true;", body)
        assert body.count("isolation_cell_enable_pin") == 1
        assert re.search(r"pin \(A\) \{\s*direction : input;\s*isolation_cell_data_pin : true;", body)
        for pin in ("A", "ISO", "X"):
            match = re.search(rf"pin \({pin}\) \{{(.*?)\}}", body, re.DOTALL)
            assert "related_power_pin : VDDH;" in match.group(1)
        assert "is_level_shifter" not in body
        for cell in library.CELLS:
            if cell.name != "ISO_AND_X1":
                assert "isolation" not in cell_text(text, cell.name), cell.name


def test_isolation_enable_must_be_an_input():
    for enable in ("X", "EN"):
        cell = Cell("CLAMP_X1", 4, "logic",
                    (Pin("A", "input", "VDDH"), Pin("ISO", "input", "VDDH"), Pin("X", "output", "VDDH")),
                    {"X": ("and", "A", ("not", "ISO"))}, isolation_enable=enable)
        print(f"marking {enable} as the isolation enable")
        with pytest.raises(liberty.LibertyError, match=f"CLAMP_X1 names '{enable}' as its isolation enable"):
            liberty.check_cell(cell)


def test_down_shifter_swaps_ranges():
    cell = Cell("DOWN_X1", 8, "logic", (Pin("A", "input", "VDDH"), Pin("X", "output", "VDD", 0.05)),
                {"X": "A"}, level_shifter=True)
    lines = liberty.cell_lines(cell, liberty.read_corners(), standin_figures(cell))
    assert "    level_shifter_type : HL;" in lines
    assert "    input_voltage_range (3, 3.3);" in lines
    assert "    output_voltage_range (1.08, 1.2);" in lines


def test_shifter_on_one_supply_fails():
    cell = Cell("SAME_X1", 8, "logic", (Pin("A", "input", "VDD"), Pin("X", "output", "VDD")),
                {"X": "A"}, level_shifter=True)
    with pytest.raises(liberty.LibertyError, match="SAME_X1 is a level shifter"):
        liberty.check_cell(cell)


def test_wide_area_keeps_its_digits():
    cell = Cell("WIDE_X1", 301, "fill")
    lines = liberty.cell_lines(cell, liberty.read_corners())
    area = float(lines[2].split(":")[1].strip(" ;"))
    print(f"area {cell.area} written as {area}")
    assert cell.area > 1000 and area == cell.area


def test_voltage_ranges_ignore_corner_order():
    corners = liberty.read_corners()
    cell = library.get("LS_DCVSL_X1")
    figures = standin_figures(cell)
    forward = liberty.cell_lines(cell, corners, figures)
    backward = liberty.cell_lines(cell, list(reversed(corners)), figures)
    print("comparing shifter ranges with the corners in both orders")
    assert forward == backward
    assert "    input_voltage_range (1.08, 1.2);" in forward


# Limits file

def test_missing_corner_fails_with_its_name(tmp_path):
    original = liberty.LIMITS.read_text()
    for name in ("ss", "tt"):
        print(f"dropping corner {name}")
        path = limits_copy(tmp_path, original.replace(corner_block(original, name), ""))
        with pytest.raises(liberty.LibertyError, match=rf"corner {name} is missing"):
            liberty.read_corners(path)


def test_garbled_limits_fail(tmp_path):
    original = liberty.LIMITS.read_text()
    cases = {
        "not TOML": original.replace('name = "tt"', 'name = "tt'),
        "no corners": 'kind = "cells"\n',
        "string vdd": original.replace("vdd = 1.08", 'vdd = "1.08"'),
        "zero vddh": original.replace("params = {vddh = 3.0}", "params = {vddh = 0}"),
        "no vddh": original.replace("params = {vddh = 3.0}", "params = {vddx = 3.0}"),
        "unknown process": original.replace('process = "ss"', 'process = "nokit"'),
        "no temperature": original.replace("temp = 125\n", ""),
        "two libs": original.replace('lib = ["lib/hustle_ss.lib"]', 'lib = ["a.lib", "b.lib"]'),
        "unknown res": original.replace('res = "wcs"', 'res = "nokit"'),
        "twice": original + "\n" + corner_block(original, "tt"),
    }
    for label, text in cases.items():
        assert text != original, label
        print(f"reading limits with {label}")
        with pytest.raises(liberty.LibertyError):
            liberty.read_corners(limits_copy(tmp_path, text))
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read_corners(tmp_path / "absent.toml")


def test_garbled_corner_names_the_corner(tmp_path):
    original = liberty.LIMITS.read_text()
    path = limits_copy(tmp_path, original.replace("vdd = 1.08", "vdd = -1.08"))
    with pytest.raises(liberty.LibertyError, match="corner ss .*vdd"):
        liberty.read_corners(path)


def test_just_positive_vddh_is_read(tmp_path):
    original = liberty.LIMITS.read_text()
    path = limits_copy(tmp_path, original.replace("params = {vddh = 3.0}", "params = {vddh = 0.001}"))
    assert liberty.read_corners(path)[1].vddh == 0.001


# Functions

def test_functions_print_in_both_languages():
    cases = {("not", "A"): ("!A", "~A"), "A": ("A", "A"), ("and", "A", ("not", "ISO")): ("A & !ISO", "A & ~ISO"),
             ("not", ("or", "A", "B")): ("!(A | B)", "~(A | B)")}
    for function, (text, model) in cases.items():
        print(f"printing {function}")
        assert library.expression(function, "liberty") == text
        assert library.expression(function, "verilog") == model


def test_every_function_has_at_most_two_operators():
    for cell in library.CELLS:
        for function in cell.functions.values():
            assert library.operators(function) <= 2, cell.name


def test_function_with_three_operators_fails():
    cell = Cell("BAD_X1", 3, "logic", (Pin("A", "input", "VDD"), Pin("B", "input", "VDD"), Pin("Y", "output", "VDD")),
                {"Y": ("not", ("and", "A", ("not", "B")))})
    with pytest.raises(liberty.LibertyError, match="BAD_X1 function Y has more than two operators"):
        liberty.check_cell(cell)


def test_function_with_unknown_pin_fails():
    cell = Cell("BAD_X1", 3, "logic", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD")), {"Y": ("not", "B")})
    with pytest.raises(liberty.LibertyError, match="BAD_X1 function Y names B"):
        liberty.check_cell(cell)


def test_output_without_function_fails():
    cell = Cell("BAD_X1", 3, "logic", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD")))
    with pytest.raises(liberty.LibertyError, match="no function for Y"):
        liberty.check_cell(cell)


def test_pin_without_known_supply_fails():
    cell = Cell("BAD_X1", 3, "logic", (Pin("A", "input", "VCC"), Pin("Y", "output", "VDD")), {"Y": ("not", "A")})
    with pytest.raises(liberty.LibertyError, match="supply 'VCC'"):
        liberty.check_cell(cell)
