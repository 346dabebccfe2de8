"""Sizing study of the up-shifters."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from hustle import benches, keepers, rules, schematic, vddl
from hustle.docs import table
from hustle.primitives import cap

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hustle.toml"
STEP = 0.01
MARGIN = 1.3
FIGURES = ("tplh_ps", "tphl_ps", "translates")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MISSED = re.compile(r"(?m)^row \w+, missed( on the schematic)?:")

# The load sweep scans every COARSE um, then bisects on the STEP grid. Both take a fixed count of widths a
# round, so the widths that run never follow the free cores.
COARSE = 0.08
COARSE_POINTS = 4
BISECT_POINTS = 1

# Boost capacitors grow in l on a fixed grid with w held at the kit's least, CAPACITOR_POINTS sizes a round
CAPACITOR_STEP = 0.25
CAPACITOR_SIZES = 20
CAPACITOR_POINTS = 4
ENERGY = ("energy_fj",)
STRESS = ("thick_vgs_v", "thick_vgd_v", "thick_vds_v")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Study:
    """A shifter's bench, the PMOS whose width the thesis' method sweeps, and any capacitors searched after it."""
    bench: str
    cell: str
    swept: tuple
    capacitors: tuple = ()


STUDIES = (
    Study("ls_dcvsl_x1", "LS_DCVSL_X1", ("XMP1", "XMP2")),
    Study("ls_cm_x1", "LS_CM_X1", ("XMP2",)),
    Study("ls_boost_x1", "LS_BOOST_X1", ("XMP1", "XMP2"), ("XCB1", "XCB2")),
)


@dataclass(frozen=True)
class Point:
    width: float
    tplh: float
    tphl: float
    translates: bool

    @property
    def skew(self):
        return self.tplh - self.tphl

    @property
    def tp(self):
        return (self.tplh + self.tphl) / 2


@dataclass(frozen=True)
class CapacitorSize:
    width: float
    length: float

    @property
    def area(self):
        return round(self.width * self.length, 6)

    @property
    def label(self):
        return f"{self.width:.3f} x {self.length:.3f} um"


@dataclass(frozen=True)
class Sample:
    """One capacitor size at the chosen load width: delay, energy and the largest thick-oxide stress."""
    size: CapacitorSize
    tplh: float
    tphl: float
    translates: bool
    energy: float
    stress: tuple

    @property
    def tp(self):
        return (self.tplh + self.tphl) / 2


# Choosing a width

def first_sign_change(points):
    """The first width, sweeping upward, where tpLH minus tpHL takes the other sign than at the lowest width.

    The sweep ends at the first width that does not translate. Returns (chosen point, points up to
    and including the first that does not translate, or all).
    """
    ordered = sorted(points, key=lambda point: point.width)
    if not ordered:
        raise SizingError("the sweep gave no point")
    swept = []
    for point in ordered:
        swept.append(point)
        if not point.translates:
            break
        if math.isnan(point.skew):
            raise SizingError(f"the point at {point.width:.2f} um translates but has no delay")
    working = [point for point in swept if point.translates]
    if not working:
        raise SizingError(f"the lowest width, {ordered[0].width:.2f} um, does not translate")
    start = math.copysign(1, working[0].skew)
    for point in working[1:]:
        if point.skew == 0 or math.copysign(1, point.skew) != start:
            return point, swept
    end = f", and {swept[-1].width:.2f} um does not translate" if not swept[-1].translates else ""
    raise SizingError(f"tpLH minus tpHL keeps one sign from {working[0].width:.2f} to {working[-1].width:.2f} um"
                      f"{end}, so the sweep finds no balance point")


def accepted(chosen, first_failure):
    """Whether the slow corner leaves the chosen width its margin: no failure below MARGIN times it."""
    return first_failure is None or first_failure >= MARGIN * chosen - 1e-9


def widths(low, high):
    count = int(round((high - low) / STEP))
    return [round(low + index * STEP, 3) for index in range(count + 1)]


def decides(point, start):
    """Whether an upward sweep ends at point: it does not translate, or tpLH minus tpHL has left the sign start."""
    if not point.translates:
        return True
    if math.isnan(point.skew):
        raise SizingError(f"the point at {point.width:.2f} um translates but has no delay")
    return point.skew == 0 or math.copysign(1, point.skew) != start


def find_balance(run, grid):
    """[(step, point)] run to find the first sign change on grid by a coarse scan and a bisection.

    run(widths, step) returns the widths' Points in order. The coarse scan stops at the first coarse width that
    decides (see decides()), and the bisection finds the first deciding width above the coarse width below it.
    This is the width that a sweep of every width would end at, as long as the decision does not change and
    change back between two neighbouring coarse widths.
    """
    points, made = {}, []

    def measure(indices, step):
        for index, point in zip(indices, run([grid[index] for index in indices], step)):
            points[index] = point
            made.append((step, point))

    # coarse scan, every decision measured against the sign at the lowest width
    every = round(COARSE / STEP)
    coarse = list(range(0, len(grid), every))
    if coarse[-1] != len(grid) - 1:
        coarse.append(len(grid) - 1)
    above = None
    for first in range(0, len(coarse), COARSE_POINTS):
        measure(coarse[first:first + COARSE_POINTS], "coarse")
        lowest = points[0]
        if not lowest.translates:
            return made
        if math.isnan(lowest.skew):
            raise SizingError(f"the point at {lowest.width:.2f} um translates but has no delay")
        start = math.copysign(1, lowest.skew)
        below = 0
        for index in coarse[1:first + COARSE_POINTS]:
            if decides(points[index], start):
                above = index
                break
            below = index
        if above is not None:
            break
    if above is None:
        return made

    # bisection on the grid between the last two coarse widths
    while above - below > 1:
        measure(vddl.inner_points(below, above, BISECT_POINTS), "bisection")
        above = min(index for index in points if below < index <= above and decides(points[index], start))
        below = max(index for index in points if below <= index < above
                    and (index == 0 or not decides(points[index], start)))
    return made


def deciding(made):
    """The points of find_balance() up to the width where the sweep ends, or all if it does not end."""
    ordered = sorted((point for _, point in made), key=lambda point: point.width)
    if not ordered or not ordered[0].translates:
        return ordered
    start = math.copysign(1, ordered[0].skew)
    for count, point in enumerate(ordered[1:], 2):
        if decides(point, start):
            return ordered[:count]
    return ordered


# Choosing the capacitors

def least_capacitor(table):
    try:
        return CapacitorSize(*cap.least_size(table))
    except cap.CapError as error:
        raise SizingError(str(error)) from None


def check_capacitor(size, table):
    try:
        cap.check_size(f"a capacitor of {size.label}", size.width, size.length, table)
    except cap.CapError as error:
        raise SizingError(str(error)) from None


def capacitor_grid(least):
    return [CapacitorSize(least.width, round(least.length + index * CAPACITOR_STEP, 3))
            for index in range(CAPACITOR_SIZES)]


def capacitance_ff(size, table):
    return cap.capacitance_ff(size.width, size.length, table)


def last_fall(samples):
    """(the last size whose tp fell from the one below, the sample that ended the fall or None).

    The samples must run upward from the least size without a gap. A size that does not translate ends
    the fall as one whose tp is not below the one before.
    """
    ordered = sorted(samples, key=lambda sample: (sample.size.area, sample.size.length))
    if not ordered:
        raise SizingError("the capacitor search gave no point")
    for sample in ordered:
        if sample.translates and math.isnan(sample.tp):
            raise SizingError(f"capacitors of {sample.size.label} translate but have no delay")
    chosen = ordered[0]
    if not chosen.translates:
        raise SizingError(f"the least capacitors, {chosen.size.label}, do not translate at tt")
    for sample in ordered[1:]:
        if not sample.translates or not sample.tp < chosen.tp:
            return chosen, sample
        chosen = sample
    return chosen, None


def search_capacitance(run, grid):
    """(samples run, chosen sample, sample that ended the fall or None if tp fell up to the last size of grid).

    run(sizes) returns the sizes' Samples in order. Rounds of CAPACITOR_POINTS sizes run upward until one
    holds a size whose tp is not below the one before.
    """
    made = []
    for first in range(0, len(grid), CAPACITOR_POINTS):
        sizes = grid[first:first + CAPACITOR_POINTS]
        found = run(sizes)
        if [sample.size for sample in found] != sizes:
            raise SizingError("the capacitor runs returned other sizes than were asked for")
        made += found
        chosen, ended = last_fall(made)
        if ended is not None:
            return made, chosen, ended
    return made, chosen, None


# Running one variant

def set_size(line, path, sizes):
    """line with each of {parameter: value in um} set, each exactly once."""
    name = line.split()[0]
    for parameter, value in sizes.items():
        line, count = re.subn(rf"\b{parameter}=\S+", f"{parameter}={round(value, 3):g}u", line)
        if count != 1:
            raise SizingError(f"{path}: {name} has {count} values of {parameter}")
    return line


def variant(study, width, folder, capacitor=None):
    """Write every schematic into folder, with the study's PMOS at width, and its capacitors at capacitor if given."""
    if capacitor is not None and not study.capacitors:
        raise SizingError(f"{study.cell} has no capacitors to size")
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for path in sorted(schematic.SCHEMATICS.glob("*.spice")):
        shutil.copy(path, cells)
    path = cells / f"{study.cell}.spice"
    lines = path.read_text().split("\n")
    changes = {name: {"w": width} for name in study.swept}
    if capacitor is not None:
        changes.update({name: {"w": capacitor.width, "l": capacitor.length} for name in study.capacitors})
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in changes:
            lines[index] = set_size(line, path, changes[words[0]])
            found.add(words[0])
    missing = sorted(set(changes) - found)
    if missing:
        raise SizingError(f"{path} has no {', '.join(missing)}")
    path.write_text("\n".join(lines))
    return cells


