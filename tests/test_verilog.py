# ==============================================================================
# test_verilog.py : Verilog models from hand-made Liberty
# ==============================================================================

import re
import shutil
import subprocess
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from emtal.verilog import (REFERENCE_LOAD, REFERENCE_TRANSITION, Arc, Table, VerilogError, main, next_states,
                           read_library, slowest_at_reference, specify_path, write_models)

CASES  = Path(__file__).resolve().parent / "cases"
CASE   = CASES / "verilog_central.lib"
ROOT   = Path(__file__).resolve().parent.parent
POWER  = {"VGND": "0", "VNB": "0", "VPB": "1", "VPWR": "1"}

# The case file's tables are base + 0.012 i + 0.004 j^2 ns on index points that miss the
# reference point, which lies between 0.1 and 0.2 ns and between 0.005 and 0.01 pF.
SLEW_SHARE   = (0.122474 - 0.1) / (0.2 - 0.1)
LOAD_SHARE   = (0.00912787 - 0.005) / (0.01 - 0.005)
AT_REFERENCE = 0.012 * (3 + SLEW_SHARE) + 0.004 * (9 + 7 * LOAD_SHARE)

# index points of the kit, and those of a refined tt table
KIT_SLEWS     = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
KIT_LOADS     = (0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636)
REFINED_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851,
                 1.217365, 1.5)
REFINED_LOADS = (0.0005, 0.00131655, 0.0021363, 0.00346659, 0.0056252, 0.00912787, 0.0148116, 0.0240345,
                 0.0390004, 0.0632852, 0.166636)

# the boolean cells as the architecture states them
FUNCTIONS = {
    "emtal_nand2_1":   (("A", "B"),           "Y", lambda A, B: not (A and B)),
    "emtal_aoi21_1":   (("A1", "A2", "B1"),   "Y", lambda A1, A2, B1: not ((A1 and A2) or B1)),
    "emtal_oai21_1":   (("A1", "A2", "B1"),   "Y", lambda A1, A2, B1: not ((A1 or A2) and B1)),
    "emtal_th23w2s_1": (("A", "B", "C", "S"), "Z", lambda A, B, C, S: (not S) and (A or (B and C))),
}

PORTS = {
    "emtal_nand2_1":   "A B VGND VNB VPB VPWR Y",
    "emtal_aoi21_1":   "A1 A2 B1 VGND VNB VPB VPWR Y",
    "emtal_oai21_1":   "A1 A2 B1 VGND VNB VPB VPWR Y",
    "emtal_th23w2_1":  "A B C VGND VNB VPB VPWR Z",
    "emtal_th23w2s_1": "A B C S VGND VNB VPB VPWR Z",
    "emtal_tap":       "VGND VPWR",
    "emtal_fill_1":    "VGND VNB VPB VPWR",
}

# cells of the committed models that the case file leaves out
COMMITTED_PORTS = {**PORTS, "emtal_th22_1": "A B VGND VNB VPB VPWR Z"}

# table bases of the case file, rise and fall; th23w2_1 A rise is the slowest of three when groups
BASES = {
    ("emtal_nand2_1",   "A"):  (0.0201, 0.0152),
    ("emtal_nand2_1",   "B"):  (0.0233, 0.0187),
    ("emtal_aoi21_1",   "A1"): (0.0312, 0.0144),
    ("emtal_aoi21_1",   "A2"): (0.0345, 0.0161),
    ("emtal_aoi21_1",   "B1"): (0.0298, 0.0213),
    ("emtal_oai21_1",   "A1"): (0.0276, 0.0221),
    ("emtal_oai21_1",   "A2"): (0.0291, 0.0239),
    ("emtal_oai21_1",   "B1"): (0.0187, 0.0264),
    ("emtal_th23w2_1",  "A"):  (0.0500, 0.0400),
    ("emtal_th23w2_1",  "B"):  (0.0600, 0.0550),
    ("emtal_th23w2_1",  "C"):  (0.0620, 0.0570),
    ("emtal_th23w2s_1", "A"):  (0.0350, 0.0250),
    ("emtal_th23w2s_1", "B"):  (0.0380, 0.0270),
    ("emtal_th23w2s_1", "C"):  (0.0390, 0.0280),
    ("emtal_th23w2s_1", "S"):  (0.0410, 0.0190),
}


