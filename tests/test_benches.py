"""Testbench checks."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from hustle import benches as generator
from hustle import kit, schematic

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
LEAK_STATES_NW = {"leak_high_nw": 3.3 * 20e-9 * 1e9, "leak_low_nw": 1.2 * 50e-9 * 1e9}
LEAK_HAND_NW = sum(LEAK_STATES_NW.values()) / 2

GENERATED = {entry.name: entry for entry in generator.BENCHES}
FIGURES = ["tplh_ps", "tphl_ps", "tp_ps", "translates", "energy_fj", "leak_nw", "leak_high_nw", "leak_low_nw"]

# A gate node must sit within 10 % of either rail of its own supply in each state
RAIL_SHARE = 0.1
SUPPLY_NODES = {"vdd": "vdd_dut", "vddh": "vddh_dut"}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
FAILED_VALUE = re.compile(r"^\s*(\w+)\s*=\s*failed\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"undefined parameter|too (few|many) parameters|unknown (sub)?circuit|could not find|"
                   r"^warning from checkvalid", re.I)


class BenchError(Exception):
    pass


# MIM capacitor corner that goes with each process corner, as signoff's corners pair them
CAP_CORNERS = {"tt": "cap_typ", "ss": "cap_wcs"}


def kit_models():
    """The kit's MOS and capacitor corner libraries, or an error naming what is missing."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    ngspice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    libraries = [ngspice / "models/cornerMOSlv.lib", ngspice / "models/cornerMOShv.lib", ngspice / "models/cornerCAP.lib"]
    missing = [str(path) for path in libraries if not path.is_file()]
    if missing:
        raise BenchError(f"the kit's ngspice models are missing: {missing}")
    return libraries


def schematics():
    return sorted((ROOT / "cells").glob("*.spice"))


def run_deck(deck, folder, cells, process="tt", temp=25, vdd=1.2, vddh=3.3):
    """Run a bench deck at one corner with the given cell netlists, as signoff lays it out.

    Returns {name: value} of every 'name = number' line, with nan for a failed measure.
    """
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    libraries = kit_models()
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"bench deck {deck} does not exist")
    lines = deck.read_text().split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{deck} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # Lay out models, cells, deck and corner parameters; the last .param wins
    text = [f"* {deck.name} at {process}"]
    sections = {"cornerCAP.lib": CAP_CORNERS[process]}
    text += [f".lib {library} {sections.get(library.name, f'mos_{process}')}" for library in libraries]
    text += [f".temp {temp}"]
    text += [Path(cell).read_text() for cell in cells]
    text += body + [f".param vdd={vdd} vddh={vddh}", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(text))
    kit.write_spiceinit(folder)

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
    """Every listed bench's deck, with the configuration's [vars] put into its path."""
    config = tomllib.loads(CONFIG.read_text())
    decks = {}
    for entry in config["bench"]:
        if "deck" not in entry:
            continue
        path = entry["deck"]
        for name, value in config.get("vars", {}).items():
            path = path.replace(f"${name}", value)
        decks[entry["name"]] = ROOT / path
    return decks


def bench_decks():
    """Every listed bench and every generated one."""
    return {name: ROOT / f"benches/{name}.sp" for name in GENERATED} | bench_entries()


def bench_cells(entry, folder=ROOT / "cells"):
    """The schematics that a generated bench instantiates: its driver and the cell under test, a kit cell's from the kit."""
    if entry.kit_netlist:
        paths = [Path(folder) / "INV_LV_X1.spice", Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / entry.kit_netlist]
    else:
        paths = [Path(folder) / f"{cell}.spice" for cell in dict.fromkeys(["INV_LV_X1", entry.cell])]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"the {entry.name} bench needs {missing}, which do not exist")
    return paths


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
    hand = LEAK_STATES_NW | {"leak_nw": LEAK_HAND_NW}
    values = figures(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path, [*hand, "translates"], cells)
    print(f"leak_high_nw {values['leak_high_nw']:.3f} against 3.3 V x 20 nA = {hand['leak_high_nw']:.3f}, "
          f"leak_low_nw {values['leak_low_nw']:.3f} against 1.2 V x 50 nA = {hand['leak_low_nw']:.3f}, "
          f"leak_nw {values['leak_nw']:.3f} against their mean {LEAK_HAND_NW:.3f}")
    assert values["translates"] == 1
    assert hand_misses(values, hand) == []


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
    twice = printed_twice((tmp_path / "run.log").read_text())
    print({name: values.get(name) for name in FIGURES}, f"printed twice: {twice}")
    assert values["translates"] == 0
    assert all(math.isnan(values[name]) for name in ("tplh_ps", "tphl_ps", "tp_ps"))
    assert not any(math.isnan(values[name]) for name in ("energy_fj", "leak_nw", "leak_high_nw", "leak_low_nw"))
    assert twice == []


# Generated decks and what they print


def printed_twice(log):
    """Names that the log prints a value under more than once."""
    counts = Counter(match[1].lower() for line in log.split("\n") if (match := VALUE.match(line)))
    return sorted(name for name, count in counts.items() if count > 1)


@pytest.mark.parametrize("bench", sorted(GENERATED))
def test_generated_deck_starts_with_its_title(bench):
    lines = generator.deck(GENERATED[bench]).split("\n")
    print(f"{bench}: {lines[0]!r}, {lines[1]!r}")
    assert lines[0].startswith(f"{GENERATED[bench].cell} testbench")
    assert "hustle/benches.py" in lines[1]


