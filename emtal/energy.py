# ==============================================================================
# energy.py : register energy per DATA and NULL cycle
# ==============================================================================

import argparse
import heapq
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import measure
from .characterise import SET_RULES, CharacteriseError, corners, evaluate, kit_spiceinit, models
from .files import write_whole
from .measure import MeasureError

PATHS     = Path("build/mult4/register_paths.sp")
RECORD    = Path("build/mult4/register_paths.json")
LIMITS    = Path("signoff/emtal.limits.toml")
EXTRACTED = Path("build/extracted")

EDGE      = 50e-12          # s, input transition from 20 to 80 %
RAMP      = EDGE / 0.6      # s, the whole straight ramp
LEAD      = 1e-9            # s, NULL state before the DATA wave
GAP       = 3e-9            # s, between the two moves of a wave
TAIL      = 7e-9            # s, after the second move of a wave
LEVEL     = 0.1             # share of VDD within which a node is at its rail
AGREEMENT = 0.25            # largest relative gap between the two methods

# The trapezoidal method stays. Its supply current rings from step to step, but
# the trapezoid integral of that current is exactly the charge that the method
# moved, and 5 ps steps land within 0.03 % of 1 ps steps. Gear damps the ringing
# and moved the energy by 0.4 % at 20 ps steps.
MAX_STEP  = 5e-12           # s


class EnergyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    """A cycle: the DATA wave at lead, the NULL wave after it, each with two
    moves gap apart and tail of settling after the second."""
    lead: float = LEAD
    gap:  float = GAP
    tail: float = TAIL

    @property
    def data(self):
        return self.lead, self.lead + self.gap

    @property
    def null_start(self):
        return self.lead + self.gap + self.tail

    @property
    def null(self):
        return self.null_start, self.null_start + self.gap

    @property
    def stop(self):
        return self.null_start + self.gap + self.tail

    def longer(self, factor):
        return replace(self, gap=self.gap * factor, tail=self.tail * factor)


@dataclass(frozen=True)
class Handshake:
    """How a register is driven. control is its ki or sleep input, at level
    null in the NULL state; first says what moves first in each wave."""
    short:   str
    control: str
    null:    int
    first:   str                # "rails" or "control"
    ko:      str
    output:  str                # output rail, from rail (t or f) and bit


HANDSHAKES = {
    "ncl_register":   Handshake("ncl", "ncl_ki", 0, "rails", "ncl_ko", "ncl_q_{rail}_{bit}"),
    "mtncl_register": Handshake("mt", "mt_sleep", 1, "control", "mt_ko", "mt_q_{rail}"),
}


@dataclass
class Register:
    name:      str
    handshake: Handshake
    ports:     list
    bits:      list             # product bits on the rails, lowest first
    masters:   dict = field(default_factory=dict)
    nodes:     dict = field(default_factory=dict)     # node: routed net, for the second method

    def rail(self, rail, bit):
        return f"p_{rail}_{bit}"

    def output(self, rail, bit):
        return self.handshake.output.format(rail=rail, bit=bit)

    def values(self):
        return list(range(2 ** len(self.bits)))

    def rails_of(self, value):
        """The input rail that each bit raises in the DATA wave."""
        return [self.rail("t" if value >> index & 1 else "f", bit) for index, bit in enumerate(self.bits)]


