"""CDL writer."""

import re

import pytest

from hustle import cdl, library, schematic

INVERTER = """* INV_LV_X1 schematic
.subckt INV_LV_X1 A Y VDD VDDH VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=3 $ ratioed
.ends
"""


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
        ports, devices = schematic.read(cell.name)
        assert written[cell.name][0] == ports
        assert len(written[cell.name][1]) == len(devices)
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
