"""Keeper screen of LS_DCVSL_X1."""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from hustle import benches, keepers, schematic, sizing, vddl
from hustle.keepers import Form, Keeper, KeeperError, Outcome

LIMIT = 1000.0
ROWS = ("ls_dcvsl_x1_translates", "ls_dcvsl_x1_tp", "isolation_ls_dcvsl_x1_state")


def outcome(name, tp, energy, vgs=3.53, lowest=(950, 940), verdicts=None):
    """A made-up outcome with every row met unless verdicts say otherwise."""
    form = Form(name, "cross-coupled", keepers.cross_coupled(0.30, 0.45), 3)
    figures = {figure: 1.0 for figure in keepers.FIGURES} | {"tp_tt": tp, "energy_tt": energy, "vgs_tt": vgs}
    found = {row: "met" for row in ROWS} | (verdicts or {})
    return Outcome(form, found, figures, dict(zip(keepers.CORNERS, lowest)))


BASE = outcome("A", 1000.0, 1000.0, vgs=3.80)


def chosen(*others, limit=LIMIT):
    """The choice from the baseline and others, checked in both orders."""
    forward = keepers.choose([BASE, *others], limit).form.name
    backward = keepers.choose(list(reversed([BASE, *others])), limit).form.name
    print(f"{', '.join(item.form.name for item in others)}: chose {forward} forward, {backward} backward")
    assert forward == backward
    return forward


# the choice rule

def test_least_sum_of_tp_and_energy_is_chosen():
    # B sums 0.90 + 0.95 = 1.85, C sums 0.85 + 1.05 = 1.90
    assert chosen(outcome("B", 900.0, 950.0), outcome("C", 850.0, 1050.0)) == "B"
    assert chosen(outcome("B", 900.0, 1050.0), outcome("C", 850.0, 950.0)) == "C"


def test_baseline_is_chosen_when_it_is_the_least():
    assert chosen(outcome("B", 1100.0, 1000.0)) == "A"


@pytest.mark.parametrize("corner", keepers.CORNERS)
@pytest.mark.parametrize("lowest, holds", [(999, True), (1000, True), (1001, False)])
def test_lowest_vddl_against_the_row(corner, lowest, holds):
    volts = tuple(lowest if name == corner else 950 for name in keepers.CORNERS)
    best = outcome("B", 800.0, 800.0, lowest=volts)
    print(f"B at {lowest} mV at {corner}: misses {keepers.misses(best, LIMIT)}")
    assert chosen(best, outcome("C", 900.0, 900.0)) == ("B" if holds else "C")


@pytest.mark.parametrize("verdict", ["missed", "not measured", "measured"])
def test_form_that_misses_one_row_is_not_chosen(verdict):
    best = outcome("B", 800.0, 800.0, verdicts={"isolation_ls_dcvsl_x1_state": verdict})
    assert keepers.misses(best, LIMIT) == [f"isolation_ls_dcvsl_x1_state ({verdict})"]
    assert chosen(best, outcome("C", 900.0, 900.0)) == "C"


@pytest.mark.parametrize("lower", ["B", "C"])
def test_tie_within_one_percent_goes_to_the_lower_stress(lower):
    # B sums 1.800 and C 1.812, 0.67 % more
    stress = {"B": 3.56, "C": 3.53} if lower == "C" else {"B": 3.53, "C": 3.56}
    assert chosen(outcome("B", 900.0, 900.0, vgs=stress["B"]), outcome("C", 900.0, 912.0, vgs=stress["C"])) == lower


@pytest.mark.parametrize("energy, winner", [(917.8, "C"), (918.2, "B")])
def test_tie_ends_at_one_percent(energy, winner):
    # C sums 1.8178 (0.99 % over B) or 1.8182 (1.01 % over), and has the lower stress
    assert chosen(outcome("B", 900.0, 900.0, vgs=3.56), outcome("C", 900.0, energy, vgs=3.53)) == winner


def skewed(name, tplh, tphl, tp=900.0, energy=900.0):
    """An outcome whose tpLH and tpHL at tt lie apart by a known share of its tp."""
    item = outcome(name, tp, energy)
    return replace(item, figures=item.figures | {"tplh_tt": tplh, "tphl_tt": tphl})


@pytest.mark.parametrize("order", ["tpLH first", "tpHL first"])
@pytest.mark.parametrize("apart, balanced", [(44.9, True), (45.0, True), (45.1, False)])
def test_balance_against_five_percent_of_tp(order, apart, balanced):
    # 45 ps is 5 % of the 900 ps tp, with tpLH above tpHL or below it
    low, high = 900.0 - apart / 2, 900.0 + apart / 2
    tplh, tphl = (high, low) if order == "tpLH first" else (low, high)
    fast = skewed("B", tplh, tphl)
    print(f"B with tpLH {tplh} and tpHL {tphl} ps: {keepers.unbalanced(fast) or 'in balance'}")
    assert (keepers.unbalanced(fast) == []) == balanced
    assert keepers.misses(fast, LIMIT) == []
    assert chosen(fast, outcome("C", 950.0, 950.0)) == ("B" if balanced else "C")


