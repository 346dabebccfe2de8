"""Routed block."""

import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from hustle import build, characterize, docs, kit, lef, liberty, library, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block"
FLOW = ROOT / "block/flow.tcl"
POWER = ROOT / "block/hustle_power.tcl"
SETTINGS = ("BLOCK_DESIGN", "BLOCK_ROWS", "BLOCK_UTILISATION", "BLOCK_DENSITY", "BLOCK_SEED")


class BlockError(Exception):
    pass


def library_cells(config=ROOT / "signoff/hustle.toml"):
    return tomllib.loads(Path(config).read_text())["library"]["cells"]


def cells_in_block(netlist, flow):
    """Cells that the block's netlist instantiates and the flow places (TAP and the fillers)."""
    named = set(re.findall(r"(?m)^\s*(\w+)\s+\w+\s*\(", Path(netlist).read_text())) - {"module"}
    text = Path(flow).read_text()
    tap = re.search(r"(?m)^set tap_master (\w+)$", text)
    fillers = re.search(r"(?m)^set fillers \{([\w ]+)\}$", text)
    if not tap or not fillers:
        raise BlockError(f"{flow} names no tap_master or fillers")
    return named | {tap[1]} | set(fillers[1].split())


def missing_cells(cells, netlist, flow):
    return [cell for cell in cells if cell not in cells_in_block(netlist, flow)]


# every row cell in the block

def test_every_library_cell_is_in_the_block():
    missing = missing_cells(library_cells(), ROOT / "block/hustle_block.v", FLOW)
    print(f"library cells missing from the block: {missing}")
    assert missing == []


def test_a_cell_left_out_of_the_netlist_is_found():
    missing = missing_cells(library_cells(), CASES / "lanes_without_buffer.v", FLOW)
    assert missing == ["BUF_HV_X1"]


def test_a_library_cell_unknown_to_the_block_is_found():
    missing = missing_cells(library_cells() + ["NOCELL_X1"], ROOT / "block/hustle_block.v", FLOW)
    assert missing == ["NOCELL_X1"]


def test_a_flow_without_fillers_fails(tmp_path):
    flow = tmp_path / "flow.tcl"
    flow.write_text(FLOW.read_text().replace("set fillers {FILL3 FILL}", "set fillers FILL3"))
    with pytest.raises(BlockError, match="names no tap_master or fillers"):
        cells_in_block(ROOT / "block/hustle_block.v", flow)


# the flow's own checks

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """LEF of every cell as built now, for the flow to read."""
    folder = tmp_path_factory.mktemp("lef")
    (folder / "hustle_site.lef").write_text(lef.HEADER + lef.site() + "END LIBRARY\n")
    for cell in library.CELLS:
        gds = folder / f"{cell.name}.gds"
        build.build(cell.name).write_gds(gds)
        (folder / f"{cell.name}.lef").write_text(lef.HEADER + lef.abstract(gds, cell) + "END LIBRARY\n")
    return folder


def run_flow(flow, lef_folder, out, netlist=ROOT / "block/hustle_block.v", sdc=ROOT / "block/hustle_block.sdc",
             **settings):
    """Run the flow with the given settings and the defaults of every other; returns its exit code and log."""
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not installed")
    environment = {name: value for name, value in os.environ.items() if name not in SETTINGS}
    environment.update(BLOCK_LEF=str(lef_folder), BLOCK_OUT=str(out), BLOCK_NETLIST=str(netlist), BLOCK_SDC=str(sdc),
                       BLOCK_LIB=str(ROOT / "lib/hustle_tt.lib"), **settings)
    print(f"running {flow.name} into {out}", flush=True)
    try:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(flow)], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BlockError("openroad ran over 300 s") from None
    log = done.stdout + done.stderr
    print("\n".join(line for line in log.split("\n") if line.startswith("block:") or "DPL-0007" in line))
    return done.returncode, log


def patched_flow(folder, patch):
    copy = folder / "block"
    copy.mkdir(parents=True)
    shutil.copy(FLOW, copy / "flow.tcl")
    shutil.copy(POWER, copy / POWER.name)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BlockError(f"{patch.name} does not apply: {done.stdout}{done.stderr}")
    return copy / "flow.tcl"


def test_clean_flow_routes_and_writes_its_figures(tmp_path, views):
    code, log = run_flow(FLOW, views, tmp_path)
    assert code == 0
    figures, cells = docs.read_block_figures(tmp_path / "hustle_block.figures")
    assert figures["violations"] == [0.0]
    assert sorted(cells) == sorted(cell.name for cell in library.CELLS)
    docs.check_block_cells(tmp_path / "hustle_block.figures", cells)


@pytest.mark.parametrize("patch, says", [
    ("one_site_gap.patch", "DPL-0007"),
    ("two_site_hole.patch", "block: FAIL ROW_"),
    ("strap_off_tap.patch", "block: FAIL the VDD strap at"),
    ("missing_tap.patch", "block: FAIL TAP columns are found at"),
    ("no_row_wires.patch", "block: FAIL before placement, check_power_grid finds VDDH unconnected"),
    ("flipped_cell.patch", "block: FAIL after placement, check_power_grid finds VSS unconnected"),
    ("grid_check_of_vss.patch", "block: FAIL before placement, check_power_grid does not say that every shape of VDD"),
])
def test_flow_stops_on_a_planted_fault(tmp_path, views, patch, says):
    code, log = run_flow(patched_flow(tmp_path, CASES / patch), views, tmp_path / "out")
    assert code != 0
    assert says in log
    assert not (tmp_path / "out/hustle_block.odb").exists()


def test_flow_stops_on_wires_over_the_antenna_ratios(tmp_path, views):
    # Shrink every gate that the LEF gives to a thousandth, so that any routed input wire is over the ratio.
    small = tmp_path / "lef"
    shutil.copytree(views, small)
    for path in small.glob("*.lef"):
        text = path.read_text()
        shrunk = re.sub(r"ANTENNAGATEAREA ([0-9.]+)", lambda found: f"ANTENNAGATEAREA {float(found[1]) / 1000:.7f}",
                        text)
        path.write_text(shrunk)
    code, log = run_flow(FLOW, small, tmp_path / "out")
    assert code != 0
    assert re.search(r"block: FAIL check_antennas found [1-9][0-9]* nets over the antenna ratios", log)
    assert not (tmp_path / "out/hustle_block.odb").exists()


def test_clean_flow_checks_its_antennas(tmp_path, views):
    code, log = run_flow(FLOW, views, tmp_path)
    assert code == 0
    assert "block: check_antennas found no net over the antenna ratios" in log
    assert "[INFO ANT-0002] Found 0 net violations." in log


