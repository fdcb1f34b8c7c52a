# ==============================================================================
# test_interpolation.py : tables between index points and the bend probes
# ==============================================================================

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from emtal import characterise as ch
from emtal import interpolation as ip
from emtal.energy import Table
from emtal.interpolation import InterpolationError, Point
from emtal.measure import MeasureError

SLEWS = [0.1, 0.4]
LOADS = [0.002, 0.008]


def point(simulated, table, figure="delay"):
    return Point("emtal_inv_1", "A", None, "fall", figure, "centre", 0.2, 0.004, simulated, table)


# ------------------------------------------------------------------------------
# Limits of the check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("table, missed", [(0.10499, False), (0.10501, True), (0.09501, False), (0.09499, True)])
def test_five_percent_just_inside_and_past(table, missed):
    assert point(0.1, table).missed is missed


@pytest.mark.parametrize("table, missed", [(0.02199, False), (0.02201, True), (0.01801, False), (0.01799, True)])
def test_two_picoseconds_just_inside_and_past(table, missed):
    assert point(0.02, table).missed is missed


def test_negative_delay_is_held_to_the_floor():
    assert not point(-0.002, -0.0035).missed
    assert point(-0.002, -0.00401).missed


def test_error_sign_and_share():
    found = point(0.1576, 0.1463)
    assert found.share == pytest.approx(-0.0717, abs=1e-4)
    assert found.past == pytest.approx(0.0113 - 0.05 * 0.1576)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    points = [point(0.1, 0.107), point(0.1, 0.111)]
    assert ip.worst(points if order else points[::-1]).table == 0.111


def test_worst_of_nothing_fails():
    with pytest.raises(InterpolationError):
        ip.worst([])


# ------------------------------------------------------------------------------
# Points between index points
# ------------------------------------------------------------------------------

def test_points_of_a_seven_by_seven_grid():
    points = ch.between(ch.TRANSITIONS, ch.LOADS)
    places = [place for place, _, _ in points]
    assert (places.count("centre"), places.count("slew"), places.count("load")) == (36, 42, 42)
    assert len(set((slew, load) for _, slew, load in points)) == 120
    assert ("centre", 0.9879851, 0.0056252) in points


@pytest.mark.parametrize("slews", [[0.1], [0.4, 0.1], [0.1, 0.1, 0.4], [0.0, 0.1]])
def test_index_that_is_not_rising_and_positive_fails(slews):
    with pytest.raises(ch.CharacteriseError):
        ch.between(slews, LOADS)


# ------------------------------------------------------------------------------
# Bilinear reading, by hand and by the Liberty reader
# ------------------------------------------------------------------------------

VALUES = [[1.0, 3.0], [2.0, 7.0]]


def test_bilinear_by_hand():
    # a quarter of the way along the transitions and half along the loads:
    # 0.75 * (1 + 3) / 2 + 0.25 * (2 + 7) / 2 = 2.625
    assert ch.bilinear(SLEWS, LOADS, VALUES, 0.175, 0.005) == pytest.approx(2.625)
    assert Table(np.array(SLEWS), np.array(LOADS), np.array(VALUES)).at(0.175, 0.005) == pytest.approx(2.625)


