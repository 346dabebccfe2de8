"""LEF abstracts."""

import klayout.db as kdb
import pytest

from conftest import write_cell
from hustle import layers, lef, library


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


def pin_rects(text):
    """{pin: [(layer, box)]} of a LEF macro's PIN sections."""
    found = {}
    pin = layer = None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == pin:
            pin = None
        elif pin and words[:1] == ["LAYER"]:
            layer = words[1]
        elif pin and words[:1] == ["RECT"]:
            found.setdefault(pin, []).append((layer, [float(word) for word in words[1:5]]))
    return found


@pytest.mark.parametrize("name", [cell.name for cell in library.CELLS])
def test_every_pin_rectangle_lies_on_its_nets_metal(tmp_path, name):
    path = write_cell(tmp_path, name)
    rects = pin_rects(lef.abstract(path, library.get(name)))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert sorted(rects) == sorted(library.get(name).ports)
    for pin, boxes in rects.items():
        for layer, (x0, y0, x1, y1) in boxes:
            metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(*layers.get()[layer]))).merged()
            box = kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
            print(f"{name} {pin} {layer} {x0} {y0} {x1} {y1}")
            assert (box - metal).is_empty()

            # the rectangle's metal carries the pin's own label
            labels = kdb.Texts(top.begin_shapes_rec(layout.find_layer(*layers.get()[layer + ".text"])))
            assert not metal.interacting(box).interacting(labels.with_text(pin, False)).is_empty()


def test_pin_shape_off_its_metal_fails(tmp_path):
    def grow_pin(layout):
        pin = next(rect for rect in layout.rects if rect.layer == "Metal1.pin" and rect.net == "Y")
        layout.rects[layout.rects.index(pin)] = type(pin)(pin.layer, pin.x0, pin.y0, pin.x1, pin.y1 + 0.05, pin.net)

    path = write_cell(tmp_path, "INV_LV_X1", grow_pin)
    with pytest.raises(lef.LefError, match="pin Y reaches past its Metal1"):
        lef.abstract(path, library.get("INV_LV_X1"))


@pytest.mark.parametrize("x0, x1", [(0.0, 0.3), (1.14, 1.44)])
def test_inner_wire_on_a_side_fails(tmp_path, x0, x1):
    def add_wire(layout):
        layout.add("Metal1", x0, 2.0, x1, 2.16, "N1")

    path = write_cell(tmp_path, "INV_LV_X1", add_wire)
    with pytest.raises(lef.LefError, match="Metal1 at .* touches a side"):
        lef.abstract(path, library.get("INV_LV_X1"))


def test_inner_wire_one_step_off_the_side_passes(tmp_path):
    path = write_cell(tmp_path, "INV_LV_X1", lambda layout: layout.add("Metal1", 0.005, 2.0, 0.3, 2.16, "N1"))
    assert "OBS" in lef.abstract(path, library.get("INV_LV_X1"))
