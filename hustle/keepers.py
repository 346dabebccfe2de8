"""Keeper screen of LS_DCVSL_X1."""

import csv
import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, field, replace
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

# Locked row of the lowest VDDL, and the bottom of every search's first bracket
VDDL_ROW = "ls_dcvsl_x1_vddl_min"
BOTTOM_MV = 800

# Simulations of one form's benches: the shifter's bench and the isolation bench at each corner
BENCH_RUNS = 4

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
    """A form's bench verdicts and figures, its lowest VDDL in mV at each corner searched, and why any was not."""
    form: Form
    verdicts: dict
    figures: dict
    lowest: dict
    not_run: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)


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
    """(The form's lowest translating VDDL in mV at the corner, simulations run), searched on its schematic."""
    folder = Path(folder)
    runner = vddl.signoff_runner(BENCH, corner, folder / f"vddl_{corner}", 1, schematics=folder / "cells",
                                 benches=folder / "benches")

    def translates(volts):
        found = runner(volts)
        words = {True: "translates", False: "does not translate", None: "gives no figure"}
        print(f"keepers: form {form.name} at {corner}: "
              + ", ".join(f"{value} mV {words[found.get(value)]}" for value in volts), flush=True)
        return found

    lowest, results = vddl.search(translates, top, BOTTOM_MV, vddl.POINTS)
    print(f"keepers: form {form.name} translates down to {lowest} mV at {corner}, {len(results)} runs", flush=True)
    return lowest, len(results)


def pruned(outcome, limit):
    """{corner: why} of the searches that can no longer change the choice, from what the form has run so far."""
    reasons = row_misses(outcome) + unbalanced(outcome)
    if reasons:
        return {corner: f"misses {', '.join(reasons)}" for corner in CORNERS if corner not in outcome.lowest}
    first = CORNERS[0]
    if outcome.lowest.get(first) is not None and outcome.lowest[first] > limit:
        return {corner: f"{outcome.lowest[first]} mV at {first}, over the {limit:g} mV row" for corner in CORNERS[1:]
                if corner not in outcome.lowest}
    return {}


def screen(pool, root, forms=FORMS, committed=COMMITTED):
    """Run every form on pool, one core a job, choose one by the rule of choose(), and return the Screen."""
    root = Path(root)
    rows = binding_rows()
    tops, limit = limits()

    # Write each form's schematics and benches, and hold the committed form to the schematic
    folders = {}
    for form in forms:
        folders[form.name] = root / form.name
        cells = variant(form, folders[form.name])
        benches.write(folders[form.name] / "benches", folder=cells, extensions=0)
    named = {form.name: form for form in forms}
    if committed not in named:
        raise KeeperError(f"no form is named {committed}, the committed one")
    check_committed(named[committed], folders[committed] / "cells")
    print(f"keepers: {len(forms)} forms written under {root}, form {committed} equal to the committed {CELL}",
          flush=True)

    # Run every form's benches first, then a form's searches one corner after the other. Every row is a hard
    # filter, so a search that pruned() names cannot change the choice and is left out.
    outcomes, pending = {}, {}
    for form in forms:
        pending[pool.submit(run_benches, form, folders[form.name], 1, rows)] = (form, "benches")
    try:
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                form, step = pending.pop(future)
                if step == "benches":
                    outcome = Outcome(form, *future.result(), {}, {}, {"benches": BENCH_RUNS})
                else:
                    lowest, runs = future.result()
                    outcome = outcomes[form.name]
                    outcome = replace(outcome, lowest=outcome.lowest | {step: lowest}, runs=outcome.runs | {step: runs})
                skipped = pruned(outcome, limit)
                for corner, reason in skipped.items():
                    print(f"keepers: form {form.name} runs no search at {corner}: {reason}", flush=True)
                outcome = replace(outcome, not_run=outcome.not_run | skipped)
                outcomes[form.name] = outcome
                following = [corner for corner in CORNERS if corner not in outcome.lowest | outcome.not_run]
                if following:
                    job = pool.submit(lowest_vddl, form, following[0], folders[form.name], tops[following[0]])
                    pending[job] = (form, following[0])
    except BaseException:
        for future in pending:
            future.cancel()
        raise

    ordered = tuple(outcomes[form.name] for form in forms)
    chosen = choose(ordered, limit)
    print(f"keepers: form {chosen.form.name} is chosen", flush=True)
    return Screen(ordered, chosen, limit, committed)