def th23w2(a, b, c, z):
    if a or (b and c):
        return 1
    if not (a or b or c):
        return 0
    return z


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "emtal.v"
    write_models(CASE, path)
    return path


@pytest.fixture(scope="module", params=["- H H", "L H H"])
def gate_models(request, tmp_path_factory):
    # both ways of writing the BC set row: with A free, and with A low
    folder = tmp_path_factory.mktemp("gate")
    case = folder / "verilog_gate.lib"
    case.write_text(edited("emtal_th23w2_1", "- H H : - : H", f"{request.param} : - : H"))
    write_models(case, folder / "emtal.v")
    return folder / "emtal.v"


def simulate(folder, sources, specify=False):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    program = folder / "sim.vvp"
    command = ["iverilog", "-g2012", "-s", "tb", "-o", str(program)]
    command += ["-gspecify"] if specify else []
    built = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("= ")]


def bench(folder, cell, inputs, output, steps, power=POWER):
    connections = [f".{pin}({pin})" for pin in inputs]
    connections += [f".{pin}(1'b{level})" for pin, level in power.items() if pin in COMMITTED_PORTS[cell].split()]
    connections += [f".{output}({output})"]
    lines = ["`timescale 1ns / 1ps",
             "module tb;"]
    lines += [f"  reg  {pin};" for pin in inputs]
    lines += [f"  wire {output};",
              f"  {cell} dut ({', '.join(connections)});",
              "  initial begin",
              f'    #1 $display("= %b", {output});']
    for step in steps:
        assignments = " ".join(f"{pin} = 1'b{level};" for pin, level in step.items())
        lines.append(f'    {assignments} #1 $display("= %b", {output});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    path = folder / "tb.v"
    path.write_text("\n".join(lines))
    return path


def run_steps(folder, models, cell, steps):
    inputs, output = COMMITTED_PORTS[cell].split()[:-1], COMMITTED_PORTS[cell].split()[-1]
    inputs = [pin for pin in inputs if pin not in POWER]
    values = [value for value, in simulate(folder, [models, bench(folder, cell, inputs, output, steps)])]
    assert len(values) == len(steps) + 1
    return values


def section(text, cell):
    start = text.index(f'cell ("{cell}")')
    end = text.find("    cell (", start + 1)
    return start, len(text) if end < 0 else end


def edited(cell, old, new, text=None, count=1):
    text = CASE.read_text() if text is None else text
    start, end = section(text, cell)
    part = text[start:end]
    if isinstance(old, re.Pattern):
        part, found = old.subn(new, part, count=count)
    else:
        found = part.count(old)
        part = part.replace(old, new, count)
    assert found, f"{old} is not in {cell}"
    return text[:start] + part + text[end:]


def specify_lines(text):
    delays = {}
    module = None
    for line in text.splitlines():
        match = re.match(r"module (\w+) ", line)
        module = match.group(1) if match else module
        match = re.match(r"\s+\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", line)
        if match:
            delays[(module, match.group(1))] = (float(match.group(3)), float(match.group(4)))
    return delays


# ------------------------------------------------------------------------------
# File and ports
# ------------------------------------------------------------------------------

def test_header_names_generator_and_source(models):
    head = models.read_text().splitlines()[:3]
    assert head[0].startswith("// ====")
    assert "generated by emtal/verilog.py from tests/cases/verilog_central.lib" in head[1]
    assert "`timescale 1ns / 1ps" in models.read_text()


def test_ports_in_alphabetical_order(models):
    found = dict(re.findall(r"^module (\w+) \(([^)]*)\);", models.read_text(), re.M))
    assert {cell: ports.replace(",", "") for cell, ports in found.items()} == PORTS


def test_ports_match_schematics(models):
    found = dict(re.findall(r"^module (\w+) \(([^)]*)\);", models.read_text(), re.M))
    for cell, ports in found.items():
        subckt = (ROOT / "cells" / f"{cell}.spice").read_text()
        match = re.search(rf"^\.subckt {cell} (.*)$", subckt, re.M)
        assert match.group(1).split() == ports.replace(",", "").split()


def test_power_pins_are_inputs(models):
    text = models.read_text()
    for pin in POWER:
        assert f"  input  {pin};" in text
        assert not re.search(rf"(assign|state_\w+ \().*\b{pin}\b", text)


def test_physical_cells_left_out_when_absent(tmp_path):
    text = CASE.read_text()
    start, _ = section(text, "emtal_tap")
    case = tmp_path / "verilog_no_tap.lib"
    case.write_text(text[:start] + "}\n")
    write_models(case, tmp_path / "emtal.v")
    modules = re.findall(r"^module (\w+)", (tmp_path / "emtal.v").read_text(), re.M)
    assert modules == [cell for cell in PORTS if cell not in ("emtal_tap", "emtal_fill_1")]


def test_same_input_same_text(tmp_path, models):
    write_models(CASE, tmp_path / "emtal.v")
    assert (tmp_path / "emtal.v").read_text() == models.read_text()


def test_command_line_writes_models(tmp_path, capsys):
    out = tmp_path / "verilog" / "emtal.v"
    main([str(CASE), str(out)])
    assert "7 cells" in capsys.readouterr().out
    assert out.read_text().count("endmodule") == 7


def test_command_line_fails_on_missing_liberty(tmp_path):
    out = tmp_path / "emtal.v"
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "nothing.lib"), str(out)])
    assert "nothing.lib" in str(stop.value.code)
    assert not out.exists()


