"""Sizing study."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hustle import keepers, rules, schematic, sizing
from hustle.sizing import CapacitorSize, Point, Sample, SizingError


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


# least boost capacitor from the kit's rules

CASES = Path(__file__).resolve().parent / "cases/sizing"
BOOST = sizing.STUDIES[2]
LEAST = CapacitorSize(1.14, 1.145)


def stand_in_rules(**values):
    """The kit's capacitor entries, each replaced from values, and left out where its value is None."""
    table = {"cmim_minLW": "1.14u", "Mim_a": 1.14, "Mim_f": 1.3, "cmim_caspec": "1.5m", "cmim_cpspec": "40p"} | values
    return rules.Rules({key: value for key, value in table.items() if value is not None}, "stand-in")


def test_least_capacitor_from_the_kit():
    least = sizing.least_capacitor(rules.get())
    print(least.label, least.area)
    assert least == LEAST and least.area == pytest.approx(1.3053)


@pytest.mark.parametrize("area, length", [(1.30, 1.145), (1.2996, 1.140), (1.2997, 1.145), (1.0, 1.14)])
def test_least_capacitor_takes_the_least_length_on_the_grid(area, length):
    least = sizing.least_capacitor(stand_in_rules(Mim_f=area))
    print(area, least.label)
    assert least == CapacitorSize(1.14, length)


@pytest.mark.parametrize("size, says", [
    (CapacitorSize(1.14, 1.145), None),
    (CapacitorSize(1.145, 1.14), None),
    (CapacitorSize(1.14, 1.140), "less than MIM.f"),
    (CapacitorSize(1.135, 1.20), "narrower than MIM.a"),
    (CapacitorSize(1.20, 1.135), "narrower than MIM.a"),
    (CapacitorSize(1.14, 1.1475), "off the 0.005 um grid"),
])
def test_capacitor_below_the_kit_minimum_is_refused(size, says):
    if says is None:
        sizing.check_capacitor(size, stand_in_rules())
        return
    with pytest.raises(SizingError, match=says) as caught:
        sizing.check_capacitor(size, stand_in_rules())
    print(caught.value)


@pytest.mark.parametrize("values, says", [
    ({"Mim_f": None}, "rule Mim.f is not in stand-in"),
    ({"cmim_minLW": None}, "cmim_minLW is not in stand-in"),
    ({"cmim_minLW": "wide"}, "is not a size"),
    ({"Mim_f": "large"}, "is not a number"),
])
def test_missing_or_garbled_capacitor_rule_fails(values, says):
    table = stand_in_rules(**values)
    with pytest.raises(rules.RuleError, match=says):
        sizing.least_capacitor(table)


def test_least_width_under_mim_a_fails():
    with pytest.raises(SizingError, match="narrower than MIM.a"):
        sizing.least_capacitor(stand_in_rules(cmim_minLW="1.135u"))


def test_empty_capacitor_rule_fails():
    with pytest.raises(SizingError, match="no capacitor fits"):
        sizing.least_capacitor(stand_in_rules(Mim_f=0.0))


def test_capacitance_from_the_kit():
    value = sizing.capacitance_ff(LEAST, rules.get())
    print(f"{value:.3f} fF")
    assert value == pytest.approx(1.5 * 1.3053 + 0.04 * 2 * 2.285)


@pytest.mark.parametrize("values", [{"cmim_caspec": "1.5 mF"}, {"cmim_cpspec": "forty"}])
def test_garbled_capacitance_figure_fails(values):
    table = stand_in_rules(**values)
    with pytest.raises(rules.RuleError, match="is not a number"):
        sizing.capacitance_ff(LEAST, table)


def test_missing_capacitance_figure_fails():
    with pytest.raises(rules.RuleError, match="cmim_cpspec is not in stand-in"):
        sizing.capacitance_ff(LEAST, stand_in_rules(cmim_cpspec=None))


def test_capacitor_grid_holds_w_and_steps_l():
    grid = sizing.capacitor_grid(LEAST)
    print(grid[0].label, grid[-1].label)
    assert len(grid) == sizing.CAPACITOR_SIZES and {size.width for size in grid} == {1.14}
    assert [size.length for size in grid[:3]] == [1.145, 1.395, 1.645] and grid[-1].length == 5.895
    for size in grid:
        sizing.check_capacitor(size, rules.get())


