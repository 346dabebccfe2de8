"""Routed block."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hustle import build, docs, lef, library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block"
FLOW = ROOT / "block/flow.tcl"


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


def run_flow(flow, lef_folder, out, netlist=ROOT / "block/hustle_block.v"):
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not installed")
    environment = dict(os.environ, BLOCK_LEF=str(lef_folder), BLOCK_OUT=str(out), BLOCK_NETLIST=str(netlist),
                       BLOCK_SDC=str(ROOT / "block/hustle_block.sdc"), BLOCK_LIB=str(ROOT / "lib/hustle_tt.lib"))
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


@pytest.mark.parametrize("patch, says", [
    ("one_site_gap.patch", "DPL-0007"),
    ("two_site_hole.patch", "block: FAIL ROW_"),
    ("strap_off_tap.patch", "block: FAIL the VDD strap at"),
])
def test_flow_stops_on_a_planted_fault(tmp_path, views, patch, says):
    code, log = run_flow(patched_flow(tmp_path, CASES / patch), views, tmp_path / "out")
    assert code != 0
    assert says in log
    assert not (tmp_path / "out/hustle_block.odb").exists()


def test_flow_stops_when_a_cell_is_not_placed(tmp_path, views):
    code, log = run_flow(FLOW, views, tmp_path, CASES / "lanes_without_buffer.v")
    assert code != 0
    assert "block: FAIL BUF_HV_X1 is in" in log


def test_flow_without_its_views_fails(tmp_path):
    code, log = run_flow(FLOW, tmp_path / "nothing", tmp_path)
    assert code != 0


# block figures

def test_figures_are_read(tmp_path):
    path = tmp_path / "figures"
    path.write_text("core_um 41.28 55.44\nrows 6\ncore_area_um2 2288.56\nutilisation_pct 49.6\n"
                    "wire_length_um 553\nvias 118\nviolations 0\ncell TAP 18\n")
    figures, cells = docs.read_block_figures(path)
    assert figures["core_um"] == [41.28, 55.44] and cells == {"TAP": 18}
    assert "41.28 x 55.44 um in 6 rows" in docs.block_rst(figures, cells)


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
