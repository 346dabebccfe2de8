"""Testbench checks."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/benches"
CONFIG = ROOT / "signoff/hustle.toml"

# 10 fF charged to VDDH once per cycle, so C V^2 / 2 per A edge
LOAD_ENERGY_FJ = 10e-15 * 3.3**2 / 2 * 1e15
TOLERANCE = 0.03

# Delay and leakage stand-ins are held to 2 % of their hand values
HAND_TOLERANCE = 0.02
DELAY_ORDERS = [(150, 300), (300, 150)]
DELAY_STAND_INS = {"ls_dcvsl_x1": ("shifter", [ROOT / "cells/INV_LV_X1.spice", CASES / "delay_shifter.spice"]),
                   "inv_lv_x1": ("inverter", [CASES / "delay_inverter.spice"])}

# 20 nA from VDDH while A is high and 50 nA from VDD while A is low, mean of both states
LEAK_HAND_NW = (3.3 * 20e-9 + 1.2 * 50e-9) / 2 * 1e9

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
FAILED_VALUE = re.compile(r"^\s*(\w+)\s*=\s*failed\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"undefined parameter|too (few|many) parameters|unknown (sub)?circuit|could not find", re.I)


class BenchError(Exception):
    pass


def kit_models():
    """The kit's MOS corner libraries and OSDI models, or an error naming what is missing."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    ngspice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    libraries = [ngspice / "models/cornerMOSlv.lib", ngspice / "models/cornerMOShv.lib"]
    osdi = sorted((ngspice / "osdi").glob("*.osdi"))
    missing = [str(path) for path in libraries if not path.is_file()]
    if missing or not osdi:
        raise BenchError(f"the kit's ngspice models are missing: {missing or ngspice / 'osdi'}")
    return libraries, osdi


def schematics():
    return sorted((ROOT / "cells").glob("*.spice"))


def run_deck(deck, folder, cells, process="tt", temp=25, vdd=1.2, vddh=3.3):
    """Run a bench deck at one corner with the given cell netlists, as signoff lays it out.

    Returns {name: value} of every 'name = number' line, with nan for a failed measure.
    """
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    libraries, osdi = kit_models()
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"bench deck {deck} does not exist")
    lines = deck.read_text().split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{deck} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # Lay out models, cells, deck and corner parameters; the last .param wins
    text = [f"* {deck.name} at {process}"]
    text += [f".lib {library} mos_{process}" for library in libraries]
    text += [f".temp {temp}"]
    text += [Path(cell).read_text() for cell in cells]
    text += body + [f".param vdd={vdd} vddh={vddh}", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(text))
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))

    print(f"running {deck.name} at {process}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over 120 s on {deck}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # Refuse a run with any error other than a failed measure and what follows from it
    lines = log.split("\n")
    failed = set()
    for line in lines:
        if match := FAILED_MEASURE.match(line) or FAILED_VALUE.match(line):
            failed.add(next(filter(None, match.groups())).lower())
    errors = [line.strip() for line in lines if ERROR.search(line) and not FAILED_MEASURE.match(line)
              and not any(line.strip().lower() == f"undefined parameter [{name}]" for name in failed)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}): {errors[:3]}; see {folder / 'run.log'}")
    if "Doing analysis" not in log:
        raise BenchError(f"{deck} ran no analysis")

    values = {}
    for line in log.split("\n"):
        if match := VALUE.match(line):
            number = re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", match[2])
            values[match[1].lower()] = float(match[2]) if number else math.nan
    return values


def bench_entries():
    return {entry["name"]: ROOT / entry["deck"] for entry in tomllib.loads(CONFIG.read_text())["bench"] if "deck" in entry}


def figures(deck, folder, names, cells):
    """The named figures of one run, each printed and a number, or an error."""
    values = run_deck(deck, folder, cells)
    absent = [name for name in names if name not in values]
    unread = [name for name in names if name in values and math.isnan(values[name])]
    if absent or unread:
        raise BenchError(f"{Path(deck).name} printed no {absent} and no number for {unread}")
    return {name: values[name] for name in names}


def control_blocks(text):
    return re.findall(r"(?ims)^\.control\b(.*?)^\.endc\b", text)


