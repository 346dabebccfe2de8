"""Template check tests."""

import sys
from pathlib import Path

import pytest

from hustle import layers, template, template_check

sys.path.insert(0, str(Path(__file__).parent / "cases" / "template"))
import template_cases as cases  # noqa: E402


def run(path, **options):
    failures = template_check.check(path, **options)
    print(f"checked {path.name}: {'FAIL' if failures else 'PASS'}")
    for line in failures:
        print(f"  {line}")
    return failures


def items(failures):
    return {line.split(": ")[1] for line in failures}


def has(failures, item, *parts):
    return any(line.split(": ")[1] == item and all(part in line for part in parts) for line in failures)


# clean cells

@pytest.mark.parametrize("name, sites", [("FILL", 2), ("FILL3", 3)])
def test_clean_frame_passes(tmp_path, name, sites):
    assert run(cases.clean(tmp_path, name, sites)) == []


def test_clean_tap_passes(tmp_path):
    assert run(cases.clean_tap(tmp_path)) == []


def test_clean_devices_pass(tmp_path):
    assert run(cases.devices(tmp_path)) == []


def test_metal1_at_the_clearance_passes(tmp_path):
    assert run(cases.metal1_near_side(tmp_path, (0.11,))) == []


# one limit just passed

def test_rail_short_of_the_side_fails(tmp_path):
    failures = run(cases.rail_short(tmp_path))
    assert items(failures) == {"rails"}
    assert has(failures, "rails", "FILL: ", "VSS rail", "misses x 0.955 to 0.960")


def test_thin_vss_rail_fails(tmp_path):
    failures = run(cases.vss_rail_thin(tmp_path))
    assert items(failures) == {"rails"}
    assert has(failures, "rails", "VSS rail", "y 0.215 to 0.220")


def test_high_oxide_edge_fails(tmp_path):
    failures = run(cases.oxide_high(tmp_path))
    assert has(failures, "thick oxide", "reaches y 5.345", "belongs at 5.340")
    assert has(failures, "edges", "ThickGateOx at x = 0.000", "-0.420 to 5.345")


def test_nwell_off_at_one_side_fails(tmp_path):
    failures = run(cases.nwell_one_side(tmp_path))
    assert items(failures) == {"edges"}
    assert has(failures, "edges", "NWell at x = 0.960", "2.200 to 5.375")
    assert not has(failures, "edges", "x = 0.000")


def test_one_site_cell_fails(tmp_path):
    failures = run(cases.one_site(tmp_path))
    assert has(failures, "size", "width 0.480 is 1 site(s), fewer than 2")


def test_part_site_width_fails(tmp_path):
    failures = run(cases.part_site(tmp_path))
    assert items(failures) == {"size"}
    assert has(failures, "size", "width 0.965 is not a whole number of 0.480 sites")


def test_vddh_on_the_vdd_rail_fails(tmp_path):
    failures = run(cases.vddh_on_rail(tmp_path))
    assert items(failures) == {"VDDH", "labels", "tie joins"}
    assert has(failures, "VDDH", "VDDH stripe Metal2 must cover")
    assert has(failures, "VDDH", "no VDDH label on Metal2.pin")
    assert has(failures, "VDDH", "VDDH label on Metal1.pin", "on the VDD rail")


def test_missing_hv_tie_fails(tmp_path):
    failures = run(cases.no_hv_tie(tmp_path))
    assert items(failures) == {"ties"}
    assert has(failures, "ties", "no HV NWell tie")


def test_narrow_hv_tie_fails(tmp_path):
    failures = run(cases.hv_tie_narrow(tmp_path))
    assert items(failures) == {"ties"}
    assert has(failures, "ties", "is 0.415 wide, less than 0.420")


def test_tap_hv_tie_inside_its_inset_fails(tmp_path):
    failures = run(cases.tap_tie_near_side(tmp_path))
    assert items(failures) == {"ties"}
    assert has(failures, "ties", "TAP HV NWell tie", "is 0.615 from x = 0.000, its inset is 0.620")


def test_metal1_inside_the_side_clearance_fails(tmp_path):
    failures = run(cases.metal1_near_side(tmp_path))
    assert items(failures) == {"sides"}
    assert has(failures, "sides", "Metal1", "is 0.105 from x = 0.000, closer than 0.110")


def test_activ_near_the_oxide_fails(tmp_path):
    failures = run(cases.activ_near_oxide(tmp_path))
    assert items(failures) == {"thick oxide"}
    assert has(failures, "thick oxide", "1 Activ shape(s)", "TGO.d 0.340", "the closest 0.335")