def test_block_doc_stops_when_a_cell_is_not_placed(tmp_path, views, capsys):
    code, log = run_flow(FLOW, views, tmp_path, CASES / "lanes_without_buffer.v")
    assert code == 0
    figures = tmp_path / "hustle_block.figures"
    assert docs.main(["--out", str(tmp_path / "doc"), "--block", str(figures)]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert f"block: {figures}: BUF_HV_X1 is in the library but not in the block" in printed
    assert not (tmp_path / "doc/block.rst").exists()


@pytest.mark.parametrize("name, value", [
    ("BLOCK_ROWS", "six"), ("BLOCK_ROWS", "0"), ("BLOCK_ROWS", "2.5"),
    ("BLOCK_UTILISATION", "0"), ("BLOCK_UTILISATION", "1"), ("BLOCK_UTILISATION", "half"),
    ("BLOCK_DENSITY", "0"), ("BLOCK_DENSITY", "1"), ("BLOCK_DENSITY", "-0.5"),
    ("BLOCK_SEED", "-1"), ("BLOCK_SEED", "seven"),
])
def test_flow_refuses_a_garbled_setting(tmp_path, views, name, value):
    code, log = run_flow(FLOW, views, tmp_path, **{name: value})
    assert code != 0
    assert f"block: FAIL {name} is {value}, not" in log


@pytest.mark.parametrize("name, value", [
    ("BLOCK_ROWS", "1"), ("BLOCK_UTILISATION", "0.01"), ("BLOCK_UTILISATION", "0.99"), ("BLOCK_DENSITY", "0.99"),
    ("BLOCK_SEED", "0"),
])
def test_flow_takes_a_setting_just_inside_its_range(tmp_path, name, value):
    code, log = run_flow(FLOW, tmp_path / "nothing", tmp_path, **{name: value})
    assert code != 0
    assert "block: FAIL" not in log and "block: reading LEF" in log


# a user's block

USER_CELLS = {"INV_LV_X1": 48, "LS_DCVSL_X1": 6, "LS_CM_X1": 6}


def test_user_block_routes_at_65_percent(tmp_path, views):
    started = time.monotonic()
    code, log = run_flow(FLOW, views, tmp_path, CASES / "user_lanes.v", CASES / "user_lanes.sdc",
                         BLOCK_DESIGN="user_lanes", BLOCK_ROWS="6", BLOCK_UTILISATION="0.65", BLOCK_DENSITY="0.70")
    took = time.monotonic() - started
    assert code == 0
    figures, cells = docs.read_block_figures(tmp_path / "user_lanes.figures")
    width, height = figures["core_um"]
    print(f"user_lanes: core {width:.2f} x {height:.2f} um in {int(figures['rows'][0])} rows, "
          f"utilisation {figures['utilisation_pct'][0]:.1f} %, wire length {figures['wire_length_um'][0]:g} um, "
          f"{int(figures['vias'][0])} vias, {int(figures['violations'][0])} violations, {took:.1f} s")
    assert figures["violations"] == [0.0]
    assert 63.0 <= figures["utilisation_pct"][0] <= 67.0
    for net in ("VSS", "VDD", "VDDH"):
        assert log.count(f"All shapes on net {net} are connected.") == 2
    assert "block: every site of every row is covered" in log
    assert {cell: count for cell, count in cells.items() if cell in USER_CELLS} == USER_CELLS
    assert set(cells) - set(USER_CELLS) == {"TAP", "FILL", "FILL3"}
    with pytest.raises(docs.FiguresError,
                       match="LS_BOOST_X1, ISO_AND_X1, BUF_HV_X1 are in the library but not in the block"):
        docs.check_block_cells(tmp_path / "user_lanes.figures", cells)


def test_power_procedures_refuse_missing_inputs(views):
    code, log = run_script(["openroad", "-exit", "-no_init", "-threads", "1"], CASES / "power_inputs.tcl",
                           {"HUSTLE_POWER": str(POWER), "BLOCK_LEF": str(views), "BLOCK_NETLIST": str(NETLIST)},
                           "on missing inputs")
    answers = [line for line in log.split("\n") if line.startswith(("refused:", "accepted:"))]
    print("\n".join(answers))
    assert code == 0
    assert answers == [
        "refused: the block has no rows",
        "refused: no TAP column stands at the same x in every row",
        "accepted: hustle::tap_columns TAP",
        "refused: the block has no net VSS, so global_connect has not run",
        "refused: no TAP column is given for the straps",
        "refused: ROW_TURNED is flipped R180, where rows are R0 or MX",
        "refused: the block has no strap shapes",
    ]


def test_flow_without_its_views_fails(tmp_path):
    code, log = run_flow(FLOW, tmp_path / "nothing", tmp_path)
    assert code != 0


# straps beside LS_BOOST_X1

BESIDE_TAP = CASES / "boost_beside_tap.tcl"
PAIRS = CASES / "clearance_pairs.tcl"
STRAP_ONTO_BOOST = ROOT / "tests/faults/strap_onto_boost.patch"
OPENROAD = ["openroad", "-exit", "-no_init", "-threads", "1"]


def kit_spaces():
    """{layer: [(width, space)]} in um from the kit's rules, with the wide-line classes of each metal."""
    rule = rules.get()

    def metal(prefix):
        return [(0.0, rule[f"{prefix}.b"]), (rule[f"{prefix}.e_w"], rule[f"{prefix}.e"]),
                (rule[f"{prefix}.f_w"], rule[f"{prefix}.f"])]

    return {"Metal1": metal("M1"), **{f"Metal{n}": metal("Mn") for n in range(2, 6)},
            "TopMetal1": [(0.0, rule["TM1.b"])], "Via1": [(0.0, rule["V1.b"])],
            **{f"Via{n}": [(0.0, rule["Vn.b"])] for n in range(2, 5)}, "TopVia1": [(0.0, rule["TV1.b"])]}


def tcl_list(items):
    return " ".join(f"{{{item}}}" for item in items)


def tcl_spaces(spaces):
    return " ".join(f"{layer} {{{tcl_list(f'{width} {space}' for width, space in classes)}}}"
                    for layer, classes in spaces.items())


def macro_width(lef_path):
    return float(re.search(r"SIZE ([0-9.]+) BY", Path(lef_path).read_text())[1])


@pytest.fixture(scope="module")
def placed(tmp_path_factory, views):
    """The placed database of a block flow run in its own folder."""
    folder = tmp_path_factory.mktemp("placed")
    code, log = run_flow(FLOW, views, folder)
    if code != 0:
        raise BlockError(f"the block flow failed in {folder}")
    return folder / "hustle_block_placed.odb"


def run_beside(placed_db, power=POWER, spaces=None):
    """Place LS_BOOST_X1 beside a TAP column in a copy of the block, draw the grid and check it."""
    environment = {"HUSTLE_POWER": str(power), "BLOCK_PLACED": str(placed_db),
                   "HUSTLE_SPACES": tcl_spaces(kit_spaces()) if spaces is None else spaces}
    code, log = run_script(OPENROAD, BESIDE_TAP, environment, f"on {placed_db} with {power}")
    lines = [line for line in log.split("\n") if line.startswith(("beside:", "clearance:", "accepted:", "refused:"))]
    print("\n".join(lines))
    return code, lines


def nearest(lines, net, layer):
    """(gap, space) in um of a net's strap shapes on a layer, from the check's report."""
    line = next(line for line in lines if line.startswith(f"clearance: {net} on {layer},"))
    found = re.search(r"nearest ([0-9.]+) um from LS_BOOST_X1 \S+, asks ([0-9.]+) um$", line)
    if not found:
        raise BlockError(f"cannot read {line!r}")
    return float(found[1]), float(found[2])


def test_straps_keep_clear_of_a_boost_beside_a_tap(placed, views):
    code, lines = run_beside(placed)
    assert code == 0
    column = float(re.search(r"TAP column at ([0-9.]+) um", lines[0])[1])
    placements = [line.split() for line in lines if line.startswith("beside: boost_")]
    assert sorted(words[2] for words in placements) == sorted(["R0", "MX", "MY", "R180"] * 2)
    assert {(words[10], float(words[8 if words[10] == "left" else 6])) for words in placements} == {
        ("left", column), ("right", round(column + macro_width(views / "TAP.lef"), 2))}
    assert "accepted: hustle::check_clearance" in lines and "accepted: hustle::check_straps" in lines
    rule = rules.get()
    for net, space in (("VDDH", rule["Mn.e"]), ("VDD", rule["Mn.b"]), ("VSS", rule["Mn.b"])):
        gap, asked = nearest(lines, net, "Metal4")
        assert asked == pytest.approx(space) and gap >= asked
        for layer in ("Metal2", "Metal3"):
            gap, asked = nearest(lines, net, layer)
            assert asked == pytest.approx(rule["Mn.b"]) and gap >= asked


def test_clearance_catches_a_strap_moved_onto_the_boost(tmp_path, placed):
    code, lines = run_beside(placed, patched_copy(tmp_path, POWER, STRAP_ONTO_BOOST))
    assert code == 0 and "accepted: hustle::check_clearance" not in lines
    refused = [line for line in lines if line.startswith("refused: the VDDH strap's Metal4 shape")]
    assert refused and re.search(r"(overlaps it|is [0-9.]+ um from it) on Metal4, .*an obstruction of LS_BOOST_X1 "
                                 r"boost_ROW_\d_right$", refused[0])


def strap_moved(folder, net, right):
    """A copy of the grid procedures with one strap's right side moved to right um from its TAP column's left."""
    text = POWER.read_text()
    found = re.search(rf" {net} \{{([0-9.]+) ([0-9.]+)\}}", text)
    if not found:
        raise BlockError(f"{POWER} gives no {net} strap")
    copy = folder / POWER.name
    copy.write_text(text.replace(found[0], f" {net} {{{right - float(found[2]) / 2:.3f} {found[2]}}}"))
    return copy


@pytest.mark.parametrize("past, clear", [(0.0, True), (0.005, False)])
def test_clearance_stops_a_strap_just_past_the_tap(tmp_path, placed, views, past, clear):
    power = strap_moved(tmp_path, "VDD", macro_width(views / "TAP.lef") + past)
    code, lines = run_beside(placed, power)
    assert code == 0
    if clear:
        assert "accepted: hustle::check_clearance" in lines
    else:
        assert any(re.match(r"refused: the VDD strap's Metal4 shape at [0-9.]+ to [0-9.]+ um overlaps ", line)
                   for line in lines)


@pytest.mark.parametrize("spaces, says", [
    (lambda spaces: {layer: classes for layer, classes in spaces.items() if layer != "Metal4"},
     "refused: no space is given for Metal4"),
    (lambda spaces: {layer: classes for layer, classes in spaces.items() if layer != "TopMetal1"},
     "refused: no space is given for TopMetal1"),
    (lambda spaces: {**spaces, "Metal4": [(0, "wide")]}, "refused: the spaces of Metal4 are"),
], ids=["no Metal4", "no TopMetal1", "garbled Metal4"])
def test_clearance_refuses_missing_or_garbled_spaces(placed, spaces, says):
    code, lines = run_beside(placed, spaces=tcl_spaces(spaces(kit_spaces())))
    assert code == 0 and "accepted: hustle::check_clearance" not in lines
    assert any(line.startswith(says) for line in lines)


def test_clearance_without_a_placed_block_fails(tmp_path):
    code, lines = run_beside(tmp_path / "absent.odb")
    assert code != 0 and not any(line.startswith("accepted:") for line in lines)


def pair_cases():
    """(label, spaces, first, second, says) of shape pairs on Metal4 near each limit of the kit's rules."""
    rule = rules.get()
    spaces = kit_spaces()
    narrow, wide, very_wide = rule["Mn.b"], rule["Mn.e"], rule["Mn.f"]
    wide_width, very_wide_width = rule["Mn.e_w"], rule["Mn.f_w"]
    strap, pad = 0.72, 0.38

    def beside(width, gap, other_width=pad, first=True):
        shapes = [("Metal4", 0, 0, width, 10), ("Metal4", width + gap, 4, width + gap + other_width, 4 + other_width)]
        return shapes if first else shapes[::-1]

    def corner(step):
        return [("Metal4", 0, 0, 0.24, 10), ("Metal4", 0.24 + step, 10 + step, 0.24 + step + pad, 10 + step + pad)]

    diagonal = narrow / 2 ** 0.5
    return [
        ("wide strap at the wide space", spaces, *beside(strap, wide), "clear"),
        ("wide strap just inside the wide space", spaces, *beside(strap, wide - 0.005), f"asks {wide:.3f} um"),
        ("wide strap second at the wide space", spaces, *beside(strap, wide, first=False), "clear"),
        ("wide strap second just inside", spaces, *beside(strap, wide - 0.005, first=False), f"asks {wide:.3f} um"),
        ("narrow strap at the narrow space", spaces, *beside(0.24, narrow), "clear"),
        ("narrow strap just inside the narrow space", spaces, *beside(0.24, narrow - 0.005), f"asks {narrow:.3f} um"),
        ("narrow pair inside the wide space", spaces, *beside(0.24, wide - 0.005), "clear"),
        ("pad at the wide width", spaces, *beside(0.24, wide - 0.005, wide_width), "clear"),
        ("pad just past the wide width", spaces, *beside(0.24, wide - 0.005, wide_width + 0.005),
         f"asks {wide:.3f} um"),
        ("plate at the widest width", spaces, *beside(0.24, very_wide - 0.005, very_wide_width), "clear"),
        ("plate just past the widest width", spaces, *beside(0.24, very_wide - 0.005, very_wide_width + 0.005),
         f"asks {very_wide:.3f} um"),
        ("corner at the narrow space", spaces, *corner(round(diagonal + 0.0005, 3)), "clear"),
        ("corner just inside the narrow space", spaces, *corner(round(diagonal - 0.0005, 3)), f"asks {narrow:.3f} um"),
        ("touching", spaces, *beside(0.24, 0), "is 0.000 um"),
        ("overlapping", spaces, *beside(0.24, -0.1), "overlaps it on Metal4"),
        ("no Metal4", {"Metal3": spaces["Metal3"]}, *beside(0.24, 1), "no space is given for Metal4"),
        ("garbled Metal4", {"Metal4": [(0, "wide")]}, *beside(0.24, 1), "the spaces of Metal4 are"),
        ("falling classes", {"Metal4": spaces["Metal4"][::-1]}, *beside(0.24, 1), "the spaces of Metal4 are"),
        ("negative space", {"Metal4": [(0, -narrow)]}, *beside(0.24, 1), "the spaces of Metal4 are"),
    ]


@pytest.fixture(scope="module")
def pair_answers():
    cases = pair_cases()
    text = " ".join("{" + tcl_list([label, tcl_spaces(spaces), " ".join(map(str, first)), " ".join(map(str, second))])
                    + "}" for label, spaces, first, second, _ in cases)
    code, log = run_script(OPENROAD, PAIRS, {"HUSTLE_POWER": str(POWER), "HUSTLE_PAIRS": text}, "on pairs of shapes")
    if code != 0:
        raise BlockError(f"clearance_pairs.tcl failed: {log}")
    return dict(line.split(": ", 1) for line in log.split("\n") if line.split(": ", 1)[0] in
                {label for label, *_ in cases})


@pytest.mark.parametrize("label, says", [(case[0], case[-1]) for case in pair_cases()])
def test_clearance_of_a_pair(pair_answers, label, says):
    answer = pair_answers[label]
    print(f"{label}: {answer}")
    if says == "clear":
        assert answer.startswith("clear at ")
    else:
        assert answer.startswith("refused: ") and says in answer


# block figures

def test_figures_are_read(tmp_path):
    path = tmp_path / "figures"
    path.write_text("core_um 41.28 55.44\nrows 6\ncore_area_um2 2288.56\nutilisation_pct 49.6\n"
                    "wire_length_um 553\nvias 118\nviolations 0\ncell TAP 18\n")
    figures, cells = docs.read_block_figures(path)
    assert figures["core_um"] == [41.28, 55.44] and cells == {"TAP": 18}
    timings = [docs.read_block_timing(CASES / f"timing_{corner}") for corner in ("tt", "ss")]
    powers = [docs.read_block_power(CASES / f"power_{corner}") for corner in ("tt", "ss")]
    assert "41.28 x 55.44 um in 6 rows" in docs.block_rst(figures, cells, timings, powers)


@pytest.mark.parametrize("text, says", [
    ("rows 6\n", "gives no core_um"),
    ("core_um 41.28 55.44\nrows six\n", "cannot read"),
    ("core_um 41.28 55.44\nrows 6\nrows 7\n", "cannot read"),
    ("speed 3\n", "cannot read"),
])
def test_odd_figures_fail(tmp_path, text, says):
    path = tmp_path / "figures"
    path.write_text(text)
    with pytest.raises(docs.FiguresError, match=says):
        docs.read_block_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(docs.FiguresError, match="cannot read"):
        docs.read_block_figures(tmp_path / "absent")


# timing figures

def test_timing_figures_are_read():
    timing = docs.read_block_timing(CASES / "timing_tt")
    print(f"corner {timing.corner}, lanes {timing.lanes}")
    assert timing.corner == "tt" and timing.lanes[1] == {"rise": 0.7818, "fall": 0.8232}
    assert [stage.pin for stage in timing.paths[(0, "fall")]] == ["a[0]", "invert_0/Y", "x[0]"]
    assert timing.paths[(0, "rise")][1].load is None and timing.paths[(0, "rise")][2].load == 0.0137


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("change, says", [
    (lambda text: replaced(text, "corner tt\n", ""), "names no corner"),
    (lambda text: replaced(text, "lane 1 rise 0.7818", "lane 1 rise fast"), "cannot read"),
    (lambda text: replaced(text, "stage x[1] out rise 0.7818 0.7818 0.0845 -", "stage x[1] out rise 0.7818"),
     "cannot read"),
    (lambda text: replaced(text, "lane 0 rise", "lane 0 up"), "cannot read"),
    (lambda text: "stage a[0] in fall 0 0 0.05 0.0048\n" + text, "cannot read"),
    (lambda text: replaced(text, "lane 1 rise", "lane 2 rise"), "not from 0 without a gap"),
    (lambda text: text + "lane 0 rise 0.1 fall 0.1\n", "cannot read"),
    (lambda text: text.split("path 1 fall")[0], "no stages for lane 1 to a fall"),
    (lambda text: text.split("path 0 rise")[0], "no stages for lane 0 to a rise"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("lane")), "gives no lanes"),
    (lambda text: text + "path 2 rise\nstage a[2] in fall 0 0 0.05 0.0048\n", "which it does not list"),
    (lambda text: replaced(text, "lane 1 rise 0.7818", "lane 1 rise 0.7819"), "but its stages end at"),
    (lambda text: replaced(text, "lane 1 rise 0.7818", "lane 1 rise 0.7817"), "but its stages end at"),
])
def test_odd_timing_figures_fail(tmp_path, change, says):
    path = tmp_path / "hustle_block.timing_tt"
    path.write_text(change((CASES / "timing_tt").read_text()))
    with pytest.raises(docs.FiguresError, match=says) as caught:
        docs.read_block_timing(path)
    print(f"refused: {caught.value}")