# Choosing a form

def row_misses(outcome):
    """The binding rows of the benches that the form does not meet."""
    return [f"{row} ({verdict})" for row, verdict in outcome.verdicts.items() if verdict != "met"]


def vddl_misses(outcome, limit):
    """Each corner whose lowest VDDL is over the row or was not searched; a corner with neither fails."""
    found = []
    for corner in CORNERS:
        value = outcome.lowest.get(corner)
        if corner in outcome.not_run:
            if value is not None or not isinstance(outcome.not_run[corner], str) or not outcome.not_run[corner]:
                raise KeeperError(f"form {outcome.form.name} at {corner}: a search that was not run needs a reason "
                                  f"and no value, not {value!r} and {outcome.not_run[corner]!r}")
            found.append(f"{VDDL_ROW} at {corner} (not run)")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KeeperError(f"form {outcome.form.name} has no lowest VDDL at {corner} ({value!r}) and no reason "
                              f"why its search was not run")
        elif value > limit:
            found.append(f"{VDDL_ROW} at {corner} ({value} mV)")
    return found


def misses(outcome, limit):
    """What keeps the form from holding every row: each row not met, and each corner over the VDDL row or not run."""
    return row_misses(outcome) + vddl_misses(outcome, limit)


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

def extracted_lowest(pool, root):
    """{corner: (lowest VDDL mV, {mV: translates} of the rerun, search runs)} of the committed cell's extraction."""
    root = Path(root)
    tops, _ = limits()

    def corner_lowest(corner):
        translates = vddl.signoff_runner(BENCH, corner, root / f"search_{corner}", 1)
        found, results = vddl.search(translates, tops[corner], BOTTOM_MV, vddl.POINTS)
        print(f"keepers: extracted {CELL} translates down to {found} mV at {corner}, {len(results)} runs", flush=True)
        again = vddl.confirm(vddl.signoff_runner(BENCH, corner, root / f"rerun_{corner}", 1), found)
        print(f"keepers: the rerun at {corner} gives {found} mV translating and {found - 1} mV not", flush=True)
        return found, again, len(results)

    jobs = {corner: pool.submit(corner_lowest, corner) for corner in CORNERS}
    return {corner: job.result() for corner, job in jobs.items()}


def misfits(result, extracted):
    """FAIL lines: a chosen form other than the committed one, an extracted corner over the VDDL row."""
    lines = []
    if result.chosen.form.name != result.committed:
        lines.append(f"{CELL} draws keeper form {result.committed}, the keeper screen chooses form "
                     f"{result.chosen.form.name}")
    lines += [f"{CELL} extracted translates down to {found} mV at {corner}, over the {VDDL_ROW} row of "
              f"{result.limit:g} mV" for corner, (found, *_) in extracted.items() if found > result.limit]
    return lines


# Reports

def write_table(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["form", "keeper", "fingers", *FIGURES, *(f"vddl_{corner}_mv" for corner in CORNERS),
                         "not_run", "runs", "holds", "balanced", "chosen"])
        for outcome in result.outcomes:
            writer.writerow([outcome.form.name, outcome.form.keeper, outcome.form.fingers,
                             *(outcome.figures[name] for name in FIGURES),
                             *(lowest_text(outcome, corner) for corner in CORNERS),
                             "; ".join(f"{corner}: {reason}" for corner, reason in outcome.not_run.items()),
                             sum(outcome.runs.values()), int(not misses(outcome, result.limit)),
                             int(not unbalanced(outcome)), int(outcome is result.chosen)])