def test_device_out_of_its_band_fails(tmp_path):
    failures = run(cases.devices(tmp_path, shift=(cases.template.LV_PMOS, cases.STEP)))
    assert items(failures) == {"devices"}
    assert has(failures, "devices", "LV PMOS Activ", "y 7.485 to 8.485", "band y 7.480 to 8.480")


def test_device_of_no_band_fails(tmp_path):
    failures = run(cases.nmos_under_psd(tmp_path))
    assert items(failures) == {"devices"}
    assert has(failures, "devices", "thick oxide, outside NWell and with pSD")


def test_tap_extension_short_of_its_reach_fails(tmp_path):
    failures = run(cases.tap_extension_short(tmp_path))
    assert items(failures) == {"edges"}
    assert has(failures, "edges", "pSD at x = -0.270")


def test_row_cell_strip_short_of_a_side_fails(tmp_path):
    failures = run(cases.tie_strip_short(tmp_path))
    assert items(failures) == {"ties"}
    assert has(failures, "ties", "LV NWell tie strip", "misses x 0.000 to 0.005")


def test_strip_without_contacts_fails(tmp_path):
    failures = run(cases.no_strip_contacts(tmp_path))
    assert items(failures) == {"ties", "tie joins", "tie contacts"}
    assert has(failures, "ties", "LV NWell tie strip", "holds no Cont")


def test_missing_vss_label_fails(tmp_path):
    failures = run(cases.no_vss_label(tmp_path))
    assert items(failures) == {"rails", "labels", "tie joins"}
    assert has(failures, "rails", "no VSS label on Metal1.pin")


def test_vdd_label_on_the_vss_rail_fails(tmp_path):
    failures = run(cases.label_on_vss_rail(tmp_path, "Metal1.pin", "VDD"))
    assert items(failures) == {"rails"}
    assert has(failures, "rails", "VDD label on Metal1.pin at x 0.240, y 0.000 lies on the VSS rail")


def test_vddh_label_over_the_vss_rail_fails(tmp_path):
    failures = run(cases.label_on_vss_rail(tmp_path, "Metal2.pin", "VDDH"))
    assert items(failures) == {"VDDH", "labels"}
    assert has(failures, "VDDH", "VDDH label on Metal2.pin at x 0.240, y 0.000, on the VSS rail")


@pytest.mark.parametrize("right", [False, True])
@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Via1", "Cont", "GatPoly", "Activ"])
def test_shape_inside_the_side_clearance_fails(tmp_path, layer, right):
    failures = run(cases.shape_near_side(tmp_path, layer, right))
    side = "1.440" if right else "0.000"
    assert items(failures) == {"sides"}
    assert has(failures, "sides", f"{layer} at", f"is 0.105 from x = {side}")


def test_tall_boundary_fails(tmp_path):
    failures = run(cases.boundary_high(tmp_path))
    assert items(failures) == {"size"}
    assert has(failures, "size", "y 0.000 to 9.245")


def test_missing_boundary_fails(tmp_path):
    failures = run(cases.no_boundary(tmp_path))
    assert has(failures, "size", "no prBoundary.boundary box")
    assert has(failures, "size", "no other item is checked")


def test_empty_top_cell_fails(tmp_path):
    failures = run(cases.empty_top(tmp_path))
    assert has(failures, "size", "no prBoundary.boundary box")


# signal pins and labels

def test_pin_on_the_first_level_clear_of_the_stripe_passes(tmp_path):
    assert run(cases.pin_on_level(tmp_path, 13 * cases.template.TRACK)) == []


def test_pin_on_the_level_next_to_the_stripe_fails(tmp_path):
    failures = run(cases.pin_on_level(tmp_path, 12 * cases.template.TRACK))
    assert items(failures) == {"pins"}
    assert has(failures, "pins", "signal pin A", "holds no Via1 place", "(2.160, 5.040)", "Mn.b 0.210")


@pytest.mark.parametrize("width", [0.16, 0.205])
def test_pin_too_narrow_for_the_enclosure_fails(tmp_path, width):
    failures = run(cases.pin_narrow(tmp_path, width))
    assert items(failures) == {"pins"}
    assert has(failures, "pins", "signal pin A", "Metal1 enclosure (V1.c, V1.c1) inside the pin")


