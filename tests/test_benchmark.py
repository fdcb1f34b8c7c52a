# ==============================================================================
# test_benchmark.py : pieces of the characteriser benchmark
# ==============================================================================

import json

import pytest

from emtal import benchmark
from emtal.benchmark import BenchmarkError


def characterisation(path, delay):
    cells = [{"name": "emtal_inv_1", "output": "Y", "arcs": [{"cell_rise": [[0.1, delay]], "cell_fall": [[0.1]]}]},
             {"name": "emtal_tie", "output": None, "constants": {"HI": 1, "LO": 0}, "arcs": []},
             {"name": "emtal_tap", "output": None, "arcs": []}]
    path.write_text(json.dumps({"cells": cells}))
    return path


def test_logic_cells_leave_out_the_tap(tmp_path):
    assert benchmark.cells_of(characterisation(tmp_path / "a.json", 0.2)) == ["emtal_inv_1", "emtal_tie"]


@pytest.mark.parametrize("first, second", [(0.2, 0.2031), (0.2031, 0.2)])
def test_largest_delay_change_in_both_orders(tmp_path, first, second):
    old = characterisation(tmp_path / "old.json", first)
    new = characterisation(tmp_path / "new.json", second)
    assert benchmark.largest_delay_change(old, new) == pytest.approx(3.1)


def test_too_few_cores(monkeypatch):
    monkeypatch.setattr(benchmark.os, "sched_getaffinity", lambda pid: {0})
    with pytest.raises(BenchmarkError, match="2 cores are needed, 1 are available"):
        benchmark.cores()


def test_two_last_cores(monkeypatch):
    monkeypatch.setattr(benchmark.os, "sched_getaffinity", lambda pid: {0, 3, 5, 1})
    assert benchmark.cores() == [3, 5]


def test_unknown_commit(tmp_path, repo_root, monkeypatch):
    monkeypatch.chdir(repo_root)
    with pytest.raises(BenchmarkError, match="git archive"):
        benchmark.export("0000000nokit", tmp_path / "baseline")