def test_generator_refuses_a_missing_schematic(tmp_path, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(ROOT / "cells/INV_LV_X1.spice", folder)
    code = generator.main(["--out", str(tmp_path / "out"), "--schematics", str(folder)])
    message = capsys.readouterr().err
    print(message.strip())
    assert code == 1
    assert "LS_DCVSL_X1.spice does not exist" in message
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("bench", sorted(GENERATED))
def test_bench_prints_each_figure_once(tmp_path, bench):
    entry = GENERATED[bench]
    values = run_deck(ROOT / f"benches/{bench}.sp", tmp_path, bench_cells(entry))
    twice = printed_twice((tmp_path / "run.log").read_text())
    print(f"{bench}: " + ", ".join(f"{name} {values.get(name)}" for name in FIGURES) + f"; printed twice: {twice}")
    assert twice == []
    assert [name for name in FIGURES if math.isnan(values.get(name, math.nan))] == []
    assert values["translates"] == 1


# Gate nodes at a rail in each operating point


def gate_nets(entry, text, folder=ROOT / "cells"):
    """{node as the bench names it: its supply} for every net of the cell that drives a gate.

    A net with a thin-oxide drain on it is on the 1.2 V side, since such a device never sees 3.3 V, and a
    net that no device drives is the input, on the input's side.
    """
    ports, devices = schematic.read(entry.cell, folder)
    instance = re.search(rf"(?im)^xdut\s+(.*?)\s+{entry.cell}\s*$", text)
    if not instance or len(instance[1].split()) != len(ports):
        raise BenchError(f"the deck has no Xdut line with the {len(ports)} ports of {entry.cell}")
    nodes = dict(zip(ports, instance[1].split()))
    nets = {}
    for gate in sorted({device.gate for device in devices.values()} - {"VDD", "VDDH", "VSS"}):
        drivers = [device for device in devices.values() if device.drain == gate]
        if not drivers:
            supply = generator.INPUT_SUPPLY
        else:
            supply = "vdd" if any(device.model.startswith("sg13_lv") for device in drivers) else "vddh"
        nets[nodes.get(gate, f"xdut.{gate}").lower()] = supply
    return nets


def with_operating_point_prints(text):
    """The deck with every node printed after each op, and the state of each op in deck order."""
    lines, changed, states = text.split("\n"), [], []
    for index, line in enumerate(lines):
        changed.append(line)
        if line.strip().lower() != "op":
            continue
        state = next((match[1] for later in lines[index + 1:] if (match := re.match(r"\s*set\s+power_(\w+)\s*=", later))),
                     None)
        if state is None:
            raise BenchError("an op in the deck is followed by no power of a state")
        states.append(state)
        changed += [f"echo operating point {state} begins", "print all", f"echo operating point {state} ends"]
    return "\n".join(changed), states


OPERATING_VALUE = re.compile(r"^\s*([\w.#]+)\s*=\s*(\S+)\s*$")


def operating_points(log, states, names):
    """{state: {node: volts}} of the printed operating points, or an error naming what could not be read."""
    points = {}
    for state in states:
        block = re.search(rf"(?ms)^operating point {state} begins$(.*?)^operating point {state} ends$", log)
        values = {}
        for line in block[1].split("\n") if block else []:
            if (match := OPERATING_VALUE.match(line)) and re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", match[2]):
                values[match[1].lower()] = float(match[2])
        unread = [name for name in names if name not in values]
        if unread:
            raise BenchError(f"the operating point with A {state} printed no readable {unread}")
        points[state] = values
    return points


def mid_rail_nodes(points, nets):
    """(state, node, volts, supply) of every gate node strictly between 10 % and 90 % of its supply."""
    found = []
    for state, values in points.items():
        for node, supply in nets.items():
            share = values[node] / values[SUPPLY_NODES[supply]]
            if RAIL_SHARE < share < 1 - RAIL_SHARE:
                found.append((state, node, values[node], supply))
    return found


def check_rails(points, nets):
    found = mid_rail_nodes(points, nets)
    if found:
        raise BenchError("gate nodes between 10 % and 90 % of their supply: " + "; ".join(
            f"{node} at {volts:.3f} V ({volts / points[state][SUPPLY_NODES[supply]]:.1%} of {supply.upper()}) "
            f"with A {state}" for state, node, volts, supply in found))


def gate_operating_points(entry, deck, folder, cells):
    """Run a bench with its operating points printed; return them with the gate nets and their supplies."""
    text = Path(deck).read_text()
    nets = gate_nets(entry, text)
    printing, states = with_operating_point_prints(text)
    if states != list(generator.STATES):
        raise BenchError(f"{Path(deck).name} takes operating points with A {states}, not {list(generator.STATES)}")
    copy = folder / Path(deck).name
    folder.mkdir(parents=True, exist_ok=True)
    copy.write_text(printing)
    run_deck(copy, folder / "run", cells)
    log = (folder / "run/run.log").read_text()
    points = operating_points(log, states, [*nets, *SUPPLY_NODES.values()])
    for state, values in points.items():
        print(f"A {state}: " + ", ".join(f"{node} {values[node]:.4g} V ({supply})" for node, supply in nets.items()))
    return points, nets


@pytest.mark.parametrize("bench", sorted(name for name, entry in GENERATED.items() if not entry.kit_netlist))
def test_gate_nodes_sit_at_a_rail(tmp_path, bench):
    entry = GENERATED[bench]
    points, nets = gate_operating_points(entry, ROOT / f"benches/{bench}.sp", tmp_path, bench_cells(entry))
    check_rails(points, nets)


def test_rail_check_names_a_mid_rail_node_and_its_state(tmp_path):
    entry = GENERATED["ls_dcvsl_x1"]
    cells = [ROOT / "cells/INV_LV_X1.spice", CASES / "midrail_shifter.spice"]
    points, nets = gate_operating_points(entry, ROOT / "benches/ls_dcvsl_x1.sp", tmp_path, cells)
    with pytest.raises(BenchError) as caught:
        check_rails(points, nets)
    print(caught.value)
    assert re.search(r"xdut\.n1 at 1\.650 V \(50\.0% of VDDH\) with A high$", str(caught.value))
    assert [(state, node) for state, node, *_ in mid_rail_nodes(points, nets)] == [("high", "xdut.n1")]


@pytest.mark.parametrize("supply, share, flagged", [("vddh", 0.099, False), ("vddh", 0.101, True),
                                                    ("vdd", 0.099, False), ("vdd", 0.101, True),
                                                    ("vddh", 0.899, True), ("vddh", 0.901, False),
                                                    ("vdd", 0.899, True), ("vdd", 0.901, False)])
def test_rail_judging_edges(supply, share, flagged):
    levels = {"vdd": 1.2, "vddh": 3.3}
    points = {"high": {"vdd_dut": levels["vdd"], "vddh_dut": levels["vddh"], "node": share * levels[supply]}}
    found = mid_rail_nodes(points, {"node": supply})
    print(f"{share:.1%} of {supply.upper()}: {'flagged' if found else 'at a rail'}")
    assert bool(found) == flagged


def test_gate_nets_follow_the_drains():
    entry = GENERATED["ls_dcvsl_x1"]
    nets = gate_nets(entry, (ROOT / "benches/ls_dcvsl_x1.sp").read_text())
    print(nets)
    assert nets == {"a": "vdd", "xdut.an": "vdd", "xdut.n1": "vddh", "xdut.n2": "vddh"}


def test_unprinted_operating_point_fails(tmp_path):
    entry = GENERATED["ls_dcvsl_x1"]
    text = (ROOT / "benches/ls_dcvsl_x1.sp").read_text()
    deck = tmp_path / "ls_dcvsl_x1.sp"

    # Quit straight after the transient, so that no operating point is taken
    deck.write_text(text.replace("set transient = $curplot\n", "set transient = $curplot\nquit\n", 1))
    with pytest.raises(BenchError, match="printed no readable") as caught:
        gate_operating_points(entry, deck, tmp_path / "run", bench_cells(entry))
    print(caught.value)


def test_garbled_operating_point_fails():
    log = "\n".join(["operating point high begins", "vdd_dut = 1.2", "vddh_dut = 3.3", "a = 1.2",
                     "xdut.n1 = 3.3e+00,", "operating point high ends"])
    with pytest.raises(BenchError, match=r"\['xdut\.n1'\]") as caught:
        operating_points(log, ["high"], ["vdd_dut", "vddh_dut", "a", "xdut.n1"])
    print(caught.value)


# One ngspice thread a run


def thread_settings(text):
    return re.findall(r"(?im)^\s*set\s+num_threads\s*=\s*(\S+)", "\n".join(control_blocks(text)))


@pytest.mark.parametrize("bench", sorted(bench_decks()))
def test_deck_sets_one_thread(bench):
    settings = thread_settings(bench_decks()[bench].read_text())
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
    deck.write_text(text[: text.index("print leak_high_nw")])
    with pytest.raises(BenchError, match="printed no"):
        figures(deck, tmp_path / "run", ["energy_fj", "translates"], schematics())


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text((CASES / "garbled.sp").read_text())
    with pytest.raises(BenchError, match="ngspice failed"):
        figures(deck, tmp_path / "run", ["energy_fj", "translates"], schematics())


def test_deck_that_prints_a_missing_vector_fails(tmp_path):
    text = (ROOT / "benches/ls_dcvsl_x1.sp").read_text()
    deck = tmp_path / "misspelt.sp"
    deck.write_text(text.replace("print leak_high_nw leak_low_nw", "print leak_high_nw leak_lo_nw", 1))
    with pytest.raises(BenchError, match="ngspice failed") as caught:
        run_deck(deck, tmp_path / "run", schematics())
    print(caught.value)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing"):
        run_deck(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path / "run", schematics())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not installed"):
        run_deck(ROOT / "benches/ls_dcvsl_x1.sp", tmp_path / "run", schematics())



# Latch state and VDDH power with VDD off


STAND_IN_CELL = "LS_DCVSL_X1"

# Stand-ins take the places of the first two shifters only, so that the planted patches keep their line numbers;
# LS_BOOST_X1's own chains run in signoff's isolation bench on its extraction.
STAND_IN_SHIFTERS = ("LS_DCVSL_X1", "LS_CM_X1")
ISOLATION_CHAINS = {cell: [generator.chain_name(cell, state) for state in ("high", "low")]
                    for cell in STAND_IN_SHIFTERS}
ISOLATION_FIGURES = ("state_mv", "vddh_nw", "x_low", "drift_mv", "length_us", "settled")
CHAIN_FIGURES = ("h_level",)
FLAGS = ("x_low", "settled")

# The firm stand-in draws 3.3 V over 10 Mohm from VDDH, and the slow one N1's voltage over 10 Mohm
FIRM_VDDH_NW = 3.3**2 / 10e6 * 1e9
SLOW_DRAW_OHMS = 10e6

# A latch move must read within 1 mV of its hand value
STATE_TOLERANCE_MV = 1.0

# The slow stand-in's N1 drifts through 1 Mohm once VDD is below 0.6 V, which it passes at 5.5 ns
SLOW_OHMS = 1e6
DRIFT_START = 5.5e-9

# Rule of a settled run, and how long each run is, as the deck states them
SETTLED_STATE_MV = 100
SETTLED_DRIFT_MV = 1
FIRST_RUN_US = 0.2
RUN_STEPS = 2000

# A run of the deck, as its progress line prints it
RUN_LINE = re.compile(r"^isolation run of (\S+) s at a step of (\S+) s:")


def mos_lines(text):
    """The subcircuit lines that the schematic reader takes: the MOS devices, without the stand-in's sources."""
    kept = []
    for line in text.split("\n"):
        head = line.split()[0].lower() if line.split() else ""
        if head in (".subckt", ".ends") or head.startswith(("x", "*")):
            kept.append(line)
    return "\n".join(kept) + "\n"


def isolation_with(folder, shifters, levels=None, change=None, extensions=0):
    """Generate the isolation bench with a netlist in place of each shifter, and the cells to run it with.

    shifters maps each shifter to its netlist, in which a stand-in's subcircuit is named LS_DCVSL_X1. The
    generator reads the netlist's MOS devices as the shifter's schematic, and ngspice runs the whole netlist,
    changed by change where given. levels are .param settings that follow the netlists. The deck extends its
    run as many times as extensions allows, none by default, as in a study's deck.
    """
    schematics = folder / "cells"
    schematics.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / f"cells/{generator.ISOLATION_CELL}.spice", schematics)
    netlists = []
    for cell in shifters:
        text = re.sub(rf"\b{STAND_IN_CELL}\b", cell, Path(shifters[cell]).read_text())
        (schematics / f"{cell}.spice").write_text(mos_lines(text))
        netlist = folder / f"{cell}.netlist.spice"
        netlist.write_text(change(text) if change else text)
        netlists.append(netlist)
    settings = folder / "levels.spice"
    levels = levels or {}
    settings.write_text("* Stand-in levels\n" + "".join(f".param {name}={value}\n" for name, value in levels.items()))
    deck = folder / "isolation.sp"
    deck.write_text(generator.isolation_deck(schematics, extensions, tuple(shifters)))
    return deck, [ROOT / "cells/INV_LV_X1.spice", ROOT / f"cells/{generator.ISOLATION_CELL}.spice", *netlists, settings]


