"""Topology table of the up-shifters."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hustle import benches, docs, kit, sizing, stress

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hustle.toml"
PENDING = ROOT / "signoff/pending"
NAME = "hustle"
CORNERS = ("tt", "ss")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    """A column of the table; decimals None prints three significant digits, for leakage that spans decades."""
    name: str
    label: str
    unit: str
    decimals: int | None = 1
    may_miss: bool = False
    ranked: bool = True
    groups: tuple = ("shifter", "inverter")


THICK = stress.RATINGS["thick"]

FIGURES = (
    Figure("tplh_ps", "tpLH", "ps", may_miss=True),
    Figure("tphl_ps", "tpHL", "ps", may_miss=True),
    Figure("tp_ps", "tp", "ps", may_miss=True),
    Figure("in_tplh_ps", "tpLH from in", "ps", may_miss=True),
    Figure("in_tphl_ps", "tpHL from in", "ps", may_miss=True),
    Figure("a_rise_ps", "A rise, 20 to 80 %", "ps"),
    Figure("a_fall_ps", "A fall, 80 to 20 %", "ps"),
    Figure("energy_fj", "energy per transition", "fJ", decimals=2),
    Figure("leak_nw", "leakage, mean", "nW", decimals=None),
    Figure("leak_high_nw", "leakage, A high", "nW", decimals=None),
    Figure("leak_low_nw", "leakage, A low", "nW", decimals=None),
    Figure("area_um2", "area", "um2", decimals=2),
    Figure("thick_vgs_v", "thick-oxide VGS, peak", "V", decimals=3, groups=("shifter",)),
    Figure("thick_vgd_v", "thick-oxide VGD, peak", "V", decimals=3, groups=("shifter",)),
    Figure("thick_vds_v", "thick-oxide VDS, peak", "V", decimals=3, groups=("shifter",)),
    Figure("thick_vgs_over_ps", f"thick-oxide VGS, time over {THICK:g} V", "ps", decimals=None, groups=("shifter",)),
    Figure("thin_vgs_v", "thin-oxide VGS, peak", "V", decimals=3),
    Figure("thin_vgd_v", "thin-oxide VGD, peak", "V", decimals=3, groups=("inverter",)),
    Figure("thin_vds_v", "thin-oxide VDS, peak", "V", decimals=3, groups=("inverter",)),
    Figure("translates", "translates", "", decimals=0, ranked=False),
)
MEASURED = tuple(figure for figure in FIGURES if figure.name != "area_um2")


def figures_of(group, figures=FIGURES):
    """The figures that the tables of a group print."""
    return tuple(figure for figure in figures if group in figure.groups)


def figure(name):
    for one in FIGURES:
        if one.name == name:
            return one
    raise KeyError(f"no figure {name} in the table")


@dataclass(frozen=True)
class Entry:
    bench: str
    cell: str
    group: str
    reference: bool = False
    schematic_only: bool = False
    lef: str = ""
    miss_row: str = "hustle:spec:{bench}_translates"

    @property
    def label(self):
        return f"{self.cell} (schematic only)" if self.schematic_only else self.cell

    def pending(self, corner):
        return self.miss_row.format(bench=self.bench, corner=corner)


# Only the library's shifters have a binding translates row that a miss fails. The other cells' misses stand under a
# key of the project's own, because signoff fails a pending row of its own under which nothing fails.
ENTRIES = (
    Entry("ls_dcvsl_x1", "LS_DCVSL_X1", "shifter"),
    Entry("ls_cm_x1", "LS_CM_X1", "shifter"),
    Entry("ls_boost_x1", "LS_BOOST_X1", "shifter"),
    Entry("ref_levelup", "sg13g2_LevelUp", "shifter", reference=True, schematic_only=True,
          lef="libs.ref/sg13g2_io/lef/sg13g2_io.lef", miss_row="topology:{bench}:{corner}"),
    Entry("inv_lv_x1", "INV_LV_X1", "inverter", miss_row="topology:{bench}:{corner}"),
    Entry("ref_inv", "sg13g2_inv_1", "inverter", reference=True,
          lef="libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", miss_row="topology:{bench}:{corner}"),
)
SHIFTERS = tuple(entry for entry in ENTRIES if entry.group == "shifter")
LEVELUP = ENTRIES[3]


def listed(names):
    """Names in running text: 'A', 'A and B', or 'A, B and C'."""
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def entry(bench):
    for one in ENTRIES:
        if one.bench == bench:
            return one
    raise KeyError(f"no bench {bench} in the table")


@dataclass
class Report:
    path: Path
    verdict: str
    figures: dict
    spec: dict


# Printed values

def show(figure, value):
    """The value as the tables print it; ties and the hand check compare these strings."""
    if value is None:
        return ""
    if figure.name == "translates":
        return "yes" if value == 1 else "no"
    if figure.decimals is None:
        return docs.significant(value)
    return f"{value:.{figure.decimals}f}"


def change(schematic, extracted):
    """Extracted relative to schematic, in percent; None where either is absent or the schematic is 0."""
    if schematic is None or extracted is None or schematic == 0:
        return None
    return (extracted - schematic) / schematic * 100


def show_change(value):
    if value is None:
        return ""
    text = f"{value:+.1f}"
    return "0.0" if float(text) == 0 else text


# Reading the sign-off report

def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load_report(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read the sign-off report {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no report, only a {type(data).__name__}")
    if data.get("name") != NAME:
        raise ReportError(f"{path} is the report of configuration {data.get('name')!r}, not {NAME!r}")
    rows = data
    for key in ("checks", "spec", "figures"):
        rows = rows.get(key) if isinstance(rows, dict) else None
    if not isinstance(rows, dict):
        raise ReportError(f"{path} has no checks.spec.figures")
    spec = {}
    for key, row in rows.items():
        value = row.get("value") if isinstance(row, dict) else None
        if not number(value):
            raise ReportError(f"{path}: checks.spec.figures {key} has no numeric value ({row!r})")
        spec[key] = float(value)
    if not isinstance(data.get("verdict"), str) or not isinstance(data.get("figures"), dict):
        raise ReportError(f"{path} has no verdict or no top-level figures")
    return Report(path, data["verdict"], data["figures"], spec)


def row_name(entry, figure, corner):
    return f"{entry.bench}_{figure.name}_{corner}"


def lacking(values, entry):
    """Figures of the entry's group that must be there: translates always, a delay only where the cell translates."""
    translates = values.get("translates")
    return [figure for figure in figures_of(entry.group, MEASURED)
            if figure.name not in values and not (figure.may_miss and translates == 0)]


