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
from emtal.measure import MeasureError
from emtal.gates import BY_NAME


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


def test_library_cells_add_the_drawn_gates_after_the_core(monkeypatch):
    from emtal import cells
    monkeypatch.setitem(cells.GENERATORS, "emtal_th33_1", object())
    names = [cell.name for cell in ch.library_cells()]
    assert names[:len(ch.core_cells())] == [cell.name for cell in ch.core_cells()]
    assert names[-1] == "emtal_th33_1"
    assert len(names) == len(set(names))


def test_static_gate_is_a_plain_function():
    cell = ch.gate_cell(BY_NAME["th13"])
    assert cell.function == "A|B|C" and cell.statetable is None and cell.output == "Z"
    assert {(arc.pin, arc.edge, arc.out_edge) for arc in cell.arcs} == {
        (pin, edge, edge) for pin in "ABC" for edge in ("rise", "fall")}
    assert all(arc.sides == [dict.fromkeys(set("ABC") - {arc.pin}, 0)] for arc in cell.arcs)
    assert len(cell.leakage) == 8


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


def test_pick_off_the_probes_needs_the_kept_side_states_only():
    assert ch.pick({1: SLOW}, cells()["emtal_aoi21_1"], ARC, 0.3, 0.05, kept=[1]) == SLOW
    with pytest.raises(CharacteriseError, match="side states"):
        ch.pick({0: FAST}, cells()["emtal_aoi21_1"], ARC, 0.3, 0.05, kept=[1])


def test_pick_at_a_probe_point_counts_every_side_state():
    picked = ch.pick({0: FAST, 1: SLOW}, cells()["emtal_aoi21_1"], ARC, 0.01, 0.0005, kept=[0])
    assert picked == {"delay": 0.20, "slew": 0.30, "energy": 0.004}


# ------------------------------------------------------------------------------
# Side states kept off the probe points
# ------------------------------------------------------------------------------

def probed_record(first, second):
    """An arc of two side states with the same figures at every probe point."""
    record = ch.Record(0, "B1", None, [ARC], [], [])
    for slew, load in ch.PROBES:
        record.points[("fall", slew, load)] = {0: dict(first), 1: dict(second)}
    return record


def test_probes_cover_the_least_load_row_and_the_reference():
    assert len(ch.PROBES) == 10
    assert {(slew, ch.LOADS[0]) for slew in ch.TRANSITIONS} < set(ch.PROBES)
    assert (ch.TRANSITIONS[ch.REFERENCE[0]], ch.LOADS[ch.REFERENCE[1]]) in ch.PROBES


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_slower_side_state_is_kept_in_either_order(order):
    # SLOW has the slower delay and FAST the slower slew, so both stand
    assert ch.keep(probed_record(*order), ARC, 1.6) == [0, 1]
    slowest = {"delay": 0.20, "slew": 0.30, "energy": 0.004}
    record = probed_record(FAST, slowest) if order[0] is FAST else probed_record(slowest, FAST)
    assert ch.keep(record, ARC, 1.6) == ([1] if order[0] is FAST else [0])


@pytest.mark.parametrize("share, kept", [(0.9, [0]), (1.1, [1])])
def test_near_tie_just_inside_and_past_the_match(share, kept):
    # the first side state stands for a second one slower by under PROBE_MATCH
    first = {"delay": 0.2, "slew": 0.3, "energy": 0.004}
    second = {"delay": 0.2 * (1 + share * ch.PROBE_MATCH), "slew": 0.3, "energy": 0.004}
    assert ch.keep(probed_record(first, second), ARC, 1.6) == kept


def test_energy_of_the_slowest_delay_is_held_against_the_supply_energy():
    # at 0.5 fF and 1.6 V the supply energy is 0.004 + 0.00128 pJ, and PROBE_MATCH of it 1.06e-6 pJ
    first = {"delay": 0.2, "slew": 0.3, "energy": 0.004}
    close = {"delay": 0.2 * (1 + 0.5 * ch.PROBE_MATCH), "slew": 0.3, "energy": 0.004 + 5e-6}
    assert ch.keep(probed_record(first, close), ARC, 1.6) == [1]
    close["energy"] = 0.004 + 0.5e-6
    assert ch.keep(probed_record(first, close), ARC, 1.6) == [0]