def figure_names():
    owners = [chain for chains in ISOLATION_CHAINS.values() for chain in chains]
    names = [f"{owner}_{figure}" for owner in owners for figure in (*ISOLATION_FIGURES, *CHAIN_FIGURES)]
    return names + [f"{cell.lower()}_{figure}" for cell in ISOLATION_CHAINS for figure in ISOLATION_FIGURES]


def isolation_figures(values):
    """Every figure of every chain and shifter, or an error naming what is absent, unread or not a flag."""
    names = figure_names()
    absent = [name for name in names if name not in values]
    unread = [name for name in names if name in values and math.isnan(values[name])]
    if absent or unread:
        raise BenchError(f"the isolation bench printed no {absent} and no number for {unread}")
    garbled = [name for name in names if name.endswith(FLAGS) and values[name] not in (0, 1)]
    if garbled:
        raise BenchError(f"the isolation bench printed {', '.join(f'{name} {values[name]}' for name in garbled)}, "
                         f"each of them neither 0 nor 1")
    return {name: values[name] for name in names}


def state_limits(config=CONFIG):
    """{shifter: largest latch move in mV} from the state rows of signoff/hustle.toml."""
    rows = {row["figure"]: row for row in tomllib.loads(Path(config).read_text()).get("spec", [])}
    limits = {}
    for cell in ISOLATION_CHAINS:
        row = rows.get(f"{generator.ISOLATION}.{cell.lower()}_state_mv")
        if row is None or "max" not in row:
            raise BenchError(f"signoff/hustle.toml has no state row with a max for {cell}")
        limits[cell] = row["max"]
    return limits


