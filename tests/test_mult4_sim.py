# ==============================================================================
# test_mult4_sim.py : mult4 netlist, cell counts and Icarus Verilog runs
# ==============================================================================

import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from emtal import netlist

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "tests" / "mult4_tb.v"
MONITORS  = ROOT / "tests" / "mult4_monitor_tb.v"
MODELS    = ROOT / "verilog" / "emtal.v"
TOP       = ROOT / "rtl" / "mult4_top.v"
PASS      = ROOT / "flow" / "dual_rail.py"
STAND_INS = ROOT / "tests" / "cases" / "mult4_stand_ins.v"
ROUTED    = ROOT / "build" / "mult4" / "routed.v"

# 1 initial NULL; for each of 256 pairs 5 checks in the DATA wave and 4 in the
# NULL wave, and one more for the 128 pairs that sleep the MTNCL register first
CHECKS = 2433

# every product bit NULL, 0 or 1
MONITOR_CHECKS = 3 ** 8

LOGIC = ("emtal_inv_1", "emtal_buf_2", "emtal_nand2_1", "emtal_nor2_1", "emtal_aoi21_1", "emtal_oai21_1",
         "emtal_th22_1", "emtal_th23w2_1", "emtal_th23w2s_1", "emtal_tie")

# registers and monitors, written by hand in rtl/mult4_top.v
HAND = {"emtal_th22_1": 5, "emtal_nor2_1": 3 + 12, "emtal_th23w2s_1": 2, "emtal_buf_2": 1, "emtal_tie": 1,
        "emtal_aoi21_1": 4, "emtal_oai21_1": 4, "emtal_nand2_1": 6, "emtal_inv_1": 2}

# 36 AND, 8 OR and 20 XOR
ARRAY = {
    "weighted": {"emtal_th22_1": 172, "emtal_th23w2_1": 84, "emtal_nor2_1": 44, "emtal_inv_1": 44},
    "minterm":  {"emtal_th22_1": 256, "emtal_th23w2_1": 128},
}


@dataclass
class Verdict:
    passed:   bool
    reason:   str
    failures: list = field(default_factory=list)
    done:     float = None
    null:     float = None

    def kinds(self):
        return {line.split()[1] for line in self.failures}


# ------------------------------------------------------------------------------
# Netlist from the committed sources
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def arrays(mult4_json):
    found = {}
    for mode in ARRAY:
        found[mode] = mult4_json.parent / f"array_{mode}.v"
        result = subprocess.run([sys.executable, str(PASS), str(mult4_json), str(found[mode]), "--mode", mode],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
    return found


# ------------------------------------------------------------------------------
# Compile, run and parse
# ------------------------------------------------------------------------------

def verdict(returncode, stdout, checks=CHECKS, delays=True):
    lines    = [line for line in stdout.splitlines() if line.strip()]
    failures = [line for line in lines if line.startswith("FAIL ") and not re.fullmatch(r"FAIL \d+ of \d+", line)]
    figures  = dict(re.findall(r"^(DATA to p_done|NULL to p_null): (\d+\.\d+) ns at most, pair \d+$",
                               stdout, re.M))

    if returncode != 0:
        return Verdict(False, f"vvp exited with {returncode}", failures)
    if not lines:
        return Verdict(False, "no output from vvp", failures)
    final = re.fullmatch(r"PASS (\d+) checks", lines[-1])
    if not final:
        return Verdict(False, f"final line is not PASS: {lines[-1]}", failures)
    if failures:
        return Verdict(False, f"{len(failures)} FAIL lines before PASS", failures)
    if int(final.group(1)) != checks:
        return Verdict(False, f"{final.group(1)} checks run, {checks} expected", failures)
    if not delays:
        return Verdict(True, lines[-1], failures)
    if len(figures) != 2 or not all(float(value) > 0.0 for value in figures.values()):
        return Verdict(False, "no DATA to p_done or NULL to p_null delay", failures)
    return Verdict(True, lines[-1], failures, float(figures["DATA to p_done"]), float(figures["NULL to p_null"]))


# Icarus ignores specify blocks without -gspecify. The -s keeps the stand-ins
# and the unused cell models from becoming roots.
def simulate(folder, sources, extra=(), bench=BENCH):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    program = folder / f"{bench.stem}.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-s", bench.stem, "-o", str(program)]

    built = subprocess.run(command + [str(source) for source in (bench, *sources, *extra, MODELS)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        return Verdict(False, f"iverilog failed: {built.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True, timeout=600)
    if bench == MONITORS:
        return verdict(run.returncode, run.stdout, MONITOR_CHECKS, delays=False)
    return verdict(run.returncode, run.stdout)


def mutant(folder, source, edits):
    text = source.read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"mutant edit does not apply: {old}")
        text = text.replace(old, new)
    copy = folder / f"mutant_{source.name}"
    copy.write_text(text)
    return copy


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ARRAY)
def test_cell_counts(arrays, mode):
    top, rows, total = netlist.summary([TOP, arrays[mode]], ROOT / "lef", ROOT / "cells")
    print("\n" + "\n".join(netlist.table(top, rows, total)))
    counts = {cell: count for cell, count, _, _ in rows}
    expected = {cell: HAND.get(cell, 0) + ARRAY[mode].get(cell, 0) for cell in LOGIC}
    assert top == "mult4"
    assert counts == expected
    assert set(counts) == set(LOGIC)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ARRAY)