def test_no_form_in_balance_fails():
    with pytest.raises(KeeperError, match="no form holds every row in balance") as caught:
        keepers.choose([replace(BASE, verdicts=BASE.verdicts | {"ls_dcvsl_x1_tp": "missed"}),
                        skewed("B", 800.0, 1000.0)], LIMIT)
    print(caught.value)
    assert "B misses balance (tpLH 800.0 ps and tpHL 1000.0 ps at tt, 22.2 % of tp apart)" in str(caught.value)


def test_equal_sum_and_stress_go_to_the_first_name():
    assert chosen(outcome("C", 900.0, 900.0), outcome("B", 900.0, 900.0)) == "B"


def test_no_form_that_holds_every_row_fails():
    failing = [outcome("B", 900.0, 900.0, lowest=(1041, 1025)),
               outcome("C", 900.0, 900.0, verdicts={"ls_dcvsl_x1_tp": "missed"})]
    base = replace(BASE, lowest={"tt": 1001, "ss": 950})
    with pytest.raises(KeeperError, match="no form holds every row") as caught:
        keepers.choose([base, *failing], LIMIT)
    print(caught.value)
    assert "ls_dcvsl_x1_vddl_min at tt (1041 mV)" in str(caught.value)


def test_missing_baseline_fails():
    with pytest.raises(KeeperError, match="0 forms are named A"):
        keepers.choose([outcome("B", 900.0, 900.0)], LIMIT)


@pytest.mark.parametrize("figure", ["tp_tt", "energy_tt"])
def test_baseline_without_a_positive_figure_fails(figure):
    base = replace(BASE, figures=BASE.figures | {figure: 0.0})
    with pytest.raises(KeeperError, match="nothing can be relative"):
        keepers.choose([base, outcome("B", 900.0, 900.0)], LIMIT)


def screen_of(*outcomes, committed="E"):
    return keepers.Screen(tuple(outcomes), keepers.choose(outcomes, LIMIT), LIMIT, committed)


def test_committed_form_that_is_not_the_choice_fails():
    result = screen_of(BASE, outcome("D", 880.0, 900.0), outcome("E", 900.0, 900.0))
    lines = keepers.misfits(result, {"tt": (961, {}), "ss": (950, {})})
    print(lines)
    assert lines == ["LS_DCVSL_X1 draws keeper form E, the keeper screen chooses form D"]
    assert keepers.misfits(screen_of(BASE, outcome("E", 900.0, 900.0)), {"tt": (961, {}, 11)}) == []


# searches that were not run

@pytest.mark.parametrize("corner", keepers.CORNERS)
def test_form_with_a_search_not_run_does_not_hold(corner):
    best = replace(outcome("B", 800.0, 800.0), lowest={name: 950 for name in keepers.CORNERS if name != corner},
                   not_run={corner: "misses isolation_ls_dcvsl_x1_state (missed)"})
    print(f"B without a search at {corner}: misses {keepers.misses(best, LIMIT)}")
    assert keepers.misses(best, LIMIT) == [f"ls_dcvsl_x1_vddl_min at {corner} (not run)"]
    assert chosen(best, outcome("C", 900.0, 900.0)) == "C"


def test_no_form_that_was_searched_fails():
    skipped = replace(outcome("B", 800.0, 800.0), lowest={"tt": 1041}, not_run={"ss": "1041 mV at tt, over the row"})
    base = replace(BASE, lowest={}, not_run={corner: "misses a row" for corner in keepers.CORNERS})
    with pytest.raises(KeeperError, match="no form holds every row") as caught:
        keepers.choose([base, skipped], LIMIT)
    print(caught.value)
    assert "B misses ls_dcvsl_x1_vddl_min at tt (1041 mV), ls_dcvsl_x1_vddl_min at ss (not run)" in str(caught.value)


@pytest.mark.parametrize("lowest, not_run, message", [
    ({"tt": 950}, {}, "no lowest VDDL at ss"),
    ({"tt": 950, "ss": "940"}, {}, "no lowest VDDL at ss"),
    ({"tt": 950, "ss": math.nan}, {}, "no lowest VDDL at ss"),
    ({"tt": 950, "ss": None}, {}, "no lowest VDDL at ss"),
    ({"tt": 950}, {"ss": ""}, "needs a reason"),
    ({"tt": 950}, {"ss": None}, "needs a reason"),
    ({"tt": 950, "ss": 940}, {"ss": "misses a row"}, "needs a reason and no value"),
])
def test_lowest_vddl_that_is_missing_or_garbled_fails(lowest, not_run, message):
    odd = replace(outcome("B", 800.0, 800.0), lowest=lowest, not_run=not_run)
    with pytest.raises(KeeperError, match=message) as caught:
        keepers.choose([BASE, odd], LIMIT)
    print(caught.value)