def apply_patch(source, patch, target):
    shutil.copy(source, target)
    done = subprocess.run(["patch", "--no-backup-if-mismatch", str(target), str(patch)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{patch.name} does not apply: {done.stdout}{done.stderr}")


def load_energy_error(values):
    return abs(values["energy_fj"] - LOAD_ENERGY_FJ) / LOAD_ENERGY_FJ


# Hand check of the load's share of energy


def test_ideal_shifter_draws_half_cv2_per_edge(tmp_path):
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "ideal_shifter.spice"]
    values = figures(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path, ["energy_fj", "translates", "leak_nw"], cells)
    print(f"energy_fj {values['energy_fj']:.3f} against C V^2 / 2 = {LOAD_ENERGY_FJ:.3f}")
    assert values["translates"] == 1
    assert load_energy_error(values) < TOLERANCE


@pytest.mark.parametrize("share, inside", [(0.971, True), (1.029, True), (0.969, False), (1.031, False)])
def test_tolerance_edges(share, inside):
    assert (load_energy_error({"energy_fj": share * LOAD_ENERGY_FJ}) < TOLERANCE) == inside


@pytest.mark.parametrize("bug", ["energy_factor_of_two.patch", "energy_swapped_edge.patch"])
def test_hand_check_catches_a_planted_energy_bug(tmp_path, bug):
    deck = tmp_path / "ls_dcvsl_x1.sp"
    apply_patch(ROOT / "benches/ls_dcvsl_x1.sp", CASES / bug, deck)
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "ideal_shifter.spice"]
    values = figures(deck, tmp_path / "run", ["energy_fj"], cells)
    print(f"{bug}: energy_fj {values['energy_fj']:.3f} against {LOAD_ENERGY_FJ:.3f}")
    assert load_energy_error(values) > TOLERANCE


# Hand checks of delay and leakage


def hand_misses(values, hand):
    """Names of the figures more than 2 % from their hand value or with no number."""
    return [name for name in hand if not abs(values[name] - hand[name]) <= HAND_TOLERANCE * abs(hand[name])]


def delay_hand_values(rise_ps, fall_ps):
    return {"tplh_ps": rise_ps, "tphl_ps": fall_ps, "tp_ps": (rise_ps + fall_ps) / 2}


def stand_in_delays(folder, prefixes, rise_ps, fall_ps):
    """A cell file that sets the output rise and fall delays of the named ideal-delay stand-ins."""
    folder.mkdir(parents=True, exist_ok=True)
    delays = folder / "delays.spice"
    settings = " ".join(f"{prefix}_rise={rise_ps}p {prefix}_fall={fall_ps}p" for prefix in prefixes)
    delays.write_text(f"* Stand-in delays\n.param {settings}\n")
    return delays


def delay_figures(deck, folder, bench, rise_ps, fall_ps):
    """The delays of a deck run with its bench's ideal-delay stand-in."""
    prefix, cells = DELAY_STAND_INS[bench]
    delays = stand_in_delays(folder, [prefix], rise_ps, fall_ps)
    return figures(deck, folder / "run", ["tplh_ps", "tphl_ps", "tp_ps"], cells + [delays])


