# ==============================================================================
# test_settling.py : table points against halved steps and a doubled window
# ==============================================================================

import shutil

import pytest

from emtal import characterise as ch

# the five points of the repair issue, and two where the truncation error grows with the load
POINTS = [(ch.TRANSITIONS[0], ch.LOADS[0]), (ch.TRANSITIONS[0], ch.LOADS[-1]),
          (ch.TRANSITIONS[-1], ch.LOADS[0]), (ch.TRANSITIONS[-1], ch.LOADS[-1]),
          (ch.TRANSITIONS[3], ch.LOADS[5]), (ch.TRANSITIONS[2], ch.LOADS[2]), (ch.TRANSITIONS[5], ch.LOADS[3])]
LIMIT = 1e-3


def table_runs(cells):
    runs = []
    for record in ch.timing_groups(cells):
        runs += ch.arc_runs_for(record, cells, POINTS, len(runs))
    return runs


@pytest.fixture(scope="module")
def passes(repo_root, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # every characterised cell with arcs, as the characteriser merges and batches them
    cells = [cell for cell in ch.library_cells() if cell.arcs]
    netlists = []
    for cell in cells:
        netlist = repo_root / "build/extracted" / f"{cell.name}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make extract first")
        cell.ports = ch.subckt_ports(netlist, cell.name)
        netlists.append(netlist)
    corner = ch.corners(repo_root / "signoff/emtal.limits.toml")["ss_100C_1v60"]
    runs = table_runs(cells)
    # the deck of the probed characterisation, with every side state run at each point
    slots = ch.plan_slots(cells, ch.timing_groups(cells))
    simulator = ch.Simulator(cells, corner, netlists, slots, tmp_path_factory.mktemp("settling"))
    results = {}
    try:
        for name, steps in (("base", ch.Steps()), ("halved", ch.Steps(fineness=2)), ("longer", ch.Steps(settle=2))):
            # every pass guesses its windows afresh, as a characterisation does
            simulator.settling = {}
            results[name] = simulator.simulate(table_runs(cells), steps)
            results[name + " points"] = simulator.stats["points"]
    finally:
        simulator.close()
    return cells, corner["vdd"], runs, results


def worst(passes, other, figure):
    cells, vdd, runs, results = passes
    largest = (0.0, None)
    for run in runs:
        a, b = results["base"][run.number], results[other][run.number]
        if figure == "energy":
            change = abs(a["energy"] - b["energy"]) / (b["energy"] + run.load * vdd * vdd)
        else:
            change = abs(a[figure] - b[figure]) / abs(b[figure])
        where = f"{cells[run.cell].name} {run.arc.pin} {run.arc.edge} {run.side} at {run.slew} ns, {run.load} pF"
        largest = max(largest, (change, where), key=lambda item: item[0])
    return largest


def test_every_arc_and_side_state_is_run(passes):
    cells, _, runs, results = passes
    assert {cell.name for cell in cells} == {cell.name for cell in ch.library_cells() if cell.name != "emtal_tie"}
    assert len(runs) == len(POINTS) * sum(len(arc.sides) for cell in cells for arc in cell.arcs) == 7 * 74
    assert all(set(results[name]) == {run.number for run in runs} for name in ("base", "halved", "longer"))


def test_halved_steps_take_about_twice_the_points(passes):
    _, _, _, results = passes
    halved = results["halved points"] - results["base points"]
    assert 1.7 * results["base points"] < halved < 2.6 * results["base points"]


@pytest.mark.parametrize("other", ["halved", "longer"])
@pytest.mark.parametrize("figure", ["delay", "slew", "energy"])
def test_figure_is_settled(passes, other, figure):
    change, where = worst(passes, other, figure)
    print(f"{figure} moves by at most {change:.4%} with the {other} run, at {where}")
    assert change <= LIMIT, f"{figure} moves by {change:.3%} with the {other} run, at {where}"
