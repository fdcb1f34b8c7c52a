# ==============================================================================
# dual_rail.py : Yosys gate JSON to a dual-rail netlist of core cells
# ==============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

GATES = {"$_AND_": "and", "$_OR_": "or", "$_XOR_": "xor", "$_NOT_": "not"}
MODES = ("weighted", "minterm")

FUNCTIONS = {
    "and": lambda a, b: a & b,
    "or":  lambda a, b: a | b,
    "xor": lambda a, b: a ^ b,
}

# cell, input pins, output pin
CELLS = {
    "th22":   ("emtal_th22_1",   ("A", "B"),      "Z"),
    "th23w2": ("emtal_th23w2_1", ("A", "B", "C"), "Z"),
    "nor2":   ("emtal_nor2_1",   ("A", "B"),      "Y"),
    "inv":    ("emtal_inv_1",    ("A",),          "Y"),
}


class DualRailError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module:    str
    ports:     list                                  # (name, direction, width)
    wires:     list = field(default_factory=list)
    instances: list = field(default_factory=list)
    assigns:   list = field(default_factory=list)    # (target, source)
    gates:     dict = field(default_factory=dict)    # gate kind: count


# ------------------------------------------------------------------------------
# Yosys JSON
# ------------------------------------------------------------------------------

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DualRailError(f"{path}: no such file; run flow/mult4.ys first")
    try:
        design = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DualRailError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict) or not design["modules"]:
        raise DualRailError(f"{path}: no 'modules' object, so it is not a Yosys JSON netlist")
    return design


# Yosys writes the top attribute as a string of binary digits.
def is_top(module):
    value = module.get("attributes", {}).get("top") if isinstance(module, dict) else None
    return value is not None and str(value).strip("0") != ""


def top_module(design, name=None):
    modules = design["modules"]
    if name is not None:
        if name not in modules:
            raise DualRailError(f"module {name} is not in the JSON (it holds {', '.join(sorted(modules))})")
        tops = [name]
    elif len(modules) == 1:
        tops = list(modules)
    else:
        tops = [key for key, module in modules.items() if is_top(module)]
    if len(tops) != 1:
        raise DualRailError(f"cannot tell the top module among {', '.join(sorted(modules))}; give --top")
    if not isinstance(modules[tops[0]], dict):
        raise DualRailError(f"module {tops[0]} is not a JSON object")
    return tops[0], modules[tops[0]]


def net_bits(owner, pin, bits):
    if not isinstance(bits, list) or not bits:
        raise DualRailError(f"{owner} pin {pin}: no connection bits")
    for bit in bits:
        if isinstance(bit, str):
            raise DualRailError(f"{owner} pin {pin} is tied to the constant '{bit}'; a dual-rail netlist has no "
                                "constant rails, so the RTL must be free of constants after Yosys")
        if not isinstance(bit, int):
            raise DualRailError(f"{owner} pin {pin}: garbled bit {bit!r}")
    return bits


def port_list(module_name, module):
    ports = module.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise DualRailError(f"module {module_name} has no ports")
    result = []
    for name, port in ports.items():
        direction = port.get("direction") if isinstance(port, dict) else None
        if direction not in ("input", "output"):
            raise DualRailError(f"port {name} of {module_name}: direction {direction!r} is not input or output")
        result.append((name, direction, net_bits(f"port {name}", "bits", port.get("bits"))))
    return result


def gate_list(module_name, module):
    cells = module.get("cells")
    if not isinstance(cells, dict):
        raise DualRailError(f"module {module_name} has no 'cells' object")
    gates = []
    for name, cell in cells.items():
        kind = GATES.get(cell.get("type")) if isinstance(cell, dict) else None
        if kind is None:
            found = cell.get("type") if isinstance(cell, dict) else cell
            raise DualRailError(f"cell {name} is {found!r}; only $_AND_, $_OR_, $_XOR_ and $_NOT_ map to dual rail "
                                "(flow/mult4.ys must leave no other cell)")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise DualRailError(f"cell {name} has no 'connections' object")
        pins = ("A",) if kind == "not" else ("A", "B")
        inputs = []
        for pin in pins:
            bits = net_bits(f"cell {name}", pin, connections.get(pin))
            if len(bits) != 1:
                raise DualRailError(f"cell {name} pin {pin} has {len(bits)} bits, not 1")
            inputs.append(bits[0])
        output = net_bits(f"cell {name}", "Y", connections.get("Y"))
        if len(output) != 1:
            raise DualRailError(f"cell {name} pin Y has {len(output)} bits, not 1")
        gates.append((name, kind, inputs, output[0]))
    return gates


