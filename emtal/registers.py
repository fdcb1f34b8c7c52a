# ==============================================================================
# registers.py : register paths of a routed block and their nets
# ==============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .block import BlockError, macro_sizes
from .characterise import CharacteriseError, subckt_ports
from .files import write_whole
from .netlist import NetlistError, devices

# register: prefix of its output ports in the block
REGISTERS = {"ncl_register": "ncl_", "mtncl_register": "mt_"}
POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class PathError(ValueError):
    pass


@dataclass
class Instance:
    name:   str
    master: str
    pins:   dict                # pin: net, None where the pin is left open


@dataclass
class Block:
    name:      str
    inputs:    list
    outputs:   list
    instances: dict


@dataclass
class RegisterPath:
    name:    str
    cells:   list               # Instance, in the order found
    inputs:  list               # nets that the walk stopped at
    outputs: list               # the register's output ports
    nets:    list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Routed Verilog
# ------------------------------------------------------------------------------

IDENTIFIER  = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET         = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?)"
PIN         = rf"\.\s*[A-Za-z_]\w*\s*\(\s*(?:{NET})?\s*\)"
CONNECTION  = re.compile(rf"\.\s*([A-Za-z_]\w*)\s*\(\s*({NET})?\s*\)")
CONNECTIONS = re.compile(rf"\s*(?:{PIN}(?:\s*,\s*{PIN})*)?\s*", re.S)
INSTANCE    = re.compile(rf"^([A-Za-z_]\w*)\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
DECLARE     = re.compile(r"^(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(.*)$", re.S)


def plain(name):
    """An identifier as the tools print it elsewhere: no escape, no space."""
    name = re.sub(r"\s+", "", name)
    return name[1:] if name.startswith("\\") else name


def read_routed(path, top=None):
    """Ports and instances of the routed top module, with every pin's net."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no routed netlist")
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S))
    modules = re.findall(r"\bmodule\s+([A-Za-z_]\w*)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise PathError(f"{path}: no module")
    if top is None and len(modules) != 1:
        raise PathError(f"{path}: {len(modules)} modules; name the top one")
    chosen = [module for module in modules if top is None or module[0] == top]
    if not chosen:
        raise PathError(f"{path}: no module {top}")
    name, _, body = chosen[0]
    if re.search(r"\bendmodule\b", body) or body.count("(") != body.count(")"):
        raise PathError(f"{path}: module {name} is not closed")

    block = Block(name, [], [], {})
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"^(wire|supply0|supply1)\b", statement):
            continue
        if statement.startswith("assign"):
            raise PathError(f"{path}: module {name} joins nets by assign ({statement[:60]}), which the walk "
                            "does not follow")
        declared = DECLARE.match(statement)
        if declared:
            kind, high, low, names = declared.groups()
            for each in names.split(","):
                each = plain(each)
                if not re.fullmatch(r"[A-Za-z_][\w$]*", each):
                    raise PathError(f"{path}: declaration not understood: {statement[:80]}")
                if high is None:
                    bits = [each]
                else:
                    step = -1 if int(high) >= int(low) else 1
                    bits = [f"{each}[{bit}]" for bit in range(int(high), int(low) + step, step)]
                if kind == "input":
                    block.inputs += bits
                elif kind == "output":
                    block.outputs += bits
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise PathError(f"{path}: statement not understood: {statement[:80]}")
        master, instance, wiring = found.groups()
        instance = plain(instance)
        pins = {}
        if not CONNECTIONS.fullmatch(wiring):
            raise PathError(f"{path}: {instance}: connection not understood: {' '.join(wiring.split())[:60]}")
        for pin, net in CONNECTION.findall(wiring):
            pins[pin] = plain(net) if net else None
        if instance in block.instances:
            raise PathError(f"{path}: instance {instance} appears twice")
        block.instances[instance] = Instance(instance, master, pins)
    if not block.instances:
        raise PathError(f"{path}: module {name} holds no instance")
    return block


# ------------------------------------------------------------------------------
# Cell pins
# ------------------------------------------------------------------------------

def pin_directions(lef_files):
    """Signal pins of each macro and their direction, from the LEF."""
    found = {}
    for path in lef_files:
        text = Path(path).read_text()
        for macro, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
            pins = {}
            for pin, inside in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", body, re.M | re.S):
                use = re.search(r"\bUSE (\w+)", inside)
                if use and use.group(1) in ("POWER", "GROUND"):
                    continue
                direction = re.search(r"\bDIRECTION (\w+)", inside)
                if not direction:
                    raise PathError(f"{path}: {macro} pin {pin} has no DIRECTION")
                pins[pin] = direction.group(1)
            found[macro] = pins
    if not found:
        raise PathError("no MACRO in the LEF files")
    return found


def lef_files(folder):
    files = sorted(p for p in Path(folder).glob("emtal_*.lef") if p.name != "emtal_site.lef")
    if not files:
        raise PathError(f"{folder}: no cell LEF")
    return files


# ------------------------------------------------------------------------------
# Path walk
# ------------------------------------------------------------------------------

def connections(block, directions):
    """Driver and loads of every net, from the pin directions."""
    drivers, loads = {}, {}
    for instance in block.instances.values():
        if instance.master not in directions:
            raise PathError(f"{instance.name} is a {instance.master}, which no LEF holds")
        pins = directions[instance.master]
        for pin, net in instance.pins.items():
            if pin not in pins:
                raise PathError(f"{instance.name}: {instance.master} has no signal pin {pin}")
            if net is None:
                continue
            if pins[pin] == "OUTPUT":
                if net in drivers:
                    raise PathError(f"net {net} has two drivers: {drivers[net][0].name} and {instance.name}")
                drivers[net] = (instance, pin)
            else:
                loads.setdefault(net, []).append((instance, pin))
    return drivers, loads


def trace(block, directions, name, prefix):
    """The cells of one register. A cell joins the path when its output drives
    one of the register's output ports (the block's outputs named with the
    prefix) or an input of a cell already on the path. The walk stops at the
    block's input ports and at its other output ports (the product rails),
    which the bench drives from ideal sources."""
    starts = [port for port in block.outputs if port.startswith(prefix)]
    if not starts:
        raise PathError(f"{block.name} has no output port named {prefix}*, so {name} has no path")
    drivers, loads = connections(block, directions)
    stops = set(block.inputs) | (set(block.outputs) - set(starts))

    cells, seen, inputs, queue = [], set(), [], list(starts)
    while queue:
        net = queue.pop(0)
        if net in stops:
            if net not in inputs:
                inputs.append(net)
            continue
        if net not in drivers:
            raise PathError(f"{name}: net {net} has no driver in {block.name}")
        instance, _ = drivers[net]
        if instance.name in seen:
            continue
        seen.add(instance.name)
        cells.append(instance)
        for pin, each in instance.pins.items():
            if each is not None and directions[instance.master][pin] != "OUTPUT":
                queue.append(each)

    nets = []
    for instance in cells:
        for pin, net in instance.pins.items():
            if net is None or net in nets:
                continue
            nets.append(net)
            if net in inputs:
                continue
            outside = [f"{load.name}.{load_pin}" for load, load_pin in loads.get(net, []) if load.name not in seen]
            if outside:
                raise PathError(f"{name}: net {net} also drives {', '.join(outside)}, which is outside the path")
    return RegisterPath(name, cells, sorted(inputs), starts, nets)


# ------------------------------------------------------------------------------
# Extracted capacitance
# ------------------------------------------------------------------------------

def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance of every net of a SPEF file, in farads."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no SPEF file (run make blocks)")
    unit, names, caps = None, {}, {}
    in_map = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise PathError(f"{path}:{number}: unit not understood: '{line.strip()}'")
            try:
                unit = float(words[1]) * UNITS[words[2].upper()]
            except ValueError:
                raise PathError(f"{path}:{number}: unit not understood: '{line.strip()}'") from None
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2:
                raise PathError(f"{path}:{number}: name map entry not understood: '{line.strip()}'")
            names[words[0]] = unescape(words[1])
        elif words[0] == "*D_NET":
            in_map = False
            if unit is None:
                raise PathError(f"{path}:{number}: *D_NET before *C_UNIT")
            if len(words) != 3:
                raise PathError(f"{path}:{number}: *D_NET line not understood: '{line.strip()}'")
            net = names.get(words[1]) if words[1].startswith("*") else unescape(words[1])
            if net is None:
                raise PathError(f"{path}:{number}: {words[1]} is not in the name map")
            try:
                value = float(words[2]) * unit
            except ValueError:
                raise PathError(f"{path}:{number}: capacitance '{words[2]}' is not a number") from None
            if not value >= 0:
                raise PathError(f"{path}:{number}: net {net} has capacitance {words[2]}")
            caps[net] = value
        elif words[0].startswith("*") and words[0] not in ("*CONN", "*CAP", "*RES", "*END", "*P", "*I", "*N"):
            in_map = False
    if unit is None:
        raise PathError(f"{path}: no *C_UNIT")
    if not caps:
        raise PathError(f"{path}: no *D_NET")
    return caps


def path_caps(path, caps):
    """The extracted capacitance of each net of a path. A net that the
    extraction does not name stops the script with its name."""
    found = {}
    for net in path.nets:
        if net not in caps:
            raise PathError(f"{path.name}: net {net} is not in the extraction")
        found[net] = caps[net]
    return found


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def node(net):
    """A net's name as an ngspice node."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_").lower()