# ------------------------------------------------------------------------------
# Boolean cells, every input combination
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", FUNCTIONS)
def test_boolean_cell_truth_table(tmp_path, models, cell):
    inputs, _, function = FUNCTIONS[cell]
    combinations = list(product("01", repeat=len(inputs)))
    values = run_steps(tmp_path, models, cell, [dict(zip(inputs, bits)) for bits in combinations])
    expected = [str(int(function(*(bit == "1" for bit in bits)))) for bits in combinations]
    assert values[1:] == expected


@pytest.mark.parametrize("supplies", [{"VGND": "1", "VNB": "1", "VPB": "0", "VPWR": "0"},
                                      {"VGND": "z", "VNB": "z", "VPB": "z", "VPWR": "z"}])
def test_power_pins_leave_logic_alone(tmp_path, models, supplies):
    inputs, output, function = FUNCTIONS["emtal_aoi21_1"]
    combinations = list(product("01", repeat=len(inputs)))
    steps = [dict(zip(inputs, bits)) for bits in combinations]
    path = bench(tmp_path, "emtal_aoi21_1", inputs, output, steps, supplies)
    values = [value for value, in simulate(tmp_path, [models, path])]
    assert values[1:] == [str(int(function(*(bit == "1" for bit in bits)))) for bits in combinations]


def test_sleep_forces_low_over_unknown_data(tmp_path, models):
    steps = [{"A": "x", "B": "x", "C": "x", "S": "1"},
             {"A": "1", "B": "1", "C": "1", "S": "1"},
             {"A": "1", "B": "1", "C": "1", "S": "0"},
             {"A": "x", "B": "1", "C": "1", "S": "0"}]
    assert run_steps(tmp_path, models, "emtal_th23w2s_1", steps)[1:] == ["0", "0", "1", "1"]


# ------------------------------------------------------------------------------
# Threshold gate with hysteresis
# ------------------------------------------------------------------------------

def test_statetable_agrees_with_threshold_rule(gate_models):
    case = gate_models.parent / "verilog_gate.lib"
    cell = {cell.name: cell for cell in read_library(case)}["emtal_th23w2_1"]
    table = cell.states["Z"]
    for a, b, c, z in product((0, 1), repeat=4):
        assert next_states(table, [str(a), str(b), str(c)], str(z)) == {str(th23w2(a, b, c, z))}