@pytest.mark.parametrize("found, runs_ss", [(999, True), (1000, True), (1001, False)])
def test_search_at_ss_runs_only_for_a_form_within_the_row_at_tt(found, runs_ss):
    searched = replace(outcome("B", 800.0, 800.0), lowest={"tt": found})
    skipped = keepers.pruned(searched, LIMIT)
    print(f"{found} mV at tt: {skipped}")
    assert skipped == ({} if runs_ss else {"ss": f"{found} mV at tt, over the 1000 mV row"})


def test_form_that_misses_a_bench_row_runs_no_search():
    missing = replace(outcome("B", 800.0, 800.0, verdicts={"ls_dcvsl_x1_tp": "missed"}), lowest={})
    skipped = keepers.pruned(missing, LIMIT)
    print(skipped)
    assert skipped == {corner: "misses ls_dcvsl_x1_tp (missed)" for corner in keepers.CORNERS}
    assert keepers.pruned(replace(outcome("C", 800.0, 800.0), lowest={}), LIMIT) == {}


@pytest.mark.parametrize("order", ["tpLH first", "tpHL first"])
@pytest.mark.parametrize("apart, searched", [(45.0, True), (45.1, False)])
def test_form_out_of_balance_runs_no_search(order, apart, searched):
    low, high = 900.0 - apart / 2, 900.0 + apart / 2
    form = replace(skewed("B", *((high, low) if order == "tpLH first" else (low, high))), lowest={})
    skipped = keepers.pruned(form, LIMIT)
    print(skipped)
    assert (skipped == {}) == searched
    assert all(reason.startswith("misses balance (tpLH ") for reason in skipped.values())


# variant schematics

def devices_of(form, folder):
    cells = keepers.variant(form, folder)
    return schematic.read(keepers.CELL, cells)[1]


def test_committed_form_reproduces_the_schematic(tmp_path):
    form = {form.name: form for form in keepers.FORMS}[keepers.COMMITTED]
    cells = keepers.variant(form, tmp_path)
    keepers.check_committed(form, cells)
    assert sorted(path.name for path in cells.glob("*.spice")) == sorted(
        path.name for path in schematic.SCHEMATICS.glob("*.spice"))
    print(f"form {form.name} holds the committed devices")


@pytest.mark.parametrize("change", [
    {"keepers": keepers.cross_coupled(0.31, 0.45)},
    {"keepers": keepers.cross_coupled(0.30, 0.45)[:1]},
    {"fingers": 2},
    {"output": 0.80},
    {"load": 0.34},
])
def test_committed_form_that_differs_fails(tmp_path, change):
    form = replace({form.name: form for form in keepers.FORMS}[keepers.COMMITTED], **change)
    cells = keepers.variant(form, tmp_path)
    with pytest.raises(KeeperError, match="does not reproduce") as caught:
        keepers.check_committed(form, cells)
    print(caught.value)


def test_landed_cell_has_no_keeper(tmp_path):
    devices = devices_of(keepers.FORMS[0], tmp_path)
    print({name: (device.width, device.fingers) for name, device in devices.items()})
    assert not [name for name in devices if name.startswith("XMK")]
    assert devices["XMN1"].fingers == devices["XMN2"].fingers == 2
    assert devices["XMPO"].width == 0.80
    assert devices["XMP1"].width == devices["XMP2"].width == 0.34
    assert devices["XMP1"].ratioed and devices["XMP2"].ratioed


def test_half_latch_replaces_the_keepers_and_keeps_the_rest(tmp_path):
    _, committed = schematic.read(keepers.CELL)
    devices = devices_of(keepers.FORMS[2], tmp_path)
    keeper = devices["XMK1"]
    print(keeper)
    assert "XMK2" not in devices
    assert (keeper.drain, keeper.gate, keeper.source, keeper.bulk) == ("N1", "X", "VSS", "VSS")
    assert (keeper.model, keeper.width, keeper.length) == ("sg13_hv_nmos", 0.30, 4.00)
    assert devices["XMN1"].fingers == 2
    for name in ("XMPO", "XMP1", "XMP2", "XMNO", "XMNI", "XMPI"):
        assert devices[name] == committed[name]


def test_keeper_with_another_prefix_fails(tmp_path):
    form = Form("Z", "odd", (Keeper("XMQ1", "N1", "X", "VSS", 0.30, 4.00),), 2)
    with pytest.raises(KeeperError, match="begin with XMK"):
        keepers.variant(form, tmp_path)