def test_bilinear_at_the_index_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert ch.bilinear(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


def test_bilinear_outside_the_index_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.bilinear(SLEWS, LOADS, VALUES, 0.5, 0.005)


def test_two_readers_agree_between_points():
    slews, loads = ch.TRANSITIONS, ch.LOADS
    values = [[math.sin(3 * s) + 40 * l * (1 + s) for l in loads] for s in slews]
    table = Table(np.array(slews), np.array(loads), np.array(values))
    for _, slew, load in ch.between(slews, loads):
        assert ch.bilinear(slews, loads, values, slew, load) == pytest.approx(table.at(slew, load), rel=1e-12)


# ------------------------------------------------------------------------------
# Splits of the bend probes
# ------------------------------------------------------------------------------

def grid_record(function, slews=None, loads=None):
    """A timing group of one arc with one side state, whose figures follow
    a function of transition and load at the index points."""
    arc = ch.Arc("A", "rise", [{}], None, "fall")
    record = ch.Record(0, "A", None, [arc], list(slews or ch.TRANSITIONS), list(loads or ch.LOADS))
    for slew in record.slews:
        for load in record.loads:
            record.points[("fall", slew, load)] = {0: result(function, slew, load)}
    return record, arc


def result(function, slew, load):
    return {"delay": function(slew, load), "slew": 0.05 + slew, "energy": 0.001}


def probes_of(record, function):
    return {(id(record), "fall", slew, load): {0: result(function, slew, load)}
            for _, slew, load in ch.between(record.slews, record.loads)}


CELL = ch.Cell("emtal_inv_1", "Y")


def judged(record, arc, probed):
    tables = ch.tables_of(record, arc, CELL)
    return ch.splits(record, arc, CELL, tables, ch.screen(record, tables), probed)


def test_straight_table_adds_nothing():
    straight = lambda slew, load: 0.02 + 0.3 * slew + 4.0 * load
    record, arc = grid_record(straight)
    assert judged(record, arc, probes_of(record, straight)) == (set(), set(), [])


def test_bend_along_the_transitions_splits_them():
    bent = lambda slew, load: 0.05 + 0.4 * slew * slew + 4.0 * load
    record, arc = grid_record(bent)
    slews, loads, missed = judged(record, arc, probes_of(record, bent))
    assert 0.9879851 in slews and loads == set()
    assert min(slews) > 0.1
    assert {place for *_, place, _, _, _ in missed} == {"centre", "slew"}


def test_bend_along_the_loads_splits_them():
    bent = lambda slew, load: 0.05 + 0.1 * slew + 2000.0 * load * load
    record, arc = grid_record(bent)
    slews, loads, _ = judged(record, arc, probes_of(record, bent))
    assert slews == set() and 0.1026917 in loads


@pytest.mark.parametrize("slew_bend, load_bend, split", [(0.4, 0.3, "slew"), (0.3, 0.4, "load")])
def test_centre_splits_the_axis_with_the_larger_part(slew_bend, load_bend, split):
    """Two bends, each under the limit along its own edges, that miss
    together at one centre; the larger part is split, in either order."""
    slews, loads = [0.1, 0.2, 0.4], [0.01, 0.02, 0.04]

    def bent(slew, load):
        return 0.5 + slew_bend * (slew / 0.4) ** 2 + load_bend * (load / 0.04) ** 2

    record, arc = grid_record(bent, slews, loads)
    found_slews, found_loads, missed = judged(record, arc, probes_of(record, bent))
    assert [(place, slew, load) for *_, place, slew, load, _ in missed] == [("centre", 0.2828427, 0.0282843)]
    assert (found_slews, found_loads) == (({0.2828427}, set()) if split == "slew" else (set(), {0.0282843}))


MID = round(math.sqrt(0.1 * 0.4), 7)


def edge_bend(fresh):
    """A flat table of 1 whose fresh figure at one edge midpoint is given."""
    return lambda slew, load: fresh if (slew, load) == (MID, 0.05) else 1.0


@pytest.mark.parametrize("error, added", [(0.0399, False), (0.0401, True)])
def test_bend_limit_just_inside_and_past(error, added):
    function = edge_bend(1.0 / (1 + error))
    record, arc = grid_record(function, [0.1, 0.4], [0.05, 0.2])
    found, _, _ = judged(record, arc, probes_of(record, function))
    assert (MID in found) is added


@pytest.mark.parametrize("error, added", [(0.00159, False), (0.00161, True)])
def test_bend_floor_just_inside_and_past(error, added):
    def function(slew, load):
        return 0.01 + (error if (slew, load) == (MID, 0.05) else 0.0)

    record, arc = grid_record(lambda slew, load: 0.01, [0.1, 0.4], [0.05, 0.2])
    found, _, _ = judged(record, arc, probes_of(record, function))
    assert (MID in found) is added


def test_point_without_a_probe_is_not_judged():
    bent = lambda slew, load: 0.05 + 0.4 * slew * slew + 4.0 * load
    record, arc = grid_record(bent)
    probes = {key: value for key, value in probes_of(record, bent).items() if key[2] < 0.6}
    slews, _, missed = judged(record, arc, probes)
    assert 0.9879851 not in slews and all(slew < 0.6 for *_, slew, _, _ in missed)


# ------------------------------------------------------------------------------
# Screen of the bend probes
# ------------------------------------------------------------------------------

def test_quadratic_estimate_by_hand():
    # y = x^2 on 1, 2, 4: the line from 2 to 4 reads 4 + 6 (sqrt(8) - 2) = 8.9706
    # at sqrt(8), where the curve is 8
    assert ch.predicted([1.0, 2.0, 4.0], [1.0, 4.0, 16.0], 1) == pytest.approx(0.97056, abs=1e-5)


def test_estimate_takes_the_larger_side():
    # a kink at the middle point: the left fit is straight, the right one bends
    axis, values = [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 5.0]
    left_only = ch.predicted(axis[:3], values[:3], 1)
    assert left_only == pytest.approx(0.0, abs=1e-12)
    assert abs(ch.predicted(axis, values, 1)) > 0.1


def test_two_index_points_have_no_estimate():
    assert ch.predicted([1.0, 2.0], [1.0, 4.0], 0) is None


def test_straight_tables_need_no_probe():
    straight = lambda slew, load: 0.02 + 0.3 * slew + 4.0 * load
    record, arc = grid_record(straight)
    tables = ch.tables_of(record, arc, CELL)
    assert ch.candidates(record, tables, ch.screen(record, tables)) == []


def test_bend_is_probed_where_it_is_estimated():
    bent = lambda slew, load: 0.05 + 0.4 * slew * slew + 4.0 * load
    record, arc = grid_record(bent)
    tables = ch.tables_of(record, arc, CELL)
    chosen = ch.candidates(record, tables, ch.screen(record, tables))
    assert (0.9879851, ch.LOADS[0]) in chosen
    assert all(slew > 0.1 for slew, _ in chosen)


@pytest.mark.parametrize("share, chosen", [(0.49, False), (0.51, True)])
def test_screen_just_under_and_past_its_share(share, chosen):
    """A quadratic along the transitions whose estimated error at the
    midpoint of 0.1 and 0.4 ns is the given share of a 2 ps allowance."""
    slews, loads = [0.1, 0.2, 0.4], [0.05, 0.2]
    line = lambda slew: 0.02 + 0.01 * slew
    bend = share * ch.BEND_FLOOR / ((0.2828427 - 0.2) * (0.4 - 0.2828427))
    # the allowance is the floor while 4 % of the reading stays under it
    assert ch.BEND_LIMIT * (line(0.4) + bend * 0.16) < ch.BEND_FLOOR
    record, arc = grid_record(lambda slew, load: line(slew) + bend * slew * slew, slews, loads)
    tables = ch.tables_of(record, arc, CELL)
    found = ch.candidates(record, tables, ch.screen(record, tables))
    assert ((0.2828427, 0.05) in found) is chosen


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

def liberty_text(slews_fall=SLEWS):
    def table(kind, slews):
        rows = ", ".join(f'"{", ".join("0.1" for _ in LOADS)}"' for _ in slews)
        return (f'{kind} ("t") {{ index_1 ("{", ".join(map(str, slews))}"); '
                f'index_2 ("{", ".join(map(str, LOADS))}"); values ({rows}); }}')
    return f"""library (test) {{
  cell ("emtal_inv_1") {{
    pin ("A") {{ direction : input; capacitance : 0.002; }}
    pin ("Y") {{
      direction : output; function : "!A";
      timing () {{ related_pin : "A"; {table("cell_rise", SLEWS)} {table("rise_transition", SLEWS)}
                  {table("cell_fall", slews_fall)} {table("fall_transition", slews_fall)} }}
    }}
  }}
}}
"""


def inv_1():
    cell = next(cell for cell in ch.library_cells() if cell.name == "emtal_inv_1")
    return [cell]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(InterpolationError):
        ip.liberty_tables(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(liberty_text().replace("index_2", "index_2 (", 1))
    with pytest.raises(InterpolationError):
        ip.liberty_tables(path)


def test_liberty_with_a_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "nan.lib"
    path.write_text(liberty_text().replace('values ("0.1, 0.1"', 'values ("nan, 0.1"', 1))
    with pytest.raises(InterpolationError, match="not finite"):
        ip.liberty_tables(path)


def test_liberty_without_a_table_fails(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text('library (test) { cell ("emtal_inv_1") { pin ("A") { direction : input; capacitance : 0.002; } } }')
    with pytest.raises(InterpolationError):
        ip.liberty_tables(path)


def test_rise_and_fall_on_different_index_points_fail(tmp_path):
    path = tmp_path / "split.lib"
    path.write_text(liberty_text(slews_fall=[0.1, 0.5]))
    with pytest.raises(InterpolationError, match="different index points"):
        ip.plan(inv_1(), ip.liberty_tables(path))


def test_arc_without_a_table_fails(tmp_path):
    path = tmp_path / "rise.lib"
    path.write_text(liberty_text())
    tables = {key: value for key, value in ip.liberty_tables(path).items() if key[3] == "rise"}
    with pytest.raises(InterpolationError, match="no fall"):
        ip.plan(inv_1(), tables)


def test_table_of_no_characterised_arc_fails(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text(liberty_text())
    with pytest.raises(InterpolationError, match="no characterised arc"):
        ip.plan([], ip.liberty_tables(path))


def test_plan_runs_every_side_state_at_every_point(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text(liberty_text())
    cells = inv_1()
    found = ip.plan(cells, ip.liberty_tables(path))
    assert len(found.runs) == 2 * 5                       # two edges, a centre and four edge midpoints
    assert len({run.number for _, _, run in found.runs}) == len(found.runs)


@pytest.mark.parametrize("order", [0, 1])
def test_sessions_share_the_work_in_either_order(order):
    cells = [cell for cell in ch.library_cells() if cell.name in ("emtal_inv_1", "emtal_nor2_1", "emtal_th23w2s_1")]
    devices = {"emtal_inv_1": 2, "emtal_nor2_1": 4, "emtal_th23w2s_1": 10}
    groups = ip.parts(cells if order else cells[::-1], devices, 2)
    # th23w2s_1 has 20 cases of 10 devices, nor2_1 4 of 4 and inv_1 2 of 2
    assert [[cell.name for cell in group] for group in groups] == [["emtal_th23w2s_1"],
                                                                    ["emtal_nor2_1", "emtal_inv_1"]]


def test_more_sessions_than_cells():
    assert len(ip.parts(inv_1(), {"emtal_inv_1": 2}, 4)) == 1


def test_no_session_fails(tmp_path, capsys):
    assert ip.main(["tt_025C_1v80", "--sessions", "0", "--build", str(tmp_path)]) == 1
    assert "0 sessions" in capsys.readouterr().err


def test_simulated_figure_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text(liberty_text())
    cells, tables = inv_1(), ip.liberty_tables(path)
    found = ip.plan(cells, tables)
    results = {run.number: {"delay": math.nan, "slew": 0.1, "energy": 0.0} for _, _, run in found.runs}
    with pytest.raises(MeasureError, match="not a number"):
        ip.judge(cells, tables, found, results)


def test_run_without_a_result_fails(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text(liberty_text())
    cells, tables = inv_1(), ip.liberty_tables(path)
    found = ip.plan(cells, tables)
    with pytest.raises(InterpolationError, match="no result"):
        ip.judge(cells, tables, found, {})


def test_report_without_a_transition_fails():
    with pytest.raises(InterpolationError, match="no slew"):
        ip.report([point(0.1, 0.1)], "tt_025C_1v80", "lib.lib", ip.PLACES)


def test_unknown_corner_fails(tmp_path, capsys):
    assert ip.main(["nokit", "--build", str(tmp_path)]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Simulation: the case of issue 45 and a second deck
# ------------------------------------------------------------------------------

NETLIST = Path("build/extracted/emtal_inv_1.spice")
ISSUE_SLEW, ISSUE_LOAD = 0.9879851, 0.0056252       # ns and pF, a centre of the tables of 85b0ef0


@pytest.fixture(scope="module")
def issue_case(repo_root, tmp_path_factory):
    """inv_1 at tt against its tables of 85b0ef0, at the centres."""
    assert (repo_root / NETLIST).is_file(), "run make extract first"
    folder = tmp_path_factory.mktemp("interpolation")
    code = ip.main(["tt_025C_1v80", "--cells", "emtal_inv_1", "--places", "centre", "--build", str(folder),
                    "--liberty", str(repo_root / "tests/cases/inv_1_tt_85b0ef0.lib"),
                    "--extracted", str(repo_root / "build/extracted")])
    data = json.loads((folder / "tt_025C_1v80.json").read_text())
    return code, data["points"]


def issue_point(points, figure):
    return next(point for point in points if point["edge"] == "fall" and point["figure"] == figure
                and math.isclose(point["slew"], ISSUE_SLEW) and math.isclose(point["load"], ISSUE_LOAD))


def test_tables_of_85b0ef0_miss_at_slow_inputs(issue_case):
    code, points = issue_case
    assert code == 1
    found = issue_point(points, "delay")
    assert found["table"] == pytest.approx(0.14625, abs=2e-5)
    assert found["simulated"] == pytest.approx(0.1575, rel=3e-3)
    assert found["past"] > 0.003
    assert all(point["edge"] == "fall" and point["figure"] == "delay" for point in points if point["past"] > 0)


def second_deck(folder, slew, load):
    """inv_1 A rising, so Y falls, in a batch ngspice run of its own at fixed
    steps of 0.2 ps, with the input and the output levels printed by meas."""
    ramp = slew / ch.SLEW_SPAN
    text = f"""inv_1 fall, second deck
.lib {ch.models()} tt
.temp 25
.include {NETLIST.resolve()}
VPWR vpwr 0 1.8
VGND vgnd 0 0
VA a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n 1.8)
XDUT a vgnd vgnd vpwr vpwr y emtal_inv_1
CL y 0 {load}p
.tran 0.2p {0.1 + 2 * ramp + 2:.6g}n 0 0.2p
.meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.end
"""
    ports = ch.subckt_ports(NETLIST, "emtal_inv_1")
    nodes = {"A": "a", "Y": "y", "VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
    text = text.replace("a vgnd vgnd vpwr vpwr y", " ".join(nodes[port] for port in ports))
    (folder / "second.sp").write_text(text)
    ch.kit_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(found) == {"delay", "slew"}, result.stdout[-2000:]
    return {name: float(value) * 1e9 for name, value in found.items()}


def test_second_deck_gives_the_same_figures(issue_case, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _, points = issue_case
    second = second_deck(tmp_path, ISSUE_SLEW, ISSUE_LOAD)
    assert issue_point(points, "delay")["simulated"] == pytest.approx(second["delay"], rel=5e-3)
    assert issue_point(points, "slew")["simulated"] == pytest.approx(second["slew"], rel=5e-3)


# ------------------------------------------------------------------------------
# Rounds of the bend probes, on a simulator of formulas
# ------------------------------------------------------------------------------

class Formulas:
    """Stands in for the ngspice session: every run's delay follows a
    function of its transition and load, the slowest side state by a
    hundredth."""

    def __init__(self, delay):
        self.delay = delay
        self.stats = {"transients": 0, "points": 0}
        self.calls = []

    def simulate(self, runs, steps=None):
        self.calls.append((len(runs), steps))
        self.stats["transients"] += 1
        return {run.number: {"delay": self.delay(run.slew, run.load) * (1 + 0.01 * run.side_index),
                             "slew": 0.05 + run.slew, "energy": 0.001} for run in runs}


def formula_records(delay):
    cells = [ch.boolean_cell("emtal_aoi21_1", "Y", "!((A1&A2)|B1)", ["A1", "A2", "B1"])]
    records = [record for record in ch.timing_groups(cells) if record.pin == "B1"]
    simulator = Formulas(delay)
    for record in records:
        record.kept = {arc.out_edge: [0] for arc in record.arcs}
    points = [(slew, load) for slew in ch.TRANSITIONS for load in ch.LOADS]
    runs = [(record, run) for record in records for run in ch.arc_runs_for(record, cells, points, 0)]
    ch.renumber(runs, 0)
    ch.collect(runs, simulator.simulate([run for _, run in runs]))
    return cells, records, simulator


def test_straight_tables_take_no_point():
    cells, records, simulator = formula_records(lambda slew, load: 0.02 + 0.3 * slew + 4.0 * load)
    found = ch.refine(simulator, cells, records)
    assert (found["slews"], found["loads"], found["missed"]) == ([], [], [])
    assert records[0].slews == ch.TRANSITIONS


def test_bend_takes_a_point_that_runs_every_side_state():
    cells, records, simulator = formula_records(lambda slew, load: 0.05 + 0.4 * slew * slew + 4.0 * load)
    found = ch.refine(simulator, cells, records)
    assert 0.9879851 in found["slews"] and found["loads"] == [] and found["missed"] == []
    record = records[0]
    assert 0.9879851 in record.slews
    # three side states of B1 at the added transition, the kept one elsewhere
    assert set(record.points[("fall", 0.9879851, ch.LOADS[3])]) == {0, 1, 2}
    assert set(record.points[("fall", ch.TRANSITIONS[4], ch.LOADS[3])]) == {0}
    assert all(steps.fineness == ch.BEND_FINENESS for _, steps in simulator.calls[1::2])


def test_misses_left_after_the_last_round_are_reported(monkeypatch):
    monkeypatch.setattr(ch, "BEND_ROUNDS", 0)
    cells, records, simulator = formula_records(lambda slew, load: 0.05 + 0.4 * slew * slew + 4.0 * load)
    found = ch.refine(simulator, cells, records)
    assert found["slews"] == [] and found["missed"]
    assert records[0].slews == ch.TRANSITIONS
