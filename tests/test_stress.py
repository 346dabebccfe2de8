"""Gate stress check."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hustle import benches, kit, reference, stress
from test_benches import GENERATED, apply_patch, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/stress"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

# The stand-in's XMP1 sees VDDH plus a 0.25 V dip with 10 ps edges and 100 ps flat, and XMS a 1.7 V drain
# with 10 ps edges and 50 ps flat. An edge is above a rating, read to 1 mV, once it passes the rating by 0.5 mV.
DIP_V, DIP_FLAT_PS, DIP_EDGE_PS = 0.25, 100, 10
DRAIN_V, DRAIN_FLAT_PS, DRAIN_EDGE_PS = 1.7, 50, 10
HAND = {
    "thick_vgs_v": 3.3 + DIP_V,
    "thick_vgs_over_ps": DIP_FLAT_PS + 2 * DIP_EDGE_PS * (1 - 0.0005 / DIP_V),
    "thick_vgd_v": DIP_V,
    "thick_vgd_over_ps": 0,
    "thick_vds_v": 3.3,
    "thick_vds_over_ps": 0,
    "thin_vgs_v": 1.2,
    "thin_vgs_over_ps": 0,
    "thin_vgd_v": 1.2,
    "thin_vgd_over_ps": 0,
    "thin_vds_v": DRAIN_V,
    "thin_vds_over_ps": DRAIN_FLAT_PS + 2 * DRAIN_EDGE_PS * (DRAIN_V - 1.6505) / DRAIN_V,
}
VOLTS_TOLERANCE = 0.001
WIDTH_TOLERANCE_PS = 1.0

# Nets of PAIR in the bench's names, each at its resting value
PAIR_NETS = {"a": 0.0, "x": 0.0, "vdd_dut": 1.2, "vddh_dut": 3.3, "xdut.an": 1.2, "xdut.n1": 3.3, "xdut.n2": 0.0}


def printed_figures(text):
    return {match[1]: float(match[2]) for line in text.split("\n") if (match := FIGURE.match(line))}


def hand_misses(values):
    """Figures further from the hand values than 1 mV or 1 ps."""
    return [name for name, hand in HAND.items()
            if not abs(values[name] - hand) <= (WIDTH_TOLERANCE_PS if name.endswith("_ps") else VOLTS_TOLERANCE)]


def report_hand(label, values):
    print(f"{label}: " + ", ".join(f"{name} {values[name]:g} against {HAND[name]:.3f}" for name in HAND))


# Hand check on the real bench


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    run_deck(ROOT / "benches/ls_dcvsl_x1.sp", folder, [ROOT / "cells/INV_LV_X1.spice", CASES / "stress_shifter.spice"])
    return folder


def stand_in_arguments(folder):
    """Arguments for the stand-in's run, whose devices take no names from LS_DCVSL_X1's own schematic."""
    return ["LS_DCVSL_X1", "--folder", str(folder), "--deck", "deck.sp", "--netlist", "deck.sp", "--schematics", str(CASES)]


def test_stand_in_stress_matches_hand_values(stand_in_run, capsys):
    assert stress.main(stand_in_arguments(stand_in_run)) == 0
    text = capsys.readouterr().out
    print(text)
    values = printed_figures(text)
    report_hand("stand-in", values)
    assert hand_misses(values) == []
    assert re.search(r"(?m)^stress: thick VGS peak 3\.550 V at 36\.0\d\d ns on XMP1 \(drain N1, gate N2, source VDDH\), "
                     r"sg13_hv_pmos, L 0\.45 um, "
                     r"shorter than the rated length of 0\.5 um, above 3\.3 V for 12\d\.\d ps$", text)


@pytest.mark.parametrize("bug, figure", [("stress_gate_from_drain.patch", "thick_vgs_v"),
                                         ("stress_width_swapped_sense.patch", "thick_vgs_over_ps")])
def test_hand_check_catches_a_planted_stress_bug(stand_in_run, tmp_path, bug, figure):
    copy = tmp_path / "stress.py"
    apply_patch(ROOT / "hustle/stress.py", CASES / bug, copy)
    done = subprocess.run([sys.executable, str(copy), *stand_in_arguments(stand_in_run)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(done.stderr)
    assert done.returncode == 0
    values = printed_figures(done.stdout)
    report_hand(bug, values)
    misses = hand_misses(values)
    print(f"away from the hand values: {misses}")
    assert figure in misses


@pytest.mark.parametrize("name", sorted(GENERATED))
def test_bench_writes_every_net_after_its_transient(name):
    text = (ROOT / f"benches/{name}.sp").read_text()
    entry = GENERATED[name]
    ports, inner = benches.cell_nets(entry)
    nodes = {"A": "a", entry.output: entry.output.lower(), **benches.SUPPLY_NODES}
    expected = [f"v({nodes[port]})" for port in ports if nodes[port] != "0"] + [f"v(xdut.{net.lower()})" for net in inner]
    written = re.search(rf"(?m)^wrdata {re.escape(benches.WAVES)} (.*)$", text)
    print(f"{name}: {written[1] if written else None}")
    assert written and written[1].split() == expected
    order = [text.index(line) for line in ("\ntran 1p 42n\n", "\nset wr_singlescale\n", "\nset wr_vecnames\n", written[0])]
    assert order == sorted(order)


def test_every_printed_figure_is_recorded(stand_in_run, capsys):
    stress.main(stand_in_arguments(stand_in_run))
    printed = {name for name in printed_figures(capsys.readouterr().out) if not name.endswith("_devices")}
    print(sorted(printed))
    assert printed == {name for name in benches.RECORDED if name.startswith(("thin_", "thick_"))}


# PAIR, a small cell with waveforms written here


def pair_folder(folder, changes=(), netlist=CASES / "PAIR.spice", skip=()):
    """A run folder with PAIR's deck, netlist and waveforms, written after the deck as a run writes them.

    Each change is a pulse (net, level, start, end) that leaves the net's resting value at start and comes
    back 10 ps after end, with 10 ps edges, so it stays 90 ps at its level.
    """
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "pair.sp", folder / "deck.sp")
    shutil.copy(netlist, folder / "cells.spice")
    times = sorted({0.0, 10e-9, *(time for _, _, start, end in changes for time in (start, start + 10e-12, end, end + 10e-12))})
    columns = {net: [rest] * len(times) for net, rest in PAIR_NETS.items() if net not in skip}
    for net, level, start, end in changes:
        for index, time in enumerate(times):
            if start + 10e-12 <= time <= end:
                columns[net][index] = level
    lines = [" ".join(["time", *(f"v({net})" for net in columns)])]
    lines += [" ".join(f"{value:.10e}" for value in [time, *(column[index] for column in columns.values())])
              for index, time in enumerate(times)]
    (folder / benches.WAVES).write_text("\n".join(lines) + "\n")
    return folder


def pair_stress(folder, schematics=CASES):
    figures, lines = stress.measure("PAIR", folder / "cells.spice", folder / "deck.sp", folder / benches.WAVES, schematics)
    text = stress.report(figures, lines)
    print(text)
    return printed_figures(text), lines


def test_resting_pair_is_at_the_rating(tmp_path):
    values, _ = pair_stress(pair_folder(tmp_path))
    assert values["thick_vgs_v"] == 3.3 and values["thick_vgs_over_ps"] == 0
    assert values["thin_vgd_v"] == 1.2 and values["thin_vds_v"] == 1.2
    assert (values["thin_devices"], values["thick_devices"]) == (1, 2)


# Each figure driven to just past its rating, exactly to it, and to it plus solver noise
EDGES = {"thick_vgs": ("xdut.n2", lambda volts: 3.3 - volts), "thick_vgd": ("xdut.n2", lambda volts: 3.3 - volts),
         "thick_vds": ("xdut.n1", lambda volts: 3.3 - volts), "thin_vgs": ("a", lambda volts: volts),
         "thin_vgd": ("xdut.an", lambda volts: volts), "thin_vds": ("xdut.an", lambda volts: volts)}


@pytest.mark.parametrize("figure", sorted(EDGES))
@pytest.mark.parametrize("past, above", [(0.001, True), (0.0, False), (0.00004, False)])
def test_rating_edges(tmp_path, figure, past, above):
    rating = stress.RATINGS[figure.split("_")[0]]
    net, level = EDGES[figure]
    values, _ = pair_stress(pair_folder(tmp_path, [(net, level(rating + past), 1e-9, 1.1e-9)]))
    print(f"{figure} at {rating + past:.5f} V against {rating} V: {values[figure + '_v']:.3f} V, "
          f"{values[figure + '_over_ps']} ps over")
    assert values[figure + "_v"] == round(rating + past, 3)
    assert (values[figure + "_over_ps"] > 0) == above
    if above:
        assert 90 <= values[figure + "_over_ps"] <= 101


@pytest.mark.parametrize("first, second", [(3.5, 3.4), (3.4, 3.5)])
def test_greatest_of_two_devices_wins(tmp_path, first, second):
    # XMP1's gate is N2 and XMP2's is N1, each pulled below VSS at its own time
    changes = [("xdut.n2", 3.3 - first, 1e-9, 1.1e-9), ("xdut.n1", 3.3 - second, 3e-9, 3.1e-9)]
    values, lines = pair_stress(pair_folder(tmp_path, changes))
    winner = "XMP1" if first > second else "XMP2"
    print(f"XMP1 {first} V, XMP2 {second} V: thick_vgs_v {values['thick_vgs_v']}, {values['thick_vgs_over_ps']} ps")
    assert values["thick_vgs_v"] == max(first, second)
    assert any(line.startswith(f"thick VGS peak {max(first, second):.3f} V at ") and f" on {winner}," in line
               for line in lines)

    # XMP1 is over for 90 ps and most of its edges, and XMP2, whose VGS rises from 0 V, for 90 ps and little more
    assert 199 <= values["thick_vgs_over_ps"] <= 202


def test_swapped_drain_and_source_give_the_same_figures(tmp_path):
    changes = [("xdut.n2", -0.4, 1e-9, 1.1e-9), ("xdut.n1", -0.3, 3e-9, 3.1e-9), ("xdut.an", 1.8, 5e-9, 5.05e-9),
               ("a", 1.3, 7e-9, 7.2e-9)]
    text = (CASES / "PAIR.spice").read_text()
    swapped = re.sub(r"(?m)^(X\w+) (\w+) (\w+) (\w+) ", r"\1 \4 \3 \2 ", text)
    assert swapped != text
    (tmp_path / "swapped.spice").write_text(swapped)
    plain, _ = pair_stress(pair_folder(tmp_path / "plain", changes))
    turned, _ = pair_stress(pair_folder(tmp_path / "swapped", changes, tmp_path / "swapped.spice"))
    print(swapped)
    assert plain == turned
    assert plain["thick_vgs_v"] == 3.7 and plain["thin_vds_v"] == 1.8


def test_extracted_devices_take_schematic_names(tmp_path):
    values, lines = pair_stress(pair_folder(tmp_path, [("xdut.n2", -0.2, 1e-9, 1.1e-9)], CASES / "pair_extracted.spice"))
    assert values["thick_vgs_v"] == 3.5
    assert any(" on XMP1 (X0 in the netlist), sg13_hv_pmos, L 0.45 um, shorter than the rated length of 0.5 um" in line
               for line in lines)
    labels = {device.name: stress.label(device, stress.reference_names("PAIR", CASES))
              for device in stress.subcircuit(CASES / "pair_extracted.spice", "PAIR")[1]}
    print(labels)
    assert labels == {"X0": "XMP1 (X0 in the netlist)", "X1": "XMP2 (X1 in the netlist)",
                      "X2": "XMN (X2 in the netlist)", "X3": "X3 (drain X, gate A, source VSS)"}


def test_short_thick_devices_are_never_called_rated(tmp_path):
    changes = [("xdut.n2", -0.2, 1e-9, 1.1e-9), ("a", 3.5, 3e-9, 3.1e-9)]
    _, lines = pair_stress(pair_folder(tmp_path, changes, CASES / "pair_extracted.spice"))
    short = [line for line in lines if "XMP" in line]
    long = [line for line in lines if "X3 (" in line]
    print("\n".join(short + long))
    assert short and all("shorter than the rated length" in line for line in short)
    assert long and all("at least the rated length of 0.6 um" in line for line in long)


def test_text_lines_are_not_figures(tmp_path):
    folder = pair_folder(tmp_path, [("xdut.n2", -0.2, 1e-9, 1.1e-9), ("a", 3.5, 3e-9, 3.1e-9)], CASES / "pair_extracted.spice")
    text = stress.report(*stress.measure("PAIR", folder / "cells.spice", folder / "deck.sp", folder / benches.WAVES, CASES))
    words = [line for line in text.split("\n") if not FIGURE.match(line)]
    print("\n".join(words))
    assert words and all(line.startswith("stress: ") and "=" not in line for line in words)


def test_cell_without_thick_devices_reads_zero(tmp_path):
    text = (CASES / "PAIR.spice").read_text()
    (tmp_path / "thin.spice").write_text("\n".join(line for line in text.split("\n") if "sg13_hv" not in line))
    values, lines = pair_stress(pair_folder(tmp_path / "run", netlist=tmp_path / "thin.spice"))
    assert values["thick_devices"] == 0
    assert all(values[f"thick_{quantity}_v"] == 0 for quantity in stress.QUANTITIES)
    assert "PAIR holds no thick-oxide device, so its thick figures read 0" in lines


def test_kit_levelup_reads_from_the_kit_netlist():
    path = kit.kit_root() / benches.bench("ref_levelup").kit_netlist
    ports, devices = stress.subcircuit(path, "sg13g2_LevelUp")
    print(ports, [(device.name, device.model, device.length) for device in devices])
    assert ports == ["vdd", "iovdd", "vss", "i", "o"]
    assert len(devices) == 8
    assert {device.length for device in devices if device.oxide == "thick"} == {0.45}


# Missing and garbled input


def expect_failure(folder, says, netlist="cells.spice", deck="deck.sp", capsys=None):
    code = stress.main(["PAIR", "--folder", str(folder), "--deck", deck, "--netlist", netlist, "--schematics", str(CASES)])
    message = capsys.readouterr().err
    print(message.strip())
    assert code == 1
    assert says in message


@pytest.mark.parametrize("net", ["xdut.n2", "vddh_dut", "a"])
def test_missing_node_fails(tmp_path, capsys, net):
    expect_failure(pair_folder(tmp_path, skip=[net]), f"has no v({net})", capsys=capsys)


@pytest.mark.parametrize("lost", [benches.WAVES, "cells.spice", "deck.sp"])
def test_missing_file_fails(tmp_path, capsys, lost):
    folder = pair_folder(tmp_path)
    (folder / lost).unlink()
    expect_failure(folder, f"cannot read {folder / lost}", capsys=capsys)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main(["LS_DCVSL_X1"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["comma", "short", "word", "nan", "header"])
def test_garbled_waveform_fails(tmp_path, capsys, garble):
    folder = pair_folder(tmp_path, [("xdut.n2", -0.2, 1e-9, 1.1e-9)])
    path = folder / benches.WAVES
    lines = path.read_text().split("\n")
    fields = lines[3].split()
    lines[3] = {"comma": " ".join(fields[:-1] + [fields[-1] + ","]), "short": " ".join(fields[:-1]),
                "word": " ".join(fields[:2] + ["volts"] + fields[3:]), "nan": " ".join(fields[:2] + ["nan"] + fields[3:]),
                "header": lines[3]}[garble]
    if garble == "header":
        lines[0] = lines[0].replace("time", "x-axis")
    path.write_text("\n".join(lines))
    says = {"comma": ", line 4: cannot read", "short": ", line 4: cannot read", "word": ", line 4: cannot read",
            "nan": "not a finite number", "header": "first name is time"}[garble]
    expect_failure(folder, says, capsys=capsys)


@pytest.mark.parametrize("kept", [0, 1])
def test_empty_transient_fails(tmp_path, capsys, kept):
    folder = pair_folder(tmp_path)
    path = folder / benches.WAVES
    path.write_text("\n".join(path.read_text().split("\n")[:1 + kept]) + "\n")
    expect_failure(folder, "holds no transient", capsys=capsys)


def test_waveforms_of_an_earlier_run_fail(tmp_path, capsys):
    folder = pair_folder(tmp_path)
    deck = folder / "deck.sp"
    os.utime(folder / benches.WAVES, (deck.stat().st_mtime - 10, deck.stat().st_mtime - 10))
    expect_failure(folder, "is older than", capsys=capsys)


@pytest.mark.parametrize("line, says", [
    ("XBAD N1 N2 VDDH VDDH sg13_xx_pmos w=1u l=0.45u", "neither a MOS model of the kit"),
    ("XBAD N1 N2 VDDH sg13_hv_pmos w=1u l=0.45u", "has 3 terminals"),
    ("XBAD N1 N2 VDDH VDDH sg13_hv_pmos w=1u", "gives no l"),
    ("XBAD N1 N2 VDDH VDDH sg13_hv_pmos w=1u l=abc", "cannot read the number 'abc'"),
    ("&BAD N1 N2", "cannot read '&BAD N1 N2'"),
    (".include other.spice", "cannot read '.include other.spice'"),
])
def test_unparsed_device_line_fails(tmp_path, capsys, line, says):
    text = (CASES / "PAIR.spice").read_text().replace(".ends", f"{line}\n.ends")
    (tmp_path / "bad.spice").write_text(text)
    expect_failure(pair_folder(tmp_path / "run", netlist=tmp_path / "bad.spice"), says, capsys=capsys)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(".subckt PAIR", ".subckt OTHER"), "holds no .subckt PAIR"),
    (lambda text: text.replace(".ends", ""), "has no .ends"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("X")), "holds no MOS device"),
])
def test_netlist_without_the_cell_fails(tmp_path, capsys, change, says):
    (tmp_path / "bad.spice").write_text(change((CASES / "PAIR.spice").read_text()))
    expect_failure(pair_folder(tmp_path / "run", netlist=tmp_path / "bad.spice"), says, capsys=capsys)


@pytest.mark.parametrize("instance, says", [("", "has no Xdut line"), ("Xdut a x vdd_dut vddh_dut PAIR", "gives 4 nodes"),
                                            ("Xdut a x vdd_dut vddh_dut 0 OTHER", "not an instance of PAIR")])
def test_deck_without_the_instance_fails(tmp_path, capsys, instance, says):
    folder = pair_folder(tmp_path)
    (folder / "deck.sp").write_text((CASES / "pair.sp").read_text().replace("Xdut a x vdd_dut vddh_dut 0 PAIR", instance))
    os.utime(folder / benches.WAVES)
    expect_failure(folder, says, capsys=capsys)


# The kit's LevelUp through its reference command


def test_levelup_reference_prints_its_stress(tmp_path, monkeypatch, capsys):
    libraries = kit.kit_root() / "libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {libraries / 'cornerMOSlv.lib'} mos_tt\n.lib {libraries / 'cornerMOShv.lib'} mos_tt\n"
                      ".temp 25\n.param vdd=1.2 vddh=3.3\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", ROOT / "cells/INV_LV_X1.spice")):
        monkeypatch.setenv(name, str(value))
    assert reference.main(["ref_levelup"]) == 0
    text = capsys.readouterr().out
    values = printed_figures(text)
    print("\n".join(line for line in text.split("\n") if line.startswith("stress: ") or "_v = " in line))
    assert values["thick_devices"] == 6 and values["thin_devices"] == 2
    assert values["thick_vgs_v"] > 3.3
    assert re.search(r"(?m)^stress: thick VGS peak \d\.\d{3} V at \d+\.\d{3} ns on Xp_lvld_n?, sg13_hv_pmos, L 0\.45 um, "
                     r"shorter than the rated length of 0\.5 um, above 3\.3 V for \d+\.\d ps$", text)


# MIM capacitors

MIM_CASES = CASES / "mim"


def mim_stress(folder):
    return pair_stress(folder, MIM_CASES)


def test_extracted_capacitors_are_read_apart_from_the_mos_devices():
    ports, devices, capacitors = stress.read_subcircuit(MIM_CASES / "pair_extracted.spice", "PAIR")
    print(devices, capacitors)
    assert [device.name for device in devices] == ["X0", "X1", "X2", "X3"]
    assert capacitors == [stress.Capacitor("X4", "n1", "an", "cap_cmim"), stress.Capacitor("X5", "n2", "A", "cap_cmim")]
    assert stress.subcircuit(MIM_CASES / "pair_extracted.spice", "PAIR") == (ports, devices)
    assert stress.subcircuit(CASES / "pair_extracted.spice", "PAIR") == (ports, devices)


def test_capacitors_leave_the_mos_figures_as_they_were(tmp_path):
    changes = [("xdut.n2", -0.2, 1e-9, 1.1e-9), ("a", 3.5, 3e-9, 3.1e-9)]
    plain, _ = pair_stress(pair_folder(tmp_path / "plain", changes, CASES / "pair_extracted.spice"))
    boosted, lines = mim_stress(pair_folder(tmp_path / "boosted", changes, MIM_CASES / "pair_extracted.spice"))
    assert boosted == plain
    assert ": 4 MOS devices, 1 thin-oxide and 3 thick-oxide, with 2 MIM capacitors, over " in lines[0]


def test_resting_capacitor_peak_is_named_from_the_schematic(tmp_path):
    _, lines = mim_stress(pair_folder(tmp_path, netlist=MIM_CASES / "pair_extracted.spice"))
    found = [line for line in lines if line.startswith("MIM ")]
    print(found)
    assert found == ["MIM peak 2.100 V at 0.000 ns on XCB1 (X4 in the netlist), cap_cmim, never above the least "
                     "breakdown voltage of 15 V"]


@pytest.mark.parametrize("first, second", [(3.6, 3.5), (3.5, 3.6)])
def test_greater_of_two_capacitors_wins(tmp_path, first, second):
    # XCB1 spans N1 at VDDH and AN, and XCB2 spans N2 and A, both at 0 V at rest
    changes = [("xdut.an", 3.3 - first, 1e-9, 1.1e-9), ("xdut.n2", second, 3e-9, 3.1e-9)]
    _, lines = mim_stress(pair_folder(tmp_path, changes, MIM_CASES / "pair_extracted.spice"))
    found = next(line for line in lines if line.startswith("MIM "))
    print(found)
    winner, at = ("XCB1 (X4", "1.0") if first > second else ("XCB2 (X5", "3.0")
    assert found.startswith(f"MIM peak {max(first, second):.3f} V at {at}")
    assert f" on {winner} in the netlist), cap_cmim, never above" in found


@pytest.mark.parametrize("past, side", [(0.001, "above"), (0.0, "never above"), (0.00004, "never above")])
def test_capacitor_breakdown_edge(tmp_path, past, side):
    volts = stress.MIM_BREAKDOWN + past
    _, lines = mim_stress(pair_folder(tmp_path, [("xdut.an", 3.3 - volts, 1e-9, 1.1e-9)],
                                      MIM_CASES / "pair_extracted.spice"))
    found = next(line for line in lines if line.startswith("MIM "))
    print(f"{volts:.5f} V: {found}")
    assert found.startswith(f"MIM peak {round(volts, 3):.3f} V ")
    assert found.endswith(f", cap_cmim, {side} the least breakdown voltage of 15 V")


def test_cell_without_capacitors_prints_no_capacitor_line(tmp_path):
    _, lines = pair_stress(pair_folder(tmp_path))
    assert not any("MIM" in line for line in lines)


def test_missing_capacitor_plate_wave_fails(tmp_path, capsys):
    text = (MIM_CASES / "pair_extracted.spice").read_text().replace("X5 n2 A cap_cmim", "X5 n2 boost cap_cmim")
    (tmp_path / "bad.spice").write_text(text)
    expect_failure(pair_folder(tmp_path / "run", netlist=tmp_path / "bad.spice"), "has no v(xdut.boost), the net boost of X5",
                   capsys=capsys)


@pytest.mark.parametrize("line, says", [
    ("X9 n1 cap_cmim l=1.145u w=1.14u", "X9 has 1 terminals, not a top and a bottom plate"),
    ("X9 n1 an VSS cap_cmim l=1.145u w=1.14u", "X9 has 3 terminals, not a top and a bottom plate"),
    ("X9 n1 an cap_cmim w=1.14u", "X9 gives no w or l"),
    ("X9 n1 an cap_cmim l=1.145u", "X9 gives no w or l"),
    ("X9 n1 an cap_cmim l=1.1.45u w=1.14u", "cannot read the number '1.1.45u'"),
    ("X9 n1 an cap_cmim l=1.145u w=1.14u m=1.5", "X9 has m=1.5, not a whole number of at least 1"),
    ("X9 n1 an cap_cmim l=1.145u w=1.14u m=0", "X9 has m=0, not a whole number of at least 1"),
    ("X9 n1 an nokit_cmim l=1.145u w=1.14u", "neither a MOS model of the kit nor a passive device"),
])
def test_unparsed_capacitor_line_fails(tmp_path, capsys, line, says):
    text = (MIM_CASES / "pair_extracted.spice").read_text().replace(".ends", f"{line}\n.ends")
    (tmp_path / "bad.spice").write_text(text)
    expect_failure(pair_folder(tmp_path / "run", netlist=tmp_path / "bad.spice"), says, capsys=capsys)


def test_boost_schematic_names_its_capacitors():
    names = stress.reference_names("LS_BOOST_X1", stress.SCHEMATICS)
    assert names[("cap_cmim", "n1", "an")] == ["XCB1"] and names[("cap_cmim", "n2", "a")] == ["XCB2"]
    assert sum(key[0] in stress.MODELS for key in names) == 10
