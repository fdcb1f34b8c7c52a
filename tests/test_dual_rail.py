# ==============================================================================
# test_dual_rail.py : gate forms of the dual-rail pass under unbounded delays
# ==============================================================================

import json
import re
import shutil
import subprocess
import sys
from collections import deque
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
PASS   = ROOT / "flow" / "dual_rail.py"
RTL    = ROOT / "rtl" / "mult4.v"
FAULTS = ROOT / "tests" / "faults"

MODES = ("weighted", "minterm")
KINDS = ("and", "or", "xor", "not")
TYPES = {"and": "$_AND_", "or": "$_OR_", "xor": "$_XOR_", "not": "$_NOT_"}
FUNCTIONS = {
    "and": lambda a, b: a & b,
    "or":  lambda a, b: a | b,
    "xor": lambda a, b: a ^ b,
    "not": lambda a: 1 - a,
}

# one visited state per entry; a form has a few hundred
STATE_LIMIT = 200_000


# ------------------------------------------------------------------------------
# Pass runs
# ------------------------------------------------------------------------------

def gate_design(kind):
    inputs = ("a",) if kind == "not" else ("a", "b")
    ports  = {name: {"direction": "input", "bits": [2 + index]} for index, name in enumerate(inputs)}
    ports["y"] = {"direction": "output", "bits": [9]}
    pins   = {pin: [2 + index] for index, pin in enumerate(("A", "B")[:len(inputs)])}
    return {
        "creator": "tests/test_dual_rail.py",
        "modules": {
            "gate": {
                "attributes": {"top": "00000000000000000000000000000001"},
                "ports": ports,
                "cells": {
                    "g": {"hide_name": 1, "type": TYPES[kind],
                          "connections": {**pins, "Y": [9]}},
                },
                "netnames": {name: {"hide_name": 0, "bits": port["bits"]} for name, port in ports.items()},
            }
        },
    }


def run_pass(folder, design, mode, program=PASS, name="gate"):
    source = folder / f"{name}.json"
    if isinstance(design, str):
        source.write_text(design)
    elif design is not None:
        source.write_text(json.dumps(design))
    output = folder / f"{name}_{mode}.v"
    result = subprocess.run([sys.executable, str(program), str(source), str(output), "--mode", mode],
                            capture_output=True, text=True, timeout=60)
    return result, output


def mapped(folder, kind, mode, program=PASS):
    result, output = run_pass(folder, gate_design(kind), mode, program)
    assert result.returncode == 0, result.stderr
    return parse(output.read_text())