def read_figures(log, names=FIGURES):
    """The named figures that a bench's run log prints; a name printed as failed reads as nan."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {log}: {error.strerror}") from None
    values = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            if NUMBER.fullmatch(match[2]):
                values[match[1].lower()] = float(match[2])
            elif match[2].lower() == "failed":
                values[match[1].lower()] = math.nan
            else:
                raise SizingError(f"{log}: cannot read {line.strip()!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{log} prints no {', '.join(missing)}")
    return values


def to_point(width, values):
    translates = values["translates"]
    if translates not in (0.0, 1.0):
        raise SizingError(f"translates reads {translates} at {width:.2f} um, neither 0 nor 1")
    return Point(width, values["tplh_ps"], values["tphl_ps"], translates == 1.0)


def run_bench(study, width, corner, folder, schematic_run=True, capacitor=None):
    """Run the study's bench on one variant at one corner through signoff sim, in its own folder.

    Returns the folder that holds the bench's run.log and post.log.
    """
    folder = Path(folder)
    command = ["signoff", "sim", str(CONFIG), study.bench, "--corner", corner, "-j", "1", "--out", str(folder / "out")]
    if schematic_run:
        command += ["--schematic", "-D", f"schematics={variant(study, width, folder, capacitor)}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sim.log").write_text(log)

    # A run at a corner that a row does not name misses that row and exits 1; anything else is a failure.
    if done.returncode != 0 and not (done.returncode == 1 and MISSED.search(log)):
        raise SizingError(f"signoff sim failed on {study.bench} at {width:.2f} um, {corner}: see {folder / 'sim.log'}")
    return folder / "out/spec" / study.bench / corner


def simulate(study, width, corner, folder, schematic_run=True):
    return to_point(width, read_figures(run_bench(study, width, corner, folder, schematic_run) / "run.log"))


def to_sample(size, values):
    translates = values["translates"]
    if translates not in (0.0, 1.0):
        raise SizingError(f"translates reads {translates} with capacitors of {size.label}, neither 0 nor 1")
    for name in ENERGY + STRESS:
        if math.isnan(values[name]):
            raise SizingError(f"{name} failed with capacitors of {size.label}")
    return Sample(size, values["tplh_ps"], values["tphl_ps"], translates == 1.0, values["energy_fj"],
                  tuple(values[name] for name in STRESS))


def simulate_capacitor(study, width, size, corner, folder):
    """One capacitor size at the load width on the schematic: delay and energy from the bench, stress from its post."""
    where = run_bench(study, width, corner, folder, True, size)
    return to_sample(size, read_figures(where / "run.log", FIGURES + ENERGY) | read_figures(where / "post.log", STRESS))


# Sizing a shifter

def size(study, pool, root, low, high):
    """Choose the study's width at tt, check its margin at ss, and rerun its neighbours as a hand check."""
    runs = {"tt coarse": 0, "tt bisection": 0, "ss margin": 0, "reruns": 0, "extracted": 0}

    def submit(part, runs_of):
        print(f"{study.bench}, {part}: " + ", ".join(f"{width:.2f} um at {corner}" for width, corner, _, _ in runs_of),
              flush=True)
        runs[part] += len(runs_of)
        return [pool.submit(simulate, study, width, corner, root / folder, schematic_run)
                for width, corner, folder, schematic_run in runs_of]

    def sweep(widths, step):
        jobs = submit(f"tt {step}", [(width, "tt", f"sweep/tt_{width:.2f}", True) for width in widths])
        return [job.result() for job in jobs]

    # typical corner: a coarse scan, then a bisection to the first sign change
    made = find_balance(sweep, widths(low, high))
    chosen, _ = first_sign_change(deciding(made))
    how = {point.width: step for step, point in made}
    typical = sorted((point for _, point in made), key=lambda point: point.width)

    # Slow corner from the chosen width to the first at least MARGIN times it, every width because it is a check.
    # The reruns of the chosen width and the one below, and the extracted cell, run beside it.
    ceiling = math.ceil(MARGIN * chosen.width / STEP - 1e-9) * STEP
    below = round(chosen.width - STEP, 3)
    slow = submit("ss margin", [(width, "ss", f"sweep/ss_{width:.2f}", True)
                                for width in widths(chosen.width, ceiling)])
    again = submit("reruns", [(width, "tt", f"check_{width:.2f}", True) for width in (below, chosen.width)])
    extracted = submit("extracted", [(chosen.width, corner, f"extracted_{corner}", False) for corner in ("tt", "ss")])
    slow, again = [job.result() for job in slow], [job.result() for job in again]
    extracted = dict(zip(("tt", "ss"), (job.result() for job in extracted)))

    failures = [point.width for point in slow if not point.translates]
    first_failure = min(failures) if failures else None
    if not accepted(chosen.width, first_failure):
        raise SizingError(f"{study.bench}: {chosen.width:.2f} um is refused, because {first_failure:.2f} um does not "
                          f"translate at ss, less than {MARGIN} times it")

    # hand check: tpLH minus tpHL changes sign between the reruns
    if again[0].skew * again[1].skew >= 0 and again[1].skew != 0:
        raise SizingError(f"{study.bench}: tpLH minus tpHL reads {again[0].skew:.1f} ps at {below:.2f} um and "
                          f"{again[1].skew:.1f} ps at {chosen.width:.2f} um on the rerun, the same sign")

    print(f"{study.cell}: {chosen.width:.2f} um, tp {chosen.tp:.1f} ps; runs: "
          + ", ".join(f"{count} {part}" for part, count in runs.items()), flush=True)
    return {"study": study, "chosen": chosen, "typical": typical, "how": how, "slow": slow,
            "first_failure": first_failure, "check": again, "extracted": extracted, "runs": runs}


