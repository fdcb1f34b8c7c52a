# ==============================================================================
# test_characterise.py : arcs, side states and picks of the characteriser
# ==============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass

import pytest

from emtal import characterise as ch
from emtal.characterise import Arc, CharacteriseError, Run


def cells():
    return {cell.name: cell for cell in ch.core_cells()}


# ------------------------------------------------------------------------------
# Functions and side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [({"A1": 1, "A2": 1, "B1": 0}, 0),
                                              ({"A1": 1, "A2": 0, "B1": 0}, 1),
                                              ({"A1": 0, "A2": 0, "B1": 1}, 0)])
def test_evaluate_aoi21(values, expected):
    assert ch.evaluate("!((A1&A2)|B1)", values) == expected


def test_evaluate_unknown_input():
    with pytest.raises(CharacteriseError, match="without a value"):
        ch.evaluate("!(A&B)", {"A": 1})


def test_side_states_of_aoi21():
    arcs = [arc for arc in cells()["emtal_aoi21_1"].arcs if arc.pin == "B1"]
    assert len(arcs) == 2
    assert sorted(tuple(sorted(side.items())) for side in arcs[0].sides) == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert {arc.out_edge for arc in arcs} == {"rise", "fall"}
    assert all(arc.edge != arc.out_edge for arc in arcs)


def test_sleep_pin_of_th23w2s():
    arcs = [arc for arc in cells()["emtal_th23w2s_1"].arcs if arc.pin == "S"]
    assert len(arcs[0].sides) == 5
    assert all(arc.edge != arc.out_edge for arc in arcs)


def test_non_unate_pin_is_refused():
    with pytest.raises(CharacteriseError, match="not unate"):
        ch.boolean_cell("probe", "Y", "(A&!B)|(!A&B)", ["A", "B"])


def test_threshold_gate_arcs_and_states():
    cell = cells()["emtal_th23w2_1"]
    assert [(arc.pin, arc.edge) for arc in cell.arcs] == [
        ("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall"), ("C", "rise"), ("C", "fall")]
    assert all(arc.out_edge == arc.edge for arc in cell.arcs)
    # held patterns {B} and {C} appear once with Z low and once with Z high
    assert len(cell.leakage) == 10
    assert sum(when.endswith("&Z") for when, _, _ in cell.leakage) == 7


def test_c_element_arcs_and_states():
    cell = cells()["emtal_th22_1"]
    assert [(arc.pin, arc.edge, arc.when) for arc in cell.arcs] == [
        ("A", "rise", "B"), ("A", "fall", "!B"), ("B", "rise", "A"), ("B", "fall", "!A")]
    assert all(arc.out_edge == arc.edge for arc in cell.arcs)
    assert sorted(when for when, _, _ in cell.leakage) == ["!A&!B&!Z", "!A&B&!Z", "!A&B&Z",
                                                           "A&!B&!Z", "A&!B&Z", "A&B&Z"]


def test_c_element_statetable_holds():
    rows = {tuple(row[:2]): row[-1] for row in cells()["emtal_th22_1"].statetable["rows"]}
    assert rows == {("H", "H"): "H", ("L", "L"): "L", ("H", "L"): "N", ("L", "H"): "N"}


def test_core_cells_add_the_c_element_and_the_small_cells():
    assert [cell.name for cell in ch.core_cells()] == [cell.name for cell in ch.central_cells()] + [
        "emtal_th22_1", "emtal_inv_1", "emtal_buf_2", "emtal_nor2_1", "emtal_tie"]


@pytest.mark.parametrize("name, output, senses", [("emtal_inv_1", "Y", {("rise", "fall"), ("fall", "rise")}),
                                                  ("emtal_buf_2", "X", {("rise", "rise"), ("fall", "fall")})])
def test_single_input_cells(name, output, senses):
    cell = cells()[name]
    assert cell.output == output and cell.inputs == ["A"]
    assert {(arc.edge, arc.out_edge) for arc in cell.arcs} == senses
    assert [when for when, _, _ in cell.leakage] == ["!A", "A"]


def test_tie_has_no_arc_and_one_state():
    cell = cells()["emtal_tie"]
    assert cell.arcs == [] and cell.inputs == [] and cell.output is None
    assert cell.leakage == [(None, {}, {})]
    assert ch.level_probe(cell, 3) == "v(c3_hi) - v(c3_lo)"


@pytest.mark.parametrize("constants", [{"HI": 1, "ONE": 1}, {"LO": 0}, {"HI": 1, "LO": 0, "ZERO": 0}])
def test_tie_without_one_high_and_one_low_output(constants):
    cell = ch.Cell("probe", None, constants=constants)
    with pytest.raises(CharacteriseError, match="one high and one low"):
        ch.level_probe(cell, 0)