def test_keepers_go_ahead_of_ends_in_a_cell_without_them():
    text = (schematic.SCHEMATICS / "LS_DCVSL_X1.spice").read_text()
    plain = "\n".join(line for line in text.split("\n") if not line.startswith("XMK"))
    lines = keepers.rewrite(keepers.FORMS[1], plain, "plain").split("\n")
    print("\n".join(lines))
    ends = lines.index(".ends")
    assert lines[ends - 2:ends] == [keeper.line() for keeper in keepers.FORMS[1].keepers]


def test_form_of_a_device_the_cell_lacks_fails():
    text = (schematic.SCHEMATICS / "LS_DCVSL_X1.spice").read_text()
    plain = "\n".join(line for line in text.split("\n") if not line.startswith("XMPO"))
    with pytest.raises(KeeperError, match="plain has no XMPO"):
        keepers.rewrite(keepers.FORMS[0], plain, "plain")


SERIES = Form("S", "series half latch", (Keeper("XMK1", "N1", "X", "NK", 0.30, 2.00),
                                         Keeper("XMK2", "NK", "X", "VSS", 0.30, 2.00)), 3)


def test_extra_net_of_a_form_reaches_the_benches(tmp_path):
    cells = keepers.variant(SERIES, tmp_path)
    benches.write(tmp_path / "benches", folder=cells)
    shifter = (tmp_path / "benches/ls_dcvsl_x1.sp").read_text()
    isolation = (tmp_path / "benches/isolation.sp").read_text()
    nodeset = next(line for line in shifter.split("\n") if line.startswith(".nodeset"))
    waves = next(line for line in shifter.split("\n") if line.startswith("wrdata"))
    print(nodeset)
    assert "v(xdut.nk)={state_nk}" in nodeset and "v(xdut.nk)" in waves
    for chain in ("dcvsl_high", "dcvsl_low"):
        assert f"v(xshift_{chain}.nk)={{state_xshift_{chain}_nk}}" in isolation
        assert f"meas tran kept_xshift_{chain}_nk find v(xshift_{chain}.nk)" in isolation


# reading a run

RUN = """ls_dcvsl_x1 tt: tplh=4.2145e-10, tphl=4.1797e-10
row ls_dcvsl_x1_translates, met on the schematic: 1 (at least 1) at tt; 2 values from 1 to 1
row ls_dcvsl_x1_tp, missed on the schematic: 719.714 ps (at most 700) at tt
row ls_dcvsl_x1_tp_goal, missed on the schematic: 419.714 ps (at most 300) at tt
row ls_dcvsl_x1_tplh_ps_tt, measured on the schematic: 421.454 ps (no limit) at tt
row isolation_ls_dcvsl_x1_state, not measured: the isolation run at tt printed no ls_dcvsl_x1_state_mv
Not a sign-off. Schematic of INV_LV_X1, LS_DCVSL_X1
"""


def test_verdicts_are_read_from_the_printed_lines():
    found = keepers.read_verdicts(RUN, ROWS)
    print(found)
    assert found == {"ls_dcvsl_x1_translates": "met", "ls_dcvsl_x1_tp": "missed",
                     "isolation_ls_dcvsl_x1_state": "not measured"}


@pytest.mark.parametrize("text, message", [
    (RUN.replace("row ls_dcvsl_x1_tp, missed", "row ls_dcvsl_x1_tp_ss, missed"), "no verdict of ls_dcvsl_x1_tp"),
    (RUN.replace("missed on the schematic: 719", "passed on the schematic: 719"), "cannot read"),
    (RUN.replace("met on the schematic: 1", "met: 1"), "cannot read"),
    (RUN + "row ls_dcvsl_x1_tp, met on the schematic: 419.7 ps (at most 700) at tt\n", "twice"),
])
def test_odd_verdict_lines_fail(text, message):
    with pytest.raises(KeeperError, match=message) as caught:
        keepers.read_verdicts(text, ROWS)
    print(caught.value)


