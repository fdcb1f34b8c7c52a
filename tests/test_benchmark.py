# ==============================================================================
# test_benchmark.py : pieces of the characteriser benchmark
# ==============================================================================

import json
import subprocess

import pytest

from emtal import benchmark, characterise
from emtal.benchmark import BenchmarkError

UNKNOWN = "0000000000000000000000000000000000000000"

# ------------------------------------------------------------------------------
# Baseline trees and netlists
# ------------------------------------------------------------------------------

BASELINE = """\
from dataclasses import dataclass, field

@dataclass
class Arc:
    sides: list

@dataclass
class Cell:
    name: str
    output: str
    constants: dict = None
    arcs: list = field(default_factory=list)

def core_cells():
    return [Cell("emtal_nand2_1", "Y", arcs=[Arc([{{"B": 1}}]) for _ in range({nand2})]),
            Cell("emtal_tie", None, constants={{"HI": 1, "LO": 0}}),
            Cell("emtal_tap", None)]
"""

NAND2 = """\
.subckt emtal_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 Y A n VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X3 n B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
.ends
"""

# two parallel fingers of one pull-up and one of the pull-down
TIE = """\
.subckt emtal_tie VGND VNB VPB VPWR HI LO
X0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 VPWR LO HI VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 LO HI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
"""


def baseline_tree(folder, nand2=4):
    (folder / "emtal").mkdir(parents=True)
    (folder / "emtal" / "__init__.py").write_text("")
    (folder / "emtal" / "characterise.py").write_text(BASELINE.format(nand2=nand2))
    return folder


def extracted(folder, names=("emtal_nand2_1", "emtal_tie")):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.spice").write_text({"emtal_nand2_1": NAND2, "emtal_tie": TIE}[name])
    return folder


def this_tree(*names):
    """Cells of this tree with the real arcs of each."""
    made = {"emtal_nand2_1": lambda: characterise.boolean_cell("emtal_nand2_1", "Y", "!(A&B)", ["A", "B"]),
            "emtal_inv_1": lambda: characterise.boolean_cell("emtal_inv_1", "Y", "!A", ["A"]),
            "emtal_tie": characterise.tie_cell}
    return [made[name]() for name in names]


def selected(command):
    return command[command.index("--cells") + 1:]


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def test_baseline_cells_read_by_its_own_code(tmp_path):
    tree = baseline_tree(tmp_path / "baseline")
    assert benchmark.baseline_cells(tree) == {"emtal_nand2_1": 4, "emtal_tie": 0}


def test_a_tree_without_the_baseline_code_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(BenchmarkError, match="reading the cells of"):
        benchmark.baseline_cells(tmp_path / "empty")


def test_garbled_baseline_cells_fail(tmp_path):
    tree = baseline_tree(tmp_path / "baseline")
    (tree / "emtal" / "characterise.py").write_text("def core_cells():\n    raise RuntimeError('nokit')\n")
    with pytest.raises(BenchmarkError, match="nokit"):
        benchmark.baseline_cells(tree)


@pytest.mark.parametrize("added, message", [
    ("__file__ = '/nokit/emtal/characterise.py'\n", "imported /nokit/emtal/characterise.py"),
    ("listed = core_cells\n\ndef core_cells():\n    print('nokit')\n    return listed()\n", "unparsed line 'nokit'"),
], ids=["another tree", "unparsed line"])
def test_baseline_that_reads_wrong_fails(tmp_path, added, message):
    tree = baseline_tree(tmp_path / "baseline")
    with open(tree / "emtal" / "characterise.py", "a") as module:
        module.write(added)
    with pytest.raises(BenchmarkError, match=message):
        benchmark.baseline_cells(tree)


