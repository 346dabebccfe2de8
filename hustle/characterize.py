"""Cell characterisation on the extracted netlists."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from hustle import kit, library, liberty, stress

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "lib"

# Grid, as the kit's own Liberty: 7 input slews (ns) by 7 loads (shares of max_capacitance)
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOAD_SHARES = (0.02, 0.06, 0.12, 0.2, 0.35, 0.6, 1.0)

# Thresholds, shares of each pin's own supply
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Each input edge is a straight ramp of slew / 0.6 from 0 to the pin's supply, then a hold
START_NS = 1.0
HOLD_NS = 10.0
STEP_PS = 5
SETTLE_NS = 20.0

POINTS = "points.txt"
ARC_COLUMNS = 6
MISSES = "misses.csv"
MISS_FIELDS = ("cell", "corner", "arc", "slew_ns", "load_pf")


class CharacterizeError(Exception):
    pass


# Corners

def supply_volts(corner, supply):
    return {"VDD": corner.vdd, "VDDH": corner.vddh}[supply]


# Netlists

def netlist_path(cell, netlists=NETLISTS):
    path = Path(netlists) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharacterizeError(f"{cell.name}: the extracted netlist {path} is missing; run signoff extract first")
    return path


def internal_nets(cell, path):
    """Nets of the extracted subcircuit's devices other than its ports."""
    try:
        ports, devices = stress.subcircuit(path, cell.name)
    except stress.StressError as error:
        raise CharacterizeError(f"{cell.name}: {error}") from None
    if ports != cell.ports:
        raise CharacterizeError(f"{cell.name}: {path} has ports {ports}, not {cell.ports}")
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    return sorted(nets - set(ports))


# Arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side: tuple

    @property
    def name(self):
        return f"{self.pin} to {self.output}" + "".join(f" {name}={value}" for name, value in self.side)

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def label(self, input_edge):
        side = "".join(f" {name}={value}" for name, value in self.side)
        return f"{self.pin} {input_edge} to {self.output} {self.output_edge(input_edge)}{side}"


def inputs(cell):
    return [pin.name for pin in cell.pins if pin.direction == "input"]


