"""Keeper screen of LS_DCVSL_X1."""

import csv
import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from hustle import benches, schematic, vddl
from hustle.docs import significant, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hustle.toml"
LIMITS = ROOT / "signoff/hustle.limits.toml"
CELL = "LS_DCVSL_X1"
BENCH = "ls_dcvsl_x1"
CORNERS = ("tt", "ss")

# Devices that a form changes, and the prefix that marks a keeper
PULL_DOWNS = ("XMN1", "XMN2")
OUTPUT = "XMPO"
LOADS = ("XMP1", "XMP2")
KEEPER = "XMK"

# Locked row of the lowest VDDL, and the bottom of every search
VDDL_ROW = "ls_dcvsl_x1_vddl_min"
FLOOR_MV = 800

# Every form is over the 3.3 V thick-oxide rating on these rows, so they are compared, not held
STRESS_ROWS = "ls_dcvsl_x1_thick_"

# Sums of relative tp and energy closer than this share are decided by stress
TIE = 0.01

# The thesis' method balances tpLH and tpHL, so a form further apart than this share of its tp at the loads it
# draws would be sized again by the load sweep, and its figures are not those of a sized cell
BALANCE = 0.05

VERDICT = re.compile(r"row ([\w.+-]+), (not measured|(met|missed|measured)( on the schematic)?): ")

# Figures of each form as (row, corner) in the run's values.csv
FIGURES = {
    "tplh_tt": ("ls_dcvsl_x1_tplh_ps_tt", "tt"),
    "tphl_tt": ("ls_dcvsl_x1_tphl_ps_tt", "tt"),
    "tp_tt": ("ls_dcvsl_x1_tp", "tt"),
    "tp_ss": ("ls_dcvsl_x1_tp_ss", "ss"),
    "energy_tt": ("ls_dcvsl_x1_energy", "tt"),
    "vddh_tt": ("isolation_ls_dcvsl_x1_vddh", "tt"),
    "vddh_ss": ("isolation_ls_dcvsl_x1_vddh_ss", "ss"),
    "state_tt": ("isolation_ls_dcvsl_x1_state", "tt"),
    "state_ss": ("isolation_ls_dcvsl_x1_state", "ss"),
    "vgs_tt": ("ls_dcvsl_x1_thick_vgs", "tt"),
    "vgs_ss": ("ls_dcvsl_x1_thick_vgs", "ss"),
}


class KeeperError(Exception):
    pass


@dataclass(frozen=True)
class Keeper:
    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} VSS sg13_hv_nmos w={self.width:.2f}u "
                f"l={self.length:.2f}u ng=1 m=1")


@dataclass(frozen=True)
class Form:
    """A change to the committed schematic. An output or load of None keeps the committed width."""
    name: str
    keeper: str
    keepers: tuple
    fingers: int
    output: float = None
    load: float = None


def cross_coupled(width, length):
    return (Keeper("XMK1", "N1", "N2", "VSS", width, length), Keeper("XMK2", "N2", "N1", "VSS", width, length))


# Forms A and D draw the 0.80 um output PMOS with 0.34 um loads, and the others keep the committed widths
FORMS = (
    Form("A", "none", (), 2, 0.80, 0.34),
    Form("B", "cross-coupled", cross_coupled(0.30, 0.45), 2),
    Form("C", "half latch", (Keeper("XMK1", "N1", "X", "VSS", 0.30, 4.00),), 2),
    Form("D", "cross-coupled", cross_coupled(0.30, 0.45), 3, 0.80, 0.34),
    Form("E", "cross-coupled", cross_coupled(0.30, 0.45), 3, 0.45, 0.36),
    Form("F", "cross-coupled", cross_coupled(0.30, 0.90), 3),
    Form("G", "cross-coupled", cross_coupled(0.30, 0.45), 4),
)
BASELINE = "A"
COMMITTED = "E"


@dataclass(frozen=True)
class Outcome:
    form: Form
    verdicts: dict
    figures: dict
    lowest: dict


@dataclass(frozen=True)
class Screen:
    outcomes: tuple
    chosen: Outcome
    limit: float
    committed: str


# Specification