def values_file(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


GOOD = [f"{row},{corner},{index + 1}.5,,schematic" for index, (row, corner) in enumerate(
    dict.fromkeys(keepers.FIGURES.values()))] + ["ls_dcvsl_x1_tp_goal,tt,419.7,ps,schematic"]


def test_values_are_read(tmp_path):
    figures = keepers.read_values(values_file(tmp_path, GOOD))
    print(figures)
    assert figures["tplh_tt"] == 1.5 and figures["vgs_ss"] == 11.5
    assert set(figures) == set(keepers.FIGURES)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("isolation_ls_dcvsl_x1_vddh_ss,")],
     "has no isolation_ls_dcvsl_x1_vddh_ss at ss"),
    (lambda lines: [line.replace("ls_dcvsl_x1_tp,tt,3.5", "ls_dcvsl_x1_tp,tt,3x5") for line in lines], "reads '3x5'"),
    (lambda lines: [line.replace("ls_dcvsl_x1_tp,tt,3.5", "ls_dcvsl_x1_tp,tt,") for line in lines], "reads ''"),
    (lambda lines: [line.replace("ls_dcvsl_x1_tp,tt,3.5", "ls_dcvsl_x1_tp,tt,nan") for line in lines], "reads 'nan'"),
    (lambda lines: [line.replace("tt,3.5,,schematic", "tt,3.5,,extracted") for line in lines], "extracted netlist"),
    (lambda lines: lines + ["ls_dcvsl_x1_energy,tt,190.0,fJ,schematic"], "twice"),
])
def test_odd_values_fail(tmp_path, change, message):
    with pytest.raises(KeeperError, match=message) as caught:
        keepers.read_values(values_file(tmp_path, change(GOOD)))
    print(caught.value)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(KeeperError, match="cannot read"):
        keepers.read_values(tmp_path / "values.csv")


FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path

arguments = sys.argv[1:]
Path({log!r}).write_text(" ".join(arguments))
out = Path(arguments[arguments.index("--out") + 1])
(out / "spec").mkdir(parents=True)
(out / "spec/values.csv").write_text({values!r})
print({printed!r})
sys.exit({code})
"""


def fake_signoff(folder, monkeypatch, code, printed=RUN):
    tool = folder / "bin/signoff"
    tool.parent.mkdir()
    values = "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in GOOD)
    tool.write_text(FAKE_SIGNOFF.format(python=sys.executable, log=str(folder / "arguments.txt"), values=values,
                                        printed=printed, code=code))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    return folder / "arguments.txt"


def test_benches_run_at_every_corner_on_the_form(tmp_path, monkeypatch):
    log = fake_signoff(tmp_path, monkeypatch, 1)
    verdicts, figures = keepers.run_benches(keepers.FORMS[1], tmp_path / "B", 2, ROWS)
    arguments = log.read_text().split()
    print(" ".join(arguments))
    assert arguments[:5] == ["sim", str(keepers.CONFIG), "ls_dcvsl_x1", "isolation", "--schematic"]
    assert f"schematics={tmp_path / 'B/cells'}" in arguments and f"benches={tmp_path / 'B/benches'}" in arguments
    assert arguments[arguments.index("-j") + 1] == "2" and "--corner" not in arguments
    assert verdicts["ls_dcvsl_x1_tp"] == "missed" and figures["tp_tt"] == 3.5


def test_failed_benches_run_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 2, printed="SIGNOFF ERROR: cannot read the configuration")
    with pytest.raises(KeeperError, match="exit 2") as caught:
        keepers.run_benches(keepers.FORMS[1], tmp_path / "B", 1, ROWS)
    print(caught.value)


# specification

def test_binding_rows_of_the_shifter_and_its_isolation():
    rows = keepers.binding_rows()
    print(rows)
    assert {"ls_dcvsl_x1_translates", "ls_dcvsl_x1_tp", "ls_dcvsl_x1_tp_ss", "ls_dcvsl_x1_energy",
            "ls_dcvsl_x1_leak", "ls_dcvsl_x1_leak_ss", "isolation_ls_dcvsl_x1_x_low", "isolation_ls_dcvsl_x1_vddh",
            "isolation_ls_dcvsl_x1_vddh_ss", "isolation_ls_dcvsl_x1_state"} <= set(rows)
    assert not [row for row in rows if row.startswith("ls_dcvsl_x1_thick_") or row.endswith("_goal")
                or "ls_cm_x1" in row or row.startswith("ls_dcvsl_x1_tp_ps_")]


def test_config_without_the_rows_fails(tmp_path):
    config = tmp_path / "hustle.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "other.x"\nmax = 1\n')
    with pytest.raises(KeeperError, match="holds no binding row"):
        keepers.binding_rows(config)


def test_limits_of_the_locked_file():
    tops, limit = keepers.limits()
    print(tops, limit)
    assert tops == {"tt": 1200, "ss": 1080} and limit == 1000


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nvdd = 1.2\n', "no VDD for the corner ss"),
    ('[[corner]]\nname = "tt"\nvdd = 1.2\n[[corner]]\nname = "ss"\nvdd = 1.08\n', "no ls_dcvsl_x1_vddl_min"),
    ('[[corner]]\nname = "tt"\nvdd = 1.2\n[[corner]]\nname = "ss"\nvdd = 1.08\n'
     '[[spec]]\nname = "ls_dcvsl_x1_vddl_min"\nmax = 1.0\nunit = "V"\n', "no ls_dcvsl_x1_vddl_min"),
    ("[[corner]\n", "cannot read"),
])
def test_odd_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(KeeperError, match=message):
        keepers.limits(path)


# the whole screen on stand-ins

# tp and energy at tt, thick VGS at tt, and lowest VDDL at tt and ss, after the schematic probes
STAND_INS = {"A": (446.9, 191.8, 3.80, 937, 935), "B": (472.8, 205.8, 3.53, 1041, 1025),
             "C": (538.3, 245.9, 3.60, 994, 982), "D": (398.1, 195.8, 3.55, 952, 941),
             "E": (419.7, 187.7, 3.53, 961, 950), "F": (430.0, 190.0, 3.54, 970, 960),
             "G": (386.4, 202.5, 3.56, 900, 891)}


def stand_in_benches(rows, missed=None, skews=None):
    def run(form, folder, cores, wanted):
        tp, energy, vgs, _, _ = STAND_INS[form.name]
        figures = {name: 1.0 for name in keepers.FIGURES} | {"tp_tt": tp, "energy_tt": energy, "vgs_tt": vgs}
        if form.name in (skews or {}):
            figures |= {"tplh_tt": tp + skews[form.name] / 2, "tphl_tt": tp - skews[form.name] / 2}
        verdicts = {row: "missed" if (form.name, row) == missed else "met" for row in wanted}
        print(f"stand-in benches of form {form.name} in {folder.name}, {cores} core")
        return verdicts, figures
    return run


def stand_in_runner(thresholds):
    """A signoff_runner whose shifter translates from a threshold chosen by the run's folder."""
    def runner(bench, corner, folder, cores, schematics=None, benches=None):
        lowest = thresholds(Path(folder), corner, schematics, benches)

        def translates(volts):
            return {value: value >= lowest for value in volts}
        return translates
    return runner