def gate_steps(patterns):
    # Each step moves its inputs one way only: the UDP sees every pattern in between,
    # as the gate would, so a mixed step could pass through a set or reset.
    previous = "xxx"                # A, B and C unknown before the first step
    for pattern in patterns:
        moves = {(before, after) for before, after in zip(previous, pattern) if "x" not in (before, after)}
        assert not ({("0", "1"), ("1", "0")} <= moves), f"{previous} to {pattern} is not monotonic"
        previous = pattern
    return [dict(zip("ABC", pattern)) for pattern in patterns]


def test_every_pattern_from_both_states(tmp_path, gate_models):
    patterns, expected = [], []
    for state, setting in ((0, "000"), (1, "111")):
        for bits in product("01", repeat=3):
            patterns += [setting, "".join(bits)]
            expected += [str(state), str(th23w2(*(int(bit) for bit in bits), state))]
    assert run_steps(tmp_path, gate_models, "emtal_th23w2_1", gate_steps(patterns))[1:] == expected


@pytest.mark.parametrize("held", ["010", "001"])
@pytest.mark.parametrize("state", ["000", "111"])
def test_held_pattern_keeps_state(tmp_path, gate_models, held, state):
    values = run_steps(tmp_path, gate_models, "emtal_th23w2_1", gate_steps([state, held]))
    assert values[2] == values[1] == state[0]


def test_set_and_reset(tmp_path, gate_models):
    patterns = ["000", "100", "000", "011", "010", "000", "001", "011", "001", "000", "110", "000"]
    values = run_steps(tmp_path, gate_models, "emtal_th23w2_1", gate_steps(patterns))
    assert values[1:] == ["0", "1", "0", "1", "1", "0", "0", "1", "1", "0", "1", "0"]


@pytest.mark.parametrize("held", ["010", "001"])
def test_output_unknown_until_null(tmp_path, gate_models, held):
    values = run_steps(tmp_path, gate_models, "emtal_th23w2_1", gate_steps([held, "000"]))
    assert values == ["x", "x", "0"]


@pytest.mark.parametrize("held, data", [("001", "011"), ("010", "011"), ("010", "110")])
def test_output_unknown_until_data(tmp_path, gate_models, held, data):
    values = run_steps(tmp_path, gate_models, "emtal_th23w2_1", gate_steps([held, data]))
    assert values == ["x", "x", "1"]


def test_unknown_input_that_cannot_change_z(tmp_path, gate_models):
    patterns = ["000", "0x0", "00x", "011", "01x", "x1x", "x00"]
    values = run_steps(tmp_path, gate_models, "emtal_th23w2_1", gate_steps(patterns))
    assert values[1:] == ["0", "0", "0", "1", "1", "1", "x"]


# The C-element as the committed models give it, from the characterised Liberty
def c_element(a, b, z):
    return a if a == b else z


def test_committed_c_element_from_both_states(tmp_path, repo_root):
    patterns, expected = [], []
    for state, setting in ((0, "00"), (1, "11")):
        for bits in product("01", repeat=2):
            patterns += [setting, "".join(bits)]
            expected += [str(state), str(c_element(*(int(bit) for bit in bits), state))]
    values = run_steps(tmp_path, repo_root / "verilog/emtal.v", "emtal_th22_1", gate_steps(patterns))
    assert values[1:] == expected


@pytest.mark.parametrize("held", ["10", "01"])
def test_committed_c_element_starts_unknown(tmp_path, repo_root, held):
    values = run_steps(tmp_path, repo_root / "verilog/emtal.v", "emtal_th22_1", gate_steps([held, "11", held]))
    assert values == ["x", "x", "1", "1"]