def crossing(times, values, level, rising, after):
    """First time after a given time at which a waveform crosses level in one sense, interpolated."""
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if times[index] > after and (before < level <= now if rising else before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def report_delays(label, values, hand):
    print(f"{label}: " + ", ".join(f"{name} {values[name]:.2f} against {hand[name]:g}" for name in hand))


@pytest.mark.parametrize("rise_ps, fall_ps", DELAY_ORDERS)
def test_stand_ins_alone_give_their_delays(tmp_path, rise_ps, fall_ps):
    delays = stand_in_delays(tmp_path, ["shifter", "inverter"], rise_ps, fall_ps)
    cells = [CASES / "delay_shifter.spice", CASES / "delay_inverter.spice", delays]
    run_deck(CASES / "stand_in_delays.sp", tmp_path, cells)

    # Read the waveforms, which wrdata writes as time and value pairs
    waves = tmp_path / "waves.txt"
    if not waves.is_file():
        raise BenchError(f"stand_in_delays.sp wrote no {waves}")
    rows = [[float(field) for field in line.split()] for line in waves.read_text().split("\n") if line.strip()]
    times, a, x, y = [[row[column] for row in rows] for column in (0, 1, 3, 5)]

    # Take A's rise near 2 ns and its fall near 12 ns
    a_rise, a_fall = crossing(times, a, 1.2 / 2, True, 0), crossing(times, a, 1.2 / 2, False, 10e-9)
    measured = {"LS_DCVSL_X1 rise": crossing(times, x, 3.3 / 2, True, 0) - a_rise,
                "LS_DCVSL_X1 fall": crossing(times, x, 3.3 / 2, False, 10e-9) - a_fall,
                "INV_LV_X1 rise": crossing(times, y, 1.2 / 2, True, 10e-9) - a_fall,
                "INV_LV_X1 fall": crossing(times, y, 1.2 / 2, False, 0) - a_rise}
    measured = {name: delay * 1e12 for name, delay in measured.items()}
    hand = {name: rise_ps if name.endswith("rise") else fall_ps for name in measured}
    print(", ".join(f"{name} {measured[name]:.2f} ps against {hand[name]}" for name in hand))
    assert hand_misses(measured, hand) == []


@pytest.mark.parametrize("rise_ps, fall_ps", DELAY_ORDERS)
@pytest.mark.parametrize("bench", sorted(DELAY_STAND_INS))
def test_ideal_delays_match_hand_values(tmp_path, bench, rise_ps, fall_ps):
    values = delay_figures(ROOT / f"benches/{bench}.sp", tmp_path, bench, rise_ps, fall_ps)
    hand = delay_hand_values(rise_ps, fall_ps)
    report_delays(f"{bench} with a {rise_ps} ps rise and a {fall_ps} ps fall", values, hand)
    assert hand_misses(values, hand) == []


@pytest.mark.parametrize("rise_ps, fall_ps", DELAY_ORDERS)
@pytest.mark.parametrize("bench, bug, figure", [("ls_dcvsl_x1", "delay_swapped_edge.patch", "tplh_ps"),
                                                ("ls_dcvsl_x1", "delay_halved.patch", "tp_ps"),
                                                ("inv_lv_x1", "inv_delay_swapped_edge.patch", "tplh_ps")])
def test_hand_check_catches_a_planted_delay_bug(tmp_path, bench, bug, figure, rise_ps, fall_ps):
    deck = tmp_path / f"{bench}.sp"
    apply_patch(ROOT / f"benches/{bench}.sp", CASES / bug, deck)
    values = delay_figures(deck, tmp_path, bench, rise_ps, fall_ps)
    hand = delay_hand_values(rise_ps, fall_ps)
    misses = hand_misses(values, hand)
    report_delays(f"{bug} with a {rise_ps} ps rise and a {fall_ps} ps fall", values, hand)
    print(f"outside 2 %: {misses}")
    assert figure in misses


# 20 kohm into the bench's 10 fF gives a 200 ps time constant, so X crosses half of VDDH ln 2 of it late
OUTPUT_OHMS = 20e3
SLOW_EDGE_PS = OUTPUT_OHMS * 10e-15 * math.log(2) * 1e12


def slow_edge_figures(deck, folder, rise_ps, fall_ps):
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "delay_shifter.spice"]
    delays = stand_in_delays(folder, ["shifter"], rise_ps, fall_ps)
    delays.write_text(delays.read_text() + f".param shifter_output={OUTPUT_OHMS:g}\n")
    return figures(deck, folder / "run", ["tplh_ps", "tphl_ps", "tp_ps"], cells + [delays])


def test_slow_output_edge_matches_hand_values(tmp_path):
    values = slow_edge_figures(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path, 150, 300)
    hand = delay_hand_values(150 + SLOW_EDGE_PS, 300 + SLOW_EDGE_PS)
    report_delays("ls_dcvsl_x1 with a 200 ps output time constant", values, hand)
    assert hand_misses(values, hand) == []


def test_hand_check_catches_a_planted_threshold_bug(tmp_path):
    deck = tmp_path / "ls_dcvsl_x1.sp"
    apply_patch(ROOT / "benches/ls_dcvsl_x1.sp", CASES / "delay_threshold.patch", deck)
    values = slow_edge_figures(deck, tmp_path, 150, 300)
    hand = delay_hand_values(150 + SLOW_EDGE_PS, 300 + SLOW_EDGE_PS)
    misses = hand_misses(values, hand)
    report_delays("delay_threshold.patch", values, hand)
    print(f"outside 2 %: {misses}")
    assert "tplh_ps" in misses