def test_missing_probe_fails():
    record = probed_record(FAST, SLOW)
    del record.points[("fall",) + ch.PROBES[-1]][1]
    with pytest.raises(CharacteriseError, match="1 of 2 side states probed"):
        ch.keep(record, ARC, 1.6)


def test_runs_off_the_probes_take_the_kept_side_states():
    cell = cells()["emtal_aoi21_1"]
    arcs = [arc for arc in cell.arcs if arc.pin == "B1"]
    record = ch.Record(0, "B1", None, arcs, [], [], kept={"fall": [1], "rise": [0, 2]})
    runs = ch.arc_runs_for(record, [cell], [(0.3, 0.05)], 0)
    assert sorted((run.arc.out_edge, run.side_index) for run in runs) == [("fall", 1), ("rise", 0), ("rise", 2)]


def test_copies_planned_for_every_side_state_are_those_of_slots_for():
    every = list(cells().values())
    records = ch.timing_groups(every)
    runs = [run for record in records for run in ch.arc_runs_for(record, every, [ch.PROBES[0]], 0)]
    leakage = [run for _, run in ch.leakage_runs(every, 0)]
    assert ch.plan_slots(every, records, leakage, guess=1.0) == ch.slots_for(every, runs + leakage)


def test_copies_planned_for_half_the_further_side_states():
    cell = cells()["emtal_aoi21_1"]
    # A1 and A2 take one side state each edge, B1 three: 2 + 2 + 2 x (1 + 0.5 x 2) = 8 runs
    assert ch.plan_slots([cell], ch.timing_groups([cell])) == [(0, None)]
    inverter = cells()["emtal_inv_1"]
    slots = ch.plan_slots([inverter, cell], ch.timing_groups([inverter, cell]))
    assert slots.count((0, None)) == 1 and slots.count((1, None)) == 4


# ------------------------------------------------------------------------------
# Index points of an earlier characterisation
# ------------------------------------------------------------------------------

def test_index_points_are_read_by_timing_group(tmp_path):
    path = tmp_path / "char.json"
    path.write_text('{"cells": [{"name": "emtal_inv_1", "arcs": [{"pin": "A", "when": null, '
                    '"index_1": [0.01, 0.2], "index_2": [0.0005]}]}]}')
    indexes = ch.indexes_of(path)
    records = ch.timing_groups([cells()["emtal_inv_1"]], indexes)
    assert (records[0].slews, records[0].loads) == ([0.01, 0.2], [0.0005])


@pytest.mark.parametrize("text", [None, "{garbled", '{"cells": [{"name": "emtal_inv_1", "arcs": [{"pin": "A"}]}]}'])
def test_missing_or_garbled_index_points_fail(tmp_path, text):
    path = tmp_path / "char.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match="no index points"):
        ch.indexes_of(path)


def test_timing_group_without_index_points_fails():
    with pytest.raises(CharacteriseError, match="no index points given"):
        ch.timing_groups([cells()["emtal_inv_1"]], {})


def test_unknown_side_state_mode_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="neither probed nor all"):
        ch.characterise([], {"vdd": 1.8}, [], tmp_path, sides="nokit")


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


def test_copies_keep_held_levels_apart():
    cell = cells()["emtal_th22_1"]
    record = ch.Record(0, "A", None, [arc for arc in cell.arcs if arc.pin == "A"], [], [])
    runs = ch.arc_runs_for(record, [cell], [(0.01, 0.0005)], 0)
    assert ch.slots_for([cell], runs) == [(0, 0), (0, 1)]
    batches = ch.batch(runs, [(0, 0), (0, 1)], [cell])
    assert [(run.slot, run.level) for run in batches[0]] == [(0, 0), (1, 1)]


def test_boolean_cell_copies_have_no_level():
    cell = cells()["emtal_nand2_1"]
    record = ch.Record(0, "A", None, [arc for arc in cell.arcs if arc.pin == "A"], [], [])
    runs = ch.arc_runs_for(record, [cell], [(0.01, 0.0005)], 0)
    assert ch.slots_for([cell], runs) == [(0, None)]