def test_state_function_form_gives_same_model(tmp_path):
    case = tmp_path / "verilog_state_function.lib"
    case.write_text(edited("emtal_th23w2_1", 'internal_node : "IQ";', 'state_function : "IQ";'))
    write_models(CASE, tmp_path / "node.v")
    write_models(case, tmp_path / "function.v")
    body = [path.read_text().split("\n", 3)[3] for path in (tmp_path / "node.v", tmp_path / "function.v")]
    assert body[0] == body[1]


# ------------------------------------------------------------------------------
# Path delays
# ------------------------------------------------------------------------------

def test_specify_delays_are_read_at_reference(models):
    delays = specify_lines(models.read_text())
    assert set(delays) == set(BASES)
    for key, (rise, fall) in BASES.items():
        assert delays[key] == pytest.approx((rise + AT_REFERENCE, fall + AT_REFERENCE), abs=1e-9), key


def test_header_states_reference_point(models):
    assert "read at 0.122474 ns input\n// transition and 0.00912787 pF load" in models.read_text()


def test_time_unit_scales_delays_and_transitions(tmp_path):
    # In 100 ps units the transition index runs 0.001 to 0.15 ns, so the reference
    # lies between its last two points, 0.05 and 0.15 ns.
    case = tmp_path / "verilog_100ps.lib"
    case.write_text(CASE.read_text().replace('time_unit : "1ns";', 'time_unit : "100ps";'))
    write_models(case, tmp_path / "emtal.v")
    rise, fall = specify_lines((tmp_path / "emtal.v").read_text())[("emtal_nand2_1", "A")]
    step = 0.012 * (5 + (0.122474 - 0.05) / (0.15 - 0.05)) + 0.004 * (9 + 7 * LOAD_SHARE)
    assert (rise, fall) == pytest.approx((0.1 * (0.0201 + step), 0.1 * (0.0152 + step)), abs=1e-12)


def test_load_unit_scales_loads(tmp_path, models):
    # the same loads written in fF give the same delays
    text = CASE.read_text().replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    text = text.replace('index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");',
                        'index_2 ("0.5, 1, 2, 5, 10, 20, 50");')
    case = tmp_path / "verilog_ff.lib"
    case.write_text(text)
    write_models(case, tmp_path / "emtal.v")
    written = specify_lines((tmp_path / "emtal.v").read_text())
    expected = specify_lines(models.read_text())
    assert written.keys() == expected.keys()
    for key, delays in expected.items():
        assert written[key] == pytest.approx(delays, abs=1e-12), key


def kit_table(where, values, slews=KIT_SLEWS, loads=KIT_LOADS):
    return Table(where, np.array(values), tuple(slews), tuple(loads))


def grid(base):
    return kit_table(f"base {base}", [[base + 0.012 * i + 0.004 * j * j for j in range(7)] for i in range(7)])


@pytest.mark.parametrize("order", [(0.050, 0.030), (0.030, 0.050)])
def test_slowest_side_state_in_both_orders(order):
    assert slowest_at_reference([grid(base) for base in order]) == pytest.approx(0.050 + 0.072)


def test_kit_table_gives_its_point_3_3_exactly():
    values = np.random.default_rng(7).uniform(0.01, 0.5, (7, 7))
    assert kit_table("kit", values).read_at(REFERENCE_TRANSITION, REFERENCE_LOAD) == values[3, 3]


def test_refined_table_gives_value_at_reference():
    def delay(slew, load):
        return 0.02 + 0.3 * np.sqrt(slew) + 4.0 * load + 2.0 * slew * load ** 0.7
    values = [[delay(slew, load) for load in REFINED_LOADS] for slew in REFINED_SLEWS]
    table = kit_table("refined", values, REFINED_SLEWS, REFINED_LOADS)
    assert table.read_at(REFERENCE_TRANSITION, REFERENCE_LOAD) == delay(0.122474, 0.00912787)


