# ==============================================================================
# interpolation.py : Liberty tables between index points against ngspice
# ==============================================================================

import argparse
import json
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import energy
from .characterise import (CharacteriseError, Simulator, arc_runs_for, attach_netlists, between, cases,
                           chosen_cells, corner_named, library_cells, plan_slots, renumber, simulated_devices, slowest,
                           timing_groups)
from .measure import MeasureError

LIMIT = 0.05                # share of the simulated delay or transition
FLOOR = 2e-3                # ns, a smaller error always passes
FIGURES = ("delay", "slew")     # delay and transition, as the characteriser names them
PLACES = ("centre", "slew", "load")


class InterpolationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclass
class Point:
    cell: str
    pin: str
    when: str
    edge: str               # output edge
    figure: str             # delay or slew
    place: str
    slew: float             # ns
    load: float             # pF
    simulated: float        # ns
    table: float            # ns

    @property
    def error(self):
        return self.table - self.simulated

    @property
    def share(self):
        return self.error / abs(self.simulated) if self.simulated else math.inf

    @property
    def past(self):
        """How far the error lies past the larger of LIMIT and FLOOR, in ns."""
        return abs(self.error) - max(LIMIT * abs(self.simulated), FLOOR)

    @property
    def missed(self):
        return self.past > 0

    def describe(self):
        when = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.pin}{when} {self.edge} {self.figure} at {self.slew:.4g} ns, "
                f"{self.load * 1e3:.3g} fF ({self.place}): ngspice {self.simulated * 1e3:.2f} ps, "
                f"Liberty {self.table * 1e3:.2f} ps, {self.share:+.2%}")


def worst(points):
    """The point whose error lies furthest past the limit, first among equals."""
    if not points:
        raise InterpolationError("no point to judge")
    return max(points, key=lambda point: point.past)


# ------------------------------------------------------------------------------
# Liberty tables by timing group
# ------------------------------------------------------------------------------

def when_key(when):
    return None if not when else "".join(when.split())


def liberty_tables(path):
    """Delay and transition tables by cell, related pin, when, output edge
    and figure."""
    try:
        cells = energy.read_liberty(path)
    except energy.EnergyError as error:
        raise InterpolationError(str(error)) from None
    tables = {}
    for name, cell in cells.items():
        for related, when, _, edge, delay, transition in cell.timing:
            for figure, table in (("delay", delay), ("slew", transition)):
                if table.values.shape != (len(table.slews), len(table.loads)):
                    raise InterpolationError(f"{path}: {name} {related} {edge} {figure}: "
                                             f"table does not match its index")
                if not (np.isfinite(table.values).all() and np.isfinite(table.slews).all()
                        and np.isfinite(table.loads).all()):
                    raise InterpolationError(f"{path}: {name} {related} {edge} {figure}: a value is not finite")
                tables[(name, related, when_key(when), edge, figure)] = table
    if not tables:
        raise InterpolationError(f"{path}: no timing table")
    return tables


def index_points(tables, cell, record):
    """The index points of a timing group, which its delay and transition
    tables of both edges must share."""
    found = set()
    for arc in record.arcs:
        for figure in FIGURES:
            key = (cell.name, record.pin, when_key(record.when), arc.out_edge, figure)
            if key not in tables:
                raise InterpolationError(f"{cell.name} {record.pin} when {record.when}: "
                                         f"the Liberty file has no {arc.out_edge} {figure} table")
            table = tables[key]
            found.add((tuple(table.slews.tolist()), tuple(table.loads.tolist())))
    if len(found) != 1:
        raise InterpolationError(f"{cell.name} {record.pin} when {record.when}: tables with different index points")
    slews, loads = found.pop()
    return list(slews), list(loads)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@dataclass
class Plan:
    records: list
    runs: list = field(default_factory=list)        # (record, place, run)


def plan(cells, tables, places=PLACES):
    """Runs of every side state of every arc at the points between the index
    points of its timing group."""
    records = timing_groups(cells)
    found = Plan(records)
    covered = {(cells[record.cell].name, record.pin, when_key(record.when), arc.out_edge)
               for record in records for arc in record.arcs}
    extra = sorted({key[:4] for key in tables} - covered, key=str)
    if extra:
        raise InterpolationError(f"the Liberty file has timing tables of no characterised arc: {extra[0]}")
    for record in records:
        cell = cells[record.cell]
        record.slews, record.loads = index_points(tables, cell, record)
        for place, slew, load in between(record.slews, record.loads):
            if place not in places:
                continue
            for run in arc_runs_for(record, cells, [(slew, load)], 0):
                found.runs.append((record, place, run))
    renumber([(record, run) for record, _, run in found.runs], 0)
    return found


def judge(cells, tables, found, results):
    """Every figure at every point: the slowest side state against the
    bilinear reading of the table."""
    grouped = {}
    for record, place, run in found.runs:
        if run.number not in results:
            raise InterpolationError(f"no result for {cells[run.cell].name} {run.arc.pin} at {run.slew} ns")
        key = (id(record), run.arc.out_edge, place, run.slew, run.load)
        grouped.setdefault(key, (record, place, run, []))[3].append(results[run.number])
    points = []
    for record, place, run, sides in grouped.values():
        cell = cells[record.cell]
        fresh = slowest(sides)
        for figure in FIGURES:
            table = tables[(cell.name, record.pin, when_key(record.when), run.arc.out_edge, figure)]
            points.append(Point(cell.name, record.pin, record.when, run.arc.out_edge, figure, place,
                                run.slew, run.load, fresh[figure], table.at(run.slew, run.load)))
    return points


