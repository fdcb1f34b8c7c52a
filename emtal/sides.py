# ==============================================================================
# sides.py : probed tables against every side state run in full
# ==============================================================================

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import energy
from .characterise import PROBES
from .characterise import slowest as pick

LIMIT = 1e-3                # share of a delay, transition or capacitance; of the supply energy for energy
FIGURES = ("delay", "slew", "energy")


class SidesError(RuntimeError):
    pass


@dataclass
class Worst:
    share: float = 0.0
    where: str = None
    over: list = field(default_factory=list)      # (share, where) of every point past LIMIT

    def take(self, share, where):
        if self.where is None or share > self.share:
            self.share, self.where = share, where
        if share > LIMIT:
            self.over.append((share, where))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise SidesError(f"{path}: no {what}") from None
    except ValueError as error:
        raise SidesError(f"{path}: {what} not read ({error})") from None


def full_arcs(data, path):
    """Every timing group of a run of every side state, with its side tables."""
    found = {}
    try:
        vdd = float(data["corner"]["vdd"])
        for cell in data["cells"]:
            for arc in cell.get("arcs", []):
                if "sides" not in arc:
                    raise SidesError(f"{path}: {cell['name']} {arc['pin']} has no side tables; "
                                     f"run the characteriser with --sides all")
                found[(cell["name"], arc["pin"], arc["when"])] = arc
    except (KeyError, TypeError, ValueError) as error:
        raise SidesError(f"{path}: garbled characterisation ({error!r})") from None
    if not found:
        raise SidesError(f"{path}: no timing group")
    return vdd, found


def kept_sides(statistics, path):
    """Side states that the probed run kept, by cell, pin, when and output edge."""
    try:
        return {(arc["cell"], arc["pin"], arc["when"], arc["out_edge"]): list(arc["kept_sides"])
                for arc in statistics["arcs"]}
    except (KeyError, TypeError) as error:
        raise SidesError(f"{path}: no kept side states to read ({error!r})") from None


