# ==============================================================================
# characterise.py : delay, slew, capacitance, energy and leakage tables
# ==============================================================================

import argparse
import concurrent.futures
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .measure import MeasureError

# Index points of the kit's nand2_1 tables, so that the two compare point by point.
TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]     # ns, 20 to 80 %
LOADS = [0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636]  # pF
REFERENCE = (3, 3)          # table point of the pin capacitance
SLEW_SPAN = 0.6             # 20 to 80 % of a straight ramp
BEND_LIMIT = 0.04           # midpoint error of linear interpolation that adds a point
BEND_FLOOR = 2e-12          # s, smaller errors never add a point

T_STEP = 20e-12            # s, longest simulation step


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


# Set conditions of the threshold gates with hysteresis
SET_RULES = {"emtal_th22_1": "A&B", "emtal_th23w2_1": "A|(B&C)"}


def th23w2_cell():
    """NCL TH23w2 with hysteresis. Each arc names the side states that let its
    input switch Z, and starts with Z held at the other rail."""
    cell = Cell("emtal_th23w2_1", "Z", inputs=["A", "B", "C"])
    cell.statetable = {"inputs": ["A", "B", "C"], "node": "IQ", "rows": [
        ["H", "-", "-", "-", "H"],
        ["L", "H", "H", "-", "H"],
        ["L", "L", "L", "-", "L"],
        ["L", "H", "L", "-", "N"],
        ["L", "L", "H", "-", "N"],
    ]}
    cell.arcs = [
        Arc("A", "rise", [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}], "!B | !C", "rise"),
        Arc("A", "fall", [{"B": 0, "C": 0}], "!B&!C", "fall"),
        Arc("B", "rise", [{"A": 0, "C": 1}], "!A&C", "rise"),
        Arc("B", "fall", [{"A": 0, "C": 0}], "!A&!C", "fall"),
        Arc("C", "rise", [{"A": 0, "B": 1}], "!A&B", "rise"),
        Arc("C", "fall", [{"A": 0, "B": 0}], "!A&!B", "fall"),
    ]
    cell.leakage = held_leakage(cell.inputs, SET_RULES[cell.name])
    return cell


def held_leakage(inputs, rule):
    """Leakage states of a threshold gate with hysteresis: a set pattern with
    Z high, NULL with Z low, and every held pattern with each value of Z,
    reached from NULL or from DATA."""
    null, data = dict.fromkeys(inputs, 0), dict.fromkeys(inputs, 1)
    states = []
    for combo in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, combo))
        text = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
        if evaluate(rule, state):
            states.append((f"{text}&Z", state, state))
        elif state == null:
            states.append((f"{text}&!Z", state, state))
        else:
            states.append((f"{text}&!Z", null, state))
            states.append((f"{text}&Z", data, state))
    return states


def th22_cell():
    """The C-element: Z follows A and B when they agree and holds otherwise."""
    cell = Cell("emtal_th22_1", "Z", inputs=["A", "B"])
    cell.statetable = {"inputs": ["A", "B"], "node": "IQ", "rows": [
        ["H", "H", "-", "H"],
        ["L", "L", "-", "L"],
        ["H", "L", "-", "N"],
        ["L", "H", "-", "N"],
    ]}
    cell.arcs = [
        Arc("A", "rise", [{"B": 1}], "B", "rise"),
        Arc("A", "fall", [{"B": 0}], "!B", "fall"),
        Arc("B", "rise", [{"A": 1}], "A", "rise"),
        Arc("B", "fall", [{"A": 0}], "!A", "fall"),
    ]
    cell.leakage = held_leakage(cell.inputs, SET_RULES[cell.name])
    return cell