def read_paths(path):
    """The register subcircuits of the paths file, with their ports and the
    port order of every cell that they use."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no register paths file (make blocks writes it from the routed mult4)")
    text = path.read_text()
    found, masters = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["*", "ports"] and len(words) > 3:
            masters[words[2]] = words[3:]
        elif words[:1] == [".subckt"]:
            if len(words) < 4:
                raise EnergyError(f"{path}: '{line.strip()}' has no ports")
            found[words[1]] = words[2:]
    if text.count(".subckt") != text.count(".ends"):
        raise EnergyError(f"{path}: a .subckt is not closed")

    registers = {}
    for name, handshake in HANDSHAKES.items():
        if name not in found:
            raise EnergyError(f"{path}: no .subckt {name}")
        ports = found[name]
        bits = sorted({int(match.group(2)) for port in ports if (match := re.fullmatch(r"p_([tf])_(\d+)", port))})
        register = Register(name, handshake, ports, bits)
        if not bits:
            raise EnergyError(f"{path}: {name} has no product rail among its ports {' '.join(ports)}")
        expected = {handshake.control, handshake.ko, "vpwr", "vgnd"}
        for bit in bits:
            expected |= {register.rail(rail, bit) for rail in "tf"} | {register.output(rail, bit) for rail in "tf"}
        if set(ports) != expected or len(ports) != len(expected):
            raise EnergyError(f"{path}: {name} has the ports {' '.join(ports)}, where the bench drives and reads "
                              f"{' '.join(sorted(expected))}")
        block = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
        used = set(re.findall(r"^x\S+ .* (\S+)$", block, re.M))
        missing = sorted(used - set(masters))
        if missing:
            raise EnergyError(f"{path}: {name} uses {', '.join(missing)} with no '* ports' line")
        register.masters = {master: masters[master] for master in sorted(used)}
        if not re.search(r"^c\S+ \S+ 0 \S+$", block, re.M):
            raise EnergyError(f"{path}: {name} has no routed net capacitance")
        registers[name] = register
    return registers


def pwl(moves, start):
    """Points of an ideal source that starts at level start (0 or 1) and
    toggles at each move time."""
    level = start
    points = [f"0 {'{vdd}' if level else 0}"]
    for time in moves:
        points.append(f"{time * 1e9:.4f}n {'{vdd}' if level else 0}")
        level = 1 - level
        points.append(f"{(time + RAMP) * 1e9:.4f}n {'{vdd}' if level else 0}")
    return " ".join(points)


def copies(registers):
    """Every register at every DATA value, each as its own instance."""
    return [(register, value, f"{register.handshake.short}{value}")
            for register in registers.values() for value in register.values()]


def wave_moves(register, schedule):
    """Times at which the rails and the control move, DATA wave then NULL."""
    data, null = schedule.data, schedule.null
    if register.handshake.first == "rails":
        return (data[0], null[0]), (data[1], null[1])
    return (data[1], null[1]), (data[0], null[0])


def probes(register, copy):
    """Supply current and the output nodes of one copy."""
    return [f"i(vpwr_{copy})"] + [f"v({copy}_{port})" for port in register.ports
                                  if port in outputs_of(register)]


def outputs_of(register):
    return [register.output(rail, bit) for bit in register.bits for rail in "tf"] + [register.handshake.ko]


def deck(register, value, copy, header, netlist, paths, schedule, wave_file, title):
    """One register at one DATA value on its own supply source, from the
    NULL operating point through a DATA and a NULL wave."""
    handshake = register.handshake
    rail_moves, control_moves = wave_moves(register, schedule)
    raised = register.rails_of(value)
    lines = [
        title,
        "* ==============================================================================",
        f"* energy.sp : {register.name} at DATA value {value}; generated by emtal/energy.py",
        "* ==============================================================================",
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {paths}",
        "",
        "* ------------------------------------------------------------------------------",
        "* Supplies, stimulus and path",
        "* ------------------------------------------------------------------------------",
        "VGND vgnd 0 0",
        f"VPWR_{copy} vpwr_{copy} 0 {{vdd}}",
    ]
    nodes = []
    for port in register.ports:
        node = f"{copy}_{port}"
        if port == "vpwr":
            node = f"vpwr_{copy}"
        elif port == "vgnd":
            node = "vgnd"
        elif port == handshake.control:
            lines.append(f"V{copy}_{port} {node} 0 pwl({pwl(control_moves, handshake.null)})")
        elif port in raised:
            lines.append(f"V{copy}_{port} {node} 0 pwl({pwl(rail_moves, 0)})")
        elif port not in outputs_of(register):
            lines.append(f"V{copy}_{port} {node} 0 0")
        nodes.append(node)
    lines += [
        f"X{copy} {' '.join(nodes)} {register.name}",
        "",
        "* ------------------------------------------------------------------------------",
        "* Cycle from the NULL operating point",
        "* ------------------------------------------------------------------------------",
        f".save {' '.join(probes(register, copy))}",
        f".tran 1p {schedule.stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {wave_file} {' '.join(probes(register, copy))}",
        "echo EMTAL_ENERGY_DONE",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclass
class Cycle:
    register: str
    value:    int
    data:     float             # J
    null:     float             # J
    leak:     float             # W, in the NULL state

    @property
    def total(self):
        return self.data + self.null


def level_at(times, values, t):
    index = next((i for i, each in enumerate(times) if each >= t), None)
    if index is None:
        raise MeasureError(f"{t:.4g} s is after the end of the run")
    if index == 0:
        return values[0]
    return measure.interpolate(times, values, t, index)


def check_levels(register, value, copy, wave, vdd, schedule):
    """The register holds its NULL state at the start and the end, and the
    DATA value before the NULL wave."""
    times = wave["time"]
    handshake = register.handshake
    null = {register.output(rail, bit): 0 for bit in register.bits for rail in "tf"} | {handshake.ko: 1}
    data = dict(null) | {handshake.ko: 0}
    for index, bit in enumerate(register.bits):
        data[register.output("t" if value >> index & 1 else "f", bit)] = 1
    for moment, when, expected in (("the start", 0.0, null), ("the end of the DATA half", schedule.null_start, data),
                                   ("the end", times[-1], null)):
        for port, level in expected.items():
            volts = level_at(times, wave[f"v({copy}_{port})"], when)
            if abs(volts - level * vdd) > LEVEL * vdd:
                raise EnergyError(f"{register.name} at DATA value {value}: {port} is at {volts:.3f} V at {moment}, "
                                  f"not at {'VDD' if level else '0 V'}")


def cycle(register, value, copy, wave_path, vdd, schedule):
    """Energy of each half of one copy's cycle, from its supply current."""
    try:
        wave = measure.read_wrdata(wave_path, probes(register, copy))
        times = wave["time"]
        if times[-1] < schedule.stop * (1 - 1e-6):
            raise EnergyError(f"{wave_path}: the run ends at {times[-1]:.4g} s, before the cycle ends at "
                              f"{schedule.stop:.4g} s")
        check_levels(register, value, copy, wave, vdd, schedule)
        drawn = [-each for each in wave[f"i(vpwr_{copy})"]]
        data = vdd * measure.integral(times, drawn, 0.0, schedule.null_start)
        null = vdd * measure.integral(times, drawn, schedule.null_start, schedule.stop)
    except MeasureError as error:
        raise EnergyError(str(error)) from None
    return Cycle(register.name, value, data, null, vdd * drawn[0])