# capacitor search

GRID_SIZES = sizing.capacitor_grid(LEAST)


def sample(length, tp, translates=True, energy=230.0):
    return Sample(CapacitorSize(1.14, length), tp + 10, tp - 10, translates, energy, (3.45, 3.44, 3.46))


def samples(tps, translates=None):
    failing = translates or set()
    return [Sample(size, tp + 10, tp - 10, index not in failing, 230.0 + index, (3.45, 3.44, 3.46))
            for index, (size, tp) in enumerate(zip(GRID_SIZES, tps))]


def search(tps, translates=None, rounds=None):
    made = {sample.size: sample for sample in samples(tps, translates)}

    def run(sizes):
        if rounds is not None:
            rounds.append([size.length for size in sizes])
        return [made[size] for size in sizes]
    return sizing.search_capacitance(run, GRID_SIZES[:len(tps)])


@pytest.mark.parametrize("order", ["upward", "downward"])
def test_fall_then_rise_stops_at_the_last_fall(order):
    points = samples([486, 480, 477, 479, 490])
    chosen, ended = sizing.last_fall(points if order == "upward" else list(reversed(points)))
    print(order, chosen.size.label, ended.size.label)
    assert chosen.size.length == 1.645 and ended.size.length == 1.895


@pytest.mark.parametrize("order", ["upward", "downward"])
def test_rise_at_the_first_step_keeps_the_least(order):
    points = samples([486, 487, 470])
    chosen, ended = sizing.last_fall(points if order == "upward" else list(reversed(points)))
    assert chosen.size == LEAST and ended.size.length == 1.395


@pytest.mark.parametrize("tps, chosen", [([486, 480, 480.0, 470], 1.395), ([486, 480, 479.999, 470], 1.895)])
def test_equal_tp_stops_the_search(tps, chosen):
    found, ended = sizing.last_fall(samples(tps))
    print(tps, found.size.label, ended)
    assert found.size.length == chosen


def test_size_that_does_not_translate_ends_the_search():
    chosen, ended = sizing.last_fall(samples([486, 480, 400, 470], translates={2}))
    assert chosen.size.length == 1.395 and ended.size.length == 1.645


def test_least_capacitor_that_does_not_translate_fails():
    with pytest.raises(SizingError, match="the least capacitors, 1.140 x 1.145 um, do not translate at tt"):
        sizing.last_fall(samples([486, 480], translates={0}))


def test_translating_size_without_a_delay_fails():
    with pytest.raises(SizingError, match="1.140 x 1.395 um translate but have no delay"):
        sizing.last_fall(samples([486, math.nan, 470]))


def test_empty_capacitor_search_fails():
    with pytest.raises(SizingError, match="no point"):
        sizing.last_fall([])


def test_search_stops_after_the_round_that_decides():
    rounds = []
    made, chosen, ended = search([486, 484, 482, 480, 478, 481, 470, 460, 450], rounds=rounds)
    print(rounds)
    assert rounds == [[1.145, 1.395, 1.645, 1.895], [2.145, 2.395, 2.645, 2.895]]
    assert chosen.size.length == 2.145 and ended.size.length == 2.395 and len(made) == 8


def test_search_falling_to_the_largest_size_ends_there():
    rounds = []
    made, chosen, ended = search([500 - index for index in range(sizing.CAPACITOR_SIZES)], rounds=rounds)
    print(rounds)
    assert ended is None and chosen.size == GRID_SIZES[-1] and len(made) == sizing.CAPACITOR_SIZES
    assert all(len(sizes) == sizing.CAPACITOR_POINTS for sizes in rounds)


def test_search_refuses_runs_of_other_sizes():
    with pytest.raises(SizingError, match="other sizes"):
        sizing.search_capacitance(lambda sizes: samples([486, 480, 470, 460])[::-1], GRID_SIZES[:4])


# capacitor runs

def run_folder(tmp_path, run_log, post_log):
    where = tmp_path / "spec"
    where.mkdir()
    if run_log is not None:
        (where / "run.log").write_text(run_log)
    if post_log is not None:
        (where / "post.log").write_text(post_log)
    return where


