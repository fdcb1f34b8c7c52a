# ==============================================================================
# benchmark.py : characteriser throughput against the one it replaced
# ==============================================================================

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterise, fingers

# main before the characteriser ran in one ngspice session a corner
BASELINE = "852cec0"
CORNER = "ss_100C_1v60"
READ_TIMEOUT = 120          # s, for the baseline's own code to list its cells
DELAY_TABLES = ("cell_rise", "cell_fall")
GRID = {(slew, load) for slew in characterise.TRANSITIONS for load in characterise.LOADS}

# Run by the baseline's own Python in its own folder. The first line names the
# module that was imported, so that a copy of this tree is never read instead.
READ_CELLS = """\
import emtal.characterise as characterise
print(characterise.__file__)
for cell in characterise.core_cells():
    if cell.output or cell.constants:
        print(cell.name, sum(len(arc.sides) for arc in cell.arcs))
"""


class BenchmarkError(RuntimeError):
    pass


@dataclass
class Plan:
    cells: dict                  # name -> cases, in the baseline's order
    devices: dict                # name -> (as extracted, fingers merged)
    baseline: list               # command of the baseline, run in its own folder
    new: list                    # command of this tree, run in the project root

    def device_cases(self, side):
        column = 0 if side == "baseline" else 1
        return sum(cases * self.devices[name][column] for name, cases in self.cells.items())


# ------------------------------------------------------------------------------
# Baseline tree
# ------------------------------------------------------------------------------