def largest(cycles_):
    """The cycle of the largest total energy; the first of equal ones."""
    if not cycles_:
        raise EnergyError("no cycle to pick the largest from")
    for each in cycles_:
        if not math.isfinite(each.total):
            raise EnergyError(f"{each.register} at DATA value {each.value}: energy is not a number")
    best = cycles_[0]
    for each in cycles_[1:]:
        if each.total > best.total:
            best = each
    return best


def figures(found):
    """Mean over every DATA value, and the largest, of each register."""
    values = {}
    for name, each in found.items():
        if not each:
            raise EnergyError(f"{name}: no DATA value was measured")
        bad = [c for c in each if not all(map(math.isfinite, (c.data, c.null, c.leak)))]
        if bad:
            raise EnergyError(f"{name} at DATA value {bad[0].value}: energy is not a number")
        count = len(each)
        values[f"{name}_fj"] = sum(c.total for c in each) / count * 1e15
        values[f"{name}_max_fj"] = largest(each).total * 1e15
        values[f"{name}_data_fj"] = sum(c.data for c in each) / count * 1e15
        values[f"{name}_null_fj"] = sum(c.null for c in each) / count * 1e15
        values[f"{name}_leak_pw"] = sum(c.leak for c in each) / count * 1e12
    return values


def report_lines(found, values):
    lines = []
    for name, each in found.items():
        top = largest(each)
        for c in each:
            mark = " largest" if c is top else ""
            lines.append(f"cycle {name} value {c.value} data {c.data * 1e15:.4f} null {c.null * 1e15:.4f} "
                         f"total {c.total * 1e15:.4f} fJ leak {c.leak * 1e12:.4f} pW{mark}")
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_cells(registers, netlist):
    """Every cell of the paths is in the netlist, with the port order that
    the paths file was written with."""
    path = Path(netlist)
    if not path.is_file():
        raise EnergyError(f"{path}: no cell netlist")
    defined = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.setdefault(words[1], words[2:])
    for register in registers.values():
        for master, ports in register.masters.items():
            if master not in defined:
                raise EnergyError(f"{path}: no .subckt {master}, which {register.name} uses")
            if defined[master] != ports:
                raise EnergyError(f"{path}: {master} has the ports {' '.join(defined[master])}, where the paths "
                                  f"file has {' '.join(ports)}")