def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise KeeperError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KeeperError(f"cannot read {path}: {error}") from None


def binding_rows(config=CONFIG):
    """Names of the binding rows of the shifter's bench and of its isolation figures, in the config's order."""
    top = load(config)
    includes = top.get("include", [])
    rows = list(top.get("spec", []))
    for name in [includes] if isinstance(includes, str) else includes:
        rows += load(ROOT / name).get("spec", [])
    found = []
    for row in rows:
        name, figure = row.get("name", ""), row.get("figure", "")
        if row.get("stretch") or name.startswith(STRESS_ROWS):
            continue
        if figure.startswith(f"{BENCH}.") or figure.startswith(f"{benches.ISOLATION}.{BENCH}_"):
            found.append(name)
    if not found:
        raise KeeperError(f"{config} holds no binding row of the {BENCH} bench or of its isolation figures")
    return tuple(found)


def limits(path=LIMITS):
    """({corner: VDD in mV}, the lowest-VDDL row's bound in mV) from the locked limits file."""
    data = load(path)
    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    tops = {}
    for name in CORNERS:
        try:
            tops[name] = round(float(corners[name]["vdd"]) * 1000)
        except (KeyError, TypeError, ValueError):
            raise KeeperError(f"{path} gives no VDD for the corner {name}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == VDDL_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0].get("unit") != "mV":
        raise KeeperError(f"{path} holds no {VDDL_ROW} row with a max in mV")
    return tops, float(rows[0]["max"])


# Variant schematics

def rewrite(form, text, path):
    """The committed schematic's text with the form's keepers, fingers and widths."""
    settings = {name: ("m", str(form.fingers)) for name in PULL_DOWNS}
    if form.output is not None:
        settings[OUTPUT] = ("w", f"{form.output:.2f}u")
    if form.load is not None:
        settings |= {name: ("w", f"{form.load:.2f}u") for name in LOADS}
    names = [keeper.name for keeper in form.keepers]
    odd = [name for name in names if not name.startswith(KEEPER)]
    if odd or len(set(names)) != len(names):
        raise KeeperError(f"form {form.name}: keepers must have names of their own that begin with {KEEPER}, "
                          f"not {', '.join(names)}")

    # Drop the committed keepers and put the form's where they stood, else ahead of .ends
    lines, place, changed = [], None, set()
    for line in text.split("\n"):
        words = line.split()
        head = words[0] if words else ""
        if head.upper().startswith(KEEPER):
            place = len(lines) if place is None else place
            continue
        if head.lower() == ".ends" and place is None:
            place = len(lines)
        if head in settings:
            key, value = settings[head]
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
            if count != 1:
                raise KeeperError(f"{path}: {head} has {count} values of {key}")
            changed.add(head)
        lines.append(line)
    missing = sorted(set(settings) - changed)
    if missing:
        raise KeeperError(f"{path} has no {', '.join(missing)}")
    if place is None:
        raise KeeperError(f"{path} has no .ends")
    lines[place:place] = [keeper.line() for keeper in form.keepers]
    return "\n".join(lines)


def variant(form, folder):
    """Write every committed schematic into folder/cells, with the form's LS_DCVSL_X1."""
    cells = Path(folder) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for path in sorted(schematic.SCHEMATICS.glob("*.spice")):
        shutil.copy(path, cells)
    path = cells / f"{CELL}.spice"
    path.write_text(rewrite(form, path.read_text(), path))
    schematic.read(CELL, cells)
    return cells


def check_committed(form, cells):
    """Fail unless the committed form's variant in cells holds exactly the committed schematic's devices."""
    ports, devices = schematic.read(CELL, cells)
    committed_ports, committed = schematic.read(CELL)
    if ports != committed_ports:
        raise KeeperError(f"form {form.name} gives {CELL} the ports {' '.join(ports)}, the schematic "
                          f"{' '.join(committed_ports)}")
    differ = sorted(name for name in set(devices) | set(committed) if devices.get(name) != committed.get(name))
    if differ:
        raise KeeperError(f"form {form.name} does not reproduce the committed {CELL}: {', '.join(differ)} differ")


def sizes(form):
    """(fingers, output PMOS um, load um) that the form draws."""
    _, devices = schematic.read(CELL)
    return (form.fingers, form.output if form.output is not None else devices[OUTPUT].width,
            form.load if form.load is not None else devices[LOADS[0]].width)


# Reading a run

def read_verdicts(text, rows, where="signoff sim"):
    """{row: met, missed, measured or not measured} for the named rows from signoff's printed lines."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        if not match or (match[3] and not match[4]):
            raise KeeperError(f"{where}: cannot read {line.strip()!r}")
        if match[1] in found:
            raise KeeperError(f"{where} prints {match[1]} twice")
        found[match[1]] = match[3] or match[2]
    missing = [row for row in rows if row not in found]
    if missing:
        raise KeeperError(f"{where} prints no verdict of {', '.join(missing)}")
    return {row: found[row] for row in rows}


def read_values(path, wanted=FIGURES):
    """{figure: value} from the values.csv of a schematic run; a missing, doubled or unreadable value fails."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise KeeperError(f"cannot read {path}: {error.strerror}") from None
    keys = {place: name for name, place in wanted.items()}
    figures = {}
    for line in lines:
        name = keys.get((line.get("row"), line.get("where")))
        if name is None:
            continue
        if name in figures:
            raise KeeperError(f"{path} gives {line['row']} at {line['where']} twice")
        if line.get("netlist") != "schematic":
            raise KeeperError(f"{path}: {line['row']} ran on the {line.get('netlist')} netlist, not the schematic")
        try:
            value = float(line.get("value"))
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise KeeperError(f"{path}: {line['row']} at {line['where']} reads {line.get('value')!r}")
        figures[name] = value
    missing = [f"{row} at {corner}" for name, (row, corner) in wanted.items() if name not in figures]
    if missing:
        raise KeeperError(f"{path} has no {', '.join(missing)}")
    return figures


# Running a form

def run_benches(form, folder, cores, rows):
    """(verdicts, figures) of the shifter's bench and the isolation bench on the form, both corners."""
    folder = Path(folder)
    command = ["signoff", "sim", str(CONFIG), BENCH, benches.ISOLATION, "--schematic",
               "-D", f"schematics={folder / 'cells'}", "-D", f"benches={folder / 'benches'}",
               "-j", str(cores), "--out", str(folder / "benches_run")]
    print(f"keepers: form {form.name}, {BENCH} and {benches.ISOLATION} at {' and '.join(CORNERS)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sim.log").write_text(log)

    # signoff sim exits 1 when a row misses, which the stress rows always do
    if done.returncode not in vddl.ACCEPTED_EXITS:
        raise KeeperError(f"signoff sim failed on form {form.name} (exit {done.returncode}): see {folder / 'sim.log'}")
    verdicts = read_verdicts(log, rows, folder / "sim.log")
    figures = read_values(folder / "benches_run/spec/values.csv")
    missed = [row for row, verdict in verdicts.items() if verdict != "met"]
    print(f"keepers: form {form.name}, tp {figures['tp_tt']:.1f} ps and energy {figures['energy_tt']:.1f} fJ at tt, "
          f"rows {'missed: ' + ', '.join(missed) if missed else 'all met'}", flush=True)
    return verdicts, figures


def lowest_vddl(form, corner, folder, top):
    """The form's lowest translating VDDL in mV at the corner, bisected on its schematic with one core."""
    folder = Path(folder)
    runner = vddl.signoff_runner(BENCH, corner, folder / f"vddl_{corner}", 1, schematics=folder / "cells",
                                 benches=folder / "benches")

    def translates(volts):
        found = runner(volts)
        words = {True: "translates", False: "does not translate", None: "gives no figure"}
        print(f"keepers: form {form.name} at {corner}: "
              + ", ".join(f"{value} mV {words[found.get(value)]}" for value in volts), flush=True)
        return found

    lowest, _ = vddl.search(translates, top, FLOOR_MV, 1)
    print(f"keepers: form {form.name} translates down to {lowest} mV at {corner}", flush=True)
    return lowest


def screen(workers, root, forms=FORMS, committed=COMMITTED):
    """Run every form, choose one by the rule of choose(), and return the Screen."""
    root = Path(root)
    rows = binding_rows()
    tops, limit = limits()

    # Write each form's schematics and benches, and hold the committed form to the schematic
    folders = {}
    for form in forms:
        folders[form.name] = root / form.name
        cells = variant(form, folders[form.name])
        benches.write(folders[form.name] / "benches", folder=cells)
    named = {form.name: form for form in forms}
    if committed not in named:
        raise KeeperError(f"no form is named {committed}, the committed one")
    check_committed(named[committed], folders[committed] / "cells")
    print(f"keepers: {len(forms)} forms written under {root}, form {committed} equal to the committed {CELL}",
          flush=True)

    # Run both searches and the benches of every form, one core a job
    jobs = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for form in forms:
            folder = folders[form.name]
            for corner in CORNERS:
                jobs[pool.submit(lowest_vddl, form, corner, folder, tops[corner])] = (form.name, corner)
            jobs[pool.submit(run_benches, form, folder, 1, rows)] = (form.name, "benches")
        results = {}
        try:
            for future in as_completed(jobs):
                results[jobs[future]] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    outcomes = tuple(Outcome(form, *results[(form.name, "benches")],
                             {corner: results[(form.name, corner)] for corner in CORNERS}) for form in forms)
    chosen = choose(outcomes, limit)
    print(f"keepers: form {chosen.form.name} is chosen", flush=True)
    return Screen(outcomes, chosen, limit, committed)


# Choosing a form

def misses(outcome, limit):
    """What keeps the form from holding every row: each row not met, and each corner over the VDDL row."""
    found = [f"{row} ({verdict})" for row, verdict in outcome.verdicts.items() if verdict != "met"]
    found += [f"{VDDL_ROW} at {corner} ({outcome.lowest[corner]} mV)" for corner in CORNERS
              if outcome.lowest[corner] > limit]
    return found


def imbalance(outcome):
    """How far apart tpLH and tpHL lie at tt, as a share of tp."""
    return abs(outcome.figures["tplh_tt"] - outcome.figures["tphl_tt"]) / outcome.figures["tp_tt"]


def unbalanced(outcome):
    """Why the form is out of balance at the loads it draws, or an empty list."""
    share = imbalance(outcome)
    if share <= BALANCE:
        return []
    return [f"balance (tpLH {outcome.figures['tplh_tt']:.1f} ps and tpHL {outcome.figures['tphl_tt']:.1f} ps at tt, "
            f"{share * 100:.1f} % of tp apart)"]


def relative(outcome, baseline):
    """tp plus energy at tt, each as a share of the baseline's."""
    return (outcome.figures["tp_tt"] / baseline.figures["tp_tt"]
            + outcome.figures["energy_tt"] / baseline.figures["energy_tt"])


def choose(outcomes, limit, baseline=BASELINE):
    """The form that holds every row in balance with the least relative tp and energy, lower thick VGS within TIE."""
    found = [outcome for outcome in outcomes if outcome.form.name == baseline]
    if len(found) != 1:
        raise KeeperError(f"{len(found)} forms are named {baseline}, the baseline")
    base = found[0]
    for name in ("tp_tt", "energy_tt"):
        if not base.figures[name] > 0:
            raise KeeperError(f"form {baseline} reads {base.figures[name]} for {name}, so nothing can be relative to it")
    holding = [outcome for outcome in outcomes if not misses(outcome, limit) + unbalanced(outcome)]
    if not holding:
        raise KeeperError("no form holds every row in balance: " + "; ".join(
            f"{outcome.form.name} misses {', '.join(misses(outcome, limit) + unbalanced(outcome))}"
            for outcome in outcomes))
    sums = {outcome.form.name: relative(outcome, base) for outcome in holding}
    least = min(sums.values())
    close = [outcome for outcome in holding if sums[outcome.form.name] <= least * (1 + TIE)]
    return min(close, key=lambda outcome: (outcome.figures["vgs_tt"], sums[outcome.form.name], outcome.form.name))


# Extracted cell

def extracted_lowest(workers, root):
    """{corner: (lowest VDDL mV, {mV: translates} of the rerun)} of the committed cell's extraction."""
    root = Path(root)
    tops, _ = limits()
    cores = max(1, workers // len(CORNERS))

    def corner_lowest(corner):
        translates = vddl.signoff_runner(BENCH, corner, root / f"search_{corner}", cores)
        found, _ = vddl.search(translates, tops[corner], FLOOR_MV, cores)
        print(f"keepers: extracted {CELL} translates down to {found} mV at {corner}", flush=True)
        again = vddl.confirm(vddl.signoff_runner(BENCH, corner, root / f"rerun_{corner}", cores), found)
        print(f"keepers: the rerun at {corner} gives {found} mV translating and {found - 1} mV not", flush=True)
        return found, again

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(CORNERS)))) as pool:
        return dict(zip(CORNERS, pool.map(corner_lowest, CORNERS)))


