# ==============================================================================
# budget.py : projected characterisation time of the next release
# ==============================================================================

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import fingers
from . import characterise
from .characterise import CharacteriseError, boolean_cell, gate_cell, library_cells
from .gates import GATES, Gate, GateError, drawn, gate

CORNERS      = ("tt_025C_1v80", "ss_100C_1v60")
SLOW         = "ss_100C_1v60"
PHYSICAL     = ("emtal_tap", "emtal_fill_1")
POINTS       = len(characterise.TRANSITIONS) * len(characterise.LOADS)
PROBES       = len(characterise.PROBES)    # table points at which every side state runs
CORNER_LIMIT = 45 * 60          # s, one corner at ss
PINNED_LIMIT = 100 * 60         # s, CI pinned to two cores
CI_STOP      = 120 * 60         # s, CI ends a run on any machine

# Complex gates of the next release
COMPLEX         = (("aoi22", "!((A1&A2)|(B1&B2))"), ("oai22", "!((A1|A2)&(B1|B2))"))
COMPLEX_INPUTS  = ["A1", "A2", "B1", "B2"]
DRIVES          = (1, 2, 4)
COMPLEX_DEVICES = 8             # drive 1; drive k is k times that in fingers

# The gate description has no reset input yet, so th22n_1 is stated here:
# TH22's arcs with RST low, RST rise in the three states with Z high (AB = 11,
# 10, 01) and RST fall with AB = 11.
RESET_CELL    = "emtal_th22n_1"
RESET_ARCS    = (("A", "rise", 1), ("A", "fall", 1), ("B", "rise", 1), ("B", "fall", 1),
                 ("RST", "rise", 3), ("RST", "fall", 1))
RESET_DEVICES = 16              # estimate: TH22's 12, an RST inverter, a pull-up on X, a foot


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells and their device-cases
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    status: str                    # drawn, projected or estimate
    arcs: list                     # (pin, edge, side states)
    netlist: int                   # devices, each finger once
    simulated: int                 # devices after merging fingers
    effective: dict = field(default_factory=dict)   # corner: effective device-cases

    @property
    def cases(self):
        return sum(sides for *_, sides in self.arcs)

    @property
    def nominal(self):
        return self.cases * self.simulated

    @property
    def unmerged(self):
        return self.cases * self.netlist


def arcs_of(cell):
    return [(arc.pin, arc.edge, len(arc.sides)) for arc in cell.arcs]


def effective_cases(sides, kept=None):
    """Cases of one arc over the table: every side state at the probe points
    and the kept ones at the others. kept None is an arc not probed."""
    if sides == 1 or kept is None:
        return sides
    if not 1 <= kept <= sides:
        raise BudgetError(f"{kept} side states kept of {sides}")
    return (PROBES * sides + (POINTS - PROBES) * kept) / POINTS


def projected_kept(sides, share):
    return 1 + share * (sides - 1)


def network_devices(entry):
    """Transistors of a threshold gate: a static OR without held patterns,
    otherwise set, reset, hold0, hold1 and the output inverter."""
    if not entry.hysteresis:
        return 2 * len(entry.inputs) + 2
    literals = sum(len(term) for term in entry.terms)
    alone = {term[0] for term in entry.terms if len(term) == 1}
    held = {pin for pattern in entry.held_patterns for pin in pattern} - alone
    return literals + len(entry.inputs) + (1 + literals) + (1 + len(held)) + 2


def checked(entry):
    """A gate entry read again through the gate parser, so that a garbled
    entry fails here rather than counting as a gate with no cases."""
    if not isinstance(entry, Gate):
        raise BudgetError(f"gate entry {entry!r} is not a Gate")
    try:
        again = gate(entry.name, " ".join(entry.inputs), " + ".join("".join(term) for term in entry.terms))
    except (GateError, TypeError) as error:
        raise BudgetError(f"gate entry {entry.name!r}: {error}") from None
    if again != entry:
        raise BudgetError(f"gate entry {entry.name}: inputs {entry.inputs} and terms {entry.terms} "
                          f"do not read back as one gate")
    return entry


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None


def library_names(path):
    data = read_toml(path)
    names = section(data, "library").get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise BudgetError(f"{path}: [library] cells is not a list of cell names")
    return names