def check_translates(values, where):
    if values.get("translates") not in (None, 0.0, 1.0):
        raise ReportError(f"{where}: translates reads {values['translates']}, neither 0 nor 1")


def signed_off(report):
    """{(bench, corner): {figure: value}} from the report's record rows, with each cell's area."""
    found, absent = {}, []
    for entry in ENTRIES:
        for corner in CORNERS:
            values = {}
            for figure in figures_of(entry.group, MEASURED):
                key = "spec." + row_name(entry, figure, corner)
                if key in report.spec:
                    values[figure.name] = report.spec[key]
                elif key + ".schematic" in report.spec:
                    if not entry.schematic_only:
                        raise ReportError(f"{report.path}: {key} was measured on the schematic, because "
                                          f"{entry.cell} had no layout in that run")
                    values[figure.name] = report.spec[key + ".schematic"]
            check_translates(values, f"{report.path} at {entry.bench} {corner}")
            absent += ["spec." + row_name(entry, figure, corner) for figure in lacking(values, entry)]
            found[(entry.bench, corner)] = values
    if absent:
        shown = ", ".join(absent[:6]) + (f" and {len(absent) - 6} more" if len(absent) > 6 else "")
        count = f"{len(absent)} row" + "s" * (len(absent) > 1)
        raise ReportError(f"{report.path} lacks {count} of the topology table: {shown} (each bench's "
                          f"figures need record rows BENCH_FIGURE_tt and BENCH_FIGURE_ss)")
    for entry in ENTRIES:
        value = area(entry, report)
        for corner in CORNERS:
            if value is not None:
                found[(entry.bench, corner)]["area_um2"] = value
    return found


