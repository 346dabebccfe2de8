"""CDL writer."""

import re
from pathlib import Path

import pytest

from hustle import cdl, library, schematic

ROOT = Path(__file__).resolve().parent.parent

INVERTER = """* INV_LV_X1 schematic
.subckt INV_LV_X1 A Y VDD VDDH VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=3 $ ratioed
.ends
"""


BOOST = (ROOT / "cells/LS_BOOST_X1.spice").read_text()


def subcircuits(text):
    """{name: (ports, [device words])} of a CDL text."""
    found = {}
    for block in re.findall(r"(?ms)^\.SUBCKT (.*?)^\.ENDS$", text):
        lines = block.strip().split("\n")
        name, *ports = lines[0].split()
        found[name] = (ports, [line.split() for line in lines[1:] if not line.startswith("*")])
    return found


def test_every_device_is_written_with_its_nodes_and_sizes():
    text = cdl.render()
    print(text)
    written = subcircuits(text)
    assert list(written) == [cell.name for cell in library.CELLS]
    for cell in library.CELLS:
        ports, devices, capacitors = schematic.parse(cell.name)
        assert written[cell.name][0] == ports
        assert len(written[cell.name][1]) == len(devices) + len(capacitors)
        for words, (name, device) in zip(written[cell.name][1], devices.items()):
            assert words[0] == name[1:] and words[0].startswith("M")
            assert words[1:6] == [device.drain, device.gate, device.source, device.bulk, device.model]
            values = dict(word.split("=") for word in words[6:])
            assert values == {"m": str(device.fingers), "w": f"{device.width:g}u", "l": f"{device.length:g}u",
                              "ng": "1"}


def test_pin_directions_follow_the_library():
    text = cdl.render()
    assert "*.PININFO A:I X:O VDD:B VDDH:B VSS:B" in text
    assert "*.PININFO VDD:B VDDH:B VSS:B" in text


def test_multiplier_and_sizes_are_kept(tmp_path):
    (tmp_path / "INV_LV_X1.spice").write_text(INVERTER)
    text = cdl.render([library.get("INV_LV_X1")], tmp_path)
    assert "MP Y A VDD VDD sg13_lv_pmos m=3 w=1u l=0.13u ng=1" in text
    assert "$" not in text


def test_ports_unlike_the_library_fail(tmp_path):
    (tmp_path / "INV_LV_X1.spice").write_text(INVERTER.replace("A Y VDD", "Y A VDD"))
    with pytest.raises(cdl.CdlError, match="differ from the library"):
        cdl.render([library.get("INV_LV_X1")], tmp_path)


def test_missing_schematic_fails(tmp_path, capsys):
    assert cdl.main(["--out", str(tmp_path / "out"), "--schematics", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_schematic_fails(tmp_path):
    (tmp_path / "INV_LV_X1.spice").write_text(INVERTER.replace("w=0.74u", "w=0.7.4u"))
    with pytest.raises(schematic.SchematicError, match="cannot read the number"):
        cdl.render([library.get("INV_LV_X1")], tmp_path)


def test_more_than_one_finger_a_device_fails(tmp_path):
    (tmp_path / "INV_LV_X1.spice").write_text(INVERTER.replace("ng=1 m=1", "ng=2 m=1"))
    with pytest.raises(schematic.SchematicError, match="ng=2"):
        cdl.render([library.get("INV_LV_X1")], tmp_path)


def capacitor_lines(text):
    return [line for line in text.split("\n") if " cap_cmim " in line]


def mos_lines(text):
    return [line for line in text.split("\n") if line.startswith("M")]


def test_capacitors_are_written_top_plate_first_with_their_sizes():
    text = cdl.render([library.get("LS_BOOST_X1")])
    print(text)
    assert capacitor_lines(text) == ["CB1 N1 AN cap_cmim w=1.14u l=1.145u m=1",
                                     "CB2 N2 A cap_cmim w=1.14u l=1.145u m=1"]
    assert text.rstrip().endswith("CB2 N2 A cap_cmim w=1.14u l=1.145u m=1\n.ENDS")


def test_every_schematic_capacitor_is_written():
    written = subcircuits(cdl.render())
    for cell in library.CELLS:
        capacitors = schematic.capacitors(cell.name)
        words = [line for line in written[cell.name][1] if line[0].startswith("C")]
        assert [line[1:4] for line in words] == [[item.top, item.bottom, item.model] for item in capacitors.values()]
    assert any(schematic.capacitors(cell.name) for cell in library.CELLS)


def test_capacitor_multiplier_and_name_are_kept(tmp_path):
    changed = BOOST.replace("XCB1 N1 AN cap_cmim w=1.14u l=1.145u m=1", "XCB1 N1 AN cap_cmim w=2.0u l=1500n m=4")
    changed = changed.replace("XCB2 ", "XB2 ")
    (tmp_path / "LS_BOOST_X1.spice").write_text(changed)
    text = cdl.render([library.get("LS_BOOST_X1")], tmp_path)
    print(capacitor_lines(text))
    assert capacitor_lines(text) == ["CB1 N1 AN cap_cmim w=2u l=1.5u m=4", "CB2 N2 A cap_cmim w=1.14u l=1.145u m=1"]


def test_capacitors_leave_the_mos_lines_as_they_were(tmp_path):
    plain = BOOST.replace("XCB1 N1 AN cap_cmim w=1.14u l=1.145u m=1\n", "")
    plain = plain.replace("XCB2 N2 A cap_cmim w=1.14u l=1.145u m=1\n", "")
    assert "cap_cmim" not in plain
    (tmp_path / "LS_BOOST_X1.spice").write_text(plain)
    without = cdl.render([library.get("LS_BOOST_X1")], tmp_path)
    with_capacitors = cdl.render([library.get("LS_BOOST_X1")])
    assert len(mos_lines(without)) == 10
    assert mos_lines(with_capacitors) == mos_lines(without)
    assert [line for line in with_capacitors.split("\n") if line not in capacitor_lines(with_capacitors)] == \
        without.split("\n")


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("XCB1 N1 AN cap_cmim", "XCB1 N1 cap_cmim"), "XCB1 has 1 nodes, not 2"),
    (lambda text: text.replace("XCB2 N2 A cap_cmim w=1.14u ", "XCB2 N2 A cap_cmim "), "XCB2 has no w or l"),
    (lambda text: text.replace("l=1.145u m=1\nXCB2", "l=1.1.45u m=1\nXCB2"), "cannot read the number"),
    (lambda text: text.replace("XCB2 N2 A cap_cmim w=1.14u l=1.145u m=1", "XCB2 N2 A cap_cmim w=1.14u l=1.145u m=x"),
     "m=x, not a whole number"),
])
def test_garbled_capacitor_fails(tmp_path, change, says):
    (tmp_path / "LS_BOOST_X1.spice").write_text(change(BOOST))
    with pytest.raises(schematic.SchematicError, match=re.escape(says)):
        cdl.render([library.get("LS_BOOST_X1")], tmp_path)