def test_run_without_a_copy_is_refused():
    cell = cells()["emtal_th22_1"]
    record = ch.Record(0, "A", "B", [arc for arc in cell.arcs if (arc.pin, arc.edge) == ("A", "rise")], [], [])
    runs = ch.arc_runs_for(record, [cell], [(0.01, 0.0005)], 0)
    with pytest.raises(CharacteriseError, match="no copy for held level 0"):
        ch.batch(runs, [(0, 1)], [cell])


def test_deck_holds_z_by_nodeset():
    cell = cells()["emtal_th23w2_1"]
    cell.ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Z"]
    text = ch.deck([cell], {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}, [], [(0, 0), (0, 1)])
    assert ".nodeset v(c0_out)=0" in text and ".nodeset v(c1_out)=1.6" in text
    assert "alterparam" not in text and "reset" not in text


def test_side_inputs_stand_from_the_start():
    """Only the pin of the arc moves, at the edge; the side inputs stand at
    their level from the operating point on."""
    cell = cells()["emtal_th23w2_1"]
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.edge) == ("C", "fall"))
    run = Run(0, 0, arc, arc.sides[0], 0.01, 0.0005, {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 0, "C": 0},
              slot=0, level=1)
    simulator = ch.Simulator.__new__(ch.Simulator)
    simulator.cells, simulator.slots, simulator.vdd, simulator.alters = [cell], [(0, 1)], 1.6, {}
    commands = simulator.sources([run], 2e-11, 1e-11)
    assert "alter @V0_C[pwl] = [ 0 1.6 2e-11 1.6 3e-11 0 ]" in commands
    assert "alter @V0_A[pwl] = [ 0 0 1 0 ]" in commands and "alter @V0_B[pwl] = [ 0 0 1 0 ]" in commands
    # an unchanged source is not altered again
    assert simulator.sources([run], 2e-11, 1e-11) == []


# ------------------------------------------------------------------------------
# Steps, settling and figures of one run
# ------------------------------------------------------------------------------

def test_halved_steps():
    normal, halved = ch.Steps(), ch.Steps(fineness=2)
    assert normal.options().endswith("trtol=0.025") and halved.options().endswith("trtol=0.003125")
    assert normal.tran(1e-9, 1e-9) == "tran 1e-11 1e-09 0 5e-11"
    assert halved.tran(1e-9, 1e-9) == "tran 5e-12 1e-09 0 2.5e-11"
    assert (normal.ramp(), halved.ramp()) == (ch.RAMP_POINTS, 2 * ch.RAMP_POINTS)


@pytest.mark.parametrize("load, factor", [(0.0005, 0.025), (0.0024, 0.025), (0.0048, 0.05), (0.0287, 0.29895833),
                                          (0.0289, 0.3), (0.166636, 0.3)])
def test_truncation_error_grows_with_the_load(load, factor):
    assert ch.Steps().truncation(load) == pytest.approx(factor)
    assert ch.Steps(fineness=2).truncation(load) == pytest.approx(factor / 8)


def bare_simulator(cell, vdd=1.6):
    simulator = ch.Simulator.__new__(ch.Simulator)
    simulator.cells, simulator.slots, simulator.vdd, simulator.settling = [cell], [(0, None)], vdd, {}
    return simulator


def inverter_run(edge="rise", load=0.01):
    cell = cells()["emtal_inv_1"]
    arc = next(arc for arc in cell.arcs if arc.edge == edge)
    return cell, Run(0, 0, arc, {}, 0.122474, load, {"A": int(edge == "fall")}, {"A": int(edge == "rise")}, slot=0)


@pytest.mark.parametrize("end, settled", [(1.6 * ch.SETTLE * 0.99, True), (1.6 * ch.SETTLE * 1.01, False)])
def test_settling_just_inside_and_past_the_band(end, settled):
    cell, run = inverter_run()
    assert bare_simulator(cell).settled(run, {"m0a": 1.6, "m0z": end}) is settled


def test_output_not_at_the_other_rail_fails():
    cell, run = inverter_run()
    with pytest.raises(MeasureError, match="sits at 0.300 V"):
        bare_simulator(cell).settled(run, {"m0a": 0.3, "m0z": 0.0})