def state_misses(figures):
    """Shifters whose latch moved further than their row allows."""
    limits = state_limits()
    return [cell for cell in ISOLATION_CHAINS if not figures[f"{cell.lower()}_state_mv"] <= limits[cell]]


def run_isolation(folder, shifter, levels=None, change=None, patch=None, extensions=0):
    """The isolation figures of one run at tt with a stand-in, the deck patched first where given."""
    deck, cells = isolation_with(folder, dict.fromkeys(STAND_IN_SHIFTERS, shifter), levels, change, extensions)
    if patch:
        apply_patch(deck, CASES / patch, folder / "patched.sp")
        deck = folder / "patched.sp"
    figures = isolation_figures(run_deck(deck, folder / "run", cells))
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items() if not name.endswith(FLAGS)))
    return figures


def state_hand_values(high_v, low_v, settled_v):
    """Each chain's and shifter's largest latch move in mV, where N1 alone moves."""
    hand = {}
    for cell, (high, low) in ISOLATION_CHAINS.items():
        hand[f"{high}_state_mv"] = abs(high_v - settled_v) * 1e3
        hand[f"{low}_state_mv"] = abs(low_v - settled_v) * 1e3
        hand[f"{cell.lower()}_state_mv"] = max(hand[f"{high}_state_mv"], hand[f"{low}_state_mv"])
    return hand