def size_capacitors(study, pool, root, width, table):
    """Search the study's capacitors at tt at the load width, and check the chosen size at ss."""
    runs = {"capacitors tt": 0, "capacitors ss": 0}
    least = least_capacitor(table)
    grid = capacitor_grid(least)
    for size in grid:
        check_capacitor(size, table)

    def submit(corner, sizes):
        print(f"{study.bench}, capacitors at {corner} with {width:.2f} um loads: "
              + ", ".join(size.label for size in sizes), flush=True)
        runs[f"capacitors {corner}"] += len(sizes)
        return [pool.submit(simulate_capacitor, study, width, size, corner,
                            root / f"capacitors/{corner}_{size.width:.3f}x{size.length:.3f}") for size in sizes]

    # typical corner: rounds upward from the least size until tp stops falling
    samples, chosen, ended = search_capacitance(lambda sizes: [job.result() for job in submit("tt", sizes)], grid)
    if ended is None:
        print(f"{study.cell}: tp still falls at {chosen.size.label}, the largest size searched, where the search "
              f"ends", flush=True)
    else:
        print(f"{study.cell}: tp stops falling at {ended.size.label}", flush=True)

    # slow corner
    slow = submit("ss", [chosen.size])[0].result()
    if not slow.translates:
        raise SizingError(f"{study.bench}: capacitors of {chosen.size.label} are refused, because they do not "
                          f"translate at ss with {width:.2f} um loads")
    if math.isnan(slow.tp):
        raise SizingError(f"{study.bench}: capacitors of {chosen.size.label} translate at ss but have no delay")
    print(f"{study.cell}: capacitors of {chosen.size.label}, tp {chosen.tp:.1f} ps at tt and {slow.tp:.1f} ps "
          f"at ss; runs: " + ", ".join(f"{count} {part}" for part, count in runs.items()), flush=True)
    return {"least": least, "grid": grid, "samples": samples, "chosen": chosen, "ended": ended, "slow": slow,
            "runs": runs, "capacitance": {size: capacitance_ff(size, table) for size in grid}}