def test_mapped_netlist(tmp_path, arrays, mode):
    result = simulate(tmp_path, [TOP, arrays[mode]])
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])
    print(f"\n{mode}: DATA to p_done {result.done:.3f} ns, NULL to p_null {result.null:.3f} ns at most")


# The routed netlist from OpenROAD has power ports on the top and the cells'
# power pins connected; the testbench leaves those ports open.
def test_netlist_with_power_pins(tmp_path, arrays):
    sources = []
    for source in (TOP, arrays["weighted"]):
        text = source.read_text()
        text = re.sub(r"^(\s*emtal_\w+\s+\w+\s*\(.*)\);$",
                      r"\1, .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));", text, flags=re.M)
        text = re.sub(r"^module (mult4_array_dual) \((.*)\);$", r"module \1 (\2, VPWR, VGND);\n  inout VPWR;\n"
                      r"  inout VGND;", text, flags=re.M)
        text = text.replace("module mult4 (\n", "module mult4 (\n  inout  wire       VPWR,\n"
                                                 "  inout  wire       VGND,\n")
        text = text.replace("  mult4_array_dual array (\n", "  mult4_array_dual array (\n    .VPWR (VPWR),\n"
                                                            "    .VGND (VGND),\n")
        copy = tmp_path / f"powered_{source.name}"
        copy.write_text(text)
        sources.append(copy)
    assert sources[0].read_text().count(".VPWR(VPWR)") == 40
    assert sources[1].read_text().count(".VNB(VGND)") == 344
    result = simulate(tmp_path, sources)
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])


def test_routed_netlist(tmp_path):
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing; run `make blocks` first")
    result = simulate(tmp_path, [ROUTED])
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])
    print(f"\nrouted: DATA to p_done {result.done:.3f} ns, NULL to p_null {result.null:.3f} ns at most")


def test_routed_monitors_over_every_product_state(tmp_path):
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing; run `make blocks` first")
    result = simulate(tmp_path, [ROUTED], bench=MONITORS)
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])


def test_monitors_over_every_product_state(tmp_path, arrays):
    result = simulate(tmp_path, [TOP, arrays["weighted"]], bench=MONITORS)
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])


# ------------------------------------------------------------------------------
# Testbench against planted bugs
# ------------------------------------------------------------------------------

