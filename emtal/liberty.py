# ==============================================================================
# liberty.py : Liberty library from a characterisation result
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .files import write_whole


class LibertyError(ValueError):
    pass


NAME           = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TOKEN          = re.compile(r"\s*(?:[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'^*&+|()])")
SENSES         = ("positive_unate", "negative_unate", "non_unate")
SUPPLY_PINS    = ("VGND", "VNB", "VPB", "VPWR")
STATE_INPUT    = {"L", "H", "-", "L/H", "H/L", "R", "F", "~R", "~F"}
STATE_PRESENT  = {"L", "H", "-", "L/H", "H/L"}
STATE_NEXT     = {"L", "H", "-", "N", "X", "L/H", "H/L"}

EDGES = {
    "rise": ("cell_rise", "rise_transition", "rise_power"),
    "fall": ("cell_fall", "fall_transition", "fall_power"),
}


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _need(record, key, where):
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: expected an object, got {type(record).__name__}")
    if key not in record:
        raise LibertyError(f"{where}: missing key '{key}'")
    return record[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _positive(value, where):
    number = _number(value, where)
    if number <= 0:
        raise LibertyError(f"{where}: {value!r} is not positive")
    return number


def _name(value, where):
    if not isinstance(value, str) or not NAME.match(value):
        raise LibertyError(f"{where}: {value!r} is not a plain name")
    return value


def _list(value, where, least=1):
    if not isinstance(value, list) or len(value) < least:
        raise LibertyError(f"{where}: expected a list of at least {least}, got {value!r:.60}")
    return value


def _expression(value, pins, where):
    if not isinstance(value, str) or not value.strip():
        raise LibertyError(f"{where}: {value!r} is not a Liberty expression")
    tokens, position = [], 0
    while position < len(value.rstrip()):
        match = TOKEN.match(value, position)
        if not match:
            raise LibertyError(f"{where}: '{value}' has an unexpected character at {position}")
        token = match.group().strip()
        if NAME.match(token) and token not in pins:
            raise LibertyError(f"{where}: '{value}' names '{token}', which is none of {', '.join(pins)}")
        tokens.append(token)
        position = match.end()

    # recursive descent: or, and (also by juxtaposition), not, brackets
    def fail(problem):
        raise LibertyError(f"{where}: '{value}' {problem}")

    def either(index):
        index = both(index)
        while index < len(tokens) and tokens[index] in ("|", "+", "^"):
            index = both(index + 1)
        return index

    def both(index):
        index = single(index)
        while index < len(tokens) and tokens[index] not in ("|", "+", "^", ")"):
            index = single(index + 1 if tokens[index] in ("&", "*") else index)
        return index

    def single(index):
        if index >= len(tokens):
            fail("ends where an operand is due")
        token = tokens[index]
        if token == "!":
            return single(index + 1)
        if token == "(":
            index = either(index + 1)
            if index >= len(tokens):
                fail("leaves a bracket open")
            index += 1
        elif NAME.match(token) or token in ("0", "1"):
            index += 1
        else:
            fail(f"has '{token}' where an operand is due")
        while index < len(tokens) and tokens[index] == "'":
            index += 1
        return index

    if either(0) < len(tokens):
        fail("closes a bracket it never opened")
    return value


def _axis(value, where):
    points = [_positive(point, f"{where}[{i}]") for i, point in enumerate(_list(value, where, 2))]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise LibertyError(f"{where}: {points} does not rise strictly")
    return points


def _table(value, rows, columns, where):
    _list(value, where)
    if len(value) != rows:
        raise LibertyError(f"{where}: {len(value)} rows, index_1 has {rows}")
    table = []
    for i, row in enumerate(value):
        if not isinstance(row, list) or len(row) != columns:
            size = len(row) if isinstance(row, list) else "no"
            raise LibertyError(f"{where}[{i}]: {size} columns, index_2 has {columns}")
        table.append([_number(entry, f"{where}[{i}][{j}]") for j, entry in enumerate(row)])
    return table


def _statetable(value, inputs, output, where):
    node = _name(_need(value, "node", where), f"{where}.node")
    if node in inputs or node == output or node in SUPPLY_PINS:
        raise LibertyError(f"{where}.node: '{node}' is also a pin name")
    names = [_name(name, f"{where}.inputs[{i}]")
             for i, name in enumerate(_list(_need(value, "inputs", where), f"{where}.inputs"))]
    for name in names:
        if name not in inputs:
            raise LibertyError(f"{where}.inputs: '{name}' is not an input of the cell")
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}.inputs: {names} repeats a pin")

    rows = []
    for i, row in enumerate(_list(_need(value, "rows", where), f"{where}.rows")):
        here = f"{where}.rows[{i}]"
        if not isinstance(row, list) or len(row) != len(names) + 2:
            raise LibertyError(f"{here}: expected {len(names)} input values, the present and the next "
                               f"node value, got {row!r}")
        *levels, present, following = row
        for level in levels:
            if level not in STATE_INPUT:
                raise LibertyError(f"{here}: input value {level!r} is none of {sorted(STATE_INPUT)}")
        if present not in STATE_PRESENT:
            raise LibertyError(f"{here}: present value {present!r} is none of {sorted(STATE_PRESENT)}")
        if following not in STATE_NEXT:
            raise LibertyError(f"{here}: next value {following!r} is none of {sorted(STATE_NEXT)}")
        rows.append((levels, present, following))
    return {"inputs": names, "node": node, "rows": rows}