def test_selection_is_the_baseline_cells_only(tmp_path):
    tree = baseline_tree(tmp_path / "baseline")
    netlists = extracted(tmp_path / "extracted")
    plan = benchmark.plan(tree, netlists, tmp_path / "run", this_tree("emtal_nand2_1", "emtal_inv_1", "emtal_tie"))
    assert plan.cells == {"emtal_nand2_1": 4, "emtal_tie": 0}
    assert selected(plan.baseline) == ["emtal_nand2_1", "emtal_tie"]
    assert selected(plan.new) == ["emtal_nand2_1", "emtal_tie"]
    assert plan.baseline[plan.baseline.index("--jobs") + 1] == "1"
    assert plan.baseline[plan.baseline.index("--extracted") + 1] == str(netlists.resolve())
    assert "--jobs" not in plan.new


def test_device_cases_against_a_hand_count(tmp_path):
    # nand2: 4 cases x 4 devices on either side; tie: no case, 3 devices
    # as extracted and 2 merged. A second run with 8 cases of nand2 doubles it.
    netlists = extracted(tmp_path / "extracted")
    plan = benchmark.plan(baseline_tree(tmp_path / "baseline"), netlists, tmp_path / "run",
                          this_tree("emtal_nand2_1", "emtal_tie"))
    assert plan.devices == {"emtal_nand2_1": (4, 4), "emtal_tie": (3, 2)}
    assert (plan.device_cases("baseline"), plan.device_cases("new")) == (16, 16)
    plan.cells = {"emtal_nand2_1": 8, "emtal_tie": 1}
    assert (plan.device_cases("baseline"), plan.device_cases("new")) == (35, 34)


def test_missing_netlist_is_refused(tmp_path):
    netlists = extracted(tmp_path / "extracted", names=["emtal_nand2_1"])
    with pytest.raises(BenchmarkError, match="no extracted netlist of emtal_tie"):
        benchmark.plan(baseline_tree(tmp_path / "baseline"), netlists, tmp_path / "run",
                       this_tree("emtal_nand2_1", "emtal_tie"))


def test_netlist_without_transistors_is_refused(tmp_path):
    netlists = extracted(tmp_path / "extracted")
    (netlists / "emtal_tie.spice").write_text(".subckt emtal_tie VGND VPWR HI LO\n.ends\n")
    with pytest.raises(BenchmarkError, match="no transistor"):
        benchmark.plan(baseline_tree(tmp_path / "baseline"), netlists, tmp_path / "run",
                       this_tree("emtal_nand2_1", "emtal_tie"))


def test_baseline_cell_this_tree_lacks_is_refused(tmp_path):
    with pytest.raises(BenchmarkError, match="this tree has no cell emtal_tie of the baseline"):
        benchmark.plan(baseline_tree(tmp_path / "baseline"), extracted(tmp_path / "extracted"),
                       tmp_path / "run", this_tree("emtal_nand2_1", "emtal_inv_1"))


@pytest.mark.parametrize("nand2", [3, 5])
def test_cases_that_differ_are_refused(tmp_path, nand2):
    with pytest.raises(BenchmarkError, match=f"emtal_nand2_1 \\({nand2} against 4\\)"):
        benchmark.plan(baseline_tree(tmp_path / "baseline", nand2), extracted(tmp_path / "extracted"),
                       tmp_path / "run", this_tree("emtal_nand2_1", "emtal_tie"))


# ------------------------------------------------------------------------------
# Refusals of main before any run
# ------------------------------------------------------------------------------

@pytest.fixture
def no_run(monkeypatch):
    """Fails the test when a characteriser starts, through start or any other process."""
    popen = subprocess.Popen

    def started(*args, **kwargs):
        raise AssertionError("a characteriser was started")

    def checked(command, *args, **kwargs):
        if "emtal.characterise" in list(command) or "taskset" in list(command):
            started()
        return popen(command, *args, **kwargs)

    monkeypatch.setattr(benchmark, "start", started)
    monkeypatch.setattr(benchmark.subprocess, "Popen", checked)


def test_main_refuses_a_missing_netlist_before_any_run(tmp_path, repo_root, monkeypatch, no_run):
    monkeypatch.chdir(repo_root)
    monkeypatch.setattr(benchmark, "export", lambda commit, folder: baseline_tree(folder))
    monkeypatch.setattr(benchmark.characterise, "library_cells", lambda: this_tree("emtal_nand2_1", "emtal_tie"))
    netlists = extracted(tmp_path / "extracted", names=["emtal_tie"])
    with pytest.raises(SystemExit) as exit:
        benchmark.main(["--baseline", "HEAD", "--extracted", str(netlists), "--folder", str(tmp_path / "run")])
    assert exit.value.code.startswith("benchmark failed: no extracted netlist of emtal_nand2_1")