def size_study(study, pool, root, low, high):
    """size(), and for a study with capacitors their search at the chosen load width."""
    result = size(study, pool, root, low, high)
    if study.capacitors:
        found = size_capacitors(study, pool, root, result["chosen"].width, rules.get())
        result["capacitors"] = found
        result["runs"] = result["runs"] | found["runs"]
    return result


# Reports

def write_curve(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "run", "width_um", "tplh_ps", "tphl_ps", "tp_ps", "translates"])
        rows = [("tt", result["how"][point.width], point) for point in result["typical"]]
        rows += [("ss", "margin", point) for point in sorted(result["slow"], key=lambda point: point.width)]
        for corner, run, point in rows:
            writer.writerow([corner, run, f"{point.width:.2f}", f"{point.tplh:.1f}", f"{point.tphl:.1f}",
                             f"{point.tp:.1f}", int(point.translates)])


def write_capacitors(found, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "w_um", "l_um", "area_um2", "capacitance_ff", "tplh_ps", "tphl_ps", "tp_ps",
                         "energy_fj", *STRESS, "translates"])
        rows = [("tt", sample) for sample in found["samples"]] + [("ss", found["slow"])]
        for corner, sample in rows:
            writer.writerow([corner, f"{sample.size.width:.3f}", f"{sample.size.length:.3f}", f"{sample.size.area:.4f}",
                             f"{found['capacitance'][sample.size]:.2f}", f"{sample.tplh:.1f}", f"{sample.tphl:.1f}",
                             f"{sample.tp:.1f}", f"{sample.energy:.1f}", *(f"{value:.3f}" for value in sample.stress),
                             int(sample.translates)])