def subckt(path, caps, ports_of):
    """The path as a subcircuit: its cells with their routed pins, and a
    capacitor to ground on every net."""
    nodes = {}
    for net in path.nets:
        name = node(net)
        if name in nodes.values() or name in ("vpwr", "vgnd"):
            raise PathError(f"{path.name}: nets {net} and {[n for n, m in nodes.items() if m == name] or name} "
                            f"share the node name {name}")
        nodes[net] = name
    ports = [nodes[net] for net in path.inputs + path.outputs] + ["vpwr", "vgnd"]
    lines = [f".subckt {path.name} {' '.join(ports)}"]
    for instance in path.cells:
        connected = []
        for pin in ports_of(instance.master):
            if pin in POWER:
                connected.append("vpwr")
            elif pin in GROUND:
                connected.append("vgnd")
            elif instance.pins.get(pin):
                connected.append(nodes[instance.pins[pin]])
            else:
                connected.append(node(f"{instance.name}_{pin}_open"))
        lines.append(f"x{node(instance.name)} {' '.join(connected)} {instance.master}")
    for net in path.nets:
        lines.append(f"c{nodes[net]} {nodes[net]} 0 {caps[net] * 1e15:.6g}f")
    lines.append(f".ends {path.name}")
    return lines, nodes


# ------------------------------------------------------------------------------
# Build step
# ------------------------------------------------------------------------------

