"""Kit I/O reference bench, run as a sign-off command."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from hustle import benches, kit, stress

ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("translates", "leak_nw", "energy_fj")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unknown (sub)?circuit", re.I)
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+(\S+)", re.I)


class ReferenceError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ReferenceError(f"{', '.join(missing)} is not set; run this as a signoff command")
    return [Path(os.environ[name]) for name in names]


def deck_text(bench, header, netlist, io_netlist):
    """The bench with signoff's models and corner, the driver's netlist and the kit's I/O cells.

    They are included after the deck's own parameters, so that the corner's vdd and vddh win.
    """
    text = Path(bench).read_text()
    marker = "\n.control\n"
    if marker not in text:
        raise ReferenceError(f"{bench} has no control block")
    includes = (f"\n* Models and corner from signoff, the driver's netlist and the kit's I/O cells\n"
                f".include {header}\n.include {netlist}\n.include {io_netlist}\n")
    return text.replace(marker, includes + marker, 1)


def run(name):
    folder, header, netlist = environment()
    entry = benches.bench(name)
    if not entry.kit_netlist:
        raise ReferenceError(f"bench {name} tests no kit cell")
    root = kit.kit_root()
    io_netlist = root / entry.kit_netlist
    if not io_netlist.is_file():
        raise ReferenceError(f"the kit's netlist {io_netlist} is missing")
    bench = ROOT / "benches" / f"{name}.sp"
    (folder / "deck.sp").write_text(deck_text(bench, header, netlist, io_netlist))
    kit.write_spiceinit(folder)

    # run ngspice in the run folder, where it finds the OSDI models
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    printed = {line.split("=")[0].strip().lower() for line in log.split("\n") if "=" in line}
    missing = [figure for figure in REQUIRED if figure not in printed]
    if done.returncode != 0 or errors or missing:
        raise ReferenceError(f"ngspice failed on {bench.name} (exit {done.returncode}, {errors[:2]}, "
                             f"no {missing}); see {folder / 'deck.log'}")

    # Add the gate stress of the kit cell, whose devices the kit's netlist holds
    figures, lines = stress.measure(entry.cell, io_netlist, folder / "deck.sp", folder / benches.WAVES)
    return log + "\n" + stress.report(figures, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench whose device under test is a kit I/O cell.")
    parser.add_argument("bench", help="the bench deck's name in benches/, such as ref_levelup")
    arguments = parser.parse_args(argv)
    try:
        print(run(arguments.bench))
    except (ReferenceError, stress.StressError, benches.BenchError, kit.KitError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