def parts(cells, devices, count):
    """The cells in at most count groups of about equal work, each cell's
    cases times its devices, the largest first into the lightest group."""
    groups = [[] for _ in range(min(count, len(cells)))]
    work = [0] * len(groups)
    for cell in sorted(cells, key=lambda cell: (-cases([cell]) * devices[cell.name], cell.name)):
        lightest = work.index(min(work))
        groups[lightest].append(cell)
        work[lightest] += cases([cell]) * devices[cell.name]
    return [group for group in groups if group]


def session(cells, corner, netlists, tables, folder, places):
    """The points of some cells in one ngspice session."""
    names = {cell.name for cell in cells}
    own = {key: table for key, table in tables.items() if key[0] in names}
    found = plan(cells, own, places)
    slots = plan_slots(cells, found.records, guess=1.0)
    simulator = Simulator(cells, corner, [netlists[cell.name] for cell in cells], slots, folder, merge=False)
    try:
        results = simulator.simulate([run for _, _, run in found.runs])
    finally:
        simulator.close()
    return judge(cells, own, found, results), {**simulator.stats, "seconds": dict(simulator.session.seconds),
                                               "runs": len(found.runs), "cells": sorted(names)}


def check(cells, corner, netlists, tables, folder, places=PLACES, sessions=1):
    """Every point of every table between its index points at one corner, on
    the netlists as extracted, with the cells split over several ngspice
    sessions, each in a folder of its own. netlists maps a cell to its
    netlist."""
    # every table is matched to an arc before any session starts
    plan(cells, tables, places)
    shutil.rmtree(folder, ignore_errors=True)
    devices = simulated_devices(cells, [netlists[cell.name] for cell in cells])
    groups = parts(cells, devices, sessions)
    with ThreadPoolExecutor(len(groups)) as pool:
        done = list(pool.map(lambda item: session(item[1], corner, netlists, tables,
                                                  Path(folder) / f"session{item[0]}", places),
                             enumerate(groups)))
    points = [point for found, _ in done for point in found]
    return points, {"sessions": [statistics for _, statistics in done],
                    "runs": sum(statistics["runs"] for _, statistics in done),
                    "transients": sum(statistics["transients"] for _, statistics in done),
                    "points": sum(statistics["points"] for _, statistics in done)}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(points, corner, liberty, places):
    lines = [f"{liberty} at {corner}: {len(points)} figures at points between index points "
             f"({', '.join(places)}), every side state"]
    for figure in FIGURES:
        chosen = [point for point in points if point.figure == figure]
        if not chosen:
            raise InterpolationError(f"no {figure} figure judged")
        largest = max(chosen, key=lambda point: abs(point.share))
        nearest = worst(chosen)
        lines.append(f"{figure:6} largest share {largest.describe()}")
        lines.append(f"{figure:6} nearest the limit {nearest.describe()}, {nearest.past * 1e3:+.2f} ps against "
                     f"{LIMIT:.0%} or {FLOOR * 1e3:g} ps")
    missed = [point for point in points if point.missed]
    for point in sorted(missed, key=lambda point: -point.past):
        lines.append(f"miss: {point.describe()}, {point.past * 1e3:.2f} ps past {LIMIT:.0%} or "
                     f"{FLOOR * 1e3:g} ps")
    lines.append(f"{len(missed)} of {len(points)} figures past {LIMIT:.0%} or {FLOOR * 1e3:g} ps")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.interpolation")
    parser.add_argument("corner")
    parser.add_argument("--liberty", help="default: lib/emtal_CORNER.lib")
    parser.add_argument("--limits", default="signoff/central.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build/interpolation")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--places", nargs="*", choices=PLACES, default=list(PLACES))
    parser.add_argument("--sessions", type=int, default=1, help="ngspice sessions that share the cells")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corner = corner_named(args.limits, args.corner)
        liberty = Path(args.liberty or f"lib/emtal_{args.corner}.lib")
        cells = chosen_cells([cell for cell in library_cells() if cell.arcs], args.cells)
        if args.sessions < 1:
            raise InterpolationError(f"{args.sessions} sessions")
        netlists = dict(zip((cell.name for cell in cells), attach_netlists(cells, args.extracted)))
        tables = liberty_tables(liberty)
        if args.cells:
            tables = {key: table for key, table in tables.items() if key[0] in args.cells}
        points, statistics = check(cells, corner, netlists, tables, Path(args.build) / args.corner, args.places,
                                   args.sessions)
        lines, missed = report(points, args.corner, liberty, args.places)
    except (InterpolationError, CharacteriseError, MeasureError) as error:
        print(f"interpolation not checked: {error}", file=sys.stderr)
        return 1
    statistics["seconds"] = time.monotonic() - started
    out = Path(args.build) / f"{args.corner}.json"
    out.write_text(json.dumps({"corner": args.corner, "liberty": str(liberty), "places": args.places,
                               "statistics": statistics,
                               "points": [{**point.__dict__, "share": point.share, "past": point.past}
                                          for point in points]}, indent=1) + "\n")
    print("\n".join(lines))
    print(f"{statistics['runs']} runs, {statistics['transients']} transients, {statistics['points']} time points "
          f"in {len(statistics['sessions'])} ngspice sessions, {statistics['seconds']:.0f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