def state_hand_misses(figures, hand):
    """Names of the state figures more than 1 mV from their hand value or with no number."""
    return [name for name in hand if not abs(figures[name] - hand[name]) <= STATE_TOLERANCE_MV]


def vddh_hand_misses(figures, hand_nw):
    """Names of the chain and shifter VDDH figures more than 2 % from one hand value."""
    return hand_misses(figures, {name: hand_nw for name in figures if name.endswith("_vddh_nw")})


def slow_vddh_nw(settled_v):
    return 3.3 * settled_v / SLOW_DRAW_OHMS * 1e9


def test_isolation_latch_nets_follow_the_rule(tmp_path):
    shutil.copy(CASES / "latch_nets.spice", tmp_path / f"{STAND_IN_CELL}.spice")
    found = {"ISO_AND_X1": generator.latch_nets("ISO_AND_X1", ROOT / "cells"),
             "LS_CM_X1": generator.latch_nets("LS_CM_X1", ROOT / "cells"),
             "latch_nets.spice": generator.latch_nets(STAND_IN_CELL, tmp_path)}
    print(found)
    assert found == {"ISO_AND_X1": ["ISON", "XN"], "LS_CM_X1": ["N2"], "latch_nets.spice": ["N1", "N2"]}


def test_isolation_slow_latch_fails_the_state_check(tmp_path):
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice")
    hand = state_hand_values(0, 3.3, 1.65)
    misses = state_misses(figures)
    print(f"state against {hand}, outside 1 mV: {state_hand_misses(figures, hand)}; VDDH power against "
          f"{slow_vddh_nw(1.65):.1f} nW at the DC point; over the state rows: {misses}")
    assert state_hand_misses(figures, hand) == []
    assert vddh_hand_misses(figures, slow_vddh_nw(1.65)) == []
    assert misses == list(ISOLATION_CHAINS)


def test_isolation_firm_latch_passes_with_hand_power(tmp_path):
    figures = run_isolation(tmp_path, CASES / "firm_latch.spice")
    misses = state_misses(figures)
    print(f"VDDH power against 3.3 V^2 / 10 Mohm = {FIRM_VDDH_NW:.1f} nW; over the state rows: {misses}")
    assert state_hand_misses(figures, state_hand_values(0, 0, 0)) == []
    assert vddh_hand_misses(figures, FIRM_VDDH_NW) == []
    assert all(value == 1 for name, value in figures.items() if name.endswith("_x_low"))
    assert misses == []


@pytest.mark.parametrize("settled_v, over", [(0.103, True), (0.097, False)])
def test_isolation_state_edges(tmp_path, settled_v, over):
    levels = {"latch_high": 0, "latch_low": 0, "latch_settled": settled_v}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels)
    hand = state_hand_values(0, 0, settled_v)
    misses = state_misses(figures)
    print(f"N1 moves {settled_v * 1e3:g} mV; outside 1 mV of hand: {state_hand_misses(figures, hand)}; "
          f"over the state rows: {misses}")
    assert state_hand_misses(figures, hand) == []
    assert misses == (list(ISOLATION_CHAINS) if over else [])


@pytest.mark.parametrize("high_v, low_v", [(0.7, 1.7), (0.3, 1.3)])
def test_isolation_larger_chain_is_printed_for_the_shifter(tmp_path, high_v, low_v):
    levels = {"latch_high": high_v, "latch_low": low_v, "latch_settled": 1.0}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels)
    hand = state_hand_values(high_v, low_v, 1.0)
    print(f"hand {hand}; outside 1 mV: {state_hand_misses(figures, hand)}")
    assert state_hand_misses(figures, hand) == []


def test_isolation_hand_check_catches_a_planted_state_bug(tmp_path):
    levels = {"latch_high": 1.3, "latch_low": 1.3, "latch_settled": 1.0}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels, patch="isolation_state_sense.patch")
    misses = state_hand_misses(figures, state_hand_values(1.3, 1.3, 1.0))
    print(f"isolation_state_sense.patch: outside 1 mV of the hand values: {misses}")
    assert misses == ["dcvsl_high_state_mv"]


def test_isolation_hand_check_catches_a_planted_vddh_bug(tmp_path):
    figures = run_isolation(tmp_path, CASES / "firm_latch.spice", patch="isolation_vddh_sense.patch")
    misses = vddh_hand_misses(figures, FIRM_VDDH_NW)
    print(f"isolation_vddh_sense.patch: outside 2 % of {FIRM_VDDH_NW:.1f} nW: {misses}")
    assert misses == ["dcvsl_high_vddh_nw"]


def test_isolation_missing_latch_node_fails(tmp_path):
    # Rename N1 in the simulated netlist only, so the bench probes a latch node that does not exist
    with pytest.raises(BenchError) as caught:
        run_isolation(tmp_path, CASES / "firm_latch.spice", change=lambda text: re.sub(r"\bN1\b", "N9", text))
    print(caught.value)