def _arc(value, inputs, when_pins, where):
    pin = _need(value, "pin", where)
    if pin not in inputs:
        raise LibertyError(f"{where}.pin: {pin!r} is not an input of the cell")
    sense = _need(value, "sense", where)
    if sense not in SENSES:
        raise LibertyError(f"{where}.sense: {sense!r} is none of {', '.join(SENSES)}")
    when = _need(value, "when", where)
    if when is not None:
        when = _expression(when, when_pins, f"{where}.when")

    index_1 = _axis(_need(value, "index_1", where), f"{where}.index_1")
    index_2 = _axis(_need(value, "index_2", where), f"{where}.index_2")
    arc = {"pin": pin, "sense": sense, "when": when, "index_1": index_1, "index_2": index_2, "edges": []}
    for edge, keys in EDGES.items():
        present = [key for key in keys if key in value]
        if present and len(present) != len(keys):
            missing = [key for key in keys if key not in value]
            raise LibertyError(f"{where}: has {', '.join(present)} but no {', '.join(missing)}")
        if present:
            arc["edges"].append(edge)
            for key in keys:
                arc[key] = _table(value[key], len(index_1), len(index_2), f"{where}.{key}")
    if not arc["edges"]:
        raise LibertyError(f"{where}: has neither a rise nor a fall table")
    return arc