def netlist_devices(path, name):
    """(devices, devices after merging) of an extracted netlist."""
    try:
        return fingers.cell_devices(path, name)
    except fingers.FingerError as error:
        raise BudgetError(str(error)) from None


def drawn_rows(names, cells, extracted):
    """The cells of the sign-off list that the characteriser runs, with the
    devices of their extracted netlists."""
    by_name = {cell.name: cell for cell in cells}
    unlisted = [name for name in by_name if name not in names]
    if unlisted:
        raise BudgetError(f"the characteriser runs {', '.join(unlisted)}, which the library list lacks")
    rows = []
    for name in names:
        if name in PHYSICAL:
            continue
        if name not in by_name:
            raise BudgetError(f"{name} of the library list is no cell of the characteriser")
        netlist, simulated = netlist_devices(Path(extracted) / f"{name}.spice", name)
        rows.append(Row(name, "drawn", arcs_of(by_name[name]), netlist, simulated))
    return rows


def next_rows(drawn_names):
    """The cells of the next release that are not drawn yet."""
    rows = []
    entries = [checked(entry) for entry in GATES]
    laid_out = {entry.cell for entry in drawn()}
    for entry in entries:
        if entry.cell in laid_out or entry.cell in drawn_names:
            continue
        devices = network_devices(entry)
        try:
            cell = gate_cell(entry)
        except CharacteriseError as error:
            raise BudgetError(f"gate entry {entry.name}: {error}") from None
        rows.append(Row(entry.cell, "projected", arcs_of(cell), devices, devices))
    for base, function in COMPLEX:
        for drive in DRIVES:
            name = f"emtal_{base}_{drive}"
            if name not in drawn_names:
                cell = boolean_cell(name, "Y", function, COMPLEX_INPUTS)
                rows.append(Row(name, "projected", arcs_of(cell), COMPLEX_DEVICES * drive, COMPLEX_DEVICES))
    if RESET_CELL not in drawn_names:
        rows.append(Row(RESET_CELL, "estimate", list(RESET_ARCS), RESET_DEVICES, RESET_DEVICES))
    return rows


# ------------------------------------------------------------------------------
# Measured corners and CI steps
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    total: float                   # s, the whole characterisation
    load: float                    # s, models and deck
    device_cases: float            # effective device-cases that the run simulated
    run: str
    share: float = None            # kept share of the multi-side arcs
    kept: dict = None              # (cell, pin, edge): (sides, kept), from statistics
    cases: int = None

    @property
    def rate(self):
        return (self.total - self.load) / self.device_cases


@dataclass
class Steps:
    setup: float
    settling: float
    interpolation: float           # the check between index points, both corners
    beside: float                  # steps beside the characterisation, settling and the check apart
    after: float
    run: str


@dataclass
class Growth:
    """The rate a device-case of a deck of several copies of today's cells
    against that of one copy, from runs of python -m emtal.scale side by side."""
    replicas: int
    single: float                  # s an effective device-case, one copy of each cell
    several: float                 # the same with the replicas
    run: str

    @property
    def exponent(self):
        return math.log(self.several / self.single) / math.log(self.replicas)

    def factor(self, scale, beyond=False):
        """Rate at scale times the measured device-cases against the measured
        rate. Past the replicas the growth was not measured, so it is held
        there unless beyond is asked for."""
        return min(max(scale, 1.0), float("inf") if beyond else self.replicas) ** self.exponent


def section(data, key):
    value = data.get(key)
    return value if isinstance(value, dict) else {}


def number(table, key, where, integer=False):
    if key not in table:
        raise BudgetError(f"{where}: no {key}")
    value = table[key]
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value) or value < 0:
        raise BudgetError(f"{where}: {key} is {value!r}, not a number of 0 or more")
    return value