def test_pin_just_wide_enough_passes(tmp_path):
    assert run(cases.pin_narrow(tmp_path, 0.21)) == []


def test_pad_just_short_of_mn_b_from_metal2_fails(tmp_path):
    failures = run(cases.pin_beside_metal2(tmp_path, 0.205))
    assert items(failures) == {"pins"}
    assert has(failures, "pins", "the Metal2 pad of the Via1 at (2.160, 7.140)")


def test_pad_at_mn_b_from_metal2_passes(tmp_path):
    assert run(cases.pin_beside_metal2(tmp_path, 0.21)) == []


@pytest.mark.parametrize("layer, port", [("Metal1.text", "A"), ("Metal1.pin", "Y"), ("Metal2.text", "VDDH"),
                                         ("Metal1.text", "VSS")])
def test_port_labelled_on_one_purpose_only_fails(tmp_path, layer, port):
    failures = run(cases.labels_changed(tmp_path, drop=(layer, port)))
    assert "labels" in items(failures)
    assert has(failures, "labels", f"port {port} is not labelled on both")


def test_label_of_no_port_fails(tmp_path):
    failures = run(cases.labels_changed(tmp_path, add=("Metal1.text", "B", 0.72, 7.14)))
    assert items(failures) == {"labels"}
    assert has(failures, "labels", "B label on Metal1.text at x 0.720, y 7.140 names no port")


def test_label_off_its_pin_shape_fails(tmp_path):
    failures = run(cases.labels_changed(tmp_path, add=("Metal1.text", "A", 0.72, 7.14)))
    assert items(failures) == {"labels"}
    assert has(failures, "labels", "A label on Metal1.text at x 0.720, y 7.140 sits on no Metal1.pin shape")


def test_signal_pin_without_a_pin_shape_fails(tmp_path):
    failures = run(cases.pin_shape_dropped(tmp_path, "A"))
    assert items(failures) == {"labels", "pins"}
    assert has(failures, "pins", "signal pin A has no Metal1 pin shape")


# tie joins and strip contacts on copies of built cells

@pytest.mark.parametrize("name", ["TAP", "FILL", "FILL3", "INV_LV_X1"])
def test_hv_tie_without_its_via_fails(tmp_path, name):
    failures = run(cases.hv_tie_via_removed(tmp_path, name))
    assert items(failures) == {"tie joins"}
    assert has(failures, "tie joins", f"{name}: ", "HV NWell ties at x", "does not reach the VDDH pin on Metal2",
               "it reaches Cont, Metal1")


def test_hv_tie_with_its_metal1_cut_fails(tmp_path):
    failures = run(cases.hv_tie_metal1_cut(tmp_path, "FILL"))
    assert items(failures) == {"tie joins"}
    assert has(failures, "tie joins", "FILL: ", "HV NWell ties", "it reaches Cont")


def test_strip_missing_one_site_contact_fails(tmp_path):
    failures = run(cases.strip_contact_moved(tmp_path, "FILL3", cases.template.LV_NWELL_TIE, 1))
    assert items(failures) == {"tie contacts"}
    assert has(failures, "tie contacts", "FILL3: ", "LV NWell tie strip has no contact", "x 0.720, y 9.240")


def test_strip_contact_one_step_off_the_site_middle_fails(tmp_path):
    failures = run(cases.strip_contact_moved(tmp_path, "FILL", cases.template.SUBSTRATE_TIE, 0, cases.STEP))
    assert items(failures) == {"tie contacts"}
    assert has(failures, "tie contacts", "substrate tie strip has no contact", "x 0.240, y 0.000")


def test_strip_contact_put_back_at_the_site_middle_passes(tmp_path):
    assert run(cases.strip_contact_moved(tmp_path, "FILL", cases.template.SUBSTRATE_TIE, 0, 0.0)) == []


# least and worst in both orders

@pytest.mark.parametrize("gaps", [(0.335, 0.32), (0.32, 0.335)])
def test_closest_activ_is_named_in_either_order(tmp_path, gaps):
    failures = run(cases.activ_near_oxide(tmp_path, gaps))
    assert has(failures, "thick oxide", "2 Activ shape(s)", "the closest 0.320")


@pytest.mark.parametrize("clearances", [(0.105, 0.1), (0.1, 0.105)])
def test_closest_metal1_is_named_in_either_order(tmp_path, clearances):
    failures = run(cases.metal1_near_side(tmp_path, clearances))
    assert len(failures) == 1
    assert has(failures, "sides", "is 0.100 from x = 0.000")