def form_thresholds(folder, corner, schematics, benches):
    assert schematics == folder.parent / "cells" and benches == folder.parent / "benches"
    return STAND_INS[folder.parent.name][3 if corner == "tt" else 4]


@pytest.fixture
def stand_ins(monkeypatch):
    monkeypatch.setattr(keepers, "run_benches", stand_in_benches(ROWS))
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(form_thresholds))


def screen(workers, root, **arguments):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return keepers.screen(pool, root, **arguments)


def full_choice():
    """The form that choose() picks when every form runs both searches."""
    outcomes = []
    for form in keepers.FORMS:
        tp, energy, vgs, tt, ss = STAND_INS[form.name]
        figures = {name: 1.0 for name in keepers.FIGURES} | {"tp_tt": tp, "energy_tt": energy, "vgs_tt": vgs}
        outcomes.append(Outcome(form, {row: "met" for row in ROWS}, figures, {"tt": tt, "ss": ss}))
    return keepers.choose(outcomes, LIMIT).form.name


@pytest.mark.parametrize("workers", [1, 4])
def test_screen_chooses_the_committed_form(tmp_path, stand_ins, workers):
    result = screen(workers, tmp_path)
    for item in result.outcomes:
        print(f"{item.form.name}: lowest {item.lowest}, not run {item.not_run}, runs {item.runs}")
    assert result.chosen.form.name == "E" == full_choice()
    assert {item.form.name: item.lowest["tt"] for item in result.outcomes} == {
        name: values[3] for name, values in STAND_INS.items()}
    assert {item.form.name: item.lowest.get("ss") for item in result.outcomes} == {
        name: None if values[3] > LIMIT else values[4] for name, values in STAND_INS.items()}
    assert {item.form.name: item.not_run for item in result.outcomes if item.not_run} == {
        "B": {"ss": "1041 mV at tt, over the 1000 mV row"}}
    assert (tmp_path / "C/benches/isolation.sp").is_file()
    assert keepers.misfits(result, {}) == []


def searched_thresholds(searched):
    def thresholds(folder, corner, schematics, benches):
        searched.append((folder.parent.name, corner))
        return form_thresholds(folder, corner, schematics, benches)
    return thresholds