def test_isolation_garbled_state_value_fails(tmp_path):
    values = run_deck(CASES / "garbled_isolation.sp", tmp_path, [])
    print({name: value for name, value in values.items() if name.endswith(("_state_mv", "_settled"))})
    with pytest.raises(BenchError, match="ls_dcvsl_x1_state_mv") as caught:
        isolation_figures(values)
    print(caught.value)
    assert "'ls_cm_x1_settled'" in str(caught.value).split("no number for")[1]


def test_isolation_missing_state_row_fails(tmp_path):
    config = tmp_path / "hustle.toml"
    config.write_text(CONFIG.read_text().replace('figure = "isolation.ls_cm_x1_state_mv"',
                                                 'figure = "isolation.ls_cm_x1_moved_mv"'))
    with pytest.raises(BenchError, match="LS_CM_X1") as caught:
        state_limits(config)
    print(caught.value)


# A run extended until every latch node has settled


def settled_values(figures):
    return {name: value for name, value in figures.items() if name.endswith(("_settled", "_length_us"))}


def rule_misses(figures):
    """Chains and shifters whose settled flag disagrees with their printed move and drift."""
    owners = {name.rsplit("_settled", 1)[0] for name in figures if name.endswith("_settled")}
    return sorted(owner for owner in owners
                  if figures[f"{owner}_settled"] != ((figures[f"{owner}_state_mv"] <= SETTLED_STATE_MV)
                                                     and (figures[f"{owner}_drift_mv"] <= SETTLED_DRIFT_MV)))


def runs(log):
    """Every run that the deck's progress lines report: (length in us, step in us, {chain: (move, drift, holds)})."""
    chains = [chain for found in ISOLATION_CHAINS.values() for chain in found]
    lines = log.split("\n")
    found = []
    for index, line in enumerate(lines):
        if not (match := RUN_LINE.match(line)):
            continue
        rows = {}
        for row in lines[index + 1:index + 1 + len(chains)]:
            words = row.split()
            try:
                rows[words[0]] = tuple(float(word) for word in words[1:])
            except (IndexError, ValueError):
                raise BenchError(f"cannot read the run line {row!r}") from None
        if sorted(rows) != sorted(chains) or any(len(value) != 3 for value in rows.values()):
            raise BenchError(f"the run of {match[1]} s reports {sorted(rows)}, not the three figures of {chains}")
        found.append((float(match[1]) * 1e6, float(match[2]) * 1e6, rows))
    if not found:
        raise BenchError("the log reports no run")
    return found


def slow_hand_runs(farads, start_v, settled_v, extensions):
    """(length in us, move in mV, drift in mV) of each run of the slow stand-in.

    N1 moves from its start toward its DC point with the time constant of 1 Mohm into its capacitance, and the deck
    extends the run tenfold until the move is within 100 mV and the drift over the last tenth within 1 mV.
    """
    tau = SLOW_OHMS * farads
    found = []
    for extension in range(extensions + 1):
        length = FIRST_RUN_US * 1e-6 * 10**extension

        def away(time):
            return abs(start_v - settled_v) * math.exp(-max(0.0, time - DRIFT_START) / tau)

        move_mv = away(length) * 1e3
        drift_mv = (away(0.9 * length) - away(length)) * 1e3
        found.append((length * 1e6, move_mv, drift_mv))
        if move_mv <= SETTLED_STATE_MV and drift_mv <= SETTLED_DRIFT_MV:
            break
    return found


def run_hand_misses(printed, hand):
    """Runs whose length, move or drift is off their hand value: a move by 1 mV, a drift by 2 % and 1 uV."""
    misses = []
    if [round(length, 6) for length, _, _ in hand] != [round(length, 6) for length, _, _ in printed[:len(hand)]]:
        misses.append(f"lengths {[length for length, _, _ in printed]} us against {[length for length, _, _ in hand]}")
    for (length, _, rows), (_, move, drift) in zip(printed, hand):
        for chain, (moved, drifted, _) in rows.items():
            if not abs(moved - move) <= STATE_TOLERANCE_MV or not abs(drifted - drift) <= 0.02 * drift + 1e-3:
                misses.append(f"{chain} at {length:g} us moves {moved:.4g} mV and drifts {drifted:.4g} mV against "
                              f"{move:.4g} and {drift:.4g}")
    return misses


def test_isolation_slow_drift_passes_the_drift_condition_alone_and_is_extended_until_settled(tmp_path):
    levels = {"latch_high": 1.65, "latch_low": 1.65, "latch_settled": 0}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels, extensions=generator.EXTENSIONS)
    log = (tmp_path / "run/run.log").read_text()
    printed, hand = runs(log), slow_hand_runs(1e-9, 1.65, 0, generator.EXTENSIONS)
    for length, step, rows in printed:
        print(f"run of {length:g} us at {step:g} us: " + ", ".join(f"{chain} {move:.4g} mV, {drift:.4g} mV, {holds:g}"
                                                                 for chain, (move, drift, holds) in rows.items()))
    print("hand: " + ", ".join(f"{length:g} us {move:.4g} mV {drift:.4g} mV" for length, move, drift in hand))
    print(settled_values(figures))
    first = printed[0][2]
    assert all(drift <= SETTLED_DRIFT_MV and move > SETTLED_STATE_MV for move, drift, _ in first.values())
    assert run_hand_misses(printed, hand) == []

    # The last run is rerun at half the step, and both hold
    last, check = printed[-2], printed[-1]
    assert last[0] == check[0] == hand[-1][0] and check[1] == pytest.approx(last[1] / 2)
    assert len(printed) == len(hand) + 1
    assert all(figures[name] == 1 for name in figures if name.endswith("_settled"))
    assert all(figures[name] == pytest.approx(hand[-1][0]) for name in figures if name.endswith("_length_us"))
    assert rule_misses(figures) == []
    assert printed_twice(log) == []