def test_main_refuses_an_unknown_commit_before_export(tmp_path, repo_root, monkeypatch, no_run):
    def exported(*args):
        raise AssertionError("an unknown commit was exported")
    monkeypatch.chdir(repo_root)
    monkeypatch.setattr(benchmark, "export", exported)
    with pytest.raises(SystemExit) as exit:
        benchmark.main(["--baseline", UNKNOWN, "--extracted", str(extracted(tmp_path / "extracted")),
                        "--folder", str(tmp_path / "run")])
    assert exit.value.code == f"benchmark failed: commit {UNKNOWN} does not exist in this repository"


def test_main_refuses_a_missing_extraction(tmp_path, repo_root, monkeypatch, no_run):
    monkeypatch.chdir(repo_root)
    with pytest.raises(SystemExit) as exit:
        benchmark.main(["--extracted", str(tmp_path / "nokit"), "--folder", str(tmp_path / "run")])
    assert "nokit is missing; run make extract first" in exit.value.code


def test_exit_status_of_a_refusal_is_1(tmp_path, repo_root):
    result = subprocess.run([benchmark.sys.executable, "-m", "emtal.benchmark", "--baseline", UNKNOWN,
                             "--folder", str(tmp_path / "run"), "--extracted", str(tmp_path)],
                            cwd=repo_root, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


def test_resolve_gives_the_full_hash(repo_root, monkeypatch):
    monkeypatch.chdir(repo_root)
    assert len(benchmark.resolve("HEAD")) == 40


def test_export_of_an_unknown_commit_fails(tmp_path, repo_root, monkeypatch):
    monkeypatch.chdir(repo_root)
    with pytest.raises(BenchmarkError, match="git archive"):
        benchmark.export("0000000nokit", tmp_path / "baseline")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def arc(pin, when, delay, slews=(0.01, 0.05), loads=(0.0005,)):
    table = [[0.1] * len(loads) for _ in slews]
    table[-1][-1] = delay
    return {"pin": pin, "when": when, "index_1": list(slews), "index_2": list(loads),
            "cell_rise": table, "cell_fall": [[0.1] * len(loads) for _ in slews]}


def characterisation(path, delay, arcs=None):
    arcs = arcs if arcs is not None else [arc("A", None, 0.1), arc("B", "!A", delay)]
    cells = [{"name": "emtal_nand2_1", "output": "Y", "arcs": arcs},
             {"name": "emtal_tie", "output": None, "constants": {"HI": 1, "LO": 0}, "arcs": []},
             {"name": "emtal_tap", "output": None, "arcs": []}]
    path.write_text(json.dumps({"cells": cells}))
    return path


def test_logic_cells_leave_out_the_tap(tmp_path):
    assert benchmark.cells_of(characterisation(tmp_path / "a.json", 0.2)) == ["emtal_nand2_1", "emtal_tie"]


@pytest.mark.parametrize("first, second", [(0.2, 0.2031), (0.2031, 0.2)])
def test_largest_delay_change_in_both_orders(tmp_path, first, second):
    old = characterisation(tmp_path / "old.json", first)
    new = characterisation(tmp_path / "new.json", second)
    assert benchmark.largest_delay_change(old, new) == pytest.approx(3.1)


def test_arcs_match_by_pin_and_when(tmp_path):
    old = characterisation(tmp_path / "old.json", 0.2)
    new = characterisation(tmp_path / "new.json", 0.2, [arc("B", "!A", 0.2), arc("A", None, 0.1)])
    assert benchmark.largest_delay_change(old, new) == 0.0


def test_points_match_by_index_values(tmp_path):
    # same point 0.05 ns at 0.0005 pF, written in the other row order
    old = characterisation(tmp_path / "old.json", 0.2)
    turned = arc("B", "!A", 0.2, slews=(0.05, 0.01))
    turned["cell_rise"] = [[0.2], [0.1]]
    new = characterisation(tmp_path / "new.json", 0.2, [arc("A", None, 0.1), turned])
    assert benchmark.largest_delay_change(old, new) == 0.0


def test_missing_arc_fails(tmp_path):
    old = characterisation(tmp_path / "old.json", 0.2)
    new = characterisation(tmp_path / "new.json", 0.2, [arc("A", None, 0.1), arc("B", "A", 0.2)])
    with pytest.raises(BenchmarkError, match="emtal_nand2_1: arcs .* in one characterisation only"):
        benchmark.largest_delay_change(old, new)


@pytest.mark.parametrize("order", ["old", "new"])
def test_missing_grid_point_fails(tmp_path, order):
    full = characterisation(tmp_path / "full.json", 0.2)
    short = characterisation(tmp_path / "short.json", 0.2, [arc("A", None, 0.1), arc("B", "!A", 0.2, slews=(0.05,))])
    pair = (full, short) if order == "old" else (short, full)
    with pytest.raises(BenchmarkError, match=r"B when !A cell_rise: points \[\(0.01, 0.0005\)\]"):
        benchmark.largest_delay_change(*pair)


@pytest.mark.parametrize("order", ["old", "new"])
def test_bend_point_of_one_side_is_left_out(tmp_path, order):
    full = characterisation(tmp_path / "full.json", 0.2)
    bent = arc("B", "!A", 0.2, slews=(0.01, 0.03, 0.05))
    bent["cell_rise"][1][0] = 9.0
    bent = characterisation(tmp_path / "bent.json", 0.2, [arc("A", None, 0.1), bent])
    pair = (full, bent) if order == "old" else (bent, full)
    assert benchmark.largest_delay_change(*pair) == 0.0


def test_missing_delay_table_fails(tmp_path):
    old = characterisation(tmp_path / "old.json", 0.2)
    lacking = arc("B", "!A", 0.2)
    del lacking["cell_fall"]
    new = characterisation(tmp_path / "new.json", 0.2, [arc("A", None, 0.1), lacking])
    with pytest.raises(BenchmarkError, match="delay tables differ"):
        benchmark.largest_delay_change(old, new)


def test_table_that_misses_its_indices_fails(tmp_path):
    old = characterisation(tmp_path / "old.json", 0.2)
    short = arc("B", "!A", 0.2)
    short["cell_rise"] = [[0.1]]
    new = characterisation(tmp_path / "new.json", 0.2, [arc("A", None, 0.1), short])
    with pytest.raises(BenchmarkError, match="does not match its indices"):
        benchmark.largest_delay_change(old, new)


def test_missing_cell_fails(tmp_path):
    old = characterisation(tmp_path / "old.json", 0.2)
    new = tmp_path / "new.json"
    new.write_text(json.dumps({"cells": json.loads(old.read_text())["cells"][1:]}))
    with pytest.raises(BenchmarkError, match="cells emtal_nand2_1 are in one characterisation only"):
        benchmark.largest_delay_change(old, new)


def test_no_delay_at_all_fails(tmp_path):
    old = characterisation(tmp_path / "old.json", 0.2, [])
    new = characterisation(tmp_path / "new.json", 0.2, [])
    with pytest.raises(BenchmarkError, match="no delay to compare"):
        benchmark.largest_delay_change(old, new)


# ------------------------------------------------------------------------------
# Cores
# ------------------------------------------------------------------------------

def test_too_few_cores(monkeypatch):
    monkeypatch.setattr(benchmark.os, "sched_getaffinity", lambda pid: {0})
    with pytest.raises(BenchmarkError, match="2 cores are needed, 1 are available"):
        benchmark.cores()


def test_two_last_cores(monkeypatch):
    monkeypatch.setattr(benchmark.os, "sched_getaffinity", lambda pid: {0, 3, 5, 1})
    assert benchmark.cores() == [3, 5]