def lowest_text(outcome, corner):
    return "not run" if corner in outcome.not_run else str(outcome.lowest[corner])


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
        row("lowest VDDL tt mV", lambda outcome: lowest_text(outcome, "tt")),
        row("lowest VDDL ss mV", lambda outcome: lowest_text(outcome, "ss")),
        row("thick VGS tt V", lambda outcome: f"{outcome.figures['vgs_tt']:.3f}"),
        row("thick VGS ss V", lambda outcome: f"{outcome.figures['vgs_ss']:.3f}"),
        row("tpLH to tpHL, % of tp", lambda outcome: f"{imbalance(outcome) * 100:.1f}"),
        row("holds every row", lambda outcome: "no" if misses(outcome, result.limit) else "yes"),
        row("balanced at its loads", lambda outcome: "no" if unbalanced(outcome) else "yes"),
        row("chosen", lambda outcome: "yes" if outcome is result.chosen else ""),
        row("simulations", lambda outcome: str(sum(outcome.runs.values()))),
    ]
    missing = [(outcome.form.name, ", ".join(found)) for outcome in outcomes
               if (found := [item for item in misses(outcome, result.limit) + unbalanced(outcome)
                             if not item.endswith("(not run)")])]
    skipped = [(outcome.form.name, corner, reason) for outcome in outcomes
               for corner, reason in outcome.not_run.items()]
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
        "The thick-oxide stress rows are left out of the rule, because every form is over the 3.3 V",
        "rating on them, and the table compares the largest VGS instead. The VDDH power is settled with",
        "VDD at 0 V, and the latch state move is the isolation bench's state figure at the worse corner.",
        "",
        "The lowest VDDL is searched on the same schematic, at tt first. The search runs the corner's VDD",
        f"and {BOTTOM_MV} mV first, moves the bottom down by {vddl.EXTEND_MV} mV while it still translates, and then",
        f"bisects to 1 mV with {vddl.POINTS} point a round. A bottom that still translates at {vddl.FLOOR_MV} mV "
        "leaves",
        "the search undecided, which stops the study. The benches of every form run before any search.",
        "A form that misses a bench row or is out of balance runs no search, and a form over the",
        f"{VDDL_ROW} row at tt runs none at ss. Every row and the balance are hard filters, so",
        "a search that is left out cannot change the choice. A search that was not run counts as a miss",
        "of its row, and the table shows it as not run, with the reason below. The simulations row counts",
        f"each form's runs, {BENCH_RUNS} for its benches and one for each VDDL of its searches.",
        "",
        table(["form"] + [outcome.form.name for outcome in outcomes], rows),
        "",
    ]
    if missing:
        text += ["The forms that do not hold every row in balance miss these:", "",
                 table(["form", "missed"], missing), ""]
    if skipped:
        text += ["These searches were not run:", "", table(["form", "corner", "why"], skipped), ""]
    return "\n".join(text)


def extracted_rst(extracted, limit):
    words = {True: "translates", False: "does not translate"}
    rows = [(corner, str(found), words.get(again.get(found), "no figure"),
             words.get(again.get(found - 1), "no figure"), f"{limit:g}", str(runs))
            for corner, (found, again, runs) in extracted.items()]
    text = [
        "Lowest VDDL after extraction",
        "----------------------------",
        "",
        "The committed LS_DCVSL_X1 is searched the same way on its extracted netlist, from the corner's VDD",
        f"and {BOTTOM_MV} mV. The found VDDL and the one 1 mV below it are then run again in fresh folders, where",
        "the first must translate and the second must not.",
        "",
        table(["corner", "lowest VDDL mV", "rerun there", "rerun 1 mV below", f"{VDDL_ROW} mV", "search runs"], rows),
        "",
    ]
    return "\n".join(text)