# Areas

def lef_size(path, macro):
    """(width, height) of a MACRO in a LEF file, or None if the file has no such macro."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not match:
                raise ReportError(f"{path}: cannot read {line.strip()!r} of {macro}")
            return float(match[1]), float(match[2])
    if inside:
        raise ReportError(f"{path}: MACRO {macro} has no SIZE")
    return None


def kit_path(entry):
    return kit.kit_root() / entry.lef, f"$PDK_ROOT/{kit.KIT}/{entry.lef}"


def area(entry, report):
    """Area in um2, or None for a schematic-only reference that its LEF lacks."""
    if not entry.reference:
        key = f"{entry.cell}.area_um2"
        value = report.figures.get(key)
        if not number(value):
            raise ReportError(f"{report.path} has no figure {key}")
        return float(value)
    path, _ = kit_path(entry)
    size = lef_size(path, entry.cell)
    if size is None:
        if entry.schematic_only:
            return None
        raise ReportError(f"{path} has no MACRO {entry.cell}")
    return round(size[0] * size[1], 4)


def area_source(entry):
    """Where a reference's area comes from, as a sentence."""
    path, shown = kit_path(entry)
    size = lef_size(path, entry.cell)
    if size is None:
        return f"No area is compared for {entry.cell}, because {shown} has no MACRO {entry.cell}."
    return f"The area of {entry.cell} is its SIZE of {size[0]:g} by {size[1]:g} um in {shown}."


# Outputs with VDD off

# A settled output within 10 % of a rail is at that rail, as the translation rows read X
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# A share of VDDH further than this outside 0 to 1 is not a level
LEVEL_SLACK = 0.05


def state_problems(chain, corner, values):
    """What is wrong with the settled flag, output level and run length of one chain with VDD off."""
    wrong = []
    if values.get("settled", 0) not in (0, 1):
        wrong.append(f"{chain} settled reads {values['settled']} at {corner}, neither 0 nor 1")
    if not -LEVEL_SLACK <= values.get("h_level", 0) <= 1 + LEVEL_SLACK:
        wrong.append(f"{chain} h_level reads {values['h_level']} at {corner}, not a share of VDDH")
    if values.get("length_us", 1) <= 0:
        wrong.append(f"{chain} length_us reads {values['length_us']} at {corner}")
    return wrong


def vdd_off(report):
    """{(cell, A state, corner): {figure: value}} of every isolation chain, from the report's record rows."""
    found, absent, wrong = {}, [], []
    for cell in benches.ISOLATED:
        for state in ("high", "low"):
            chain = benches.chain_name(cell, state)
            for corner in CORNERS:
                values = {}
                for name in benches.ISOLATION_RECORDED:
                    key = f"spec.{benches.ISOLATION}_{chain}_{name}_{corner}"
                    if key + ".schematic" in report.spec:
                        raise ReportError(f"{report.path}: {key} was measured on the schematic, because {cell} had no "
                                          f"layout in that run")
                    if key not in report.spec:
                        absent.append(key)
                        continue
                    values[name] = report.spec[key]
                wrong += state_problems(chain, corner, values)
                found[(cell, state, corner)] = values
    if absent:
        raise ReportError(f"{report.path} lacks the isolation record rows {', '.join(absent)}")
    if wrong:
        raise ReportError(f"{report.path}: " + "; ".join(wrong))
    return found


def vddh_off(report):
    """{(cell, corner): nW} of the VDDH power of every isolation chain with VDD off, the larger of its two states."""
    found, absent = {}, []
    for cell in benches.ISOLATED:
        for corner in CORNERS:
            key = f"spec.{benches.ISOLATION}_{cell.lower()}_vddh" + ("" if corner == "tt" else f"_{corner}")
            if key in report.spec:
                found[(cell, corner)] = report.spec[key]
            else:
                absent.append(key)
    if absent:
        raise ReportError(f"{report.path} lacks the isolation power rows {', '.join(absent)}")
    return found


