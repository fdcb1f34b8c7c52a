# ==============================================================================
# test_central_sim.py : Icarus Verilog runs of the central block
# ==============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "tests" / "central_tb.v"
MODELS    = ROOT / "verilog" / "emtal.v"
RTL       = ROOT / "rtl" / "central.v"
ROUTED    = ROOT / "build" / "central" / "routed.v"
STAND_INS = ROOT / "tests" / "cases" / "central_stand_ins.v"

# 1 initial NULL, 32 whole waves, 27 checks for each of 16 single-rail sequences
CHECKS = 465


@dataclass
class Verdict:
    passed:   bool
    reason:   str
    failures: list = field(default_factory=list)

    def kinds(self):
        return {line.split()[1] for line in self.failures}


# ------------------------------------------------------------------------------
# Compile, run and parse
# ------------------------------------------------------------------------------

def verdict(returncode, stdout):
    lines    = [line for line in stdout.splitlines() if line.strip()]
    failures = [line for line in lines if line.startswith("FAIL ") and not re.fullmatch(r"FAIL \d+ of \d+", line)]

    if returncode != 0:
        return Verdict(False, f"vvp exited with {returncode}", failures)
    if not lines:
        return Verdict(False, "no output from vvp", failures)
    final = re.fullmatch(r"PASS (\d+) checks", lines[-1])
    if not final:
        return Verdict(False, f"final line is not PASS: {lines[-1]}", failures)
    if failures:
        return Verdict(False, f"{len(failures)} FAIL lines before PASS", failures)
    if int(final.group(1)) != CHECKS:
        return Verdict(False, f"{final.group(1)} checks run, {CHECKS} expected", failures)
    return Verdict(True, lines[-1], failures)


# Icarus ignores specify blocks without -gspecify. The -s keeps the stand-ins
# and the unused cell models from becoming roots.
def simulate(folder, netlist, extra=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    program = folder / "central.vvp"
    sources = [BENCH, netlist, *extra, MODELS]
    command = ["iverilog", "-g2012", "-gspecify", "-s", "central_tb", "-o", str(program)]

    built = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if built.returncode != 0:
        return Verdict(False, f"iverilog failed: {built.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    return verdict(run.returncode, run.stdout)


def mutant(folder, edits):
    text = RTL.read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"mutant edit does not apply: {old}")
        text = text.replace(old, new)
    netlist = folder / "central_mutant.v"
    netlist.write_text(text)
    return netlist


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_rtl_netlist(tmp_path):
    result = simulate(tmp_path, RTL)
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])


def test_routed_netlist(tmp_path):
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing; run `make blocks` first")
    result = simulate(tmp_path, ROUTED)
    assert result.passed, result.reason + "\n" + "\n".join(result.failures[:20])


# ------------------------------------------------------------------------------
# Testbench against planted bugs
# ------------------------------------------------------------------------------