RUN_LOG = "tplh_ps = 4.57518e+02\ntphl_ps = 5.14036e+02\ntranslates = 1.00000e+00\nenergy_fj = 2.2661268998e+02\n"
POST_LOG = ("thick_vgs_v = 3.456\nthick_vgs_over_ps = 812.4\nthick_vgd_v = 3.439\nthick_vds_v = 3.456\n"
            "stress: thick VGS peak 3.456 V at 2.151 ns on XMP1\n")


def test_capacitor_run_reads_delay_energy_and_stress(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "run_bench", lambda *arguments: run_folder(tmp_path, RUN_LOG, POST_LOG))
    found = sizing.simulate_capacitor(BOOST, 0.36, LEAST, "tt", tmp_path)
    print(found)
    assert found.tp == pytest.approx(485.777) and found.energy == pytest.approx(226.61269)
    assert found.stress == (3.456, 3.439, 3.456) and found.translates


@pytest.mark.parametrize("run_log, post_log, says", [
    (RUN_LOG.replace("energy_fj = 2.2661268998e+02\n", ""), POST_LOG, "prints no energy_fj"),
    (RUN_LOG.replace("2.2661268998e+02", "2.26x+02"), POST_LOG, "cannot read"),
    (RUN_LOG.replace("2.2661268998e+02", "failed"), POST_LOG, "energy_fj failed"),
    (RUN_LOG, POST_LOG.replace("thick_vgd_v = 3.439\n", ""), "prints no thick_vgd_v"),
    (RUN_LOG, POST_LOG.replace("3.439", "high"), "cannot read"),
    (RUN_LOG, None, "cannot read .*post.log"),
    (None, POST_LOG, "cannot read .*run.log"),
    (RUN_LOG.replace("1.00000e+00", "0.5"), POST_LOG, "neither 0 nor 1"),
])
def test_missing_or_garbled_capacitor_figure_fails(tmp_path, monkeypatch, run_log, post_log, says):
    monkeypatch.setattr(sizing, "run_bench", lambda *arguments: run_folder(tmp_path, run_log, post_log))
    with pytest.raises(SizingError, match=says) as caught:
        sizing.simulate_capacitor(BOOST, 0.36, LEAST, "tt", tmp_path)
    print(caught.value)


def test_variant_sets_the_capacitors_and_the_loads(tmp_path):
    size = CapacitorSize(1.14, 1.395)
    cells = sizing.variant(BOOST, 0.41, tmp_path, size)
    _, devices = schematic.read(BOOST.cell, cells)
    _, committed = schematic.read(BOOST.cell)
    found = schematic.capacitors(BOOST.cell, cells)
    print({name: (capacitor.width, capacitor.length) for name, capacitor in found.items()})
    assert {name: (capacitor.width, capacitor.length, capacitor.multiplier) for name, capacitor in found.items()} == {
        "XCB1": (1.14, 1.395, 1), "XCB2": (1.14, 1.395, 1)}
    assert [(capacitor.top, capacitor.bottom) for capacitor in found.values()] == [("N1", "AN"), ("N2", "A")]
    for name, device in devices.items():
        assert device.width == (0.41 if name in BOOST.swept else committed[name].width)
        assert device.length == committed[name].length


def test_variant_without_a_capacitor_keeps_the_schematic_ones(tmp_path):
    cells = sizing.variant(BOOST, 0.41, tmp_path)
    assert schematic.capacitors(BOOST.cell, cells) == schematic.capacitors(BOOST.cell)


@pytest.mark.parametrize("study, says", [
    (sizing.STUDIES[0], "LS_DCVSL_X1 has no capacitors to size"),
    (sizing.Study("ls_boost_x1", "LS_BOOST_X1", ("XMP1", "XMP2"), ("XCB1", "XCB9")), "has no XCB9"),
])
def test_variant_of_capacitors_the_cell_lacks_fails(tmp_path, study, says):
    with pytest.raises(SizingError, match=says):
        sizing.variant(study, 0.36, tmp_path, LEAST)


# capacitor search of the boost on stand-ins

def falling_then_rising(study, width, size, corner, folder):
    """tp lowest at l = 1.645 um, and the boost translates at ss up to l = 2.0 um."""
    tp = 480 + 100 * (size.length - 1.645) ** 2 + (600 if corner == "ss" else 0)
    return Sample(size, tp + 5, tp - 5, corner == "tt" or size.length < 2.0, 220 + size.area, (3.45, 3.44, 3.46))