def held_width(study, folder=schematic.SCHEMATICS):
    _, devices = schematic.read(study.cell, folder)
    sizes = {devices[name].width for name in study.swept}
    if len(sizes) != 1:
        raise SizingError(f"{study.cell}'s swept devices {', '.join(study.swept)} differ in width: {sorted(sizes)}")
    return sizes.pop()


def held_capacitor(study, folder=schematic.SCHEMATICS):
    """The size that every one of the study's capacitors draws, each with m=1."""
    found = schematic.capacitors(study.cell, folder)
    missing = [name for name in study.capacitors if name not in found]
    if missing:
        raise SizingError(f"{study.cell} draws no {', '.join(missing)}")
    sizes = {(found[name].width, found[name].length, found[name].multiplier) for name in study.capacitors}
    if len(sizes) != 1:
        raise SizingError(f"{study.cell}'s capacitors {', '.join(study.capacitors)} differ in size: {sorted(sizes)}")
    width, length, multiplier = sizes.pop()
    if multiplier != 1:
        raise SizingError(f"{study.cell}'s capacitors draw m={multiplier}, not one capacitor each")
    return CapacitorSize(width, length)


def misfits(results, folder=schematic.SCHEMATICS):
    """FAIL lines for each committed schematic that does not draw the study's choice."""
    lines = []
    for result in results:
        study = result["study"]
        try:
            width = held_width(study, folder)
            if abs(width - result["chosen"].width) > 1e-9:
                lines.append(f"{study.cell} draws {width:.2f} um, the study chooses {result['chosen'].width:.2f} um")
            if study.capacitors:
                held, chosen = held_capacitor(study, folder), result["capacitors"]["chosen"].size
                if abs(held.width - chosen.width) > 1e-9 or abs(held.length - chosen.length) > 1e-9:
                    lines.append(f"{study.cell} draws capacitors of {held.label}, the study chooses {chosen.label}")
        except (SizingError, schematic.SchematicError) as error:
            lines.append(str(error))
    return lines


