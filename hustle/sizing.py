"""Sizing study of the up-shifters."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hustle import benches, keepers, rules, schematic, vddl
from hustle.docs import table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hustle.toml"
STEP = 0.01
MARGIN = 1.3
FIGURES = ("tplh_ps", "tphl_ps", "translates")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MISSED = re.compile(r"(?m)^row \w+, missed( on the schematic)?:")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Study:
    """A shifter's bench and the PMOS whose width the thesis' method sweeps, all others held."""
    bench: str
    cell: str
    swept: tuple


STUDIES = (
    Study("ls_dcvsl_x1", "LS_DCVSL_X1", ("XMP1", "XMP2")),
    Study("ls_cm_x1", "LS_CM_X1", ("XMP2",)),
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


# Running one variant

def variant(study, width, folder):
    """Write every schematic into folder, with the study's PMOS at width in its own cell."""
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for path in sorted(schematic.SCHEMATICS.glob("*.spice")):
        shutil.copy(path, cells)
    path = cells / f"{study.cell}.spice"
    lines = path.read_text().split("\n")
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in study.swept:
            lines[index], count = re.subn(r"\bw=\S+", f"w={width:.2f}u", line)
            if count != 1:
                raise SizingError(f"{path}: {words[0]} has {count} widths")
            found.add(words[0])
    missing = sorted(set(study.swept) - found)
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


def simulate(study, width, corner, folder, schematic_run=True):
    """Run the study's bench on one variant at one corner through signoff sim, in its own folder."""
    folder = Path(folder)
    command = ["signoff", "sim", str(CONFIG), study.bench, "--corner", corner, "-j", "1", "--out", str(folder / "out")]
    if schematic_run:
        command += ["--schematic", "-D", f"schematics={variant(study, width, folder)}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sim.log").write_text(log)

    # A run at a corner that a row does not name misses that row and exits 1; anything else is a failure.
    if done.returncode != 0 and not (done.returncode == 1 and MISSED.search(log)):
        raise SizingError(f"signoff sim failed on {study.bench} at {width:.2f} um, {corner}: see {folder / 'sim.log'}")
    return to_point(width, read_figures(folder / "out/spec" / study.bench / corner / "run.log"))


# Sweeps

def sweep(study, corner, candidates, until, workers, root):
    """Simulate candidates in order, a batch of workers at a time, until until(points) says stop."""
    points = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for start in range(0, len(candidates), workers):
            batch = candidates[start:start + workers]
            print(f"{study.bench} {corner}: {', '.join(f'{width:.2f}' for width in batch)} um", flush=True)
            points += pool.map(lambda width: simulate(study, width, corner, root / f"{corner}_{width:.2f}"), batch)
            if until(points):
                break
    return points


def size(study, workers, root, low, high):
    """Choose the study's width at tt, check its margin at ss, and rerun its neighbours as a hand check."""
    def found_or_stuck(points):
        try:
            first_sign_change(points)
            return True
        except SizingError:
            return any(not point.translates for point in points)

    # Batches run past the deciding width, so only the widths up to it are kept, whatever the worker count.
    typical = sweep(study, "tt", widths(low, high), found_or_stuck, workers, root / "sweep")
    chosen, swept = first_sign_change(typical)
    swept = [point for point in swept if point.width <= chosen.width]

    # slow corner from the chosen width to the first width at least MARGIN times it
    ceiling = math.ceil(MARGIN * chosen.width / STEP - 1e-9) * STEP
    slow = sweep(study, "ss", widths(chosen.width, ceiling), lambda points: any(not point.translates for point in points),
                 workers, root / "sweep")
    failures = [point.width for point in sorted(slow, key=lambda point: point.width) if not point.translates]
    first_failure = failures[0] if failures else None
    slow = [point for point in slow if first_failure is None or point.width <= first_failure]
    if not accepted(chosen.width, first_failure):
        raise SizingError(f"{study.bench}: {chosen.width:.2f} um is refused, because {first_failure:.2f} um does not "
                          f"translate at ss, less than {MARGIN} times it")

    # hand check: the chosen width and the one below it, rerun in fresh folders
    below = round(chosen.width - STEP, 3)
    again = [simulate(study, width, "tt", root / f"check_{width:.2f}") for width in (below, chosen.width)]
    if again[0].skew * again[1].skew >= 0 and again[1].skew != 0:
        raise SizingError(f"{study.bench}: tpLH minus tpHL reads {again[0].skew:.1f} ps at {below:.2f} um and "
                          f"{again[1].skew:.1f} ps at {chosen.width:.2f} um on the rerun, the same sign")

    # the committed cell, extracted
    extracted = {corner: simulate(study, chosen.width, corner, root / f"extracted_{corner}", schematic_run=False)
                 for corner in ("tt", "ss")}
    return {"study": study, "chosen": chosen, "typical": swept, "slow": slow, "first_failure": first_failure,
            "check": again, "extracted": extracted, "runs": len(swept) + len(slow) + 4}


