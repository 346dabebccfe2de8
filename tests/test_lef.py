"""LEF abstracts."""

import pytest

from hustle import build, lef, library


def write_cell(folder, name, change=None):
    layout = build.build(name)
    if change:
        change(layout)
    path = folder / f"{name}.gds"
    layout.write_gds(path)
    return path


def test_abstract_has_every_port_and_obstructs_inner_metal(tmp_path):
    text = lef.abstract(write_cell(tmp_path, "INV_LV_X1"), library.get("INV_LV_X1"))
    print(text)
    for port in ("A", "Y", "VDD", "VDDH", "VSS"):
        assert f"PIN {port}\n" in text
    assert "SITE HustleSite ;" in text and "OBS" in text
    assert "    SHAPE ABUTMENT ;" in text


def test_label_off_its_pin_shape_fails(tmp_path):
    def move_label(layout):
        label = next(label for label in layout.labels if label.text == "A")
        label.x, label.y = 0.05, 3.0

    path = write_cell(tmp_path, "INV_LV_X1", move_label)
    with pytest.raises(lef.LefError, match="label A sits on no Metal1 pin shape"):
        lef.abstract(path, library.get("INV_LV_X1"))


def test_missing_pin_fails(tmp_path):
    def drop_label(layout):
        layout.labels = [label for label in layout.labels if label.text != "Y"]

    path = write_cell(tmp_path, "INV_LV_X1", drop_label)
    with pytest.raises(lef.LefError, match="differ from the ports"):
        lef.abstract(path, library.get("INV_LV_X1"))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.abstract(tmp_path / "INV_LV_X1.gds", library.get("INV_LV_X1"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "INV_LV_X1.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.abstract(path, library.get("INV_LV_X1"))