def sized_capacitors(tmp_path, workers=4):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return sizing.size_capacitors(BOOST, pool, tmp_path, 0.36, rules.get())


def test_capacitor_search_runs_and_prints(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "simulate_capacitor", falling_then_rising)
    found = sized_capacitors(tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    assert found["chosen"].size == CapacitorSize(1.14, 1.645) and found["ended"].size.length == 1.895
    assert found["runs"] == {"capacitors tt": 4, "capacitors ss": 1}
    assert ("ls_boost_x1, capacitors at tt with 0.36 um loads: 1.140 x 1.145 um, 1.140 x 1.395 um, "
            "1.140 x 1.645 um, 1.140 x 1.895 um") in printed
    assert "LS_BOOST_X1: capacitors of 1.140 x 1.645 um, tp 480.0 ps at tt and 1080.0 ps at ss" in printed


def test_capacitors_that_do_not_translate_at_ss_are_refused(tmp_path, monkeypatch):
    def slow_failure(study, width, size, corner, folder):
        found = falling_then_rising(study, width, size, corner, folder)
        return Sample(size, found.tplh, found.tphl, corner == "tt" or size.length < 1.5, found.energy, found.stress)

    monkeypatch.setattr(sizing, "simulate_capacitor", slow_failure)
    with pytest.raises(SizingError, match="capacitors of 1.140 x 1.645 um are refused, because they do not translate "
                                          "at ss with 0.36 um loads") as caught:
        sized_capacitors(tmp_path)
    print(caught.value)


def test_capacitor_search_falling_to_the_largest_says_so(tmp_path, monkeypatch, capsys):
    def falling(study, width, size, corner, folder):
        return Sample(size, 500 - size.length, 500 - size.length, True, 220.0, (3.45, 3.44, 3.46))

    monkeypatch.setattr(sizing, "simulate_capacitor", falling)
    found = sized_capacitors(tmp_path)
    printed = capsys.readouterr().out
    print(printed)
    assert found["ended"] is None and found["chosen"].size == CapacitorSize(1.14, 5.895)
    assert "tp still falls at 1.140 x 5.895 um, the largest size searched, where the search ends" in printed
    assert found["runs"]["capacitors tt"] == sizing.CAPACITOR_SIZES


def test_boost_study_prints_its_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "simulate", synthetic)
    monkeypatch.setattr(sizing, "simulate_capacitor", falling_then_rising)
    with ThreadPoolExecutor(max_workers=3) as pool:
        result = sizing.size_study(BOOST, pool, tmp_path, 0.30, 1.20)
    printed = capsys.readouterr().out
    print(printed)
    assert "ls_boost_x1, tt coarse: 0.30 um at tt, 0.38 um at tt, 0.46 um at tt, 0.54 um at tt" in printed
    assert "ls_boost_x1, tt bisection: 0.34 um at tt" in printed
    assert ("LS_BOOST_X1: 0.34 um, tp 400.2 ps; runs: 4 tt coarse, 3 tt bisection, 12 ss margin, 2 reruns, "
            "2 extracted") in printed
    assert "ls_boost_x1, capacitors at tt with 0.34 um loads" in printed
    assert result["runs"]["capacitors tt"] == 4 and result["runs"]["capacitors ss"] == 1


def test_document_holds_the_boost(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "simulate", synthetic)
    monkeypatch.setattr(sizing, "simulate_capacitor", falling_then_rising)
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = [sizing.size_study(study, pool, tmp_path / study.bench, 0.30, 1.20)
                   for study in (sizing.STUDIES[0], BOOST)]
    text = sizing.document(results, 0.30, *keeper_stand_ins())
    print(text)
    lines, words = text.split("\n"), " ".join(text.split())
    assert any(line.split()[:2] == ["LS_BOOST_X1", "XMP1,"] for line in lines)
    assert "Boost capacitors" in lines
    assert "The search chooses 1.140 x 1.645 um (3.04 fF), with tp 480.0 ps at tt and 1080.0 ps at ss" in words
    assert "faster at no size run" in words and "lower thick VGS at no size run" in words
    rows = [line.split() for line in lines if line.startswith("1.140  ")]
    assert [row[1] for row in rows] == ["1.145", "1.395", "1.645", "1.895"]
    parts = dict(sizing.simulations(results, *keeper_stand_ins()))
    assert parts["LS_BOOST_X1 capacitors tt"] == 4 and parts["LS_BOOST_X1 capacitors ss"] == 1
    sizing.write_capacitors(results[1]["capacitors"], tmp_path / "capacitors.csv")
    assert len((tmp_path / "capacitors.csv").read_text().split("\n")) == 1 + 4 + 1 + 1


