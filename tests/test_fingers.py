# ==============================================================================
# test_fingers.py : parallel fingers merged, by hand and on buf_2 in ngspice
# ==============================================================================

import shutil

import pytest

from emtal import characterise as ch
from emtal import fingers
from emtal.fingers import FingerError

PAIR = """\
.subckt pair A VGND VNB VPB VPWR X
X2 VPWR n X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2171 pd=2.19 as=0.11272 ps=1.105 w=0.835 l=0.15
X3 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11272 pd=1.105 as=0.12687 ps=1.16 w=0.835 l=0.15
X4 X n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0648 pd=0.75 as=0.07575 ps=0.805 w=0.48 l=0.15
X5 VGND A X VNB sky130_fd_pr__nfet_01v8 ad=0.1248 pd=1.48 as=0.0648 ps=0.75 w=0.48 l=0.15
Cw0 A X 1e-17
.ends pair
"""


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def parameters(line):
    return {key: float(value) for key, value in (item.split("=") for item in line.split()[6:])}


# ------------------------------------------------------------------------------
# Merging by hand
# ------------------------------------------------------------------------------

def test_turned_finger_adds_its_areas_to_the_matching_side():
    merged = fingers.merge(PAIR)
    assert fingers.devices(PAIR) == 4 and fingers.devices(merged) == 3
    pmos = parameters(line_of(merged, "X2"))
    # drain VPWR: 0.2171 from X2's drain and 0.12687 from X3's source, each line carrying the mean
    assert pmos["m"] == 2 and pmos["w"] == 0.835 and pmos["l"] == 0.15
    assert pmos["ad"] * 2 == pytest.approx(0.2171 + 0.12687)
    assert pmos["as"] * 2 == pytest.approx(0.11272 + 0.11272)
    assert pmos["pd"] * 2 == pytest.approx(2.19 + 1.16)
    assert pmos["ps"] * 2 == pytest.approx(1.105 + 1.105)
    assert "X3 " not in merged


def test_other_gate_stays_apart():
    merged = fingers.merge(PAIR)
    assert line_of(merged, "X4") == line_of(PAIR, "X4") and line_of(merged, "X5") == line_of(PAIR, "X5")
    assert "Cw0 A X 1e-17" in merged and ".ends pair" in merged


@pytest.mark.parametrize("size", ["w=0.84 l=0.15", "w=0.835 l=0.18"])
def test_other_width_or_length_stays_apart(size):
    text = PAIR.replace("ps=1.16 w=0.835 l=0.15", f"ps=1.16 {size}")
    assert fingers.devices(fingers.merge(text)) == 4


def test_counts_by_cell():
    text = PAIR + PAIR.replace("pair", "other").replace("X5 ", "X6 ")
    assert fingers.devices_by_cell(fingers.merge(text)) == {"pair": 3, "other": 3}


@pytest.mark.parametrize("line", ["X9 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=garbled",
                                  "X9 a b c d sky130_fd_pr__nfet_01v8 w=0.42"])
def test_garbled_device_fails(line):
    with pytest.raises(FingerError):
        fingers.merge(PAIR.replace("Cw0", line + "\nCw0"))


# ------------------------------------------------------------------------------
# buf_2 merged against the netlist as extracted, at the settling points
# ------------------------------------------------------------------------------

POINTS = [(ch.TRANSITIONS[0], ch.LOADS[0]), (ch.TRANSITIONS[0], ch.LOADS[-1]),
          (ch.TRANSITIONS[-1], ch.LOADS[0]), (ch.TRANSITIONS[-1], ch.LOADS[-1]),
          (ch.TRANSITIONS[3], ch.LOADS[5]), (ch.TRANSITIONS[2], ch.LOADS[2]), (ch.TRANSITIONS[5], ch.LOADS[3])]
LIMIT = 1e-3


@pytest.fixture(scope="module")
def buf_2(repo_root, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = repo_root / "build/extracted/emtal_buf_2.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    cell = next(cell for cell in ch.core_cells() if cell.name == "emtal_buf_2")
    cell.ports = ch.subckt_ports(netlist, cell.name)
    corner = ch.corners(repo_root / "signoff/emtal.limits.toml")["ss_100C_1v60"]
    found = {}
    for merge in (True, False):
        runs = []
        for record in ch.timing_groups([cell]):
            runs += ch.arc_runs_for(record, [cell], POINTS, len(runs))
        simulator = ch.Simulator([cell], corner, [netlist], ch.slots_for([cell], runs),
                                 tmp_path_factory.mktemp("merged" if merge else "unmerged"), merge=merge)
        try:
            found[merge] = (simulator.devices, simulator.simulate(runs), runs)
        finally:
            simulator.close()
    return corner["vdd"], found


def test_merged_buf_2_has_fewer_devices(buf_2):
    _, found = buf_2
    assert found[True][0] == {"emtal_buf_2": 4} and found[False][0] == {"emtal_buf_2": 6}


@pytest.mark.parametrize("figure", ["delay", "slew", "energy"])
def test_merged_buf_2_figures_match(buf_2, figure):
    vdd, found = buf_2
    _, merged, runs = found[True]
    _, unmerged, _ = found[False]
    assert len(merged) == len(unmerged) == 2 * len(POINTS)
    for run in runs:
        a, b = merged[run.number], unmerged[run.number]
        if figure == "energy":
            change = abs(a["energy"] - b["energy"]) / (b["energy"] + run.load * vdd * vdd)
        else:
            change = abs(a[figure] - b[figure]) / abs(b[figure])
        assert change <= LIMIT, (f"{figure} of buf_2 {run.arc.edge} at {run.slew} ns, {run.load} pF moves by "
                                 f"{change:.3%} when merged")


def test_cell_devices_of_a_netlist(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR)
    assert fingers.cell_devices(path, "pair") == (4, 3)
    with pytest.raises(FingerError, match="no .subckt nokit_cell"):
        fingers.cell_devices(path, "nokit_cell")
    with pytest.raises(FingerError, match="is missing"):
        fingers.cell_devices(tmp_path / "none.spice", "pair")
    path.write_text(".subckt pair A Y\n.ends pair\n")
    with pytest.raises(FingerError, match="no transistor"):
        fingers.cell_devices(path, "pair")
