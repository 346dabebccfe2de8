"""MIM capacitor and via stack primitives."""

import pytest

from hustle import schematic
from hustle.cells import common, ls_boost_x1
from hustle.layout import Layout
from hustle.primitives import cap


def test_least_size_meets_mim_a_and_mim_f():
    assert cap.least_size() == (1.14, 1.145)


def test_square_of_the_least_width_is_refused_by_mim_f():
    with pytest.raises(cap.CapError, match="1.2996 um2, less than MIM.f"):
        cap.check_size("XCB1", 1.14, 1.14)
    cap.check_size("XCB1", 1.14, 1.145)


@pytest.mark.parametrize("width, length", [(1.135, 2.0), (2.0, 1.135)])
def test_side_under_mim_a_is_refused(width, length):
    with pytest.raises(cap.CapError, match="narrower than MIM.a"):
        cap.check_size("XCB1", width, length)


def test_size_off_the_layout_grid_is_refused():
    with pytest.raises(cap.CapError, match="off the 0.005 um grid"):
        cap.check_size("XCB1", 1.14, 1.1475)


def test_capacitance_from_area_and_edge():
    # 1.5 fF/um2 of area and 0.04 fF/um of edge, from the kit's cmim_caspec and cmim_cpspec
    assert cap.capacitance_ff(1.14, 1.145) == pytest.approx(1.5 * 1.14 * 1.145 + 0.04 * 2 * (1.14 + 1.145))


@pytest.mark.parametrize("width, count", [(1.14, 1), (2.39, 1), (2.40, 2), (3.0, 2)])
def test_vmim_fill_the_mim_at_their_pitch(width, count):
    layout = Layout("TEST", 10, 10)
    plates = cap.cap_cmim(layout, "XCB1", 1.0, 1.0, width, 1.145, "N1", "AN")
    assert len(layout.on("Vmim")) == count
    assert plates.bottom == pytest.approx((0.4, 0.4, 1.0 + width + 0.6, 2.745))
    for via in layout.on("Vmim"):
        assert via.x0 >= 1.0 + 0.36 - 1e-9 and via.x1 <= 1.0 + width - 0.36 + 1e-9


def test_stack_pads_meet_the_metal_area_rule():
    layout = Layout("TEST", 10, 10)
    cap.via_stack(layout, "N1", 2.0, 2.0, top_pad=False)
    assert [rect.layer for rect in layout.rects if rect.layer.startswith("Via")] == ["Via1", "Via2", "Via3", "Via4"]
    pads = [rect for rect in layout.rects if rect.layer in ("Metal2", "Metal3", "Metal4")]
    assert len(pads) == 3 and not layout.on("Metal5")
    for pad in pads:
        assert (pad.x1 - pad.x0) * (pad.y1 - pad.y0) >= 0.144 - 1e-9


def test_top_via_island_and_top_plate_enclose_it():
    layout = Layout("TEST", 10, 10)
    box = cap.top_via(layout, "N1", 3.0, 3.0)
    assert box == pytest.approx((2.37, 2.37, 3.63, 3.63))
    island = layout.on("Metal5")[0]
    assert (island.x0, island.x1) == pytest.approx((2.69, 3.31))


def write(folder, lines):
    text = (schematic.SCHEMATICS / "LS_BOOST_X1.spice").read_text()
    for old, new in lines:
        assert old in text
        text = text.replace(old, new)
    (folder / "LS_BOOST_X1.spice").write_text(text)
    return folder


@pytest.mark.parametrize("lines, says", [
    ([("XCB1 N1 AN", "XCB1 AN N1")], "XCB1 joins AN and N1"),
    ([("XCB2 N2 A cap_cmim w=1.14u l=1.145u m=1", "XCB2 N2 A cap_cmim w=1.14u l=1.145u m=2")], "XCB2 has m=2"),
    ([("XCB2 N2 A cap_cmim w=1.14u l=1.145u m=1\n", "")], "capacitors are ['XCB1']"),
    ([("XCB1 N1 AN cap_cmim w=1.14u l=1.145u", "XCB1 N1 AN cap_cmim w=1.14u l=1.14u")], "less than MIM.f"),
])
def test_schematic_unlike_the_floorplan_is_refused(tmp_path, lines, says):
    with pytest.raises((common.CellError, cap.CapError), match=says.replace("[", r"\[").replace("]", r"\]")):
        ls_boost_x1.build(str(write(tmp_path, lines)))


def test_plate_just_short_of_its_stack_is_refused():
    foot = (4.08, 7.14)
    reach = 0.095 + 0.05
    ls_boost_x1.check_covered("XCB1", (0, 0, foot[0] + reach, 9), foot)
    with pytest.raises(common.CellError, match="does not cover its stack"):
        ls_boost_x1.check_covered("XCB1", (0, 0, foot[0] + reach - 0.005, 9), foot)
    with pytest.raises(common.CellError, match="does not cover its stack"):
        ls_boost_x1.check_covered("XCB1", (foot[0] - reach + 0.005, 0, 9, 9), foot)


def test_built_cell_holds_two_capacitors_on_their_nets():
    layout = ls_boost_x1.build()
    assert len(layout.on("MIM")) == 2
    tops = {rect.net for rect in layout.on("TopMetal1")}
    assert tops == {"N1", "N2"}
    bottoms = {rect.net for rect in layout.on("Metal5") if rect.x1 - rect.x0 > 2}
    assert bottoms == {"A", "AN"}
    for rect in layout.on("TopMetal1"):
        assert rect.x1 - rect.x0 >= 1.64 - 1e-9


def test_spur_too_close_to_another_net_is_refused(monkeypatch):
    # A's Via1 pad at 6.95 um reaches 7.095 um, past the bottom of AN's spur at 7.06 um
    monkeypatch.setattr(ls_boost_x1, "A_STACK_Y", 6.95)
    with pytest.raises(common.CellError, match="A's spur at .* is too close to AN"):
        ls_boost_x1.build()


def test_spur_with_no_strap_to_leave_from_is_refused(monkeypatch):
    monkeypatch.setattr(ls_boost_x1, "AN_SPUR_Y", 8.9)
    with pytest.raises(common.CellError, match="no vertical Metal1 of AN crosses y = 8.9"):
        ls_boost_x1.build()