def settled_output(values, state):
    """What the shifter's output does with VDD off after A was in the given state."""
    if values["settled"] != 1:
        return "not settled"
    level = values["h_level"]
    if LOW_SHARE < level < HIGH_SHARE:
        return f"X at {level * 100:.0f} % of VDDH"
    settled = "high" if level >= HIGH_SHARE else "low"
    return f"held (X {settled})" if settled == state else f"X {settled}"


def vdd_off_table(states):
    groups = [("VDD off", ["cell", "corner"])]
    groups += [(f"from A {state}", ["output", "transient"]) for state in ("high", "low")]
    rows = []
    for cell in benches.ISOLATED:
        for corner in CORNERS:
            row = [cell, corner]
            for state in ("high", "low"):
                values = states[(cell, state, corner)]
                row += [settled_output(values, state), benches.span(values["length_us"] * 1e-6)]
            rows.append(row)
    return grouped_table(groups, rows)


def vdd_off_text(states):
    """The section that states every shifter's output with VDD off."""
    return "\n".join([
        "Outputs with VDD off",
        "--------------------",
        "",
        f"In the isolation bench each up-shifter drives {benches.ISOLATION_CELL} with ISO high while VDD falls to "
        f"0 V, once with A high and once with A low. The transient is settled when every latch node ends within "
        f"{benches.STATE_LIMIT_MV} mV of the operating point taken from its end and moves no more than "
        f"{benches.DRIFT_LIMIT_MV} mV over the run's last tenth, in the run and in a rerun at half its maximum step. "
        f"Otherwise the run is made ten times longer, from {benches.span(benches.FIRST_RUN)} up to "
        f"{benches.span(benches.FIRST_RUN * 10**benches.EXTENSIONS)}, and the transient column gives the length of "
        f"the last run. A short run is not enough, because a latch node that nothing holds can drift for "
        f"milliseconds. Held means that the shifter's X settles at the level that A gave it, and X high or low "
        f"means within {(1 - HIGH_SHARE) * 100:.0f} % of that rail. The isolation rows check that "
        f"{benches.ISOLATION_CELL} keeps its own output low.",
        "",
        vdd_off_table(states),
        "",
    ])


# Thick-oxide gate lengths

def short_thick(entry):
    """Gate lengths in um of the entry's thick-oxide devices that are shorter than their rated length."""
    try:
        if entry.reference:
            path = kit.kit_root() / benches.bench(entry.bench).kit_netlist
        else:
            path = stress.SCHEMATICS / f"{entry.cell}.spice"
        _, devices = stress.subcircuit(path, entry.cell)
    except (stress.StressError, benches.BenchError) as error:
        raise ReportError(str(error)) from None
    return sorted({device.length for device in devices
                   if device.oxide == "thick" and device.length < stress.RATED_LENGTH[device.model]})


def stress_text():
    """What the stress rows hold, and what 3.3 V means for the thick-oxide devices that the shifters draw."""
    rated = stress.RATED_LENGTH
    text = [f"The stress rows give the largest |VGS|, |VGD| and |VDS| that any thick-oxide or thin-oxide device "
            f"of the cell reaches over its bench's transient, and the time for which the thick-oxide VGS stays "
            f"above {THICK:g} V. The SG13G2 Process Specification (sections 2.1 to 2.5) rates a thin-oxide gate at "
            f"{stress.RATINGS['thin']:g} V and a thick-oxide gate at {THICK:g} V, the latter only for L of at least "
            f"{rated['sg13_hv_nmos']:g} um (NMOS) and {rated['sg13_hv_pmos']:g} um (PMOS)."]
    short = {entry: short_thick(entry) for entry in SHIFTERS}
    named = [entry.cell for entry in SHIFTERS if short[entry]]
    if named:
        lengths = sorted({length for found in short.values() for length in found})
        span = f"{lengths[0]:g} um" if len(lengths) == 1 else f"{lengths[0]:g} to {lengths[-1]:g} um"
        text.append(f"Thick-oxide devices in {listed(named)} are drawn at L {span}, shorter than that, so {THICK:g} V is "
                    f"the value they are compared with and not a rating that holds for them.")
    text.append("The inverters hold no thick-oxide device, so their tables show the thin-oxide peaks alone.")
    return " ".join(text)


