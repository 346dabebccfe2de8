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


# MIM capacitors

BOOSTED = GOOD.replace(".ends", "XCB1 N1 A cap_cmim w=1.14u l=1145n m=1\nXCB2 N2 AN cap_cmim\n+ w=2.0u l=1.5u m=3\n.ends")


def test_capacitor_is_read_with_its_plates_and_size(tmp_path):
    capacitors = schematic.capacitors("TEST", write(tmp_path, BOOSTED))
    print(capacitors)
    assert list(capacitors) == ["XCB1", "XCB2"]
    first, second = capacitors["XCB1"], capacitors["XCB2"]
    assert (first.top, first.bottom, first.model) == ("N1", "A", "cap_cmim")
    assert (first.width, first.length, first.multiplier) == (1.14, 1.145, 1)
    assert first.area == pytest.approx(1.3053)
    assert (second.top, second.bottom, second.width, second.length, second.multiplier) == ("N2", "AN", 2.0, 1.5, 3)


def test_capacitor_is_no_mos_device(tmp_path):
    folder = write(tmp_path, BOOSTED)
    _, devices = schematic.read("TEST", folder)
    assert sorted(devices) == ["XMN1", "XMP1", "XMP2"]
    assert schematic.parse("TEST", folder)[1] == devices


def test_capacitor_without_multiplier_takes_one(tmp_path):
    text = BOOSTED.replace("l=1145n m=1", "l=1145n")
    assert schematic.capacitors("TEST", write(tmp_path, text))["XCB1"].multiplier == 1


def test_project_boost_capacitors_read():
    capacitors = schematic.capacitors("LS_BOOST_X1")
    assert [(item.name, item.top, item.bottom, item.width, item.length) for item in capacitors.values()] == \
        [("XCB1", "N1", "AN", 1.14, 1.145), ("XCB2", "N2", "A", 1.14, 1.145)]
    assert schematic.capacitors("LS_DCVSL_X1") == {}


@pytest.mark.parametrize("nodes, count", [("N1", 1), ("N1 A VSS", 3), ("", 0)])
def test_capacitor_with_other_than_two_nodes_fails(tmp_path, nodes, count):
    text = BOOSTED.replace("XCB1 N1 A cap_cmim", f"XCB1 {nodes} cap_cmim".replace("  ", " "))
    with pytest.raises(schematic.SchematicError, match=f"XCB1 has {count} nodes, not 2"):
        schematic.read("TEST", write(tmp_path, text))


@pytest.mark.parametrize("size", ["w=1.14u", "l=1145n"])
def test_capacitor_without_width_or_length_fails(tmp_path, size):
    text = BOOSTED.replace(f"{size} ", "", 1)
    assert size not in text.split("XCB2")[0].split("XCB1")[1]
    with pytest.raises(schematic.SchematicError, match="XCB1 has no w or l"):
        schematic.capacitors("TEST", write(tmp_path, text))


@pytest.mark.parametrize("size", ["w=1.1.4u l=1145n", "w=1.14u l=1145nm", "w= l=1145n", "w=1.14u l=u"])
def test_capacitor_with_a_garbled_size_fails(tmp_path, size):
    text = BOOSTED.replace("w=1.14u l=1145n", size)
    with pytest.raises(schematic.SchematicError, match="cannot read the number"):
        schematic.capacitors("TEST", write(tmp_path, text))


@pytest.mark.parametrize("multiplier", ["1.5", "two", ""])
def test_capacitor_with_a_garbled_multiplier_fails(tmp_path, multiplier):
    text = BOOSTED.replace("l=1.5u m=3", f"l=1.5u m={multiplier}")
    with pytest.raises(schematic.SchematicError, match=f"XCB2 has m={multiplier}, not a whole number"):
        schematic.capacitors("TEST", write(tmp_path, text))


@pytest.mark.parametrize("line", ["XMN1 N1 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=2x",
                                  "XMN1 N1 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=0",
                                  "XCB1 N1 A cap_cmim w=1.14u l=1.145u m=0",
                                  "XCB1 N1 A cap_cmim w=1.14u l=1.145u m=-1"])
def test_multiplier_that_is_no_whole_number_of_at_least_one_fails(tmp_path, line):
    text = GOOD.replace("XMN1 N1 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=2", line)
    with pytest.raises(schematic.SchematicError, match="not a whole number of at least 1"):
        schematic.parse("TEST", write(tmp_path, text))