@pytest.mark.parametrize("workers", [1, 3])
def test_screen_runs_no_search_that_cannot_change_the_choice(tmp_path, monkeypatch, workers):
    # A misses an isolation row, D and G are out of balance, B lands over the row at tt
    searched = []
    monkeypatch.setattr(keepers, "run_benches", stand_in_benches(ROWS, ("A", "isolation_ls_dcvsl_x1_state"),
                                                                 {"D": -97.4, "G": 37.2}))
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(searched_thresholds(searched)))
    result = screen(workers, tmp_path)
    outcomes = {item.form.name: item for item in result.outcomes}
    for item in result.outcomes:
        print(f"{item.form.name}: lowest {item.lowest}, not run {item.not_run}, runs {item.runs}")
    assert sorted(searched) == [("B", "tt"), ("C", "ss"), ("C", "tt"), ("E", "ss"), ("E", "tt"), ("F", "ss"),
                                ("F", "tt")]
    assert outcomes["A"].not_run == {corner: "misses isolation_ls_dcvsl_x1_state (missed)"
                                     for corner in keepers.CORNERS}
    assert outcomes["D"].not_run["tt"].startswith("misses balance (tpLH 349.4 ps and tpHL 446.8 ps at tt")
    assert outcomes["B"].not_run == {"ss": "1041 mV at tt, over the 1000 mV row"}
    assert outcomes["A"].lowest == {} and outcomes["B"].lowest == {"tt": 1041}
    assert outcomes["A"].runs == {"benches": 4} and outcomes["B"].runs["benches"] == 4
    assert result.chosen.form.name == "E" == full_choice()

    # the table and the csv say which searches were not run, and why
    text = keepers.screen_rst(result)
    print(text)
    lowest = next(line for line in text.split("\n") if line.startswith("lowest VDDL ss mV")).split()
    assert lowest[4:] == ["not", "run", "not", "run", "982", "not", "run", "950", "960", "not", "run"]
    assert "A     tt      misses isolation_ls_dcvsl_x1_state (missed)" in text
    assert "B     ss      1041 mV at tt, over the 1000 mV row" in text
    missed = text[text.index("miss these:"):text.index("were not run:")]
    assert "(not run)" not in missed and "D     balance (tpLH 349.4 ps" in missed
    keepers.write_table(result, tmp_path / "keepers.csv")
    with open(tmp_path / "keepers.csv", newline="") as handle:
        lines = {line["form"]: line for line in csv.DictReader(handle)}
    print(lines)
    assert [lines["A"][name] for name in ("vddl_tt_mv", "vddl_ss_mv", "runs", "holds")] == ["not run", "not run",
                                                                                            "4", "0"]
    assert lines["A"]["not_run"] == ("tt: misses isolation_ls_dcvsl_x1_state (missed); "
                                     "ss: misses isolation_ls_dcvsl_x1_state (missed)")
    assert [lines["B"][name] for name in ("vddl_tt_mv", "vddl_ss_mv", "not_run", "runs")] == [
        "1041", "not run", "ss: 1041 mV at tt, over the 1000 mV row", str(4 + outcomes["B"].runs["tt"])]
    assert [lines["E"][name] for name in ("vddl_tt_mv", "vddl_ss_mv", "not_run", "chosen")] == ["961", "950", "", "1"]


def test_screen_stops_at_a_failed_search(tmp_path, monkeypatch):
    def failing(folder, corner, schematics, benches):
        if folder.parent.name == "F":
            raise vddl.VddlError("signoff sim failed on ls_dcvsl_x1 at tt (exit 2)")
        return form_thresholds(folder, corner, schematics, benches)

    monkeypatch.setattr(keepers, "run_benches", stand_in_benches(ROWS))
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(failing))
    with pytest.raises(vddl.VddlError, match="exit 2") as caught:
        screen(2, tmp_path)
    print(caught.value)


def test_screen_stops_at_a_committed_form_that_differs(tmp_path, stand_ins):
    forms = tuple(replace(form, fingers=2) if form.name == "E" else form for form in keepers.FORMS)
    with pytest.raises(KeeperError, match="form E does not reproduce"):
        screen(4, tmp_path, forms=forms)


def test_rst_is_the_same_for_any_worker_count(tmp_path, stand_ins):
    texts = [keepers.screen_rst(screen(workers, tmp_path / str(workers))) for workers in (1, 3)]
    print(texts[0])
    assert texts[0] == texts[1]
    assert str(tmp_path) not in texts[0]
    assert "ls_dcvsl_x1_vddl_min at tt (1041 mV)" in texts[0]


# extracted cell on stand-ins

def extracted_thresholds(search, rerun):
    def thresholds(folder, corner, schematics, benches):
        assert schematics is None and benches is None
        return (search if folder.name.startswith("search_") else rerun)[corner]
    return thresholds


def extracted_lowest(workers, root):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return keepers.extracted_lowest(pool, root)


def test_extracted_lowest_is_found_and_rerun(tmp_path, monkeypatch):
    found = {"tt": 961, "ss": 1000}
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(extracted_thresholds(found, found)))
    extracted = extracted_lowest(4, tmp_path)
    print(extracted)
    assert {corner: found[:2] for corner, found in extracted.items()} == {
        "tt": (961, {961: True, 960: False}), "ss": (1000, {1000: True, 999: False})}
    assert keepers.misfits(screen_of(BASE, outcome("E", 900.0, 900.0)), extracted) == []


def window_runner(rounds):
    """A runner of the design review's case: translates down to 961 mV, but not from 1040 to 1059 mV."""
    def runner(bench, corner, folder, cores, schematics=None, benches=None):
        assert cores == 1

        def translates(volts):
            rounds.append((corner, Path(folder).name, tuple(volts)))
            return {value: value >= 961 and not 1040 <= value <= 1059 for value in volts}
        return translates
    return runner