def test_missing_timing_figures_fail(tmp_path):
    with pytest.raises(docs.FiguresError, match="cannot read the block timing") as caught:
        docs.read_block_timing(tmp_path / "hustle_block.timing_tt")
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("lanes, worst", [
    ({0: {"rise": 0.70, "fall": 0.80}, 1: {"rise": 0.90, "fall": 0.60}}, (1, "rise")),
    ({0: {"rise": 0.90, "fall": 0.60}, 1: {"rise": 0.70, "fall": 0.80}}, (0, "rise")),
    ({0: {"rise": 0.70, "fall": 0.81}, 1: {"rise": 0.80, "fall": 0.60}}, (0, "fall")),
    ({0: {"rise": 0.80, "fall": 0.60}, 1: {"rise": 0.70, "fall": 0.81}}, (1, "fall")),
    ({0: {"rise": 0.80, "fall": 0.60}, 1: {"rise": 0.80, "fall": 0.70}}, (0, "rise")),
])
def test_worst_lane_is_the_slowest(lanes, worst):
    found = docs.worst_lane(lanes)
    print(f"worst of {lanes}: lane {found[0]} to a {found[1]}")
    assert found == worst


FIGURES_TEXT = ("core_um 41.28 55.44\nrows 6\ncore_area_um2 2288.56\nutilisation_pct 49.6\n"
                "wire_length_um 553\nvias 118\nviolations 0\ncell BUF_HV_X1 8\ncell FILL 34\ncell FILL3 120\n"
                "cell INV_LV_X1 8\ncell ISO_AND_X1 8\ncell LS_BOOST_X1 2\ncell LS_CM_X1 3\ncell LS_DCVSL_X1 3\n"
                "cell TAP 18\n")