def _cell(value, where):
    name = _name(_need(value, "name", where), f"{where}.name")
    where = f"{where} ({name})"
    area = _positive(_need(value, "area", where), f"{where}.area")
    supplies = value.get("supplies", list(SUPPLY_PINS)) if isinstance(value, dict) else None
    if not isinstance(supplies, list) or not supplies or not set(supplies) <= set(SUPPLY_PINS):
        raise LibertyError(f"{where}.supplies: {supplies!r} is not a list of {', '.join(SUPPLY_PINS)}")
    if value.get("constants") is not None:
        return _tie(value, name, area, where)
    if _need(value, "output", where) is None:
        return _physical(value, name, area, supplies, where)

    inputs = [_name(pin, f"{where}.inputs[{i}]")
              for i, pin in enumerate(_list(_need(value, "inputs", where), f"{where}.inputs"))]
    output = _name(_need(value, "output", where), f"{where}.output")
    pins = inputs + [output]
    if len(set(pins)) != len(pins) or set(pins) & set(SUPPLY_PINS):
        raise LibertyError(f"{where}: pins {pins} repeat a name or take a supply name")

    function = _need(value, "function", where)
    statetable = _need(value, "statetable", where)
    if (function is None) == (statetable is None):
        raise LibertyError(f"{where}: needs exactly one of a function and a statetable")
    if function is not None:
        function = _expression(function, inputs, f"{where}.function")
        when_pins = inputs
    else:
        statetable = _statetable(statetable, inputs, output, f"{where}.statetable")
        when_pins = pins

    max_capacitance = _positive(_need(value, "max_capacitance", where), f"{where}.max_capacitance")
    loads = _need(value, "capacitance", where)
    if not isinstance(loads, dict) or sorted(loads) != sorted(inputs):
        raise LibertyError(f"{where}.capacitance: expected exactly the inputs {inputs}, got {loads!r:.80}")
    capacitance = {pin: {edge: _positive(_need(loads[pin], edge, f"{where}.capacitance.{pin}"),
                                         f"{where}.capacitance.{pin}.{edge}")
                         for edge in ("rise", "fall")}
                   for pin in inputs}

    leakage = []
    for i, entry in enumerate(_list(_need(value, "leakage", where), f"{where}.leakage")):
        here = f"{where}.leakage[{i}]"
        when = _expression(_need(entry, "when", here), when_pins, f"{here}.when")
        leakage.append((when, _number(_need(entry, "value", here), f"{here}.value")))
    whens = [when for when, _ in leakage]
    if len(set(whens)) != len(whens):
        raise LibertyError(f"{where}.leakage: a state is given twice in {whens}")

    arcs = [_arc(arc, inputs, when_pins, f"{where}.arcs[{i}]")
            for i, arc in enumerate(_list(_need(value, "arcs", where), f"{where}.arcs"))]
    keys = [(arc["pin"], arc["when"], edge) for arc in arcs for edge in arc["edges"]]
    if len(set(keys)) != len(keys):
        raise LibertyError(f"{where}.arcs: two arcs share a pin, an edge and a when")
    for pin in inputs:
        if not any(arc["pin"] == pin for arc in arcs):
            raise LibertyError(f"{where}.arcs: input {pin} has no arc")

    return {"name": name, "area": area, "inputs": inputs, "output": output, "function": function,
            "statetable": statetable, "max_capacitance": max_capacitance, "capacitance": capacitance,
            "leakage": leakage, "arcs": arcs, "supplies": supplies}


def _physical(value, name, area, supplies, where):
    """A tap or filler: area and supply pins, no logic."""
    for key in ("inputs", "arcs", "leakage"):
        if _need(value, key, where) != []:
            raise LibertyError(f"{where}.{key}: a cell with no output has none")
    for key in ("function", "statetable"):
        if _need(value, key, where) is not None:
            raise LibertyError(f"{where}.{key}: a cell with no output has none")
    return {"name": name, "area": area, "inputs": [], "output": None, "function": None,
            "statetable": None, "capacitance": {}, "leakage": [], "arcs": [], "supplies": supplies}


def _tie(value, name, area, where):
    """A tie cell: outputs of constant value, one leakage state, no arcs."""
    constants = value["constants"]
    if not isinstance(constants, dict) or not constants:
        raise LibertyError(f"{where}.constants: {constants!r} is not a map of outputs to 0 or 1")
    outputs = {}
    for pin, level in constants.items():
        _name(pin, f"{where}.constants")
        if pin in SUPPLY_PINS or isinstance(level, bool) or level not in (0, 1):
            raise LibertyError(f"{where}.constants.{pin}: {level!r} is not 0 or 1 on a signal pin")
        outputs[pin] = level
    for key in ("inputs", "arcs"):
        if _need(value, key, where) != []:
            raise LibertyError(f"{where}.{key}: a tie cell has none")
    for key in ("output", "function", "statetable"):
        if _need(value, key, where) is not None:
            raise LibertyError(f"{where}.{key}: a tie cell has none")
    leakage = _list(_need(value, "leakage", where), f"{where}.leakage")
    if len(leakage) != 1 or _need(leakage[0], "when", f"{where}.leakage[0]") is not None:
        raise LibertyError(f"{where}.leakage: a tie cell has exactly one state, with no when")
    return {"name": name, "area": area, "inputs": [], "output": None, "constants": outputs,
            "function": None, "statetable": None, "capacitance": {}, "arcs": [],
            "max_capacitance": _positive(_need(value, "max_capacitance", where), f"{where}.max_capacitance"),
            "leakage": [(None, _number(_need(leakage[0], "value", f"{where}.leakage[0]"),
                                       f"{where}.leakage[0].value"))],
            "supplies": list(SUPPLY_PINS)}


