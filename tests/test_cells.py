"""Cell generators."""

import shutil

import pytest

from hustle import build, library, router, schematic, template, template_check
from hustle.cells import common
from hustle.cells.common import CellError
from hustle.layout import Layout
from hustle.primitives.mos import Diffusion, Gate


@pytest.mark.parametrize("name", [cell.name for cell in library.CELLS])
def test_cell_builds_at_its_library_width(name):
    layout = build.build(name)
    print(f"{name}: {layout.width} um, {len(layout.rects)} shapes")
    assert layout.width == library.get(name).width


def test_dcvsl_refuses_a_finger_count_it_does_not_draw(tmp_path):
    shutil.copy(schematic.SCHEMATICS / "LS_DCVSL_X1.spice", tmp_path)
    path = tmp_path / "LS_DCVSL_X1.spice"
    path.write_text(path.read_text().replace("w=1.00u l=0.45u ng=1 m=3", "w=1.00u l=0.45u ng=1 m=4", 1))
    with pytest.raises(CellError, match="fingers"):
        build.build("LS_DCVSL_X1", tmp_path)


def test_buffer_refuses_a_finger_count_it_does_not_draw(tmp_path):
    shutil.copy(schematic.SCHEMATICS / "BUF_HV_X1.spice", tmp_path)
    path = tmp_path / "BUF_HV_X1.spice"
    path.write_text(path.read_text().replace("w=1.00u l=0.45u ng=1 m=2", "w=1.00u l=0.45u ng=1 m=3"))
    with pytest.raises(CellError, match="fingers"):
        build.build("BUF_HV_X1", tmp_path)


def test_buffer_refuses_a_thin_oxide_device(tmp_path):
    shutil.copy(schematic.SCHEMATICS / "BUF_HV_X1.spice", tmp_path)
    path = tmp_path / "BUF_HV_X1.spice"
    path.write_text(path.read_text().replace("AN A VSS VSS sg13_hv_nmos w=0.40u l=0.45u",
                                             "AN A VSS VSS sg13_lv_nmos w=0.40u l=0.13u"))
    with pytest.raises(CellError, match="sg13_hv"):
        build.build("BUF_HV_X1", tmp_path)


def isolation_copy(tmp_path, old, new):
    shutil.copy(schematic.SCHEMATICS / "ISO_AND_X1.spice", tmp_path)
    path = tmp_path / "ISO_AND_X1.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_isolation_cell_refuses_a_finger_count_it_does_not_draw(tmp_path):
    isolation_copy(tmp_path, "w=1.20u l=0.45u ng=1 m=1", "w=1.20u l=0.45u ng=1 m=2")
    print("building ISO_AND_X1 with a two-finger output PMOS")
    with pytest.raises(CellError, match="XMPO has 2 fingers"):
        build.build("ISO_AND_X1", tmp_path)


def test_isolation_cell_refuses_a_thin_oxide_device(tmp_path):
    isolation_copy(tmp_path, "XN ISON N1 VSS sg13_hv_nmos w=0.80u l=0.45u",
                   "XN ISON N1 VSS sg13_lv_nmos w=0.80u l=0.13u")
    print("building ISO_AND_X1 with a thin-oxide series NMOS")
    with pytest.raises(CellError, match="XMNE is sg13_lv_nmos"):
        build.build("ISO_AND_X1", tmp_path)


def test_isolation_cell_refuses_a_schematic_without_the_series_nmos(tmp_path):
    isolation_copy(tmp_path, "XMNE XN ISON N1 VSS", "* XMNE XN ISON N1 VSS")
    print("building ISO_AND_X1 without XMNE")
    with pytest.raises(CellError, match="has no XMNE"):
        build.build("ISO_AND_X1", tmp_path)


def test_finger_wider_than_its_band_is_refused(tmp_path):
    shutil.copy(schematic.SCHEMATICS / "INV_LV_X1.spice", tmp_path)
    path = tmp_path / "INV_LV_X1.spice"
    path.write_text(path.read_text().replace("w=0.74u", "w=1.05u"))
    with pytest.raises(CellError, match="more than the band"):
        build.build("INV_LV_X1", tmp_path)


def test_build_command_fails_on_a_broken_schematic(tmp_path, capsys):
    shutil.copy(schematic.SCHEMATICS / "INV_LV_X1.spice", tmp_path)
    (tmp_path / "INV_LV_X1.spice").write_text("* broken\n")
    code = build.main(["--out", str(tmp_path / "gds"), "--schematics", str(tmp_path), "INV_LV_X1"])
    assert code == 1
    assert "INV_LV_X1: FAIL" in capsys.readouterr().out


def test_built_cells_hold_to_the_template(tmp_path):
    failures = {}
    for cell in library.CELLS:
        path = tmp_path / f"{cell.name}.gds"
        build.build(cell.name).write_gds(path)
        failures[cell.name] = template_check.check(path)
        print(f"{cell.name}: {'PASS' if not failures[cell.name] else failures[cell.name]}")
    assert failures == {cell.name: [] for cell in library.CELLS}


# router columns from two strips

def inverter_strips():
    layout = Layout("PAIR", 1.44, template.HEIGHT)
    slots = [Diffusion("VSS", 0.46), Gate("A", 0.715), Diffusion("Y", 0.97)]
    lower = common.strip(layout, template.LV_NMOS, slots, 0.74)
    upper = common.strip(layout, template.LV_PMOS, [Diffusion("VDD", 0.46)] + slots[1:], 1.0)
    return lower, upper


def test_pair_joins_terminals_at_one_x_and_leaves_supplies_out():
    lower, upper = inverter_strips()
    columns = common.pair([lower], [upper])
    print(columns)
    assert [column.x for column in columns] == [0.715, 0.97]
    assert [(column.bottom.net, column.top.net) for column in columns] == [("A", "A"), ("Y", "Y")]
    assert columns[0].bottom.y == lower.gates()[0].y1 and columns[0].top.y == upper.gates()[0].y0


def test_pair_leaves_and_adds_pins():
    from hustle import router
    lower, upper = inverter_strips()
    columns = common.pair([lower], [upper], leave={(0.715, "top")}, add={0.2: (None, router.Pin("B", "gate", 7.0))})
    assert [(column.x, column.bottom and column.bottom.net, column.top and column.top.net) for column in columns] == [
        (0.2, None, "B"), (0.715, "A", None), (0.97, "Y", "Y")]


def test_pair_refuses_a_pin_given_twice():
    from hustle import router
    lower, upper = inverter_strips()
    with pytest.raises(CellError, match="given twice"):
        common.pair([lower], [upper], add={0.97: (router.Pin("Y", "sd", 6.0), None)})
