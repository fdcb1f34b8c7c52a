# ==============================================================================
# test_registers.py : register paths of the routed mult4 and their nets
# ==============================================================================

import json
from pathlib import Path

import pytest

from emtal import registers
from emtal.registers import PathError

ROOT   = Path(__file__).resolve().parent.parent
LEF    = ROOT / "lef"
CELLS  = ROOT / "cells"
ROUTED = ROOT / "build" / "mult4" / "routed.v"
SPEF   = ROOT / "build" / "mult4" / "mult4.spef"

# A product rail from an array cell, a 1-bit NCL register with completion, a
# 1-bit MTNCL register, and a monitor on the rails.
BLOCK = (ROOT / "tests" / "cases" / "register_block.v").read_text()

NETS = ["a", "ncl_ki", "mt_sleep", "p_t[0]", "p_f[0]", "ncl_q_t[0]", "ncl_q_f[0]", "ncl_ko", "mt_q_t", "mt_q_f",
        "mt_ko", "p_null", "low", "tree", "array/n1"]


def spef(nets=NETS, unit="1 PF", scale=1e-3):
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "top"', "*DIVIDER /", "*BUS_DELIMITER []",
             f"*C_UNIT {unit}", "*R_UNIT 1 OHM", "", "*NAME_MAP"]
    for index, net in enumerate(nets, 1):
        lines.append(f"*{index} {net.replace('[', chr(92) + '[').replace(']', chr(92) + ']')}")
    lines += ["", "*PORTS", "a I", ""]
    for index, net in enumerate(nets, 1):
        lines += [f"*D_NET *{index} {index * scale:g}", "*CONN", "*CAP", f"1 *{index} {index * scale:g}", "*END", ""]
    return "\n".join(lines) + "\n"


@pytest.fixture
def block(tmp_path):
    path = tmp_path / "routed.v"
    path.write_text(BLOCK)
    return registers.read_routed(path)


@pytest.fixture(scope="module")
def directions():
    return registers.pin_directions(registers.lef_files(LEF))


# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

def test_reads_ports_instances_and_escaped_names(block):
    assert block.name == "top"
    assert block.inputs == ["a", "ncl_ki", "mt_sleep"]
    assert "p_t[0]" in block.outputs and "ncl_q_f[0]" in block.outputs
    assert block.instances["array/g0"].pins == {"A": "a", "Y": "p_t[0]"}
    assert block.instances["mt_tie"].pins == {"LO": "low"}
    assert block.instances["TAP_0"].pins == {}


def test_bus_declaration_expands_high_to_low(tmp_path):
    path = tmp_path / "bus.v"
    path.write_text("module m (x, y);\n input [3:1] x;\n output [0:1] y;\n emtal_inv_1 g (.A(x[2]), .Y(y[0]));\n"
                    "endmodule\n")
    block = registers.read_routed(path)
    assert block.inputs == ["x[3]", "x[2]", "x[1]"]
    assert block.outputs == ["y[0]", "y[1]"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("endmodule", ""), "no module"),
    (lambda text: text.replace(".B(ncl_ki),\n    .Z(ncl_q_t[0]));", ".B(ncl_ki), .Z(ncl_q_t[0]);"), "not"),
    (lambda text: text.replace(" wire low;", " assign low = 1'b0;"), "assign"),
    (lambda text: text.replace("emtal_th22_1 ncl_f0", "emtal_th22_1 ncl_t0"), "appears twice"),
    (lambda text: text.replace(".S(tree),\n    .Z(mt_q_t));", ".S(tree) .Z(mt_q_t));"), "connection not understood"),
])
def test_garbled_netlist_fails(tmp_path, edit, message):
    path = tmp_path / "routed.v"
    path.write_text(edit(BLOCK))
    with pytest.raises(PathError, match=message):
        registers.read_routed(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PathError, match="no routed netlist"):
        registers.read_routed(tmp_path / "routed.v")


# ------------------------------------------------------------------------------
# Path walk
# ------------------------------------------------------------------------------