def arcs(cell):
    """Every input to output arc with each side state that lets it through."""
    found = []
    names = inputs(cell)
    for output, function in cell.functions.items():
        for pin in names:
            others = [name for name in names if name != pin]
            for values in product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = library.evaluate(function, {**side, pin: 0})
                high = library.evaluate(function, {**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(pin, output, sense, tuple(sorted(side.items()))))
    return found


def states(cell):
    names = inputs(cell)
    return [dict(zip(names, values)) for values in product((0, 1), repeat=len(names))]


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def loads(cell, output):
    limit = cell.pin(output).max_capacitance
    if limit <= 0:
        raise CharacterizeError(f"{cell.name} output {output} has no max_capacitance")
    return tuple(round(limit * share, 6) for share in LOAD_SHARES)


# Decks

def edge_window(slew_ns):
    """Start and end of the input ramp and the end of the hold after it, in ns."""
    ramp = slew_ns / 0.6
    return START_NS, START_NS + ramp, START_NS + ramp + HOLD_NS


def node(name):
    return name.lower()


def instance(cell):
    return f"Xdut {' '.join(node(name) for name in cell.ports[:-3])} vdd vddh 0 {cell.name}"


def arc_deck(cell, corner, arc, slew_ns, netlist):
    """Each load's rising and falling input edge, each from the operating point before it."""
    start, end, stop = edge_window(slew_ns)
    volts = liberty.number(supply_volts(corner, cell.pin(arc.pin).supply))
    output = node(arc.output)
    lines = [f"* {cell.name} {arc.name} at {corner.name}, input slew {slew_ns} ns", *kit.model_lines(corner),
             f".include {netlist}", ".param cload=1f before=0 after=0",
             f"Vdd vdd 0 {liberty.number(corner.vdd)}", f"Vddh vddh 0 {liberty.number(corner.vddh)}",
             f"Vin {node(arc.pin)} 0 pwl(0 {{before}} {start:.6g}n {{before}} {end:.6g}n {{after}})"]
    for name, value in arc.side:
        side_volts = supply_volts(corner, cell.pin(name).supply)
        lines.append(f"Vside_{node(name)} {node(name)} 0 {liberty.number(side_volts * value)}")
    lines += [instance(cell), f"Cload {output} 0 {{cload}}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              f"foreach load {' '.join(f'{load}p' for load in loads(cell, arc.output))}",
              "  alterparam cload = $load"]
    for before, after in (("0", volts), (volts, "0")):
        lines += [f"  alterparam before = {before}", f"  alterparam after = {after}", "  reset",
                  f"  tran {STEP_PS}p {stop:.6g}n",
                  f"  wrdata {POINTS} v({node(arc.pin)}) v({output}) i(vdd) i(vddh) i(vin)"]
    lines += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist, nets):
    names = inputs(cell)
    lines = [f"* {cell.name} leakage at {corner.name}", *kit.model_lines(corner), f".include {netlist}",
             ".param " + " ".join(f"start_{node(name)}=0 end_{node(name)}=0" for name in names),
             f"Vdd vdd 0 {liberty.number(corner.vdd)}", f"Vddh vddh 0 {liberty.number(corner.vddh)}"]
    for name in names:
        start, end = f"{{start_{node(name)}}}", f"{{end_{node(name)}}}"
        lines.append(f"Vin_{node(name)} {node(name)} 0 dc {end} pwl(0 {start} {START_NS}n {start} "
                     f"{START_NS + 0.1:.6g}n {end})")
    lines.append(instance(cell))
    if nets:
        lines += [".param " + " ".join(f"set_{net}=0" for net in nets),
                  ".nodeset " + " ".join(f"v(xdut.{net})={{set_{net}}}" for net in nets)]
    lines.append(".control")

    # Enter each state from its complement, then carry every net over to the operating point
    for index, state in enumerate(states(cell)):
        for name, value in state.items():
            volts = supply_volts(corner, cell.pin(name).supply)
            lines += [f"alterparam start_{node(name)} = {liberty.number(volts * (1 - value))}",
                      f"alterparam end_{node(name)} = {liberty.number(volts * value)}"]
        lines += ["reset", f"tran {STEP_PS * 10}p {SETTLE_NS:.6g}n"]
        for net in nets:
            lines += [f"meas tran end_{net} find v(xdut.{net}) at={SETTLE_NS - 0.1:.6g}n",
                      f"alterparam set_{net} = $&end_{net}"]
        drives = " + ".join(f"v({node(name)})*i(vin_{node(name)})" for name in names)
        lines += ["reset", "op", "let power_vdd = -v(vdd)*i(vdd)", "let power_vddh = -v(vddh)*i(vddh)",
                  f"let power_inputs = -({drives})"]
        outputs = " ".join(f"{pin.name}=$&v({node(pin.name)})" for pin in cell.pins if pin.direction == "output")
        lines.append(f"echo \"state {index} vdd=$&power_vdd vddh=$&power_vddh inputs=$&power_inputs {outputs}\"")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def run_deck(folder, text, what):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except OSError as error:
        raise CharacterizeError(f"{what}: cannot run ngspice: {error.strerror}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise CharacterizeError(f"{what}: ngspice failed, see {folder / 'run.log'}")
    return result.stdout


def read_points(path, what, count):
    """The blocks that wrdata appended, a rising and a falling input edge for each load."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CharacterizeError(f"{what}: ngspice wrote no {Path(path).name}") from None
    blocks = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0] == "time":
            if len(fields) != ARC_COLUMNS:
                raise CharacterizeError(f"{what}: {path} line {number} has {len(fields)} columns")
            blocks.append([])
            continue
        if not blocks:
            raise CharacterizeError(f"{what}: {path} line {number} comes before any header")
        point = f"load {(len(blocks) - 1) // 2 + 1}, input {'rise' if len(blocks) % 2 else 'fall'}"
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterizeError(f"{what}, {point}: {path} line {number} cannot be read: {line.strip()}") from None
        if len(values) != ARC_COLUMNS:
            raise CharacterizeError(f"{what}, {point}: {path} line {number} has {len(values)} values")
        blocks[-1].append(values)
    if len(blocks) > count:
        raise CharacterizeError(f"{what}: {path} holds {len(blocks)} runs, not {count}")
    if len(blocks) < count:
        first = f"load {len(blocks) // 2 + 1}, input {'rise' if len(blocks) % 2 == 0 else 'fall'}"
        raise CharacterizeError(f"{what}, {first}: {path} holds {len(blocks)} runs, not {count}")
    for index, block in enumerate(blocks):
        if len(block) < 2:
            raise CharacterizeError(f"{what}, load {index // 2 + 1}: run {index + 1} of {path} is empty")
    return [list(zip(*block)) for block in blocks]


# Measurements

def crossings(times, values, level, rising, start, stop):
    """Times in [start, stop] at which values cross level in the given direction, in order."""
    found = []
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            if start <= time <= stop:
                found.append(time)
    return found


def crossing(times, values, level, rising, start, stop):
    found = crossings(times, values, level, rising, start, stop)
    return found[0] if found else None


def last_crossing(times, values, level, rising, start, stop):
    found = crossings(times, values, level, rising, start, stop)
    return found[-1] if found else None


def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span

        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def measure_edge(columns, window, in_volts, out_volts, input_rising, output_rising):
    """Delay, transition, supply charges and input charge of one edge, or None where the output never crosses."""
    times, inp, out, vdd, vddh, source = columns
    start, stop = window
    at_input = crossing(times, inp, DELAY_SHARE * in_volts, input_rising, start, stop)
    if at_input is None:
        raise CharacterizeError("the input never crossed its own threshold")
    at_output = crossing(times, out, DELAY_SHARE * out_volts, output_rising, start, stop)
    if at_output is None:
        return None
    first, second = (SLEW_LOW, SLEW_HIGH) if output_rising else (SLEW_HIGH, SLEW_LOW)
    begin = last_crossing(times, out, first * out_volts, output_rising, start, at_output)
    end = crossing(times, out, second * out_volts, output_rising, at_output, stop)
    if begin is None or end is None:
        return None
    return {
        "delay": at_output - at_input,
        "transition": end - begin,
        "charge_vdd": -integral(times, vdd, start, stop),
        "charge_vddh": -integral(times, vddh, start, stop),
        "charge_input": -integral(times, source, start, stop),
        "duration": stop - start,
    }


def measure_arc(blocks, arc, slew_ns, in_volts, out_volts, what):
    """Both edges of each load: {input edge: [edge or None for each load]}."""
    start, _, stop = edge_window(slew_ns)
    window = (start * 1e-9, stop * 1e-9)
    found = {"rise": [], "fall": []}
    for index, columns in enumerate(blocks):
        edge = "rise" if index % 2 == 0 else "fall"
        output_rising = arc.output_edge(edge) == "rise"
        try:
            found[edge].append(measure_edge(columns, window, in_volts, out_volts, edge == "rise", output_rising))
        except CharacterizeError as error:
            raise CharacterizeError(f"{what}, load {index // 2 + 1}, input {edge}: {error}") from None
    return found


def read_leakage(output, cell, corner, what):
    """{state index: (VDD, VDDH, input drivers' power)} in W, each state's outputs held to the function."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("state "):
            continue
        fields = line.split()
        try:
            index = int(fields[1])
            values = dict(field.split("=", 1) for field in fields[2:])
            powers = (float(values.pop("vdd")), float(values.pop("vddh")), float(values.pop("inputs")))
            levels = {name: float(value) for name, value in values.items()}
            state = states(cell)[index]
        except (ValueError, KeyError, IndexError):
            raise CharacterizeError(f"{what}: cannot read the line {line.strip()!r}") from None
        for name, function in cell.functions.items():
            volts = supply_volts(corner, cell.pin(name).supply)
            expected = library.evaluate(function, state) * volts
            if name not in levels or abs(levels[name] - expected) > 0.1 * volts:
                raise CharacterizeError(f"{what}: {name} is at {levels.get(name)} V in state {when(state)}, "
                                        f"not {expected:g} V")
        found[index] = powers
    missing = [when(state) for index, state in enumerate(states(cell)) if index not in found]
    if missing:
        raise CharacterizeError(f"{what}: no operating point for {', '.join(missing)}")
    return found


# Jobs

@dataclass(frozen=True)
class Job:
    cell: library.Cell
    corner: liberty.Corner
    arc: Arc = None
    slew_index: int = 0

    @property
    def key(self):
        return (self.cell.name, self.corner.name, self.arc, self.slew_index)

    @property
    def name(self):
        if self.arc is None:
            return f"{self.cell.name} {self.corner.name} leakage"
        return f"{self.cell.name} {self.corner.name} {self.arc.name} slew {SLEWS_NS[self.slew_index]} ns"

    def folder(self, runs):
        if self.arc is None:
            tail = "leakage"
        else:
            side = "".join(f"_{name}{value}" for name, value in self.arc.side)
            tail = f"{self.arc.pin}_{self.arc.output}{side}_slew{self.slew_index}"
        return Path(runs) / f"{self.cell.name}_{self.corner.name}" / tail


def run_job(job, runs, netlists):
    netlist = netlist_path(job.cell, netlists)
    folder = job.folder(runs)
    if job.arc is None:
        nets = internal_nets(job.cell, netlist)
        output = run_deck(folder, leakage_deck(job.cell, job.corner, netlist, nets), job.name)
        return read_leakage(output, job.cell, job.corner, job.name)
    slew = SLEWS_NS[job.slew_index]
    run_deck(folder, arc_deck(job.cell, job.corner, job.arc, slew, netlist), job.name)
    blocks = read_points(folder / POINTS, job.name, 2 * len(LOAD_SHARES))
    in_volts = supply_volts(job.corner, job.cell.pin(job.arc.pin).supply)
    out_volts = supply_volts(job.corner, job.cell.pin(job.arc.output).supply)
    return measure_arc(blocks, job.arc, slew, in_volts, out_volts, job.name)


def jobs_for(cells, corners):
    jobs = []
    for corner in corners:
        for cell in cells:
            jobs.append(Job(cell, corner))
            for arc in arcs(cell):
                jobs += [Job(cell, corner, arc, index) for index in range(len(SLEWS_NS))]
    return jobs


def run_all(jobs, runs, netlists, workers, report=print):
    """Results of every job, keyed by the job, run on a pool of workers."""
    results = {}
    done = {}
    totals = {}
    for job in jobs:
        key = (job.cell.name, job.corner.name)
        totals[key] = totals.get(key, 0) + (len(LOAD_SHARES) if job.arc else 1)
    lock = threading.Lock()

    def work(job):
        result = run_job(job, runs, netlists)
        key = (job.cell.name, job.corner.name)
        with lock:
            results[job.key] = result
            done[key] = done.get(key, 0) + (len(LOAD_SHARES) if job.arc else 1)
            report(f"characterize: {job.cell.name} {job.corner.name} {done[key]} of {totals[key]} points")
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        errors = []
        for future in futures:
            try:
                future.result()
            except CharacterizeError as error:
                errors.append(str(error))
    if errors:
        raise CharacterizeError("; ".join(errors))
    return results


# Tables

def assemble(cell, corner, results):
    """The Liberty figures of one cell at one corner, and the grid points that missed."""
    leakage = results[Job(cell, corner).key]
    state_list = states(cell)
    supplies = {"VDD": 0, "VDDH": 1}
    figures = {"leakage": [(when(state), sum(leakage[index]) * 1e9) for index, state in enumerate(state_list)],
               "timing": [], "capacitance": {}, "max_transition": SLEWS_NS[-1]}
    misses = []
    charges = {}

    for arc in arcs(cell):
        slews = SLEWS_NS
        loads_pf = loads(cell, arc.output)
        tables = {}
        for index, slew in enumerate(slews):
            for input_edge, edges in results[Job(cell, corner, arc, index).key].items():
                output_edge = arc.output_edge(input_edge)
                final = {**dict(arc.side), arc.pin: 1 if input_edge == "rise" else 0}
                final_index = state_list.index({name: final[name] for name in inputs(cell)})
                for load_index, edge in enumerate(edges):
                    if edge is None:
                        misses.append({"cell": cell.name, "corner": corner.name, "arc": arc.label(input_edge),
                                       "slew_ns": slew, "load_pf": loads_pf[load_index]})
                        continue
                    in_volts = supply_volts(corner, cell.pin(arc.pin).supply)
                    out_supply = cell.pin(arc.output).supply
                    out_volts = supply_volts(corner, out_supply)
                    energy = {}
                    for supply, position in supplies.items():
                        volts = supply_volts(corner, supply)
                        value = volts * edge[f"charge_{supply.lower()}"] - leakage[final_index][position] * edge["duration"]
                        if supply == out_supply and output_edge == "rise":
                            value -= loads_pf[load_index] * 1e-12 * out_volts ** 2
                        energy[supply] = value
                    cell_key = ("cell", output_edge)
                    tables.setdefault(cell_key, {})[(index, load_index)] = edge["delay"] * 1e9
                    tables.setdefault(("transition", output_edge), {})[(index, load_index)] = edge["transition"] * 1e9
                    for supply, value in energy.items():
                        tables.setdefault(("power", supply, output_edge), {})[(index, load_index)] = value * 1e12
                    charges.setdefault((arc.pin, input_edge), []).append(abs(edge["charge_input"]) / in_volts * 1e12)
        figures["timing"].append({"arc": arc, "slews": slews, "loads": loads_pf, "tables": tables})

    for pin in inputs(cell):
        rise = charges.get((pin, "rise"), [])
        fall = charges.get((pin, "fall"), [])
        if rise and fall:
            figures["capacitance"][pin] = {"rise": sum(rise) / len(rise), "fall": sum(fall) / len(fall),
                                           "rise_range": (min(rise), max(rise)), "fall_range": (min(fall), max(fall))}
    return figures, misses


def write_misses(path, misses):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=MISS_FIELDS)
        writer.writeheader()
        for row in misses:
            writer.writerow(row)


def characterize(out=OUT, netlists=NETLISTS, workers=None, cells=None, limits=liberty.LIMITS, report=print):
    corners = liberty.read_corners(limits)
    logic = [cell for cell in (library.CELLS if cells is None else cells) if cell.kind == "logic"]
    for cell in logic:
        netlist_path(cell, netlists)
    if shutil.which("ngspice") is None:
        raise CharacterizeError("ngspice is not on the PATH")
    out = Path(out)
    runs = out / "runs"
    jobs = jobs_for(logic, corners)
    report(f"characterize: {len(jobs)} ngspice runs for {len(logic)} cells at {len(corners)} corners "
           f"on {workers or os.cpu_count()} workers")
    results = run_all(jobs, runs, netlists, workers or os.cpu_count(), report)

    figures = {}
    misses = []
    for corner in corners:
        for cell in logic:
            cell_figures, cell_misses = assemble(cell, corner, results)
            misses += cell_misses
            if cell_misses:
                report(f"characterize: {cell.name} misses {len(cell_misses)} points at {corner.name}, "
                       f"so it is left out of {corner.library_name}")
            else:
                figures[(cell.name, corner.name)] = cell_figures
    out.mkdir(parents=True, exist_ok=True)
    write_misses(out / MISSES, misses)
    template_loads = tuple(round(0.1 * share, 6) for share in LOAD_SHARES)
    paths = liberty.write(out, limits, figures, SLEWS_NS, template_loads, cells)
    return paths, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the HUSTLE logic cells and write their Liberty.")
    parser.add_argument("--out", default=str(OUT), help="folder for the .lib files, misses.csv and the runs")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted netlists")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="ngspice runs side by side")
    args = parser.parse_args(argv)
    try:
        paths, misses = characterize(args.out, args.netlists, args.workers)
    except (CharacterizeError, liberty.LibertyError, kit.KitError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"characterize: wrote {path}")
    print(f"characterize: {len(misses)} grid points missed, listed in {Path(args.out) / MISSES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