def build(routed, spef, lef_dir="lef", cells_dir="cells"):
    """Both register paths with their cells, figures and net capacitance."""
    block = read_routed(routed)
    files = lef_files(lef_dir)
    directions = pin_directions(files)
    try:
        sizes = macro_sizes(files)
    except BlockError as error:
        raise PathError(str(error)) from None
    caps = read_spef(spef)

    def ports_of(master):
        try:
            return subckt_ports(Path(cells_dir) / f"{master}.spice", master)
        except CharacteriseError as error:
            raise PathError(str(error)) from None

    paths = {}
    for name, prefix in REGISTERS.items():
        path = trace(block, directions, name, prefix)
        net_caps = path_caps(path, caps)
        lines, nodes = subckt(path, net_caps, ports_of)
        counts = {}
        for instance in path.cells:
            counts[instance.master] = counts.get(instance.master, 0) + 1
        try:
            device_count = sum(devices(cells_dir, master) * count for master, count in counts.items())
        except NetlistError as error:
            raise PathError(str(error)) from None
        paths[name] = {
            "cells":   [{"name": c.name, "master": c.master, "pins": c.pins} for c in path.cells],
            "counts":  dict(sorted(counts.items())),
            "gates":   len(path.cells),
            "area":    round(sum(sizes[c.master][0] * sizes[c.master][1] for c in path.cells), 6),
            "devices": device_count,
            "inputs":  path.inputs,
            "outputs": path.outputs,
            "nodes":   nodes,
            "caps":    {net: net_caps[net] for net in path.nets},
            "ports":   {master: ports_of(master) for master in counts},
            "spice":   lines,
        }
    return block.name, paths


def paths_text(block, paths, routed, spef, name="register_paths.sp"):
    lines = [
        "* ==============================================================================",
        f"* {name} : register paths of {block} with routed net capacitance",
        "* ==============================================================================",
        f"* Generated by emtal/registers.py from {routed} and {spef}.",
        "* Each capacitor is the net's total capacitance in the extraction (wire to",
        "* ground and coupling); the cells' own pins come from their netlists.",
        "",
    ]
    for register, path in paths.items():
        lines += [
            "* ------------------------------------------------------------------------------",
            f"* {register}: {path['gates']} cells, {path['area']:.4f} um2, {path['devices']} devices",
            "* ------------------------------------------------------------------------------",
        ]
        for master, ports in path["ports"].items():
            lines.append(f"* ports {master} {' '.join(ports)}")
        for net, value in path["caps"].items():
            lines.append(f"* net {path['nodes'][net]} {net} {value * 1e15:.6g}f")
        lines += path["spice"] + [""]
    return "\n".join(lines)


def summary(paths):
    lines = [f"{'path':<16}{'cells':>6}{'area um2':>11}{'devices':>9}{'net C fF':>10}  cells by master"]
    for name, path in paths.items():
        counts = ", ".join(f"{count} {master}" for master, count in path["counts"].items())
        lines.append(f"{name:<16}{path['gates']:>6}{path['area']:>11.4f}{path['devices']:>9}"
                     f"{sum(path['caps'].values()) * 1e15:>10.3f}  {counts}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.registers",
                                     description="Register paths of the routed mult4 with their net capacitance.")
    parser.add_argument("routed", help="routed Verilog netlist")
    parser.add_argument("spef", help="SPEF of the routed block")
    parser.add_argument("--out", required=True, help="SPICE file to write; a .json of the same name goes beside it")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args(argv)
    try:
        block, paths = build(args.routed, args.spef, args.lef, args.cells)
    except PathError as error:
        print(f"registers: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    write_whole(out, paths_text(block, paths, args.routed, args.spef, out.name))
    record = {name: {key: value for key, value in path.items() if key != "spice"} for name, path in paths.items()}
    write_whole(out.with_suffix(".json"), json.dumps({"block": block, "routed": str(args.routed),
                                                      "spef": str(args.spef), "paths": record}, indent=1) + "\n")
    print("\n".join(summary(paths)))
    print(f"wrote {out} and {out.with_suffix('.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