def added_points(statistics, path):
    """Transitions and loads that the bend probes of the probed run added,
    at which it ran every side state."""
    if "bends" not in statistics:
        raise SidesError(f"{path}: no record of the bend probes")
    bends = statistics["bends"]
    if bends is None:
        return set(), set()
    try:
        return set(map(float, bends["slews"])), set(map(float, bends["loads"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SidesError(f"{path}: added index points not read ({error!r})") from None


def liberty_tables(path):
    """Tables of every timing and power group and the rise and fall
    capacitance of every input, from a Liberty file."""
    try:
        cells = energy.read_liberty(path)
    except energy.EnergyError as error:
        raise SidesError(str(error)) from None
    tables, capacitance = {}, {}
    for name, cell in cells.items():
        for related, when, _, edge, delay, transition in cell.timing:
            tables[(name, related, when, edge, "delay")] = as_lists(delay)
            tables[(name, related, when, edge, "slew")] = as_lists(transition)
        for related, when, _, edge, table in cell.power:
            tables[(name, related, when, edge, "energy")] = as_lists(table)
        for pin, edges in cell.edges.items():
            for edge, value in edges.items():
                capacitance[(name, pin, edge)] = value
    if not tables:
        raise SidesError(f"{path}: no table")
    return tables, capacitance


def as_lists(table):
    if table.values.shape != (len(table.slews), len(table.loads)):
        raise SidesError("a table does not match its indices")
    return list(table.slews), list(table.loads), table.values.tolist()


# ------------------------------------------------------------------------------
# Picks and comparisons
# ------------------------------------------------------------------------------

def slowest(sides, chosen, i, j):
    """The characteriser's pick over the chosen side states at one point."""
    return pick([{figure: sides[index][figure][i][j] for figure in FIGURES} for index in chosen])


def change(figure, got, expected, load, vdd):
    if figure == "energy":
        return abs(got - expected) / (abs(expected) + load * vdd * vdd)
    if expected == 0:
        raise SidesError("a figure of zero has no share to compare against")
    return abs(got - expected) / abs(expected)


def compare(full, kept, liberty, vdd, added=(set(), set())):
    """The worst share of each figure by which the kept side states stand
    off every side state in the full run (selection), and by which the
    committed tables stand off the full run (committed). At the probe points
    and at the added transitions and loads every side state ran."""
    worst = {(kind, figure): Worst() for kind in ("selection", "committed") for figure in FIGURES}
    worst[("committed", "capacitance")] = Worst()
    probes = set(PROBES)
    added_slews, added_loads = added
    for (cell, pin, when), arc in full.items():
        slews, loads = arc["index_1"], arc["index_2"]
        for edge, sides in arc["sides"].items():
            chosen = kept.get((cell, pin, when, edge))
            if not chosen:
                raise SidesError(f"{cell} {pin} when {when} {edge}: the probed run kept no side state")
            if not set(chosen) <= set(range(len(sides))):
                raise SidesError(f"{cell} {pin} when {when} {edge}: kept side states {chosen} of {len(sides)}")
            every = list(range(len(sides)))
            for figure in FIGURES:
                committed = liberty.get((cell, pin, when, edge, figure))
                if committed is None:
                    raise SidesError(f"{cell} {pin} when {when}: the Liberty file has no {edge} {figure} table")
                if committed[0] != slews or committed[1] != loads:
                    raise SidesError(f"{cell} {pin} when {when} {edge} {figure}: index points differ from the full run")
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    where = f"{cell} {pin} when {when} {edge} at {slew} ns, {load} pF"
                    all_sides = slowest(sides, every, i, j)
                    every_side = (slew, load) in probes or slew in added_slews or load in added_loads
                    probed = all_sides if every_side else slowest(sides, chosen, i, j)
                    for figure in FIGURES:
                        worst[("selection", figure)].take(change(figure, probed[figure], all_sides[figure], load, vdd),
                                                          where)
                        value = liberty[(cell, pin, when, edge, figure)][2][i][j]
                        worst[("committed", figure)].take(change(figure, value, all_sides[figure], load, vdd), where)
    return worst


def compare_capacitance(data, capacitance, worst):
    for cell in data["cells"]:
        for pin, edges in (cell.get("capacitance") or {}).items():
            for edge, value in edges.items():
                committed = capacitance.get((cell["name"], pin, edge))
                if committed is None:
                    raise SidesError(f"{cell['name']} {pin}: the Liberty file has no {edge}_capacitance")
                worst.take(change("capacitance", committed, value, 0.0, 0.0), f"{cell['name']} {pin} {edge}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.sides")
    parser.add_argument("--liberty", required=True, help="committed Liberty of the corner")
    parser.add_argument("--full", required=True, help="characterisation of every side state")
    parser.add_argument("--kept", required=True, help="statistics.json of the probed characterisation")
    args = parser.parse_args(argv)
    try:
        data = read_json(args.full, "characterisation of every side state")
        vdd, full = full_arcs(data, args.full)
        statistics = read_json(args.kept, "statistics")
        kept = kept_sides(statistics, args.kept)
        tables, capacitance = liberty_tables(args.liberty)
        worst = compare(full, kept, tables, vdd, added_points(statistics, args.kept))
        compare_capacitance(data, capacitance, worst[("committed", "capacitance")])
    except SidesError as error:
        print(f"side states not compared: {error}", file=sys.stderr)
        return 1
    failed = False
    for (kind, figure), found in worst.items():
        over = found.share > LIMIT
        failed |= over
        print(f"{kind:10} {figure:12} {found.share:9.4%}  {'over' if over else 'within'} {LIMIT:.1%}  {found.where}")
    for (kind, figure), found in worst.items():
        for share, where in found.over:
            print(f"over: {kind} {figure} {share:.4%} at {where}")
    print(f"{len(full)} timing groups of {args.liberty} against every side state of {args.full}: "
          f"{'over the limit' if failed else 'within the limit'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
