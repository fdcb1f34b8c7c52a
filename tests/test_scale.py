# ==============================================================================
# test_scale.py : replicas of the cells for the deck growth run
# ==============================================================================

import pytest

from emtal import characterise as ch
from emtal import scale
from emtal.scale import ScaleError

NETLIST = """\
* emtal_inv_1, extracted by Magic
.subckt emtal_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends emtal_inv_1
"""


def inverter():
    return next(cell for cell in ch.core_cells() if cell.name == "emtal_inv_1")


def test_replica_renames_the_subcircuit_only():
    text = scale.replica_netlist(NETLIST, "emtal_inv_1", 3)
    assert ".subckt emtal_inv_1_r3 A VGND VNB VPB VPWR Y" in text and ".ends emtal_inv_1_r3" in text
    assert "* emtal_inv_1, extracted by Magic" in text and text.count("emtal_inv_1_r3") == 2


def test_first_replica_keeps_the_name():
    assert scale.replica_netlist(NETLIST, "emtal_inv_1", 1) == NETLIST


def test_replicas_of_a_cell(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "emtal_inv_1.spice").write_text(NETLIST)
    copies, netlists = scale.replicas([inverter()], extracted, tmp_path / "out", 3)
    assert [cell.name for cell in copies] == ["emtal_inv_1", "emtal_inv_1_r2", "emtal_inv_1_r3"]
    assert all(cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"] for cell in copies)
    assert ch.simulated_devices(copies, netlists) == {cell.name: 2 for cell in copies}
    assert inverter().name == "emtal_inv_1"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ScaleError, match="is missing"):
        scale.replicas([inverter()], tmp_path, tmp_path / "out", 2)


def test_netlist_of_another_cell_fails():
    with pytest.raises(ScaleError, match="no .subckt emtal_nand2_1"):
        scale.replica_netlist(NETLIST, "emtal_nand2_1", 2)


def test_no_replica_fails(tmp_path):
    with pytest.raises(ScaleError, match="0 replicas"):
        scale.replicas([inverter()], tmp_path, tmp_path / "out", 0)
