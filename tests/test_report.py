"""Topology table."""

import json
import re
from pathlib import Path

import pytest

from hustle import report
from hustle.report import ReportError, entry, figure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = Path(__file__).parent / "cases/report/report.json"

DCVSL, CM, LEVELUP = entry("ls_dcvsl_x1"), entry("ls_cm_x1"), entry("ref_levelup")


def fixture():
    return json.loads(FIXTURE.read_text())


def write(folder, data):
    path = folder / "report.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def rows(data):
    return data["checks"]["spec"]["figures"]


def with_miss(data, bench, corner):
    """The fixture with one cell failing to translate at a corner, its delays absent as a failed measure leaves them."""
    rows(data)[f"spec.{bench}_translates_{corner}"]["value"] = 0.0
    for name in ("tplh_ps", "tphl_ps", "tp_ps", "in_tplh_ps", "in_tphl_ps"):
        del rows(data)[f"spec.{bench}_{name}_{corner}"]
    return data


def measured(folder, data=None):
    return report.signed_off(report.load_report(write(folder, data or fixture())))


def schematic_of(values):
    """Stand-in schematic figures, each 2 % below the extracted one, and no area, as a schematic has none."""
    return {key: {name: value if name == "translates" else value / 1.02 for name, value in found.items()
                  if name != "area_um2"}
            for key, found in values.items() if not entry(key[0]).schematic_only}


# reading the report

def test_fixture_gives_every_cell_at_both_corners(tmp_path):
    values = measured(tmp_path)
    for (bench, corner), found in sorted(values.items()):
        print(f"{bench} {corner}: {len(found)} figures, tp {found['tp_ps']:.1f} ps")
    assert sorted(values) == sorted((one.bench, corner) for one in report.ENTRIES for corner in report.CORNERS)
    assert values[("ls_dcvsl_x1", "ss")]["tp_ps"] == pytest.approx(1073.39)
    assert values[("ls_cm_x1", "tt")]["area_um2"] == pytest.approx(70.9632)
    assert values[("ref_inv", "tt")]["area_um2"] == pytest.approx(1.44 * 3.78)
    assert "area_um2" not in values[("ref_levelup", "tt")]


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read the sign-off report .*report.json"):
        report.load_report(tmp_path / "report.json")


@pytest.mark.parametrize("text, says", [
    ('{"name": "hustle", "verdict": "OPEN", "checks": {"spec": {"figures": {', "is not JSON"),
    ('[1, 2]', "holds no report"),
    ('{"name": "hustle", "verdict": "OPEN", "figures": {}, "checks": {"lvs": {}}}', "has no checks.spec.figures"),
    ('{"name": "hustle", "verdict": "OPEN", "figures": {}, "checks": {"spec": []}}', "has no checks.spec.figures"),
    ('{"name": "hustle", "verdict": "OPEN", "figures": {}, "checks": {"spec": {"figures": '
     '{"spec.ls_cm_x1_tp_ps_tt": {"value": "433"}}}}}', "spec.ls_cm_x1_tp_ps_tt has no numeric value"),
    ('{"name": "hustle", "verdict": "OPEN", "figures": {}, "checks": {"spec": {"figures": '
     '{"spec.ls_cm_x1_tp_ps_tt": {"value": NaN}}}}}', "spec.ls_cm_x1_tp_ps_tt has no numeric value"),
])
def test_garbled_report_fails(tmp_path, text, says):
    with pytest.raises(ReportError, match=says) as error:
        report.load_report(write(tmp_path, text))
    print(error.value)


def test_report_of_another_configuration_fails(tmp_path):
    data = fixture()
    data["name"] = "hustle-refprobe3"
    with pytest.raises(ReportError, match="configuration 'hustle-refprobe3', not 'hustle'") as error:
        report.load_report(write(tmp_path, data))
    print(error.value)


def test_figure_absent_for_a_shifter_that_translates_fails(tmp_path):
    data = fixture()
    del rows(data)["spec.ls_cm_x1_tplh_ps_tt"]
    with pytest.raises(ReportError, match=r"lacks 1 row of .*spec\.ls_cm_x1_tplh_ps_tt") as error:
        measured(tmp_path, data)
    print(error.value)