# name: edits to rtl/central.v, extra sources, kinds that must fail, only those
MUTANTS = {
    "th23w2 A and B swapped": (
        [(".A(x_t[0]), .B(x_t[2]), .C(x_t[3]), .Z(y_t[4])",
          ".A(x_t[2]), .B(x_t[0]), .C(x_t[3]), .Z(y_t[4])")],
        [], {"wave"}, False),
    "aoi21 A1 and B1 swapped": (
        [(".A1(x_t[3]), .A2(x_t[0]), .B1(x_t[2]), .Y(yn_t[2])",
          ".A1(x_t[2]), .A2(x_t[0]), .B1(x_t[3]), .Y(yn_t[2])")],
        [], {"wave"}, False),
    "sleep on an input rail": (
        [(".S(sleep), .Z(z_f[1])", ".S(x_f[3]), .Z(z_f[1])")],
        [], {"wave"}, False),
    "sleep tied low": (
        [(".S(sleep), .Z(z_t[0])", ".S(1'b0), .Z(z_t[0])")],
        [], {"asleep"}, True),
    "z_f fed by the inverted true rail": (
        [(".A(y_f[2]), .B(x_f[2])", ".A(yn_t[2]), .B(x_f[2])")],
        [], {"monotone"}, True),
    "threshold gate without hold": (
        [("emtal_th23w2_1  y5t", "stand_in_th23w2_static y5t")],
        [STAND_INS], {"hold"}, True),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_planted_bug_fails(tmp_path, name):
    edits, extra, kinds, only = MUTANTS[name]
    result = simulate(tmp_path, mutant(tmp_path, edits), extra)
    assert not result.passed
    assert result.failures, result.reason
    assert kinds <= result.kinds()
    if only:
        assert result.kinds() == kinds


# Listed misses: each changes the netlist but no output at a settled step, so
# the testbench passes them.
MISSES = {
    "z_f C tied low": (
        [(".C(x_f[2]), .S(sleep), .Z(z_f[0])", ".C(1'b0), .S(sleep), .Z(z_f[0])")],
        "the B & C term of z_f repeats part of y_f, so it is redundant"),
    "y_f nand2 B tied high": (
        [(".B(yn_f[1]), .Y(y_f[1])", ".B(1'b1), .Y(y_f[1])")],
        "both nand2 pins carry yn_f, so either one alone gives y_f"),
    "aoi21 A1 tied high": (
        [(".A1(x_t[3]), .A2(x_t[0]), .B1(x_t[2]), .Y(yn_t[2])",
          ".A1(1'b1), .A2(x_t[0]), .B1(x_t[2]), .Y(yn_t[2])")],
        "done rises early on a partial DATA wave, which the reference leaves open"),
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
    for name, (edits, reason) in MISSES.items()
])
def test_listed_miss(tmp_path, name):
    edits, _ = MISSES[name]
    result = simulate(tmp_path, mutant(tmp_path, edits))
    assert not result.passed


def test_gate_without_reset_fails_initial_null(tmp_path):
    netlist = mutant(tmp_path, [("emtal_th23w2_1  y3t", "stand_in_th23w2_set_only y3t")])
    result  = simulate(tmp_path, netlist, [STAND_INS])
    assert not result.passed
    first = result.failures[0]
    assert first.startswith("FAIL initial null")
    assert "| y_t 00x000 " in first


def test_missing_netlist_fails(tmp_path):
    result = simulate(tmp_path, tmp_path / "routed.v")
    assert not result.passed
    assert "iverilog failed" in result.reason


def test_garbled_netlist_fails(tmp_path):
    text    = RTL.read_text()
    netlist = tmp_path / "garbled.v"
    netlist.write_text(text[: len(text) // 2])
    result = simulate(tmp_path, netlist)
    assert not result.passed
    assert "iverilog failed" in result.reason


def test_netlist_without_central_fails(tmp_path):
    netlist = tmp_path / "renamed.v"
    netlist.write_text(RTL.read_text().replace("module central (", "module central_renamed ("))
    result = simulate(tmp_path, netlist)
    assert not result.passed
    assert "iverilog failed" in result.reason


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("returncode, stdout, passed", [
    (0, f"PASS {CHECKS} checks\n",                             True),
    (0, f"FAIL 1 of {CHECKS}\n",                               False),
    (0, "",                                                    False),
    (0, f"FAIL wave data pattern 0001 step 0: ...\nPASS {CHECKS} checks\n", False),
    (0, f"PASS {CHECKS - 1} checks\n",                         False),
    (0, f"PASS {CHECKS + 1} checks\n",                         False),
    (1, f"PASS {CHECKS} checks\n",                             False),
    (0, f"PASS {CHECKS} checks\nVCD info: dumpfile\n",         False),
    (0, f"PASS {CHECKS} check\n",                              False),
])
def test_verdict(returncode, stdout, passed):
    assert verdict(returncode, stdout).passed is passed