def run(paths, header, netlist, vdd, folder, schedule=Schedule(), title="EMTAL register energy"):
    """Every register at every DATA value, each copy a single-thread ngspice
    run in its own folder, all at once; the cycles that they measured."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    registers = read_paths(paths)
    check_cells(registers, netlist)
    if not Path(header).is_file():
        raise EnergyError(f"{header}: no model header")
    if shutil.which("ngspice") is None:
        raise EnergyError("ngspice is not on PATH")

    started = []
    for register, value, copy in copies(registers):
        place = folder / copy
        place.mkdir(exist_ok=True)
        wave = place / "energy.txt"
        wave.unlink(missing_ok=True)
        (place / "energy.sp").write_text(deck(register, value, copy, Path(header).resolve(),
                                              Path(netlist).resolve(), Path(paths).resolve(), schedule, wave,
                                              f"{title}, {register.name} at DATA value {value}"))
        if "SPICE_USERINIT_DIR" not in os.environ:
            try:
                kit_spiceinit(place)
            except CharacteriseError as error:
                raise EnergyError(str(error)) from None
        log = open(place / "ngspice.log", "w")
        started.append((register, value, copy, place, log,
                        subprocess.Popen(["ngspice", "-b", "energy.sp"], cwd=place, stdout=log,
                                         stderr=subprocess.STDOUT, text=True)))

    found = {}
    for register, value, copy, place, log, process in started:
        process.wait()
        log.close()
    for register, value, copy, place, log, process in started:
        log = place / "ngspice.log"
        output = log.read_text()
        if process.returncode != 0 or "EMTAL_ENERGY_DONE" not in output:
            raise EnergyError(f"ngspice failed (exit {process.returncode}); see {log}")
        if "Compatibility modes selected: hs a" not in output:
            raise EnergyError(f"ngspice did not take the kit's hsa mode; see {log}")
        for line in output.splitlines():
            if re.search(r"\berror\b|timestep too small", line, re.I):
                raise EnergyError(f"ngspice reported '{line.strip()}'; see {log}")
        found.setdefault(register.name, []).append(cycle(register, value, copy, place / "energy.txt", vdd, schedule))
    return found


def own_header(corner, folder):
    """Models, temperature and VDD of a corner, for runs outside sign-off."""
    try:
        lines = [f".lib {models()} {corner['process']}", f".temp {corner['temp']:g}",
                 f".param vdd = {corner['vdd']:g}"]
    except CharacteriseError as error:
        raise EnergyError(str(error)) from None
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def own_netlist(registers, folder, extracted=EXTRACTED):
    """The extracted netlists of the cells that the paths use, as signoff
    extract writes them."""
    texts = []
    for master in sorted({m for register in registers.values() for m in register.masters}):
        path = Path(extracted) / f"{master}.spice"
        if not path.is_file():
            raise EnergyError(f"{path} is missing (run make extract)")
        texts.append(path.read_text())
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def corner_of(name, limits=LIMITS):
    try:
        found = corners(limits)
    except (CharacteriseError, OSError) as error:
        raise EnergyError(str(error)) from None
    if name not in found:
        raise EnergyError(f"{limits}: no corner {name}")
    return found[name]


def run_corner(name, folder, paths=PATHS, schedule=Schedule(), limits=LIMITS, extracted=EXTRACTED):
    """The bench outside sign-off, on the extracted netlists."""
    corner = corner_of(name, limits)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    registers = read_paths(paths)
    return run(paths, own_header(corner, folder), own_netlist(registers, folder, extracted), corner["vdd"], folder,
               schedule, f"EMTAL register energy at {name}")


# ------------------------------------------------------------------------------
# Second method: C VDD^2 of the switched nets and the Liberty internal energy
# ------------------------------------------------------------------------------

@dataclass
class Table:
    slews: np.ndarray           # ns
    loads: np.ndarray           # pF
    values: np.ndarray

    def at(self, slew, load):
        """Bilinear in both indices, straight on past the ends."""
        return float(np.dot(weights(self.slews, slew), self.values @ weights(self.loads, load)))


def weights(axis, x):
    if len(axis) == 1:
        return np.array([1.0])
    index = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    share = (x - axis[index]) / (axis[index + 1] - axis[index])
    found = np.zeros(len(axis))
    found[index], found[index + 1] = 1 - share, share
    return found


@dataclass
class LibertyCell:
    name:     str
    inputs:   dict              # pin: capacitance in pF
    outputs:  dict              # pin: function, or None for a threshold gate
    timing:   list              # (related, when, output, edge, delay, transition)
    power:    list              # (related, when, output, edge, energy)
    leakage:  float             # nW
    edges:    dict = field(default_factory=dict)    # pin: {rise, fall: capacitance in pF}


def text(value):
    return str(value).strip().strip('"')


def read_table(group, where):
    try:
        return Table(np.asarray(group.get_array("index_1"), float).ravel(),
                     np.asarray(group.get_array("index_2"), float).ravel(),
                     np.asarray(group.get_array("values"), float))
    except (KeyError, ValueError, TypeError) as error:
        raise EnergyError(f"{where}: table not understood ({error})") from None


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise EnergyError(f"{path}: not read as Liberty ({str(error).splitlines()[0][:80]})") from None
    cells = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        where = f"{path}: {name}"
        inputs, outputs, timing, power, edges = {}, {}, [], [], {}
        for pin in group.get_groups("pin"):
            pin_name = text(pin.args[0])
            direction = text(pin.get("direction", ""))
            if direction == "input":
                if pin.get("capacitance") is None:
                    raise EnergyError(f"{where}: pin {pin_name} has no capacitance")
                inputs[pin_name] = float(pin["capacitance"])
                edges[pin_name] = {edge: float(pin[f"{edge}_capacitance"]) for edge in ("rise", "fall")
                                   if pin.get(f"{edge}_capacitance") is not None}
                continue
            if direction != "output":
                raise EnergyError(f"{where}: pin {pin_name} has direction '{direction}'")
            function = pin.get("function")
            outputs[pin_name] = text(function) if function is not None else None
            for arc in pin.get_groups("timing"):
                related, when = text(arc["related_pin"]), text(arc.get("when", "")) or None
                for edge in ("rise", "fall"):
                    delays, slews = arc.get_groups(f"cell_{edge}"), arc.get_groups(f"{edge}_transition")
                    if delays and slews:
                        timing.append((related, when, pin_name, edge, read_table(delays[0], where),
                                       read_table(slews[0], where)))
            for arc in pin.get_groups("internal_power"):
                related, when = text(arc["related_pin"]), text(arc.get("when", "")) or None
                for edge in ("rise", "fall"):
                    tables = arc.get_groups(f"{edge}_power")
                    if tables:
                        power.append((related, when, pin_name, edge, read_table(tables[0], where)))
        leak = group.get("cell_leakage_power")
        cells[name] = LibertyCell(name, inputs, outputs, timing, power, float(leak) if leak is not None else 0.0,
                                  edges)
    if not cells:
        raise EnergyError(f"{path}: no cell")
    return cells


def holds(when, state):
    return when is None or bool(evaluate(when, state))


def next_output(cell, pin, state, previous):
    """The output after an input change: the Liberty function, or the set,
    reset and hold of a threshold gate."""
    function = cell.outputs[pin]
    if function is not None:
        return evaluate(function, {name: state[name] for name in cell.inputs})
    if cell.name not in SET_RULES:
        raise EnergyError(f"{cell.name}: output {pin} has no function and is no known threshold gate")
    if evaluate(SET_RULES[cell.name], state):
        return 1
    if not any(state[name] for name in cell.inputs):
        return 0
    return previous


@dataclass
class Estimate:
    register: str
    value:    int
    data:     float = 0.0       # J
    null:     float = 0.0
    switching: float = 0.0
    internal: float = 0.0
    leakage:  float = 0.0
    arcs:     list = field(default_factory=list)

    @property
    def total(self):
        return self.data + self.null


def second_method(record, library, vdd, register, value, schedule=Schedule(), wire=True):
    """Energy of one cycle from C VDD^2 of every net that a path cell drives
    up (extracted capacitance, unless wire is False, plus the Liberty pin
    capacitance of its loads) and the Liberty internal energy of every arc
    that switches, in an event run of the path with the Liberty delays. The
    nets driven by the ideal sources are left out, as in the bench."""
    cells = {}
    for instance in record["cells"]:
        if instance["master"] not in library:
            raise EnergyError(f"{instance['master']} is not in the Liberty file")
        cells[instance["name"]] = (instance, library[instance["master"]])
    loads, drivers = {}, {}
    for name, (instance, cell) in cells.items():
        for pin, net in instance["pins"].items():
            if net is None:
                continue
            if pin in cell.inputs:
                loads.setdefault(net, []).append((name, pin))
            elif pin in cell.outputs:
                drivers[net] = (name, pin)
            else:
                raise EnergyError(f"{name}: pin {pin} of {cell.name} is not in the Liberty file")
    for net in record["caps"]:
        if net not in loads and net not in drivers:
            raise EnergyError(f"net {net} has no cell of the path on it")

    def capacitance(net):
        wire_cap = record["caps"][net] if wire else 0.0
        return wire_cap + sum(cells[name][1].inputs[pin] for name, pin in loads.get(net, [])) * 1e-12

    handshake = HANDSHAKES[register.name]
    nets = {net: 0 for net in record["caps"]}
    nets[register.nodes[handshake.control]] = handshake.null
    outputs = {name: {pin: 0 for pin in cell.outputs} for name, (_, cell) in cells.items()}

    def state_of(name):
        instance, cell = cells[name]
        return {pin: nets.get(instance["pins"].get(pin), 0) for pin in cell.inputs}

    # NULL state: settle the cells from their inputs with every output low
    for _ in range(len(cells) + 1):
        moved = False
        for name, (instance, cell) in cells.items():
            for pin in cell.outputs:
                value_ = next_output(cell, pin, state_of(name), outputs[name][pin])
                net = instance["pins"].get(pin)
                if value_ != outputs[name][pin]:
                    outputs[name][pin], moved = value_, True
                if net is not None:
                    nets[net] = value_
        if not moved:
            break
    else:
        raise EnergyError(f"{register.name}: the NULL state does not settle")

    estimate = Estimate(register.name, value)
    events = []
    rail_moves, control_moves = wave_moves(register, schedule)
    for rail in register.rails_of(value):
        for time, level in zip(rail_moves, (1, 0)):
            heapq.heappush(events, (time, len(events), register.nodes[rail], level, EDGE * 1e9))
    for time, level in zip(control_moves, (1 - handshake.null, handshake.null)):
        heapq.heappush(events, (time, len(events), register.nodes[handshake.control], level, EDGE * 1e9))

    count = 0
    while events:
        time, _, net, level, slew = heapq.heappop(events)
        count += 1
        if count > 10000:
            raise EnergyError(f"{register.name}: the event run does not settle")
        if nets[net] == level:
            continue
        nets[net] = level
        if net in drivers and level == 1:
            energy = capacitance(net) * vdd * vdd
            estimate.switching += energy
            add(estimate, time, schedule, energy)
        for name, pin in loads.get(net, []):
            instance, cell = cells[name]
            state = state_of(name)
            for out in cell.outputs:
                before = outputs[name][out]
                after = next_output(cell, out, state, before)
                if after == before:
                    continue
                outputs[name][out] = after
                edge = "rise" if after else "fall"
                out_net = instance["pins"].get(out)
                load = capacitance(out_net) * 1e12 if out_net is not None else 0.0
                side = {other: state[other] for other in cell.inputs if other != pin}
                arcs = [a for a in cell.timing if a[0] == pin and a[2] == out and a[3] == edge and holds(a[1], side)]
                if not arcs:
                    raise EnergyError(f"{cell.name}: no {edge} arc from {pin} with {side} in the Liberty file")
                delay, transition = arcs[0][4].at(slew, load), arcs[0][5].at(slew, load)
                tables = [a for a in cell.power if a[0] == pin and a[2] == out and a[3] == edge and holds(a[1], side)]
                if not tables:
                    raise EnergyError(f"{cell.name}: no {edge} internal energy from {pin} with {side}")
                energy = tables[0][4].at(slew, load) * 1e-12
                estimate.internal += energy
                add(estimate, time, schedule, energy)
                estimate.arcs.append((time, name, pin, out, edge, slew, load, energy))
                if out_net is not None:
                    heapq.heappush(events, (time + delay * 1e-9, len(events) + count, out_net, after, transition))

    leak = sum(cell.leakage for _, cell in cells.values()) * 1e-9
    estimate.leakage = leak * schedule.stop
    estimate.data += leak * schedule.null_start
    estimate.null += leak * (schedule.stop - schedule.null_start)
    return estimate


def add(estimate, time, schedule, energy):
    if time < schedule.null_start:
        estimate.data += energy
    else:
        estimate.null += energy


def agreement(estimate, measured):
    """Relative gap of the second method from the bench."""
    if not measured > 0 or not math.isfinite(measured):
        raise EnergyError(f"the bench's energy {measured:.4g} J is not a positive number")
    if not math.isfinite(estimate):
        raise EnergyError(f"the second method's energy {estimate:.4g} J is not a number")
    return estimate / measured - 1


def agrees(estimate, measured, limit=AGREEMENT):
    return abs(agreement(estimate, measured)) <= limit


def record_register(record, name):
    """A register of the paths record, with its nodes as the bench names them."""
    if name not in record.get("paths", {}):
        raise EnergyError(f"the paths record holds no {name}")
    path = record["paths"][name]
    register = Register(name, HANDSHAKES[name], [], [])
    register.nodes = {node: net for net, node in path["nodes"].items()}
    register.bits = sorted({int(m.group(1)) for node in register.nodes if (m := re.fullmatch(r"p_[tf]_(\d+)", node))})
    return path, register


def read_json(path, what):
    """A JSON file that an earlier step wrote, named by that step."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path} is missing; {what} writes it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise EnergyError(f"{path}: not JSON ({error})") from None