def resolve(commit):
    """The full hash of a commit, checked before anything is exported."""
    found = subprocess.run(["git", "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}"],
                           capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise BenchmarkError(f"commit {commit} does not exist in this repository")
    return found.stdout.strip()


def export(commit, folder):
    """The project at a commit, from git, in a folder of its own."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", commit], capture_output=True)
    if archive.returncode != 0:
        raise BenchmarkError(f"git archive {commit} failed: {archive.stderr.decode().strip()}")
    unpack = subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, capture_output=True)
    if unpack.returncode != 0:
        raise BenchmarkError(f"tar failed: {unpack.stderr.decode().strip()}")
    return folder


def baseline_cells(tree, python=sys.executable):
    """Logic cells of an exported tree and their cases, read by its own code."""
    tree = Path(tree).resolve()
    try:
        read = subprocess.run([python, "-c", READ_CELLS], cwd=tree, capture_output=True, text=True,
                              env={**os.environ, "PYTHONPATH": str(tree)}, timeout=READ_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchmarkError(f"reading the cells of {tree} took over {READ_TIMEOUT} s") from None
    if read.returncode != 0:
        last = read.stderr.strip().splitlines()[-1:] or [f"exit status {read.returncode}"]
        raise BenchmarkError(f"reading the cells of {tree} failed: {last[0]}")
    lines = read.stdout.splitlines()
    if not lines or not Path(lines[0]).resolve().is_relative_to(tree):
        raise BenchmarkError(f"reading the cells of {tree} imported {lines[0] if lines else 'nothing'}")
    cells = {}
    for line in lines[1:]:
        parts = line.split()
        if len(parts) != 2 or not parts[1].isdigit() or parts[0] in cells:
            raise BenchmarkError(f"reading the cells of {tree}: unparsed line '{line}'")
        cells[parts[0]] = int(parts[1])
    if not cells:
        raise BenchmarkError(f"{tree} has no logic cells")
    return cells


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def tree_cells(cells):
    """Logic cells of this tree and their cases."""
    return {cell.name: characterise.cases([cell]) for cell in cells if cell.output or cell.constants}


def device_counts(extracted, names):
    counts = {}
    missing = [name for name in names if not (Path(extracted) / f"{name}.spice").is_file()]
    if missing:
        raise BenchmarkError(f"no extracted netlist of {', '.join(missing)} in {extracted}; "
                             f"run make extract first")
    for name in names:
        try:
            counts[name] = fingers.cell_devices(Path(extracted) / f"{name}.spice", name)
        except fingers.FingerError as error:
            raise BenchmarkError(str(error)) from None
    return counts


def plan(baseline_tree, extracted, folder, cells=None, python=sys.executable):
    """The baseline's logic cells and both command lines, or BenchmarkError
    when the two sides would not characterise the same cells and cases."""
    old = baseline_cells(baseline_tree, python)
    new = tree_cells(characterise.library_cells() if cells is None else cells)
    lacking = [name for name in old if name not in new]
    if lacking:
        raise BenchmarkError(f"this tree has no cell {', '.join(lacking)} of the baseline")
    differing = [f"{name} ({old[name]} against {new[name]})" for name in old if old[name] != new[name]]
    if differing:
        raise BenchmarkError(f"cases of the baseline and this tree differ: {', '.join(differing)}")
    if not sum(old.values()):
        raise BenchmarkError("the baseline's logic cells have no case")

    # The baseline runs in its own folder, so every path is absolute.
    folder, extracted = Path(folder).resolve(), Path(extracted).resolve()
    devices = device_counts(extracted, list(old))
    names = list(old)
    baseline = [python, "-m", "emtal.characterise", CORNER, "--jobs", "1", "--extracted", str(extracted),
                "--build", str(folder / "baseline-char"), "--out", str(folder / "baseline.json"),
                "--cells", *names]
    this = [python, "-m", "emtal.characterise", CORNER, "--extracted", str(extracted),
            "--build", str(folder / "new-char"), "--out", str(folder / "new.json"), "--cells", *names]
    return Plan(old, devices, baseline, this)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cores(count=2):
    available = sorted(os.sched_getaffinity(0))
    if len(available) < count:
        raise BenchmarkError(f"{count} cores are needed, {len(available)} are available")
    return available[-count:]


def start(command, core, folder, log):
    with open(log, "w") as stream:
        return subprocess.Popen(["taskset", "-c", str(core), *command], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)


def race(commands, folder):
    """Wall seconds of each side from the common start."""
    # Both start together, each on its own core, so that they share the machine alike.
    started = time.monotonic()
    processes = {name: start(command, core, cwd, folder / f"{name}.log")
                 for name, (command, core, cwd) in commands.items()}
    seconds = {}
    while len(seconds) < len(processes):
        for name, process in processes.items():
            if name not in seconds and process.poll() is not None:
                seconds[name] = time.monotonic() - started
                if process.returncode != 0:
                    for other in processes.values():
                        if other.poll() is None:
                            other.kill()
                    raise BenchmarkError(f"the {name} characteriser failed; see {folder / (name + '.log')}")
        time.sleep(1)
    return seconds


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def cells_of(path):
    """The logic cells of a characterisation, taps and fillers left out."""
    data = json.loads(Path(path).read_text())
    return [cell["name"] for cell in data["cells"] if cell.get("output") or cell.get("constants")]


def points(arc, key, where):
    """A delay table by (slew, load) index values."""
    slews, loads, table = arc.get("index_1"), arc.get("index_2"), arc.get(key)
    if slews is None or loads is None:
        raise BenchmarkError(f"{where}: no index_1 or index_2")
    if not isinstance(table, list) or len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise BenchmarkError(f"{where} {key}: the table does not match its indices")
    found = {}
    for slew, row in zip(slews, table):
        for load, value in zip(loads, row):
            if (slew, load) in found:
                raise BenchmarkError(f"{where} {key}: point {slew} ns, {load} pF twice")
            found[(slew, load)] = value
    return found


def arcs_by_pin(cell, side):
    found = {}
    for arc in cell.get("arcs", []):
        key = (arc.get("pin"), arc.get("when"))
        if key[0] is None or key in found:
            raise BenchmarkError(f"{side} {cell['name']}: arc {key} has no pin or comes twice")
        found[key] = arc
    return found


def largest_delay_change(old, new):
    """Largest change of any delay between two characterisations, in ps,
    arcs matched by pin and when and points by index values."""
    sides = {}
    for side, path in (("baseline", old), ("new", new)):
        sides[side] = {cell["name"]: cell for cell in json.loads(Path(path).read_text())["cells"]}
    if set(sides["baseline"]) != set(sides["new"]):
        apart = sorted(set(sides["baseline"]) ^ set(sides["new"]))
        raise BenchmarkError(f"cells {', '.join(apart)} are in one characterisation only")
    largest = None
    for name in sides["baseline"]:
        arcs_old = arcs_by_pin(sides["baseline"][name], "baseline")
        arcs_new = arcs_by_pin(sides["new"][name], "new")
        if set(arcs_old) != set(arcs_new):
            apart = sorted(set(arcs_old) ^ set(arcs_new), key=str)
            raise BenchmarkError(f"{name}: arcs {apart} are in one characterisation only")
        for key, arc_old in arcs_old.items():
            arc_new = arcs_new[key]
            where = f"{name} {key[0]} when {key[1]}"
            tables = [table for table in DELAY_TABLES if table in arc_old or table in arc_new]
            if not tables or any(table not in arc_old or table not in arc_new for table in tables):
                raise BenchmarkError(f"{where}: the delay tables differ between the two sides or are missing")
            for table in tables:
                values_old = points(arc_old, table, f"baseline {where}")
                values_new = points(arc_new, table, f"new {where}")
                # Points added at a bend may differ between the two; the grid may not.
                apart = sorted(point for point in set(values_old) ^ set(values_new) if point in GRID)
                if apart:
                    raise BenchmarkError(f"{where} {table}: points {apart} are in one characterisation only")
                for point, value in values_old.items():
                    if point not in values_new:
                        continue
                    change = abs(values_new[point] - value) * 1e3
                    largest = change if largest is None else max(largest, change)
    if largest is None:
        raise BenchmarkError("no delay to compare")
    return largest


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.benchmark")
    parser.add_argument("--baseline", default=BASELINE)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--folder", default="build/benchmark")
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = (root / args.folder).resolve()
    extracted = (root / args.extracted).resolve()
    try:
        if not extracted.is_dir():
            raise BenchmarkError(f"{extracted} is missing; run make extract first")
        commit = resolve(args.baseline)
        baseline = export(commit, folder / "baseline")
        selection = plan(baseline, extracted, folder)
        old_core, new_core = cores()
        seconds = race({"baseline": (selection.baseline, old_core, baseline),
                        "new": (selection.new, new_core, root)}, folder)
    except BenchmarkError as error:
        sys.exit(f"benchmark failed: {error}")

    # Timing first, so that a failed comparison still leaves the times on record.
    old_out, new_out = folder / "baseline.json", folder / "new.json"
    try:
        statistics = json.loads((folder / "new-char" / CORNER / "statistics.json").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"benchmark failed: no statistics of this tree: {error}")
    count = sum(selection.cells.values())
    split = statistics["seconds"]
    python_seconds = split["total"] - sum(split.get(kind, 0) for kind in ("load", "simulation", "measurement"))
    print(f"baseline {args.baseline} on core {old_core}: {seconds['baseline']:.0f} s")
    print(f"this tree on core {new_core}: {seconds['new']:.0f} s")
    print(f"cases: {count} at {CORNER} on {len(selection.cells)} logic cells of the baseline")
    print(f"ratio: {seconds['baseline'] / seconds['new']:.2f}")
    for side, label in (("baseline", "baseline, netlists as extracted"), ("new", "this tree, fingers merged")):
        device_cases = selection.device_cases(side)
        print(f"{label}: {seconds[side] / count:.3f} s a case, {device_cases} device-cases, "
              f"{seconds[side] / device_cases:.3g} s a device-case")
    print(f"new, by part: models and deck {split.get('load', 0):.0f} s, simulation {split.get('simulation', 0):.0f} s, "
          f"measurement {split.get('measurement', 0):.0f} s, Python {python_seconds:.0f} s; "
          f"{statistics['transients']} transients, {statistics['extended']} run again for longer, "
          f"{statistics['points']} time points")

    try:
        for side, path in (("baseline", old_out), ("new", new_out)):
            covered = cells_of(path)
            if sorted(covered) != sorted(selection.cells):
                raise BenchmarkError(f"the {side} characteriser covered {', '.join(covered)}, "
                                     f"not the cells {', '.join(selection.cells)}")
        if statistics["cases"] != count:
            raise BenchmarkError(f"this tree counted {statistics['cases']} cases, not {count}")
        change = largest_delay_change(old_out, new_out)
    except BenchmarkError as error:
        sys.exit(f"benchmark failed: {error}")
    print(f"largest delay change against the baseline: {change:.2f} ps")


if __name__ == "__main__":
    main()