def test_isolation_drift_that_outlasts_every_extension_prints_settled_zero_with_both_values(tmp_path):
    # 1 Mohm into 1 mF moves N1 about 0.03 mV over the last tenth of the longest run, so the move decides
    levels = {"latch_high": 1.65, "latch_low": 1.65, "latch_settled": 0, "latch_farads": "1m"}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels, extensions=generator.EXTENSIONS)
    printed = runs((tmp_path / "run/run.log").read_text())
    length, move, drift = slow_hand_runs(1e-3, 1.65, 0, generator.EXTENSIONS)[-1]
    print(f"hand: {length:g} us, {move:.4g} mV, {drift:.4g} mV; {settled_values(figures)}")
    assert len(printed) == generator.EXTENSIONS + 2
    assert length == pytest.approx(FIRST_RUN_US * 10**generator.EXTENSIONS)
    for owner in [chain for chains in ISOLATION_CHAINS.values() for chain in chains] + ["ls_dcvsl_x1", "ls_cm_x1"]:
        assert figures[f"{owner}_settled"] == 0
        assert figures[f"{owner}_length_us"] == pytest.approx(length)
        assert abs(figures[f"{owner}_state_mv"] - move) <= STATE_TOLERANCE_MV
        assert abs(figures[f"{owner}_drift_mv"] - drift) <= 0.02 * drift
    assert rule_misses(figures) == []


@pytest.mark.parametrize("settled_mv, settled", [(101, 0), (99, 1)])
def test_isolation_move_just_past_the_settled_limit(tmp_path, settled_mv, settled):
    # N1 starts at 0 V and has moved about 20 uV of the way to its DC point by the end of the 200 ns run
    levels = {"latch_high": 0, "latch_low": 0, "latch_settled": settled_mv / 1e3}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels)
    print(settled_values(figures))
    assert all(figures[name] == settled for name in figures if name.endswith("_settled"))
    assert rule_misses(figures) == []


def ramp_levels(drift_mv):
    """The ramp stand-in's rate for a move of drift_mv over the last tenth of the first run."""
    return {"latch_rate": drift_mv / 1e3 / (0.1 * FIRST_RUN_US * 1e-6)}


@pytest.mark.parametrize("drift_mv, settled", [(1.02, 0), (0.98, 1)])
def test_isolation_drift_just_past_the_settled_limit(tmp_path, drift_mv, settled):
    # The tenth starts one step early, which adds at most 0.5 % to the drift
    figures = run_isolation(tmp_path, CASES / "ramp_latch.spice", ramp_levels(drift_mv))
    print(settled_values(figures))
    for owner in [chain for chains in ISOLATION_CHAINS.values() for chain in chains] + ["ls_dcvsl_x1", "ls_cm_x1"]:
        assert drift_mv * (1 - 1e-6) <= figures[f"{owner}_drift_mv"] <= drift_mv * (1 + 1 / (0.1 * RUN_STEPS))
        assert abs(figures[f"{owner}_state_mv"] - 10 * drift_mv) <= STATE_TOLERANCE_MV
        assert figures[f"{owner}_settled"] == settled
    assert rule_misses(figures) == []


def test_isolation_dropped_move_condition_is_caught(tmp_path):
    levels = {"latch_high": 1.65, "latch_low": 1.65, "latch_settled": 0}
    figures = run_isolation(tmp_path, CASES / "slow_latch.spice", levels, patch="isolation_move_condition.patch",
                            extensions=generator.EXTENSIONS)
    printed = runs((tmp_path / "run/run.log").read_text())
    misses = run_hand_misses(printed, slow_hand_runs(1e-9, 1.65, 0, generator.EXTENSIONS))
    print(f"isolation_move_condition.patch: {misses}; against the rule: {rule_misses(figures)}")
    assert misses and rule_misses(figures)


def test_isolation_dropped_drift_condition_is_caught(tmp_path):
    figures = run_isolation(tmp_path, CASES / "ramp_latch.spice", ramp_levels(1.02),
                            patch="isolation_drift_condition.patch")
    print(f"isolation_drift_condition.patch: {settled_values(figures)}; against the rule: {rule_misses(figures)}")
    assert rule_misses(figures) == sorted(ISOLATION_CHAINS["LS_DCVSL_X1"] + ISOLATION_CHAINS["LS_CM_X1"]
                                          + ["ls_cm_x1", "ls_dcvsl_x1"])


@pytest.mark.parametrize("level_v", [0, 1.1])
def test_isolation_settled_output_level_is_a_share_of_vddh(tmp_path, level_v):
    figures = run_isolation(tmp_path, CASES / "firm_latch.spice", {"firm_out": level_v},
                            extensions=generator.EXTENSIONS)
    levels = {name: value for name, value in figures.items() if name.endswith("_h_level")}
    print(f"X held at {level_v} V of 3.3 V: {levels}; {settled_values(figures)}")
    assert all(value == pytest.approx(level_v / 3.3, abs=1e-4) for value in levels.values())
    assert all(figures[name] == pytest.approx(FIRST_RUN_US) for name in figures if name.endswith("_length_us"))
    assert printed_twice((tmp_path / "run/run.log").read_text()) == []