# Names of the top level come before those that flatten made.
def public_names(module):
    names = {}
    netnames = module.get("netnames", {})
    if not isinstance(netnames, dict):
        raise DualRailError("'netnames' is not a JSON object")
    nets = [(name, net) for name, net in netnames.items()
            if isinstance(net, dict) and not net.get("hide_name", 1)]
    for name, net in sorted(nets, key=lambda item: ("." in item[0], item[0])):
        bits = net.get("bits", [])
        offset = net.get("offset", 0)
        for position, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - position if net.get("upto") else position)
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(bits) == 1 else f"{name}_{index}"
    return names


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

class Names:
    def __init__(self, reserved):
        self.used = set(reserved)

    # a free base name, with every suffixed name free as well
    def take(self, wanted, suffixes=("",)):
        base = re.sub(r"[^A-Za-z0-9_]", "_", wanted).strip("_") or "n"
        if base[0].isdigit():
            base = "n" + base
        name, count = base, 1
        while any(name + suffix in self.used for suffix in suffixes):
            name, count = f"{base}_{count}", count + 1
        self.used.update(name + suffix for suffix in suffixes)
        return name


def rail(port, width, index, polarity):
    return f"{port}_{polarity}" if width == 1 else f"{port}_{polarity}[{index}]"


# ------------------------------------------------------------------------------
# Gate forms
# ------------------------------------------------------------------------------

class Builder:
    def __init__(self, netlist, names):
        self.netlist = netlist
        self.names = names

    def cell(self, kind, label, inputs, output=None):
        cell, pins, out_pin = CELLS[kind]
        if output is None:
            output = self.names.take(label)
            self.netlist.wires.append(output)
        instance = self.names.take(f"c_{label}")
        self.netlist.instances.append(Instance(cell, instance, {**dict(zip(pins, inputs)), out_pin: output}))
        return output

    def minterm(self, label, a, b, x, y, output=None):
        return self.cell("th22", f"{label}_m{x}{y}", (a[x], b[y]), output)

    # OR of two rails that are never high together (TH12), as NOR and inverter
    def rail_or(self, label, first, second, output=None):
        low = self.cell("nor2", f"{label}_nor", (first, second))
        return self.cell("inv", label, (low,), output)

    def weighted(self, kind, label, a, b, out):
        # a, b and out index rails by value: [false, true]
        if kind == "and":
            self.minterm(label, a, b, 1, 1, out[1])
            m10 = self.minterm(label, a, b, 1, 0)
            m01 = self.minterm(label, a, b, 0, 1)
            low = self.cell("th23w2", f"{label}_w", (m10, a[0], b[0]))
            self.rail_or(f"{label}_or", low, m01, out[0])
        elif kind == "or":
            self.minterm(label, a, b, 0, 0, out[0])
            m01 = self.minterm(label, a, b, 0, 1)
            m10 = self.minterm(label, a, b, 1, 0)
            high = self.cell("th23w2", f"{label}_w", (m01, a[1], b[1]))
            self.rail_or(f"{label}_or", high, m10, out[1])
        elif kind == "xor":
            m01 = self.minterm(label, a, b, 0, 1)
            m11 = self.minterm(label, a, b, 1, 1)
            self.cell("th23w2", f"{label}_wt", (m01, a[1], b[0]), out[1])
            self.cell("th23w2", f"{label}_wf", (m11, a[0], b[0]), out[0])
        else:
            raise DualRailError(f"no weighted form for {kind}")

    # every minterm a th22_1, and each rail the OR of its minterms through
    # th23w2_1 with B and C joined
    def four_minterm(self, kind, label, a, b, out):
        function = FUNCTIONS[kind]
        for value in (0, 1):
            pairs = [(x, y) for x in (0, 1) for y in (0, 1) if function(x, y) == value]
            if len(pairs) == 1:
                self.minterm(label, a, b, *pairs[0], out[value])
                continue
            terms = [self.minterm(label, a, b, x, y) for x, y in pairs]
            total = terms[0]
            for step, term in enumerate(terms[1:], start=1):
                last = step == len(terms) - 1
                total = self.cell("th23w2", f"{label}_{'ft'[value]}{step}", (total, term, term),
                                  out[value] if last else None)


# ------------------------------------------------------------------------------
# Pass
# ------------------------------------------------------------------------------