def test_energy_absent_for_a_shifter_that_misses_fails(tmp_path):
    data = with_miss(fixture(), "ls_cm_x1", "ss")
    del rows(data)["spec.ls_cm_x1_energy_fj_ss"]
    with pytest.raises(ReportError, match=r"spec\.ls_cm_x1_energy_fj_ss"):
        measured(tmp_path, data)


def test_translates_other_than_zero_or_one_fails(tmp_path):
    data = fixture()
    rows(data)["spec.ls_dcvsl_x1_translates_tt"]["value"] = 0.5
    with pytest.raises(ReportError, match="translates reads 0.5"):
        measured(tmp_path, data)


def test_own_cell_measured_on_its_schematic_fails(tmp_path):
    data = fixture()
    rows(data)["spec.ls_cm_x1_tp_ps_tt.schematic"] = rows(data).pop("spec.ls_cm_x1_tp_ps_tt")
    with pytest.raises(ReportError, match="measured on the schematic"):
        measured(tmp_path, data)


def test_levelup_may_be_reported_on_its_schematic(tmp_path):
    data = fixture()
    rows(data)["spec.ref_levelup_tp_ps_tt.schematic"] = rows(data).pop("spec.ref_levelup_tp_ps_tt")
    assert measured(tmp_path, data)[("ref_levelup", "tt")]["tp_ps"] == pytest.approx(631.711)


def test_report_without_the_area_of_a_cell_fails(tmp_path):
    data = fixture()
    del data["figures"]["LS_DCVSL_X1.area_um2"]
    with pytest.raises(ReportError, match="no figure LS_DCVSL_X1.area_um2"):
        measured(tmp_path, data)


# areas from the kit

def test_areas_of_the_references_come_from_the_kit_lef():
    path, _ = report.kit_path(entry("ref_inv"))
    assert report.lef_size(path, "sg13g2_inv_1") == (1.44, 3.78)
    path, _ = report.kit_path(LEVELUP)
    print(report.area_source(LEVELUP))
    assert report.lef_size(path, "sg13g2_LevelUp") is None


# best and worst

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_best_and_worst_of_unequal_values_in_either_order(order):
    pairs = [(DCVSL, 453.233), (CM, 433.194), (LEVELUP, 550.0)]
    best, worst = report.rank(figure("tp_ps"), dict(pairs if order == "forward" else reversed(pairs)))
    print(f"{order}: best {[one.cell for one in best]}, worst {[one.cell for one in worst]}")
    assert best == [CM] and worst == [LEVELUP]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_lower_is_better_for_energy_leakage_and_area(order):
    for name, pairs in (("energy_fj", [(DCVSL, 196.67), (CM, 199.45)]),
                        ("leak_nw", [(DCVSL, 0.0414), (CM, 0.0417)]),
                        ("area_um2", [(DCVSL, 57.6576), (CM, 70.9632)])):
        best, worst = report.rank(figure(name), dict(pairs if order == "forward" else reversed(pairs)))
        assert (best, worst) == ([DCVSL], [CM]), name


@pytest.mark.parametrize("values", [(433.2, 433.2), (433.21, 433.24)])
def test_tie_names_both(values):
    pool = {CM: values[1], DCVSL: values[0], LEVELUP: 550.0}
    best, worst = report.rank(figure("tp_ps"), pool)
    print(f"{values}: best {[one.cell for one in best]}")
    assert best == [DCVSL, CM] and worst == [LEVELUP]


def test_tie_is_printed_with_both_names(tmp_path):
    data = fixture()
    rows(data)["spec.ls_cm_x1_tp_ps_tt"]["value"] = rows(data)["spec.ls_dcvsl_x1_tp_ps_tt"]["value"]
    text = report.ranking_table("tt", measured(tmp_path, data))
    line = next(line for line in text.split("\n") if line.startswith("tp "))
    print(line)
    assert "LS_DCVSL_X1 and LS_CM_X1 453.2" in line


def test_single_value_is_both_best_and_worst():
    assert report.rank(figure("tp_ps"), {CM: 433.2}) == ([CM], [CM])


