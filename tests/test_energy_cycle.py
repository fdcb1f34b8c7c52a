# ==============================================================================
# test_energy_cycle.py : arc energies against one full input cycle
# ==============================================================================

import shutil
import subprocess

import pytest

from emtal import characterise as ch
from emtal import measure

# cell, pin and the other inputs
CASES = [("emtal_nor2_1", "B", {"A": 0}), ("emtal_th23w2s_1", "A", {"B": 0, "C": 0, "S": 0})]
POINTS = [(ch.TRANSITIONS[3], ch.LOADS[5]), (ch.TRANSITIONS[-1], ch.LOADS[-1])]
HALF = {ch.LOADS[5]: 30e-9, ch.LOADS[-1]: 60e-9}    # s, each edge's share of the cycle
LEAD = 1e-9
TOLERANCE = 0.5e-3                                   # pJ, besides 2 % of the arc's energy


def cycle_deck(cell, pin, sides, netlist, corner, slew, load):
    """One cell, its input rising and falling once, at fixed steps of 1 ps."""
    vdd = corner["vdd"]
    ramp = slew * 1e-9 / ch.SLEW_SPAN
    half = HALF[load]
    fall = LEAD + half
    wave = f"pwl(0 0 {LEAD} 0 {LEAD + ramp} {vdd} {fall} {vdd} {fall + ramp} 0)"
    nodes = []
    for port in cell.ports:
        if port == pin:
            nodes.append("in")
        elif port in sides:
            nodes.append("vpwr" if sides[port] else "0")
        elif port == cell.output:
            nodes.append("out")
        else:
            nodes.append({"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}[port])
    return "\n".join([
        f"{cell.name} through one input cycle",
        f".lib {ch.models()} {corner['process']}",
        f".temp {corner['temp']}",
        f".include {netlist}",
        f"VPWR vpwr 0 {vdd}",
        f"VIN in 0 {wave}",
        f"X1 {' '.join(nodes)} {cell.name}",
        f"CL out 0 {load}p",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {LEAD + 2 * half} 0 1p",
        "wrdata cycle.txt v(out) i(vpwr)",
        ".endc",
        ".end",
    ]) + "\n"


def half_energies(wave, vdd, load, slew, rises_first):
    """Internal energy of each edge in pJ: the supply's energy less its
    leakage, less the charge that the load took from it."""
    times, out = wave["time"], wave["v(out)"]
    drawn = [-value for value in wave["i(vpwr)"]]
    half = HALF[load]
    ramp = slew * 1e-9 / ch.SLEW_SPAN
    energies = []
    for start, stop, rising in ((LEAD, LEAD + half, rises_first), (LEAD + half, LEAD + 2 * half, not rises_first)):
        leak = measure.integral(times, drawn, start - 0.5e-9, start) / 0.5e-9
        energy = vdd * (measure.integral(times, drawn, start, stop) - leak * (stop - start))
        if rising:
            level = [measure.interpolate(times, out, t, next(i for i, x in enumerate(times) if x >= t))
                     for t in (start, stop)]
            energy -= load * 1e-12 * vdd * (level[1] - level[0])
        energies.append(energy * 1e12)
    return energies


@pytest.fixture(scope="module")
def energies(repo_root, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = ch.corners(repo_root / "signoff/emtal.limits.toml")["ss_100C_1v60"]
    cells = {cell.name: cell for cell in ch.core_cells()}
    found = {}
    for name, pin, sides in CASES:
        cell = cells[name]
        netlist = repo_root / "build/extracted" / f"{name}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make extract first")
        cell.ports = ch.subckt_ports(netlist, name)
        arcs = [arc for arc in cell.arcs if arc.pin == pin]
        runs = []
        for arc in arcs:
            side = next(i for i, side in enumerate(arc.sides) if side == sides)
            before = {**sides, pin: int(arc.edge == "fall")}
            after = {**sides, pin: int(arc.edge == "rise")}
            for slew, load in POINTS:
                runs.append(ch.Run(len(runs), 0, arc, sides, slew, load, before, after, side_index=side))
        simulator = ch.Simulator([cell], corner, [netlist], ch.slots_for([cell], runs),
                                 tmp_path_factory.mktemp(f"{name}-arcs"))
        try:
            results = simulator.simulate(runs)
        finally:
            simulator.close()
        for slew, load in POINTS:
            folder = tmp_path_factory.mktemp(f"{name}-cycle")
            ch.kit_spiceinit(folder)
            deck = folder / "cycle.sp"
            deck.write_text(cycle_deck(cell, pin, sides, netlist, corner, slew, load))
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
            assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
            ch.check_mode(done.stdout + done.stderr, deck)
            wave = measure.read_wrdata(folder / "cycle.txt", ["v(out)", "i(vpwr)"])
            rising_input = next(arc for arc in arcs if arc.edge == "rise")
            cycle = half_energies(wave, corner["vdd"], load, slew, rising_input.out_edge == "rise")
            for arc, energy in zip(sorted(arcs, key=lambda arc: arc.edge != "rise"), cycle):
                run = next(run for run in runs if run.arc is arc and (run.slew, run.load) == (slew, load))
                found[(name, pin, arc.edge, slew, load)] = (results[run.number]["energy"], energy)
    return found


def test_every_case_was_compared(energies):
    assert len(energies) == 2 * 2 * len(POINTS)
    # each point is a run of its own
    assert len({arc for arc, _ in energies.values()}) == len(energies)


@pytest.mark.parametrize("name, pin, _", CASES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew, load", POINTS)
def test_arc_energy_matches_the_cycle(energies, name, pin, _, edge, slew, load):
    arc, cycle = energies[(name, pin, edge, slew, load)]
    assert abs(arc - cycle) <= TOLERANCE + 0.02 * abs(cycle), \
        f"{name} {pin} {edge} at {slew} ns, {load} pF: arc {arc * 1e3:.2f} fJ, cycle {cycle * 1e3:.2f} fJ"
