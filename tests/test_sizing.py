"""Sizing study."""

import math
from concurrent.futures import ThreadPoolExecutor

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


# coarse scan and bisection against a sweep of every width

GRID = sizing.widths(0.30, 1.20)


def stand_in(skew, failing=lambda width: False):
    """A point at each width, tpLH minus tpHL from skew(width) and no translation where failing(width)."""
    def point(width):
        return Point(width, 400.0 + skew(width), 400.0, not failing(width))
    return point


def answer(choose):
    """The chosen width, or the error that the choice stops with."""
    try:
        return choose()[0].width
    except SizingError as error:
        return str(error)


def full_sweep(point):
    return answer(lambda: sizing.first_sign_change([point(width) for width in GRID]))


def coarse_scan(point, rounds=None):
    def run(widths, step):
        if rounds is not None:
            rounds.append((step, list(widths)))
        return [point(width) for width in widths]
    return answer(lambda: sizing.first_sign_change(sizing.deciding(sizing.find_balance(run, GRID))))


def rising(root):
    return lambda width: 100 * (width - root)


CURVES = {
    "root between coarse widths": stand_in(rising(0.415)),
    "root on a coarse width": stand_in(rising(0.375)),
    "root on the coarse width of a later round": stand_in(rising(0.775)),
    "root above the lowest width": stand_in(rising(0.305)),
    "root at the widest width": stand_in(rising(1.195)),
    "zero on a bisected width": stand_in(rising(0.42)),
    "falling curve": stand_in(lambda width: -100 * (width - 0.555)),
    "failure between coarse widths before the root": stand_in(rising(0.455), lambda width: width >= 0.43),
    "failure between coarse widths after the root": stand_in(rising(0.405), lambda width: width >= 0.44),
    "failure on a coarse width after the root": stand_in(rising(0.395), lambda width: width >= 0.46),
    "failure on a coarse width before the root": stand_in(rising(0.455), lambda width: width >= 0.46),
    "two roots": stand_in(lambda width: 1000 * (width - 0.385) * (0.655 - width), lambda width: width >= 0.70),
    "no sign change": stand_in(rising(1.5)),
    "no translation at the lowest width": stand_in(rising(0.415), lambda width: width < 0.31),
}
ANSWERS = {"root between coarse widths": 0.42, "root on a coarse width": 0.38,
           "root on the coarse width of a later round": 0.78, "root above the lowest width": 0.31,
           "root at the widest width": 1.20, "zero on a bisected width": 0.42, "falling curve": 0.56,
           "failure between coarse widths before the root": "tpLH minus tpHL keeps one sign from 0.30 to 0.42 um, "
           "and 0.43 um does not translate, so the sweep finds no balance point",
           "failure between coarse widths after the root": 0.41, "failure on a coarse width after the root": 0.40,
           "failure on a coarse width before the root": "tpLH minus tpHL keeps one sign from 0.30 to 0.45 um, "
           "and 0.46 um does not translate, so the sweep finds no balance point",
           "two roots": 0.39,
           "no sign change": "tpLH minus tpHL keeps one sign from 0.30 to 1.20 um, so the sweep finds no balance point",
           "no translation at the lowest width": "the lowest width, 0.30 um, does not translate"}


@pytest.mark.parametrize("name", CURVES)
def test_coarse_scan_gives_the_width_of_the_full_sweep(name):
    rounds = []
    found = coarse_scan(CURVES[name], rounds)
    runs = sum(len(widths) for _, widths in rounds)
    print(f"{name}: {found} after {runs} runs in {len(rounds)} rounds, the full sweep {full_sweep(CURVES[name])}")
    assert found == full_sweep(CURVES[name]) == ANSWERS[name]
    assert runs <= len(GRID)


@pytest.mark.parametrize("name", CURVES)
def test_rounds_take_the_fixed_count_of_grid_widths(name):
    rounds = []
    coarse_scan(CURVES[name], rounds)
    print(rounds)
    run = [width for _, widths in rounds for width in widths]
    assert len(run) == len(set(run)) and set(run) <= set(GRID)
    assert all(len(widths) <= {"coarse": sizing.COARSE_POINTS, "bisection": sizing.BISECT_POINTS}[step]
               for step, widths in rounds)
    coarse = [width for step, widths in rounds if step == "coarse" for width in widths]
    every = [GRID[index] for index in range(0, len(GRID), round(sizing.COARSE / sizing.STEP))] + [GRID[-1]]
    assert coarse == every[:len(coarse)]


def test_round_of_the_coarse_scan_runs_past_the_decision():
    rounds = []
    assert coarse_scan(CURVES["root between coarse widths"], rounds) == 0.42
    print(rounds)
    assert rounds == [("coarse", [0.30, 0.38, 0.46, 0.54]), ("bisection", [0.42]), ("bisection", [0.40]),
                      ("bisection", [0.41])]


def test_translating_point_without_a_delay_fails_the_scan():
    point = stand_in(lambda width: math.nan if width == 0.38 else 100 * (width - 0.415))
    assert coarse_scan(point) == "the point at 0.38 um translates but has no delay"


# Listed misses (todo:test:sizing_hidden_roots in signoff/pending) of the method that the sizing doc states: a decision that changes and changes back between two
# neighbouring coarse widths is not seen by the coarse scan, though a sweep of every width ends there.
HIDDEN = {
    "two roots between coarse widths": stand_in(lambda width: 1.0 if 0.40 <= width <= 0.42 else 100 * (width - 0.705)),
    "a window that does not translate": stand_in(rising(0.555), lambda width: 0.40 <= width <= 0.41),
}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the coarse scan cannot see a pair of sign changes, or a window that does not translate, "
                          "lying wholly between two coarse widths")