def test_bilinear_table_read_between_index_points():
    # Bilinear values are read exactly between any index points. The grid holds
    # neither 0.122474 ns nor 0.00912787 pF.
    slews = (0.01, 0.03, 0.09, 0.15, 0.4, 1.5)
    loads = (0.0005, 0.002, 0.006, 0.012, 0.05, 0.166636)
    values = [[0.015 + 0.21 * slew + 3.7 * load + 5.3 * slew * load for load in loads] for slew in slews]
    expected = 0.015 + 0.21 * 0.122474 + 3.7 * 0.00912787 + 5.3 * 0.122474 * 0.00912787
    table = kit_table("between", values, slews, loads)
    assert table.read_at(REFERENCE_TRANSITION, REFERENCE_LOAD) == pytest.approx(expected, rel=1e-12)


def end_indexes(axis, end):
    # the kit's index points, one axis cut to start or end at the reference
    indexes = [list(KIT_SLEWS), list(KIT_LOADS)]
    indexes[axis] = indexes[axis][3:] if end == "first" else indexes[axis][:4]
    return indexes


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("end", ["first", "last"])
def test_reference_on_index_end(axis, end):
    indexes = end_indexes(axis, end)
    values = np.random.default_rng(3).uniform(0.01, 0.5, (len(indexes[0]), len(indexes[1])))
    point = [3, 3]
    point[axis] = 0 if end == "first" else 3
    table = kit_table("end", values, *indexes)
    assert table.read_at(REFERENCE_TRANSITION, REFERENCE_LOAD) == values[tuple(point)]


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("end, factor", [("first", 1 + 1e-9), ("last", 1 - 1e-9)])
def test_reference_just_past_index_end_fails(axis, end, factor):
    indexes = end_indexes(axis, end)
    indexes[axis][0 if end == "first" else -1] *= factor
    table = kit_table("past", np.full((len(indexes[0]), len(indexes[1])), 0.05), *indexes)
    with pytest.raises(VerilogError, match="past: .* lies outside the index"):
        table.read_at(REFERENCE_TRANSITION, REFERENCE_LOAD)


def test_scalar_table_gives_its_value():
    assert Table("scalar", np.array([[0.0417]])).read_at(REFERENCE_TRANSITION, REFERENCE_LOAD) == 0.0417


def test_specify_delay_takes_effect(tmp_path, models):
    bench_text = "\n".join([
        "`timescale 1ns / 1ps",
        "module tb;",
        "  reg A, B, C;",
        "  wire Y, Z;",
        "  emtal_nand2_1  nand2 (.A(A), .B(B), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Y(Y));",
        "  emtal_th23w2_1 th23w2 (.A(A), .B(C), .C(C), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Z(Z));",
        "  initial begin",
        "    A = 0; B = 1; C = 0;",
        "    #10 A = 1;",
        "    #10 A = 0;",
        "    #10 $finish;",
        "  end",
        '  always @(Y) $display("= Y %0.0f %b", $realtime * 1000, Y);',
        '  always @(Z) $display("= Z %0.0f %b", $realtime * 1000, Z);',
        "endmodule", ""])
    (tmp_path / "tb.v").write_text(bench_text)
    events = sorted((name, int(time), value)
                    for name, time, value in simulate(tmp_path, [models, tmp_path / "tb.v"], specify=True))
    nand_rise, nand_fall = (round((base + AT_REFERENCE) * 1000) for base in BASES[("emtal_nand2_1", "A")])
    gate_rise, gate_fall = (round((base + AT_REFERENCE) * 1000) for base in BASES[("emtal_th23w2_1", "A")])
    assert events == [("Y", nand_rise, "1"), ("Y", 10000 + nand_fall, "0"), ("Y", 20000 + nand_rise, "1"),
                      ("Z", gate_fall, "0"), ("Z", 10000 + gate_rise, "1"), ("Z", 20000 + gate_fall, "0")]


# ------------------------------------------------------------------------------
# Range of a written delay
# ------------------------------------------------------------------------------

RISE = Table("rise", np.array([[0.020, 0.050], [0.080, 0.200]]))
FALL = Table("fall", np.array([[0.010, 0.030], [0.060, 0.100]]))
STEP = 1e-6


