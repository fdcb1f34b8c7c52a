# ==============================================================================
# test_liberty.py : Liberty writer, its input checks and two readers
# ==============================================================================

import copy
import json
import re
import shutil
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from emtal.liberty import LibertyError, liberty_text, select_cells, write_liberty

TRANSITIONS = [0.01, 0.03, 0.07, 0.15, 0.3, 0.7, 1.5]
LOADS       = [0.0005, 0.0015, 0.004, 0.01, 0.025, 0.065, 0.17]


# ------------------------------------------------------------------------------
# Example characterisations
# ------------------------------------------------------------------------------

def table(transitions, base, per_transition, per_load):
    return [[round(base + per_transition * transition + per_load * load + 0.4 * transition * load, 7)
             for load in LOADS] for transition in transitions]


def arc(pin, sense, edges, when=None, offset=0.0, transitions=TRANSITIONS):
    record = {"pin": pin, "sense": sense, "when": when,
              "index_1": list(transitions), "index_2": list(LOADS)}
    if "rise" in edges:
        record["cell_rise"]       = table(transitions, 0.030 + offset, 0.21, 6.1)
        record["rise_transition"] = table(transitions, 0.020 + offset, 0.05, 9.8)
        record["rise_power"]      = table(transitions, 0.0040, 0.001, 0.02)
    if "fall" in edges:
        record["cell_fall"]       = table(transitions, 0.025 + offset, 0.18, 4.3)
        record["fall_transition"] = table(transitions, 0.015 + offset, 0.04, 6.9)
        record["fall_power"]      = table(transitions, 0.0035, 0.002, -0.01)
    return record


def nand2():
    return {
        "name": "emtal_nand2_1",
        "area": 3.2844,
        "inputs": ["A", "B"],
        "output": "Y",
        "function": "!(A&B)",
        "statetable": None,
        "max_capacitance": 0.17,
        "capacitance": {"A": {"rise": 0.0021, "fall": 0.0020}, "B": {"rise": 0.0022, "fall": 0.0021}},
        "leakage": [{"when": "!A&!B", "value": 0.0120},
                    {"when": "!A&B",  "value": 0.0031},
                    {"when": "A&!B",  "value": 0.0027},
                    {"when": "A&B",   "value": 0.0410}],
        "arcs": [arc("A", "negative_unate", ("rise", "fall")),
                 arc("B", "negative_unate", ("rise", "fall"), offset=0.004)],
    }


def nand2_added_point():
    cell = nand2()
    cell["arcs"][0] = arc("A", "negative_unate", ("rise", "fall"), transitions=sorted(TRANSITIONS + [0.5]))
    return cell


def th23w2():
    leakage = [("A&Z", 0.011), ("!A&B&C&Z", 0.009), ("!A&!B&!C&!Z", 0.014),
               ("!A&B&!C&Z", 0.010), ("!A&B&!C&!Z", 0.012),
               ("!A&!B&C&Z", 0.010), ("!A&!B&C&!Z", 0.013)]
    return {
        "name": "emtal_th23w2_1",
        "area": 5.9976,
        "inputs": ["A", "B", "C"],
        "output": "Z",
        "function": None,
        "statetable": {"inputs": ["A", "B", "C"], "node": "IQ",
                       "rows": [["H", "-", "-", "-", "H"], ["L", "H", "H", "-", "H"],
                                ["L", "L", "L", "-", "L"], ["L", "H", "L", "-", "N"],
                                ["L", "L", "H", "-", "N"]]},
        "max_capacitance": 0.17,
        "capacitance": {pin: {"rise": 0.0030, "fall": 0.0029} for pin in "ABC"},
        "leakage": [{"when": when, "value": value} for when, value in leakage],
        "arcs": [arc("A", "positive_unate", ("rise",), "!B|!C"),
                 arc("A", "positive_unate", ("fall",), "!B&!C"),
                 arc("B", "positive_unate", ("rise",), "!A&C", 0.006),
                 arc("B", "positive_unate", ("fall",), "!A&!C", 0.006),
                 arc("C", "positive_unate", ("rise",), "!A&B", 0.008),
                 arc("C", "positive_unate", ("fall",), "!A&!B", 0.008)],
    }


def tie():
    return {
        "name": "emtal_tie",
        "area": 3.2844,
        "inputs": [],
        "output": None,
        "constants": {"HI": 1, "LO": 0},
        "function": None,
        "statetable": None,
        "max_capacitance": 0.17,
        "capacitance": {},
        "leakage": [{"when": None, "value": 0.0052}],
        "arcs": [],
    }


