# ==============================================================================
# characterise.py : delay, slew, capacitance, energy and leakage tables
# ==============================================================================

import argparse
import itertools
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import fingers, measure
from .gates import BY_NAME, GATES, drawn
from .measure import MeasureError
from .session import Session, SessionError, printed

# Index points of the kit's nand2_1 tables, so that the two compare point by point.
TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]     # ns, 20 to 80 %
LOADS = [0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636]  # pF
REFERENCE = (3, 3)          # table point of the pin capacitance
SLEW_SPAN = 0.6             # 20 to 80 % of a straight ramp
# Bends. The brief allows 5 % or 2 ps; a fifth is kept back, because a
# geometric midpoint sees about 95 % of the largest error of a quadratic
# bend and the probes run at coarser steps.
BEND_LIMIT = 0.04           # error of the bilinear reading that adds a point
BEND_FLOOR = 1.6e-3         # ns, smaller errors never add a point
BEND_FINENESS = 0.5         # steps of the probes against those of the tables
BEND_ROUNDS = 3             # rounds of added points before the misses left are reported
BEND_SCREEN = 0.5           # share of the allowance an estimated error needs for a probe

# Side states. Every side state of an arc runs at the probe points, and only
# those that stand for the slowest there run at the other points. The slowest
# side state changes along the input transition at the least load, where the
# inner stack nodes weigh most, so that row is probed whole.
PROBES = sorted({(slew, LOADS[0]) for slew in TRANSITIONS}
                | {(TRANSITIONS[0], LOADS[-1]), (TRANSITIONS[-1], LOADS[-1]),
                   (TRANSITIONS[REFERENCE[0]], LOADS[REFERENCE[1]])})
PROBE_MATCH = 2e-4          # share of a figure within which kept side states stand for all
KEPT_GUESS = 0.5            # share of the further side states that the copies are planned for

# Transients
LEAD = 20e-12               # s, operating point to input edge
SETTLE = 1e-3               # share of VDD within which an output has settled
EXTENSIONS = 4              # doublings of a window before an unsettled run fails
WINDOW_STEPS = 20           # the longest step is this share of the time after the edge
RAMP_POINTS = 5             # time points forced along the input ramp
SETTLE_MARGIN = 1.3         # on the settling time scaled from a smaller load
INTRINSIC = 0.002           # pF, output capacitance of a cell, for that scaling
TRTOL = 0.025               # ngspice's truncation error factor (default 7), at small loads
TRTOL_MAX = 0.3             # at large loads
TOLERANCE_LOAD = 0.0024     # pF, load above which the factor grows with it
RELTOL = 1e-5               # ngspice's relative tolerance (default 1e-3)
CHGTOL = 1e-14              # C, ngspice's charge tolerance (default 1e-14)


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass
class Arc:
    pin: str
    edge: str                      # input edge: rise or fall
    sides: list                    # side states, each a dict of the other inputs
    when: str = None
    out_edge: str = None


@dataclass
class Cell:
    name: str
    output: str
    function: str = None           # Liberty function of a boolean cell
    statetable: dict = None
    constants: dict = None         # output values of a tie cell
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)   # (when, init, state)
    inputs: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    area: float = None


def evaluate(function, values):
    """A Liberty function of & | ! and parentheses, on 0/1 input values."""
    text = function
    for name in sorted(values, key=len, reverse=True):
        text = re.sub(rf"\b{name}\b", str(int(values[name])), text)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if re.search(r"[A-Za-z_]\w*", text.replace("not", "").replace("and", "").replace("or", "")):
        raise CharacteriseError(f"function '{function}' names an input without a value")
    return int(bool(eval(text, {"__builtins__": {}})))


def boolean_cell(name, output, function, inputs):
    cell = Cell(name, output, function=function, inputs=inputs)
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        sides = []
        sense = set()
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            low = evaluate(function, {**side, pin: 0})
            high = evaluate(function, {**side, pin: 1})
            if low != high:
                sides.append(side)
                sense.add("positive" if high > low else "negative")
        if len(sense) != 1:
            raise CharacteriseError(f"{name}: pin {pin} is not unate")
        positive = sense == {"positive"}
        for edge in ("rise", "fall"):
            out_edge = edge if positive else ("fall" if edge == "rise" else "rise")
            cell.arcs.append(Arc(pin, edge, sides, out_edge=out_edge))
    for combo in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, combo))
        when = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
        cell.leakage.append((when, state, state))
    return cell


def gate_cell(gate):
    """A threshold gate from its description. A gate with no held pattern is
    a static OR; the others keep Z in a statetable, and each arc names the
    side states that let its input move Z from the other rail."""
    if not gate.hysteresis:
        return boolean_cell(gate.cell, "Z", gate.function, list(gate.inputs))
    cell = Cell(gate.cell, "Z", inputs=list(gate.inputs))
    cell.statetable = gate.statetable()
    cell.arcs = [Arc(pin, edge, sides, condition, edge) for pin, edge, sides, condition in gate.arcs()]
    cell.leakage = gate.leakage()
    return cell


# Set conditions of the threshold gates with hysteresis
SET_RULES = {entry.cell: entry.function for entry in GATES if entry.hysteresis}


def central_cells():
    return [
        boolean_cell("emtal_nand2_1", "Y", "!(A&B)", ["A", "B"]),
        boolean_cell("emtal_aoi21_1", "Y", "!((A1&A2)|B1)", ["A1", "A2", "B1"]),
        boolean_cell("emtal_oai21_1", "Y", "!((A1|A2)&B1)", ["A1", "A2", "B1"]),
        gate_cell(BY_NAME["th23w2"]),
        boolean_cell("emtal_th23w2s_1", "Z", "!S&(A|(B&C))", ["A", "B", "C", "S"]),
    ]


def library_cells():
    """Every cell of the library drawn so far: the core, then each threshold
    gate of the next release that has a layout."""
    cells = core_cells()
    known = {cell.name for cell in cells}
    return cells + [gate_cell(entry) for entry in drawn() if entry.cell not in known]


def tie_cell():
    """HI and LO with no input: one leakage state and no arcs."""
    cell = Cell("emtal_tie", None, constants={"HI": 1, "LO": 0})
    cell.leakage = [(None, {}, {})]
    return cell


def core_cells():
    """The cells of the core library drawn so far."""
    return central_cells() + [
        gate_cell(BY_NAME["th22"]),
        boolean_cell("emtal_inv_1", "Y", "!A", ["A"]),
        boolean_cell("emtal_buf_2", "X", "A", ["A"]),
        boolean_cell("emtal_nor2_1", "Y", "!(A|B)", ["A", "B"]),
        tie_cell(),
    ]