@pytest.mark.parametrize("widths", [(0.415, 0.5), (0.5, 0.415)])
def test_narrow_tie_is_named_in_either_order(tmp_path, widths):
    failures = run(cases.hv_ties(tmp_path, widths))
    assert len(failures) == 1
    assert has(failures, "ties", "is 0.415 wide")


# files that can't be checked

def test_missing_gds_fails(tmp_path):
    failures = run(cases.missing(tmp_path))
    assert items(failures) == {"file"}
    assert has(failures, "file", "does not exist")


def test_garbled_gds_fails(tmp_path):
    failures = run(cases.garbled(tmp_path))
    assert has(failures, "file", "cannot be read")


def test_truncated_gds_fails(tmp_path):
    failures = run(cases.truncated(tmp_path))
    assert has(failures, "file", "cannot be read")


def test_top_cell_named_unlike_the_file_fails(tmp_path):
    failures = run(cases.wrong_top(tmp_path))
    assert has(failures, "file", "the top cell is FILL3")


def test_cell_not_in_the_library_fails(tmp_path):
    failures = run(cases.clean(tmp_path, "NOCELL", 2))
    assert items(failures) == {"library"}


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    path = cases.clean(tmp_path)

    def refuse():
        raise layers.LayerError("kit 'nokit' has no layer map")

    monkeypatch.setattr(layers, "get", refuse)
    failures = run(path)
    assert has(failures, "kit", "nokit")


# command line

def test_command_line_exits_1_on_a_failing_cell(tmp_path, capsys):
    (tmp_path / "clean").mkdir()
    clean = cases.clean(tmp_path / "clean")
    broken = cases.no_hv_tie(tmp_path)
    status = template_check.main([str(clean), str(broken), str(tmp_path / "GONE.gds")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "FILL: PASS" in output
    assert "FILL: FAIL" in output
    assert "GONE: FAIL" in output
    assert "1 of 3 cells pass the template" in output


def test_command_line_exits_0_when_every_cell_passes(tmp_path, capsys):
    status = template_check.main([str(cases.clean_tap(tmp_path)), str(cases.clean(tmp_path, "FILL3", 3))])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "2 of 2 cells pass the template" in output


# via stacks and plates above Metal2

@pytest.mark.parametrize("above", [False, True])
@pytest.mark.parametrize("layer", ["Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "TopVia1"])
def test_stack_just_inside_mn_b_of_the_stripe_fails(tmp_path, layer, above):
    failures = run(cases.stack_near_stripe(tmp_path, layer, 0.205, above))
    assert items(failures) == {"stacks"}
    assert has(failures, "stacks", f"{layer} at", "within Mn.b 0.210 of the VDDH stripe's y range")


@pytest.mark.parametrize("above", [False, True])
def test_stack_at_mn_b_from_the_stripe_passes(tmp_path, above):
    assert run(cases.stack_near_stripe(tmp_path, "Metal3", 0.21, above)) == []


@pytest.mark.parametrize("right", [False, True])
@pytest.mark.parametrize("layer, limit, size", [("TopMetal1", 0.82, 1.64), ("MIM", 0.30, 1.14),
                                                ("TopVia1", 0.21, 0.42), ("Vmim", 0.21, 0.42)])
def test_plate_just_inside_half_its_spacing_from_a_side_fails(tmp_path, layer, limit, size, right):
    failures = run(cases.plate_near_side(tmp_path, layer, limit - 0.005, right, size))
    assert items(failures) == {"upper sides"}
    assert has(failures, "upper sides", f"{layer} at", f"is {limit - 0.005:.3f} from x = {'9.600' if right else '0.000'}")


@pytest.mark.parametrize("layer, limit, size", [("TopMetal1", 0.82, 1.64), ("MIM", 0.30, 1.14)])
def test_plate_at_half_its_spacing_from_a_side_passes(tmp_path, layer, limit, size):
    assert run(cases.plate_near_side(tmp_path, layer, limit, False, size)) == []
    assert run(cases.plate_near_side(tmp_path, layer, limit, True, size)) == []


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5", "Via2", "Via3", "Via4"])
def test_upper_metal_inside_the_side_clearance_fails(tmp_path, layer):
    failures = run(cases.plate_near_side(tmp_path, layer, template.SIDE_CLEARANCE - 0.005, False, 0.38))
    assert items(failures) == {"sides"}
    assert has(failures, "sides", f"{layer} at", "is 0.105 from x = 0.000")