def simulations(results, screen, lowest):
    """[(part, simulations)] of the whole study, the keeper screen first."""
    searched = [(outcome, corner) for outcome in screen.outcomes for corner in keepers.CORNERS
                if corner not in outcome.not_run]
    parts = [(f"keeper benches, {len(screen.outcomes)} forms", sum(outcome.runs.get("benches", 0)
                                                                  for outcome in screen.outcomes)),
             (f"keeper VDDL searches, {len(searched)} of {len(screen.outcomes) * len(keepers.CORNERS)}",
              sum(outcome.runs.get(corner, 0) for outcome, corner in searched))]
    for result in results:
        parts += [(f"{result['study'].cell} {part}", count) for part, count in result["runs"].items()]
    parts += [("extracted VDDL searches", sum(runs for _, _, runs in lowest.values())),
              ("extracted VDDL reruns", sum(len(again) for _, again, _ in lowest.values()))]
    return parts + [("all", sum(count for _, count in parts))]


def picoseconds(value):
    return "failed" if math.isnan(value) else f"{value:.1f}"


def where_lower(samples, value, reference):
    """The sizes run whose value is below reference, in words."""
    lower = [sample.size.label for sample in samples if sample.translates and value(sample) < reference]
    if not lower:
        return "at no size run"
    if len(lower) == len(samples):
        return "at every size run"
    return "at " + " and ".join([", ".join(lower[:-1]), lower[-1]] if len(lower) > 1 else lower)


def capacitors_rst(result, reference):
    """The capacitor search of one study, against the committed LS_DCVSL_X1's figures at tt in the keeper screen."""
    found, study = result["capacitors"], result["study"]
    least, grid, chosen, ended = found["least"], found["grid"], found["chosen"], found["ended"]
    capacitance = found["capacitance"]
    if ended is None:
        stop = (f"tp still falls at the largest size, {chosen.size.label}, where the search ends, so a larger "
                f"capacitor may be faster still")
    elif chosen.size == least:
        stop = f"tp is already no lower at {ended.size.label}, the first step up, so the least size is kept"
    else:
        stop = f"tp stops falling at {ended.size.label}"
    samples = found["samples"]
    tp, energy, vgs = reference["tp_tt"], reference["energy_tt"], reference["vgs_tt"]
    rows = [(f"{sample.size.width:.3f}", f"{sample.size.length:.3f}", f"{sample.size.area:.3f}",
             f"{capacitance[sample.size]:.2f}", f"{index // CAPACITOR_POINTS + 1}", picoseconds(sample.tplh),
             picoseconds(sample.tphl), picoseconds(sample.tp), f"{sample.energy:.1f}",
             *(f"{value:.3f}" for value in sample.stress), "yes" if sample.translates else "no")
            for index, sample in enumerate(found["samples"])]
    method = (
        f"{study.cell}'s two cap_cmim are sized together after its load width, at tt on the schematic with the "
        f"chosen loads of {result['chosen'].width:.2f} um. The search starts at the kit's least capacitor, w at "
        f"cmim_minLW ({least.width:.3f} um) and the least l on the {cap.GRID:g} um grid that gives MIM.f's area "
        f"({least.length:.3f} um). It grows l in steps of {CAPACITOR_STEP:.2f} um with w held, {CAPACITOR_POINTS} "
        f"sizes a round, up to {CAPACITOR_SIZES} sizes ({grid[-1].label}). The first size whose tp is not below "
        "the one before, or which does not translate, ends the search. The last size whose tp fell is chosen, or "
        "the least one if the first step up is already slower. If tp still falls at the largest size, the search "
        "ends there. The chosen size must translate at ss with the same loads. The load width is swept with the "
        "capacitors that the schematic draws, so a change of capacitor is followed by a new load sweep. The "
        "capacitance is the kit's estimate from area and edge, and the stress figures are the largest over the "
        "transient of any thick-oxide device.")
    outcome = (
        f"The search chooses {chosen.size.label} ({capacitance[chosen.size]:.2f} fF), with tp {chosen.tp:.1f} ps "
        f"at tt and {found['slow'].tp:.1f} ps at ss, because {stop}. The sizes of the last round above the one "
        "that ends the search take no part in the choice.")
    comparison = (
        f"The committed LS_DCVSL_X1 gives tp {tp:.1f} ps, {energy:.1f} fJ and a thick VGS of {vgs:.3f} V at tt in "
        f"the keeper screen. {study.cell} is faster {where_lower(samples, lambda sample: sample.tp, tp)}, takes "
        f"less energy {where_lower(samples, lambda sample: sample.energy, energy)}, and has a lower thick VGS "
        f"{where_lower(samples, lambda sample: sample.stress[0], vgs)}. Against the least size, a larger capacitor "
        f"is faster {where_lower(samples[1:], lambda sample: sample.tp, samples[0].tp)}, takes less energy "
        f"{where_lower(samples[1:], lambda sample: sample.energy, samples[0].energy)}, and has a lower thick VGS "
        f"{where_lower(samples[1:], lambda sample: sample.stress[0], samples[0].stress[0])}.")
    return "\n".join([
        "Boost capacitors",
        "----------------",
        "",
        *(textwrap.fill(paragraph, 100) + "\n" for paragraph in (method, outcome, comparison)),
        table(["w um", "l um", "area um2", "C fF", "round", "tpLH ps", "tpHL ps", "tp ps", "energy fJ",
               "thick VGS V", "thick VGD V", "thick VDS V", "translates"], rows),
        "",
    ])