def check(data):
    where = "characterisation"
    generator = _need(data, "generator", where)
    if not isinstance(generator, str) or not generator.strip() or "*/" in generator or "\n" in generator:
        raise LibertyError(f"{where}.generator: {generator!r} is not a plain file name")

    corner = _need(data, "corner", where)
    corner = {
        "name":  _name(_need(corner, "name", "corner"), "corner.name"),
        "vdd":   _positive(_need(corner, "vdd", "corner"), "corner.vdd"),
        "temp":  _number(_need(corner, "temp", "corner"), "corner.temp"),
    }

    levels = _need(data, "thresholds", where)
    thresholds = {}
    for key in ("input", "output", "slew_lower", "slew_upper"):
        thresholds[key] = _number(_need(levels, key, "thresholds"), f"thresholds.{key}")
        if not 0 < thresholds[key] < 100:
            raise LibertyError(f"thresholds.{key}: {thresholds[key]} is not a percentage between 0 and 100")
    if thresholds["slew_lower"] >= thresholds["slew_upper"]:
        raise LibertyError(f"thresholds: slew_lower {thresholds['slew_lower']} is not below "
                           f"slew_upper {thresholds['slew_upper']}")

    cells = [_cell(cell, f"cells[{i}]") for i, cell in enumerate(_list(_need(data, "cells", where), "cells"))]
    names = [cell["name"] for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"cells: a name is given twice in {names}")
    return {"generator": generator, "corner": corner, "thresholds": thresholds, "cells": cells}


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def _format(number):
    return "0" if number == 0 else f"{number:.10g}"


def _row(values):
    return '"' + ", ".join(_format(value) for value in values) + '"'


def _size(arc):
    return f"{len(arc['index_1'])}x{len(arc['index_2'])}"


def _templates(cells):
    sizes = sorted({(len(arc["index_1"]), len(arc["index_2"])) for cell in cells for arc in cell["arcs"]})
    lines = []
    for rows, columns in sizes:
        for kind, name, variable_1 in (("lu_table_template", "delay", "input_net_transition"),
                                       ("power_lut_template", "power", "input_transition_time")):
            lines += [
                f'    {kind} ("{name}_{rows}x{columns}") {{',
                f'        variable_1 : "{variable_1}";',
                f'        variable_2 : "total_output_net_capacitance";',
                f'        index_1 ({_row(range(1, rows + 1))});',
                f'        index_2 ({_row(range(1, columns + 1))});',
                f'    }}',
            ]
    return lines


def _table_group(kind, template, arc, table, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}    index_1 ({_row(arc["index_1"])});',
             f'{pad}    index_2 ({_row(arc["index_2"])});']
    rows = [_row(row) for row in table]
    lines.append(f"{pad}    values ({rows[0]}" + (", \\" if len(rows) > 1 else ");"))
    for i, row in enumerate(rows[1:], 1):
        lines.append(f"{pad}        {row}" + (", \\" if i < len(rows) - 1 else ");"))
    lines.append(f"{pad}}}")
    return lines