def run_name(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value.strip():
        raise BudgetError(f"{where}: {key} names no run")
    return value


def checked_corner(corner, where):
    if corner.device_cases <= 0:
        raise BudgetError(f"{where}: device_cases is {corner.device_cases}")
    if corner.total <= corner.load:
        raise BudgetError(f"{where}: total of {corner.total} s is not above the load of {corner.load} s")
    return corner


def read_record(path):
    """The corners, CI steps and growth of the committed record."""
    data = read_toml(path)
    corners = {}
    for name in CORNERS:
        where = f"{path} [corner.{name}]"
        table = section(data, "corner").get(name)
        if not isinstance(table, dict):
            raise BudgetError(f"{where} is missing")
        share = number(table, "kept_share", where)
        if share > 1:
            raise BudgetError(f"{where}: kept_share {share} is above 1")
        corners[name] = checked_corner(Corner(name, number(table, "seconds_total", where),
                                              number(table, "seconds_load", where),
                                              number(table, "device_cases", where),
                                              run_name(table, "run", where), share), where)
    ci = {}
    for machine in ("eight", "two"):
        where = f"{path} [ci.{machine}]"
        table = section(data, "ci").get(machine)
        if not isinstance(table, dict):
            raise BudgetError(f"{where} is missing")
        ci[machine] = Steps(*(number(table, key, where)
                              for key in ("setup", "settling", "interpolation", "beside", "after")),
                            run_name(table, "run", where))
    where = f"{path} [scale]"
    table = section(data, "scale")
    if not table:
        raise BudgetError(f"{where} is missing")
    replicas = number(table, "replicas", where, integer=True)
    if replicas < 2:
        raise BudgetError(f"{where}: {replicas} replicas measure no growth")
    single, several = number(table, "rate_single", where), number(table, "rate_replicas", where)
    if single <= 0 or several <= 0:
        raise BudgetError(f"{where}: a rate of 0")
    growth = Growth(replicas, single, several, run_name(table, "run", where))
    return corners, ci, growth


def read_statistics(folder):
    """The corners of the last characterisation, FOLDER/CORNER/statistics.json."""
    corners = {}
    for name in CORNERS:
        path = Path(folder) / name / "statistics.json"
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise BudgetError(f"{path} is missing") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise BudgetError(f"{path}: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("seconds"), dict):
            raise BudgetError(f"{path}: no seconds")
        if not isinstance(data.get("arcs"), list):
            raise BudgetError(f"{path}: no list of arcs")
        kept = {}
        for entry in data["arcs"]:
            if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("cell", "pin")) \
                    or entry.get("edge") not in ("rise", "fall"):
                raise BudgetError(f"{path}: arc {entry!r} has no cell, pin and edge")
            sides, count = number(entry, "sides", path, True), number(entry, "kept", path, True)
            key = (entry["cell"], entry["pin"], entry["edge"])
            if not 1 <= count <= sides:
                raise BudgetError(f"{path}: {' '.join(key)} keeps {count} of {sides} side states")
            if key in kept:
                raise BudgetError(f"{path}: {' '.join(key)} is listed twice")
            kept[key] = (sides, count)
        multi = [pair for pair in kept.values() if pair[0] > 1]
        if not multi:
            raise BudgetError(f"{path}: no arc of more than one side state, so no kept share")
        share = sum(count - 1 for _, count in multi) / sum(sides - 1 for sides, _ in multi)
        seconds = data["seconds"]
        corners[name] = checked_corner(Corner(name, number(seconds, "total", path), number(seconds, "load", path),
                                              number(data, "device_cases", path), str(path), share, kept,
                                              number(data, "cases", path, True)), str(path))
    return corners


def match_statistics(corner, rows):
    """Checks that a measured run covers exactly the drawn cells."""
    drawn_arcs = {(row.name, pin, edge): sides for row in rows if row.status == "drawn"
                  for pin, edge, sides in row.arcs}
    for key, (sides, _) in corner.kept.items():
        if drawn_arcs.get(key) != sides:
            raise BudgetError(f"{corner.run}: {' '.join(key)} with {sides} side states is no arc of the drawn cells")
    missing = [key for key, sides in drawn_arcs.items() if sides > 1 and key not in corner.kept]
    if missing:
        raise BudgetError(f"{corner.run}: no kept side states for {', '.join(' '.join(key) for key in missing)}")
    cases = sum(drawn_arcs.values())
    if corner.cases != cases:
        raise BudgetError(f"{corner.run}: {corner.cases} cases, but the drawn cells have {cases}")


# ------------------------------------------------------------------------------
# Projection
# ------------------------------------------------------------------------------

def effective_device_cases(row, corner):
    """Effective cases of the row's arcs times its simulated devices. Drawn
    arcs keep what the measured run kept, other arcs the measured share."""
    total = 0.0
    for pin, edge, sides in row.arcs:
        if row.status == "drawn" and corner.kept is not None and sides > 1:
            kept = corner.kept[(row.name, pin, edge)][1]
        else:
            kept = projected_kept(sides, corner.share)
        total += effective_cases(sides, kept)
    return total * row.simulated


def corner_seconds(load, rate, device_cases, measured=None, growth=None, beyond=False):
    """load plus rate times device-cases; with a growth, the rate grows with
    the device-cases against those of the measured run."""
    factor = growth.factor(device_cases / measured, beyond) if growth else 1.0
    return load + rate * factor * device_cases


def beside_sessions(machine, steps, factor):
    """Seconds of the steps beside the two sessions. The settling runs and
    the check between index points run every side state, so they grow by
    factor with the nominal device-cases; on eight cores they and the other
    steps run side by side, pinned to two they share the cores."""
    grown = (steps.settling * factor, steps.interpolation * factor)
    return max(*grown, steps.beside) if machine == "eight" else sum(grown) + steps.beside


def eight_cores(setup, tt, ss, beside, after):
    return setup + max(tt, ss, beside) + after


def pinned_two(setup, tt, ss, beside, after):
    return setup + max(max(tt, ss), (tt + ss + beside) / 2) + after


def failures(ss, pinned):
    found = []
    if ss > CORNER_LIMIT:
        found.append(f"ss takes {ss / 60:.1f} min, over the target of {CORNER_LIMIT / 60:.0f} min a corner")
    if pinned > PINNED_LIMIT:
        found.append(f"CI pinned to two cores takes {pinned / 60:.1f} min, over the limit of "
                     f"{PINNED_LIMIT / 60:.0f} min")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def minutes(seconds):
    return f"{seconds / 60:6.1f} min"


def report(rows, corners, ci, growth, source, extracted):
    today = [row for row in rows if row.status == "drawn"]
    slow = corners[SLOW]
    lines = [f"Characterisation budget, corners from {source}",
             f"Measured: each corner's rate in s an effective device-case, from the run named below, and the devices "
             f"of the drawn cells, from {extracted}.",
             "Projected: cases of the cells not drawn, from the gate description and the cells' functions, "
             "their devices from the networks of each gate and aoi22 and oai22 at 8 devices a drive,",
             f"and the side states kept on arcs not measured, at each corner's kept share. {RESET_CELL}: "
             "cases taken by hand (the gate description has no reset input yet), devices an estimate.", ""]

    lines.append(f"{'corner':<14} {'total s':>8} {'load s':>7} {'device-cases':>13} {'rate':>7} "
                 f"{'kept share':>10}  run")
    for corner in corners.values():
        lines.append(f"{corner.name:<14} {corner.total:8.1f} {corner.load:7.1f} {corner.device_cases:13.1f} "
                     f"{corner.rate:7.4f} {corner.share:10.3f}  {corner.run}")
    lines.append("")

    lines.append("Each cell's seconds are its effective device-cases at its corner's measured rate, before the "
                 "rate's growth.")
    lines.append(f"{'cell':<18} {'status':<10} {'cases':>5} {'netlist':>7} {'simulated':>9} "
                 f"{'nominal':>8} {'effective':>9} " + " ".join(f"{name[:2] + ' s':>7}" for name in corners))
    for row in rows:
        lines.append(f"{row.name:<18} {row.status:<10} {row.cases:5d} {row.netlist:7d} {row.simulated:9d} "
                     f"{row.nominal:8d} {row.effective[SLOW]:9.1f} "
                     + " ".join(f"{corner.rate * row.effective[name]:7.1f}" for name, corner in corners.items()))
    lines.append("")

    lines.append("Device-cases: netlist is cases times devices before merging fingers, nominal after it, "
                 "effective after probing.")
    lines.append(f"{'':<26} {'cells':>5} {'cases':>6} {'netlist':>8} {'nominal':>8} "
                 + " ".join(f"{'effective ' + name[:2]:>12}" for name in corners))
    for label, group in (("today's cells (measured)", today), ("next release (projected)", rows)):
        lines.append(f"{label:<26} {len(group):5d} {sum(r.cases for r in group):6d} "
                     f"{sum(r.unmerged for r in group):8d} {sum(r.nominal for r in group):8d} "
                     + " ".join(f"{sum(r.effective[name] for r in group):12.1f}" for name in corners))
    lines.append("")

    lines.append(f"The rate a device-case grew as the {growth.exponent:.3f} power of the device-cases of the deck: "
                 f"{growth.single:.3f} s with one copy of today's cells and {growth.several:.3f} s with "
                 f"{growth.replicas} [{growth.run}]. Past {growth.replicas} copies it was not measured and is held, "
                 f"so the projection with growth is a floor where the rate grows further; the same power carried on "
                 f"is given beside it.")
    projected = {}
    for name, corner in corners.items():
        device_cases = sum(row.effective[name] for row in rows)
        linear = corner_seconds(corner.load, corner.rate, device_cases)
        projected[name] = corner_seconds(corner.load, corner.rate, device_cases, corner.device_cases, growth)
        carried = corner_seconds(corner.load, corner.rate, device_cases, corner.device_cases, growth, beyond=True)
        verdict = ""
        if name == SLOW:
            within = projected[name] <= CORNER_LIMIT
            verdict = f", against the target of {CORNER_LIMIT / 60:.0f} min: {'within' if within else 'over'}"
        lines.append(f"Projected {name}: {minutes(linear).strip()} at the measured rate, "
                     f"{minutes(projected[name]).strip()} with the rate's growth held past {growth.replicas} "
                     f"copies{verdict}, {minutes(carried).strip()} with the power carried on")
    lines.append("")

    measured = sum(row.nominal for row in today)
    scale = sum(row.nominal for row in rows) / measured
    tt, ss = projected[CORNERS[0]], projected[SLOW]
    times = {}
    for machine, pick in (("eight", eight_cores), ("two", pinned_two)):
        steps = ci[machine]
        beside = beside_sessions(machine, steps, scale * growth.factor(scale))
        times[machine] = pick(steps.setup, tt, ss, beside, steps.after)
        lines.append(f"CI {'on eight cores' if machine == 'eight' else 'pinned to two':<15} "
                     f"setup {steps.setup:.0f} s, tt {tt:.0f} s, ss {ss:.0f} s, beside {beside:.0f} s "
                     f"(settling {steps.settling:.0f} s and interpolation {steps.interpolation:.0f} s, each "
                     f"times {scale:.2f} and the rate's growth), after {steps.after:.0f} s: "
                     f"{minutes(times[machine]).strip()}  [steps from {steps.run}]")
    pinned_verdict = "within" if times["two"] <= PINNED_LIMIT else "over"
    stopped = [label for machine, label in (("eight", "eight cores"), ("two", "pinned to two"))
               if times[machine] > CI_STOP]
    lines.append(f"Pinned to two against the limit of {PINNED_LIMIT / 60:.0f} min: {pinned_verdict}. "
                 f"CI stops at {CI_STOP / 60:.0f} min: "
                 + (f"over on {' and '.join(stopped)}." if stopped else "within on both."))
    lines.append("Not projected: the routing of mult8, the growth of the sign-off with the cells and the index "
                 "points that the bend probes add to the tables of new cells; setup, the rest of beside and after "
                 "are taken as measured.")
    return "\n".join(lines), ss, times["two"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def budget(library, extracted, record, statistics=None):
    """The report and the projected seconds of ss and of CI pinned to two."""
    names = library_names(library)
    rows = drawn_rows(names, library_cells(), extracted)
    rows += next_rows(set(names))
    corners, ci, growth = read_record(record)
    source = record
    if statistics:
        corners = read_statistics(statistics)
        source = statistics
        for corner in corners.values():
            match_statistics(corner, rows)
    for row in rows:
        row.effective = {name: effective_device_cases(row, corner) for name, corner in corners.items()}
    return report(rows, corners, ci, growth, source, extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.budget")
    parser.add_argument("--library", default="signoff/library.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--record", default="doc/budget.toml")
    parser.add_argument("--statistics", metavar="DIR")
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)
    try:
        text, ss, pinned = budget(args.library, args.extracted, args.record, args.statistics)
    except BudgetError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.check:
        found = failures(ss, pinned)
        for line in found:
            print(f"check: {line}")
        return 1 if found else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