def test_every_cell_of_the_block_is_found(tmp_path):
    (tmp_path / "figures").write_text(FIGURES_TEXT)
    figures, cells = docs.read_block_figures(tmp_path / "figures")
    docs.check_block_cells(tmp_path / "figures", cells)
    print(f"cells placed: {cells}")


@pytest.mark.parametrize("change, says", [
    (lambda text: replaced(text, "cell BUF_HV_X1 8\n", ""), "BUF_HV_X1 is in the library but not in the block"),
    (lambda text: replaced(text, "cell TAP 18\n", ""), "TAP is in the library but not in the block"),
    (lambda text: replaced(replaced(text, "cell FILL 34\n", ""), "cell ISO_AND_X1 8\n", ""),
     "ISO_AND_X1, FILL are in the library but not in the block"),
    (lambda text: text + "cell NOCELL_X1 2\n", "places NOCELL_X1, which the library does not hold"),
])
def test_a_cell_missing_from_the_block_figures_fails(tmp_path, change, says):
    path = tmp_path / "hustle_block.figures"
    path.write_text(change(FIGURES_TEXT))
    figures, cells = docs.read_block_figures(path)
    with pytest.raises(docs.FiguresError, match=says) as caught:
        docs.check_block_cells(path, cells)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("change", [
    lambda text: replaced(text, "cell TAP 18", "cell TAP 0"),
    lambda text: replaced(text, "cell TAP 18", "cell TAP -18"),
    lambda text: replaced(text, "cell TAP 18", "cell TAP many"),
    lambda text: text + "cell TAP 18\n",
], ids=["none", "negative", "in words", "twice"])
def test_odd_cell_counts_fail(tmp_path, change):
    path = tmp_path / "hustle_block.figures"
    path.write_text(change(FIGURES_TEXT))
    with pytest.raises(docs.FiguresError, match="cannot read") as caught:
        docs.read_block_figures(path)
    print(f"refused: {caught.value}")


def test_block_doc_gives_each_corner_worst_path(tmp_path):
    (tmp_path / "figures").write_text(FIGURES_TEXT)
    figures, cells = docs.read_block_figures(tmp_path / "figures")
    timings = [docs.read_block_timing(CASES / f"timing_{corner}") for corner in ("tt", "ss")]
    powers = [docs.read_block_power(CASES / f"power_{corner}") for corner in ("tt", "ss")]
    text = docs.block_rst(figures, cells, timings, powers)
    print("\n".join(line for line in text.split("\n") if "slowest lane" in line))
    assert "At tt the slowest lane is lane 1, with 823.2 ps to a fall at ``x[1]``." in text
    assert "At ss the slowest lane is lane 0, with 1550.4 ps to a rise at ``x[0]``." in text
    rows = [line.split() for line in text.split("\n")]
    assert ["1", "LS_CM_X1", "781.8", "823.2", "1366.9", "1402.5"] in rows
    assert ["shift_1/X", "LS_CM_X1", "fall", "433.5", "491.5", "95.5", "8.9"] in rows
    assert ["invert_1/Y", "INV_LV_X1", "fall", "58.0", "58.0", "44.7", "13.3"] in rows


def test_block_doc_with_corners_of_other_lanes_fails(tmp_path):
    path = tmp_path / "hustle_block.timing_ss"
    text = (CASES / "timing_ss").read_text().split("path 1 rise")[0]
    path.write_text(replaced(text, "lane 1 rise 1.3669 fall 1.4025\n", ""))
    timings = [docs.read_block_timing(CASES / "timing_tt"), docs.read_block_timing(path)]
    with pytest.raises(docs.FiguresError, match="time different lanes") as caught:
        docs.timing_rst(timings)
    print(f"refused: {caught.value}")


def test_block_doc_reads_the_timing_beside_the_figures(tmp_path):
    (tmp_path / "hustle_block.figures").write_text(FIGURES_TEXT)
    for corner in ("tt", "ss"):
        shutil.copy(CASES / f"timing_{corner}", tmp_path / f"hustle_block.timing_{corner}")
        shutil.copy(CASES / f"power_{corner}", tmp_path / f"hustle_block.power_{corner}")
    assert docs.main(["--out", str(tmp_path / "doc"), "--block", str(tmp_path / "hustle_block.figures")]) == 0
    text = (tmp_path / "doc/block.rst").read_text()
    print("\n".join(line for line in text.split("\n") if "slowest lane" in line or line.startswith("ss  ")))
    assert "At ss the slowest lane is lane 0" in text
    assert ["ss", "block", "32", "36.04", "18.96", "7.274", "55.00"] in [line.split() for line in text.split("\n")]


@pytest.mark.parametrize("timing_ss, says", [
    (None, "cannot read the block timing"),
    ("timing_tt", "hustle_block.timing_ss names corner tt"),
])
def test_block_doc_without_its_timing_fails(tmp_path, capsys, timing_ss, says):
    (tmp_path / "hustle_block.figures").write_text(FIGURES_TEXT)
    shutil.copy(CASES / "timing_tt", tmp_path / "hustle_block.timing_tt")
    if timing_ss:
        shutil.copy(CASES / timing_ss, tmp_path / "hustle_block.timing_ss")
    for corner in ("tt", "ss"):
        shutil.copy(CASES / f"power_{corner}", tmp_path / f"hustle_block.power_{corner}")
    assert docs.main(["--out", str(tmp_path / "doc"), "--block", str(tmp_path / "hustle_block.figures")]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert says in printed and not (tmp_path / "doc/block.rst").exists()


# power figures

def test_power_figures_are_read():
    power = docs.read_block_power(CASES / "power_tt")
    print(f"corner {power.corner}, activity {power.activity}, {len(power.instances)} instances, total {power.total}")
    assert (power.corner, power.activity, power.period, power.rate) == ("tt", 0.2, 10.0, 2e7)
    assert power.held == {"iso": 0} and len(power.instances) == 32
    assert power.instances["shift_0"] == ("LS_DCVSL_X1", docs.Power(2.8277e-06, 7.1512e-07, 5.1264e-11, 3.5429e-06))
    assert power.total == docs.Power(4.1415e-05, 2.3242e-05, 8.6103e-10, 6.4658e-05)


@pytest.mark.parametrize("change, says", [
    (lambda text: replaced(text, "corner tt\n", ""), "gives no corner"),
    (lambda text: replaced(text, "activity 0.2 period 10.0000 rate 2.0000e+07\n", ""), "gives no activity"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("instance")),
     "gives no instances"),
    (lambda text: text.split("total")[0], "gives no total"),
    (lambda text: replaced(text, "rate 2.0000e+07", "rate fast"), "cannot read"),
    (lambda text: replaced(text, "period 10.0000", "period 0"), "cannot read"),
    (lambda text: replaced(text, "rate 2.0000e+07", "rate 1.0000e+07"), "is not 1e\\+07 transitions a second"),
    (lambda text: replaced(text, "held iso 0", "held iso low"), "cannot read"),
    (lambda text: text + "held iso 1\n", "cannot read"),
    (lambda text: replaced(text, "LS_DCVSL_X1 2.8277e-06", "LS_DCVSL_X1 2.8277e-O6"), "cannot read"),
    (lambda text: replaced(text, " 5.1264e-11 3.5429e-06", " 3.5429e-06"), "cannot read"),
    (lambda text: text + "instance shift_0 LS_DCVSL_X1 0 0 0 0\n", "cannot read"),
    (lambda text: text + "total 0 0 0 0\n", "cannot read"),
    (lambda text: text + "speed 3\n", "cannot read"),
    (lambda text: replaced(text, "5.1264e-11 3.5429e-06", "5.1264e-11 3.5529e-06"), "power of shift_0 does not add"),
    (lambda text: replaced(text, "total 4.1415e-05", "total 4.1460e-05"), "internal power adds up to"),
    (lambda text: replaced(text, "total 4.1415e-05", "total 4.1370e-05"), "internal power adds up to"),
    (lambda text: replaced(text, "8.6103e-10 6.4658e-05", "8.6276e-10 6.4658e-05"), "leakage power adds up to"),
], ids=["no corner", "no activity", "no instances", "no total", "garbled rate", "no period", "other rate",
        "held in words", "held twice", "garbled power", "short instance", "instance twice", "total twice",
        "unknown line", "instance sum", "total above", "total below", "leakage total"])
