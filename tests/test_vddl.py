"""Lowest-VDDL search."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hustle import vddl
from hustle.vddl import VddlError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/vddl"


def threshold(lowest, calls=None):
    """A stand-in shifter that translates at lowest mV and above."""
    def translates(volts):
        if calls is not None:
            calls.append(list(volts))
        return {value: value >= lowest for value in volts}
    return translates


# search to 1 mV


@pytest.mark.parametrize("lowest", [801, 937, 1000, 1200])
@pytest.mark.parametrize("points", [1, 7])
def test_search_finds_the_lowest_translating_millivolt(lowest, points):
    calls = []
    found, results = vddl.search(threshold(lowest, calls), 1200, 800, points)
    print(f"threshold {lowest} mV, {points} points a round: found {found} mV in {len(calls)} rounds, "
          f"{len(results)} runs")
    assert found == lowest
    assert results[found] and not results[found - 1]


def test_bracket_top_just_below_the_threshold_fails():
    with pytest.raises(VddlError, match="does not translate at the top of the bracket, 1200 mV") as caught:
        vddl.search(threshold(1201), 1200, 800, 7)
    print(caught.value)


# downward extension of a bottom that still translates


@pytest.mark.parametrize("lowest, extensions", [(937, 0), (801, 0), (800, 1), (750, 1), (701, 1), (700, 2),
                                                (650, 2), (401, 4)])
def test_bottom_that_translates_extends_the_bracket(lowest, extensions):
    calls = []
    found, results = vddl.search(threshold(lowest, calls), 1200, 800, 1)
    print(f"threshold {lowest} mV: found {found} mV in rounds {calls}")
    assert found == lowest
    assert calls[0] == [1200, 800]
    assert calls[1:1 + extensions] == [[800 - vddl.EXTEND_MV * (index + 1)] for index in range(extensions)]
    bottom = 800 - vddl.EXTEND_MV * extensions
    assert all(bottom < value < 1200 for call in calls[1 + extensions:] for value in call)


def test_extension_takes_the_points_of_a_round():
    calls = []
    found, _ = vddl.search(threshold(650, calls), 1200, 800, 3)
    print(calls)
    assert found == 650 and calls[1] == [700, 600, 500]
    assert all(600 < value < 700 for call in calls[2:] for value in call)


def test_bracket_is_never_extended_when_its_bottom_fails():
    calls = []
    vddl.search(threshold(801, calls), 1200, 800, 1)
    print(calls)
    assert min(value for call in calls for value in call) == 800


@pytest.mark.parametrize("lowest", [400, 300])
def test_bottom_that_translates_at_the_floor_is_undecided(lowest):
    calls = []
    with pytest.raises(VddlError, match="still translates at 400 mV, the floor of the search") as caught:
        vddl.search(threshold(lowest, calls), 1200, 800, 1)
    print(caught.value, calls)
    assert [call for call in calls if min(call) < 400] == []


def test_extension_never_goes_below_the_floor():
    calls = []
    found, _ = vddl.search(threshold(401, calls), 1200, 800, 3, step=150)
    print(calls)
    assert found == 401 and calls[1] == [650, 500, 400]


@pytest.mark.parametrize("step", [0, -100])
def test_extension_without_a_step_fails(step):
    with pytest.raises(VddlError, match="at least 1 mV"):
        vddl.search(threshold(937), 1200, 800, 1, step=step)


# fixed points a round


def test_every_round_takes_the_fixed_count_of_points():
    calls = []
    found, _ = vddl.search(threshold(961, calls), 1200, 800)
    print(f"{vddl.POINTS} points a round: {calls}")
    assert found == 961
    assert calls[0] == [1200, 800] and all(len(call) <= vddl.POINTS for call in calls[1:])


def window_over(start, end, lowest):
    """A stand-in that translates at lowest mV and above, except from start to end mV."""
    def translates(volts):
        return {value: value >= lowest and not start <= value <= end for value in volts}
    return translates


def test_answer_does_not_follow_the_rounds_of_the_caller():
    # the case of the design review: translates down to 961 mV but not from 1040 to 1059 mV
    answers = {points: vddl.search(window_over(1040, 1059, 961), 1200, 800, points)[0] for points in (1, 4, 8)}
    print(answers)
    assert vddl.POINTS == 1 and answers[vddl.POINTS] == 961
    assert len(set(answers.values())) > 1


def hole(start, end):
    """A stand-in that translates at and above 900 mV except from start to end mV."""
    def translates(volts):
        return {value: value >= 900 and not start <= value <= end for value in volts}
    return translates


def test_non_monotonic_translation_fails():
    with pytest.raises(VddlError, match="not monotonic") as caught:
        vddl.search(hole(1000, 1049), 1200, 800, 7)
    print(caught.value)


# Listed miss (todo:test:vddl_narrow_window in signoff/pending): a round sees a window of
# non-translation only if one of its points lands in it and another below it, so a narrow window,
# or any window under a one-point bisection, is reported as the lowest VDDL.
@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="the search cannot see a window narrower than a round's spacing")
@pytest.mark.parametrize("start, end, points", [(1010, 1019, 7), (1000, 1049, 1)])
def test_narrow_non_translating_window_fails(start, end, points):
    print(f"a window from {start} to {end} mV with {points} points a round")
    with pytest.raises(VddlError, match="not monotonic"):
        found, _ = vddl.search(hole(start, end), 1200, 800, points)
        print(f"reported {found} mV")


@pytest.mark.parametrize("order", ["translating first", "failing first"])
def test_monotonic_check_in_both_orders(order):
    pairs = [(950, True), (960, False)]
    results = dict(pairs if order == "translating first" else reversed(pairs))
    with pytest.raises(VddlError, match="950 mV translates and 960 mV does not"):
        vddl.check_monotonic(results)
    vddl.check_monotonic({950: False, 960: True})


def test_missing_point_fails():
    def translates(volts):
        return {value: value >= 937 for value in volts if value != 1200}
    with pytest.raises(VddlError, match="no translation figure at 1200 mV"):
        vddl.search(translates, 1200, 800, 7)


@pytest.mark.parametrize("high, low, points, message", [(1200, 800, 0, "at least one point"),
                                                        (800, 800, 7, "is empty"), (800, 1200, 7, "is empty")])
def test_unusable_arguments_fail(high, low, points, message):
    with pytest.raises(VddlError, match=message):
        vddl.search(threshold(937), high, low, points)


# values that signoff sim leaves


def values_file(folder, rows):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_values_are_read_for_one_corner(tmp_path):
    path = values_file(tmp_path, ["ls_dcvsl_x1_translates,tt vdd=0.937,1.0,,schematic",
                                  "ls_dcvsl_x1_translates,tt vdd=0.936,0.0,,schematic",
                                  "ls_dcvsl_x1_translates,ss vdd=0.936,1.0,,schematic",
                                  "ls_dcvsl_x1_tp_ps,tt vdd=0.937,700.0,ps,schematic"])
    found = vddl.read_values(path, "ls_dcvsl_x1", "tt", True)
    print(found)
    assert found == {937: True, 936: False}


@pytest.mark.parametrize("row, message", [("ls_dcvsl_x1_translates,tt vdd=0.937,0.5,,schematic", "neither 0 nor 1"),
                                          ("ls_dcvsl_x1_translates,tt vdd=0.937,nan,,schematic", "neither 0 nor 1"),
                                          ("ls_dcvsl_x1_translates,tt vdd=0.937,,,schematic", "reads ''"),
                                          ("ls_dcvsl_x1_translates,tt at 0.937,1.0,,schematic", "cannot read where"),
                                          ("ls_dcvsl_x1_translates,tt vdd=0.937,1.0,,layout", "layout netlist")])
def test_garbled_values_fail(tmp_path, row, message):
    with pytest.raises(VddlError, match=message) as caught:
        vddl.read_values(values_file(tmp_path, [row]), "ls_dcvsl_x1", "tt", True)
    print(caught.value)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(VddlError, match="cannot read"):
        vddl.read_values(tmp_path / "values.csv", "ls_dcvsl_x1", "tt", True)


def test_failed_signoff_sim_fails(tmp_path, monkeypatch):
    tool = tmp_path / "bin/signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: cannot read the configuration'\nexit 2\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    translates = vddl.signoff_runner("ls_dcvsl_x1", "tt", tmp_path / "runs", 2, schematics=ROOT / "cells")
    with pytest.raises(VddlError, match="exit 2") as caught:
        translates([1000, 900])
    print(caught.value)


RECORDING_SIGNOFF = """#!{python}
import sys
from pathlib import Path