def test_missing_figure_fails():
    cell, run = inverter_run()
    with pytest.raises(MeasureError, match="measured no m0q"):
        bare_simulator(cell).result(run, {"m0d": 1e-10, "m0t": 1e-10, "m0p": 1e-15, "m0s": 1e-9})


def test_energy_of_a_rising_output_by_hand():
    """1.6 V times 20 fC drawn, less the 10 fF load charged to 1.6 V less
    the settling band: 32 - 25.6 * 0.999 = 6.4256 fJ."""
    cell, run = inverter_run(edge="fall")
    found = {"m0d": 1e-10, "m0t": 2e-10, "m0q": -20e-15, "m0p": -3.2e-15, "m0s": 1e-9}
    result = bare_simulator(cell).result(run, found)
    assert result["energy"] == pytest.approx(6.4256e-3, rel=1e-9)
    assert result["capacitance"] == pytest.approx(2e-3) and result["delay"] == pytest.approx(0.1)


def test_energy_of_a_falling_output_has_no_load_term():
    cell, run = inverter_run(edge="rise")
    found = {"m0d": 1e-10, "m0t": 2e-10, "m0q": -2e-15, "m0p": 3.2e-15, "m0s": 1e-9}
    assert bare_simulator(cell).result(run, found)["energy"] == pytest.approx(3.2e-3, rel=1e-9)


def test_window_scaled_from_a_smaller_load():
    cell, run = inverter_run(load=0.0240345)
    simulator = bare_simulator(cell)
    assert simulator.after_edge(run) == pytest.approx(run.times(1.6)[1] - run.times(1.6)[0])
    small = Run(1, 0, run.arc, {}, run.slew, 0.00912787, run.before, run.after, slot=0)
    simulator.learn(small, {"settle": 1.0})
    ramp = run.slew / ch.SLEW_SPAN
    scale = (0.0240345 + ch.INTRINSIC) / (0.00912787 + ch.INTRINSIC)
    expected = (ramp / 2 + (1.0 - ramp / 2) * scale) * ch.SETTLE_MARGIN * 1e-9
    assert simulator.after_edge(run) == pytest.approx(expected)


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
    lead, stop = run.times(vdd)
    # B falls 0.2 ns before the edge, 1 ns after the operating point
    edge, stop = lead + 1e-9, stop + 1e-9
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
    cell = ch.gate_cell(BY_NAME["th23w2"])
    cell.ports = ch.subckt_ports(netlist, cell.name)
    corner = ch.corners(repo_root / "signoff/emtal.limits.toml")["ss_100C_1v60"]
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.edge) == ("C", "fall"))
    before, after = {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 0, "C": 0}

    figures = {}
    for name, kind in (("settled", Run), ("longer", LongerRun)):
        run = kind(0, 0, arc, arc.sides[0], *POINT, before, after, level=1)
        simulator = ch.Simulator([cell], corner, [netlist], ch.slots_for([cell], [run]),
                                 tmp_path_factory.mktemp(name))
        try:
            figures[name] = simulator.simulate([run])[run.number]
        finally:
            simulator.close()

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
# The session of a corner
# ------------------------------------------------------------------------------

def test_failed_deck_ends_its_session(tmp_path, monkeypatch):
    started = []

    class Recorded(ch.Session):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            started.append(self)

    monkeypatch.setattr(ch, "Session", Recorded)
    cell = cells()["emtal_inv_1"]
    cell.ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
    # a device of no model that ngspice knows
    netlist = tmp_path / "emtal_inv_1.spice"
    netlist.write_text(".subckt emtal_inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nokit_nfet w=0.42 l=0.15\n.ends\n")
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        ch.Simulator([cell], corner, [netlist], [(0, None)], tmp_path / "run")
    assert len(started) == 1 and started[0].process.poll() is not None


def test_one_session_is_counted(repo_root, tmp_path):
    netlist = repo_root / "build/extracted/emtal_inv_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    cell = cells()["emtal_inv_1"]
    cell.ports = ch.subckt_ports(netlist, cell.name)
    corner = ch.corners(repo_root / "signoff/emtal.limits.toml")["tt_025C_1v80"]
    simulator = ch.Simulator([cell], corner, [netlist], [(0, None)], tmp_path / "run")
    simulator.close()
    assert simulator.stats["sessions"] == 1