def test_odd_power_figures_fail(tmp_path, change, says):
    path = tmp_path / "hustle_block.power_tt"
    path.write_text(change((CASES / "power_tt").read_text()))
    with pytest.raises(docs.FiguresError, match=says) as caught:
        docs.read_block_power(path)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("total", ["4.1456e-05", "4.1374e-05"])
def test_power_figures_within_rounding_are_read(tmp_path, total):
    path = tmp_path / "hustle_block.power_tt"
    path.write_text(replaced((CASES / "power_tt").read_text(), "total 4.1415e-05", f"total {total}"))
    power = docs.read_block_power(path)
    print(f"internal {power.total.internal} W read against 4.1415e-05 W in the instances")


def test_missing_power_figures_fail(tmp_path):
    with pytest.raises(docs.FiguresError, match="cannot read the block power") as caught:
        docs.read_block_power(tmp_path / "hustle_block.power_tt")
    print(f"refused: {caught.value}")


def test_block_doc_gives_power_per_cell():
    powers = [docs.read_block_power(CASES / f"power_{corner}") for corner in ("tt", "ss")]
    text = "\n".join(docs.power_rst(powers))
    rows = [line.split() for line in text.split("\n")]
    print("\n".join(line for line in text.split("\n") if line.startswith(("tt ", "ss "))))
    assert ["tt", "LS_DCVSL_X1", "4", "11.29", "3.48", "0.205", "14.77"] in rows
    assert ["tt", "INV_LV_X1", "8", "0.26", "1.40", "0.436", "1.66"] in rows
    assert ["tt", "block", "32", "41.41", "23.24", "0.861", "64.66"] in rows
    assert ["ss", "BUF_HV_X1", "8", "7.58", "8.96", "0.834", "16.55"] in rows
    assert "activity of 0.2 transitions a clock period" in text and "20 million" in text


@pytest.mark.parametrize("change, says", [
    (lambda text: replaced(text, "activity 0.2", "activity 0.1").replace("rate 2.0000e+07", "rate 1.0000e+07"),
     "state different activities"),
    (lambda text: replaced(text, "held iso 0", "held iso 1"), "state different activities"),
])
def test_block_doc_with_unequal_power_settings_fails(tmp_path, change, says):
    path = tmp_path / "hustle_block.power_ss"
    path.write_text(change((CASES / "power_ss").read_text()))
    powers = [docs.read_block_power(CASES / "power_tt"), docs.read_block_power(path)]
    with pytest.raises(docs.FiguresError, match=says) as caught:
        docs.power_rst(powers)
    print(f"refused: {caught.value}")


def test_block_doc_without_iso_held_low_fails(tmp_path):
    powers = []
    for corner in ("tt", "ss"):
        path = tmp_path / f"hustle_block.power_{corner}"
        path.write_text(replaced((CASES / f"power_{corner}").read_text(), "held iso 0\n", ""))
        powers.append(docs.read_block_power(path))
    with pytest.raises(docs.FiguresError, match="not iso low") as caught:
        docs.power_rst(powers)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("power_ss, says", [
    (None, "cannot read the block power"),
    ("power_tt", "hustle_block.power_ss names corner tt"),
])
def test_block_doc_without_its_power_fails(tmp_path, capsys, power_ss, says):
    (tmp_path / "hustle_block.figures").write_text(FIGURES_TEXT)
    for corner in ("tt", "ss"):
        shutil.copy(CASES / f"timing_{corner}", tmp_path / f"hustle_block.timing_{corner}")
    shutil.copy(CASES / "power_tt", tmp_path / "hustle_block.power_tt")
    if power_ss:
        shutil.copy(CASES / power_ss, tmp_path / "hustle_block.power_ss")
    assert docs.main(["--out", str(tmp_path / "doc"), "--block", str(tmp_path / "hustle_block.figures")]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert says in printed and not (tmp_path / "doc/block.rst").exists()


# extraction and timing scripts

EXTRACT = ROOT / "block/extract.tcl"
TIMING = ROOT / "block/timing.tcl"
SDC = ROOT / "block/hustle_block.sdc"
NETLIST = ROOT / "block/hustle_block.v"


def setting(name, default):
    return Path(os.environ.get(name) or default)


def built(path):
    """A file that make builds; a missing one fails the test."""
    if not Path(path).is_file():
        raise BlockError(f"{path} is missing; run make first")
    return Path(path)


BLOCK_OUT = setting("BLOCK_OUT", ROOT / "build/block")
LIB_DIR = setting("BLOCK_LIB_DIR", ROOT / "build/lib")


def run_script(command, script, environment, what):
    if shutil.which(command[0]) is None:
        raise BlockError(f"{command[0]} is not installed")
    print(f"running {script.name} {what}", flush=True)
    try:
        done = subprocess.run(command + [str(script)], cwd=ROOT, env=dict(os.environ, **environment),
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{script.name} ran over 120 s") from None
    log = done.stdout + done.stderr
    print("\n".join(line for line in log.split("\n") if line.startswith(("extract:", "timing:", "Error", "Warning"))))
    return done.returncode, log


def run_extract(out):
    return run_script(["openroad", "-exit", "-no_init", "-threads", "1"], EXTRACT, {"BLOCK_OUT": str(out)}, f"in {out}")


def run_timing(out, corner="tt", sdc=SDC, lib_dir=None, script=TIMING, activity=""):
    environment = {"BLOCK_OUT": str(out), "BLOCK_CORNER": corner, "BLOCK_SDC": str(sdc),
                   "BLOCK_LIB_DIR": str(lib_dir or LIB_DIR), "BLOCK_NETLIST": str(NETLIST),
                   "BLOCK_ACTIVITY": activity}
    return run_script(["sta", "-no_init", "-exit"], script, environment, f"at {corner} in {out}")


def patched_copy(folder, source, patch):
    copy = folder / "block"
    copy.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, copy / source.name)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BlockError(f"{patch.name} does not apply: {done.stdout}{done.stderr}")
    return copy / source.name


def spef_nets(path):
    """{net: total capacitance in pF} of a SPEF file; fails on a *D_NET line it cannot read."""
    names, totals, in_map = {}, {}, False
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*NAME_MAP":
            in_map = True
            continue
        if in_map and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = words[1]
            continue
        in_map = False
        if words[0] == "*D_NET":
            try:
                totals[names.get(words[1], words[1])] = float(words[2])
            except (IndexError, ValueError):
                raise BlockError(f"{path}:{number}: cannot read {line!r}") from None
    return totals


def netlist_nets(netlist):
    text = Path(netlist).read_text()
    nets = set()
    for _, width, names in re.findall(r"(?m)^\s*(input|output|wire)\s*(?:\[(\d+):0\])?\s*([\w, ]+);", text):
        for name in names.replace(",", " ").split():
            nets.update([f"{name}[{bit}]" for bit in range(int(width) + 1)] if width else [name])
    return nets


def test_extraction_writes_every_signal_net(tmp_path):
    shutil.copy(built(BLOCK_OUT / "hustle_block.odb"), tmp_path)
    code, log = run_extract(tmp_path)
    assert code == 0
    nets = spef_nets(tmp_path / "hustle_block.spef")
    missing = sorted(netlist_nets(NETLIST) - set(nets))
    print(f"{len(nets)} nets in the SPEF, missing from it: {missing}")
    assert nets and missing == [] and all(total > 0 for total in nets.values())


def test_extraction_without_a_routed_block_fails(tmp_path):
    code, log = run_extract(tmp_path)
    assert code != 0 and "extract: FAIL" in log and "hustle_block.odb is missing" in log
    assert not (tmp_path / "hustle_block.spef").exists()


@pytest.fixture(scope="module")
def scripted(tmp_path_factory):
    """A folder in which timing.tcl has run at tt and ss on the built SPEF and Liberty."""
    folder = tmp_path_factory.mktemp("timing")
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), folder)
    for corner in ("tt", "ss"):
        code, log = run_timing(folder, corner)
        if code != 0:
            raise BlockError(f"timing.tcl failed at {corner}")
    return folder


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_timing_covers_every_lane(scripted, corner):
    timing = docs.read_block_timing(scripted / f"hustle_block.timing_{corner}")
    lanes = sorted({int(bit) for bit in re.findall(r"\ba\[(\d+)\]", NETLIST.read_text())})
    print(f"{corner}: lanes {sorted(timing.lanes)}, worst {docs.worst_lane(timing.lanes)}")
    assert timing.corner == corner and sorted(timing.lanes) == lanes
    assert (scripted / f"hustle_block.timing_{corner}.rpt").is_file()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_power_covers_every_instance(scripted, corner):
    power = docs.read_block_power(scripted / f"hustle_block.power_{corner}")
    names = set(re.findall(r"(?m)^\s*\w+\s+(\w+)\s*\(", NETLIST.read_text())) - {"hustle_block"}
    print(f"{corner}: {len(power.instances)} instances, {power.total.total * 1e6:.2f} uW in all")
    assert power.corner == corner and set(power.instances) == names and power.held == {"iso": 0}
    assert (scripted / f"hustle_block.power_{corner}.rpt").is_file()