def test_leaky_shifter_leak_matches_hand_value(tmp_path):
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "leaky_shifter.spice"]
    values = figures(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path, ["leak_nw", "translates"], cells)
    print(f"leak_nw {values['leak_nw']:.3f} against (3.3 V x 20 nA + 1.2 V x 50 nA) / 2 = {LEAK_HAND_NW:.3f}")
    assert values["translates"] == 1
    assert hand_misses(values, {"leak_nw": LEAK_HAND_NW}) == []


def test_hand_check_catches_a_planted_leak_bug(tmp_path):
    deck = tmp_path / "ls_dcvsl_x1.sp"
    apply_patch(ROOT / "benches/ls_dcvsl_x1.sp", CASES / "leak_factor_of_two.patch", deck)
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "leaky_shifter.spice"]
    values = figures(deck, tmp_path / "run", ["leak_nw"], cells)
    print(f"leak_factor_of_two.patch: leak_nw {values['leak_nw']:.3f} against {LEAK_HAND_NW:.3f}")
    assert hand_misses(values, {"leak_nw": LEAK_HAND_NW}) == ["leak_nw"]


@pytest.mark.parametrize("share, inside", [(0.981, True), (1.019, True), (0.979, False), (1.021, False)])
def test_hand_tolerance_edges(share, inside):
    hand = {"tp_ps": 225.0, "leak_nw": LEAK_HAND_NW}
    misses = hand_misses({name: share * value for name, value in hand.items()}, hand)
    print(f"{share:.3f} of the hand values, outside 2 %: {misses}")
    assert misses == ([] if inside else list(hand))


def test_stuck_shifter_prints_translates_zero(tmp_path):
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "stuck_shifter.spice"]
    values = run_deck(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path, cells)
    print({name: values.get(name) for name in ("translates", "tp_ps", "energy_fj", "leak_nw")})
    assert values["translates"] == 0
    assert math.isnan(values["tplh_ps"]) and math.isnan(values["tp_ps"])
    assert not math.isnan(values["energy_fj"]) and not math.isnan(values["leak_nw"])


# One ngspice thread a run


def thread_settings(text):
    return re.findall(r"(?im)^\s*set\s+num_threads\s*=\s*(\S+)", "\n".join(control_blocks(text)))


@pytest.mark.parametrize("bench", sorted(bench_entries()))
def test_deck_sets_one_thread(bench):
    settings = thread_settings(bench_entries()[bench].read_text())
    print(bench, settings)
    assert settings == ["1"]


@pytest.mark.parametrize("change", ["removed", "two threads", "outside the control block"])
def test_thread_check_refuses_a_wrong_setting(change):
    text = (ROOT / "benches/ls_dcvsl_x1.sp").read_text()
    line = re.search(r"(?im)^set num_threads=1$", text)[0]
    text = {"removed": text.replace(line, ""),
            "two threads": text.replace(line, "set num_threads=2"),
            "outside the control block": text.replace(line, "").replace(".control", f"{line}\n.control")}[change]
    assert thread_settings(text) != ["1"]


# Missing and garbled decks


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        figures(tmp_path / "absent.sp", tmp_path / "run", ["energy_fj", "translates"], schematics())


def test_truncated_deck_fails(tmp_path):
    text = (ROOT / "benches/ls_dcvsl_x1.sp").read_text()
    deck = tmp_path / "truncated.sp"
    deck.write_text(text[: text.index(".meas tran tp_ps")])
    with pytest.raises(BenchError, match="printed no"):
        figures(deck, tmp_path / "run", ["energy_fj", "translates"], schematics())


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text((CASES / "garbled.sp").read_text())
    with pytest.raises(BenchError, match="ngspice failed"):
        figures(deck, tmp_path / "run", ["energy_fj", "translates"], schematics())


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing"):
        run_deck(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path / "run", schematics())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not installed"):
        run_deck(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path / "run", schematics())
