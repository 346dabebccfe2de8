"""Sizing study."""

import math

import pytest

from hustle import keepers, schematic, sizing
from hustle.sizing import Point, SizingError


def curve(pairs, translates=None):
    """Points from (width, tpLH minus tpHL) pairs around a 400 ps tpHL."""
    failing = translates or set()
    return [Point(width, 400 + skew, 400.0, width not in failing) for width, skew in pairs]


# first sign change

TWO_ROOTS = [(0.30, -30), (0.35, -10), (0.39, 2), (0.45, 20), (0.60, 5), (0.66, -3), (0.70, -20)]


@pytest.mark.parametrize("order", ["upward", "downward"])
def test_first_of_two_roots_is_chosen_in_either_order(order):
    points = curve(TWO_ROOTS if order == "upward" else list(reversed(TWO_ROOTS)))
    chosen, swept = sizing.first_sign_change(points)
    print(f"{order}: chosen {chosen.width} um with skew {chosen.skew} ps")
    assert chosen.width == 0.39
    assert [point.width for point in swept] == [0.30, 0.35, 0.39, 0.45, 0.60, 0.66, 0.70]


def test_curve_without_a_sign_change_fails():
    with pytest.raises(SizingError, match="keeps one sign from 0.30 to 0.45 um"):
        sizing.first_sign_change(curve([(0.30, -30), (0.35, -10), (0.45, -1)]))


def test_width_that_does_not_translate_ends_the_sweep():
    points = curve([(0.30, -30), (0.35, -10), (0.40, 5)], translates={0.35})
    with pytest.raises(SizingError, match="0.35 um does not translate"):
        sizing.first_sign_change(points)


def test_zero_skew_counts_as_the_change():
    chosen, _ = sizing.first_sign_change(curve([(0.30, -3), (0.31, 0), (0.32, 4)]))
    assert chosen.width == 0.31


def test_lowest_width_that_does_not_translate_fails():
    with pytest.raises(SizingError, match="lowest width, 0.30 um, does not translate"):
        sizing.first_sign_change(curve([(0.30, -3), (0.31, 4)], translates={0.30}))


def test_empty_sweep_fails():
    with pytest.raises(SizingError, match="no point"):
        sizing.first_sign_change([])


# margin at the slow corner

@pytest.mark.parametrize("ratio, accepted", [(1.29, False), (1.30, True), (1.31, True)])
def test_margin_at_the_slow_corner(ratio, accepted):
    assert sizing.accepted(0.50, round(0.50 * ratio, 4)) is accepted


def test_no_failure_at_the_slow_corner_is_accepted():
    assert sizing.accepted(0.50, None)


# run results

def test_figures_are_read_from_the_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tplh_ps             =  4.48478e+02\ntphl_ps = failed\ntranslates          =  1.00000e+00\n")
    values = sizing.read_figures(log)
    assert values["tplh_ps"] == pytest.approx(448.478) and math.isnan(values["tphl_ps"])


@pytest.mark.parametrize("text, says", [
    ("tplh_ps = 448\ntphl_ps = 445\n", "prints no translates"),
    ("tplh_ps = 448\ntphl_ps = 4x5\ntranslates = 1\n", "cannot read"),
])
def test_odd_run_log_fails(tmp_path, text, says):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SizingError, match=says):
        sizing.read_figures(log)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.read_figures(tmp_path / "run.log")


def test_translates_must_be_zero_or_one():
    with pytest.raises(SizingError, match="neither 0 nor 1"):
        sizing.to_point(0.3, {"tplh_ps": 400.0, "tphl_ps": 410.0, "translates": 0.5})


def test_point_that_translates_without_a_delay_fails():
    with pytest.raises(SizingError, match="has no delay"):
        sizing.first_sign_change([Point(0.30, math.nan, 400.0, True), Point(0.31, 410.0, 400.0, True)])


# variant schematics

def test_variant_sets_only_the_swept_widths(tmp_path):
    study = sizing.STUDIES[0]
    cells = sizing.variant(study, 0.47, tmp_path)
    _, devices = schematic.read(study.cell, cells)
    _, committed = schematic.read(study.cell)
    print({name: device.width for name, device in devices.items()})
    for name, device in devices.items():
        assert device.width == (0.47 if name in study.swept else committed[name].width)
    assert sorted(path.name for path in cells.glob("*.spice")) == sorted(
        path.name for path in schematic.SCHEMATICS.glob("*.spice"))


def test_variant_of_a_device_the_cell_lacks_fails(tmp_path):
    with pytest.raises(SizingError, match="has no XMQ9"):
        sizing.variant(sizing.Study("ls_cm_x1", "LS_CM_X1", ("XMQ9",)), 0.5, tmp_path)


# worker count

def synthetic(study, width, corner, folder, schematic_run=True):
    """A curve whose balance lies at 0.34 um and which stops translating at ss from 0.60 um."""
    return Point(width, 400 + 100 * (width - 0.335), 400.0, not (corner == "ss" and width >= 0.60))


def keeper_stand_ins():
    """A keeper screen of two made-up forms, and an extracted lowest VDDL at each corner."""
    figures = {name: 1.0 for name in keepers.FIGURES}
    outcomes = tuple(keepers.Outcome(form, {"ls_dcvsl_x1_tp": "met"}, figures | {"tp_tt": tp, "energy_tt": 190.0},
                                     {"tt": 961, "ss": 950})
                     for form, tp in ((keepers.FORMS[0], 447.0), (keepers.FORMS[4], 420.0)))
    screen = keepers.Screen(outcomes, keepers.choose(outcomes, 1000.0), 1000.0, "E")
    return screen, {"tt": (961, {961: True, 960: False}), "ss": (950, {950: True, 949: False})}


@pytest.mark.parametrize("workers", [2, 3, 8])
def test_document_does_not_depend_on_the_worker_count(tmp_path, monkeypatch, workers):
    monkeypatch.setattr(sizing, "simulate", synthetic)
    study = sizing.STUDIES[0]
    result = sizing.size(study, workers, tmp_path, 0.30, 1.20)
    text = sizing.document([result], 0.30, *keeper_stand_ins())
    reference = sizing.document([sizing.size(study, 1, tmp_path / "one", 0.30, 1.20)], 0.30, *keeper_stand_ins())
    print(f"{workers} workers: chosen {result['chosen'].width} um, {result['runs']} runs")
    assert result["chosen"].width == 0.34
    assert text == reference