def document(results, low, screen, lowest):
    rows, curves = [], []
    for result in results:
        study, chosen = result["study"], result["chosen"]
        failure = result["first_failure"]
        margin = (f"fails at {failure:.2f} um ({failure / chosen.width:.2f} times)" if failure is not None
                  else f"translates up to {max(point.width for point in result['slow']):.2f} um")
        extracted = result["extracted"]
        rows.append((study.cell, ", ".join(study.swept), f"{chosen.width:.2f}", f"{held_width(study):.2f}",
                     f"{chosen.tp:.1f}", margin, f"{extracted['tt'].tp:.1f}", f"{extracted['ss'].tp:.1f}",
                     sum(result["runs"].values())))
        before, at = result["check"]
        curves += ["", f"{study.cell} at tt on the schematic, every width that the coarse scan and the bisection "
                       f"ran (also in build/sizing/{study.bench}.csv, with the ss margin). The rerun of "
                       f"{before.width:.2f} um and {at.width:.2f} um in fresh folders gave tpLH minus tpHL of "
                       f"{before.skew:.1f} ps and {at.skew:.1f} ps.", ""]
        curves.append(table(["width um", "run", "tpLH ps", "tpHL ps", "tp ps", "translates"],
                            [(f"{point.width:.2f}", result["how"][point.width], f"{point.tplh:.1f}",
                              f"{point.tphl:.1f}", f"{point.tp:.1f}", "yes" if point.translates else "no")
                             for point in result["typical"]]))
    text = [
        ".. Generated by hustle/sizing.py from its own runs of signoff sim; edit the study, not this file.",
        "",
        "Sizing",
        "======",
        "",
        keepers.screen_rst(screen),
        "Load width",
        "----------",
        "",
        "Each up-shifter is sized by the thesis' method. Every NMOS and capacitor is held, and the PMOS that",
        f"sets the output balance is swept upward on a {STEP:.2f} um grid from the kit's minimum width ({low:.2f} um)",
        "on the schematic at tt. The first width where tpLH minus tpHL changes sign is chosen, and tp is the mean",
        "of the two. The first width that does not translate ends the sweep. A size is accepted only if",
        f"every width of the grid from it up to {MARGIN} times it still translates at ss, and each of those",
        "widths is run. Each run is the cell's own bench through ``signoff sim --schematic`` in a folder",
        "of its own. The chosen width and the one below it are run again in fresh folders, where tpLH",
        "minus tpHL must change sign between them, and the chosen size is run again on the extracted cell.",
        "",
        f"The tt sweep does not run every width. A coarse scan runs every {COARSE:.2f} um, {COARSE_POINTS} widths a",
        "round, up to the first coarse width that does not translate or whose tpLH minus tpHL has left the",
        f"sign it has at the minimum width. A bisection on the grid, {BISECT_POINTS} width a round, then finds the",
        "first such width above the coarse width below it. Both counts are fixed, so the widths that run do not",
        "depend on the number of workers. The result is the width that a sweep of every width gives, as",
        "long as tpLH minus tpHL does not change sign and change back, and the shifter does not stop",
        "translating and start again, between two neighbouring coarse widths below the decision. A pair",
        "of roots or a window that does not translate lying wholly between two coarse widths would end a",
        "sweep of every width but is not seen here, and neither the ss margin nor the reruns look for it.",
        "The two balance points that the design review of the HUSTLE architecture found for a plain DCVSL",
        "at tt (DR8) lie about 0.27 um apart, more than three coarse steps.",
        "",
        table(["cell", "swept", "chosen um", "schematic um", "tp tt ps", "at ss", "extracted tp tt ps",
               "extracted tp ss ps", "runs"], rows),
        "",
        "The runs column counts every simulation of the cell's sizing, which the last table splits by part.",
        "The rest of the coarse round that decides runs past the decision, and those widths are shown in",
        "the curves below but take no part in the choice.",
    ] + curves + [""] + [
        capacitors_rst(result, screen.chosen.figures) for result in results if result["study"].capacitors
    ] + [
        keepers.extracted_rst(lowest, screen.limit),
        "Simulations",
        "-----------",
        "",
        "Every count is of simulations, each one bench at one corner and one width or VDDL.",
        "",
        table(["part", "simulations"], [(part, str(count)) for part, count in simulations(results, screen, lowest)]),
    ]
    return "\n".join(text)