arguments = sys.argv[1:]
Path({log!r}).write_text(" ".join(arguments))
out = Path(arguments[arguments.index("--out") + 1])
volts = arguments[arguments.index("--at") + 1].removeprefix("vdd=").split(",")
(out / "spec").mkdir(parents=True)
rows = "".join(f"ls_dcvsl_x1_translates,tt vdd={{value}},1.0,,schematic\\n" for value in volts)
(out / "spec/values.csv").write_text("row,where,value,unit,netlist\\n" + rows)
"""


@pytest.mark.parametrize("benches", [None, "variant/benches"])
def test_runner_passes_the_benches_folder(tmp_path, monkeypatch, benches):
    tool = tmp_path / "bin/signoff"
    tool.parent.mkdir()
    log = tmp_path / "arguments.txt"
    tool.write_text(RECORDING_SIGNOFF.format(python=sys.executable, log=str(log)))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    folder = None if benches is None else tmp_path / benches
    translates = vddl.signoff_runner("ls_dcvsl_x1", "tt", tmp_path / "runs", 2, schematics=tmp_path / "cells",
                                     benches=folder)
    found = translates([1000, 900])
    arguments = log.read_text().split()
    print(f"benches {folder}: {' '.join(arguments)}")
    assert found == {1000: True, 900: True}
    assert arguments[arguments.index("--schematic") + 2] == f"schematics={tmp_path / 'cells'}"
    if folder is None:
        assert not any(word.startswith("benches=") for word in arguments)
    else:
        assert arguments[arguments.index(f"benches={folder}") - 1] == "-D"


# rerun of a found point, and a planted off-by-one that it must catch


def test_rerun_confirms_a_found_point():
    found, _ = vddl.search(threshold(937), 1200, 800, 7)
    again = vddl.confirm(threshold(937), found)
    print(f"found {found} mV, rerun {again}")
    assert again == {937: True, 936: False}


def patched_module(tmp_path, patch):
    copy = tmp_path / "vddl.py"
    shutil.copy(ROOT / "hustle/vddl.py", copy)
    done = subprocess.run(["patch", "--no-backup-if-mismatch", str(copy), str(CASES / patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("vddl_patched", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rerun_catches_a_planted_off_by_one(tmp_path):
    module = patched_module(tmp_path, "answer_below.patch")
    found, _ = module.search(threshold(937), 1200, 800, 7)
    print(f"the patched search reports {found} mV for a 937 mV threshold")
    with pytest.raises(VddlError, match="does not confirm 936 mV") as caught:
        vddl.confirm(threshold(937), found)
    print(caught.value)
