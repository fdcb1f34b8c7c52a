# ==============================================================================
# test_sides.py : probed tables held against every side state
# ==============================================================================

import json

import pytest

from emtal import sides
from emtal.characterise import PROBES
from emtal.sides import SidesError

SLEWS = [PROBES[0][0], 0.3]
LOADS = [PROBES[0][1], 0.05]
VDD = 1.6


def side(delay, slew=0.1, energy=0.01):
    grid = lambda value: [[value] * len(LOADS) for _ in SLEWS]
    return {"delay": grid(delay), "slew": grid(slew), "energy": grid(energy)}


def full_run(path, first, second):
    """One timing group of a NAND B pin with two side states."""
    arc = {"pin": "B", "when": None, "sense": "negative_unate", "index_1": SLEWS, "index_2": LOADS,
           "sides": {"rise": [first, second], "fall": [side(0.2), side(0.2)]}}
    cell = {"name": "emtal_nand2_1", "arcs": [arc], "capacitance": {"B": {"rise": 0.002, "fall": 0.002}}}
    path.write_text(json.dumps({"corner": {"vdd": VDD}, "cells": [cell]}))
    return path


def statistics(path, kept, bends=None):
    arcs = [{"cell": "emtal_nand2_1", "pin": "B", "when": None, "edge": edge, "out_edge": out, "kept_sides": kept}
            for edge, out in (("fall", "rise"), ("rise", "fall"))]
    path.write_text(json.dumps({"arcs": arcs, "bends": bends}))
    return path


def liberty(path, delay, slew=0.1, energy=0.01, capacitance=0.002):
    def table(kind, value):
        rows = ", ".join(f'"{", ".join(str(value) for _ in LOADS)}"' for _ in SLEWS)
        return (f'{kind} ("t") {{ index_1 ("{", ".join(map(str, SLEWS))}"); '
                f'index_2 ("{", ".join(map(str, LOADS))}"); values ({rows}); }}')
    text = f"""library (test) {{
  cell ("emtal_nand2_1") {{
    pin ("B") {{ direction : input; capacitance : 0.002; rise_capacitance : {capacitance}; fall_capacitance : 0.002; }}
    pin ("Y") {{
      direction : output;
      timing () {{ related_pin : "B"; {table("cell_rise", delay)} {table("rise_transition", slew)}
                  {table("cell_fall", 0.2)} {table("fall_transition", 0.1)} }}
      internal_power () {{ related_pin : "B"; {table("rise_power", energy)} {table("fall_power", 0.01)} }}
    }}
  }}
}}
"""
    path.write_text(text)
    return path


def run(tmp_path, first, second, kept, committed, bends=None, **figures):
    return sides.main(["--full", str(full_run(tmp_path / "full.json", first, second)),
                       "--kept", str(statistics(tmp_path / "statistics.json", kept, bends)),
                       "--liberty", str(liberty(tmp_path / "cell.lib", committed, **figures))])


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("committed, status", [(0.1 * 1.0009, 0), (0.1 * 1.0011, 1)])
def test_committed_delay_just_inside_and_past_the_limit(tmp_path, committed, status):
    assert run(tmp_path, side(0.1), side(0.05), [0], committed) == status


def test_energy_against_the_supply_energy_by_hand(tmp_path):
    # supply energy at the larger load: 0.01 pJ + 0.05 pF x 1.6^2 V^2 = 0.138 pJ
    inside = 0.01 + 0.0009 * 0.01           # 0.09 % of the smallest supply energy, 0.01128 pJ
    assert run(tmp_path, side(0.1), side(0.05), [0], 0.1, energy=inside) == 0
    outside = 0.01 + 0.0011 * (0.01 + LOADS[0] * VDD ** 2)
    assert run(tmp_path, side(0.1), side(0.05), [0], 0.1, energy=outside) == 1


def test_selection_that_drops_the_slowest_side_fails(tmp_path, capsys):
    # side 1 is slower off the probe points too, and only side 0 was kept
    assert run(tmp_path, side(0.1), side(0.2), [0], 0.2) == 1
    line = next(line for line in capsys.readouterr().out.splitlines() if line.split()[:2] == ["selection", "delay"])
    assert "50.0000%  over" in line and "at 0.01 ns, 0.05 pF" in line