# name: file edited (top or array), edits, kinds that must fail
MUTANTS = {
    "partial product rails swapped": (
        "array",
        [(".Z(pp_5_t));", ".Z(pp_5_swapped));"),
         (".Y(pp_5_f));", ".Y(pp_5_t));"),
         (".Z(pp_5_swapped));", ".Z(pp_5_f));")],
        {"product"}),
    "NCL register th22_1 as and without hold": (
        "top",
        [("emtal_th22_1 ncl_t0 (.A(p_t[0]), .B(ncl_ki), .Z(ncl_q_t[0]));",
          "and ncl_t0 (ncl_q_t[0], p_t[0], ncl_ki);")],
        {"hold"}),
    "mt_ko stuck high": (
        "top",
        [("emtal_nor2_1    mt_c   (.A(mt_q_t), .B(mt_q_f), .Y(mt_ko));", "assign mt_ko = 1'b1;")],
        {"register"}),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_planted_bug_fails(tmp_path, arrays, name):
    part, edits, kinds = MUTANTS[name]
    top = mutant(tmp_path, TOP, edits) if part == "top" else TOP
    array = mutant(tmp_path, arrays["weighted"], edits) if part == "array" else arrays["weighted"]
    result = simulate(tmp_path, [top, array])
    assert not result.passed
    assert result.failures, result.reason
    assert kinds <= result.kinds(), sorted(result.kinds())


# The array settles product bit 1 early in every wave, so only the monitor
# testbench sees a monitor that ignores it.
MONITOR_MUTANTS = {
    "p_done without bit 1": [(".B1(bit_null[1]), .Y(odd_data[0])", ".B1(bit_null[3]), .Y(odd_data[0])")],
    "p_null without bit 1": [(".A(bit_null[0]), .B(bit_null[1]), .Y(pair_some[0])",
                              ".A(bit_null[0]), .B(bit_null[0]), .Y(pair_some[0])")],
}


@pytest.mark.parametrize("name", MONITOR_MUTANTS)
def test_planted_monitor_bug_fails(tmp_path, arrays, name):
    top = mutant(tmp_path, TOP, MONITOR_MUTANTS[name])
    result = simulate(tmp_path, [top, arrays["weighted"]], bench=MONITORS)
    assert not result.passed
    assert result.kinds() == {"monitor"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                               reason="product bit 1 always settles before the deep bits"))
    for name in MONITOR_MUTANTS
])
def test_listed_miss_of_the_pair_testbench(tmp_path, arrays, name):
    top = mutant(tmp_path, TOP, MONITOR_MUTANTS[name])
    assert not simulate(tmp_path, [top, arrays["weighted"]]).passed


def test_gate_without_reset_fails_initial_null(tmp_path, arrays):
    top = mutant(tmp_path, TOP, [("emtal_th22_1 ncl_t0 ", "stand_in_th22_set_only ncl_t0 ")])
    result = simulate(tmp_path, [top, arrays["weighted"]], [STAND_INS])
    assert not result.passed
    first = result.failures[0]
    assert first.startswith("FAIL initial pair -1 ")
    assert "ncl_q_t 0x " in first


def test_missing_netlist_fails(tmp_path):
    result = simulate(tmp_path, [TOP, tmp_path / "array.v"])
    assert not result.passed
    assert "iverilog failed" in result.reason


def test_garbled_netlist_fails(tmp_path, arrays):
    text = arrays["weighted"].read_text()
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text[: len(text) // 2])
    result = simulate(tmp_path, [TOP, garbled])
    assert not result.passed
    assert "iverilog failed" in result.reason


def test_netlist_without_mult4_fails(tmp_path, arrays):
    renamed = mutant(tmp_path, TOP, [("module mult4 (", "module mult4_renamed (")])
    result = simulate(tmp_path, [renamed, arrays["weighted"]])
    assert not result.passed
    assert "iverilog failed" in result.reason


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

DELAYS = "DATA to p_done: 6.500 ns at most, pair 239\nNULL to p_null: 8.000 ns at most, pair 235\n"


@pytest.mark.parametrize("returncode, stdout, passed", [
    (0, f"{DELAYS}PASS {CHECKS} checks\n",                        True),
    (0, f"{DELAYS}FAIL 1 of {CHECKS}\n",                          False),
    (0, "",                                                       False),
    (0, f"FAIL hold pair 3 (a 3 b 0) at 1.0 ns: ...\n{DELAYS}PASS {CHECKS} checks\n", False),
    (0, f"{DELAYS}PASS {CHECKS - 1} checks\n",                    False),
    (0, f"{DELAYS}PASS {CHECKS + 1} checks\n",                    False),
    (1, f"{DELAYS}PASS {CHECKS} checks\n",                        False),
    (0, f"{DELAYS}PASS {CHECKS} checks\nVCD info: dumpfile\n",    False),
    (0, f"PASS {CHECKS} checks\n",                                False),
    (0, f"{DELAYS.replace('6.500', '0.000')}PASS {CHECKS} checks\n", False),
])
def test_verdict(returncode, stdout, passed):
    assert verdict(returncode, stdout).passed is passed


@pytest.mark.parametrize("stdout, passed", [
    (f"PASS {MONITOR_CHECKS} checks\n",     True),
    (f"PASS {MONITOR_CHECKS - 1} checks\n", False),
    (f"FAIL monitor p_t 0 p_f 0: ...\nPASS {MONITOR_CHECKS} checks\n", False),
])
def test_monitor_verdict(stdout, passed):
    assert verdict(0, stdout, MONITOR_CHECKS, delays=False).passed is passed


def test_verdict_reads_the_delays():
    result = verdict(0, f"{DELAYS}PASS {CHECKS} checks\n")
    assert (result.done, result.null) == (6.5, 8.0)