def test_delays_at_range_limits_are_written():
    arc = Arc("A", "Y", [RISE], [FALL])
    assert specify_path(arc, 0.020, 0.100) == "(A => Y) = (0.02, 0.1);"
    assert specify_path(arc, 0.200, 0.010) == "(A => Y) = (0.2, 0.01);"


@pytest.mark.parametrize("rise, fall", [(0.020 - STEP, 0.050), (0.200 + STEP, 0.050),
                                        (0.100, 0.010 - STEP), (0.100, 0.100 + STEP)])
def test_delay_past_range_is_refused(rise, fall):
    with pytest.raises(VerilogError, match="outside its tables' range"):
        specify_path(Arc("A", "Y", [RISE], [FALL]), rise, fall)


def test_range_spans_every_when_table():
    other = Table("rise, other side state", np.array([[0.250, 0.300], [0.350, 0.400]]))
    arc = Arc("A", "Y", [RISE, other], [FALL])
    assert specify_path(arc, 0.400, 0.050).startswith("(A => Y)")
    with pytest.raises(VerilogError, match="outside"):
        specify_path(arc, 0.400 + STEP, 0.050)


def test_negative_delay_is_refused():
    early = Table("rise", np.array([[-0.020, -0.010]]))
    with pytest.raises(VerilogError, match="negative"):
        specify_path(Arc("A", "Y", [early], [FALL]), -0.015, 0.050)


def test_missing_edge_is_refused():
    with pytest.raises(VerilogError, match="no cell_fall table from A to Y"):
        specify_path(Arc("A", "Y", [RISE], []), 0.050, 0.050)


# ------------------------------------------------------------------------------
# Missing and garbled Liberty
# ------------------------------------------------------------------------------

CELL_RISE = re.compile(r' *cell_rise \("delay_7x7"\) \{.*?\n *\}\n', re.S)
PG_PIN    = re.compile(r' *pg_pin \("\w+"\) \{.*?\n *\}\n', re.S)
STATE     = "emtal_th23w2_1"
SLEWS     = '"0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5"'

