"""Schematic reader."""

import pytest

from hustle import schematic

GOOD = """* TEST schematic
.subckt TEST A X VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=2
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=340n l=0.45u ng=1 m=1 $ ratioed
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos
+ w=0.34u l=0.45u ng=1 m=1 $ ratioed
.ends
"""


def write(folder, text, name="TEST"):
    (folder / f"{name}.spice").write_text(text)
    return folder


def test_sizes_fingers_and_ratioed_marks_are_read(tmp_path):
    ports, devices = schematic.read("TEST", write(tmp_path, GOOD))
    assert ports == ["A", "X", "VDD", "VDDH", "VSS"]
    assert devices["XMN1"].width == 1.0 and devices["XMN1"].fingers == 2
    assert devices["XMP1"].width == pytest.approx(0.34)
    assert [name for name, device in devices.items() if device.ratioed] == ["XMP1", "XMP2"]


def test_project_schematics_read():
    for cell in ("INV_LV_X1", "LS_DCVSL_X1", "TAP", "FILL", "FILL3"):
        ports, _ = schematic.read(cell)
        assert ports[-3:] == ["VDD", "VDDH", "VSS"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        schematic.read("TEST", tmp_path)


def test_wrong_subcircuit_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="expected .subckt TEST"):
        schematic.read("TEST", write(tmp_path, GOOD.replace(".subckt TEST", ".subckt OTHER")))


def test_device_that_is_not_a_kit_mos_fails(tmp_path):
    text = GOOD.replace("sg13_hv_nmos", "nokit_nmos")
    with pytest.raises(schematic.SchematicError, match="not a kit MOS"):
        schematic.read("TEST", write(tmp_path, text))


def test_garbled_width_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read the number"):
        schematic.read("TEST", write(tmp_path, GOOD.replace("w=1.00u", "w=1.0.0u")))


def test_stray_line_inside_subcircuit_fails(tmp_path):
    text = GOOD.replace(".ends", "R1 A X 1k\n.ends")
    with pytest.raises(schematic.SchematicError, match="cannot read the line"):
        schematic.read("TEST", write(tmp_path, text))


def test_subcircuit_without_its_end_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="has no .ends"):
        schematic.read("TEST", write(tmp_path, GOOD.replace(".ends\n", "")))