def _pg_pins(supplies=SUPPLY_PINS):
    lines = []
    for pin, kind, extra in (("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
                             ("VNB",  "pwell",          'physical_connection : "device_layer";'),
                             ("VPB",  "nwell",          'physical_connection : "device_layer";'),
                             ("VPWR", "primary_power",  'related_bias_pin : "VPB";')):
        if pin not in supplies:
            continue
        if "related_bias_pin" in extra and extra.split('"')[1] not in supplies:
            extra = ""
        lines += [f'        pg_pin ("{pin}") {{',
                  f'            pg_type : "{kind}";']
        if extra:
            lines.append(f'            {extra}')
        lines += [f'            voltage_name : "{pin}";',
                  f'        }}']
    return lines


def _cell_text(cell):
    if cell.get("constants"):
        lines = [f'    cell ("{cell["name"]}") {{',
                 f'        area : {_format(cell["area"])};',
                 f'        cell_leakage_power : {_format(cell["leakage"][0][1])};',
                 *_pg_pins()]
        for pin, level in cell["constants"].items():
            lines += [f'        pin ("{pin}") {{',
                      f'            direction : "output";',
                      f'            function : "{level}";',
                      f'            max_capacitance : {_format(cell["max_capacitance"])};',
                      f'            related_power_pin : "VPWR";',
                      f'            related_ground_pin : "VGND";',
                      f'        }}']
        return lines + ["    }"]
    if cell["output"] is None:
        return [f'    cell ("{cell["name"]}") {{',
                f'        area : {_format(cell["area"])};',
                f'        cell_leakage_power : 0;',
                *_pg_pins(cell["supplies"]),
                "    }"]
    mean_leakage = sum(value for _, value in cell["leakage"]) / len(cell["leakage"])
    lines = [f'    cell ("{cell["name"]}") {{',
             f'        area : {_format(cell["area"])};',
             f'        cell_leakage_power : {_format(mean_leakage)};']

    # leakage states
    for when, value in cell["leakage"]:
        lines += [f'        leakage_power () {{',
                  f'            value : {_format(value)};',
                  f'            when : "{when}";',
                  f'        }}']
    lines += _pg_pins()

    # held state
    statetable = cell["statetable"]
    if statetable:
        rows = [" ".join(levels) + f" : {present} : {following}" for levels, present, following in statetable["rows"]]
        lines.append(f'        statetable ("{" ".join(statetable["inputs"])}", "{statetable["node"]}") {{')
        lines.append(f'            table : "{rows[0]}' + (", \\" if len(rows) > 1 else '";'))
        for i, row in enumerate(rows[1:], 1):
            lines.append(f"                     {row}" + (", \\" if i < len(rows) - 1 else '";'))
        lines.append("        }")

    # inputs
    for pin in cell["inputs"]:
        rise, fall = cell["capacitance"][pin]["rise"], cell["capacitance"][pin]["fall"]
        slowest = max(arc["index_1"][-1] for arc in cell["arcs"] if arc["pin"] == pin)
        lines += [f'        pin ("{pin}") {{',
                  f'            direction : "input";',
                  f'            capacitance : {_format((rise + fall) / 2)};',
                  f'            rise_capacitance : {_format(rise)};',
                  f'            fall_capacitance : {_format(fall)};',
                  f'            max_transition : {_format(slowest)};',
                  f'            related_power_pin : "VPWR";',
                  f'            related_ground_pin : "VGND";',
                  f'        }}']

    # output
    lines += [f'        pin ("{cell["output"]}") {{',
              f'            direction : "output";']
    if statetable:
        lines.append(f'            internal_node : "{statetable["node"]}";')
    else:
        lines.append(f'            function : "{cell["function"]}";')
    lines += [f'            max_capacitance : {_format(cell["max_capacitance"])};',
              f'            related_power_pin : "VPWR";',
              f'            related_ground_pin : "VGND";']

    for arc in cell["arcs"]:
        lines += [f'            timing () {{',
                  f'                related_pin : "{arc["pin"]}";',
                  f'                timing_sense : "{arc["sense"]}";',
                  f'                timing_type : "combinational";']
        if arc["when"]:
            lines.append(f'                when : "{arc["when"]}";')
        for edge in arc["edges"]:
            delay, transition, _ = EDGES[edge]
            lines += _table_group(delay, f"delay_{_size(arc)}", arc, arc[delay], 16)
            lines += _table_group(transition, f"delay_{_size(arc)}", arc, arc[transition], 16)
        lines.append("            }")

    for arc in cell["arcs"]:
        lines += [f'            internal_power () {{',
                  f'                related_pin : "{arc["pin"]}";']
        if arc["when"]:
            lines.append(f'                when : "{arc["when"]}";')
        for edge in arc["edges"]:
            energy = EDGES[edge][2]
            lines += _table_group(energy, f"power_{_size(arc)}", arc, arc[energy], 16)
        lines.append("            }")

    lines += ["        }", "    }"]
    return lines


def liberty_text(data):
    library = check(data)
    corner, thresholds = library["corner"], library["thresholds"]
    name = f"emtal_{corner['name']}"
    vdd, temp = _format(corner["vdd"]), _format(corner["temp"])

    lines = [
        "/* " + "=" * 76,
        f" * {name} : generated by emtal/liberty.py from the characterisation",
        f" * that {library['generator']} wrote for corner {corner['name']}",
        " * " + "=" * 76 + " */",
        "",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        "",
        f'    operating_conditions ("{corner["name"]}") {{',
        f'        process : 1;',
        f'        voltage : {vdd};',
        f'        temperature : {temp};',
        f'    }}',
        f'    default_operating_conditions : "{corner["name"]}";',
        f'    nom_process : 1;',
        f'    nom_voltage : {vdd};',
        f'    nom_temperature : {temp};',
        "",
        f'    voltage_map ("VPWR", {vdd});',
        f'    voltage_map ("VGND", 0);',
        f'    voltage_map ("VPB", {vdd});',
        f'    voltage_map ("VNB", 0);',
        "",
    ]
    for edge in ("rise", "fall"):
        lines.append(f'    input_threshold_pct_{edge} : {_format(thresholds["input"])};')
    for edge in ("rise", "fall"):
        lines.append(f'    output_threshold_pct_{edge} : {_format(thresholds["output"])};')
    for level in ("lower", "upper"):
        for edge in ("rise", "fall"):
            lines.append(f'    slew_{level}_threshold_pct_{edge} : {_format(thresholds["slew_" + level])};')
    lines += ["    slew_derate_from_library : 1;", ""]

    lines += _templates(library["cells"])
    for cell in library["cells"]:
        lines.append("")
        lines += _cell_text(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_characterisation(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not JSON ({error})") from None


def write_liberty(data, path):
    return write_whole(path, liberty_text(data))


def select_cells(data, names):
    """The characterisation with only the named cells, in its own order."""
    cells = data.get("cells")
    if not isinstance(cells, list):
        raise LibertyError("the characterisation has no cell list")
    known = [cell.get("name") for cell in cells if isinstance(cell, dict)]
    missing = [name for name in names if name not in known]
    if missing:
        raise LibertyError(f"the characterisation has no cell {', '.join(missing)}")
    return {**data, "cells": [cell for cell in cells if isinstance(cell, dict) and cell.get("name") in names]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.liberty")
    parser.add_argument("characterisation", help="result JSON of emtal/characterise.py")
    parser.add_argument("liberty", help="Liberty file to write")
    parser.add_argument("--cells", nargs="+", help="only these cells")
    args = parser.parse_args(argv)

    try:
        data = read_characterisation(args.characterisation)
        if args.cells:
            data = select_cells(data, args.cells)
        write_liberty(data, args.liberty)
    except LibertyError as error:
        sys.exit(f"liberty: {error}")
    print(f"wrote {args.liberty} ({len(data['cells'])} cells)")


if __name__ == "__main__":
    main()
