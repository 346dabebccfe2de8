"""Cell template numbers against the kit's rules."""

import pytest

from hustle import library, rules, template
from hustle.layout import Layout


def test_every_band_edge_meets_its_rule():
    print(f"checking {len(template.edge_rules())} band edges against the kit's rules")
    problems = template.check_edges()
    for rule, what, drawn, needed in problems:
        print(f"{what}: {drawn} um against {rule} {needed} um")
    assert problems == []


def test_edge_just_short_of_its_rule_is_reported():
    kit_rules = rules.get()

    class Shorter:
        def __getitem__(self, name):
            return kit_rules[name] + (0.005 if name == "NW.b1" else 0.0)

    problems = template.check_edges(Shorter())
    assert [problem[0] for problem in problems] == ["NW.b1"]


def test_height_is_whole_tracks():
    assert template.HEIGHT == pytest.approx(22 * 0.42)


@pytest.mark.parametrize("sites", [1, 2.5, 0])
def test_cells_narrower_than_two_sites_or_not_whole_are_refused(sites):
    with pytest.raises(ValueError):
        template.width(sites)


def test_library_cells_are_whole_sites():
    for cell in library.CELLS:
        assert cell.width == pytest.approx(cell.sites * template.SITE)


def test_tie_contacts_sit_in_the_middle_of_each_site():
    assert template.tie_contact_xs(0, 1.44) == [0.24, 0.72, 1.2]


def test_frame_draws_full_width_strips_and_tap_reaches_past_its_sides():
    row = Layout("FILL", 0.96, template.HEIGHT)
    template.draw_frame(row)
    tap = Layout("TAP", 1.92, template.HEIGHT)
    template.draw_frame(tap, tap=True)
    strips = [rect for rect in row.on("Activ") if rect.y0 == template.SUBSTRATE_TIE.y0]
    assert (strips[0].x0, strips[0].x1) == (0.0, 0.96)
    oxide = tap.on("ThickGateOx")[0]
    assert (oxide.x0, oxide.x1) == (-template.TAP_EXTENSION, 1.92 + template.TAP_EXTENSION)


def test_narrow_hv_tie_is_refused():
    layout = Layout("FILL", 0.96, template.HEIGHT)
    with pytest.raises(ValueError, match="less than"):
        template.draw_hv_tie(layout, 0.3, 0.3 + template.HV_TIE_MIN_WIDTH - 0.005)
