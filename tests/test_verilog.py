"""Verilog model tests."""

import itertools
import re
import shutil
import subprocess

import pytest

from hustle import library, liberty, verilog
from hustle.library import Cell, Pin

LOGIC = [cell for cell in library.CELLS if cell.kind == "logic"]
PHYSICAL = [cell for cell in library.CELLS if cell.kind != "logic"]
SAMPLE = Cell("SAMPLE_X1", 4, "logic",
              (Pin("A", "input", "VDD"), Pin("B", "input", "VDD"), Pin("C", "input", "VDD"),
               Pin("Y", "output", "VDD"), Pin("Z", "output", "VDDH")),
              {"Y": "!((A B) | C')", "Z": "A ^ B ^ C"})


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the Verilog models cannot be simulated")
    return path


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{output}"
    return output


def bench_text(cell):
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        "  integer vector;",
        f"  {cell.name} dut ({connections});",
        "  initial begin",
        f"    for (vector = 0; vector < {2 ** len(inputs)}; vector = vector + 1) begin",
        f"      {{{', '.join(inputs)}}} = vector;",
        f"      #1 $display(\"vector %0d %b\", vector, {{{', '.join(outputs)}}});",
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


def mismatches(cell, model, folder):
    """Simulate a model over every input vector and list where it departs from the cell's function."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench_text(cell))
    print(f"simulating {cell.name} in {folder}")
    run([iverilog, "-g2005", "-Wall", "-o", "bench.vvp", "model.v", "bench.v"], folder)
    output = run([vvp, "-n", "bench.vvp"], folder)

    functions = liberty.cell_functions(cell)
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    seen = {int(number): bits for number, bits in re.findall(r"^vector (\d+) (\S+)$", output, re.MULTILINE)}
    assert sorted(seen) == list(range(2 ** len(inputs))), f"vectors missing from the output:\n{output}"

    misses = []
    for number, levels in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        values = dict(zip(inputs, levels))
        expected = "".join(str(liberty.evaluate(functions[name], values)) for name in outputs)
        if seen[number] != expected:
            misses.append(f"{values}: {seen[number]} where {expected} is expected")
    return misses


# Models against their functions

@pytest.mark.parametrize("cell", LOGIC, ids=lambda cell: cell.name)
def test_model_matches_function(cell, tmp_path):
    assert mismatches(cell, verilog.render(cell), tmp_path) == []


def test_sample_with_every_operator(tmp_path):
    assert mismatches(SAMPLE, verilog.render(SAMPLE), tmp_path) == []


def test_wrong_model_is_caught(tmp_path):
    model = verilog.render(SAMPLE).replace("(A ^ B) ^ C", "(A ^ B) | C")
    assert model != verilog.render(SAMPLE)
    misses = mismatches(SAMPLE, model, tmp_path)
    print(f"{len(misses)} vectors differ")
    assert misses


def test_floating_output_is_caught(tmp_path):
    cell = library.get("INV_LV_X1")
    model = verilog.render(cell).replace("  assign Y = ~A;\n", "")
    assert model != verilog.render(cell)
    assert mismatches(cell, model, tmp_path)


# Physical-only cells

def test_physical_cells_compile_without_ports(tmp_path):
    iverilog = tool("iverilog")
    paths = verilog.write(tmp_path, PHYSICAL)
    for path in paths:
        assert re.search(rf"^module {path.stem} \(\);$", path.read_text(), re.MULTILINE)
    print(f"compiling {', '.join(path.name for path in paths)}")
    output = run([iverilog, "-g2005", "-Wall", "-o", "physical.vvp"] + [path.name for path in paths], tmp_path)
    assert "warning" not in output.lower(), output


# Committed files

def test_committed_models_are_current(tmp_path):
    built = verilog.write(tmp_path)
    assert sorted(path.name for path in built) == sorted(f"{cell.name}.v" for cell in library.CELLS)
    for path in built:
        committed = verilog.FOLDER / path.name
        print(f"comparing {committed.name} with a fresh build")
        assert committed.read_text() == path.read_text(), f"{committed} is stale; run python -m hustle.verilog"
        assert committed.read_text().startswith("// Generated by hustle/verilog.py")


def test_ports_follow_library_order():
    for cell in LOGIC:
        names = [pin.name for pin in cell.pins]
        assert f"module {cell.name} ({', '.join(names)});" in verilog.render(cell)


# Bad cells

def test_function_with_unknown_pin_fails(tmp_path):
    cell = Cell("BAD_X1", 3, "logic", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD")), {"Y": "A & B"})
    out = tmp_path / "out"
    with pytest.raises(liberty.LibertyError, match="BAD_X1 .*names B"):
        verilog.write(out, [library.get("INV_LV_X1"), cell])
    assert not out.exists()


def test_function_for_missing_output_fails():
    cell = Cell("BAD_X1", 3, "logic", (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD")),
                {"Y": "!A", "Q": "A"})
    with pytest.raises(liberty.LibertyError, match="Q, which is not an output"):
        verilog.render(cell)