# Reports

def write_curve(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "width_um", "tplh_ps", "tphl_ps", "tp_ps", "translates"])
        for corner, points in (("tt", result["typical"]), ("ss", result["slow"])):
            for point in sorted(points, key=lambda point: point.width):
                writer.writerow([corner, f"{point.width:.2f}", f"{point.tplh:.1f}", f"{point.tphl:.1f}",
                                 f"{point.tp:.1f}", int(point.translates)])


def held_width(study):
    _, devices = schematic.read(study.cell)
    sizes = {devices[name].width for name in study.swept}
    if len(sizes) != 1:
        raise SizingError(f"{study.cell}'s swept devices {', '.join(study.swept)} differ in width: {sorted(sizes)}")
    return sizes.pop()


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
                     result["runs"]))
        before, at = result["check"]
        curves += ["", f"{study.cell} at tt on the schematic, every 0.05 um and both sides of the balance "
                       f"(the whole sweep is in build/sizing/{study.bench}.csv). The rerun of {before.width:.2f} um "
                       f"and {at.width:.2f} um in fresh folders gave tpLH minus tpHL of {before.skew:.1f} ps and "
                       f"{at.skew:.1f} ps.", ""]
        shown = [point for point in result["typical"] if point in (before, at) or point.width == chosen.width
                 or point.width == round(chosen.width - STEP, 3) or round(point.width / 0.05, 6).is_integer()]
        curves.append(table(["width um", "tpLH ps", "tpHL ps", "tp ps", "translates"],
                            [(f"{point.width:.2f}", f"{point.tplh:.1f}", f"{point.tphl:.1f}", f"{point.tp:.1f}",
                              "yes" if point.translates else "no") for point in shown]))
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
        "Each up-shifter is sized by the thesis' method. Every NMOS is held, and the PMOS that sets the",
        f"output balance is swept upward from the kit's minimum width ({low:.2f} um) in {STEP:.2f} um steps on",
        "the schematic at tt. The first width where tpLH minus tpHL changes sign is chosen, and tp is the",
        "mean of the two. The first width that does not translate ends the sweep. A size is accepted only",
        f"if every width from it up to {MARGIN} times it still translates at ss. Each run is the cell's own",
        "bench through ``signoff sim --schematic`` in a folder of its own, and the chosen size is run",
        "again on the extracted cell.",
        "",
        table(["cell", "swept", "chosen um", "schematic um", "tp tt ps", "at ss", "extracted tp tt ps",
               "extracted tp ss ps", "runs"], rows),
        "",
        "The runs column counts the widths up to each decision, the two reruns and the two extracted runs.",
        "Workers simulate a batch of widths at a time, so a few more widths may run past a decision, and",
        "they are left out here and in the swept curves.",
    ] + curves + ["", keepers.extracted_rst(lowest, screen.limit)]
    return "\n".join(text)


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
        screen = keepers.screen(arguments.workers, out / "keepers")
        keepers.write_table(screen, out / "keepers.csv")
        results = []
        for study in STUDIES:
            result = size(study, arguments.workers, out / study.bench, low, arguments.high)
            write_curve(result, out / f"{study.bench}.csv")
            results.append(result)
            print(f"{study.cell}: {result['chosen'].width:.2f} um, tp {result['chosen'].tp:.1f} ps, "
                  f"{result['runs']} runs", flush=True)
        lowest = keepers.extracted_lowest(arguments.workers, out / "ls_dcvsl_x1_vddl")
        text = document(results, low, screen, lowest)
    except (SizingError, keepers.KeeperError, vddl.VddlError, benches.BenchError, rules.RuleError,
            schematic.SchematicError) as error:
        print(f"sizing: FAIL {error}", flush=True)
        return 1
    Path(arguments.doc).mkdir(parents=True, exist_ok=True)
    (Path(arguments.doc) / "sizing.rst").write_text(text)

    # hold the schematics to the study's choice
    misfits = [f"{result['study'].cell} draws {held_width(result['study']):.2f} um, the study chooses "
               f"{result['chosen'].width:.2f} um" for result in results
               if abs(held_width(result["study"]) - result["chosen"].width) > 1e-9]
    misfits += keepers.misfits(screen, lowest)
    for line in misfits:
        print(f"sizing: FAIL {line}")
    return 1 if misfits else 0


if __name__ == "__main__":
    sys.exit(main())