def test_ncl_path_stops_at_the_rails_and_ki(block, directions):
    path = registers.trace(block, directions, "ncl_register", "ncl_")
    assert [cell.name for cell in path.cells] == ["ncl_t0", "ncl_f0", "ncl_n0"]
    assert path.inputs == ["ncl_ki", "p_f[0]", "p_t[0]"]
    assert path.outputs == ["ncl_q_t[0]", "ncl_q_f[0]", "ncl_ko"]
    assert set(path.nets) == {"p_t[0]", "p_f[0]", "ncl_ki", "ncl_q_t[0]", "ncl_q_f[0]", "ncl_ko"}


def test_mtncl_path_takes_the_sleep_buffer_and_the_tie(block, directions):
    path = registers.trace(block, directions, "mtncl_register", "mt_")
    assert sorted(cell.name for cell in path.cells) == ["mt_buf", "mt_c", "mt_f", "mt_t", "mt_tie"]
    assert path.inputs == ["mt_sleep", "p_f[0]", "p_t[0]"]
    assert "low" in path.nets and "tree" in path.nets


def test_path_without_its_ports_fails(block, directions):
    with pytest.raises(PathError, match="no output port named reg_"):
        registers.trace(block, directions, "reg", "reg_")


def test_undriven_net_of_a_path_fails(tmp_path, directions):
    path = tmp_path / "routed.v"
    path.write_text(BLOCK.replace(" emtal_buf_2 mt_buf (.A(mt_sleep),\n    .X(tree));\n", ""))
    with pytest.raises(PathError, match="net tree has no driver"):
        registers.trace(registers.read_routed(path), directions, "mtncl_register", "mt_")


def test_path_net_with_a_load_outside_fails(tmp_path, directions):
    path = tmp_path / "routed.v"
    path.write_text(BLOCK.replace(".A(p_t[0]),\n    .B(p_f[0]),\n    .Y(p_null)", ".A(ncl_q_t[0]),\n    .B(p_f[0]),\n"
                                                                                  "    .Y(p_null)"))
    with pytest.raises(PathError, match=r"ncl_q_t\[0\] also drives null0.A"):
        registers.trace(registers.read_routed(path), directions, "ncl_register", "ncl_")


def test_two_drivers_fail(tmp_path, directions):
    path = tmp_path / "routed.v"
    path.write_text(BLOCK.replace(".Y(p_null)", ".Y(ncl_ko)"))
    with pytest.raises(PathError, match="net ncl_ko has two drivers"):
        registers.trace(registers.read_routed(path), directions, "ncl_register", "ncl_")


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("unit, scale, farads", [("1 PF", 1e-3, 1e-15), ("1 FF", 1.0, 1e-15), ("10 FF", 0.1, 1e-15)])
def test_spef_units_and_escaped_names(tmp_path, unit, scale, farads):
    path = tmp_path / "top.spef"
    path.write_text(spef(unit=unit, scale=scale))
    caps = registers.read_spef(path)
    assert caps["p_t[0]"] == pytest.approx((NETS.index("p_t[0]") + 1) * farads)
    assert caps["array/n1"] == pytest.approx(len(NETS) * farads)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), r"\*D_NET before \*C_UNIT"),
    (lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "unit not understood"),
    (lambda text: text.replace("*D_NET *3 0.003", "*D_NET *3 three"), "'three' is not a number"),
    (lambda text: text.replace("*D_NET *3 0.003", "*D_NET *99 0.003"), r"\*99 is not in the name map"),
    (lambda text: text.replace("*D_NET *3 0.003", "*D_NET *3"), "not understood"),
    (lambda text: text.replace("*D_NET *3 0.003", "*D_NET *3 -0.003"), "capacitance -0.003"),
    (lambda text: text.split("*PORTS")[0], r"no \*D_NET"),
])
def test_garbled_spef_fails(tmp_path, edit, message):
    path = tmp_path / "top.spef"
    path.write_text(edit(spef()))
    with pytest.raises(PathError, match=message):
        registers.read_spef(path)