@pytest.mark.parametrize("patch, says", [
    ("power_without_total.patch", "timing: FAIL report_power gives no total"),
    ("power_of_some_instances.patch", "timing: FAIL report_power gives 4 of 32 instances"),
])
def test_timing_stops_without_a_whole_power_report(tmp_path, patch, says):
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, script=patched_copy(tmp_path, TIMING, CASES / patch))
    assert code != 0 and says in log
    assert not (tmp_path / "hustle_block.power_tt").exists() and not (tmp_path / "hustle_block.timing_tt").exists()


def test_timing_stops_on_an_activity_that_is_no_number(tmp_path):
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, activity="often")
    assert code != 0 and "timing: FAIL the activity often is no number" in log
    assert not (tmp_path / "hustle_block.power_tt").exists()


@pytest.mark.parametrize("patch, says", [
    ("unconstrained.patch", "timing: FAIL Warning: There are 8 unconstrained endpoints"),
    ("lane_without_path.patch", "timing: FAIL lane 3 has no path"),
    ("unknown_port.patch", "timing: FAIL OpenSTA reported Warning"),
])
def test_timing_stops_on_a_planted_fault(tmp_path, patch, says):
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, sdc=patched_copy(tmp_path, SDC, CASES / patch))
    assert code != 0 and says in log
    assert not (tmp_path / "hustle_block.timing_tt").exists()


def test_timing_stops_on_a_report_line_it_cannot_read(tmp_path):
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, script=patched_copy(tmp_path, TIMING, CASES / "fanout_column.patch"))
    assert code != 0 and "timing: FAIL lane 0 rise: cannot read the report line" in log
    assert not (tmp_path / "hustle_block.timing_tt").exists()


@pytest.mark.parametrize("change, says", [
    (lambda text: text[:len(text) // 2], "syntax error"),
    (lambda text: re.sub(r"(?m)^\*D_NET (\S+) \S+", r"*D_NET \1 lots", text, count=1), "syntax error"),
    (lambda text: re.sub(r"(?s)\*D_NET .*?\*END\n", "", text, count=1), "leaves drivers unannotated"),
])
def test_timing_with_a_garbled_spef_fails(tmp_path, change, says):
    (tmp_path / "hustle_block.spef").write_text(change(built(BLOCK_OUT / "hustle_block.spef").read_text()))
    code, log = run_timing(tmp_path)
    assert code != 0 and says in log
    assert not (tmp_path / "hustle_block.timing_tt").exists()


def test_timing_without_spef_fails(tmp_path):
    code, log = run_timing(tmp_path)
    assert code != 0 and "hustle_block.spef is missing" in log


def test_timing_without_liberty_fails(tmp_path):
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, lib_dir=tmp_path / "nolib")
    assert code != 0 and "hustle_tt.lib is missing" in log


# hand check of the extracted wire capacitance

TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# OpenRCX adds vias, pin shapes and coupling to the drawn wires' area and edge capacitance, so the
# block's SPEF total lies above that estimate, by 1.35 times on the routed block
WIRE_RATIO = (1.0, 2.0)


def routing_layers(lef=TECH_LEF):
    """{layer: (width um, pF/um2, pF/um)} of each routing layer of the kit's technology LEF."""
    layers = {}
    for name, body in re.findall(r"\nLAYER (\w+)\s*\n(.*?)\nEND \1", Path(lef).read_text(), re.DOTALL):
        if not re.search(r"TYPE\s+ROUTING", body):
            continue
        try:
            layers[name] = tuple(float(re.search(pattern, body)[1]) for pattern in (
                r"\n\s*WIDTH\s+([\d.]+)\s*;", r"CPERSQDIST\s+([\d.Ee+-]+)", r"EDGECAPACITANCE\s+([\d.Ee+-]+)"))
        except TypeError:
            raise BlockError(f"{lef} gives no width or capacitance for {name}") from None
    if not layers:
        raise BlockError(f"{lef} has no routing layer")
    return layers


def drawn_wire_capacitance(def_path, layers):
    """{net: pF} of each routed net's wire segments in a DEF, by area and edge capacitance alone."""
    text = Path(def_path).read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+) ;", text)
    section = re.search(r"\nNETS \d+ ;(.*?)\nEND NETS", text, re.DOTALL)
    if not units or not section:
        raise BlockError(f"{def_path} has no units or no NETS section")
    scale = int(units[1])
    point = r"\( (\d+) (\d+)(?: \d+)? \)"
    estimates = {}
    for entry in section[1].split("\n    - ")[1:]:
        name = entry.split()[0].replace("\\", "")
        total = 0.0
        for layer, x1, y1, x2, y2 in re.findall(rf"(?:ROUTED|NEW) (\w+) {point} \( ([\d*]+) ([\d*]+)(?: \d+)? \)",
                                                entry):
            if layer not in layers:
                raise BlockError(f"{def_path}: net {name} has a wire on {layer}, which is no routing layer")
            width, area, edge = layers[layer]
            length = (abs(int(x2 if x2 != "*" else x1) - int(x1)) + abs(int(y2 if y2 != "*" else y1) - int(y1))) / scale
            total += length * (width * area + 2 * edge)
        estimates[name] = total
    return estimates


def wire_ratio(extracted, drawn):
    """The block's extracted wire capacitance over its drawn estimate, over the nets that both hold."""
    missing = sorted(name for name, value in drawn.items() if value > 0 and name not in extracted)
    if missing:
        raise BlockError(f"the SPEF has no net {missing[0]}")
    routed = [name for name, value in drawn.items() if value > 0]
    return sum(extracted[name] for name in routed) / sum(drawn[name] for name in routed)


def test_extracted_wires_match_the_drawn_estimate():
    drawn = drawn_wire_capacitance(built(BLOCK_OUT / "hustle_block.def"), routing_layers())
    extracted = spef_nets(built(BLOCK_OUT / "hustle_block.spef"))
    ratio = wire_ratio(extracted, drawn)
    print(f"SPEF {sum(extracted.values()) * 1000:.1f} fF over {len(extracted)} nets, drawn estimate "
          f"{sum(drawn.values()) * 1000:.1f} fF, ratio {ratio:.2f}")
    assert WIRE_RATIO[0] <= ratio <= WIRE_RATIO[1]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_wire_check_catches_a_scaled_extraction(factor):
    drawn = drawn_wire_capacitance(built(BLOCK_OUT / "hustle_block.def"), routing_layers())
    scaled = {name: value * factor for name, value in spef_nets(built(BLOCK_OUT / "hustle_block.spef")).items()}
    ratio = wire_ratio(scaled, drawn)
    print(f"SPEF scaled by {factor}: ratio {ratio:.2f}")
    assert not WIRE_RATIO[0] <= ratio <= WIRE_RATIO[1]