def run_parts(pool, out, low, high):
    """(screen, [size() of each study], extracted lowest VDDL), each part beside the others on pool.

    The first part to fail cancels what the others have not started, and its error is raised.
    """
    with ThreadPoolExecutor(max_workers=len(STUDIES) + 2) as parts:
        screen = parts.submit(keepers.screen, pool, out / "keepers")
        sized = [parts.submit(size_study, study, pool, out / study.bench, low, high) for study in STUDIES]
        lowest = parts.submit(keepers.extracted_lowest, pool, out / "ls_dcvsl_x1_vddl")
        jobs = [screen, *sized, lowest]
        done, _ = wait(jobs, return_when=FIRST_EXCEPTION)
        failed = [job for job in jobs if job in done and job.exception() is not None]
        if failed:
            pool.shutdown(wait=False, cancel_futures=True)
            wait(jobs)
            raise failed[0].exception()
        return screen.result(), [job.result() for job in sized], lowest.result()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size each up-shifter by the thesis' PMOS sweep.")
    parser.add_argument("--out", default="build/sizing", help="run folders and the swept curves")
    parser.add_argument("--doc", default="build/doc", help="folder for sizing.rst")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="simulations at once")
    parser.add_argument("--high", type=float, default=1.20, help="widest PMOS to sweep, um")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    try:
        low = rules.get().size("pmosHV_minW")
        with ThreadPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
            screen, results, lowest = run_parts(pool, out, low, arguments.high)
        keepers.write_table(screen, out / "keepers.csv")
        for result in results:
            write_curve(result, out / f"{result['study'].bench}.csv")
            if result["study"].capacitors:
                write_capacitors(result["capacitors"], out / f"{result['study'].bench}_capacitors.csv")
        text = document(results, low, screen, lowest)
    except (SizingError, keepers.KeeperError, vddl.VddlError, benches.BenchError, rules.RuleError,
            schematic.SchematicError) as error:
        print(f"sizing: FAIL {error}", flush=True)
        return 1
    Path(arguments.doc).mkdir(parents=True, exist_ok=True)
    (Path(arguments.doc) / "sizing.rst").write_text(text)
    for part, count in simulations(results, screen, lowest):
        print(f"sizing: {count} simulations, {part}", flush=True)

    # hold the schematics to the study's choice
    lines = misfits(results) + keepers.misfits(screen, lowest)
    for line in lines:
        print(f"sizing: FAIL {line}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