@pytest.mark.parametrize("value, passes", [("0", True), ("-1e-9", False)])
def test_capacitance_just_past_zero(tmp_path, value, passes):
    path = tmp_path / "top.spef"
    path.write_text(spef().replace("*D_NET *3 0.003", f"*D_NET *3 {value}"))
    if passes:
        assert registers.read_spef(path)["mt_sleep"] == 0
    else:
        with pytest.raises(PathError, match=f"capacitance {value}"):
            registers.read_spef(path)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(PathError, match="no SPEF file"):
        registers.read_spef(tmp_path / "top.spef")


def test_net_missing_from_the_extraction_names_the_net(tmp_path, block, directions):
    path = tmp_path / "top.spef"
    path.write_text(spef([net for net in NETS if net != "tree"]))
    mtncl = registers.trace(block, directions, "mtncl_register", "mt_")
    with pytest.raises(PathError, match="net tree is not in the extraction"):
        registers.path_caps(mtncl, registers.read_spef(path))


# ------------------------------------------------------------------------------
# SPICE and the command line
# ------------------------------------------------------------------------------

def test_written_paths_and_record(tmp_path):
    (tmp_path / "routed.v").write_text(BLOCK)
    (tmp_path / "top.spef").write_text(spef())
    out = tmp_path / "register_paths.sp"
    assert registers.main([str(tmp_path / "routed.v"), str(tmp_path / "top.spef"), "--out", str(out),
                           "--lef", str(LEF), "--cells", str(CELLS)]) == 0
    text = out.read_text()
    assert text.splitlines()[1] == "* register_paths.sp : register paths of top with routed net capacitance"
    assert ".subckt ncl_register ncl_ki p_f_0 p_t_0 ncl_q_t_0 ncl_q_f_0 ncl_ko vpwr vgnd" in text
    assert "xncl_t0 p_t_0 ncl_ki vgnd vgnd vpwr vpwr ncl_q_t_0 emtal_th22_1" in text
    assert "xmt_tie mt_tie_hi_open low vgnd vgnd vpwr vpwr emtal_tie" in text
    assert f"clow low 0 {NETS.index('low') + 1:g}f" in text
    record = json.loads(out.with_suffix(".json").read_text())
    ncl = record["paths"]["ncl_register"]
    assert ncl["gates"] == 3 and ncl["counts"] == {"emtal_nor2_1": 1, "emtal_th22_1": 2}
    assert ncl["devices"] == 2 * 12 + 4
    assert ncl["area"] == pytest.approx((2 * 7 + 3) * 0.46 * 2.38)


def test_command_stops_with_the_missing_net(tmp_path, capsys):
    (tmp_path / "routed.v").write_text(BLOCK)
    (tmp_path / "top.spef").write_text(spef([net for net in NETS if net != "ncl_ko"]))
    out = tmp_path / "register_paths.sp"
    assert registers.main([str(tmp_path / "routed.v"), str(tmp_path / "top.spef"), "--out", str(out),
                           "--lef", str(LEF), "--cells", str(CELLS)]) == 1
    assert "net ncl_ko is not in the extraction" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# The routed mult4
# ------------------------------------------------------------------------------

def test_routed_mult4_paths_hold_the_registers_of_the_architecture():
    for path in (ROUTED, SPEF):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run `make blocks` first")
    block, paths = registers.build(ROUTED, SPEF, LEF, CELLS)
    assert block == "mult4"
    assert paths["ncl_register"]["counts"] == {"emtal_nor2_1": 2, "emtal_th22_1": 5}
    assert paths["mtncl_register"]["counts"] == {"emtal_buf_2": 1, "emtal_nor2_1": 1, "emtal_th23w2s_1": 2,
                                                 "emtal_tie": 1}
    assert paths["ncl_register"]["inputs"] == ["ncl_ki", "p_f[0]", "p_f[1]", "p_t[0]", "p_t[1]"]
    assert paths["mtncl_register"]["inputs"] == ["mt_sleep", "p_f[2]", "p_t[2]"]
    assert paths["ncl_register"]["devices"] == 5 * 12 + 2 * 4
    for path in paths.values():
        assert all(value > 0 for value in path["caps"].values())