# Schematic runs

def read_values(path, entry, corner, netlist):
    """One bench's figures at one corner from a run's spec/values.csv."""
    wanted = {row_name(entry, figure, corner): figure.name for figure in figures_of(entry.group, MEASURED)}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for line in lines[1:]:
        if len(line) != 5:
            raise ReportError(f"{path}: cannot read {','.join(line)!r}")
        row, where, value, _, kind = line
        if row not in wanted or where != corner:
            continue
        try:
            values[wanted[row]] = float(value)
        except ValueError:
            raise ReportError(f"{path}: {row} reads {value!r}") from None
        if kind != netlist:
            raise ReportError(f"{path}: {row} ran on the {kind} netlist, not the {netlist}")
    if not values:
        raise ReportError(f"{path} prints no figure of {entry.bench} at {corner}")
    check_translates(values, str(path))
    absent = lacking(values, entry)
    if absent:
        raise ReportError(f"{path} has no {', '.join(row_name(entry, figure, corner) for figure in absent)}")
    return values


def simulate(entry, corner, folder, config=CONFIG, schematic=True):
    """Run one bench at one corner through signoff sim with its own run folder, and read its figures."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), entry.bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ReportError(f"cannot run signoff: {error.strerror}") from None
    log = done.stdout + done.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(log)

    # A binding row that misses at this corner exits 1 and still leaves its figures; anything else is a failure.
    if done.returncode != 0 and not (done.returncode == 1 and sizing.MISSED.search(log)):
        last = next((line for line in reversed(log.split("\n")) if line.strip()), "no output")
        raise ReportError(f"signoff sim failed on {entry.bench} at {corner} ({last.strip()}): see {folder / 'sim.log'}")
    return read_values(folder / "spec/values.csv", entry, corner, "schematic" if schematic else "layout")


def schematic_runs(out, config, workers):
    """{(bench, corner): figures} on the schematics, one run folder a bench and corner."""
    jobs = [(entry, corner) for entry in ENTRIES if not entry.schematic_only for corner in CORNERS]

    def run(job):
        entry, corner = job
        print(f"{entry.bench} {corner}: schematic run in {out / f'{entry.bench}_{corner}'}\n", end="", flush=True)
        return simulate(entry, corner, out / f"{entry.bench}_{corner}", config)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(run, jobs))
    return {(entry.bench, corner): values for (entry, corner), values in zip(jobs, results)}


# Misses and their pending rows

def misses(values):
    return [(entry, corner) for entry in ENTRIES for corner in CORNERS
            if values[(entry.bench, corner)]["translates"] == 0]


def pending_keys(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    return [line.split()[0] for line in text.split("\n") if line.strip() and not line.lstrip().startswith("#")]


def covers(pattern, key):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key) is not None


def unlisted(missed, keys):
    """The misses that no pending row covers, with the row each needs."""
    return [(entry, corner, entry.pending(corner)) for entry, corner in missed
            if not any(covers(row, entry.pending(corner)) for row in keys)]


def check_pending(missed, path):
    absent = unlisted(missed, pending_keys(path))
    if absent:
        raise ReportError("; ".join(f"{entry.cell} does not translate at {corner}, and {path} has no row {key}"
                                    for entry, corner, key in absent))


# Rankings

def rank(figure, pool):
    """(best, worst) entries of pool {entry: value}; entries whose values print the same are tied."""
    if not pool:
        return [], []
    order = sorted(pool, key=ENTRIES.index)
    low, high = show(figure, min(pool.values())), show(figure, max(pool.values()))
    return ([one for one in order if show(figure, pool[one]) == low],
            [one for one in order if show(figure, pool[one]) == high])


def candidates(values, figure, corner, entries=SHIFTERS):
    """Shifters that translate at the corner and have the figure."""
    return {entry: values[(entry.bench, corner)][figure.name] for entry in entries
            if values[(entry.bench, corner)]["translates"] == 1 and figure.name in values[(entry.bench, corner)]}


def ratio(values, entry, figure, corner):
    """The shifter's figure over LevelUp's, or the reason there is none."""
    own, levelup = values[(entry.bench, corner)], values[(LEVELUP.bench, corner)]
    if own["translates"] == 0:
        return "miss"
    if levelup["translates"] == 0:
        return "LevelUp misses"
    if figure.name not in levelup:
        return "no area" if figure.name == "area_um2" else ""
    if levelup[figure.name] == 0:
        return ""
    return f"{own[figure.name] / levelup[figure.name]:.2f}"


# Tables

def grouped_table(groups, rows):
    """An RST simple table whose header row spans each group's title over its columns."""
    headers = [header for _, names in groups for header in names]
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    spans, start = [], 0
    for title, names in groups:
        members = list(range(start, start + len(names)))
        start += len(names)
        room = sum(widths[index] for index in members) + 2 * (len(members) - 1)
        widths[members[-1]] += max(0, len(title) - room)
        spans.append((title, members))

    def span(members):
        return sum(widths[index] for index in members) + 2 * (len(members) - 1)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    rule = "  ".join("=" * width for width in widths)
    titles = "  ".join(title.ljust(span(members)) for title, members in spans).rstrip()
    under = "  ".join("-" * span(members) for _, members in spans)
    return "\n".join([rule, titles, under, line(headers), rule] + [line(row) for row in rows] + [rule])