def dual_rail(design, mode="weighted", top=None, module=None):
    if mode not in MODES:
        raise DualRailError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    top, source = top_module(design, top)
    ports = port_list(top, source)
    gates = gate_list(top, source)
    module = module or f"{top}_dual"

    netlist = Netlist(module, [(f"{name}_{polarity}", direction, len(bits))
                               for name, direction, bits in ports for polarity in ("t", "f")])
    names = Names([name for name, _, _ in netlist.ports] + [module])
    builder = Builder(netlist, names)
    public = public_names(source)

    # rails of every bit, as [false, true]
    rails = {}
    for name, direction, bits in ports:
        if direction != "input":
            continue
        for index, bit in enumerate(bits):
            if bit in rails:
                raise DualRailError(f"bit {bit} of input {name} is also another input bit")
            rails[bit] = [rail(name, len(bits), index, "f"), rail(name, len(bits), index, "t")]

    drivers = {}
    for gate in gates:
        output = gate[3]
        if output in rails or output in drivers:
            raise DualRailError(f"net {output} has more than one driver (cell {gate[0]})")
        drivers[output] = gate

    # a gate that drives an output port bit takes the port's rails
    port_rails = {}
    for name, direction, bits in ports:
        if direction != "output":
            continue
        for index, bit in enumerate(bits):
            if bit in drivers and bit not in port_rails:
                port_rails[bit] = ([rail(name, len(bits), index, "f"), rail(name, len(bits), index, "t")],
                                   name if len(bits) == 1 else f"{name}_{index}")

    visiting = set()

    def resolve(bit):
        if bit in rails:
            return rails[bit]
        if bit not in drivers:
            raise DualRailError(f"net {bit} ({public.get(bit, 'unnamed')}) has no driver")
        if bit in visiting:
            raise DualRailError(f"combinational loop through net {bit} ({public.get(bit, 'unnamed')})")
        visiting.add(bit)
        name, kind, inputs, _ = drivers[bit]
        operands = [resolve(operand) for operand in inputs]
        netlist.gates[kind] = netlist.gates.get(kind, 0) + 1

        if kind == "not":
            # an inverter is a swap of the two rails
            rails[bit] = [operands[0][1], operands[0][0]]
        else:
            if bit in port_rails:
                out, label = port_rails[bit]
            else:
                label = names.take(public.get(bit, f"n{bit}"), ("", "_f", "_t"))
                out = [f"{label}_f", f"{label}_t"]
                netlist.wires.extend(out)
            if mode == "weighted":
                builder.weighted(kind, label, operands[0], operands[1], out)
            else:
                builder.four_minterm(kind, label, operands[0], operands[1], out)
            rails[bit] = out
        visiting.discard(bit)
        return rails[bit]

    for gate in gates:
        resolve(gate[3])

    for name, direction, bits in ports:
        if direction != "output":
            continue
        for index, bit in enumerate(bits):
            wanted = [rail(name, len(bits), index, "f"), rail(name, len(bits), index, "t")]
            found = resolve(bit)
            for target, source in zip(wanted, found):
                if target != source:
                    netlist.assigns.append((target, source))
    return netlist


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def verilog(netlist, source, mode):
    gates = ", ".join(f"{netlist.gates[kind]} {kind.upper()}" for kind in ("and", "or", "xor", "not")
                      if kind in netlist.gates) or "no gates"
    lines = [
        "// " + "=" * 78,
        f"// {netlist.module}.v : generated by flow/dual_rail.py from {Path(source).name}; do not edit",
        "// " + "=" * 78,
        "",
        f"// {mode} gate forms; Yosys gates: {gates}",
        "",
        f"module {netlist.module} ({', '.join(name for name, _, _ in netlist.ports)});",
    ]
    for name, direction, width in netlist.ports:
        vector = f"[{width - 1}:0] " if width > 1 else ""
        lines.append(f"  {direction:<6} {vector}{name};")
    if netlist.wires:
        lines.append("")
        lines.extend(f"  wire {wire};" for wire in netlist.wires)
    if netlist.instances:
        lines.append("")
        width = max(len(instance.cell) for instance in netlist.instances)
        for instance in netlist.instances:
            pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
            lines.append(f"  {instance.cell:<{width}} {instance.name} ({pins});")
    if netlist.assigns:
        lines.append("")
        lines.extend(f"  assign {target} = {source};" for target, source in netlist.assigns)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map a Yosys gate netlist to dual-rail core cells.")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("output", help="structural Verilog to write")
    parser.add_argument("--mode", choices=MODES, default="weighted",
                        help="weighted: th23w2_1 forms of the architecture; minterm: four-minterm reference")
    parser.add_argument("--top", help="module to map, if the JSON holds several")
    parser.add_argument("--module", help="name of the dual-rail module (default: TOP_dual)")
    args = parser.parse_args(argv)

    try:
        netlist = dual_rail(read_json(args.json), args.mode, args.top, args.module)
    except DualRailError as error:
        print(f"dual_rail.py: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(verilog(netlist, args.json, args.mode))
    counts = {}
    for instance in netlist.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
    print(f"{netlist.module} ({args.mode}): {len(netlist.instances)} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