@pytest.mark.parametrize("workers", [2, 8])
def test_extracted_search_does_not_follow_the_worker_count(tmp_path, monkeypatch, workers):
    rounds, reference = [], []
    monkeypatch.setattr(vddl, "signoff_runner", window_runner(reference))
    one = extracted_lowest(1, tmp_path / "one")
    monkeypatch.setattr(vddl, "signoff_runner", window_runner(rounds))
    found = extracted_lowest(workers, tmp_path / "many")
    print(f"{workers} workers: {found}, {len(rounds)} rounds")
    assert found == one and found["tt"][0] == 961
    assert sorted(rounds) == sorted(reference)
    assert all(len(volts) <= vddl.POINTS for _, folder, volts in rounds[1:] if folder.startswith("search_")
               and volts not in ((1200, 800), (1080, 800)))


def test_extracted_corner_past_the_row_fails(tmp_path, monkeypatch):
    found = {"tt": 961, "ss": 1001}
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(extracted_thresholds(found, found)))
    lines = keepers.misfits(screen_of(BASE, outcome("E", 900.0, 900.0)), extracted_lowest(2, tmp_path))
    print(lines)
    assert lines == ["LS_DCVSL_X1 extracted translates down to 1001 mV at ss, over the ls_dcvsl_x1_vddl_min row of "
                     "1000 mV"]


def test_rerun_that_disagrees_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(
        extracted_thresholds({"tt": 961, "ss": 950}, {"tt": 962, "ss": 950})))
    with pytest.raises(vddl.VddlError, match="does not confirm 961 mV") as caught:
        extracted_lowest(2, tmp_path)
    print(caught.value)


# the study on stand-ins

def balanced(study, width, corner, folder, schematic_run=True):
    """A curve that balances at the committed width and translates everywhere."""
    held = sizing.held_width(study)
    return sizing.Point(width, 400 + 100 * (width - held + 0.005), 400.0, True)


def all_thresholds(folder, corner, schematics, benches):
    if schematics is None:
        return {"tt": 961, "ss": 950}[corner]
    return form_thresholds(folder, corner, schematics, benches)


@pytest.mark.parametrize("missed, code", [(None, 0), (("E", "ls_dcvsl_x1_tp"), 1)])
def test_study_fails_when_the_committed_form_is_not_chosen(tmp_path, monkeypatch, capsys, missed, code):
    monkeypatch.setattr(sizing, "simulate", balanced)
    monkeypatch.setattr(keepers, "run_benches", stand_in_benches(ROWS, missed))
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(all_thresholds))
    result = sizing.main(["--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc"), "--workers", "4"])
    printed = capsys.readouterr().out
    fails = [line for line in printed.split("\n") if "FAIL" in line]
    print(f"stand-in study: exit {result}, {fails}")
    assert result == code
    text = (tmp_path / "doc/sizing.rst").read_text()
    assert text.index("Keepers of LS_DCVSL_X1") < text.index("Load width") < text.index("Lowest VDDL after extraction")
    if missed:
        assert fails == ["sizing: FAIL LS_DCVSL_X1 draws keeper form E, the keeper screen chooses form D"]
    else:
        assert not fails and "keepers: form E is chosen" in printed
        assert (tmp_path / "out/keepers.csv").read_text().count("\n") == len(keepers.FORMS) + 1


def test_study_fails_when_no_form_holds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "simulate", balanced)
    monkeypatch.setattr(keepers, "run_benches", stand_in_benches(ROWS))
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(lambda folder, corner, schematics, benches: 1001))
    result = sizing.main(["--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc"), "--workers", "2"])
    fails = [line for line in capsys.readouterr().out.split("\n") if "FAIL" in line]
    print(fails)
    assert result == 1 and fails[0].startswith("sizing: FAIL no form holds every row")
    assert not (tmp_path / "doc/sizing.rst").exists()


def test_study_fails_at_the_first_part_that_fails(tmp_path, monkeypatch, capsys):
    def broken(study, width, corner, folder, schematic_run=True):
        raise sizing.SizingError(f"signoff sim failed on {study.bench} at {width:.2f} um, {corner}")

    monkeypatch.setattr(sizing, "simulate", broken)
    monkeypatch.setattr(keepers, "run_benches", stand_in_benches(ROWS))
    monkeypatch.setattr(vddl, "signoff_runner", stand_in_runner(all_thresholds))
    result = sizing.main(["--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc"), "--workers", "3"])
    fails = [line for line in capsys.readouterr().out.split("\n") if "FAIL" in line]
    print(fails)
    assert result == 1 and len(fails) == 1 and fails[0].startswith("sizing: FAIL signoff sim failed on ls_")
    assert not (tmp_path / "doc/sizing.rst").exists()
