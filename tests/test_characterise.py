# ==============================================================================
# test_characterise.py : arcs, side states and picks of the characteriser
# ==============================================================================

import pytest

from emtal import characterise as ch
from emtal.characterise import Arc, CharacteriseError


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
    # each fall starts from DATA, so Z is high before the side input drops
    assert [arc.init for arc in cell.arcs if arc.edge == "fall"] == [{"A": 1, "B": 1}] * 2
    assert [arc.init for arc in cell.arcs if arc.edge == "rise"] == [{"A": 0, "B": 0}] * 2
    assert sorted(when for when, _, _ in cell.leakage) == ["!A&!B&!Z", "!A&B&!Z", "!A&B&Z",
                                                           "A&!B&!Z", "A&!B&Z", "A&B&Z"]


def test_c_element_statetable_holds():
    rows = {tuple(row[:2]): row[-1] for row in cells()["emtal_th22_1"].statetable["rows"]}
    assert rows == {("H", "H"): "H", ("L", "L"): "L", ("H", "L"): "N", ("L", "H"): "N"}


def test_core_cells_add_the_c_element():
    assert [cell.name for cell in ch.core_cells()] == [cell.name for cell in ch.central_cells()] + ["emtal_th22_1"]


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
