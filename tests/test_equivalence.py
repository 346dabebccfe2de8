"""Icarus equivalence checks."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from hustle import equivalence, library, schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/equivalence"


def logic_cells():
    return [cell for cell in library.CELLS if cell.kind == "logic"]


def check(cell, tmp_path, schematics=schematic.SCHEMATICS, models=equivalence.MODELS):
    return equivalence.check(cell, schematics, models, tmp_path)


def fails(cell, tmp_path, **folders):
    with pytest.raises(equivalence.EquivalenceError) as error:
        check(cell, tmp_path, **folders)
    message = str(error.value)
    print(message)
    return message


@pytest.mark.parametrize("name", [cell.name for cell in logic_cells()])
def test_library_cell_matches_its_schematic(name, tmp_path):
    summary = check(library.get(name), tmp_path)
    print(summary)
    assert summary.startswith(f"{name}: all ")


def test_every_vector_is_reached_from_every_other():
    for count in (2, 4, 8):
        order = equivalence.sequence(count)
        steps = set(zip(order, order[1:]))
        assert steps >= {(first, second) for first in range(count) for second in range(count) if first != second}
        assert all(first != second for first, second in steps)


def test_ratioed_devices_become_resistive_and_gate_nets_hold_their_charge(tmp_path):
    check(library.get("LS_CM_X1"), tmp_path)
    text = (tmp_path / "LS_CM_X1/LS_CM_X1_switch.v").read_text()
    assert "rpmos #1 XMP1 (NG, VDDH, 1'b0);" in text
    assert "rpmos #1 XMP2 (N2, VDDH, NG);" in text
    assert "rpmos #1 XMPK (N2, VDDH, X);" in text
    assert "nmos #1 XMNF (NG, NF, X);" in text
    assert "supply1 VDD, VDDH;" in text and "supply0 VSS;" in text
    held = set(re.findall(r"rnmos charge_(\w+) ", text))
    assert held == {"AN", "N2", "NG", "X"}


def test_drain_and_source_may_be_written_either_way(tmp_path):
    print(check(library.get("INV_LV_X1"), tmp_path, schematics=CASES / "reversed"))
    text = (tmp_path / "INV_LV_X1/INV_LV_X1_switch.v").read_text()
    assert "nmos #1 XMN (Y, VSS, A);" in text and "pmos #1 XMP (Y, VDD, A);" in text


def test_model_that_differs_in_one_vector_fails_naming_it(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, models=CASES / "one_vector")
    lines = message.splitlines()
    assert lines and all(line.startswith("INV_LV_X1: A=0 after A=1: Y is 0 in the Verilog model and 1 in the "
                                         "switch-level model") for line in lines)


def test_two_input_model_that_differs_in_one_vector_fails_naming_it(tmp_path):
    message = fails(library.get("ISO_AND_X1"), tmp_path, models=CASES / "one_vector")
    lines = message.splitlines()
    assert len(lines) == 3
    assert all(re.fullmatch(r"ISO_AND_X1: A=0 ISO=0 after A=\d ISO=\d: X is 1 in the Verilog model and 0 in the "
                            r"switch-level model", line) for line in lines)


def test_literal_dcvsl_holds_x(tmp_path):
    message = fails(library.get("LS_DCVSL_X1"), tmp_path, schematics=CASES / "literal_dcvsl")
    assert "LS_DCVSL_X1: A=1 after A=0: X is 1 in the Verilog model and x in the switch-level model" in message
    assert "LS_DCVSL_X1: A=0 after A=1: X is 0 in the Verilog model and x in the switch-level model" in message


def test_oscillating_schematic_ends_at_its_count_and_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, schematics=CASES / "ring")
    assert "INV_LV_X1: A=1 after A=0: the switch-level model had not settled 100 ns after the inputs changed" in message


def test_iso_and_swap_case_is_the_schematic_with_a_and_iso_swapped():
    swap = {"A": "ISO", "ISO": "A"}
    ports, devices = schematic.read("ISO_AND_X1")
    swapped_ports, swapped = schematic.read("ISO_AND_X1", CASES / "iso_and_swap")
    assert swapped_ports == ports and swapped.keys() == devices.keys()
    for name, device in devices.items():
        nets = [swap.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk)]
        assert [swapped[name].drain, swapped[name].gate, swapped[name].source, swapped[name].bulk] == nets
        assert (swapped[name].model, swapped[name].width, swapped[name].length, swapped[name].fingers) == \
            (device.model, device.width, device.length, device.fingers)


def test_iso_and_with_a_and_iso_swapped_fails(tmp_path):
    message = fails(library.get("ISO_AND_X1"), tmp_path, schematics=CASES / "iso_and_swap")
    assert "ISO_AND_X1: A=1 ISO=0 after" in message
    assert "X is 1 in the Verilog model and 0 in the switch-level model" in message
    assert "ISO_AND_X1: A=0 ISO=1 after" in message
    assert "X is 0 in the Verilog model and 1 in the switch-level model" in message


def test_missing_schematic_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path / "out", schematics=tmp_path)
    assert message.startswith("INV_LV_X1: cannot read") and "INV_LV_X1.spice" in message


def test_schematic_cut_short_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, schematics=CASES / "cut_short")
    assert "has no .ends" in message


def test_garbled_device_line_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, schematics=CASES / "garbled_line")
    assert "XMN has 3 nodes, not 4" in message


def test_unknown_device_model_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, schematics=CASES / "unknown_model")
    assert "XMN is not a kit MOS device" in message


def test_device_with_no_switch_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(equivalence.SWITCHES, "sg13_lv_nmos")
    message = fails(library.get("INV_LV_X1"), tmp_path)
    assert "no switch-level model: XMN (sg13_lv_nmos)" in message


def test_boost_capacitors_are_left_out_of_the_switch_model(tmp_path):
    summary = check(library.get("LS_BOOST_X1"), tmp_path)
    print(summary)
    assert "(3 checks, 10 switches of which 2 ratioed, 2 capacitors left out, " in summary
    text = (tmp_path / "LS_BOOST_X1/LS_BOOST_X1_switch.v").read_text()
    assert "  //   XCB1 (cap_cmim) from N1 to AN\n  //   XCB2 (cap_cmim) from N2 to A\n" in text
    assert not re.search(r"(?m)^  \w+ #1 XCB", text)


def test_boost_switch_model_equals_the_dcvsl_one(tmp_path):
    check(library.get("LS_DCVSL_X1"), tmp_path)
    check(library.get("LS_BOOST_X1"), tmp_path)

    def switches(name):
        text = (tmp_path / f"{name}/{name}_switch.v").read_text()
        return [line for line in text.split("\n") if re.match(r"  r?[np]mos #1 ", line)]

    assert len(switches("LS_DCVSL_X1")) == 10
    assert switches("LS_BOOST_X1") == switches("LS_DCVSL_X1")


def test_cell_without_capacitors_says_nothing_of_them(tmp_path):
    summary = check(library.get("LS_DCVSL_X1"), tmp_path)
    assert "capacitor" not in summary
    assert "capacitor" not in (tmp_path / "LS_DCVSL_X1/LS_DCVSL_X1_switch.v").read_text()


def test_unknown_capacitor_model_fails(tmp_path):
    message = fails(library.get("LS_BOOST_X1"), tmp_path, schematics=CASES / "unknown_capacitor")
    assert "XCB2 is not a kit MOS device or MIM capacitor" in message


def test_capacitor_kind_that_is_not_left_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(equivalence, "LEFT_OUT", set())
    message = fails(library.get("LS_BOOST_X1"), tmp_path)
    assert "has devices with no switch-level model: XCB1 (cap_cmim), XCB2 (cap_cmim)" in message


def test_port_list_unlike_the_library_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, schematics=CASES / "ports")
    assert "has the ports A Y VDD VSS, but the library gives A Y VDD VDDH VSS" in message


def test_missing_verilog_model_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path / "out", models=tmp_path)
    assert message.startswith("INV_LV_X1: cannot read the Verilog model")


def test_verilog_model_that_does_not_compile_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, models=CASES / "broken_model")
    assert "iverilog failed" in message


def test_simulation_that_ends_early_fails(tmp_path):
    message = fails(library.get("INV_LV_X1"), tmp_path, models=CASES / "early_finish")
    assert "ended before its last vector" in message


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    message = fails(library.get("INV_LV_X1"), tmp_path)
    assert message == "iverilog is not installed or not on PATH"


def test_command_exits_1_and_names_the_vector(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hustle.equivalence", "INV_LV_X1", "BUF_HV_X1",
                           "--models", str(CASES / "one_vector"), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "equivalence: FAIL INV_LV_X1: A=0 after A=1: Y is 0 in the Verilog model" in done.stdout
    assert "equivalence: FAIL BUF_HV_X1: cannot read the Verilog model" in done.stdout
    assert done.stdout.rstrip().endswith("0 of 2 cells pass")


def test_command_passes_the_library(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hustle.equivalence", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.count("equivalence: PASS ") == len(logic_cells())


def test_unknown_cell_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hustle.equivalence", "NOCELL", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "equivalence: FAIL no cell NOCELL in the library" in done.stdout