# ------------------------------------------------------------------------------
# Corners and netlists
# ------------------------------------------------------------------------------

def corners(limits):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {"name": corner["name"], "process": corner["process"],
                                     "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
        except KeyError as error:
            raise CharacteriseError(f"{limits}: a corner has no {error}") from None
    if not found:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    return found


def subckt_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing (run signoff extract first for an extracted netlist)")
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == name:
            return parts[2:]
    raise CharacteriseError(f"{path}: no .subckt {name}")


def area(name):
    from .cells import GENERATORS
    from .template import TEMPLATE
    return round(TEMPLATE.width(GENERATORS[name].SITES) * TEMPLATE.height, 6)


PHYSICAL = ["emtal_tap", "emtal_fill_1"]


def physical(name):
    """A tap or filler in the Liberty: its area and supply pins."""
    ports = subckt_ports(Path("cells") / f"{name}.spice", name)
    return {"name": name, "area": area(name), "supplies": ports, "inputs": [], "output": None,
            "function": None, "statetable": None, "max_capacitance": None, "capacitance": {},
            "leakage": [], "arcs": []}


def combined(name):
    """A file of the kit's combined ngspice set-up."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / name
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    return path


def models():
    return combined("sky130.lib.spice")


def kit_spiceinit(folder):
    """The kit's ngspice set-up as .spiceinit of a run folder. Its HSPICE
    compatibility mode (ngbehavior=hsa) moved the fall delays of the
    L = 0.18 um nMOS by 5 %, so every run takes it, as sign-off does."""
    shutil.copyfile(combined("spinit"), Path(folder) / ".spiceinit")


def check_mode(output, log):
    if "Compatibility modes selected: hs a" not in output:
        raise CharacteriseError(f"ngspice did not take the kit's hsa mode; see {log}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    number: int
    cell: int
    arc: object                  # Arc, or None for a leakage run
    side: dict
    slew: float                  # ns
    load: float                  # pF
    before: dict
    after: dict
    slot: int = None
    batch: int = None
    level: int = 0               # output value held before the edge, or in a leakage state
    side_index: int = 0

    def times(self, vdd):
        """The input edge and the first guess of the end of the run, long
        enough for the slowest core cell to settle within SETTLE of its rail.
        A run that has not settled by then is run again for twice as long."""
        slow = (1.8 / vdd) ** 4
        ramp = self.slew * 1e-9 / SLEW_SPAN
        return LEAD, LEAD + ramp + slow * (0.5e-9 + 300e-9 * self.load)


@dataclass
class Steps:
    """Step controls of every transient. fineness = 2 halves every step
    (the longest step, the steps along the input ramp and, through the
    truncation error, the steps that ngspice chooses itself); settle = 2
    doubles the time after the edge."""
    fineness: float = 1.0
    settle: float = 1.0

    def options(self, load=0.0):
        return f"option method=trap reltol={RELTOL:g} chgtol={CHGTOL:g} trtol={self.truncation(load):.6g}"

    def truncation(self, load):
        """ngspice bounds the charge error of each step absolutely, so the
        bound grows with the load's charge, which the output edge moves.
        Trapezoidal truncation error grows with the cube of the step."""
        share = min(TRTOL_MAX / TRTOL, max(1.0, load / TOLERANCE_LOAD))
        return TRTOL * share / self.fineness ** 3

    def tran(self, stop, span):
        longest = span / WINDOW_STEPS / self.fineness
        return f"tran {stop / 100 / self.fineness:.6g} {stop:.6g} 0 {longest:.6g}"

    def ramp(self):
        return max(1, int(round(RAMP_POINTS * self.fineness)))


def slot_key(cell, level):
    """Copies of a threshold gate are kept apart by the held value of Z that
    their nodeset gives, because a nodeset is fixed once the deck is read."""
    return level if cell.statetable else None


def slots_for(cells, runs):
    """Copies of each cell, so that each simulation switches one arc in every
    copy and the cells with more arcs take no more simulations than the rest.
    Every cell and held level that a run needs has at least one copy."""
    first = (runs[0].slew, runs[0].load)
    tasks = {}
    for run in runs:
        key = (run.cell, slot_key(cells[run.cell], run.level))
        tasks.setdefault(key, 0)
        if (run.slew, run.load) == first and run.arc is not None:
            tasks[key] += 1
    least = min((count for count in tasks.values() if count), default=1)
    slots = []
    for key in sorted(tasks, key=lambda key: (key[0], -1 if key[1] is None else key[1])):
        slots += [key] * max(1, math.ceil(tasks[key] / least))
    return slots


def batch(runs, slots, cells):
    """Puts runs of the same table point into simulations, one run a copy."""
    groups = {}
    for run in runs:
        groups.setdefault((run.slew, run.load), []).append(run)
    batches = []
    for point in sorted(groups):
        queues = {}
        for run in groups[point]:
            key = (run.cell, slot_key(cells[run.cell], run.level))
            if key not in slots:
                raise CharacteriseError(f"{cells[run.cell].name}: no copy for held level {run.level}")
            queues.setdefault(key, []).append(run)
        while any(queues.values()):
            number = len(batches)
            batches.append([])
            for slot, key in enumerate(slots):
                if queues.get(key):
                    run = queues[key].pop(0)
                    run.slot, run.batch = slot, number
                    batches[-1].append(run)
    return batches


# ------------------------------------------------------------------------------
# Deck of one session
# ------------------------------------------------------------------------------

def deck(cells, corner, netlists, slots):
    """Every copy of every cell in one circuit, with placeholder sources and
    loads that each simulation alters. A copy of a threshold gate holds Z at
    its level through a nodeset, so that each run starts from the settled
    held state, whose inner stack nodes settle through leakage only."""
    vdd = corner["vdd"]
    lines = [
        f"EMTAL characterisation at {corner['name']}",
        f".lib {models()} {corner['process']}",
        f".temp {corner['temp']}",
    ]
    for path in netlists:
        lines.append(f".include {Path(path).resolve()}")
    lines += [
        "VGND vgnd 0 0",
        "* corners of this source are time points along every input ramp",
        "VTICK tick 0 pwl(0 0 1 0)",
        "RTICK tick 0 1meg",
    ]
    for slot, (index, level) in enumerate(slots):
        cell = cells[index]
        lines.append(f"VPWR{slot} vpwr{slot} 0 {vdd}")
        nodes = []
        for port in cell.ports:
            if port in cell.inputs:
                lines.append(f"V{slot}_{port} c{slot}_{port.lower()} 0 pwl(0 0 1 0)")
                nodes.append(f"c{slot}_{port.lower()}")
            elif port == cell.output:
                nodes.append(f"c{slot}_out")
            elif cell.constants and port in cell.constants:
                nodes.append(f"c{slot}_{port.lower()}")
            elif port in ("VGND", "VNB"):
                nodes.append("vgnd")
            elif port in ("VPWR", "VPB"):
                nodes.append(f"vpwr{slot}")
            else:
                raise CharacteriseError(f"{cell.name}: port {port} is neither input, output nor supply")
        lines.append(f"X{slot} {' '.join(nodes)} {cell.name}")
        if cell.output:
            lines.append(f"C{slot} c{slot}_out 0 1f")
        if level is not None:
            lines.append(f".nodeset v(c{slot}_out)={level * vdd:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def saved(cells, slots):
    """The vectors that measurements read; ngspice keeps no others."""
    names = []
    for slot, (index, _) in enumerate(slots):
        cell = cells[index]
        names.append(f"i(vpwr{slot})")
        if cell.output:
            names.append(f"v(c{slot}_out)")
        for pin in cell.inputs:
            names += [f"v(c{slot}_{pin.lower()})", f"i(v{slot}_{pin.lower()})"]
        for pin in (cell.constants or {}):
            names.append(f"v(c{slot}_{pin.lower()})")
    return names


def level_probe(cell, slot):
    """The output level that a leakage state checks. A tie cell reports HI
    less LO, which stands above half of VDD only when both hold their rails."""
    if cell.constants:
        high = [pin for pin, value in cell.constants.items() if value]
        low = [pin for pin, value in cell.constants.items() if not value]
        if len(high) != 1 or len(low) != 1:
            raise CharacteriseError(f"{cell.name}: a tie cell needs one high and one low output")
        return f"v(c{slot}_{high[0].lower()}) - v(c{slot}_{low[0].lower()})"
    return f"v(c{slot}_out)"


# ------------------------------------------------------------------------------
# Netlists as simulated
# ------------------------------------------------------------------------------

def merged_netlists(netlists, folder):
    """Copies of the netlists with parallel fingers as one device of m
    fingers, which ngspice evaluates once."""
    merged = []
    for path in netlists:
        target = Path(folder) / Path(path).name
        try:
            fingers.merge_file(path, target)
        except (OSError, fingers.FingerError) as error:
            raise CharacteriseError(f"{path}: {error}") from None
        merged.append(target)
    return merged


def simulated_devices(cells, netlists, merge=False):
    """Devices of each cell in the netlists, with parallel fingers as one
    device where they are merged."""
    counts = {}
    for path in netlists:
        try:
            text = Path(path).read_text()
            counts.update(fingers.devices_by_cell(fingers.merge(text) if merge else text))
        except (OSError, fingers.FingerError) as error:
            raise CharacteriseError(f"{path}: {error}") from None
    missing = [cell.name for cell in cells if cell.name not in counts]
    if missing:
        raise CharacteriseError(f"no netlist holds {', '.join(missing)}")
    return {cell.name: counts[cell.name] for cell in cells}


# ------------------------------------------------------------------------------
# Simulation in one ngspice session
# ------------------------------------------------------------------------------

def pwl(points):
    return "[ " + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + " ]"


class Simulator:
    """One ngspice process for a corner: the deck and the models are read
    once, and every simulation alters sources and loads in place."""

    def __init__(self, cells, corner, netlists, slots, folder, steps=None, merge=True):
        self.cells, self.corner, self.slots = cells, corner, slots
        self.vdd = corner["vdd"]
        self.steps = steps or Steps()
        self.folder = Path(folder).resolve()
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        if merge:
            netlists = merged_netlists(netlists, self.folder / "merged")
        self.devices = simulated_devices(cells, netlists)
        path = self.folder / "char.sp"
        path.write_text(deck(cells, corner, netlists, slots))
        kit_spiceinit(self.folder)
        self.stats = {"sessions": 0, "transients": 0, "extended": 0, "points": 0, "operating_points": 0}
        self.alters = {}
        self.settling = {}
        try:
            self.session = Session(self.folder)
        except SessionError as error:
            raise CharacteriseError(str(error)) from None
        self.stats["sessions"] += 1
        try:
            lines = self.run(["set num_threads = 1", f"source {path}"], "load", printed_only=False)
            check_mode("".join(lines), self.folder / "ngspice.log")
            self.run(["set numdgt = 10", self.steps.options(), "save " + " ".join(saved(cells, slots))], "load")
        except CharacteriseError:
            self.session.close()
            raise

    def close(self):
        self.session.close()

    def alter(self, name, value):
        """An alter command, where the value differs from the last one sent."""
        if self.alters.get(name) != value:
            self.alters[name] = value
            return [f"alter {name} = {value}"]
        return []

    def truncation(self, load):
        """An option command for the truncation bound of a load, where it changed."""
        value = f"{self.steps.truncation(load):.6g}"
        if self.alters.get("trtol") != value:
            self.alters["trtol"] = value
            return [f"option trtol={value}"]
        return []

    def sources(self, runs, edge, ramp):
        """Commands that set every input of every copy for one simulation."""
        busy = {run.slot: run for run in runs}
        commands = []
        for slot, (index, _) in enumerate(self.slots):
            run = busy.get(slot)
            for pin in self.cells[index].inputs:
                low = (run.before.get(pin, 0) if run else 0) * self.vdd
                high = (run.after.get(pin, 0) if run else 0) * self.vdd
                points = [(0, low), (1, low)] if low == high else [(0, low), (edge, low), (edge + ramp, high)]
                commands += self.alter(f"@V{slot}_{pin}[pwl]", pwl(points))
            if run and run.arc is not None and self.cells[index].output:
                commands += self.alter(f"C{slot}", f"{max(run.load, 1e-6) * 1e-12:.6g}")
        return commands

    def leakage(self, runs):
        """Supply current and output level of each leakage state, from one
        operating point."""
        commands = self.sources(runs, LEAD, 0.0) + ["op"]
        names = []
        for run in runs:
            cell = self.cells[run.cell]
            names += [f"k{run.slot}i", f"k{run.slot}v"]
            commands += [f"let k{run.slot}i = -i(vpwr{run.slot})",
                         f"let k{run.slot}v = {level_probe(cell, run.slot)}"]
        commands.append("print " + " ".join(names))
        commands.append("destroy all")
        found = self.run(commands, "simulation")
        self.stats["operating_points"] += 1
        results = {}
        for run in runs:
            try:
                results[run.number] = (found[f"k{run.slot}i"], found[f"k{run.slot}v"])
            except KeyError:
                raise CharacteriseError(f"{self.cells[run.cell].name}: ngspice printed no leakage "
                                        f"for state {run.after}") from None
        return results

    def run(self, commands, kind, printed_only=True):
        """The values that the commands print, or all their lines."""
        try:
            lines = self.session.run(commands, kind)
        except SessionError as error:
            raise CharacteriseError(str(error)) from None
        return printed(lines) if printed_only else lines

    def transient(self, runs):
        """One simulation of a batch: delay, slew, internal energy and input
        charge of each run. The window doubles until every output has settled."""
        edge = runs[0].times(self.vdd)[0]
        stop = edge + self.steps.settle * max(self.after_edge(run) for run in runs)
        ramp = runs[0].slew * 1e-9 / SLEW_SPAN
        count = self.steps.ramp()
        tick = [(0, 0), (edge, 0)] + [(edge + ramp * k / count, k / count) for k in range(1, count + 1)]
        commands = self.sources(runs, edge, ramp) + self.alter("@VTICK[pwl]", pwl(tick))
        commands += self.truncation(runs[0].load)
        for _ in range(EXTENSIONS + 1):
            found = self.run(commands + [self.steps.tran(stop, stop - edge), "let emtal_points = length(time)",
                                         "print emtal_points"], "simulation")
            self.stats["transients"] += 1
            self.stats["points"] += int(found.get("emtal_points", 0))
            found = self.run(self.edges(runs), "measurement")
            unsettled = [run for run in runs if not self.settled(run, found)]
            if not unsettled:
                found.update(self.run(self.settling_times(runs), "measurement"))
                found.update(self.run(self.charges(runs, found) + ["destroy all"], "measurement"))
                results = {run.number: self.result(run, found) for run in runs}
                for run in runs:
                    self.learn(run, results[run.number])
                return results
            self.run(["destroy all"], "measurement")
            commands = []
            stop = edge + 2 * (stop - edge)
            self.stats["extended"] += 1
        raise CharacteriseError(f"{self.where(unsettled[0])}: the output has not settled within "
                                f"{SETTLE:g} of VDD after {EXTENSIONS} doublings of the window")

    def edges(self, runs):
        """Delay, slew and the output level at the start and at the end."""
        vdd = self.vdd
        commands = []
        for run in runs:
            slot, pin = run.slot, run.arc.pin.lower()
            out_edge, in_edge = run.arc.out_edge, run.arc.edge
            first, second = (0.2, 0.8) if out_edge == "rise" else (0.8, 0.2)
            out = f"v(c{slot}_out)"
            commands += [
                f"meas tran m{slot}d trig v(c{slot}_{pin}) val={vdd / 2:g} {in_edge}=1 "
                f"targ {out} val={vdd / 2:g} {out_edge}=1",
                f"meas tran m{slot}t trig {out} val={first * vdd:g} {out_edge}=1 "
                f"targ {out} val={second * vdd:g} {out_edge}=1",
                f"let m{slot}a = {out}[0]",
                f"let m{slot}z = {out}[length(time)-1]",
                f"print m{slot}a m{slot}z",
            ]
        return commands

    def settled(self, run, found):
        """Whether the output starts at one rail and ends within SETTLE of the other."""
        vdd, slot = self.vdd, run.slot
        try:
            start, end = found[f"m{slot}a"], found[f"m{slot}z"]
        except KeyError as error:
            raise MeasureError(f"{self.where(run)}: ngspice printed no {error.args[0]}") from None
        out_edge = run.arc.out_edge
        if (start > vdd / 2) != (out_edge == "fall") or min(start, vdd - start) > 0.1 * vdd:
            raise MeasureError(f"{self.where(run)}: the output sits at {start:.3f} V before the edge, "
                               f"not at the other rail")
        return abs(end - (vdd if out_edge == "rise" else 0.0)) <= SETTLE * vdd

    def settling_times(self, runs):
        """The last time each output enters the band of SETTLE about its rail."""
        commands = []
        for run in runs:
            rise = run.arc.out_edge == "rise"
            level = self.vdd * (1 - SETTLE) if rise else self.vdd * SETTLE
            commands.append(f"meas tran m{run.slot}s when v(c{run.slot}_out)={level:.9g} "
                            f"{run.arc.out_edge}=last")
        return commands

    def charges(self, runs, found):
        """Supply and input charge up to the settling time. Floating inner
        stack nodes go on relaxing through leakage for microseconds after
        that, which the leakage tables count."""
        commands = []
        for run in runs:
            slot = run.slot
            settle = self.figure(run, found, "s")
            commands += [
                f"let w{slot}q = integ(i(vpwr{slot})) - i(vpwr{slot})[0] * time",
                f"let w{slot}p = integ(i(v{slot}_{run.arc.pin.lower()}))",
                f"meas tran m{slot}q find w{slot}q at={settle:.12g}",
                f"meas tran m{slot}p find w{slot}p at={settle:.12g}",
            ]
        return commands

    def figure(self, run, found, name):
        try:
            return found[f"m{run.slot}{name}"]
        except KeyError:
            raise MeasureError(f"{self.where(run)}: ngspice measured no m{run.slot}{name}") from None

    def result(self, run, found):
        """Figures of one run: delay and slew in ns, internal energy in pJ
        and input capacitance in pF."""
        vdd = self.vdd
        delay, slew, charge, pin, settle = (self.figure(run, found, name) for name in "dtqps")
        energy = -vdd * charge
        if run.arc.out_edge == "rise":
            # the charge that the load holds at the settling time
            energy -= run.load * 1e-12 * vdd * vdd * (1 - SETTLE)
        edge = run.times(vdd)[0]
        return {"delay": delay * 1e9, "slew": slew * 1e9, "energy": energy * 1e12,
                "capacitance": abs(pin) / vdd * 1e12, "settle": (settle - edge) * 1e9}

    @staticmethod
    def identity(run):
        return run.cell, run.arc.pin, run.arc.edge, tuple(sorted(run.side.items()))

    def learn(self, run, result):
        """Keeps the time from the edge to the settling of the output."""
        self.settling.setdefault(self.identity(run), []).append(
            (run.slew, run.load, run.slew / SLEW_SPAN, result["settle"]))

    def after_edge(self, run):
        """Time from the edge to the end of the run: the settling of the same
        arc at the nearest smaller load, scaled by the load, or the first
        guess of the run where none has been measured."""
        known = [entry for entry in self.settling.get(self.identity(run), []) if entry[1] <= run.load]
        edge, stop = run.times(self.vdd)
        if not known:
            return stop - edge
        nearest = min(abs(math.log(entry[0] / run.slew)) for entry in known)
        slew, load, ramp, settle = max((entry for entry in known
                                        if abs(math.log(entry[0] / run.slew)) == nearest), key=lambda e: e[1])
        scale = (run.load + INTRINSIC) / (load + INTRINSIC)
        ramp_now = run.slew / SLEW_SPAN
        return max(ramp_now, ramp_now / 2 + max(settle - ramp / 2, 0.0) * scale) * SETTLE_MARGIN * 1e-9

    def where(self, run):
        return (f"{self.cells[run.cell].name} {run.arc.pin} {run.arc.edge} side {run.side} "
                f"at {run.slew} ns, {run.load} pF")

    def simulate(self, runs, steps=None):
        """Results of arc runs by run number, and leakage runs as (current, level).
        Other steps hold for these runs only."""
        if steps is not None and steps != self.steps:
            kept, self.steps = self.steps, steps
            self.alters.pop("trtol", None)
            self.run([steps.options()], "load")
            try:
                return self.simulate(runs)
            finally:
                self.steps = kept
                self.alters.pop("trtol", None)
                self.run([kept.options()], "load")
        results = {}
        for runs_of_batch in batch(runs, self.slots, self.cells):
            if all(run.arc is None for run in runs_of_batch):
                results.update(self.leakage(runs_of_batch))
            elif any(run.arc is None for run in runs_of_batch):
                raise CharacteriseError("a simulation mixes leakage states and arcs")
            else:
                results.update(self.transient(runs_of_batch))
        return results


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def plan_slots(cells, records, leak_runs=(), guess=KEPT_GUESS):
    """Copies of each cell and held level in proportion to the runs that it
    takes at a point off the probes, as slots_for gives them for every side
    state, with a guessed share of the further side states kept (1.0 keeps
    every one). The guess sets how many simulations a point takes, never
    which side states run. Fewer runs a simulation took fewer time points,
    but then steps moved an energy by more than the settling rule allows."""
    tasks = {}
    for record in records:
        cell = cells[record.cell]
        for arc in record.arcs:
            key = (record.cell, slot_key(cell, int(arc.out_edge == "fall")))
            tasks[key] = tasks.get(key, 0) + 1 + guess * (len(arc.sides) - 1)
    for run in leak_runs:
        tasks.setdefault((run.cell, slot_key(cells[run.cell], run.level)), 0)
    least = min((math.ceil(count) for count in tasks.values() if count), default=1)
    slots = []
    for key in sorted(tasks, key=lambda key: (key[0], -1 if key[1] is None else key[1])):
        slots += [key] * max(1, math.ceil(math.ceil(tasks[key]) / least))
    return slots


@dataclass
class Record:
    """One Liberty timing group: a pin, its when, and one table per output edge."""
    cell: int
    pin: str
    when: str
    arcs: list
    slews: list
    loads: list
    points: dict = field(default_factory=dict)    # (edge, slew, load) -> {side index: result}
    kept: dict = field(default_factory=dict)      # output edge -> side indices run off the probes


def arc_runs_for(record, cells, points, start):
    """Runs of every kept side state of the record's arcs at the points."""
    runs = []
    for arc in record.arcs:
        kept = record.kept.get(arc.out_edge, range(len(arc.sides)))
        for index, side in enumerate(arc.sides):
            if index not in kept:
                continue
            before = {**side, arc.pin: 0 if arc.edge == "rise" else 1}
            after = {**side, arc.pin: 1 if arc.edge == "rise" else 0}
            held = int(arc.out_edge == "fall")
            for slew, load in points:
                runs.append(Run(start + len(runs), record.cell, arc, side, slew, load,
                                before, after, level=held, side_index=index))
    return runs


def timing_groups(cells, indexes=None):
    """One record for each pin and when of every cell, on the full grid or on
    the index points of an earlier characterisation."""
    records = []
    for index, cell in enumerate(cells):
        grouped = {}
        for arc in cell.arcs:
            grouped.setdefault((arc.pin, arc.when), []).append(arc)
        for (pin, when), arcs in grouped.items():
            slews, loads = list(TRANSITIONS), list(LOADS)
            if indexes is not None:
                try:
                    slews, loads = indexes[(cell.name, pin, when)]
                except KeyError:
                    raise CharacteriseError(f"{cell.name} {pin} when {when}: no index points given") from None
            records.append(Record(index, pin, when, arcs, list(slews), list(loads)))
    return records


def indexes_of(path):
    """Index points of every timing group of a characterisation."""
    try:
        data = json.loads(Path(path).read_text())
        return {(cell["name"], arc["pin"], arc["when"]): (arc["index_1"], arc["index_2"])
                for cell in data["cells"] for arc in cell.get("arcs", [])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: no index points to read ({error})") from None


def leakage_runs(cells, start):
    runs = []
    for index, cell in enumerate(cells):
        for when, _, state in cell.leakage:
            if cell.constants:
                level = 1
            elif cell.function:
                level = evaluate(cell.function, state)
            else:
                level = int(when.endswith("&Z"))
            runs.append((when, Run(start + len(runs), index, None, {}, 0.01, 0.0, dict(state), dict(state),
                                   level=level)))
    return runs


def characterise(cells, corner, netlists, folder, bends=True, steps=None, sides="probed", indexes=None,
                 merge=True):
    """Every table, capacitance and leakage state of the cells at one corner,
    in one ngspice session. With sides = "probed" only the side states that
    stand for the slowest at the probe points run off them; "all" runs every
    side state at every point, on the given index points where there are any."""
    vdd = corner["vdd"]
    if sides not in ("probed", "all"):
        raise CharacteriseError(f"side states '{sides}' are neither probed nor all")
    records = timing_groups(cells, indexes)
    leak_runs = leakage_runs(cells, 0)
    grid = [(slew, load) for slew in TRANSITIONS for load in LOADS]
    if sides == "probed":
        first = [(record, run) for record in records
                 for run in arc_runs_for(record, cells, PROBES, len(leak_runs))]
        first = renumber(first, len(leak_runs))
        slots = plan_slots(cells, records, [run for _, run in leak_runs])
    else:
        first = []
        for record in records:
            points = [(slew, load) for slew in record.slews for load in record.loads]
            first += [(record, run) for run in arc_runs_for(record, cells, points, 0)]
        first = renumber(first, len(leak_runs))
        slots = plan_slots(cells, records, [run for _, run in leak_runs], guess=1.0)
    simulator = Simulator(cells, corner, netlists, slots, folder, steps, merge)
    table_runs = [run for _, run in first]
    try:
        results = simulator.simulate(table_runs + [run for _, run in leak_runs])
        collect(first, results)
        if sides == "probed":
            for record in records:
                for arc in record.arcs:
                    record.kept[arc.out_edge] = keep(record, arc, vdd)
            rest = [point for point in grid if point not in PROBES]
            second = [(record, run) for record in records for run in arc_runs_for(record, cells, rest, 0)]
            second = renumber(second, 0)
            collect(second, simulator.simulate([run for _, run in second]))
            table_runs += [run for _, run in second]
        bent = refine(simulator, cells, records) if bends and indexes is None else None
    finally:
        simulator.close()

    leakage = {}
    for when, run in leak_runs:
        cell = cells[run.cell]
        current, level = results[run.number]
        if (level > vdd / 2) != bool(run.level):
            raise CharacteriseError(f"{cell.name}: the output sits at {level:.3f} V in state {when}")
        leakage.setdefault(run.cell, []).append({"when": when, "value": current * vdd * 1e9})
    out = assemble(cells, corner, records, leakage, per_side=sides == "all")
    on_grid = [run for run in table_runs if (run.slew, run.load) in grid]
    out["statistics"] = {**simulator.stats, "seconds": dict(simulator.session.seconds),
                         "sides": sides, "merged": merge, "devices": simulator.devices, "bends": bent,
                         "device_cases": sum(simulator.devices[cells[run.cell].name] for run in on_grid) / len(grid),
                         "arcs": [{"cell": cells[record.cell].name, "pin": arc.pin, "edge": arc.edge,
                                   "sides": len(arc.sides),
                                   "when": arc.when, "out_edge": arc.out_edge,
                                   "kept": len(record.kept.get(arc.out_edge, arc.sides)),
                                   "kept_sides": list(record.kept.get(arc.out_edge, range(len(arc.sides))))}
                                  for record in records for arc in record.arcs]}
    return out


def renumber(runs, start):
    """Run numbers unique within one call of simulate."""
    for offset, (_, run) in enumerate(runs):
        run.number = start + offset
    return runs


def keep(record, arc, vdd):
    """The fewest side states, first in order among as few, whose slowest
    delay and transition and whose energy at the slowest delay lie within
    PROBE_MATCH of those of every side state at each probe point. The energy
    is held against the supply energy of the point, as the settling rule
    holds it."""
    count = len(arc.sides)
    if count == 1:
        return [0]
    probed = []
    for slew, load in PROBES:
        results = record.points.get((arc.out_edge, slew, load), {})
        if set(results) != set(range(count)):
            raise CharacteriseError(f"{arc.pin} {arc.edge}: {len(results)} of {count} side states "
                                    f"probed at {slew} ns, {load} pF")
        probed.append((load, results))
    for size in range(1, count + 1):
        for chosen in itertools.combinations(range(count), size):
            if all(stands_for(results, chosen, load, vdd) for load, results in probed):
                return list(chosen)
    raise CharacteriseError(f"{arc.pin} {arc.edge}: no set of side states stands for all")


def stands_for(results, chosen, load, vdd):
    every = slowest(list(results.values()))
    part = slowest([results[index] for index in chosen])
    supply = abs(every["energy"]) + load * vdd * vdd
    return (abs(part["delay"] - every["delay"]) <= PROBE_MATCH * abs(every["delay"])
            and abs(part["slew"] - every["slew"]) <= PROBE_MATCH * abs(every["slew"])
            and abs(part["energy"] - every["energy"]) <= PROBE_MATCH * supply)


def collect(runs, results):
    for record, run in runs:
        key = (run.arc.out_edge, run.slew, run.load)
        record.points.setdefault(key, {})[run.side_index] = results[run.number]


def placed(slews, loads):
    """Points of a grid away from its index points, by place, with the
    interval or index that each lies at along either axis: the centre of
    each cell, the midpoints along the transition axis at each index load
    and those along the load axis at each index transition. Midpoints are
    geometric, because the index points are spaced by ratios."""
    for values in (slews, loads):
        if len(values) < 2 or min(values) <= 0 or list(values) != sorted(set(values)):
            raise CharacteriseError(f"index {list(values)} is not rising and positive")
    slew_mids = [round(math.sqrt(low * high), 7) for low, high in zip(slews, slews[1:])]
    load_mids = [round(math.sqrt(low * high), 7) for low, high in zip(loads, loads[1:])]
    return ([("centre", i, j, slew, load) for i, slew in enumerate(slew_mids) for j, load in enumerate(load_mids)]
            + [("slew", i, j, slew, load) for i, slew in enumerate(slew_mids) for j, load in enumerate(loads)]
            + [("load", i, j, slew, load) for i, slew in enumerate(slews) for j, load in enumerate(load_mids)])


def between(slews, loads):
    """The points of placed(), by place, transition and load."""
    return [(place, slew, load) for place, _, _, slew, load in placed(slews, loads)]


def bilinear(slews, loads, values, slew, load):
    """A table read as STA reads it between its index points: linear in each
    index."""
    def interval(axis, x):
        for low in range(len(axis) - 1):
            if axis[low] <= x <= axis[low + 1]:
                return low, (x - axis[low]) / (axis[low + 1] - axis[low])
        raise CharacteriseError(f"{x} lies outside the index {axis}")
    i, u = interval(slews, slew)
    j, v = interval(loads, load)
    return ((1 - u) * ((1 - v) * values[i][j] + v * values[i][j + 1])
            + u * ((1 - v) * values[i + 1][j] + v * values[i + 1][j + 1]))


def excess(table, fresh):
    """The figure whose reading from the tables misses a fresh simulation by
    the larger share of its allowance, with that share; above 1 adds a
    point."""
    shares = {figure: abs(table[figure] - fresh[figure]) / allowance(fresh[figure]) for figure in ("delay", "slew")}
    figure = max(shares, key=lambda name: (shares[name], name == "delay"))
    return figure, shares[figure]


def tables_of(record, arc, cell):
    """The delay and transition tables of one output edge, from the slowest
    kept side state at each index point, as assemble writes them."""
    kept = record.kept.get(arc.out_edge)
    picks = [[pick(record.points.get((arc.out_edge, s, l)), cell, arc, s, l, kept) for l in record.loads]
             for s in record.slews]
    return {figure: [[p[figure] for p in row] for row in picks] for figure in ("delay", "slew")}


def predicted(axis, values, low):
    """Error of the straight line between axis[low] and axis[low + 1] at
    their geometric midpoint, against a quadratic through that interval and
    the next index point on one side; the larger of the two sides, or None
    where the axis has no third point."""
    a, b = axis[low], axis[low + 1]
    middle = math.sqrt(a * b)
    line = values[low] + (values[low + 1] - values[low]) * (middle - a) / (b - a)
    errors = []
    for first in (low - 1, low):
        if first >= 0 and first + 2 < len(axis):
            xs, ys = axis[first:first + 3], values[first:first + 3]
            curve = sum(ys[k] * math.prod((middle - xs[m]) / (xs[k] - xs[m]) for m in range(3) if m != k)
                        for k in range(3))
            errors.append(line - curve)
    return max(errors, key=abs) if errors else None


def screen(record, tables):
    """The error that each figure is estimated to have at every point between
    index points, from the tables alone, as a part along each axis: a
    quadratic along an edge and, at a centre, the mean of its two edges on
    each axis. A part that cannot be estimated is None."""
    slews, loads = record.slews, record.loads
    found = {}
    for place, i, j, slew, load in placed(slews, loads):
        parts = {}
        for figure, values in tables.items():
            def along_slew(column):
                return predicted(slews, [row[column] for row in values], i)

            def along_load(row):
                return predicted(loads, values[row], j)

            if place == "slew":
                parts[figure] = (along_slew(j), 0.0)
            elif place == "load":
                parts[figure] = (0.0, along_load(i))
            else:
                edges_s, edges_l = (along_slew(j), along_slew(j + 1)), (along_load(i), along_load(i + 1))
                parts[figure] = (None if None in edges_s else sum(edges_s) / 2,
                                 None if None in edges_l else sum(edges_l) / 2)
        found[(slew, load)] = (place, parts)
    return found


def allowance(value):
    return max(BEND_LIMIT * abs(value), BEND_FLOOR)


def candidates(record, tables, estimates):
    """Points whose estimated error reaches BEND_SCREEN of the allowance in
    either figure, or cannot be estimated."""
    chosen = []
    for (slew, load), (_, parts) in estimates.items():
        for figure, (along_slew, along_load) in parts.items():
            if along_slew is None or along_load is None:
                chosen.append((slew, load))
                break
            reading = bilinear(record.slews, record.loads, tables[figure], slew, load)
            if abs(along_slew) + abs(along_load) >= BEND_SCREEN * allowance(reading):
                chosen.append((slew, load))
                break
    return chosen


def splits(record, arc, cell, tables, estimates, probed):
    """Index points to add to a timing group, and the probed points that
    miss, judged on the tables and estimates that chose the probes. A miss
    along an edge splits its interval. The error at a centre is about the
    parts of both axes added, so a miss there splits the axis whose
    estimated part is the larger, and the next round sees what is left of
    the other."""
    slews, loads, missed = set(), set(), []
    for (slew, load), (place, parts) in estimates.items():
        results = probed.get((id(record), arc.out_edge, slew, load))
        if not results:
            continue
        fresh = slowest(list(results.values()))
        table = {figure: bilinear(record.slews, record.loads, values, slew, load) for figure, values in tables.items()}
        figure, share = excess(table, fresh)
        if share <= 1:
            continue
        missed.append((cell.name, arc.pin, arc.when, arc.out_edge, place, slew, load, share))
        along_slew, along_load = (abs(part) if part is not None else math.inf for part in parts[figure])
        if place == "slew" or (place == "centre" and along_slew >= along_load):
            slews.add(slew)
        else:
            loads.add(load)
    return slews, loads, missed


def refine(simulator, cells, records):
    """Adds index points until the bilinear reading of every delay and
    transition table misses a fresh simulation by no more than BEND_LIMIT
    or BEND_FLOOR at every point between index points that the screen
    picks, in at most BEND_ROUNDS rounds. Each probe runs the kept side
    states of its arc.
    A point that one timing group needs is added to all of them, because a
    simulation runs every copy of the deck whether it switches or not, so
    the other groups take the point at almost no cost and every table keeps
    one grid. Returns the probes, the points added and the misses left."""
    probed = {}
    added = {"slews": set(), "loads": set()}
    rounds = []
    for round_ in range(BEND_ROUNDS + 1):
        before = dict(simulator.stats)
        probes, views = [], []
        for record in records:
            for arc in record.arcs:
                tables = tables_of(record, arc, cells[record.cell])
                estimates = screen(record, tables)
                views.append((record, arc, tables, estimates))
                points = [point for point in candidates(record, tables, estimates)
                          if (id(record), arc.out_edge, *point) not in probed]
                one = Record(record.cell, arc.pin, arc.when, [arc], [], [],
                             kept={arc.out_edge: record.kept.get(arc.out_edge, range(len(arc.sides)))})
                probes += [(record, run) for run in arc_runs_for(one, cells, points, len(probes))]
        # a probe decides on a 4 % error, so it runs at twice the steps
        results = simulator.simulate([run for _, run in probes], Steps(fineness=BEND_FINENESS))
        rounds.append({"probes": len(probes), "probe_transients": simulator.stats["transients"] - before["transients"],
                       "probe_points": simulator.stats["points"] - before["points"]})
        for record, run in probes:
            key = (id(record), run.arc.out_edge, run.slew, run.load)
            probed.setdefault(key, {})[run.side_index] = results[run.number]

        new_slews, new_loads, missed = set(), set(), []
        for record, arc, tables, estimates in views:
            slews, loads, misses = splits(record, arc, cells[record.cell], tables, estimates, probed)
            new_slews |= slews
            new_loads |= loads
            missed += misses
        rounds[-1]["missed"] = len(missed)
        if round_ == BEND_ROUNDS or not (new_slews or new_loads):
            break
        added["slews"] |= new_slews
        added["loads"] |= new_loads
        # The kept side states were chosen at the kit's transitions, and at an
        # added one another side state can give the slowest transition, so
        # every side state runs at the added points.
        extra = []
        for record in records:
            record.slews = sorted(set(record.slews) | new_slews)
            record.loads = sorted(set(record.loads) | new_loads)
            missing = [(s, l) for s in record.slews for l in record.loads
                       if (record.arcs[0].out_edge, s, l) not in record.points]
            every = Record(record.cell, record.pin, record.when, record.arcs, [], [])
            extra += [(record, run) for run in arc_runs_for(every, cells, missing, len(extra))]
        before = dict(simulator.stats)
        collect(extra, simulator.simulate([run for _, run in extra]))
        rounds[-1].update({"slews": sorted(new_slews), "loads": sorted(new_loads), "table_runs": len(extra),
                           "table_transients": simulator.stats["transients"] - before["transients"],
                           "table_points": simulator.stats["points"] - before["points"]})
    return {"probes": len(probed), "slews": sorted(added["slews"]), "loads": sorted(added["loads"]),
            "rounds": rounds,
            "missed": [{"cell": cell, "pin": pin, "when": when, "edge": edge, "place": place,
                        "slew": slew, "load": load, "share": share}
                       for cell, pin, when, edge, place, slew, load, share in missed]}


def assemble(cells, corner, records, leakage, per_side=False):
    out = {"generator": "emtal/characterise.py", "corner": corner,
           "thresholds": {"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0},
           "cells": []}
    for index, cell in enumerate(cells):
        entry = {"name": cell.name, "area": cell.area, "inputs": list(cell.inputs),
                 "output": cell.output, "function": cell.function, "statetable": cell.statetable,
                 "constants": cell.constants,
                 "max_capacitance": LOADS[-1], "capacitance": {},
                 "leakage": leakage.get(index, []), "arcs": []}
        for record in records:
            if record.cell != index:
                continue
            senses = {"positive_unate" if arc.edge == arc.out_edge else "negative_unate" for arc in record.arcs}
            if len(senses) != 1:
                raise CharacteriseError(f"{cell.name}: pin {record.pin} has both senses in one timing group")
            item = {"pin": record.pin, "sense": senses.pop(), "when": record.when,
                    "index_1": record.slews, "index_2": record.loads}
            for arc in record.arcs:
                edge = arc.out_edge
                kept = record.kept.get(edge)
                picks = [[pick(record.points.get((edge, s, l)), cell, arc, s, l, kept) for l in record.loads]
                         for s in record.slews]
                item[f"cell_{edge}"] = [[p["delay"] for p in row] for row in picks]
                item[f"{edge}_transition"] = [[p["slew"] for p in row] for row in picks]
                item[f"{edge}_power"] = [[p["energy"] for p in row] for row in picks]
                if per_side:
                    item.setdefault("sides", {})[edge] = [
                        {figure: [[record.points[(edge, s, l)][index][figure] for l in record.loads]
                                  for s in record.slews] for figure in ("delay", "slew", "energy")}
                        for index in range(len(arc.sides))]
                reference = record.points[(edge, TRANSITIONS[REFERENCE[0]], LOADS[REFERENCE[1]])]
                capacitance = measure.worst(p["capacitance"] for p in reference.values())
                entry["capacitance"].setdefault(record.pin, {})[arc.edge] = capacitance
            entry["arcs"].append(item)
        for pin in cell.inputs:
            if set(entry["capacitance"].get(pin, {})) != {"rise", "fall"}:
                raise CharacteriseError(f"{cell.name}: pin {pin} has no capacitance for both edges")
        out["cells"].append(entry)
    return out


def pick(results, cell, arc, slew, load, kept=None):
    """The slowest side state at one point, with its own energy, and the
    slowest slew of any side state. Every kept side state must be there;
    at a probe point every other one is there as well and counts."""
    needed = set(range(len(arc.sides)) if kept is None else kept)
    if isinstance(results, dict):
        results = [results[index] for index in sorted(results)] if needed <= set(results) else []
    elif results is not None and len(results) != len(needed):
        results = []
    if not results:
        raise CharacteriseError(f"{cell.name} {arc.pin} {arc.edge}: {len(results or [])} results "
                                f"for {len(needed)} side states at {slew} ns, {load} pF")
    return slowest(results)


def slowest(results):
    worst_delay = measure.worst(r["delay"] for r in results)
    chosen = next(r for r in results if r["delay"] == worst_delay)
    return {"delay": worst_delay, "slew": measure.worst(r["slew"] for r in results),
            "energy": chosen["energy"]}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.characterise")
    parser.add_argument("corner")
    parser.add_argument("--limits", default="signoff/central.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build/char")
    parser.add_argument("--out")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--sides", choices=["probed", "all"], default="probed",
                        help="run only the side states that probes find slowest, or every one")
    parser.add_argument("--indexes", help="characterisation whose index points every table takes")
    args = parser.parse_args(argv)

    try:
        corner = corner_named(args.limits, args.corner)
        cells = chosen_cells(library_cells(), args.cells)
    except CharacteriseError as error:
        sys.exit(f"characterisation failed: {error}")
    netlists = attach_netlists(cells, args.extracted)
    folder = Path(args.build) / corner["name"]
    started = time.monotonic()
    try:
        indexes = indexes_of(args.indexes) if args.indexes else None
        data = characterise(cells, corner, netlists, folder, sides=args.sides, indexes=indexes)
        if not args.cells:
            data["cells"] += [physical(name) for name in PHYSICAL]
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"characterisation failed: {error}")
    statistics = data.pop("statistics")
    statistics["seconds"]["total"] = time.monotonic() - started
    statistics["cases"] = cases(cells)
    out = Path(args.out or Path(args.build) / f"{corner['name']}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    (folder / "statistics.json").write_text(json.dumps(statistics, indent=1) + "\n")
    print(f"characterised {len(cells)} cells at {corner['name']} into {out}: {summary(statistics)}")


def corner_named(limits, name):
    known = corners(limits)
    if name not in known:
        raise CharacteriseError(f"unknown corner {name}; {limits} has {', '.join(known)}")
    return known[name]


def chosen_cells(cells, names):
    """The cells named, in library order, or all of them without names."""
    if not names:
        return cells
    unknown = sorted(set(names) - {cell.name for cell in cells})
    if unknown:
        raise CharacteriseError(f"no cell {', '.join(unknown)} in the library")
    return [cell for cell in cells if cell.name in names]


def attach_netlists(cells, extracted):
    """The extracted netlist of each cell, whose ports and the cell's area it
    takes."""
    netlists = []
    for cell in cells:
        path = Path(extracted) / f"{cell.name}.spice"
        cell.ports = subckt_ports(path, cell.name)
        cell.area = area(cell.name)
        netlists.append(path)
    return netlists


def cases(cells):
    """Edges of a pin in a side state that switch the output."""
    return sum(len(arc.sides) for cell in cells for arc in cell.arcs)


def summary(statistics):
    seconds = statistics["seconds"]
    python = seconds["total"] - sum(seconds.get(kind, 0) for kind in ("load", "simulation", "measurement"))
    arcs = [arc for arc in statistics.get("arcs", []) if arc["sides"] > 1]
    kept = (f", {sum(arc['kept'] for arc in arcs)} of {sum(arc['sides'] for arc in arcs)} side states of "
            f"{len(arcs)} arcs kept off the probes" if statistics.get("sides") == "probed" else "")
    bends = statistics.get("bends")
    if bends:
        kept += (f", {bends['probes']} bend probes, index points added at {bends['slews']} ns and "
                 f"{bends['loads']} pF, {len(bends['missed'])} probes still past the bend limit")
    return (f"{statistics['cases']} cases{kept}, {statistics['device_cases']:.0f} device-cases in "
            f"{seconds['total']:.0f} s, {statistics['sessions']} ngspice "
            f"session, {statistics['transients']} transients ({statistics['extended']} run again for "
            f"longer), {statistics['points']} time points; models and deck {seconds.get('load', 0):.1f} s, "
            f"simulation {seconds.get('simulation', 0):.1f} s, measurement {seconds.get('measurement', 0):.1f} s, "
            f"Python {python:.1f} s")


if __name__ == "__main__":
    main()