@pytest.mark.parametrize("reference, says", [
    (479.0, "faster at no size run"),
    (480.0, "faster at no size run"),
    (481.0, "faster at 1.140 x 1.395 um,"),
    (487.0, "faster at 1.140 x 1.145 um and 1.140 x 1.395 um,"),
    (600.0, "faster at every size run"),
])
def test_document_says_where_the_boost_is_faster(reference, says):
    found = {"least": LEAST, "grid": GRID_SIZES, "samples": samples([486, 480, 490]),
             "ended": samples([486, 480, 490])[2], "capacitance": {size: 2.0 for size in GRID_SIZES}}
    found["chosen"], found["slow"] = found["samples"][1], sample(1.395, 1000.0)
    text = sizing.capacitors_rst({"study": BOOST, "chosen": Point(0.36, 480, 480, True), "capacitors": found},
                                 {"tp_tt": reference, "energy_tt": 231.5, "vgs_tt": 3.5})
    print(text)
    words = " ".join(text.split())
    assert says in words
    assert "less energy at 1.140 x 1.145 um and 1.140 x 1.395 um," in words
    assert "lower thick VGS at every size run" in words
    assert ("Against the least size, a larger capacitor is faster at 1.140 x 1.395 um, takes less energy at no size "
            "run, and has a lower thick VGS at no size run.") in words


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_document_says_where_a_larger_capacitor_helps(order):
    tps = [486, 490, 495] if order == "rising" else [486, 480, 470]
    made = samples(tps)
    made = [Sample(one.size, one.tplh, one.tphl, True, 240 - index, (3.45 - 0.01 * index, 3.44, 3.46))
            for index, one in enumerate(made)]
    found = {"least": LEAST, "grid": GRID_SIZES, "samples": made, "ended": None,
             "chosen": made[-1 if order == "falling" else 0], "slow": sample(1.145, 1000.0),
             "capacitance": {size: 2.0 for size in GRID_SIZES}}
    text = sizing.capacitors_rst({"study": BOOST, "chosen": Point(0.36, 480, 480, True), "capacitors": found},
                                 {"tp_tt": 400.0, "energy_tt": 200.0, "vgs_tt": 3.5})
    words = " ".join(text.split())
    print(words)
    faster = "at every size run" if order == "falling" else "at no size run"
    assert (f"Against the least size, a larger capacitor is faster {faster}, takes less energy at every size run, and "
            "has a lower thick VGS at every size run.") in words


# schematic held to the study's choice

def boost_result(width, length):
    return {"study": BOOST, "chosen": Point(width, 400.0, 400.0, True),
            "capacitors": {"chosen": sample(length, 480.0)}}


@pytest.mark.parametrize("width, length, folder, says", [
    (0.51, 1.145, None, []),
    (0.52, 1.145, None, ["LS_BOOST_X1 draws 0.51 um, the study chooses 0.52 um"]),
    (0.51, 1.395, None, ["LS_BOOST_X1 draws capacitors of 1.140 x 1.145 um, the study chooses 1.140 x 1.395 um"]),
    (0.36, 1.145, "wider", ["LS_BOOST_X1 draws capacitors of 1.140 x 1.395 um, the study chooses 1.140 x 1.145 um"]),
    (0.36, 1.395, "wider", []),
    (0.36, 1.145, "unequal", ["LS_BOOST_X1's capacitors XCB1, XCB2 differ in size"]),
    (0.36, 1.145, "doubled", ["LS_BOOST_X1's capacitors draw m=2"]),
    (0.36, 1.145, "missing", ["cannot read"]),
])
def test_schematic_must_draw_the_chosen_sizes(width, length, folder, says):
    where = schematic.SCHEMATICS if folder is None else CASES / folder
    found = sizing.misfits([boost_result(width, length)], where)
    print(found)
    assert len(found) == len(says) and all(line.startswith(text) for line, text in zip(found, says))