def misfits(result, extracted):
    """FAIL lines: a chosen form other than the committed one, an extracted corner over the VDDL row."""
    lines = []
    if result.chosen.form.name != result.committed:
        lines.append(f"{CELL} draws keeper form {result.committed}, the keeper screen chooses form "
                     f"{result.chosen.form.name}")
    lines += [f"{CELL} extracted translates down to {found} mV at {corner}, over the {VDDL_ROW} row of "
              f"{result.limit:g} mV" for corner, (found, _) in extracted.items() if found > result.limit]
    return lines


# Reports

def write_table(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["form", "keeper", "fingers", *FIGURES, *(f"vddl_{corner}_mv" for corner in CORNERS),
                         "holds", "balanced", "chosen"])
        for outcome in result.outcomes:
            writer.writerow([outcome.form.name, outcome.form.keeper, outcome.form.fingers,
                             *(outcome.figures[name] for name in FIGURES),
                             *(outcome.lowest[corner] for corner in CORNERS),
                             int(not misses(outcome, result.limit)), int(not unbalanced(outcome)),
                             int(outcome is result.chosen)])


def keeper_size(form):
    return ", ".join(dict.fromkeys(f"{keeper.width:.2f}/{keeper.length:.2f}" for keeper in form.keepers))


def screen_rst(result):
    outcomes = result.outcomes
    base = next(outcome for outcome in outcomes if outcome.form.name == BASELINE)
    drawn = {outcome.form.name: sizes(outcome.form) for outcome in outcomes}

    def row(label, value):
        return [label] + [value(outcome) for outcome in outcomes]

    rows = [
        row("keeper", lambda outcome: outcome.form.keeper),
        row("keeper W/L um", lambda outcome: keeper_size(outcome.form)),
        row("pull-down fingers", lambda outcome: str(drawn[outcome.form.name][0])),
        row("output PMOS um", lambda outcome: f"{drawn[outcome.form.name][1]:.2f}"),
        row("loads um", lambda outcome: f"{drawn[outcome.form.name][2]:.2f}"),
        row("tpLH tt ps", lambda outcome: f"{outcome.figures['tplh_tt']:.1f}"),
        row("tpHL tt ps", lambda outcome: f"{outcome.figures['tphl_tt']:.1f}"),
        row("tp tt ps", lambda outcome: f"{outcome.figures['tp_tt']:.1f}"),
        row("tp ss ps", lambda outcome: f"{outcome.figures['tp_ss']:.1f}"),
        row("energy tt fJ", lambda outcome: f"{outcome.figures['energy_tt']:.1f}"),
        row("relative tp + energy", lambda outcome: f"{relative(outcome, base):.3f}"),
        row("VDD off, VDDH tt nW", lambda outcome: significant(outcome.figures["vddh_tt"])),
        row("VDD off, VDDH ss nW", lambda outcome: significant(outcome.figures["vddh_ss"])),
        row("latch state move mV", lambda outcome: significant(max(outcome.figures["state_tt"],
                                                                   outcome.figures["state_ss"]))),
        row("lowest VDDL tt mV", lambda outcome: str(outcome.lowest["tt"])),
        row("lowest VDDL ss mV", lambda outcome: str(outcome.lowest["ss"])),
        row("thick VGS tt V", lambda outcome: f"{outcome.figures['vgs_tt']:.3f}"),
        row("thick VGS ss V", lambda outcome: f"{outcome.figures['vgs_ss']:.3f}"),
        row("tpLH to tpHL, % of tp", lambda outcome: f"{imbalance(outcome) * 100:.1f}"),
        row("holds every row", lambda outcome: "no" if misses(outcome, result.limit) else "yes"),
        row("balanced at its loads", lambda outcome: "no" if unbalanced(outcome) else "yes"),
        row("chosen", lambda outcome: "yes" if outcome is result.chosen else ""),
    ]
    missing = [(outcome.form.name, ", ".join(misses(outcome, result.limit) + unbalanced(outcome)))
               for outcome in outcomes if misses(outcome, result.limit) + unbalanced(outcome)]
    text = [
        "Keepers of LS_DCVSL_X1",
        "----------------------",
        "",
        "With VDD off, A and AN both sit at 0 V, so nothing drives the low latch node of a plain DCVSL,",
        "and once that node drifts up the output inverter draws current from VDDH. LS_DCVSL_X1 therefore",
        "carries NMOS keepers that hold its latch nodes at their rails. A form holds every row if signoff",
        f"finds every binding row of the {BENCH} bench and every isolation row of LS_DCVSL_X1 met, and its",
        f"lowest VDDL is within the {VDDL_ROW} row ({result.limit:g} mV) at tt and at ss. A form is compared",
        "at the loads it draws, so it must also be in balance there as the thesis' method leaves it, with",
        f"tpLH and tpHL at tt no more than {BALANCE * 100:g} % of tp apart, because the load sweep would size any",
        "other form again. Of the forms that hold every row in balance, the one with the least sum of tp and",
        f"energy at tt, each relative to form {BASELINE}, is chosen, and between forms within {TIE * 100:g} % of that",
        "sum the lower largest thick-oxide VGS at tt decides.",
        "",
        f"Each form is a change to the committed schematic. Form {BASELINE} is the landed cell with no keeper,",
        f"form {result.committed} is the committed schematic, and the half latch is one NMOS on N1 gated by X.",
        "Form D draws three pull-down fingers with the landed output PMOS and loads, which leaves tpLH far",
        "below tpHL, so the committed form narrows the output PMOS until the load sweep balances. The",
        "figures are from the study's own runs in ``make test``. Each form is written with every other",
        "schematic, and the benches generated from them, into a folder of its own",
        f"(build/sizing/keepers/FORM), where the {BENCH} and {benches.ISOLATION} benches run through",
        "``signoff sim --schematic`` at tt and ss, and every figure is kept in build/sizing/keepers.csv.",
        f"The lowest VDDL is bisected to 1 mV on the same schematic, from the corner's VDD down to {FLOOR_MV} mV.",
        "The thick-oxide stress rows are left out of the rule, because every form is over the 3.3 V",
        "rating on them, and the table compares the largest VGS instead. The VDDH power is settled with",
        "VDD at 0 V, and the latch state move is the isolation bench's state figure at the worse corner.",
        "",
        table(["form"] + [outcome.form.name for outcome in outcomes], rows),
        "",
    ]
    if missing:
        text += ["The forms that do not hold every row in balance miss these:", "",
                 table(["form", "missed"], missing), ""]
    return "\n".join(text)


def extracted_rst(extracted, limit):
    words = {True: "translates", False: "does not translate"}
    rows = [(corner, str(found), words.get(again.get(found), "no figure"),
             words.get(again.get(found - 1), "no figure"), f"{limit:g}")
            for corner, (found, again) in extracted.items()]
    text = [
        "Lowest VDDL after extraction",
        "----------------------------",
        "",
        "The committed LS_DCVSL_X1 is bisected the same way on its extracted netlist, from the corner's VDD",
        f"down to {FLOOR_MV} mV. The found VDDL and the one 1 mV below it are then run again in fresh",
        "folders, where the first must translate and the second must not.",
        "",
        table(["corner", "lowest VDDL mV", "rerun there", "rerun 1 mV below", f"{VDDL_ROW} mV"], rows),
        "",
    ]
    return "\n".join(text)
