# ==============================================================================
# test_hold_sets.py : last-change hold set against every order of changes
# ==============================================================================

import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from emtal import benches, spread
from emtal.benches import HOLD_GATES, HOLD_LIMIT, BenchError
from emtal.characterise import corners
from emtal.gates import BY_NAME

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
FAULTS = ["hold1_z_removed", "hold1_b_removed", "th22_hold1_z_removed"]
# share of VDD: ngspice's default relative tolerance, under which the bench runs
RESOLUTION = 1e-3


def last_changes_of_every_order(gate):
    """(pattern, level, input, pattern before) of each held window of the
    every-order walks."""
    found = set()
    for direction, start, steps in gate.every_order():
        before = start
        for pattern in steps:
            if gate.held(pattern):
                pin, = set(before) ^ set(pattern)
                found.add((pattern, int(direction == "fall"), pin, tuple(before)))
            before = pattern
    return found


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["th22", "th23w2", "th23", "th33", "th44", "th34w2", "thxor0"])
def test_last_changes_are_those_of_every_order(name):
    gate = BY_NAME[name]
    assert last_changes_of_every_order(gate) == set(gate.last_changes())


def test_window_counts_of_the_core_gates():
    assert [len(benches.hold_schedule(gate, "every")[1]) for gate in (benches.TH22, benches.TH23W2)] == [4, 12]
    assert [len(benches.hold_schedule(gate, "last")[1]) for gate in (benches.TH22, benches.TH23W2)] == [4, 6]


# ------------------------------------------------------------------------------
# Both sets in ngspice
# ------------------------------------------------------------------------------

def run_sets(root, netlists, corner_names, folder):
    """Both sets at each corner, side by side, one ngspice process each."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    known = corners(root / "signoff/library.limits.toml")
    jobs = [(name, walks) for name in corner_names for walks in benches.WALKS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {job: pool.submit(spread.run_hold, known[job[0]], netlists, folder / job[0], job[1])
                   for job in jobs}
        return {job: future.result()[0] for job, future in futures.items()}


@pytest.fixture(scope="module")
def extracted(repo_root, tmp_path_factory):
    netlists = [repo_root / "build/extracted" / f"{gate.cell}.spice" for gate in HOLD_GATES]
    for netlist in netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make extract first")
    return run_sets(repo_root, netlists, CORNERS, tmp_path_factory.mktemp("hold_sets"))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gate", HOLD_GATES, ids=lambda gate: gate.short)
@pytest.mark.parametrize("figure", ["droop", "node"])
def test_same_worst_droop(extracted, corner, gate, figure):
    every = getattr(extracted[(corner, "every")][gate.short], figure)
    last = getattr(extracted[(corner, "last")][gate.short], figure)
    assert abs(every - last) <= RESOLUTION, \
        f"{gate.short} {figure} at {corner}: every order {every:.6g}, last change {last:.6g}"


@pytest.fixture(scope="module")
def faulted(repo_root, tmp_path_factory):
    """Both sets at ss on the schematics of copies with each hold1 fault."""
    assert shutil.which("patch"), "patch is not on PATH"
    results = {}
    for fault in FAULTS:
        copy = tmp_path_factory.mktemp(fault)
        shutil.copytree(repo_root / "cells", copy / "cells")
        shutil.copytree(repo_root / "emtal/cells", copy / "emtal/cells")
        patch = repo_root / "tests/faults" / f"{fault}.patch"
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
        netlists = [copy / "cells" / f"{gate.cell}.spice" for gate in HOLD_GATES]
        results[fault] = run_sets(repo_root, netlists, ["ss_100C_1v60"], copy / "runs")
    return results


@pytest.mark.parametrize("fault, gate", [("hold1_z_removed", "th23w2_1"), ("hold1_b_removed", "th23w2_1"),
                                         ("th22_hold1_z_removed", "th22_1")])
def test_both_sets_catch_a_hold1_fault_in_the_same_window(faulted, fault, gate):
    """A floating X moves with the bench's step far more than the healthy
    gates do, so the faulted droops are compared by their window, not by
    value."""
    runs = faulted[fault]
    every = runs[("ss_100C_1v60", "every")][gate]
    last = runs[("ss_100C_1v60", "last")][gate]
    assert every.node > HOLD_LIMIT and last.node > HOLD_LIMIT
    worst_every, = every.worst("x")
    worst_last, = last.worst("x")
    assert (worst_every.pattern, worst_every.rail) == (worst_last.pattern, worst_last.rail)
    assert last_input(worst_every.walk, worst_every.pattern) == worst_last.walk.split(":")[-1]


def last_input(walk, pattern):
    """The input whose change reached a window of an every-order walk:
    rise:B,C,A reaches BC by C, fall:ABC:A,B,C reaches C by B."""
    parts = walk.split(":")
    order = parts[-1].split(",")
    if parts[0] == "rise":
        return order[len(pattern) - 1]
    return order[len(parts[1]) - len(pattern) - 1]


@pytest.mark.parametrize("walk, pattern, pin", [("rise:B,C,A", "BC", "C"), ("rise:B,C,A", "B", "B"),
                                                ("fall:ABC:A,B,C", "C", "B"), ("fall:AB:B,A", "A", "B")])
def test_last_input_of_a_walk(walk, pattern, pin):
    assert last_input(walk, pattern) == pin


# ------------------------------------------------------------------------------
# Logs of either set
# ------------------------------------------------------------------------------

def printed(walks):
    """A log of the hold deck with every window 1 and 2 mV off its rails."""
    lines = []
    for gate in HOLD_GATES:
        _, windows, _ = benches.hold_schedule(gate, walks)
        lines += [f"window {gate.short} {index} {''.join(pattern)} {'high' if level else 'low'} {label} "
                  "z 0.0018 x 0.0036" for index, (_, _, level, pattern, label) in enumerate(windows)]
        lines += [f"{gate.short}_droop_frac = 0.001", f"{gate.short}_node_droop_frac = 0.002", f"{gate.short}_pass = 1"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("walks", benches.WALKS)
def test_log_of_either_set_reads(walks):
    runs = spread.read_log(printed(walks), 1.8, "case", walks)
    assert len(runs["th23w2_1"].windows) == len(benches.hold_schedule(benches.TH23W2, walks)[1])
    assert runs["th22_1"].node == pytest.approx(0.002)


def test_log_of_the_other_set_fails():
    with pytest.raises(spread.SpreadError, match="not those of the hold deck"):
        spread.read_log(printed("every"), 1.8, "case", "last")


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        benches.run_batch(tmp_path / "bad.sp", "EMTAL bad deck\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\n"
                          "meas tran nothing find v(b) at=5n\n.endc\n.end\n")
    assert (tmp_path / "bad.log").is_file()


def test_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        benches.run_batch(tmp_path / "deck.sp", "EMTAL deck\n.end\n")