def test_isolation_missing_figure_fails():
    values = {name: 1.0 for name in figure_names()}
    del values["cm_high_length_us"]
    with pytest.raises(BenchError, match=r"printed no \['cm_high_length_us'\]") as caught:
        isolation_figures(values)
    print(caught.value)


@pytest.mark.parametrize("name", ["ls_cm_x1_settled", "dcvsl_low_x_low"])
def test_isolation_flag_other_than_zero_or_one_fails(name):
    values = {name: 1.0 for name in figure_names()} | {name: 0.5}
    with pytest.raises(BenchError, match=f"{name} 0.5") as caught:
        isolation_figures(values)
    print(caught.value)


@pytest.mark.parametrize("line", ["isolation run of 2E-07 s at a step of 1E-10 s: move and drift in mV\ndcvsl_high 1 2",
                                  "no run here"])
def test_isolation_garbled_or_missing_run_line_fails(line):
    with pytest.raises(BenchError) as caught:
        runs(line)
    print(caught.value)


def test_isolation_study_deck_differs_in_its_count_of_extensions_alone():
    study, signoff = generator.isolation_deck(extensions=0), generator.isolation_deck()
    changed = [(old, new) for old, new in zip(study.split("\n"), signoff.split("\n")) if old != new]
    print("\n".join(f"{old}\n{new}" for old, new in changed))
    assert len(study.split("\n")) == len(signoff.split("\n"))
    assert len(changed) == 3
    assert "0 times at most" in changed[0][0] and f"{generator.EXTENSIONS} times at most" in changed[0][1]
    assert all(old.endswith("($extension lt 0)") and new.endswith(f"($extension lt {generator.EXTENSIONS})")
               for old, new in changed[1:])


# A drifting latch with nothing to hold it, settled in the same latch state


def settled_outputs(deck):
    """The deck with each shifter output printed after the operating point."""
    outputs = [f"h_{chain}" for chains in ISOLATION_CHAINS.values() for chain in chains]
    prints = [f"let settled_{node} = v({node})" for node in outputs]
    prints.append("print " + " ".join(f"settled_{node}" for node in outputs))
    text = deck.read_text()
    if text.count("\nop\n") != 1:
        raise BenchError(f"{deck.name} has no single op")
    deck.write_text(text.replace("\nop\n", "\nop\n" + "\n".join(prints) + "\n", 1))
    return outputs


def output_moves(folder, patch=None):
    """The plain cell's bench, beside LS_CM_X1: {output node: volts moved to the operating point} and the figures.

    The deck prints the outputs after every operating point, and the last, after the check, is taken.
    """
    shifters = {"LS_DCVSL_X1": CASES / "plain_dcvsl.spice", "LS_CM_X1": ROOT / "cells/LS_CM_X1.spice"}
    deck, cells = isolation_with(folder, shifters)
    if patch:
        apply_patch(deck, CASES / patch, folder / "patched.sp")
        deck = folder / "patched.sp"
    outputs = settled_outputs(deck)
    values = run_deck(deck, folder / "run", cells)
    names = [name for node in outputs for name in (f"kept_{node}", f"settled_{node}")]
    unread = [name for name in names if math.isnan(values.get(name, math.nan))]
    if unread:
        raise BenchError(f"the bench printed no number for {unread}")
    moves = {node: abs(values[f"settled_{node}"] - values[f"kept_{node}"]) for node in outputs}
    print(", ".join(f"{node} {values[f'kept_{node}']:.3f} V to {values[f'settled_{node}']:.3f} V" for node in outputs))

    # Each operating point follows a reset of its own, and a transient's initial solution is left out
    parts = (folder / "run/run.log").read_text().split("Reset re-loads")[1:]
    points = [part for part in parts if "Initial Transient Solution" not in part]
    if not points:
        raise BenchError(f"{deck.name} took no operating point after a reset")
    stepped = any("gmin stepping" in part for part in points)
    print(f"the operating points {'fell back on' if stepped else 'needed no'} gmin stepping")
    return moves, isolation_figures(values), stepped


def test_isolation_plain_latch_keeps_its_state_and_fails_on_its_drift(tmp_path):
    moves, figures, _ = output_moves(tmp_path)
    chains = ISOLATION_CHAINS["LS_DCVSL_X1"]
    print("largest latch moves: " + ", ".join(f"{chain} {figures[f'{chain}_state_mv']:.0f} mV" for chain in chains))
    assert all(moves[f"h_{chain}"] < 0.1 for chain in chains)
    assert "LS_DCVSL_X1" in state_misses(figures)


# Listed miss (todo:test:isolation_newton_limit in signoff/pending)
@pytest.mark.xfail(strict=True, reason="with abstol at 10 fA in the operating point, the default limit of 100 Newton "
                                       "iterations still falls back on gmin stepping but now settles the plain cell in "
                                       "the state that its transient left, so the planted bug flips no output of "
                                       "LS_DCVSL_X1 at tt; with the default abstol it flipped h_dcvsl_low to 3.28 V")
def test_isolation_default_newton_limit_settles_the_other_state(tmp_path):
    moves, _, stepped = output_moves(tmp_path, "isolation_newton_limit.patch")
    flipped = [node for node, move in moves.items() if move > 0.5 * 3.3]
    print(f"outputs that changed state: {flipped}")
    assert stepped
    assert set(flipped) & {f"h_{chain}" for chain in ISOLATION_CHAINS["LS_DCVSL_X1"]}