# misses

def test_miss_stays_in_the_table_and_out_of_best_and_worst(tmp_path):
    values = measured(tmp_path, with_miss(fixture(), "ls_cm_x1", "ss"))
    assert report.misses(values) == [(CM, "ss")]
    for one in report.FIGURES:
        if one.ranked:
            best, worst = report.rank(one, report.candidates(values, one, "ss"))
            assert CM not in best + worst, one.name
    assert report.ratio(values, CM, figure("energy_fj"), "ss") == "miss"
    text = report.tables(values, schematic_of(values), report.misses(values))
    print(text)
    ss = report.value_table("shifter", "ss", values, schematic_of(values))
    assert next(line for line in ss.split("\n") if line.startswith("tp ")).count("miss") == 2
    assert re.search(r"LS_CM_X1 +ss +hustle:spec:ls_cm_x1_translates", text)

    # the typical corner still ranks it
    best, _ = report.rank(figure("tp_ps"), report.candidates(values, figure("tp_ps"), "tt"))
    assert best == [CM]


@pytest.mark.parametrize("row", ["hustle:spec:ls_cm_x1_translates", "hustle:spec:ls_cm_*"])
def test_miss_with_its_pending_row_passes(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(f"# open items\n{row}   LS_CM_X1 does not translate at the slow corner\n")
    report.check_pending([(CM, "ss")], pending)


def test_miss_without_its_pending_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("hustle:spec:ls_dcvsl_x1_translates   LS_DCVSL_X1 does not translate at ss\n")
    with pytest.raises(ReportError, match="LS_CM_X1 does not translate at ss, and .* has no row "
                                          "hustle:spec:ls_cm_x1_translates") as error:
        report.check_pending([(CM, "ss")], pending)
    print(error.value)


def test_miss_of_a_reference_needs_a_row_of_its_own(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("topology:ref_levelup:ss   the kit's LevelUp does not translate at ss\n")
    report.check_pending([(LEVELUP, "ss")], pending)
    with pytest.raises(ReportError, match="has no row topology:ref_levelup:tt"):
        report.check_pending([(LEVELUP, "tt")], pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report.check_pending([(CM, "ss")], tmp_path / "pending")


def test_command_fails_on_a_miss_without_its_pending_row(tmp_path, capsys):
    path = write(tmp_path, with_miss(fixture(), "ls_cm_x1", "ss"))
    pending = tmp_path / "pending"
    pending.write_text("todo:study:topology   the topology table is not built\n")
    code = report.main(["--report", str(path), "--out", str(tmp_path / "out"), "--pending", str(pending)])
    said = capsys.readouterr().out
    print(said)
    assert code == 1 and "has no row hustle:spec:ls_cm_x1_translates" in said
    assert not (tmp_path / "out").exists()


# schematic and extracted

def test_percent_change_on_a_hand_computed_pair():
    # 453.233 - 446.891 = 6.342, and 6.342 / 446.891 = 0.0141914
    assert report.change(446.891, 453.233) == pytest.approx(1.41914, abs=1e-5)
    assert report.show_change(report.change(446.891, 453.233)) == "+1.4"
    assert report.change(200.0, 150.0) == pytest.approx(-25.0)
    assert report.show_change(report.change(200.0, 150.0)) == "-25.0"
    assert report.change(0.0, 1.0) is None and report.change(None, 1.0) is None


def test_change_column_holds_the_percent(tmp_path):
    values = measured(tmp_path)
    schematic = schematic_of(values)
    schematic[("ls_dcvsl_x1", "tt")]["tp_ps"] = 446.891
    text = report.value_table("shifter", "tt", values, schematic)
    line = next(line for line in text.split("\n") if line.startswith("tp "))
    print(line)
    assert line.split()[2:5] == ["453.2", "446.9", "+1.4"]


def test_levelup_is_marked_schematic_only_in_every_table(tmp_path):
    values = measured(tmp_path)
    text = report.tables(values, schematic_of(values), [(LEVELUP, "ss")])
    tables = [part for part in text.split("\n\n") if "====" in part]
    naming = [part for part in tables if "LevelUp" in part]
    print(f"{len(naming)} of {len(tables)} tables name LevelUp")
    assert len(naming) == 5
    assert all("schematic only" in part for part in naming)
    report.write_csv(tmp_path / "topology.csv", values, schematic_of(values))
    lines = [line for line in (tmp_path / "topology.csv").read_text().split("\n") if "ref_levelup" in line]
    assert lines and all(",schematic only," in line for line in lines)


def test_document_names_the_run_and_commit(tmp_path):
    path = write(tmp_path, fixture())
    loaded = report.load_report(path)
    values = report.signed_off(loaded)
    text = report.document(loaded, values, schematic_of(values), [], "a622816", True)
    print(text[:1500])
    assert text.split("\n")[2:4] == ["Topology table", "=============="]
    assert "verdict is PARTIAL" in text and "commit a622816, with uncommitted changes" in text
    assert "has no MACRO sg13g2_LevelUp" in text and "SIZE of 1.44 by 3.78 um" in text


# schematic runs

def test_values_without_the_bench_print_no_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nls_dcvsl_x1_tp,tt,446.891,ps,schematic\n")
    with pytest.raises(ReportError, match="prints no figure of ls_dcvsl_x1 at tt"):
        report.read_values(path, DCVSL, "tt", "schematic")


def test_values_of_another_corner_are_not_taken(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nls_dcvsl_x1_tp_ps_ss,tt,446.891,ps,schematic\n")
    with pytest.raises(ReportError, match="prints no figure"):
        report.read_values(path, DCVSL, "ss", "schematic")


def test_values_with_a_figure_absent_fail(tmp_path):
    lines = [f"ls_dcvsl_x1_{one.name}_tt,tt,1.0,,schematic" for one in report.MEASURED if one.name != "energy_fj"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")
    with pytest.raises(ReportError, match="has no ls_dcvsl_x1_energy_fj_tt"):
        report.read_values(path, DCVSL, "tt", "schematic")


@pytest.mark.parametrize("text, says", [
    ("row,value\n", "does not start with the header"),
    ("row,where,value,unit,netlist\nls_dcvsl_x1_tp_ps_tt,tt,fast,ps,schematic\n", "reads 'fast'"),
    ("row,where,value,unit,netlist\nls_dcvsl_x1_tp_ps_tt,tt,446.9,ps,layout\n", "ran on the layout netlist"),
])
def test_garbled_values_fail(tmp_path, text, says):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=says):
        report.read_values(path, DCVSL, "tt", "schematic")


def test_run_that_wrote_nothing_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read .*values.csv"):
        report.read_values(tmp_path / "values.csv", DCVSL, "tt", "schematic")


def test_schematic_run_that_fails_is_named(tmp_path):
    stray = report.Entry("no_such_bench", "NO_SUCH_CELL", "shifter")
    with pytest.raises(ReportError, match="signoff sim failed on no_such_bench at tt") as error:
        report.simulate(stray, "tt", tmp_path / "no_such_bench_tt")
    print(error.value)


# gate stress

SHIFTER_STRESS = ("thick_vgs_v", "thick_vgd_v", "thick_vds_v", "thick_vgs_over_ps", "thin_vgs_v")
INVERTER_STRESS = ("thin_vgs_v", "thin_vgd_v", "thin_vds_v")


def test_tables_show_the_stress_of_each_group():
    shifter = [one.name for one in report.figures_of("shifter") if one.name in SHIFTER_STRESS + INVERTER_STRESS]
    inverter = [one.name for one in report.figures_of("inverter") if one.name in SHIFTER_STRESS + INVERTER_STRESS]
    print(f"shifter tables: {shifter}; inverter tables: {inverter}")
    assert shifter == list(SHIFTER_STRESS) and inverter == list(INVERTER_STRESS)
    assert all(figure(name).ranked for name in SHIFTER_STRESS)


@pytest.mark.parametrize("bench", ["ls_dcvsl_x1", "ref_levelup"])
@pytest.mark.parametrize("name", SHIFTER_STRESS)
def test_stress_figure_absent_for_a_shifter_fails(tmp_path, bench, name):
    data = fixture()
    del rows(data)[f"spec.{bench}_{name}_ss"]
    with pytest.raises(ReportError, match=rf"lacks 1 row of .*spec\.{bench}_{name}_ss") as error:
        measured(tmp_path, data)
    print(error.value)


def test_stress_figure_absent_for_a_shifter_that_misses_fails(tmp_path):
    data = with_miss(fixture(), "ls_cm_x1", "ss")
    del rows(data)["spec.ls_cm_x1_thick_vgs_v_ss"]
    with pytest.raises(ReportError, match=r"spec\.ls_cm_x1_thick_vgs_v_ss") as error:
        measured(tmp_path, data)
    print(error.value)


def test_thin_peak_absent_for_an_inverter_fails(tmp_path):
    data = fixture()
    del rows(data)["spec.ref_inv_thin_vds_v_tt"]
    with pytest.raises(ReportError, match=r"lacks 1 row of .*spec\.ref_inv_thin_vds_v_tt"):
        measured(tmp_path, data)


def test_inverter_needs_no_thick_rows(tmp_path):
    data = fixture()
    for key in [key for key in rows(data) if key.startswith("spec.inv_lv_x1_thick_")]:
        del rows(data)[key]
    values = measured(tmp_path, data)
    print(f"INV_LV_X1 at tt: thin VGS {values[('inv_lv_x1', 'tt')]['thin_vgs_v']} V, no thick rows")
    assert not any(name.startswith("thick_") for name in values[("inv_lv_x1", "tt")])


def test_garbled_stress_figure_fails(tmp_path):
    data = fixture()
    rows(data)["spec.ls_dcvsl_x1_thick_vgs_v_tt"]["value"] = "3.472 V"
    with pytest.raises(ReportError, match="spec.ls_dcvsl_x1_thick_vgs_v_tt has no numeric value"):
        measured(tmp_path, data)


def test_schematic_run_without_a_stress_figure_fails(tmp_path):
    lines = [f"ls_dcvsl_x1_{one.name}_tt,tt,1.0,,schematic" for one in report.figures_of("shifter", report.MEASURED)
             if one.name != "thick_vgd_v"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")
    with pytest.raises(ReportError, match="has no ls_dcvsl_x1_thick_vgd_v_tt"):
        report.read_values(path, DCVSL, "tt", "schematic")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_stress_peak_is_ranked_lower_is_better(order):
    for name, pairs in (("thick_vgs_v", [(DCVSL, 3.472), (CM, 3.555), (LEVELUP, 3.787)]),
                        ("thick_vgs_over_ps", [(CM, 0.0), (DCVSL, 876.9), (LEVELUP, 1413.1)]),
                        ("thin_vgs_v", [(LEVELUP, 1.224), (DCVSL, 1.231), (CM, 1.235)])):
        best, worst = report.rank(figure(name), dict(pairs if order == "forward" else reversed(pairs)))
        print(f"{order} {name}: best {[one.cell for one in best]}, worst {[one.cell for one in worst]}")
        assert (best, worst) == ([pairs[0][0]], [pairs[-1][0]]), name


@pytest.mark.parametrize("lower", ["ls_dcvsl_x1", "ls_cm_x1"])
def test_ranking_table_names_the_lower_stress_peak_best(tmp_path, lower):
    data = fixture()
    higher = "ls_cm_x1" if lower == "ls_dcvsl_x1" else "ls_dcvsl_x1"
    rows(data)[f"spec.{lower}_thick_vgd_v_tt"]["value"] = 3.401
    rows(data)[f"spec.{higher}_thick_vgd_v_tt"]["value"] = 3.402
    rows(data)["spec.ls_boost_x1_thick_vgd_v_tt"]["value"] = 3.400
    rows(data)["spec.ref_levelup_thick_vgd_v_tt"]["value"] = 3.3
    text = report.ranking_table("tt", measured(tmp_path, data))
    line = next(line for line in text.split("\n") if line.startswith("thick-oxide VGD, peak "))
    print(line)
    assert re.search(rf"V +sg13g2_LevelUp \(schematic only\) 3\.300 +{entry(higher).cell} 3\.402 ", line)


def test_levelup_stress_prints_in_its_schematic_only_column(tmp_path):
    data = fixture()
    rows(data)["spec.ref_levelup_thick_vgd_v_tt.schematic"] = rows(data).pop("spec.ref_levelup_thick_vgd_v_tt")
    values = measured(tmp_path, data)
    text = report.value_table("shifter", "tt", values, schematic_of(values))
    header = next(line for line in text.split("\n") if line.startswith("figure "))
    column = header.index("schematic only")
    for name, printed in (("thick_vgs_v", "3.787"), ("thick_vgd_v", "3.665"), ("thick_vds_v", "3.787"),
                          ("thick_vgs_over_ps", "1413"), ("thin_vgs_v", "1.224")):
        line = next(line for line in text.split("\n") if line.startswith(figure(name).label + " "))
        print(line)
        assert line[column:].strip() == printed, name


def test_document_says_what_the_stress_rows_are_compared_with(tmp_path):
    loaded = report.load_report(write(tmp_path, fixture()))
    values = report.signed_off(loaded)
    text = report.document(loaded, values, schematic_of(values), [], "c29cf6c", True)
    paragraph = next(part for part in text.split("\n\n") if part.startswith("The stress rows"))
    print(paragraph)
    assert "thin-oxide gate at 1.65 V and a thick-oxide gate at 3.3 V" in paragraph
    assert ("Thick-oxide devices in LS_DCVSL_X1, LS_CM_X1, LS_BOOST_X1 and sg13g2_LevelUp are drawn at L 0.45 um"
            in paragraph)
    assert "not a rating that holds for them" in paragraph


@pytest.mark.parametrize("nmos, pmos, short", [("0.599u", "0.5u", [0.599]), ("0.6u", "0.499u", [0.499]),
                                               ("0.6u", "0.5u", [])])
def test_thick_device_shorter_than_its_rated_length(tmp_path, monkeypatch, nmos, pmos, short):
    (tmp_path / "LS_CM_X1.spice").write_text(
        ".subckt LS_CM_X1 A X VDD VDDH VSS\n"
        f"XMN1 n1 A VSS VSS sg13_hv_nmos w=1u l={nmos}\n"
        f"XMP1 n1 n1 VDDH VDDH sg13_hv_pmos w=1u l={pmos}\n"
        "XMNI X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
        ".ends\n")
    monkeypatch.setattr(report.stress, "SCHEMATICS", tmp_path)
    found = report.short_thick(CM)
    print(f"NMOS L {nmos}, PMOS L {pmos}: shorter than rated {found}")
    assert found == pytest.approx(short)


def test_missing_schematic_for_the_length_note_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report.stress, "SCHEMATICS", tmp_path)
    with pytest.raises(ReportError, match="cannot read .*LS_CM_X1.spice"):
        report.short_thick(CM)


def test_csv_holds_the_stress_of_each_group(tmp_path):
    values = measured(tmp_path)
    report.write_csv(tmp_path / "topology.csv", values, schematic_of(values))
    lines = (tmp_path / "topology.csv").read_text().split("\n")
    levelup = [line for line in lines if line.startswith("sg13g2_LevelUp,ref_levelup,tt,thick_vgs_v,")]
    inverter = [line for line in lines if line.startswith("INV_LV_X1,") and ",thick_" in line]
    print(levelup)
    assert levelup == ["sg13g2_LevelUp,ref_levelup,tt,thick_vgs_v,V,schematic only,3.787,,"] and not inverter


# hand check

@pytest.mark.parametrize("energy, passes", [(196.66575155, True), (196.6, False)])
def test_hand_check_holds_the_table_to_a_rerun(tmp_path, monkeypatch, energy, passes):
    values = report.signed_off(report.load_report(FIXTURE))
    tp = values[("ls_dcvsl_x1", "tt")]["tp_ps"]
    monkeypatch.setattr(report, "simulate", lambda *arguments, **options: {"tp_ps": tp, "energy_fj": energy})
    if passes:
        line = report.hand_check(values, tmp_path)
        print(line)
        assert "energy_fj 196.67 in the table and 196.67 on the rerun" in line
    else:
        with pytest.raises(ReportError, match="prints energy_fj of LS_DCVSL_X1 at tt as 196.67, a rerun"):
            report.hand_check(values, tmp_path)


# outputs with VDD off

# Settled flag and output level as a share of VDDH of each isolation chain, and the run length in us at each corner,
# as the signoff sim runs of the extracted cells gave them
ISOLATION_CHAINS = {"dcvsl_high": (1, 1.0), "dcvsl_low": (1, 0.0), "cm_high": (1, 0.0), "cm_low": (1, 0.0),
                    "boost_high": (1, 1.0), "boost_low": (1, 0.0)}
ISOLATION_LENGTHS_US = {"tt": 20000, "ss": 200}


def with_isolation(data, changes=None):
    """The fixture with the isolation record rows, each chain's figures at each corner replaced from changes."""
    for chain, figures in ISOLATION_CHAINS.items():
        for corner in report.CORNERS:
            found = dict(zip(("settled", "h_level", "length_us"), (*figures, ISOLATION_LENGTHS_US[corner])))
            found |= (changes or {}).get((chain, corner), {})
            for name, value in found.items():
                rows(data)[f"spec.isolation_{chain}_{name}_{corner}"] = {"value": value, "recorded": True,
                                                                        "scale": None}
    return data


def vdd_off_rows(tmp_path, changes=None):
    states = report.vdd_off(report.load_report(write(tmp_path, with_isolation(fixture(), changes))))
    text = report.vdd_off_table(states)
    print(text)
    return {tuple(line.split()[:2]): line for line in text.split("\n") if line.startswith("LS_")}


def test_outputs_with_vdd_off_are_stated_for_each_shifter_state_and_corner(tmp_path):
    lines = vdd_off_rows(tmp_path)
    assert sorted(lines) == [(cell, corner) for cell in ("LS_BOOST_X1", "LS_CM_X1", "LS_DCVSL_X1")
                             for corner in ("ss", "tt")]
    assert lines[("LS_DCVSL_X1", "tt")].split()[2:] == ["held", "(X", "high)", "20", "ms", "held", "(X", "low)", "20",
                                                        "ms"]
    assert lines[("LS_CM_X1", "ss")].split()[2:] == ["X", "low", "200", "us", "held", "(X", "low)", "200", "us"]


@pytest.mark.parametrize("level, says", [(0.9, "held (X high)"), (0.899, "X at 90 % of VDDH"),
                                         (0.1, "X low"), (0.101, "X at 10 % of VDDH")])
def test_output_level_edges(tmp_path, level, says):
    lines = vdd_off_rows(tmp_path, {("dcvsl_high", "tt"): {"h_level": level}})
    assert says in lines[("LS_DCVSL_X1", "tt")]


def test_output_that_has_not_settled_is_named(tmp_path):
    lines = vdd_off_rows(tmp_path, {("cm_high", "ss"): {"settled": 0, "length_us": 200000}})
    assert lines[("LS_CM_X1", "ss")].split()[2:6] == ["not", "settled", "200", "ms"]
    assert "not settled" not in lines[("LS_CM_X1", "tt")]


@pytest.mark.parametrize("changes, says", [
    ({("cm_high", "tt"): {"settled": 0.5}}, "cm_high settled reads 0.5 at tt, neither 0 nor 1"),
    ({("dcvsl_low", "ss"): {"h_level": 3.3}}, "dcvsl_low h_level reads 3.3 at ss, not a share of VDDH"),
    ({("cm_low", "tt"): {"length_us": 0}}, "cm_low length_us reads 0.0 at tt"),
])
def test_garbled_isolation_figure_fails(tmp_path, changes, says):
    with pytest.raises(ReportError, match=re.escape(says)) as caught:
        vdd_off_rows(tmp_path, changes)
    print(caught.value)


def test_isolation_figure_that_is_not_a_number_fails(tmp_path):
    data = with_isolation(fixture())
    rows(data)["spec.isolation_cm_high_h_level_ss"]["value"] = "low"
    with pytest.raises(ReportError, match="spec.isolation_cm_high_h_level_ss has no numeric value"):
        report.load_report(write(tmp_path, data))


def test_missing_isolation_figure_fails(tmp_path):
    data = with_isolation(fixture())
    del rows(data)["spec.isolation_dcvsl_low_settled_ss"]
    with pytest.raises(ReportError, match="lacks the isolation record rows spec.isolation_dcvsl_low_settled_ss$"):
        report.vdd_off(report.load_report(write(tmp_path, data)))


def test_isolation_figure_of_a_schematic_fails(tmp_path):
    data = with_isolation(fixture())
    rows(data)["spec.isolation_cm_low_h_level_tt.schematic"] = rows(data).pop("spec.isolation_cm_low_h_level_tt")
    with pytest.raises(ReportError, match="spec.isolation_cm_low_h_level_tt was measured on the schematic"):
        report.vdd_off(report.load_report(write(tmp_path, data)))


def test_document_states_the_outputs_with_vdd_off(tmp_path):
    loaded = report.load_report(write(tmp_path, with_isolation(fixture())))
    values = report.signed_off(loaded)
    text = report.document(loaded, values, schematic_of(values), [], "a622816", True, report.vdd_off(loaded))
    section = text[text.index("Outputs with VDD off"):]
    print(section)
    assert "within 100 mV of the operating point" in section and "from 200 ns up to 200 ms" in section
    assert section.count("LS_CM_X1 ") == 2 and "X low" in section


def test_command_fails_without_the_isolation_rows(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("todo:study:topology   the topology table is not built\n")
    code = report.main(["--report", str(write(tmp_path, fixture())), "--out", str(tmp_path / "out"),
                        "--pending", str(pending)])
    said = capsys.readouterr().out
    print(said)
    assert code == 1 and "lacks the isolation record rows spec.isolation_dcvsl_high_settled_tt" in said
    assert not (tmp_path / "out").exists()


# figures for the datasheets

# VDDH power with VDD off of each chain at each corner, in nW, made up so that every one differs
ISOLATION_POWERS = {"ls_dcvsl_x1": (0.003, 0.29), "ls_cm_x1": (0.002, 0.23), "ls_boost_x1": (0.004, 0.31)}


def with_powers(data):
    for cell, (typical, slow) in ISOLATION_POWERS.items():
        rows(data)[f"spec.isolation_{cell}_vddh"] = {"value": typical, "recorded": False, "scale": None}
        rows(data)[f"spec.isolation_{cell}_vddh_ss"] = {"value": slow, "recorded": False, "scale": None}
    return data


def test_csv_names_its_run_and_holds_each_state_and_power_with_vdd_off(tmp_path):
    loaded = report.load_report(write(tmp_path, with_powers(with_isolation(fixture()))))
    values = report.signed_off(loaded)
    path = tmp_path / "results.csv"
    report.write_csv(path, values, schematic_of(values), report.vdd_off(loaded), "the run of commit abc1234",
                     report.vddh_off(loaded))
    lines = path.read_text().split("\n")
    print("\n".join(lines[:2] + [line for line in lines if ",isolation," in line]))
    assert lines[0] == "# Generated by hustle/report.py from the run of commit abc1234; edit the study, not this file."
    assert lines[1].startswith("cell,bench,corner,figure,")
    assert "LS_CM_X1,isolation,ss,a_high_length_us,us,extracted,200.0,," in lines
    assert "LS_DCVSL_X1,isolation,tt,a_high_h_level,,extracted,1.0,," in lines
    assert "LS_DCVSL_X1,isolation,ss,vddh_nw,nW,extracted,0.29,," in lines
    assert "LS_CM_X1,isolation,tt,vddh_nw,nW,extracted,0.002,," in lines
    isolation = [line for line in lines if ",isolation," in line]
    assert len(isolation) == 3 * 2 * 2 * 3 + 3 * 2


def test_missing_isolation_power_fails(tmp_path):
    data = with_powers(fixture())
    del rows(data)["spec.isolation_ls_cm_x1_vddh_ss"]
    with pytest.raises(ReportError, match="lacks the isolation power rows spec.isolation_ls_cm_x1_vddh_ss$"):
        report.vddh_off(report.load_report(write(tmp_path, data)))