GARBLED = {
    "no cell_rise table":       (lambda: edited("emtal_nand2_1", CELL_RISE, ""),
                                 "no cell_rise table from A to Y"),
    "every table of a timing":  (lambda: edited("emtal_nand2_1", CELL_RISE, "", edited(
                                    "emtal_nand2_1", re.compile(r' *cell_fall \("delay_7x7"\) \{.*?\n *\}\n', re.S), "")),
                                 "neither a cell_rise nor a cell_fall"),
    "unknown function syntax":  (lambda: edited("emtal_nand2_1", '"!(A & B)"', '"!(A @ B)"'),
                                 "function '!\\(A @ B\\)' does not parse"),
    "function on unknown pin":  (lambda: edited("emtal_nand2_1", '"!(A & B)"', '"!(A & D)"'),
                                 "names D, which is not an input"),
    "function misses an input": (lambda: edited("emtal_nand2_1", '"!(A & B)"', '"!A"'),
                                 "input B drives no output"),
    "output without logic":     (lambda: edited("emtal_nand2_1", 'function : "!(A & B)";', ""),
                                 "pin Y: has no function, internal_node or state_function"),
    "short values row":         (lambda: edited("emtal_nand2_1", '"0.0201, 0.0241, ', '"0.0241, '),
                                 "call for 7 x 7"),
    "value not a number":       (lambda: edited("emtal_nand2_1", "0.0201", "0.02o1"),
                                 "is not a list of numbers"),
    "value not finite":         (lambda: edited("emtal_nand2_1", "0.0201", "nan"),
                                 "not finite"),
    "undefined template":       (lambda: edited("emtal_nand2_1", 'cell_rise ("delay_7x7")', 'cell_rise ("delay_9x9")'),
                                 "template 'delay_9x9' is not defined"),
    "index not rising":         (lambda: edited("emtal_nand2_1", SLEWS, '"0.01, 0.05, 0.02, 0.1, 0.2, 0.5, 1.5"'),
                                 "index_1 .* is not rising"),
    "index short of reference": (lambda: edited("emtal_nand2_1", SLEWS,
                                                '"0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1"'),
                                 r"0.122474 lies outside the index \(0.001, .*, 0.1\)"),
    "unknown table variable":   (lambda: CASE.read_text().replace('variable_1 : "input_net_transition"',
                                                                  'variable_1 : "related_pin_transition"'),
                                 "has variables \\('related_pin_transition', 'total_output_net_capacitance'\\), not"),
    "no table variable":        (lambda: CASE.read_text().replace('variable_2 : "total_output_net_capacitance";', ""),
                                 "has variables \\('input_net_transition', None\\), not"),
    "variables swapped":        (lambda: CASE.read_text().replace('variable_1 : "input_net_transition"', "SWAP")
                                 .replace('variable_2 : "total_output_net_capacitance"',
                                          'variable_2 : "input_net_transition"')
                                 .replace("SWAP", 'variable_1 : "total_output_net_capacitance"'),
                                 "has variables \\('total_output_net_capacitance', 'input_net_transition'\\), not"),
    "no load unit":             (lambda: CASE.read_text().replace('capacitive_load_unit (1, "pf");', ""),
                                 "capacitive_load_unit is given 0 times"),
    "unknown load unit":        (lambda: CASE.read_text().replace('capacitive_load_unit (1, "pf");',
                                                                  'capacitive_load_unit (1, "nf");'),
                                 "capacitive_load_unit \\(1, nf\\) is not a size in pf or ff"),
    "zero load unit":           (lambda: CASE.read_text().replace('capacitive_load_unit (1, "pf");',
                                                                  'capacitive_load_unit (0, "pf");'),
                                 "capacitive_load_unit \\(0, pf\\) is not a size"),
    "related pin not an input": (lambda: edited("emtal_nand2_1", 'related_pin : "B";', 'related_pin : "D";'),
                                 "related_pin 'D' is not an input"),
    "no related pin":           (lambda: edited("emtal_nand2_1", 'related_pin : "B";', ""),
                                 "has no 'related_pin'"),
    "no pg_pin":                (lambda: edited("emtal_nand2_1", PG_PIN, "", count=0),
                                 "has no pg_pin"),
    "statetable row missing":   (lambda: edited(STATE, "L H L : - : N, \\\n", ""),
                                 "gives no next IQ for A=0 B=1 C=0"),
    "statetable rows disagree": (lambda: edited(STATE, "L L H : - : N", "L - H : - : L"),
                                 "rows disagree for A=0 B=1 C=1"),
    "statetable edge":          (lambda: edited(STATE, "H - - : - : H", "R - - : - : H"),
                                 "uses 'R'"),
    "statetable short row":     (lambda: edited(STATE, "H - - : - : H", "H - : - : H"),
                                 "does not have 3 input values"),
    "node without statetable":  (lambda: edited(STATE, 'internal_node : "IQ";', 'internal_node : "QN";'),
                                 "internal_node 'QN' has no statetable"),
    "unknown time unit":        (lambda: CASE.read_text().replace('"1ns"', '"1fortnight"'),
                                 "time_unit '1fortnight'"),
    "truncated file":           (lambda: CASE.read_text()[:len(CASE.read_text()) // 2],
                                 "does not parse as Liberty"),
    "empty file":               (lambda: "",
                                 "does not parse as Liberty"),
    "no cell":                  (lambda: 'library ("empty") {\n    time_unit : "1ns";\n}\n',
                                 "holds no cell"),
    "cell given twice":         (lambda: CASE.read_text().replace('cell ("emtal_fill_1")', 'cell ("emtal_tap")'),
                                 "given twice"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_liberty_fails(tmp_path, name):
    make, message = GARBLED[name]
    case = tmp_path / "verilog_garbled.lib"
    case.write_text(make())
    with pytest.raises(VerilogError, match=message):
        write_models(case, tmp_path / "emtal.v")
    assert not (tmp_path / "emtal.v").exists()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="No such file"):
        read_library(tmp_path / "absent.lib")