# ------------------------------------------------------------------------------
# Picks of the slowest side state
# ------------------------------------------------------------------------------

ARC = Arc("B1", "rise", [{"A1": 0, "A2": 0}, {"A1": 1, "A2": 0}], out_edge="fall")
FAST = {"delay": 0.10, "slew": 0.30, "energy": 0.002}
SLOW = {"delay": 0.20, "slew": 0.25, "energy": 0.004}


@pytest.mark.parametrize("results", [[FAST, SLOW], [SLOW, FAST]])
def test_pick_in_both_orders(results):
    picked = ch.pick(results, cells()["emtal_aoi21_1"], ARC, 0.01, 0.0005)
    assert picked == {"delay": 0.20, "slew": 0.30, "energy": 0.004}


@pytest.mark.parametrize("results", [None, [], [FAST]])
def test_pick_with_a_missing_side_state(results):
    with pytest.raises(CharacteriseError, match="side states"):
        ch.pick(results, cells()["emtal_aoi21_1"], ARC, 0.01, 0.0005)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_corner_without_a_field(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(CharacteriseError, match="no 'temp'"):
        ch.corners(path)


def test_no_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharacteriseError, match="no \\[\\[corner\\]\\]"):
        ch.corners(path)


def test_netlist_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="run signoff extract first"):
        ch.subckt_ports(tmp_path / "emtal_nand2_1.spice", "emtal_nand2_1")


def test_netlist_without_the_cell(tmp_path):
    path = tmp_path / "emtal_nand2_1.spice"
    path.write_text(".subckt nokit_cell A Y\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt emtal_nand2_1"):
        ch.subckt_ports(path, "emtal_nand2_1")


# ------------------------------------------------------------------------------
# The kit's ngspice set-up
# ------------------------------------------------------------------------------

def test_spiceinit_copied(tmp_path):
    ch.kit_spiceinit(tmp_path)
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("root", ["", "nokit"])
def test_spiceinit_without_kit(tmp_path, monkeypatch, root):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / root) if root else "")
    with pytest.raises(CharacteriseError):
        ch.kit_spiceinit(tmp_path)


def test_run_without_hsa_mode():
    ch.check_mode("Note: Compatibility modes selected: hs a\n", "log")
    with pytest.raises(CharacteriseError, match="hsa mode"):
        ch.check_mode("Note: No compatibility mode selected!\n", "log")


# ------------------------------------------------------------------------------
# Held state before a threshold gate edge
# ------------------------------------------------------------------------------

def test_held_output_of_each_arc_run():
    cell = cells()["emtal_th22_1"]
    record = ch.Record(0, "A", "!B", [arc for arc in cell.arcs if arc.pin == "A"], [], [])
    runs = ch.arc_runs_for(record, [cell], [(0.01, 0.0005)], 0)
    assert [(run.before, run.after, run.level) for run in runs] == [
        ({"B": 1, "A": 0}, {"B": 1, "A": 1}, 0), ({"B": 0, "A": 1}, {"B": 0, "A": 0}, 1)]