@pytest.mark.parametrize("name", HIDDEN)
def test_decision_hidden_between_coarse_widths(name):
    found, full = coarse_scan(HIDDEN[name]), full_sweep(HIDDEN[name])
    print(f"{name}: the coarse scan gives {found}, the full sweep {full}")
    assert found == full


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


# the whole sizing of a shifter on stand-ins

def synthetic(study, width, corner, folder, schematic_run=True):
    """A curve whose balance lies at 0.34 um and which stops translating at ss from 0.60 um."""
    return Point(width, 400 + 100 * (width - 0.335), 400.0, not (corner == "ss" and width >= 0.60))


def keeper_stand_ins():
    """A keeper screen of two made-up forms, and an extracted lowest VDDL at each corner."""
    figures = {name: 1.0 for name in keepers.FIGURES}
    outcomes = tuple(keepers.Outcome(form, {"ls_dcvsl_x1_tp": "met"}, figures | {"tp_tt": tp, "energy_tt": 190.0},
                                     {"tt": 961, "ss": 950}, {}, {"benches": 4, "tt": 11, "ss": 11})
                     for form, tp in ((keepers.FORMS[0], 447.0), (keepers.FORMS[4], 420.0)))
    screen = keepers.Screen(outcomes, keepers.choose(outcomes, 1000.0), 1000.0, "E")
    return screen, {"tt": (961, {961: True, 960: False}, 11), "ss": (950, {950: True, 949: False}, 10)}


def sized(workers, folder):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return sizing.size(sizing.STUDIES[0], pool, folder, 0.30, 1.20)


@pytest.mark.parametrize("workers", [2, 3, 8])
def test_document_does_not_depend_on_the_worker_count(tmp_path, monkeypatch, workers):
    monkeypatch.setattr(sizing, "simulate", synthetic)
    result = sized(workers, tmp_path)
    text = sizing.document([result], 0.30, *keeper_stand_ins())
    reference = sizing.document([sized(1, tmp_path / "one")], 0.30, *keeper_stand_ins())
    print(f"{workers} workers: chosen {result['chosen'].width} um, runs {result['runs']}")
    assert result["chosen"].width == 0.34
    assert result["runs"] == {"tt coarse": 4, "tt bisection": 3, "ss margin": 12, "reruns": 2, "extracted": 2}
    assert text == reference


def test_sizing_prints_its_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "simulate", synthetic)
    sized(4, tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    assert "ls_dcvsl_x1, tt coarse: 0.30 um at tt, 0.38 um at tt, 0.46 um at tt, 0.54 um at tt" in printed
    assert ("LS_DCVSL_X1: 0.34 um, tp 400.2 ps; runs: 4 tt coarse, 3 tt bisection, 12 ss margin, 2 reruns, "
            "2 extracted") in printed


def test_margin_runs_every_width_to_the_ceiling(tmp_path, monkeypatch):
    runs = []

    def recording(study, width, corner, folder, schematic_run=True):
        runs.append((corner, width, schematic_run))
        return synthetic(study, width, corner, folder, schematic_run)

    monkeypatch.setattr(sizing, "simulate", recording)
    result = sized(3, tmp_path)
    slow = sorted(width for corner, width, schematic_run in runs if corner == "ss" and schematic_run)
    print(slow)
    assert slow == sizing.widths(0.34, 0.45)
    assert result["first_failure"] is None and max(point.width for point in result["slow"]) == 0.45


@pytest.mark.parametrize("failing", [(0.42, 0.44), (0.44, 0.42)])
def test_least_failing_width_at_the_slow_corner_refuses_the_size(tmp_path, monkeypatch, failing):
    def slow_failures(study, width, corner, folder, schematic_run=True):
        point = synthetic(study, width, corner, folder, schematic_run)
        return Point(width, point.tplh, point.tphl, not (corner == "ss" and width in failing))

    monkeypatch.setattr(sizing, "simulate", slow_failures)
    with pytest.raises(SizingError, match="0.34 um is refused, because 0.42 um does not translate at ss") as caught:
        sized(4, tmp_path)
    print(caught.value)


def test_rerun_with_the_same_sign_fails(tmp_path, monkeypatch):
    def drifting(study, width, corner, folder, schematic_run=True):
        point = synthetic(study, width, corner, folder, schematic_run)
        return Point(width, point.tplh + (10.0 if "check_" in str(folder) else 0.0), point.tphl, point.translates)

    monkeypatch.setattr(sizing, "simulate", drifting)
    with pytest.raises(SizingError, match="on the rerun, the same sign") as caught:
        sized(2, tmp_path)
    print(caught.value)


def test_curve_table_shows_every_width_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "simulate", synthetic)
    result = sized(4, tmp_path)
    text = sizing.document([result], 0.30, *keeper_stand_ins())
    sizing.write_curve(result, tmp_path / "curve.csv")
    lines = (tmp_path / "curve.csv").read_text().split("\n")
    print(text)
    for width, run in ((0.30, "coarse"), (0.54, "coarse"), (0.34, "bisection"), (0.32, "bisection")):
        assert any(line.split()[:2] == [f"{width:.2f}", run] for line in text.split("\n"))
        assert f"tt,{run},{width:.2f}," in "\n".join(lines)
    assert len(lines) == 1 + 7 + 12 + 1
    parts = dict(sizing.simulations([result], *keeper_stand_ins()))
    print(parts)
    assert parts["keeper VDDL searches, 4 of 4"] == 44 and parts["extracted VDDL searches"] == 21
    assert parts["all"] == 8 + 44 + 23 + 21 + 4