def characterisation(*cells):
    return {
        "generator": "emtal/characterise.py",
        "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0},
        "thresholds": {"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0},
        "cells": [cell() for cell in cells],
    }


LIBRARIES = {
    "nand2":  characterisation(nand2),
    "th23w2": characterisation(th23w2),
    "both":   characterisation(nand2, th23w2),
    "tie":    characterisation(nand2, tie),
    "8x7":    characterisation(nand2_added_point),
}


def cell_of(library, name):
    return library.get_group("cell", name)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(LIBRARIES))
def test_opensta_reads_without_warning(case, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    data = LIBRARIES[case]
    path = write_liberty(data, tmp_path / "case.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"lib cells [llength [get_lib_cells emtal_tt_025C_1v80/*]]\"\n"
                      f"exit\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert f"lib cells {len(data['cells'])}" in output, output


@pytest.mark.parametrize("case", sorted(LIBRARIES))
def test_yosys_reads_without_warning(case, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    path = write_liberty(LIBRARIES[case], tmp_path / "case.lib")
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert f"Imported {len(LIBRARIES[case]['cells'])} cell types" in output, output


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

def test_round_trip_nand2(tmp_path):
    data = LIBRARIES["both"]
    library = parse_liberty((write_liberty(data, tmp_path / "both.lib")).read_text())
    assert library.args == ["emtal_tt_025C_1v80"]
    assert library["time_unit"] == "1ns"
    assert library["slew_upper_threshold_pct_rise"] == 80

    cell = cell_of(library, "emtal_nand2_1")
    assert cell["area"] == pytest.approx(3.2844)
    assert len(cell.get_groups("leakage_power")) == 4
    assert cell["cell_leakage_power"] == pytest.approx((0.012 + 0.0031 + 0.0027 + 0.041) / 4)

    pin = cell.get_group("pin", "Y")
    assert pin["function"].value == "!(A&B)"
    timing = [group for group in pin.get_groups("timing") if group["related_pin"] == "B"]
    assert len(timing) == 1
    cell_rise = timing[0].get_group("cell_rise").get_array("values")
    assert cell_rise.shape == (7, 7)
    assert cell_rise[3, 5] == pytest.approx(data["cells"][0]["arcs"][1]["cell_rise"][3][5], rel=1e-9)
    assert list(timing[0].get_group("cell_rise").get_array("index_2")[0]) == pytest.approx(LOADS)

    input_pin = cell.get_group("pin", "A")
    assert input_pin["capacitance"] == pytest.approx(0.00205)
    assert input_pin["max_transition"] == pytest.approx(1.5)


def test_round_trip_th23w2(tmp_path):
    data = LIBRARIES["th23w2"]
    library = parse_liberty((write_liberty(data, tmp_path / "th.lib")).read_text())
    cell = cell_of(library, "emtal_th23w2_1")
    assert len(cell.get_groups("leakage_power")) == 7

    statetable = cell.get_group("statetable")
    assert statetable.args == ["A B C", "IQ"]
    rows = [row.split(":") for row in statetable["table"].value.replace("\\", "").split(",")]
    assert [[part.split() for part in row] for row in rows][3] == [["L", "H", "L"], ["-"], ["N"]]
    assert len(rows) == 5

    pin = cell.get_group("pin", "Z")
    assert pin["internal_node"] == "IQ"
    assert "function" not in pin
    timing = pin.get_groups("timing")
    assert [(group["related_pin"], group["when"].value) for group in timing] == \
        [(arc["pin"], arc["when"]) for arc in data["cells"][0]["arcs"]]
    assert [len(group.groups) for group in timing] == [2] * 6
    assert timing[1].get_group("cell_fall").get_array("values")[6, 0] == \
        pytest.approx(data["cells"][0]["arcs"][1]["cell_fall"][6][0], rel=1e-9)
    powers = pin.get_groups("internal_power")
    assert [[group.group_name for group in power.groups] for power in powers][:2] == [["rise_power"], ["fall_power"]]


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def test_tie_outputs_are_constant(tmp_path):
    library = parse_liberty((write_liberty(LIBRARIES["tie"], tmp_path / "tie.lib")).read_text())
    cell = cell_of(library, "emtal_tie")
    assert cell["cell_leakage_power"] == pytest.approx(0.0052)
    assert not cell.get_groups("leakage_power")
    pins = {pin.args[0].value: pin for pin in cell.get_groups("pin")}
    assert sorted(pins) == ["HI", "LO"]
    assert [pins[name]["function"].value for name in ("HI", "LO")] == ["1", "0"]
    assert all(pin["direction"] == "output" and not pin.get_groups("timing") for pin in pins.values())


def test_header_names_generator_and_corner():
    text = liberty_text(LIBRARIES["nand2"])
    head = text.splitlines()[:4]
    assert head[0].startswith("/*") and head[3].endswith("*/")
    assert "generated by emtal/liberty.py from the characterisation" in head[1]
    assert "emtal/characterise.py" in head[2] and "tt_025C_1v80" in head[2]
    assert 'library ("emtal_tt_025C_1v80") {' in text
    for line in ('operating_conditions ("tt_025C_1v80")', 'default_operating_conditions : "tt_025C_1v80";',
                 'voltage_map ("VPB", 1.8);', 'voltage_map ("VNB", 0);', 'capacitive_load_unit (1, "pf");',
                 'lu_table_template ("delay_7x7")', 'power_lut_template ("power_7x7")'):
        assert line in text


def test_ten_significant_digits():
    data = characterisation(nand2)
    data["cells"][0]["arcs"][0]["cell_rise"][0][0] = 0.0123456789012345
    data["cells"][0]["area"] = 1234.5678901234
    text = liberty_text(data)
    assert "0.01234567890" not in text and "0.0123456789," in text
    assert "area : 1234.56789;" in text


def test_table_rows_continue_like_the_kit():
    text = liberty_text(LIBRARIES["nand2"])
    block = text.split('cell_rise ("delay_7x7") {')[1].split("}")[0]
    values = block.split("values (")[1]
    assert values.count(", \\\n") == 6 and values.rstrip().endswith(");")


def test_same_input_same_text():
    assert liberty_text(LIBRARIES["both"]) == liberty_text(copy.deepcopy(LIBRARIES["both"]))


@pytest.mark.parametrize("order", [(1.2, 1.5), (1.5, 1.2)])
def test_max_transition_is_largest_index_1(order):
    data = characterisation(th23w2)
    for record, last in zip(data["cells"][0]["arcs"][:2], order):
        record["index_1"] = TRANSITIONS[:6] + [last]
    block = liberty_text(data).split('pin ("A") {')[1].split("}")[0]
    assert "max_transition : 1.5;" in block


def test_added_point_gets_own_template():
    text = liberty_text(LIBRARIES["8x7"])
    assert 'lu_table_template ("delay_8x7")' in text and 'power_lut_template ("power_8x7")' in text
    assert 'cell_rise ("delay_8x7")' in text and 'cell_rise ("delay_7x7")' in text


@pytest.mark.parametrize("key, value", [("input", 0.5), ("output", 99.5), ("slew_lower", 79.9), ("slew_upper", 20.1)])
def test_thresholds_just_inside(key, value):
    data = characterisation(nand2)
    data["thresholds"][key] = value
    assert f"{value:g};" in liberty_text(data)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def edit(path, value):
    def change(data):
        *route, last = [int(key) if key.isdigit() else key for key in path.split(".")]
        node = data
        for key in route:
            node = node[key]
        if value is KeyError:
            del node[last]
        else:
            node[last] = value
    return change


def repeat(path, index):
    def change(data):
        items = data
        for key in path.split("."):
            items = items[int(key) if key.isdigit() else key]
        items.append(copy.deepcopy(items[index]))
    return change


NAN   = float("nan")
ARC   = "cells.0.arcs.0"
TABLE = "cells.0.statetable"
BROKEN = {
    "no corner":              (edit("corner", KeyError),                        "missing key 'corner'"),
    "no vdd":                 (edit("corner.vdd", KeyError),                    "missing key 'vdd'"),
    "no cells":               (edit("cells", []),                               "expected a list of at least 1"),
    "no arcs key":            (edit("cells.0.arcs", KeyError),                  "missing key 'arcs'"),
    "no index_2":             (edit(f"{ARC}.index_2", KeyError),                "missing key 'index_2'"),
    "no leakage value":       (edit("cells.0.leakage.2.value", KeyError),       "missing key 'value'"),
    "no fall capacitance":    (edit("cells.0.capacitance.B.fall", KeyError),    "missing key 'fall'"),
    "six rows":               (edit(f"{ARC}.cell_rise.6", KeyError),            "6 rows, index_1 has 7"),
    "eight columns":          (edit("cells.0.arcs.1.fall_power.2", [0.1] * 8),  "8 columns, index_2 has 7"),
    "index longer":           (edit(f"{ARC}.index_1", TRANSITIONS + [3.0]),     "7 rows, index_1 has 8"),
    "text value":             (edit(f"{ARC}.cell_fall.1.1", "0.1"),             "'0.1' is not a finite number"),
    "null value":             (edit(f"{ARC}.rise_transition.0.0", None),        "None is not a finite number"),
    "true value":             (edit("cells.0.area", True),                      "True is not a finite number"),
    "nan value":              (edit("cells.0.leakage.0.value", NAN),            "nan is not a finite number"),
    "table not a list":       (edit(f"{ARC}.cell_rise", 0.1),                   "expected a list"),
    "zero load":              (edit(f"{ARC}.index_2.0", 0.0),                   "is not positive"),
    "index not rising":       (edit(f"{ARC}.index_1.3", 0.07),                  "does not rise strictly"),
    "rise without slew":      (edit(f"{ARC}.rise_transition", KeyError),        "but no rise_transition"),
    "unknown sense":          (edit(f"{ARC}.sense", "negative"),                "is none of"),
    "unknown arc pin":        (edit(f"{ARC}.pin", "D"),                         "'D' is not an input"),
    "input without arc":      (edit("cells.0.arcs.1", KeyError),                "input B has no arc"),
    "function names Q":       (edit("cells.0.function", "!(A&Q)"),              "names 'Q'"),
    "function bracket":       (edit("cells.0.function", "!(A&B"),               "leaves a bracket open"),
    "function doubled and":   (edit("cells.0.function", "!(A&&B)"),             "has '&' where an operand is due"),
    "function stray bracket": (edit("cells.0.function", "!(A&B))"),             "closes a bracket it never opened"),
    "when ends early":        (edit(f"{ARC}.when", "B&"),                       "ends where an operand is due"),
    "when bad character":     (edit("cells.0.leakage.0.when", "!A;!B"),         "unexpected character"),
    "leakage twice":          (edit("cells.0.leakage.1.when", "!A&!B"),         "given twice"),
    "capacitance extra":      (edit("cells.0.capacitance.C", {"rise": 1e-3, "fall": 1e-3}), "exactly the inputs"),
    "function and table":     (edit(TABLE, {"inputs": ["A"], "node": "IQ", "rows": []}), "exactly one of"),
    "slew order":             (edit("thresholds.slew_lower", 80.0),             "not below slew_upper"),
    "threshold 100":          (edit("thresholds.output", 100.0),                "between 0 and 100"),
    "threshold 0":            (edit("thresholds.input", 0.0),                   "between 0 and 100"),
    "corner name":            (edit("corner.name", "tt 25C"),                   "not a plain name"),
    "two cells one name":     (repeat("cells", 0),                              "a name is given twice"),
}
BROKEN_STATE = {
    "row too short":          (edit(f"{TABLE}.rows.2", ["L", "L", "L", "L"]),   "expected 3 input values"),
    "row next value":         (edit(f"{TABLE}.rows.3.4", "Q"),                  "next value 'Q'"),
    "row input value":        (edit(f"{TABLE}.rows.0.0", "1"),                  "input value '1'"),
    "node is a pin":          (edit(f"{TABLE}.node", "Z"),                      "also a pin name"),
    "table input unknown":    (edit(f"{TABLE}.inputs.2", "D"),                  "'D' is not an input"),
    "no node":                (edit(f"{TABLE}.node", KeyError),                 "missing key 'node'"),
    "no table or function":   (edit(TABLE, None),                               "exactly one of"),
    "when names IQ":          (edit(f"{ARC}.when", "!B|!IQ"),                   "names 'IQ'"),
    "same arc twice":         (repeat("cells.0.arcs", 4),                       "share a pin, an edge and a when"),
    "edge given twice":       (edit("cells.0.arcs.1", arc("A", "positive_unate", ("rise", "fall"), "!B|!C")),
                               "share a pin, an edge and a when"),
}


TIE = "cells.0"
BROKEN_TIE = {
    "tie level 2":            (edit(f"{TIE}.constants.HI", 2),                  "is not 0 or 1"),
    "tie level true":         (edit(f"{TIE}.constants.HI", True),               "is not 0 or 1"),
    "tie on a supply":        (edit(f"{TIE}.constants", {"VPWR": 1}),           "is not 0 or 1 on a signal pin"),
    "tie no outputs":         (edit(f"{TIE}.constants", {}),                    "is not a map of outputs"),
    "tie with an input":      (edit(f"{TIE}.inputs", ["A"]),                    "a tie cell has none"),
    "tie with a function":    (edit(f"{TIE}.function", "1"),                    "a tie cell has none"),
    "tie two leakages":       (repeat(f"{TIE}.leakage", 0),                     "exactly one state"),
    "tie leakage when":       (edit(f"{TIE}.leakage.0.when", "HI"),             "exactly one state"),
    "tie no leakage value":   (edit(f"{TIE}.leakage.0.value", KeyError),        "missing key 'value'"),
    "tie no max capacitance": (edit(f"{TIE}.max_capacitance", KeyError),        "missing key 'max_capacitance'"),
}


def broken_cases():
    for name, (change, message) in BROKEN.items():
        yield pytest.param(nand2, change, message, id=name)
    for name, (change, message) in BROKEN_TIE.items():
        yield pytest.param(tie, change, message, id=name)
    for name, (change, message) in BROKEN_STATE.items():
        yield pytest.param(th23w2, change, message, id=name)


@pytest.mark.parametrize("cell, change, message", list(broken_cases()))
def test_garbled_input_fails_and_writes_nothing(cell, change, message, tmp_path):
    data = characterisation(cell)
    change(data)
    target = tmp_path / "out.lib"
    with pytest.raises(LibertyError) as raised:
        write_liberty(data, target)
    assert message in str(raised.value)
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_old_library(tmp_path):
    target = write_liberty(LIBRARIES["nand2"], tmp_path / "out.lib")
    before = target.read_text()
    data = characterisation(nand2)
    del data["cells"][0]["arcs"][0]["cell_fall"][3]
    with pytest.raises(LibertyError):
        write_liberty(data, target)
    assert target.read_text() == before
    assert [path.name for path in tmp_path.iterdir()] == ["out.lib"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_module(repo_root, *args):
    return subprocess.run([sys.executable, "-m", "emtal.liberty", *map(str, args)],
                          cwd=repo_root, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_command_line_writes_library(repo_root, tmp_path):
    source = tmp_path / "tt_025C_1v80.json"
    source.write_text(json.dumps(LIBRARIES["both"]))
    run = run_module(repo_root, source, tmp_path / "lib" / "emtal_tt_025C_1v80.lib")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "lib" / "emtal_tt_025C_1v80.lib").read_text() == liberty_text(LIBRARIES["both"])


@pytest.mark.parametrize("content, message", [
    ('{"generator": "emtal/characterise.py", "corner": ', "not JSON"),
    (json.dumps({"generator": "emtal/characterise.py"}), "missing key 'corner'"),
    (None, "No such file"),
])
def test_command_line_refuses_bad_input(content, message, repo_root, tmp_path):
    source = tmp_path / "tt_025C_1v80.json"
    if content is not None:
        source.write_text(content)
    target = tmp_path / "out.lib"
    run = run_module(repo_root, source, target)
    assert run.returncode != 0
    assert message in run.stderr
    assert not target.exists()


# ------------------------------------------------------------------------------
# A library of some cells, for the central configuration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("names", [["emtal_nand2_1"], ["emtal_th23w2_1", "emtal_nand2_1"]])
def test_selected_cells_keep_their_order(names):
    data = select_cells(LIBRARIES["both"], names)
    assert [cell["name"] for cell in data["cells"]] == [name for name in ("emtal_nand2_1", "emtal_th23w2_1")
                                                        if name in names]
    assert data["corner"] == LIBRARIES["both"]["corner"]


def test_selecting_a_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell emtal_absent_1"):
        select_cells(LIBRARIES["both"], ["emtal_nand2_1", "emtal_absent_1"])


def test_selecting_from_no_cell_list_fails():
    with pytest.raises(LibertyError, match="no cell list"):
        select_cells({"corner": {}}, ["emtal_nand2_1"])


def test_command_line_writes_selected_cells(repo_root, tmp_path):
    source = tmp_path / "tt_025C_1v80.json"
    source.write_text(json.dumps(LIBRARIES["both"]))
    target = tmp_path / "central.lib"
    run = run_module(repo_root, source, target, "--cells", "emtal_th23w2_1")
    assert run.returncode == 0, run.stderr
    assert target.read_text() == liberty_text(select_cells(LIBRARIES["both"], ["emtal_th23w2_1"]))
    assert "emtal_nand2_1" not in target.read_text()