def test_deck_starts_from_the_held_state(tmp_path):
    cell = cells()["emtal_th23w2_1"]
    cell.ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Z"]
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.edge) == ("C", "fall"))
    run = Run(0, 0, arc, arc.sides[0], 0.01, 0.0005, {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 0, "C": 0},
              slot=0, batch=0, level=1)
    text = ch.deck([cell], {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
                   [], [0], [[run]], tmp_path)
    # the side inputs stand from time 0 and only C moves, at the edge
    assert "alterparam p0_C0 = 1" in text and "alterparam z0 = 1" in text
    assert re.search(r"pwl\(0 \{p0_B0\*vdd\} \{edge\} \{p0_B0\*vdd\} \{edge\+ramp\} \{p0_B1\*vdd\}\)", text)


# th23w2_1 C fall with A and B low at ss, at the point of the repair issue
# (0.0878 ns, 6.3 fF): the arc from the operating point, the same arc after a
# hold 4 ns longer, and the old stimulus whose B fell 0.2 ns before the edge.
POINT = (0.0878, 0.0063)
LONGER = 4e-9


@dataclass
class LongerRun(Run):
    def times(self, vdd):
        edge, stop = super().times(vdd)
        return edge + LONGER, stop + LONGER


def old_stimulus_deck(netlist, corner, run):
    vdd = corner["vdd"]
    edge, stop = run.times(vdd)
    ramp = run.slew * 1e-9 / ch.SLEW_SPAN
    moved = edge - 0.2e-9
    ports = {"A": "0", "B": f"pwl(0 {vdd} {moved} {vdd} {moved + 2e-11} 0)",
             "C": f"pwl(0 {vdd} {edge} {vdd} {edge + ramp} 0)"}
    nodes = [{"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "Z": "z"}.get(port, port.lower())
             for port in ch.subckt_ports(netlist, "emtal_th23w2_1")]
    return "\n".join([
        "th23w2_1 C fall after the old stimulus",
        f".lib {ch.models()} {corner['process']}",
        f".temp {corner['temp']}",
        f".include {netlist}",
        f"VPWR vpwr 0 {vdd}",
        *[f"V{pin} {pin.lower()} 0 {wave}" for pin, wave in ports.items()],
        f"X1 {' '.join(nodes)} emtal_th23w2_1",
        f"CL z 0 {run.load}p",
        ".control",
        "set num_threads = 1",
        f"tran 1p {stop}",
        f"meas tran old_delay trig v(c) val={vdd / 2} fall=1 targ v(z) val={vdd / 2} fall=1",
        'echo "old_delay = $&old_delay"',
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def c_fall(repo_root, tmp_path_factory):
    netlist = repo_root / "build/extracted/emtal_th23w2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell = ch.th23w2_cell()
    cell.ports = ch.subckt_ports(netlist, cell.name)
    corner = ch.corners(repo_root / "signoff/emtal.limits.toml")["ss_100C_1v60"]
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.edge) == ("C", "fall"))
    before, after = {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 0, "C": 0}

    figures = {}
    for name, kind in (("settled", Run), ("longer", LongerRun)):
        run = kind(0, 0, arc, arc.sides[0], *POINT, before, after, level=1)
        folder = tmp_path_factory.mktemp(name)
        ch.simulate([cell], corner, [netlist], [0], [run], folder)
        figures[name] = ch.measure_run(run, cell, corner["vdd"], folder)

    folder = tmp_path_factory.mktemp("old")
    ch.kit_spiceinit(folder)
    deck = folder / "old.sp"
    deck.write_text(old_stimulus_deck(netlist, corner, Run(0, 0, arc, {}, *POINT, before, after)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    ch.check_mode(result.stdout + result.stderr, deck)
    found = re.search(r"^old_delay = (\S+)", result.stdout, re.M)
    assert found, result.stdout
    figures["old"] = float(found.group(1)) * 1e9
    return figures


def test_settled_c_fall_is_slower_than_the_old_stimulus(c_fall):
    assert c_fall["settled"]["delay"] >= 1.02 * c_fall["old"]


@pytest.mark.parametrize("figure", ["delay", "slew", "energy"])
def test_longer_hold_changes_no_figure(c_fall, figure):
    assert c_fall["longer"][figure] == pytest.approx(c_fall["settled"][figure], rel=1e-3)



# ------------------------------------------------------------------------------
# Workers of one corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("weights", [[5, 1, 1, 3], [1, 5, 3, 1]])
def test_split_balances_in_both_orders(weights):
    groups = ch.split(["a", "b", "c", "d"], weights, 2)
    loads = sorted(sum(weights["abcd".index(name)] for name in group) for group in groups)
    assert loads == [5, 5]
    assert sorted(name for group in groups for name in group) == ["a", "b", "c", "d"]
    assert all(group == sorted(group) for group in groups)


@pytest.mark.parametrize("count, sizes", [(1, [3]), (3, [1, 1, 1]), (5, [1, 1, 1])])
def test_split_counts(count, sizes):
    assert sorted(len(group) for group in ch.split(["a", "b", "c"], [1, 1, 1], count)) == sizes


def test_split_without_a_worker():
    with pytest.raises(CharacteriseError, match="0 workers"):
        ch.split(["a"], [1], 0)


def part(*names):
    return {"generator": "emtal/characterise.py", "cells": [{"name": name} for name in names]}


def test_merge_keeps_the_cell_order():
    merged = ch.merge([part("emtal_tie", "emtal_nand2_1"), part("emtal_inv_1")],
                      [ch.Cell(name, "Y") for name in ("emtal_inv_1", "emtal_nand2_1", "emtal_tie")])
    assert [cell["name"] for cell in merged["cells"]] == ["emtal_inv_1", "emtal_nand2_1", "emtal_tie"]


@pytest.mark.parametrize("parts, message", [([part("emtal_inv_1"), part("emtal_inv_1")], "two workers"),
                                            ([part("emtal_inv_1")], "no worker characterised emtal_tie")])
def test_merge_refuses_a_cell_twice_or_none(parts, message):
    with pytest.raises(CharacteriseError, match=message):
        ch.merge(parts, [ch.Cell("emtal_inv_1", "Y"), ch.Cell("emtal_tie", None)])