def read_record(path=RECORD):
    """The register paths record of make blocks."""
    return read_json(path, "make blocks")


CYCLE = re.compile(r"^cycle (\w+) value (\d+) data (\S+) null (\S+) total (\S+) fJ leak (\S+) pW( largest)?$")


def parse_cycles(text, where="the bench's output"):
    """The cycle lines that the bench prints, as Cycle records. A garbled
    cycle line, or none, is an error."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("cycle "):
            continue
        match = CYCLE.match(line.strip())
        if not match:
            raise EnergyError(f"{where}: garbled cycle line '{line.strip()}'")
        name, value, data, null, total, leak, _ = match.groups()
        try:
            data, null, total, leak = (float(each) for each in (data, null, total, leak))
        except ValueError:
            raise EnergyError(f"{where}: garbled cycle line '{line.strip()}'") from None
        if not all(map(math.isfinite, (data, null, total, leak))) or abs(data + null - total) > 1e-3 * abs(total):
            raise EnergyError(f"{where}: cycle line '{line.strip()}' does not add up")
        found.setdefault(name, []).append(Cycle(name, int(value), data * 1e-15, null * 1e-15, leak * 1e-12))
    if not found:
        raise EnergyError(f"{where}: no cycle line")
    return found


def second(record, liberty, vdd, measured):
    """The second method at every DATA value of each register beside the
    bench's cycles, with the two planted cases."""
    rows = []
    for name in HANDSHAKES:
        if name not in measured:
            raise EnergyError(f"the bench measured no {name}")
        path, register = record_register(record, name)
        bench = {c.value: c for c in measured[name]}
        for value in register.values():
            if value not in bench:
                raise EnergyError(f"the bench measured {name} at no DATA value {value}")
            estimate = second_method(path, liberty, vdd, register, value)
            bare = second_method(path, liberty, vdd, register, value, wire=False)
            doubled = second_method(path, liberty, 2 * vdd, register, value)
            rows.append({
                "register": name, "value": value, "largest": largest(measured[name]).value == value,
                "bench": [bench[value].data, bench[value].null, bench[value].total],
                "second": [estimate.data, estimate.null, estimate.total],
                "switching": estimate.switching, "internal": estimate.internal, "leakage": estimate.leakage,
                "agreement": agreement(estimate.total, bench[value].total),
                "without_wire": agreement(bare.total, bench[value].total),
                "vdd_doubled": agreement(doubled.total, bench[value].total),
            })
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def signoff_bench(paths):
    """The bench as signoff runs it: cells from $SIGNOFF_NETLIST, models from
    $SIGNOFF_HEADER, in $SIGNOFF_DIR."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise EnergyError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise EnergyError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}'") from None
    corner = os.environ.get("SIGNOFF_CORNER", "")
    return run(paths, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, os.environ["SIGNOFF_DIR"],
               title=f"EMTAL register energy at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.energy")
    parser.add_argument("what", choices=("bench", "run", "second"))
    parser.add_argument("--paths", default=str(PATHS))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--liberty", default="lib/emtal_tt_025C_1v80.lib")
    parser.add_argument("--cycles", help="the bench's output at tt, for second")
    parser.add_argument("--out", help="JSON of the second method")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--folder")
    parser.add_argument("--longer", type=float, default=1.0, help="factor on the settling times")
    args = parser.parse_args(argv)
    try:
        if args.what == "second":
            if not args.cycles or not Path(args.cycles).is_file():
                raise EnergyError(f"no bench output at tt ({args.cycles})")
            vdd = corner_of(args.corner)["vdd"]
            rows = second(read_record(args.record), read_liberty(args.liberty), vdd,
                          parse_cycles(Path(args.cycles).read_text(), args.cycles))
            for row in rows:
                print(f"{row['register']} value {row['value']}: bench {row['bench'][2] * 1e15:.2f} fJ, second "
                      f"{row['second'][2] * 1e15:.2f} fJ ({row['agreement'] * 100:+.1f} %), without wire "
                      f"{row['without_wire'] * 100:+.1f} %, VDD doubled {row['vdd_doubled'] * 100:+.1f} %")
            if args.out:
                write_whole(args.out, json.dumps({"corner": args.corner, "cycles": args.cycles,
                                                  "liberty": args.liberty, "rows": rows}, indent=1) + "\n")
            failed = [row for row in rows if row["largest"] and abs(row["agreement"]) > AGREEMENT]
            if failed:
                raise EnergyError(f"the second method misses the bench by more than {AGREEMENT:.0%} on "
                                  f"{', '.join(row['register'] for row in failed)}")
            return 0
        if args.what == "bench":
            found = signoff_bench(args.paths)
        else:
            folder = args.folder or f"build/energy/bench/{args.corner}"
            found = run_corner(args.corner, folder, args.paths, Schedule().longer(args.longer))
        print("\n".join(report_lines(found, figures(found))))
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