def test_wire_check_fails_on_a_missing_net_or_layer(tmp_path):
    drawn = drawn_wire_capacitance(built(BLOCK_OUT / "hustle_block.def"), routing_layers())
    extracted = spef_nets(built(BLOCK_OUT / "hustle_block.spef"))
    del extracted["iso"]
    with pytest.raises(BlockError, match="the SPEF has no net iso"):
        wire_ratio(extracted, drawn)
    layers = routing_layers()
    del layers["Metal3"]
    with pytest.raises(BlockError, match="Metal3, which is no routing layer"):
        drawn_wire_capacitance(BLOCK_OUT / "hustle_block.def", layers)
    (tmp_path / "empty.def").write_text("VERSION 5.8 ;\nEND DESIGN\n")
    with pytest.raises(BlockError, match="no units or no NETS section"):
        drawn_wire_capacitance(tmp_path / "empty.def", layers)


# hand check of lane 0 in ngspice

HAND_LANE = 0
TOLERANCE = 0.10

# The lane inverts once, in INV_LV_X1, so each edge at x comes from the other edge at a
INPUT_EDGE = {"rise": "fall", "fall": "rise"}


def sdc_value(command, target, sdc=SDC):
    found = re.search(rf"(?m)^{command} ([0-9.]+)(?: -\w+ \w+)* \[{target}\]\s*$", Path(sdc).read_text())
    if not found:
        raise BlockError(f"{sdc} has no {command} on {target}")
    return float(found[1])


def lane_instances(netlist, lane):
    """(cell, instance, {pin: net}) of every instance that touches a net of the lane."""
    found = []
    for cell, name, body in re.findall(r"(?m)^\s*(\w+)\s+(\w+)\s*\(([^;]*)\);", Path(netlist).read_text()):
        pins = dict(re.findall(r"\.(\w+)\(([^)]+)\)", body))
        if any(net.endswith(f"[{lane}]") for net in pins.values()):
            found.append((cell, name, pins))
    if not found:
        raise BlockError(f"{netlist} has no lane {lane}")
    return found


def node(net):
    return re.sub(r"\W", "_", net)


@dataclass(frozen=True)
class Simulated:
    corner: str
    edge: str
    input_edge: str
    delay: float


# A full period of a: it rises at 2 ns, falls at 7 ns and the lane settles by 12 ns at ss
PERIOD_RISE, PERIOD_FALL, PERIOD_END = 2, 7, 12
HALVES = {"rise": (1, PERIOD_FALL), "fall": (PERIOD_FALL, PERIOD_END)}


def lane_deck(corner, lane, caps, folder, edge=None):
    """An ngspice deck of one lane from the extracted netlists, each net loaded with its SPEF total.

    With an edge at x the deck measures the lane's delay to it; without one it runs a full period of a and
    integrates the power drawn from VDD and VDDH."""
    cells = {cell.name: cell for cell in library.CELLS}
    supplies = {"VDD": corner.vdd, "VDDH": corner.vddh}
    rails = {"VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
    start, end = f"a[{lane}]", f"x[{lane}]"
    instances = lane_instances(NETLIST, lane)
    title = f"{edge} at {end}" if edge else f"a full period of {start}"
    lines = [f"* lane {lane} at {corner.name}, {title}", *kit.model_lines(corner)]
    used = sorted({cell for cell, _, _ in instances})
    lines += [f".include {characterize.netlist_path(cells[cell])}" for cell in used]
    lines += [f"Vdd vdd 0 {corner.vdd}", f"Vddh vddh 0 {corner.vddh}"]
    nets, levels = set(), {}
    for cell, name, pins in instances:
        if set(cells[cell].ports) - set(rails) != set(pins):
            raise BlockError(f"{name} connects {sorted(pins)}, not every signal port of {cell}")
        ports = [rails.get(port) or node(pins[port]) for port in cells[cell].ports]
        lines.append(f"X{name} {' '.join(ports)} {cell}")
        nets.update(pins.values())
        for pin, net in pins.items():
            levels[net] = supplies[cells[cell].pin(pin).supply]
    if start not in nets or end not in nets:
        raise BlockError(f"lane {lane} does not run from {start} to {end}")

    # Drive a with the SDC's ramp and hold every side input such as iso low
    ramp = sdc_value("set_input_transition", "all_inputs") / (characterize.SLEW_HIGH - characterize.SLEW_LOW)
    if edge:
        low, high = (levels[start], 0) if INPUT_EDGE[edge] == "fall" else (0, levels[start])
        lines.append(f"Va {node(start)} 0 pwl(0 {low} 2n {low} {2 + ramp:.6g}n {high})")
    else:
        level = levels[start]
        lines.append(f"Va {node(start)} 0 pwl(0 0 {PERIOD_RISE}n 0 {PERIOD_RISE + ramp:.6g}n {level} "
                     f"{PERIOD_FALL}n {level} {PERIOD_FALL + ramp:.6g}n 0)")
    for net in sorted(nets - {start, end}):
        if not net.endswith(f"[{lane}]"):
            lines.append(f"V{node(net)} {node(net)} 0 0")

    # Load each net with its SPEF total, and x with the SDC's load too
    for net in sorted(nets):
        if net not in caps:
            raise BlockError(f"the SPEF has no net {net}")
        load = caps[net] + (sdc_value("set_load", "all_outputs") if net == end else 0)
        lines.append(f"C{node(net)} {node(net)} 0 {load:.6g}p")
    lines.append(".control")
    if edge:
        lines += ["tran 1p 8n",
                  f"meas tran delay trig v({node(start)}) val={levels[start] / 2} {INPUT_EDGE[edge]}=1 "
                  f"targ v({node(end)}) val={levels[end] / 2} td=1n {edge}=1"]
    else:
        lines.append(f"tran 1p {PERIOD_END}n")
        for source, supply in (("Vdd", "vdd"), ("Vddh", "vddh")):
            lines.append(f"let power_{supply} = -v({supply})*i({source})")
            for half, (begin, finish) in HALVES.items():
                lines.append(f"meas tran energy_{supply}_{half} integ power_{supply} from={begin}n to={finish}n")
    lines += ["quit", ".endc", ".end"]
    (folder / "lane.sp").write_text("\n".join(lines) + "\n")
    kit.write_spiceinit(folder)
    return folder / "lane.sp"


def run_deck(deck, names):
    """{name: value} of the measurements that an ngspice deck prints; fails unless it prints every one."""
    folder = deck.parent
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BlockError("ngspice ran over 300 s") from None
    output = done.stdout + done.stderr
    (folder / "lane.log").write_text(output)
    found = {name: re.search(rf"(?m)^{name}\s*=\s*(\S+)", output) for name in names}
    missing = [name for name, match in found.items() if not match]
    if done.returncode != 0 or re.search(r"(?im)^error", output) or missing:
        raise BlockError(f"ngspice gave no {', '.join(missing) or 'clean run'}, see {folder / 'lane.log'}")
    return {name: float(match[1]) for name, match in found.items()}


def simulate_lane(corner, lane, edge, caps, folder):
    deck = lane_deck(corner, lane, caps, folder, edge)
    print(f"simulating lane {lane} at {corner.name} to a {edge} at x[{lane}] in {folder}", flush=True)
    delay = run_deck(deck, ["delay"])["delay"]
    return Simulated(corner.name, edge, INPUT_EDGE[edge], delay * 1e9)


def compare_lane(simulated, timing, lane):
    """Fail unless OpenSTA's path for the lane and edge starts on the simulated edge and is within tolerance."""
    stages = timing.paths[(lane, simulated.edge)]
    sta = timing.lanes[lane][simulated.edge]
    ratio = simulated.delay / sta
    print(f"lane {lane} at {simulated.corner}, {simulated.edge} at x: ngspice {simulated.delay:.4f} ns, "
          f"OpenSTA {sta:.4f} ns at {timing.corner} from a {stages[0].edge} at a, ratio {ratio:.3f}")
    if stages[0].edge != simulated.input_edge:
        raise BlockError(f"OpenSTA starts from a {stages[0].edge} at a[{lane}], ngspice from a {simulated.input_edge}")
    if abs(ratio - 1) > TOLERANCE:
        raise BlockError(f"ngspice and OpenSTA differ by {100 * (ratio - 1):.1f} %")


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in liberty.read_corners()}


@pytest.fixture(scope="module")
def lane_runs(tmp_path_factory, corners):
    """Lane 0 simulated at both corners to both edges at x."""
    caps = spef_nets(built(BLOCK_OUT / "hustle_block.spef"))
    return {(name, edge): simulate_lane(corner, HAND_LANE, edge, caps, tmp_path_factory.mktemp(f"lane_{name}_{edge}"))
            for name, corner in corners.items() for edge in docs.EDGES}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_lane_agrees_with_ngspice(lane_runs, corner, edge):
    timing = docs.read_block_timing(built(BLOCK_OUT / f"hustle_block.timing_{corner}"))
    compare_lane(lane_runs[(corner, edge)], timing, HAND_LANE)