def cell_text(values, figure, bench, corner):
    found = values.get((bench, corner))
    if found is None:
        return ""
    if figure.name not in found:
        return "miss" if figure.may_miss and found.get("translates") == 0 else ""
    return show(figure, found[figure.name])


def value_table(group, corner, measured, schematic):
    """Every figure of one group at one corner, extracted beside schematic, with the change."""
    entries = [entry for entry in ENTRIES if entry.group == group]
    groups = [(f"at {corner}", ["figure", "unit"])]
    groups += [(entry.cell, ["schematic only"] if entry.schematic_only else ["extracted", "schematic", "change %"])
               for entry in entries]
    rows = []
    for figure in figures_of(group):
        row = [figure.label, figure.unit]
        for entry in entries:
            row.append(cell_text(measured, figure, entry.bench, corner))
            if entry.schematic_only:
                continue
            key = (entry.bench, corner)
            row.append(cell_text(schematic, figure, entry.bench, corner))
            numeric = figure.name != "translates" and key in schematic
            row.append(show_change(change(schematic[key].get(figure.name), measured[key].get(figure.name)))
                       if numeric else "")
        rows.append(row)
    return grouped_table(groups, rows)


def ranking_table(corner, measured):
    own = [entry for entry in SHIFTERS if entry is not LEVELUP]
    groups = [(f"at {corner}", ["figure", "unit", "best", "worst"]),
              (f"ratio to {LEVELUP.label}", [entry.cell for entry in own])]
    rows = []
    for figure in figures_of("shifter"):
        if not figure.ranked:
            continue
        pool = candidates(measured, figure, corner)
        best, worst = rank(figure, pool)
        named = [" and ".join(entry.label for entry in chosen) + f" {show(figure, pool[chosen[0]])}" if chosen
                 else "none" for chosen in (best, worst)]
        rows.append([figure.label, figure.unit, *named] + [ratio(measured, entry, figure, corner) for entry in own])
    return grouped_table(groups, rows)


def miss_table(missed):
    return docs.table(["cell", "corner", "pending row"],
                        [(entry.label, corner, entry.pending(corner)) for entry, corner in missed])