def central_cells():
    return [
        boolean_cell("emtal_nand2_1", "Y", "!(A&B)", ["A", "B"]),
        boolean_cell("emtal_aoi21_1", "Y", "!((A1&A2)|B1)", ["A1", "A2", "B1"]),
        boolean_cell("emtal_oai21_1", "Y", "!((A1|A2)&B1)", ["A1", "A2", "B1"]),
        th23w2_cell(),
        boolean_cell("emtal_th23w2s_1", "Z", "!S&(A|(B&C))", ["A", "B", "C", "S"]),
    ]


def tie_cell():
    """HI and LO with no input: one leakage state and no arcs."""
    cell = Cell("emtal_tie", None, constants={"HI": 1, "LO": 0})
    cell.leakage = [(None, {}, {})]
    return cell


def core_cells():
    """The cells of the core library drawn so far."""
    return central_cells() + [
        th22_cell(),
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

    def times(self, vdd):
        """The measured edge and the end of the run."""
        slow = (1.8 / vdd) ** 4
        ramp = self.slew * 1e-9 / SLEW_SPAN
        edge = slow * (0.25e-9 + 37e-9 * self.load)
        return edge, edge + ramp + slow * (0.6e-9 + 60e-9 * self.load)


def slots_for(cells, runs):
    """Copies of each cell, so that each simulation switches one arc in every
    copy and the cells with more arcs take no more simulations than the rest."""
    tasks = [0] * len(cells)
    first = (runs[0].slew, runs[0].load)
    for run in runs:
        if (run.slew, run.load) == first:
            tasks[run.cell] += 1
    least = min(count for count in tasks if count) or 1
    slots = []
    for index, count in enumerate(tasks):
        slots += [index] * max(1, math.ceil(count / least))
    return slots


def batch(runs, slots):
    """Puts runs of the same table point into simulations, one run a copy."""
    groups = {}
    for run in runs:
        groups.setdefault((run.slew, run.load), []).append(run)
    batches = []
    for point in sorted(groups):
        queues = {}
        for run in groups[point]:
            queues.setdefault(run.cell, []).append(run)
        while any(queues.values()):
            number = len(batches)
            batches.append([])
            for slot, cell in enumerate(slots):
                if queues.get(cell):
                    run = queues[cell].pop(0)
                    run.slot, run.batch = slot, number
                    batches[-1].append(run)
    return batches


def deck(cells, corner, netlists, slots, batches, folder):
    """One deck: every cell instanced in its copies, each simulation switching
    one arc in every copy that has a run. Every run starts from the operating
    point of its side state, with the held value of a threshold gate's output
    chosen by a nodeset, because the inner nodes of its stacks settle through
    leakage only (tens of nanoseconds and more)."""
    vdd = corner["vdd"]
    lines = [
        f"EMTAL characterisation at {corner['name']}",
        f".lib {models()} {corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd = {vdd}",
        ".param ramp = 100p",
        ".param edge = 0.3n",
    ]
    for path in netlists:
        lines.append(f".include {Path(path).resolve()}")
    lines.append("VGND vgnd 0 0")
    for slot, index in enumerate(slots):
        cell = cells[index]
        lines.append(f".param cl{slot} = 5f z{slot} = 0")
        if cell.output:
            lines.append(f".nodeset v(c{slot}_out)={{z{slot}*vdd}}")
        lines.append(f"VPWR{slot} vpwr{slot} 0 {{vdd}}")
        nodes = []
        for port in cell.ports:
            if port in cell.inputs:
                base = f"p{slot}_{port}"
                lines.append(f".param {base}0 = 0 {base}1 = 0")
                lines.append(f"V{slot}_{port} c{slot}_{port.lower()} 0 pwl(0 {{{base}0*vdd}} "
                             f"{{edge}} {{{base}0*vdd}} {{edge+ramp}} {{{base}1*vdd}})")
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
            lines.append(f"C{slot} c{slot}_out 0 {{cl{slot}}}")

    lines += [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames"]
    state = {}

    def alter(name, value):
        if state.get(name) != value:
            lines.append(f"alterparam {name} = {value:.6g}")
            state[name] = value

    for number, runs in enumerate(batches):
        busy = {run.slot: run for run in runs}
        for slot, index in enumerate(slots):
            run = busy.get(slot)
            for pin in cells[index].inputs:
                base = f"p{slot}_{pin}"
                alter(f"{base}0", run.before.get(pin, 0) if run else 0)
                alter(f"{base}1", run.after.get(pin, 0) if run else 0)
            alter(f"z{slot}", run.level if run else 0)
            if run:
                alter(f"cl{slot}", max(run.load, 1e-6) * 1e-12)
        if all(run.arc is None for run in runs):
            lines += ["reset", "op"]
            for run in runs:
                lines += [f"let leak = -i(vpwr{run.slot})", f"let level = {level_probe(cells[run.cell], run.slot)}",
                          f'echo "EMTAL_LEAK {number} {run.slot} $&leak $&level"']
            lines.append("destroy all")
            continue
        slew = runs[0].slew
        ramp = slew * 1e-9 / SLEW_SPAN
        alter("ramp", ramp)
        edge, stop = runs[0].times(vdd)
        alter("edge", edge)
        # Steps of a tenth of the input ramp and a twentieth of the output
        # edge; ngspice's own step control alone let 20 ps edges come out
        # 18 % slow.
        output = 1e-11 + 1.2e-8 * runs[0].load + 0.2 * ramp
        step = max(0.5e-12, min(T_STEP, ramp / 10, output / 20))
        lines.append("reset")
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        vectors = []
        for run in runs:
            vectors += [f"v(c{run.slot}_out)", f"i(vpwr{run.slot})"]
            if run.arc is not None:
                pin = run.arc.pin.lower()
                vectors += [f"v(c{run.slot}_{pin})", f"i(v{run.slot}_{pin})"]
        lines.append(f"wrdata {folder / f'b{number}.txt'} {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["echo EMTAL_CHARACTERISE_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def simulate(cells, corner, netlists, slots, runs, folder):
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    batches = batch(runs, slots)
    path = folder / "char.sp"
    path.write_text(deck(cells, corner, netlists, slots, batches, folder))
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    kit_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "EMTAL_CHARACTERISE_DONE" not in result.stdout:
        raise CharacteriseError(f"ngspice failed (exit {result.returncode}); see {folder / 'ngspice.log'}")
    check_mode(result.stdout + result.stderr, folder / "ngspice.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise CharacteriseError(f"ngspice reported '{line.strip()}'; see {folder / 'ngspice.log'}")
    return len(batches)


# ------------------------------------------------------------------------------
# Measurements of one run
# ------------------------------------------------------------------------------

def measure_run(run, cell, vdd, folder):
    """Delay, output slew, internal energy and input charge of an arc run."""
    slot = run.slot
    pin = run.arc.pin.lower()
    out, supply = f"v(c{slot}_out)", f"i(vpwr{slot})"
    source, current = f"v(c{slot}_{pin})", f"i(v{slot}_{pin})"
    wave = measure.read_wrdata(Path(folder) / f"b{run.batch}.txt", [out, supply, source, current])
    times = wave["time"]
    out_edge = run.arc.out_edge
    edge, _ = run.times(vdd)
    where = f"{cell.name} {run.arc.pin} {run.arc.edge} side {run.side} at {run.slew} ns, {run.load} pF"
    start = measure.interpolate(times, wave[out], edge, next(i for i, t in enumerate(times) if t >= edge))
    if (start > vdd / 2) != (out_edge == "fall") or min(start, vdd - start) > 0.1 * vdd:
        raise MeasureError(f"{where}: the output sits at {start:.3f} V before the edge, not at the other rail")
    try:
        delay = measure.delay(times, wave[source], wave[out], vdd, run.arc.edge, out_edge, edge)
        slew = measure.slew(times, wave[out], vdd, out_edge, edge)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    stop = times[-1]
    drawn = [-value for value in wave[supply]]
    leak = drawn[-1]
    charge = measure.integral(times, drawn, edge, stop) - leak * (stop - edge)
    energy = vdd * charge
    if out_edge == "rise":
        energy -= run.load * 1e-12 * vdd * vdd
    pin_charge = abs(measure.integral(times, wave[current], edge, stop))
    return {"delay": delay * 1e9, "slew": slew * 1e9, "energy": energy * 1e12,
            "capacitance": pin_charge / vdd * 1e12}


def leak_points(log):
    """Supply current and output level of each leakage state, from the
    EMTAL_LEAK lines that the deck echoes."""
    points = {}
    for line in Path(log).read_text().splitlines():
        if line.startswith("EMTAL_LEAK"):
            parts = line.split()
            try:
                batch, slot, current, level = int(parts[1]), int(parts[2]), float(parts[3]), float(parts[4])
            except (IndexError, ValueError):
                raise CharacteriseError(f"{log}: garbled leakage line '{line}'") from None
            points[(batch, slot)] = (current, level)
    return points


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Record:
    """One Liberty timing group: a pin, its when, and one table per output edge."""
    cell: int
    pin: str
    when: str
    arcs: list
    slews: list
    loads: list
    points: dict = field(default_factory=dict)    # (edge, slew, load) -> [side results]


def arc_runs_for(record, cells, points, start):
    runs = []
    for arc in record.arcs:
        for side in arc.sides:
            before = {**side, arc.pin: 0 if arc.edge == "rise" else 1}
            after = {**side, arc.pin: 1 if arc.edge == "rise" else 0}
            held = int(arc.out_edge == "fall")
            for slew, load in points:
                runs.append(Run(start + len(runs), record.cell, arc, side, slew, load,
                                before, after, level=held))
    return runs


def characterise(cells, corner, netlists, folder, bends=True):
    vdd = corner["vdd"]
    folder = Path(folder)
    records = []
    for index, cell in enumerate(cells):
        grouped = {}
        for arc in cell.arcs:
            grouped.setdefault((arc.pin, arc.when), []).append(arc)
        for (pin, when), arcs in grouped.items():
            records.append(Record(index, pin, when, arcs, list(TRANSITIONS), list(LOADS)))

    grid = [(slew, load) for slew in TRANSITIONS for load in LOADS]
    runs = []
    for record in records:
        runs += [(record, run) for run in arc_runs_for(record, cells, grid, len(runs))]
    leak_runs = []
    for index, cell in enumerate(cells):
        for when, _, state in cell.leakage:
            number = len(runs) + len(leak_runs)
            if cell.constants:
                level = 1
            elif cell.function:
                level = evaluate(cell.function, state)
            else:
                level = int(when.endswith("&Z"))
            leak_runs.append((when, Run(number, index, None, {}, 0.01, 0.0, dict(state),
                                        dict(state), level=level)))
    slots = slots_for(cells, [run for _, run in runs])
    simulate(cells, corner, netlists, slots, [run for _, run in runs] + [run for _, run in leak_runs],
             folder / "pass1")
    collect(runs, cells, vdd, folder / "pass1")
    if bends:
        refine(cells, corner, netlists, slots, records, folder)

    leakage = {}
    points = leak_points(folder / "pass1" / "ngspice.log")
    for when, run in leak_runs:
        cell = cells[run.cell]
        if (run.batch, run.slot) not in points:
            raise CharacteriseError(f"{cell.name}: ngspice printed no leakage for state {when}")
        current, level = points[(run.batch, run.slot)]
        if (level > vdd / 2) != bool(run.level):
            raise CharacteriseError(f"{cell.name}: the output sits at {level:.3f} V in state {when}")
        leakage.setdefault(run.cell, []).append({"when": when, "value": current * vdd * 1e9})
    return assemble(cells, corner, records, leakage)


def collect(runs, cells, vdd, folder):
    for record, run in runs:
        result = measure_run(run, cells[run.cell], vdd, folder)
        key = (run.arc.out_edge, run.slew, run.load)
        record.points.setdefault(key, []).append(result)


def refine(cells, corner, netlists, slots, records, folder):
    """Adds an index point wherever linear interpolation between two points
    of the slowest side state misses a fresh simulation by more than 4 %."""
    probes = []
    middle_slew, middle_load = TRANSITIONS[REFERENCE[0]], LOADS[REFERENCE[1]]
    for record in records:
        for arc in record.arcs:
            edge = arc.out_edge
            for axis, values in (("slew", TRANSITIONS), ("load", LOADS)):
                for low, high in zip(values, values[1:]):
                    at_low = (edge, low, middle_load) if axis == "slew" else (edge, middle_slew, low)
                    side = max(range(len(arc.sides)), key=lambda s: record.points[at_low][s]["delay"])
                    if axis == "slew":
                        slew, load = math.sqrt(low * high), middle_load
                    else:
                        slew, load = middle_slew, math.sqrt(low * high)
                    one = Arc(arc.pin, arc.edge, [arc.sides[side]], arc.when, arc.out_edge)
                    probe = Record(record.cell, arc.pin, arc.when, [one], [], [])
                    for run in arc_runs_for(probe, cells, [(slew, load)], len(probes)):
                        probes.append((record, axis, low, high, side, run))
    simulate(cells, corner, netlists, slots, [probe[-1] for probe in probes], folder / "bends")
    added = {}
    for record, axis, low, high, side, run in probes:
        got = measure_run(run, cells[run.cell], corner["vdd"], folder / "bends")["delay"]
        edge = run.arc.out_edge
        if axis == "slew":
            a = record.points[(edge, low, run.load)][side]["delay"]
            b = record.points[(edge, high, run.load)][side]["delay"]
            fraction = (run.slew - low) / (high - low)
        else:
            a = record.points[(edge, run.slew, low)][side]["delay"]
            b = record.points[(edge, run.slew, high)][side]["delay"]
            fraction = (run.load - low) / (high - low)
        error = abs(a + (b - a) * fraction - got)
        if error > BEND_LIMIT * abs(got) and error * 1e-9 > BEND_FLOOR:
            value = round(run.slew if axis == "slew" else run.load, 7)
            added.setdefault(id(record), (record, set(), set()))[1 if axis == "slew" else 2].add(value)
    extra = []
    for record, slews, loads in added.values():
        record.slews = sorted(set(record.slews) | slews)
        record.loads = sorted(set(record.loads) | loads)
        missing = [(s, l) for s in record.slews for l in record.loads
                   if (record.arcs[0].out_edge, s, l) not in record.points]
        extra += [(record, run) for run in arc_runs_for(record, cells, missing, len(extra))]
    if extra:
        simulate(cells, corner, netlists, slots, [run for _, run in extra], folder / "extra")
        collect(extra, cells, corner["vdd"], folder / "extra")


def assemble(cells, corner, records, leakage):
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
                picks = [[pick(record.points.get((edge, s, l)), cell, arc, s, l) for l in record.loads]
                         for s in record.slews]
                item[f"cell_{edge}"] = [[p["delay"] for p in row] for row in picks]
                item[f"{edge}_transition"] = [[p["slew"] for p in row] for row in picks]
                item[f"{edge}_power"] = [[p["energy"] for p in row] for row in picks]
                reference = record.points[(edge, TRANSITIONS[REFERENCE[0]], LOADS[REFERENCE[1]])]
                capacitance = measure.worst(p["capacitance"] for p in reference)
                entry["capacitance"].setdefault(record.pin, {})[arc.edge] = capacitance
            entry["arcs"].append(item)
        for pin in cell.inputs:
            if set(entry["capacitance"].get(pin, {})) != {"rise", "fall"}:
                raise CharacteriseError(f"{cell.name}: pin {pin} has no capacitance for both edges")
        out["cells"].append(entry)
    return out


def pick(results, cell, arc, slew, load):
    """The slowest side state at one point, with its own slew and energy."""
    if not results or len(results) != len(arc.sides):
        raise CharacteriseError(f"{cell.name} {arc.pin} {arc.edge}: {len(results or [])} results "
                                f"for {len(arc.sides)} side states at {slew} ns, {load} pF")
    slowest = measure.worst(r["delay"] for r in results)
    chosen = next(r for r in results if r["delay"] == slowest)
    return {"delay": slowest, "slew": measure.worst(r["slew"] for r in results),
            "energy": chosen["energy"]}


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

def device_count(netlist):
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in ("X", "M"))


def split(cells, weights, count):
    """Cells in at most count groups of about equal work, the heaviest first
    into the lightest group, each group in the order of the cell list."""
    if count < 1:
        raise CharacteriseError(f"{count} workers a corner")
    groups = [[] for _ in range(min(count, len(cells)))]
    loads = [0] * len(groups)
    for index in sorted(range(len(cells)), key=lambda i: (-weights[i], i)):
        lightest = loads.index(min(loads))
        groups[lightest].append(index)
        loads[lightest] += weights[index]
    return [[cells[i] for i in sorted(group)] for group in groups if group]


def work(cell, netlist):
    """Arc runs of one table point times the devices that each run simulates."""
    runs = sum(len(arc.sides) for arc in cell.arcs) + 1
    return runs * max(1, device_count(netlist))


def merge(parts, cells):
    """One characterisation from the results of the workers, in cell order."""
    found = {}
    for part in parts:
        for entry in part["cells"]:
            if entry["name"] in found:
                raise CharacteriseError(f"{entry['name']} came from two workers")
            found[entry["name"]] = entry
    missing = [cell.name for cell in cells if cell.name not in found]
    if missing:
        raise CharacteriseError(f"no worker characterised {', '.join(missing)}")
    return {**parts[0], "cells": [found[cell.name] for cell in cells]}


def characterise_parallel(cells, corner, netlists, folder, jobs):
    """Each group of cells in its own process and run folder, one ngspice
    session of one thread each."""
    paths = dict(zip((cell.name for cell in cells), netlists))
    groups = split(cells, [work(cell, paths[cell.name]) for cell in cells], jobs)
    if len(groups) == 1:
        return characterise(cells, corner, netlists, folder)
    with concurrent.futures.ProcessPoolExecutor(len(groups)) as pool:
        futures = [pool.submit(characterise, group, corner, [paths[cell.name] for cell in group],
                               Path(folder) / f"part{index}")
                   for index, group in enumerate(groups)]
        parts = [future.result() for future in futures]
    return merge(parts, cells)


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
    parser.add_argument("--jobs", type=int, default=1, help="workers for this corner")
    args = parser.parse_args(argv)

    known = corners(args.limits)
    if args.corner not in known:
        sys.exit(f"unknown corner {args.corner}; {args.limits} has {', '.join(known)}")
    corner = known[args.corner]
    cells = core_cells()
    if args.cells:
        cells = [cell for cell in cells if cell.name in args.cells]
    netlists = []
    for cell in cells:
        path = Path(args.extracted) / f"{cell.name}.spice"
        cell.ports = subckt_ports(path, cell.name)
        cell.area = area(cell.name)
        netlists.append(path)
    folder = Path(args.build) / corner["name"]
    started = time.monotonic()
    try:
        if folder.exists():
            shutil.rmtree(folder)
        data = characterise_parallel(cells, corner, netlists, folder, args.jobs)
        if not args.cells:
            data["cells"] += [physical(name) for name in PHYSICAL]
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"characterisation failed: {error}")
    out = Path(args.out or Path(args.build) / f"{corner['name']}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    simulations = sum(len(re.findall(r"^tran ", path.read_text(), re.M)) for path in folder.rglob("char.sp"))
    print(f"characterised {len(cells)} cells at {corner['name']} into {out}: "
          f"{simulations} simulations in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
