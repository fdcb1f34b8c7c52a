# ==============================================================================
# test_netlist.py : cell, area and device counts of a structural netlist
# ==============================================================================

from pathlib import Path

import pytest

from emtal import netlist
from emtal.netlist import NetlistError

ROOT  = Path(__file__).resolve().parent.parent
LEF   = ROOT / "lef"
CELLS = ROOT / "cells"

# nand2_1 is 3 sites and 4 devices, th22_1 7 sites and 12 devices
SITE = 0.46 * 2.38

INNER = """\
module inner (a, b, y);
  input a, b;
  output y;
  wire n;
  emtal_nand2_1 g0 (.A(a), .B(b), .Y(n));
  emtal_th22_1  g1 (.A(n), .B(b), .Z(y));
endmodule
"""

TOP = """\
`timescale 1ns / 1ps
// two inner blocks and a nand2
module top (a, b, y);
  input a, b;
  output y;
  wire [1:0] x;
  inner u0 (.a(a), .b(b), .y(x[0]));
  inner u1 (.a(b), .b(a), .y(x[1]));
  emtal_nand2_1 \\g.2 (.A(x[0]), .B(x[1]), .Y(y));
  /* assign y = x[0]; */
endmodule
"""


def write(folder, **files):
    paths = []
    for name, text in files.items():
        path = folder / f"{name}.v"
        path.write_text(text)
        paths.append(path)
    return paths


def test_counts_through_the_hierarchy(tmp_path):
    top, rows, total = netlist.summary(write(tmp_path, top=TOP, inner=INNER), LEF, CELLS)
    assert top == "top"
    assert rows == [("emtal_nand2_1", 3, pytest.approx(9 * SITE), 12),
                    ("emtal_th22_1", 2, pytest.approx(14 * SITE), 24)]
    assert total == (5, pytest.approx(23 * SITE), 36)


def test_files_in_either_order(tmp_path):
    first = netlist.summary(write(tmp_path, top=TOP, inner=INNER), LEF, CELLS)
    second = netlist.summary(list(reversed(write(tmp_path, top=TOP, inner=INNER))), LEF, CELLS)
    assert first == second


def test_named_top(tmp_path):
    top, rows, total = netlist.summary(write(tmp_path, top=TOP, inner=INNER), LEF, CELLS, top="inner")
    assert (top, total[0]) == ("inner", 2)


def test_table(tmp_path):
    lines = netlist.table(*netlist.summary(write(tmp_path, top=TOP, inner=INNER), LEF, CELLS))
    assert lines[0] == "top"
    assert lines[-1].split() == ["total", "5", f"{23 * SITE:.3f}", "36"]


@pytest.mark.parametrize("files, message", [
    ({"top": TOP},                                               "neither a module"),
    ({"top": TOP.replace("emtal_nand2_1", "nand"), "inner": INNER}, "neither a module"),
    ({"top": TOP, "inner": INNER, "again": INNER},               "defined twice"),
    ({"top": TOP[: len(TOP) // 2], "inner": INNER},              "outside a module"),
    ({"top": TOP.replace(".Y(y));", ".Y(y)"), "inner": INNER},   "not understood"),
    ({"top": TOP, "inner": INNER, "other": INNER.replace("inner", "other")}, "cannot tell the top"),
    ({"top": "module top (a);\n  input a;\nendmodule\n"},         "holds no library cell"),
    ({"top": "// nothing\n"},                                    "no module"),
])
def test_refused(tmp_path, files, message):
    with pytest.raises(NetlistError, match=message):
        netlist.summary(write(tmp_path, **files), LEF, CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.summary([tmp_path / "missing.v"], LEF, CELLS)


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "emtal_nand2_1.lef").write_text((LEF / "emtal_nand2_1.lef").read_text().replace("SIZE", "SIZES"))
    with pytest.raises(NetlistError, match="no SIZE"):
        netlist.summary(write(tmp_path, top=TOP, inner=INNER), lef, CELLS)


def test_schematic_without_subckt_fails(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for path in CELLS.glob("*.spice"):
        (cells / path.name).write_text(path.read_text())
    text = (cells / "emtal_th22_1.spice").read_text()
    (cells / "emtal_th22_1.spice").write_text(text.replace(".subckt emtal_th22_1", ".subckt emtal_th22"))
    with pytest.raises(NetlistError, match="no .subckt emtal_th22_1"):
        netlist.summary(write(tmp_path, top=TOP, inner=INNER), LEF, cells)


def test_device_count_of_each_cell():
    expected = {"emtal_inv_1": 2, "emtal_buf_2": 6, "emtal_nand2_1": 4, "emtal_nor2_1": 4, "emtal_aoi21_1": 6,
                "emtal_oai21_1": 6, "emtal_th22_1": 12, "emtal_th23w2_1": 15, "emtal_th23w2s_1": 10,
                "emtal_tie": 2, "emtal_tap": 0, "emtal_fill_1": 0}
    assert {cell: netlist.devices(CELLS, cell) for cell in expected} == expected
