"""Lowest VDDL at which an up-shifter translates."""

import csv
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hustle.toml"
WHERE = re.compile(r"^(\w+) vdd=(\d+(?:\.\d+)?)$")

# signoff sim exits 1 when a row misses, which every run below the lowest VDDL does
ACCEPTED_EXITS = (0, 1)

# Every search runs one point a round, whatever the free cores, because the width of a round decides which
# narrow window of non-translation the search can see
POINTS = 1

# A bottom that still translates moves down by a step a round, and a search that still translates at the floor
# is undecided
EXTEND_MV = 100
FLOOR_MV = 400


class VddlError(Exception):
    pass


def check_monotonic(results):
    """Refuse results in which a VDDL translates below one that does not."""
    failing = [volts for volts, works in results.items() if not works]
    for volts, works in sorted(results.items()):
        if works and any(other > volts for other in failing):
            above = min(other for other in failing if other > volts)
            raise VddlError(f"translation is not monotonic in VDDL: {volts} mV translates and {above} mV does not")


def inner_points(low, high, points):
    """Up to points whole millivolts spread evenly strictly between low and high."""
    spread = {low + round((high - low) * (index + 1) / (points + 1)) for index in range(points)}
    return sorted(volts for volts in spread if low < volts < high)


def search(translates, high, low, points=POINTS, step=EXTEND_MV, floor=FLOOR_MV):
    """The lowest VDDL in mV, to 1 mV, at which the shifter still translates.

    translates(list of mV) returns {mV: bool}. The bracket's two ends run first, and high must translate.
    While the bottom still translates it moves down by step, at most to floor, where a bottom that still
    translates leaves the search undecided. Each round then runs points voltages spread evenly inside the
    bracket, so the bracket shrinks about points + 1 times a round. Returns (lowest mV, {mV: bool} of every run).
    """
    if points < 1:
        raise VddlError(f"a round needs at least one point, not {points}")
    if step < 1:
        raise VddlError(f"the bracket must extend downward by at least 1 mV, not {step}")
    if high - low < 1:
        raise VddlError(f"the bracket from {low} mV to {high} mV is empty")
    results = {}

    def run(volts):
        found = translates(volts)
        missing = [value for value in volts if value not in found]
        if missing:
            raise VddlError(f"no translation figure at {', '.join(f'{value} mV' for value in missing)}")
        results.update({value: bool(found[value]) for value in volts})
        check_monotonic(results)

    run([high, low])
    if not results[high]:
        raise VddlError(f"the shifter does not translate at the top of the bracket, {high} mV")

    # extend the bracket downward while its bottom translates
    while results[low]:
        if low <= floor:
            raise VddlError(f"the shifter still translates at {low} mV, the floor of the search, so its lowest "
                            f"VDDL is undecided")
        below = sorted({max(floor, low - step * (index + 1)) for index in range(points)}, reverse=True)
        run(below)
        low = below[-1]
    low = max(volts for volts, works in results.items() if not works)
    high = min(volts for volts, works in results.items() if works)

    # bisect to 1 mV
    while high - low > 1:
        inside = inner_points(low, high, points)
        run(inside)
        low = max(volts for volts, works in results.items() if not works)
        high = min(volts for volts, works in results.items() if works)
    return high, results


def millivolts(text):
    return round(float(text) * 1000)


def read_values(path, bench, corner, schematic):
    """{mV: translates} from the values.csv that signoff sim leaves, for one corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise VddlError(f"cannot read {path}: {error.strerror}") from None
    wanted = "schematic" if schematic else "layout"
    found = {}
    for row in rows:
        if row.get("row") != f"{bench}_translates":
            continue
        match = WHERE.match(row.get("where") or "")
        if not match:
            raise VddlError(f"{path}: cannot read where {row.get('where')!r} of {row['row']}")
        if match[1] != corner:
            continue
        if row.get("netlist") != wanted:
            raise VddlError(f"{path}: {row['row']} ran on the {row.get('netlist')} netlist, not the {wanted} one")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise VddlError(f"{path}: {row['row']} at {row['where']} reads {row.get('value')!r}") from None
        if value not in (0.0, 1.0) or math.isnan(value):
            raise VddlError(f"{path}: {row['row']} at {row['where']} reads {value}, neither 0 nor 1")
        found[millivolts(match[2])] = value == 1.0
    return found


def signoff_runner(bench, corner, folder, cores, schematics=None, benches=None):
    """A translates() for search() that runs the bench through signoff sim, a folder a round.

    With schematics (a folder of schematics), the run uses them; else the extracted cells. With benches
    (a folder of decks generated from those schematics), the run takes its deck from there.
    """
    folder = Path(folder)
    rounds = []

    def translates(volts):
        out = folder / f"round_{len(rounds)}"
        rounds.append(out)
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", str(max(1, min(cores, len(volts)))),
                   "--out", str(out), "--at", "vdd=" + ",".join(f"{value / 1000:.3f}" for value in volts)]
        if schematics is not None:
            command += ["--schematic", "-D", f"schematics={schematics}"]
        if benches is not None:
            command += ["-D", f"benches={benches}"]
        print(f"{bench} {corner}: VDDL {', '.join(str(value) for value in volts)} mV", flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(done.stdout + done.stderr)
        if done.returncode not in ACCEPTED_EXITS:
            raise VddlError(f"signoff sim failed on {bench} at {corner} (exit {done.returncode}): see {out / 'sim.log'}")
        return read_values(out / "spec/values.csv", bench, corner, schematics is not None)

    return translates


def confirm(translates, found):
    """Rerun a found VDDL and 1 mV below it: the first must translate and the second must not."""
    again = translates([found, found - 1])
    if again.get(found) is not True or again.get(found - 1) is not False:
        raise VddlError(f"the rerun does not confirm {found} mV: {found} mV translates {again.get(found)}, "
                        f"{found - 1} mV translates {again.get(found - 1)}")
    return again