@pytest.mark.parametrize("sta, passes", [(1.0, True), (0.910, True), (0.908, False), (1.109, True), (1.112, False)])
def test_hand_check_tolerance(sta, passes):
    timing = docs.read_block_timing(CASES / "timing_tt")
    timing = replace(timing, lanes={**timing.lanes, 0: {"rise": sta, "fall": 0.8057}})
    simulated = Simulated("tt", "rise", "fall", 1.0)
    if passes:
        compare_lane(simulated, timing, 0)
    else:
        with pytest.raises(BlockError, match="differ by"):
            compare_lane(simulated, timing, 0)


def test_hand_check_catches_the_input_delay_left_in(lane_runs):
    timing = docs.read_block_timing(built(BLOCK_OUT / "hustle_block.timing_tt"))
    delay = sdc_value("set_input_delay", "all_inputs")
    lanes = {lane: {edge: value + delay for edge, value in delays.items()} for lane, delays in timing.lanes.items()}
    with pytest.raises(BlockError, match="differ by"):
        compare_lane(lane_runs[("tt", "rise")], replace(timing, lanes=lanes), HAND_LANE)


def test_hand_check_catches_the_other_corner(lane_runs):
    timing = docs.read_block_timing(built(BLOCK_OUT / "hustle_block.timing_ss"))
    with pytest.raises(BlockError, match="differ by"):
        compare_lane(lane_runs[("tt", "rise")], timing, HAND_LANE)


def test_hand_check_catches_a_swapped_edge(lane_runs):
    timing = docs.read_block_timing(built(BLOCK_OUT / "hustle_block.timing_tt"))
    paths = dict(timing.paths)
    paths[(HAND_LANE, "rise")], paths[(HAND_LANE, "fall")] = paths[(HAND_LANE, "fall")], paths[(HAND_LANE, "rise")]
    lanes = dict(timing.lanes)
    lanes[HAND_LANE] = {"rise": timing.lanes[HAND_LANE]["fall"], "fall": timing.lanes[HAND_LANE]["rise"]}
    with pytest.raises(BlockError, match="starts from a rise"):
        compare_lane(lane_runs[("tt", "rise")], replace(timing, lanes=lanes, paths=paths), HAND_LANE)


# hand check of lane 0's power in ngspice

@dataclass(frozen=True)
class LaneEnergy:
    corner: str
    energies: dict

    def half(self, half):
        return sum(value for (_, name), value in self.energies.items() if name == half)

    @property
    def period(self):
        return sum(self.energies.values())


def simulate_period(corner, lane, caps, folder):
    """Energy in J drawn from VDD and VDDH while a rises and settles, and while it falls and settles."""
    deck = lane_deck(corner, lane, caps, folder)
    print(f"simulating lane {lane} at {corner.name} over a full period of a[{lane}] in {folder}", flush=True)
    names = {(supply, half): f"energy_{supply}_{half}" for supply in ("vdd", "vddh") for half in HALVES}
    found = run_deck(deck, list(names.values()))
    energy = LaneEnergy(corner.name, {key: found[name] for key, name in names.items()})
    print(f"lane {lane} at {corner.name}: " + ", ".join(f"{supply} {half} {value * 1e15:.1f} fJ"
                                                      for (supply, half), value in energy.energies.items()))
    return energy


def lane_power(power, lane):
    """OpenSTA's total power of the lane's instances, in W."""
    names = [name for _, name, _ in lane_instances(NETLIST, lane)]
    missing = [name for name in names if name not in power.instances]
    if missing:
        raise BlockError(f"the power figures of {power.corner} have no {missing[0]}")
    return sum(power.instances[name][1].total for name in names)


def compare_power(energy, power, lane):
    """Fail unless half the lane's energy over a period, at the figures' transition rate, is within tolerance."""
    sta = lane_power(power, lane)
    simulated = energy.period / 2 * power.rate
    ratio = simulated / sta
    print(f"lane {lane} at {energy.corner}: ngspice {energy.period * 1e15:.1f} fJ a period, "
          f"{energy.period / 2 * 1e15:.1f} fJ a transition, {simulated * 1e6:.3f} uW at {power.rate:.4g} a second; "
          f"OpenSTA {sta * 1e6:.3f} uW at {power.corner}; ratio {ratio:.3f}")
    if abs(ratio - 1) > TOLERANCE:
        raise BlockError(f"ngspice and OpenSTA differ by {100 * (ratio - 1):.1f} % in power")
    return ratio


@pytest.fixture(scope="module")
def period_runs(tmp_path_factory, corners):
    """Lane 0 simulated over a full period of a at both corners."""
    caps = spef_nets(built(BLOCK_OUT / "hustle_block.spef"))
    return {name: simulate_period(corner, HAND_LANE, caps, tmp_path_factory.mktemp(f"period_{name}"))
            for name, corner in corners.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_lane_power_agrees_with_ngspice(period_runs, scripted, corner):
    compare_power(period_runs[corner], docs.read_block_power(scripted / f"hustle_block.power_{corner}"), HAND_LANE)


def made_up_energy(ratio, power):
    """A period's energy that gives the ratio against the figures' lane 0."""
    return LaneEnergy(power.corner, {("vdd", "rise"): 2 * ratio * lane_power(power, HAND_LANE) / power.rate})


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (0.901, True), (0.899, False), (1.099, True), (1.101, False)])
def test_power_check_tolerance(ratio, passes):
    power = docs.read_block_power(CASES / "power_tt")
    energy = made_up_energy(ratio, power)
    if passes:
        compare_power(energy, power, HAND_LANE)
    else:
        with pytest.raises(BlockError, match="differ by"):
            compare_power(energy, power, HAND_LANE)


def test_power_check_fails_on_a_missing_instance(tmp_path):
    path = tmp_path / "hustle_block.power_tt"
    text = (CASES / "power_tt").read_text()
    line = next(line for line in text.split("\n") if line.startswith("instance isolate_0 "))
    path.write_text(replaced(text, line + "\n", ""))
    with pytest.raises(docs.FiguresError, match="instances' internal power adds up"):
        docs.read_block_power(path)
    power = docs.read_block_power(CASES / "power_tt")
    instances = {name: entry for name, entry in power.instances.items() if name != "isolate_0"}
    with pytest.raises(BlockError, match="have no isolate_0") as caught:
        compare_power(made_up_energy(1.0, power), replace(power, instances=instances), HAND_LANE)
    print(f"refused: {caught.value}")


def doubled_energies(text):
    """A Liberty with every internal-power value doubled."""
    def doubled(match):
        values = re.sub(r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?", lambda number: f"{2 * float(number[0]):.6g}", match[2])
        return match[1] + values + match[3]
    text, count = re.subn(r"((?:rise|fall)_power \(energy_7x7\) \{.*?values \()(.*?)(\);)", doubled, text,
                          flags=re.DOTALL)
    if count == 0:
        raise BlockError("the Liberty has no internal-power table")
    return text


def test_power_check_catches_doubled_energies(tmp_path, period_runs):
    (tmp_path / "lib").mkdir()
    text = built(LIB_DIR / "hustle_tt.lib").read_text()
    (tmp_path / "lib/hustle_tt.lib").write_text(doubled_energies(text))
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, lib_dir=tmp_path / "lib")
    assert code == 0
    with pytest.raises(BlockError, match="differ by") as caught:
        compare_power(period_runs["tt"], docs.read_block_power(tmp_path / "hustle_block.power_tt"), HAND_LANE)
    print(f"refused: {caught.value}")


def test_power_check_catches_iso_left_toggling(tmp_path, period_runs):
    shutil.copy(built(BLOCK_OUT / "hustle_block.spef"), tmp_path)
    code, log = run_timing(tmp_path, script=patched_copy(tmp_path, TIMING, CASES / "iso_toggling.patch"))
    assert code == 0
    with pytest.raises(BlockError, match="differ by") as caught:
        compare_power(period_runs["tt"], docs.read_block_power(tmp_path / "hustle_block.power_tt"), HAND_LANE)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("half", ["rise", "fall"])
def test_power_check_catches_a_single_edge(period_runs, scripted, half):
    energy = period_runs["tt"]
    single = LaneEnergy(energy.corner, {("both", "rise"): 2 * energy.half(half)})
    with pytest.raises(BlockError, match="differ by") as caught:
        compare_power(single, docs.read_block_power(scripted / "hustle_block.power_tt"), HAND_LANE)
    print(f"{half} alone: {caught.value}")


def test_power_check_catches_the_other_corner(period_runs, scripted):
    with pytest.raises(BlockError, match="differ by") as caught:
        compare_power(period_runs["tt"], docs.read_block_power(scripted / "hustle_block.power_ss"), HAND_LANE)
    print(f"refused: {caught.value}")