def patched_pass(folder, patch):
    copy = folder / "copy"
    (copy / "flow").mkdir(parents=True)
    shutil.copy(PASS, copy / "flow" / "dual_rail.py")
    applied = subprocess.run(["patch", "-p1", "--silent", "-i", str(FAULTS / patch)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "flow" / "dual_rail.py"


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(emtal_\w+)\s+(\w+)\s*\((.*)\);$")
PIN      = re.compile(r"\.(\w+)\(([^()]*)\)")
ASSIGN   = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+);$")
SKIPPED  = re.compile(r"^\s*(//.*|module\s.*|input\s.*|output\s.*|wire\s.*|endmodule|)$")


def parse(text):
    instances, assigns = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        if match := INSTANCE.match(line):
            instances.append((match.group(1), match.group(2), dict(PIN.findall(match.group(3)))))
        elif match := ASSIGN.match(line):
            assigns[match.group(1)] = match.group(2)
        elif not SKIPPED.match(line):
            raise ValueError(f"line {number} of the netlist is not understood: {line}")
    return instances, assigns


# ------------------------------------------------------------------------------
# Gate models
# ------------------------------------------------------------------------------

# next output from the inputs and the held output
MODELS = {
    "emtal_th22_1":   (("A", "B"), "Z",
                       lambda v, q: 1 if v["A"] and v["B"] else 0 if not (v["A"] or v["B"]) else q),
    "emtal_th23w2_1": (("A", "B", "C"), "Z",
                       lambda v, q: 1 if v["A"] or (v["B"] and v["C"])
                       else 0 if not (v["A"] or v["B"] or v["C"]) else q),
    "emtal_nor2_1":   (("A", "B"), "Y", lambda v, q: int(not (v["A"] or v["B"]))),
    "emtal_inv_1":    (("A",), "Y", lambda v, q: int(not v["A"])),
}

# Internal node X of a threshold gate, for the split model: X falls on the set
# and hold1 terms and rises otherwise, and Z follows X through its own inverter.
INNER = {
    "emtal_th22_1":   lambda v, z: int(not ((v["A"] and v["B"]) or (z and (v["A"] or v["B"])))),
    "emtal_th23w2_1": lambda v, z: int(not (v["A"] or (v["B"] and v["C"]) or (z and (v["B"] or v["C"])))),
}


class Circuit:
    """Gates with unbounded delays on isochronic forks."""

    def __init__(self, instances, assigns, inputs, outputs, split=False):
        self.inputs = [f"{name}_{polarity}" for name in inputs for polarity in ("t", "f")]
        self.nodes  = list(self.inputs)
        self.gates  = []                      # (node, evaluate)
        drivers     = {}

        for cell, name, pins in instances:
            if cell not in MODELS:
                raise ValueError(f"no model for {cell}")
            ins, out, _ = MODELS[cell]
            if set(pins) != set(ins) | {out}:
                raise ValueError(f"{name}: pins {sorted(pins)} do not match {cell}")
            drivers[pins[out]] = (cell, name, pins)

        def net(name):
            name = assigns.get(name, name)
            if name not in self.nodes:
                self.nodes.append(name)
            return self.nodes.index(name)

        for out, (cell, name, pins) in drivers.items():
            ins, _, model = MODELS[cell]
            sources = {pin: net(pins[pin]) for pin in ins}
            z = net(out)
            if split and cell in INNER:
                x = net(f"{name}.X")
                self.gates.append((x, lambda s, sources=sources, z=z, inner=INNER[cell]:
                                   inner({pin: s[i] for pin, i in sources.items()}, s[z])))
                self.gates.append((z, lambda s, x=x: int(not s[x])))
            else:
                self.gates.append((z, lambda s, sources=sources, z=z, model=model:
                                   model({pin: s[i] for pin, i in sources.items()}, s[z])))

        # output rails as (false, true)
        self.outputs = [(net(f"{name}_f"), net(f"{name}_t")) for name in outputs]
        driven = {node for node, _ in self.gates}
        for node in range(len(self.inputs), len(self.nodes)):
            if node not in driven:
                raise ValueError(f"net {self.nodes[node]} has no driver")

    def excited(self, state):
        return [node for node, evaluate in self.gates if evaluate(state) != state[node]]

    def settled(self, state):
        state = list(state)
        for _ in range(4 * len(self.gates) + 4):
            moving = self.excited(state)
            if not moving:
                return tuple(state)
            state[moving[0]] ^= 1
        raise ValueError("the netlist does not settle at NULL")


def explore(circuit, function):
    """Every reachable state under a DATA and NULL wave protocol.

    The environment raises the rails of any input word one at a time in every
    order, waits until every output carries DATA, lowers the rails one at a
    time, waits until every output is NULL, and picks the next word. Gates
    fire one at a time in any order."""

    width  = len(circuit.inputs) // 2
    words  = [tuple((value >> k) & 1 for k in reversed(range(width))) for value in range(2 ** width)]
    start  = circuit.settled([0] * len(circuit.nodes))
    rails  = {node: (index, value) for index, pair in enumerate(circuit.outputs)
              for value, node in enumerate(pair)}

    def raised(word):
        return frozenset(2 * k + (0 if bit else 1) for k, bit in enumerate(word))

    def complete(state, count):
        return all(state[f] + state[t] == count for f, t in circuit.outputs)

    violations = set()
    first      = ("null", None, frozenset(), start)
    seen       = {first}
    queue      = deque([first])

    def record(kind, phase, word, detail):
        violations.add((kind, f"{phase} {word}: {detail}"))

    while queue:
        if len(seen) > STATE_LIMIT:
            raise RuntimeError(f"more than {STATE_LIMIT} states; the netlist is too large for this check")
        phase, word, pending, state = queue.popleft()
        moves = []

        # gates
        for node in circuit.excited(state):
            after = list(state)
            after[node] ^= 1
            after = tuple(after)
            if node in rails:
                index, value = rails[node]
                name = circuit.nodes[node]
                if after[node] and (phase != "data" or pending):
                    record("early set", phase, word, f"{name} rose before every input carried DATA")
                if after[node] and phase == "data" and value != function(*word)[index]:
                    record("function", phase, word, f"{name} rose")
                if not after[node] and (phase != "null" or pending):
                    record("early reset", phase, word, f"{name} fell before every input was NULL")
                if all(after[rail] for rail in circuit.outputs[index]):
                    record("both high", phase, word, f"both rails of output {index} high")
            moves.append((phase, word, pending, after))

        # environment
        if pending:
            for node in pending:
                after = list(state)
                after[node] = 1 if phase == "data" else 0
                moves.append((phase, word, pending - {node}, tuple(after)))
        elif phase == "data" and complete(state, 1):
            if circuit.excited(state):
                record("orphan", phase, word, "a gate is still excited when the outputs complete")
            moves.append(("null", word, raised(word), state))
        elif phase == "null" and complete(state, 0):
            if word is not None and circuit.excited(state):
                record("orphan", phase, word, "a gate is still excited when the outputs complete")
            moves.extend(("data", following, raised(following), state) for following in words)

        if not moves:
            record("deadlock", phase, word, "nothing can move")
        for move in moves:
            if move not in seen:
                seen.add(move)
                queue.append(move)
    return violations, len(seen)


def check_form(instances, assigns, kind, split=False):
    inputs = ("a",) if kind == "not" else ("a", "b")
    circuit = Circuit(instances, assigns, inputs, ("y",), split)
    return explore(circuit, lambda *word: (FUNCTIONS[kind](*word),))


# ------------------------------------------------------------------------------
# Gate forms
# ------------------------------------------------------------------------------

CELLS = {
    ("weighted", "and"): {"emtal_th22_1": 3, "emtal_th23w2_1": 1, "emtal_nor2_1": 1, "emtal_inv_1": 1},
    ("weighted", "or"):  {"emtal_th22_1": 3, "emtal_th23w2_1": 1, "emtal_nor2_1": 1, "emtal_inv_1": 1},
    ("weighted", "xor"): {"emtal_th22_1": 2, "emtal_th23w2_1": 2},
    ("weighted", "not"): {},
    ("minterm", "and"):  {"emtal_th22_1": 4, "emtal_th23w2_1": 2},
    ("minterm", "or"):   {"emtal_th22_1": 4, "emtal_th23w2_1": 2},
    ("minterm", "xor"):  {"emtal_th22_1": 4, "emtal_th23w2_1": 2},
    ("minterm", "not"):  {},
}


@pytest.mark.parametrize("split", [False, True], ids=["atomic", "split"])
@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("kind", KINDS)
def test_form_is_delay_insensitive(tmp_path, kind, mode, split):
    instances, assigns = mapped(tmp_path, kind, mode)
    violations, states = check_form(instances, assigns, kind, split)
    assert not violations, sorted(violations)[:10]
    assert states > 8


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("kind", KINDS)
def test_form_cells(tmp_path, kind, mode):
    instances, _ = mapped(tmp_path, kind, mode)
    counts = {}
    for cell, _, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == CELLS[(mode, kind)]


def test_inverter_is_a_rail_swap(tmp_path):
    instances, assigns = mapped(tmp_path, "not", "weighted")
    assert instances == []
    assert assigns == {"y_f": "a_t", "y_t": "a_f"}


def test_weighted_and_matches_the_architecture(tmp_path):
    instances, _ = mapped(tmp_path, "and", "weighted")
    by_output = {pins.get("Z", pins.get("Y")): (cell, pins) for cell, _, pins in instances}
    assert by_output["y_t"] == ("emtal_th22_1", {"A": "a_t", "B": "b_t", "Z": "y_t"})
    inverter = by_output["y_f"]
    nor = by_output[inverter[1]["A"]]
    assert nor[0] == "emtal_nor2_1"
    weighted, m01 = (by_output[nor[1][pin]] for pin in ("A", "B"))
    assert m01 == ("emtal_th22_1", {"A": "a_f", "B": "b_t", "Z": nor[1]["B"]})
    assert weighted[0] == "emtal_th23w2_1"
    assert (weighted[1]["B"], weighted[1]["C"]) == ("a_f", "b_f")
    assert by_output[weighted[1]["A"]][1] == {"A": "a_t", "B": "b_f", "Z": weighted[1]["A"]}


# ------------------------------------------------------------------------------
# Planted forms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("kind", ("and", "or", "xor"))
def test_th22_as_or_fails(tmp_path, kind, mode):
    program = patched_pass(tmp_path, "dual_rail_th22_as_or.patch")
    instances, assigns = mapped(tmp_path, kind, mode, program)
    violations, _ = check_form(instances, assigns, kind)
    assert {"early set"} <= {found for found, _ in violations}


def test_and_false_rail_from_either_rail_of_b_fails(tmp_path):
    program = patched_pass(tmp_path, "dual_rail_and_either_b.patch")
    instances, assigns = mapped(tmp_path, "and", "weighted", program)
    kinds = {found for found, _ in check_form(instances, assigns, "and")[0]}
    assert {"early set", "early reset", "orphan"} <= kinds


@pytest.mark.parametrize("kind, mode", [("or", "weighted"), ("xor", "weighted"), ("and", "minterm")])
def test_and_false_rail_patch_touches_only_that_form(tmp_path, kind, mode):
    program = patched_pass(tmp_path, "dual_rail_and_either_b.patch")
    instances, assigns = mapped(tmp_path, kind, mode, program)
    assert not check_form(instances, assigns, kind)[0]


# ------------------------------------------------------------------------------
# Inputs the pass refuses
# ------------------------------------------------------------------------------

def refused(tmp_path, design):
    result, output = run_pass(tmp_path, design, "weighted")
    assert result.returncode == 1
    assert not output.exists()
    assert result.stderr.startswith("dual_rail.py: error: ")
    return result.stderr


def test_missing_json_fails(tmp_path):
    assert "no such file" in refused(tmp_path, None)


def test_garbled_json_fails(tmp_path):
    text = json.dumps(gate_design("and"))
    assert "not valid JSON" in refused(tmp_path, text[: len(text) // 2])


def test_json_without_modules_fails(tmp_path):
    assert "no 'modules' object" in refused(tmp_path, json.dumps({"creator": "x"}))


def test_module_that_is_not_an_object_fails(tmp_path):
    assert "not a JSON object" in refused(tmp_path, json.dumps({"modules": {"gate": 5}}))


def test_cell_without_connections_fails(tmp_path):
    design = gate_design("and")
    design["modules"]["gate"]["cells"]["g"]["connections"] = [2, 3, 9]
    assert "no 'connections' object" in refused(tmp_path, design)


def test_two_tops_fail(tmp_path):
    design = gate_design("and")
    design["modules"]["other"] = design["modules"]["gate"]
    assert "cannot tell the top module" in refused(tmp_path, design)


def test_constant_fails(tmp_path):
    design = gate_design("and")
    design["modules"]["gate"]["cells"]["g"]["connections"]["B"] = ["1"]
    assert "constant '1'" in refused(tmp_path, design)


def test_other_cell_fails(tmp_path):
    design = gate_design("and")
    design["modules"]["gate"]["cells"]["g"]["type"] = "$_MUX_"
    assert "'$_MUX_'" in refused(tmp_path, design)


def test_undriven_net_fails(tmp_path):
    design = gate_design("and")
    design["modules"]["gate"]["cells"]["g"]["connections"]["B"] = [7]
    assert "has no driver" in refused(tmp_path, design)


def test_loop_fails(tmp_path):
    design = gate_design("and")
    design["modules"]["gate"]["cells"]["g"]["connections"]["B"] = [9]
    assert "combinational loop" in refused(tmp_path, design)


def test_checker_refuses_garbled_netlist():
    with pytest.raises(ValueError, match="not understood"):
        parse("module gate (a_t);\n  emtal_th22_1 c_y (.A(a_t), .B(b_t)\nendmodule\n")


# ------------------------------------------------------------------------------
# The array through Yosys
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def array_json(mult4_json):
    return mult4_json


def test_yosys_keeps_the_array(array_json):
    cells = json.loads(array_json.read_text())["modules"]["mult4_array"]["cells"].values()
    counts = {}
    for cell in cells:
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    assert counts == {"$_AND_": 36, "$_OR_": 8, "$_XOR_": 20}


ARRAY_CELLS = {
    "weighted": {"emtal_th22_1": 172, "emtal_th23w2_1": 84, "emtal_nor2_1": 44, "emtal_inv_1": 44},
    "minterm":  {"emtal_th22_1": 256, "emtal_th23w2_1": 128},
}


@pytest.mark.parametrize("mode", MODES)
def test_array_cells(tmp_path, array_json, mode):
    output = tmp_path / "array.v"
    result = subprocess.run([sys.executable, str(PASS), str(array_json), str(output), "--mode", mode],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    instances, assigns = parse(output.read_text())
    counts = {}
    for cell, _, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == ARRAY_CELLS[mode]
    assert not assigns
    assert "module mult4_array_dual (a_t, a_f, b_t, b_f, p_t, p_f);" in output.read_text()


# ------------------------------------------------------------------------------
# Adders of the array, composed from the forms
# ------------------------------------------------------------------------------

ADDERS = {
    "mult4_half_adder": (("a", "b"), ("s", "c"), lambda a, b: (a ^ b, a & b)),
    "mult4_full_adder": (("a", "b", "ci"), ("s", "co"), lambda a, b, c: (a ^ b ^ c, (a & b) | (c & (a ^ b)))),
}


@pytest.fixture(scope="module")
def adder_json(tmp_path_factory):
    assert shutil.which("yosys"), "yosys is not on PATH"
    folder = tmp_path_factory.mktemp("adders")
    for top in ADDERS:
        commands = f"read_verilog -sv {RTL}; hierarchy -check -top {top}; proc; flatten; techmap; opt_clean; " \
                   f"write_json {folder / top}.json"
        result = subprocess.run(["yosys", "-q", "-p", commands], capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("split", [False, True], ids=["atomic", "split"])
@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("top", ADDERS)
def test_adder_is_delay_insensitive(tmp_path, adder_json, top, mode, split):
    output = tmp_path / f"{top}.v"
    result = subprocess.run([sys.executable, str(PASS), str(adder_json / f"{top}.json"), str(output),
                             "--mode", mode, "--top", top], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    inputs, outputs, function = ADDERS[top]
    instances, assigns = parse(output.read_text())
    violations, states = explore(Circuit(instances, assigns, inputs, outputs, split), function)
    assert not violations, sorted(violations)[:10]
    assert states > 50