def test_added_points_ran_every_side_state(tmp_path, capsys):
    # side 1 is slower everywhere and only side 0 was kept, but the bend
    # probes added 0.3 ns and 0.05 pF, where every side state ran
    bends = {"slews": [0.3], "loads": [0.05]}
    assert run(tmp_path, side(0.1), side(0.2), [0], 0.2, bends=bends) == 0
    capsys.readouterr()
    bends = {"slews": [0.3], "loads": []}
    assert run(tmp_path, side(0.1), side(0.2), [0], 0.2, bends=bends) == 1
    line = next(line for line in capsys.readouterr().out.splitlines() if line.split()[:2] == ["selection", "delay"])
    assert "at 0.01 ns, 0.05 pF" in line


@pytest.mark.parametrize("bends", ["missing", {"slews": [0.3]}, {"slews": ["fast"], "loads": []}])
def test_garbled_record_of_the_bend_probes_fails(tmp_path, capsys, bends):
    path = statistics(tmp_path / "statistics.json", [0], None if bends == "missing" else bends)
    if bends == "missing":
        path.write_text(json.dumps({key: value for key, value in json.loads(path.read_text()).items()
                                    if key != "bends"}))
    assert sides.main(["--full", str(full_run(tmp_path / "full.json", side(0.1), side(0.05))), "--kept", str(path),
                       "--liberty", str(liberty(tmp_path / "cell.lib", 0.1))]) == 1
    error = capsys.readouterr().err
    assert "bend probes" in error or "added index points" in error


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_slowest_of_either_order(tmp_path, order):
    first, second = side(order[0]), side(order[1])
    kept = [0] if order[0] > order[1] else [1]
    assert run(tmp_path, first, second, kept, 0.2) == 0


def test_every_point_past_the_limit_is_listed(tmp_path, capsys):
    assert run(tmp_path, side(0.1), side(0.05), [0], 0.1 * 1.0011) == 1
    over = [line for line in capsys.readouterr().out.splitlines() if line.startswith("over: committed delay")]
    assert len(over) == len(SLEWS) * len(LOADS)


def test_worst_point_is_kept_in_either_order():
    worst = sides.Worst()
    worst.take(0.002, "a")
    worst.take(0.001, "b")
    assert (worst.share, worst.where) == (0.002, "a")
    worst = sides.Worst()
    worst.take(0.001, "b")
    worst.take(0.002, "a")
    assert (worst.share, worst.where) == (0.002, "a")


def test_capacitance_past_the_limit_fails(tmp_path):
    assert run(tmp_path, side(0.1), side(0.05), [0], 0.1, capacitance=0.002 * 1.0011) == 1


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_full_run_fails(tmp_path, capsys):
    status = sides.main(["--full", str(tmp_path / "none.json"),
                         "--kept", str(statistics(tmp_path / "s.json", [0])),
                         "--liberty", str(liberty(tmp_path / "cell.lib", 0.1))])
    assert status == 1 and "no characterisation" in capsys.readouterr().err


def test_full_run_without_side_tables_fails(tmp_path):
    path = full_run(tmp_path / "full.json", side(0.1), side(0.05))
    data = json.loads(path.read_text())
    del data["cells"][0]["arcs"][0]["sides"]
    path.write_text(json.dumps(data))
    with pytest.raises(SidesError, match="--sides all"):
        sides.full_arcs(data, path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("library (test) { cell (")
    with pytest.raises(SidesError, match="not read as Liberty"):
        sides.liberty_tables(path)


def test_missing_table_fails(tmp_path, capsys):
    path = liberty(tmp_path / "cell.lib", 0.1)
    path.write_text(path.read_text().replace("rise_power", "nokit_power"))
    status = sides.main(["--full", str(full_run(tmp_path / "full.json", side(0.1), side(0.05))),
                         "--kept", str(statistics(tmp_path / "s.json", [0])), "--liberty", str(path)])
    assert status == 1 and "no rise energy table" in capsys.readouterr().err


def test_statistics_without_kept_sides_fails(tmp_path):
    path = tmp_path / "s.json"
    path.write_text(json.dumps({"arcs": [{"cell": "emtal_nand2_1", "pin": "B"}]}))
    with pytest.raises(SidesError, match="no kept side states"):
        sides.kept_sides(json.loads(path.read_text()), path)


def test_kept_side_out_of_range_fails(tmp_path):
    assert run(tmp_path, side(0.1), side(0.05), [2], 0.1) == 1