def tables(measured, schematic, missed, notes=None):
    """Every table under its heading, with the heading's note from notes where there is one."""
    sections = [
        ("Up-shifters", [value_table("shifter", corner, measured, schematic) for corner in CORNERS]),
        ("Inverters", [value_table("inverter", corner, measured, schematic) for corner in CORNERS]),
        ("Rankings", [ranking_table(corner, measured) for corner in CORNERS]),
        ("Misses", [miss_table(missed)] if missed else ["Every cell translates at both corners."]),
    ]
    lines = []
    for title, blocks in sections:
        lines += [title, "-" * len(title), ""]
        if notes and title in notes:
            lines += [notes[title], ""]
        for block in blocks:
            lines += [block, ""]
    return "\n".join(lines)


def write_csv(path, measured, schematic, states=None, source="", powers=None):
    """The tables' figures, and each shifter's state with VDD off, as CSV under a line that names their run."""
    with open(path, "w", newline="") as handle:
        if source:
            handle.write(f"# Generated by hustle/report.py from {source}; edit the study, not this file.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["cell", "bench", "corner", "figure", "unit", "netlist", "value", "schematic", "change_pct"])
        for entry in ENTRIES:
            for corner in CORNERS:
                key = (entry.bench, corner)
                for figure in figures_of(entry.group):
                    value = measured[key].get(figure.name)
                    other = schematic.get(key, {}).get(figure.name)
                    percent = change(other, value) if figure.name != "translates" else None
                    writer.writerow([entry.cell, entry.bench, corner, figure.name, figure.unit,
                                     "schematic only" if entry.schematic_only else "extracted",
                                     "" if value is None else repr(value), "" if other is None else repr(other),
                                     "" if percent is None else f"{percent:.3f}"])
        order = {name: index for index, name in enumerate(benches.ISOLATED + ("high", "low") + CORNERS)}
        for (cell, state, corner), values in sorted((states or {}).items(), key=lambda item: [order[part] for part in item[0]]):
            for name, value in sorted(values.items()):
                unit = benches.ISOLATION_RECORDED[name][0]
                writer.writerow([cell, benches.ISOLATION, corner, f"a_{state}_{name}", unit, "extracted", repr(value),
                                 "", ""])
        for (cell, corner), value in sorted((powers or {}).items(), key=lambda item: [order[part] for part in item[0]]):
            writer.writerow([cell, benches.ISOLATION, corner, "vddh_nw", "nW", "extracted", repr(value), "", ""])


# Document

def provenance():
    """(short commit, whether the working tree has uncommitted changes)."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the git commit: {error}") from None
    return commit, bool(status.strip())


def document(report, measured, schematic, missed, commit, dirty, states=None):
    tree = "with uncommitted changes in the working tree" if dirty else "with a clean working tree"
    text = [
        ".. Generated by hustle/report.py from a sign-off report and its own schematic runs; edit the study, "
        "not this file.",
        "",
        "Topology table",
        "==============",
        "",
        f"The study sets the library's up-shifters, {listed(entry.cell for entry in SHIFTERS if not entry.reference)}, "
        "beside the kit's sg13g2_LevelUp, "
        "and INV_LV_X1 beside the kit's sg13g2_inv_1. Every cell is measured by its own bench in the sign-off "
        "run on its extracted netlist at tt and ss. The same bench is then run on the schematic through "
        "``signoff sim --schematic``, in a run folder for each bench and corner, so that you can see what the "
        "layout adds. The change column gives the extracted figure relative to the schematic one, in percent.",
        "",
        "Each bench drives A from INV_LV_X1, which is fed by a ramp on ``in``, and toggles A every 10 ns. "
        "tpLH and tpHL are taken from 50 % of VDD at A to 50 % of the output's supply, and the delays from "
        "``in`` also hold the driver and the load that A puts on it. A's rise and fall times run between 20 % "
        "and 80 % of VDD. The energy per transition is the mean over both edges of the energy drawn from both "
        "supplies in the 10 ns after an edge, less the static power. The leakage is the static power of each "
        "input state, and the mean of the two.",
        "",
        stress_text(),
        "",
        "sg13g2_LevelUp is simulated on the kit's I/O schematic only, because signoff extracts kit cells from "
        "sg13g2_stdcell alone. It is marked schematic only in every table and has no schematic rerun.",
        "",
        "The areas of the library's cells come from the sign-off report. "
        + " ".join(area_source(one) for one in ENTRIES if one.reference),
        "",
        f"The figures come from the sign-off report ``{report.path}``, whose verdict is {report.verdict}. "
        f"The table and its schematic runs were made at commit {commit}, {tree}.",
        "",
    ]
    notes = {
        "Rankings": "Lower is better for every ranked figure, the stress figures included. A's rise and fall times "
                    "are ranked as delays, because a slower edge at A means a heavier input. A cell that does not "
                    "translate at a corner is left out of that corner's best and worst, and so is a cell without "
                    "an area. Values that print the same are a tie, and every tied cell is named. The ratio columns "
                    "divide each shifter's figure by that of sg13g2_LevelUp at the same corner.",
        "Misses": "A cell that does not translate at a corner stays in the tables with its delays shown as a miss, "
                  "and must have its row in signoff/pending.",
    }
    text.append(tables(measured, schematic, missed, notes).rstrip())
    if states:
        text += ["", vdd_off_text(states).rstrip()]
    return "\n".join(text + [""])


def hand_check(measured, folder, config=CONFIG):
    """Rerun LS_DCVSL_X1's bench at tt on its extraction and hold the table's tp and energy to it."""
    shifter = entry("ls_dcvsl_x1")
    rerun = simulate(shifter, "tt", folder, config, schematic=False)
    table = value_table("shifter", "tt", measured, {})
    lines = []
    for name in ("tp_ps", "energy_fj"):
        shown = show(figure(name), measured[("ls_dcvsl_x1", "tt")][name])
        again = show(figure(name), rerun[name])
        row = next(line for line in table.split("\n") if line.startswith(figure(name).label + " "))
        printed = row.split()[len(figure(name).label.split()) + 1]
        if not shown == again == printed:
            raise ReportError(f"hand check: the table prints {name} of LS_DCVSL_X1 at tt as {printed}, "
                              f"a rerun in {folder} gives {again}")
        lines.append(f"{name} {printed} in the table and {again} on the rerun")
    return "hand check, LS_DCVSL_X1 at tt rerun on its extraction: " + ", ".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the topology table from a sign-off report.")
    parser.add_argument("--report", default="build/signoff/hustle/report.json", help="report.json of a signoff run")
    parser.add_argument("--out", default="build/results", help="folder for the tables and the schematic runs")
    parser.add_argument("--config", default=str(CONFIG), help="configuration for the schematic runs")
    parser.add_argument("--pending", default=str(PENDING), help="list of open items")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="simulations at once")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        report = load_report(arguments.report)
        measured = signed_off(report)
        missed = misses(measured)
        check_pending(missed, arguments.pending)
        states = vdd_off(report)
        powers = vddh_off(report)
        print(f"report: {report.path}, verdict {report.verdict}, {len(missed)} misses", flush=True)
        schematic = schematic_runs(out / "schematic", arguments.config, arguments.workers)
        commit, dirty = provenance()
        text = tables(measured, schematic, missed)
        guide = document(report, measured, schematic, missed, commit, dirty, states)
        checked = hand_check(measured, out / "hand_check", arguments.config)
    except (ReportError, kit.KitError) as error:
        print(f"report: FAIL {error}", flush=True)
        return 1

    # write the table, its CSV and the document
    out.mkdir(parents=True, exist_ok=True)
    (out / "topology.rst").write_text(text)
    tree = "with uncommitted changes in the working tree" if dirty else "with a clean working tree"
    write_csv(out / "results.csv", measured, schematic, states,
              f"the sign-off report {report.path} (verdict {report.verdict}) of commit {commit} {tree}", powers)
    (out / "results.rst").write_text(guide)
    print(text)
    print(checked)
    print(f"report: wrote {out / 'topology.rst'}, {out / 'results.csv'} and {out / 'results.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
