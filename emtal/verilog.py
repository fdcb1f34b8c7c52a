# ==============================================================================
# verilog.py : Verilog cell models from the Liberty file
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np
import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

from .characterise import LOADS, REFERENCE, TRANSITIONS, CharacteriseError, bilinear
from .files import write_whole

ROOT      = Path(__file__).resolve().parent.parent
GENERATOR = "emtal/verilog.py"
NAME      = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
RULE      = "// " + "=" * 78
TITLE     = "// " + "-" * 78

TIME_UNITS    = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS    = {"pf": 1.0, "ff": 0.001}
STATE_INPUT   = {"L": "0", "H": "1", "-": "?"}
STATE_PRESENT = {"L": "0", "H": "1", "-": "?"}
STATE_NEXT    = {"L": "0", "H": "1", "N": "-", "X": "x"}
UDP_INPUTS    = 9

# Point at which every path delay is read, the kit's middle table point
REFERENCE_TRANSITION = TRANSITIONS[REFERENCE[0]]      # ns
REFERENCE_LOAD       = LOADS[REFERENCE[1]]            # pF
DELAY_AXES           = ("input_net_transition", "total_output_net_capacitance")


class VerilogError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Cell records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    where:  str
    values: np.ndarray
    slews:  tuple = None            # ns, none for a scalar table
    loads:  tuple = None            # pF

    @property
    def low(self):
        return float(self.values.min())

    @property
    def high(self):
        return float(self.values.max())

    def read_at(self, transition, load):
        """The table at one input transition (ns) and load (pF), read as STA
        reads it between index points, and never past the first or last."""
        if self.slews is None:
            return float(self.values[0, 0])
        try:
            return float(bilinear(self.slews, self.loads, self.values.tolist(), transition, load))
        except CharacteriseError as error:
            raise VerilogError(f"{self.where}: {error}") from None


@dataclass
class Arc:
    source: str
    target: str
    rise:   list = field(default_factory=list)
    fall:   list = field(default_factory=list)


@dataclass(frozen=True)
class StateTable:
    node:   str
    inputs: tuple
    rows:   tuple


@dataclass
class Cell:
    name:      str
    inputs:    list
    outputs:   list
    power:     list
    functions: dict = field(default_factory=dict)
    states:    dict = field(default_factory=dict)
    arcs:      dict = field(default_factory=dict)

    @property
    def ports(self):
        return sorted(self.inputs + self.outputs + self.power)


# ------------------------------------------------------------------------------
# Liberty values
# ------------------------------------------------------------------------------

def text(value):
    return str(getattr(value, "value", value)).strip()


def plain_name(value, where):
    name = text(value)
    if not NAME.match(name):
        raise VerilogError(f"{where}: '{name}' is not a plain Verilog name")
    return name


def attribute(group, key, where, required=False):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: '{key}' is given {len(values)} times")
    if not values:
        if required:
            raise VerilogError(f"{where}: has no '{key}'")
        return None
    return text(values[0])


def numbers(value, where):
    row = re.sub(r"\\\r?\n", " ", text(value))
    try:
        result = [float(entry) for entry in row.split(",")]
    except ValueError:
        raise VerilogError(f"{where}: '{row.strip()}' is not a list of numbers") from None
    if not all(np.isfinite(result)):
        raise VerilogError(f"{where}: '{row.strip()}' holds a value that is not finite")
    return result


def time_scale(library, where):
    unit = attribute(library, "time_unit", where)
    if unit is None:
        return 1.0
    unit = unit.replace(" ", "")
    if unit not in TIME_UNITS:
        raise VerilogError(f"{where}: time_unit '{unit}' is none of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


def load_scale(library, where):
    values = library.get_attributes("capacitive_load_unit")
    if len(values) != 1:
        raise VerilogError(f"{where}: capacitive_load_unit is given {len(values)} times, "
                           f"the load index needs it once")
    entries = values[0] if isinstance(values[0], list) else [values[0]]
    written = ", ".join(text(entry) for entry in entries)
    try:
        size, unit = float(text(entries[0])), text(entries[1]).lower()
    except (IndexError, ValueError):
        size, unit = None, None
    if len(entries) != 2 or size is None or not 0 < size < np.inf or unit not in LOAD_UNITS:
        raise VerilogError(f"{where}: capacitive_load_unit ({written}) is not a size in "
                           f"{' or '.join(LOAD_UNITS)}")
    return size * LOAD_UNITS[unit]


# ------------------------------------------------------------------------------
# Delay tables
# ------------------------------------------------------------------------------

def axis(group, key, where):
    values = group.get_attributes(key)
    if not values:
        return None
    if len(values) > 1:
        raise VerilogError(f"{where}: '{key}' is given {len(values)} times")
    entries = values[0] if isinstance(values[0], list) else [values[0]]
    if len(entries) != 1:
        raise VerilogError(f"{where}: '{key}' is not one quoted list")
    return numbers(entries[0], f"{where} {key}")


def read_table(group, templates, time_unit, load_unit, where):
    template = text(group.args[0]) if group.args else ""
    if template != "scalar" and template not in templates:
        raise VerilogError(f"{where}: table template '{template}' is not defined in the library")

    # the table's own index lists override the template's
    index_1 = axis(group, "index_1", where)
    index_2 = axis(group, "index_2", where)
    if template != "scalar":
        index_1 = index_1 if index_1 is not None else axis(templates[template], "index_1", where)
        index_2 = index_2 if index_2 is not None else axis(templates[template], "index_2", where)
    if (index_1 is None) != (index_2 is None):
        raise VerilogError(f"{where}: a delay table needs both index lists or neither")
    shape = (1, 1) if index_1 is None else (len(index_1), len(index_2))

    # a delay table's axes, in the order that the characteriser writes them
    if index_1 is not None:
        variables = tuple(attribute(templates[template], key, where) for key in ("variable_1", "variable_2"))
        if variables != DELAY_AXES:
            raise VerilogError(f"{where}: template '{template}' has variables {variables}, not {DELAY_AXES}")
        for name, index in (("index_1", index_1), ("index_2", index_2)):
            if not all(low < high for low, high in zip(index, index[1:])):
                raise VerilogError(f"{where}: {name} {list(index)} is not rising")

    rows = group.get_attributes("values")
    if len(rows) != 1 or not isinstance(rows[0], list) or not rows[0]:
        raise VerilogError(f"{where}: has no values list")
    values = [numbers(row, f"{where} values") for row in rows[0]]
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        found = f"{len(values)} rows of {', '.join(str(len(row)) for row in values)} values"
        raise VerilogError(f"{where}: values hold {found}, the index lists call for {shape[0]} x {shape[1]}")
    if index_1 is None:
        return Table(where, np.array(values) * time_unit)
    return Table(where, np.array(values) * time_unit, tuple(value * time_unit for value in index_1),
                 tuple(value * load_unit for value in index_2))


def slowest_at_reference(tables):
    # Each table read at the reference point, and of those the slowest,
    # so an arc with several when conditions gets its slowest side state.
    return max(table.read_at(REFERENCE_TRANSITION, REFERENCE_LOAD) for table in tables)


def delay_text(value):
    return np.format_float_positional(value, trim="-")


def specify_path(arc, rise, fall):
    for edge, value, tables in (("rise", rise, arc.rise), ("fall", fall, arc.fall)):
        if not tables:
            raise VerilogError(f"no cell_{edge} table from {arc.source} to {arc.target}")
        written = float(delay_text(value))
        low  = min(table.low for table in tables)
        high = max(table.high for table in tables)
        if not low <= written <= high:
            raise VerilogError(f"{edge} delay {delay_text(value)} ns from {arc.source} to {arc.target} "
                               f"lies outside its tables' range {delay_text(low)} to {delay_text(high)} ns")
        if written < 0:
            raise VerilogError(f"{edge} delay {delay_text(value)} ns from {arc.source} to {arc.target} is negative")
    return f"({arc.source} => {arc.target}) = ({delay_text(rise)}, {delay_text(fall)});"


# ------------------------------------------------------------------------------
# Functions and state tables
# ------------------------------------------------------------------------------

def read_function(source, inputs, where):
    try:
        expression = parse_boolean_function(source)
    except Exception as error:
        detail = str(error).strip().splitlines()[0]
        raise VerilogError(f"{where}: function '{source}' does not parse ({detail})") from None
    unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in inputs)
    if unknown:
        raise VerilogError(f"{where}: function '{source}' names {', '.join(unknown)}, "
                           f"which is not an input of the cell")
    return expression


def verilog_expression(expression):
    if expression is sympy.true:
        return "1'b1"
    if expression is sympy.false:
        return "1'b0"
    if isinstance(expression, sympy.Symbol):
        return expression.name
    if isinstance(expression, sympy.Not):
        return "~" + operand(expression.args[0])
    for kind, operator in ((sympy.And, " & "), (sympy.Or, " | "), (sympy.Xor, " ^ ")):
        if isinstance(expression, kind):
            return operator.join(operand(argument) for argument in expression.args)
    raise VerilogError(f"function term '{expression}' has no Verilog form here")


def operand(expression):
    written = verilog_expression(expression)
    if isinstance(expression, (sympy.And, sympy.Or, sympy.Xor)):
        return f"({written})"
    return written


def read_statetable(group, inputs, where):
    if len(group.args) != 2:
        raise VerilogError(f"{where}: statetable needs its input and internal node lists")
    names = text(group.args[0]).split()
    nodes = text(group.args[1]).split()
    if len(nodes) != 1:
        raise VerilogError(f"{where}: statetable has nodes {nodes}; only one internal node is handled")
    node = plain_name(nodes[0], where)
    for name in names:
        if name not in inputs:
            raise VerilogError(f"{where}: statetable input '{name}' is not an input of the cell")
    if len(set(names)) != len(names) or node in names:
        raise VerilogError(f"{where}: statetable names {names} and node {node} repeat a name")
    if len(names) > UDP_INPUTS:
        raise VerilogError(f"{where}: statetable has {len(names)} inputs, a sequential UDP takes {UDP_INPUTS}")

    rows = []
    source = re.sub(r"\\\r?\n", " ", attribute(group, "table", where, required=True))
    for number, row in enumerate(source.split(","), 1):
        fields = row.split(":")
        here = f"{where}: statetable row {number} '{' '.join(row.split())}'"
        if len(fields) != 3:
            raise VerilogError(f"{here} does not have the three fields inputs : node : next node")
        levels, present, following = (entry.split() for entry in fields)
        if len(levels) != len(names) or len(present) != 1 or len(following) != 1:
            raise VerilogError(f"{here} does not have {len(names)} input values, one node and one next node value")
        for token, allowed in [(level, STATE_INPUT) for level in levels] + [(present[0], STATE_PRESENT),
                                                                             (following[0], STATE_NEXT)]:
            if token not in allowed:
                raise VerilogError(f"{here} uses '{token}', which is none of {' '.join(allowed)}")
        rows.append((tuple(levels), present[0], following[0]))
    table = StateTable(node, tuple(names), tuple(rows))
    check_statetable(table, where)
    return table


def matches(level, value):
    return level == "-" or STATE_INPUT[level] == value


def next_states(table, levels, state):
    results = set()
    for row_levels, present, following in table.rows:
        if all(matches(level, value) for level, value in zip(row_levels, levels)) and matches(present, state):
            results.add(state if following == "N" else STATE_NEXT[following])
    return results


def check_statetable(table, where):
    for *levels, state in product("01", repeat=len(table.inputs) + 1):
        results = next_states(table, levels, state)
        pattern = " ".join(f"{name}={value}" for name, value in zip(table.inputs, levels))
        if not results:
            raise VerilogError(f"{where}: statetable gives no next {table.node} for {pattern} with {table.node}={state}")
        if len(results) > 1:
            raise VerilogError(f"{where}: statetable rows disagree for {pattern} with {table.node}={state}")


def udp_matches(symbol, value):
    return symbol == "?" or symbol == value


def unknown_rows(table, rows):
    # Rows for unknown inputs or node whose every resolution to 0 and 1 gives the same
    # next value, so an x that cannot change the output is not passed on.
    extra = []
    for vector in product("01x", repeat=len(table.inputs)):
        found = {}
        for state in "01x":
            if any(all(udp_matches(symbol, value) for symbol, value in zip(levels + [present], vector + (state,)))
                   for levels, present, _ in rows):
                continue
            choices = [("0", "1") if value == "x" else (value,) for value in vector + (state,)]
            results = set()
            for *levels, present in product(*choices):
                results |= next_states(table, levels, present)
            if len(results) == 1 and results <= {"0", "1"}:
                found[state] = results.pop()

        # one row for any node value where all three agree
        if len(found) == 3 and len(set(found.values())) == 1:
            extra.append((list(vector), "?", found["0"]))
        else:
            extra += [(list(vector), state, value) for state, value in found.items()]
    return extra


def udp_name(cell, table):
    return f"{cell.name}_udp_{table.node}"


def udp_text(cell, table):
    rows = [([STATE_INPUT[level] for level in levels], STATE_PRESENT[present], STATE_NEXT[following])
            for levels, present, following in table.rows]
    extra = unknown_rows(table, rows)

    header = list(table.inputs) + [table.node, table.node + "+"]
    widths = [max(len(name), 1) for name in header]

    def line(levels, present, following):
        columns = [value.ljust(width) for value, width in zip(levels + [present], widths)]
        return "     " + "  ".join(columns[:-1]) + " : " + columns[-1] + " : " + following + " ;"

    lines = [f"primitive {udp_name(cell, table)} ({table.node}, {', '.join(table.inputs)});",
             f"  output {table.node};",
             f"  reg    {table.node};",
             f"  input  {', '.join(table.inputs)};",
             "",
             "  table",
             "  // " + "  ".join(name.ljust(width) for name, width in zip(header[:-2], widths))
             + " : " + header[-2].ljust(widths[-2]) + " : " + header[-1]]
    lines += [line(*row) for row in rows]
    if extra:
        lines.append("  // unknown values that cannot change the node")
        lines += [line(*row) for row in extra]
    lines += ["  endtable", "endprimitive"]
    return lines


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def read_cell(group, templates, time_unit, load_unit, where):
    if len(group.args) != 1:
        raise VerilogError(f"{where}: a cell group needs exactly one name")
    name = plain_name(group.args[0], where)
    where = f"{where}: cell {name}"
    for kind in ("bus", "bundle", "ff", "latch"):
        if group.get_groups(kind):
            raise VerilogError(f"{where}: has a {kind} group, which the model writer does not handle")

    # pins by direction
    power = [plain_name(pin.args[0], where) for pin in group.get_groups("pg_pin") if pin.args]
    if not power:
        raise VerilogError(f"{where}: has no pg_pin, so its model would lose the power pins")
    inputs, outputs, pins = [], [], {}
    for pin in group.get_groups("pin"):
        for argument in pin.args:
            pin_name = plain_name(argument, where)
            direction = attribute(pin, "direction", f"{where} pin {pin_name}", required=True)
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                outputs.append(pin_name)
            elif direction != "internal":
                raise VerilogError(f"{where} pin {pin_name}: direction '{direction}' is not handled")
            pins[pin_name] = pin
    names = inputs + outputs + power
    if len(set(names)) != len(names):
        raise VerilogError(f"{where}: pins {names} repeat a name")
    cell = Cell(name, inputs, outputs, power)
    if not inputs and not outputs:
        return cell

    # logic of each output
    tables = {}
    for table_group in group.get_groups("statetable"):
        table = read_statetable(table_group, inputs, where)
        if table.node in tables:
            raise VerilogError(f"{where}: two statetables drive node {table.node}")
        tables[table.node] = table
    depends = {}
    for output in outputs:
        here = f"{where} pin {output}"
        pin = pins[output]
        function = attribute(pin, "function", here)
        node = attribute(pin, "internal_node", here)
        state_function = attribute(pin, "state_function", here)
        if attribute(pin, "three_state", here) is not None:
            raise VerilogError(f"{here}: three_state outputs are not handled")
        if function is not None and (node is not None or state_function is not None):
            raise VerilogError(f"{here}: has both a function and a state node")
        if function is not None:
            cell.functions[output] = read_function(function, inputs, here)
            depends[output] = {symbol.name for symbol in cell.functions[output].free_symbols}
            continue
        if node is None and state_function is not None:
            if state_function not in tables:
                raise VerilogError(f"{here}: state_function '{state_function}' is not a statetable node")
            node = state_function
        if node is None:
            raise VerilogError(f"{here}: has no function, internal_node or state_function")
        if node not in tables:
            raise VerilogError(f"{here}: internal_node '{node}' has no statetable")
        cell.states[output] = tables[node]
        depends[output] = set(tables[node].inputs)
    unused = sorted(set(tables) - {table.node for table in cell.states.values()})
    if unused:
        raise VerilogError(f"{where}: statetable node {', '.join(unused)} drives no output")
    idle = [pin for pin in inputs if not any(pin in used for used in depends.values())]
    if idle:
        raise VerilogError(f"{where}: input {', '.join(idle)} drives no output")

    # arcs of each output
    for output in outputs:
        for number, timing in enumerate(pins[output].get_groups("timing"), 1):
            here = f"{where} pin {output} timing {number}"
            kind = attribute(timing, "timing_type", here)
            if kind not in (None, "combinational"):
                raise VerilogError(f"{here}: timing_type '{kind}' is not handled")
            sources = attribute(timing, "related_pin", here, required=True).split()
            when = attribute(timing, "when", here)
            if when is not None:
                here = f"{here} (when {when})"
            found = {}
            for edge in ("rise", "fall"):
                groups = timing.get_groups(f"cell_{edge}")
                if len(groups) > 1:
                    raise VerilogError(f"{here}: has {len(groups)} cell_{edge} tables")
                if groups:
                    found[edge] = read_table(groups[0], templates, time_unit, load_unit, f"{here} cell_{edge}")
            if not found:
                raise VerilogError(f"{here}: has neither a cell_rise nor a cell_fall table")
            for source in sources:
                if source not in inputs:
                    raise VerilogError(f"{here}: related_pin '{source}' is not an input of the cell")
                if source not in depends[output]:
                    raise VerilogError(f"{here}: {output} does not depend on related_pin '{source}'")
                arc = cell.arcs.setdefault((source, output), Arc(source, output))
                arc.rise += [found["rise"]] if "rise" in found else []
                arc.fall += [found["fall"]] if "fall" in found else []
        for source in sorted(depends[output]):
            arc = cell.arcs.get((source, output))
            for edge in ("rise", "fall"):
                if arc is None or not getattr(arc, edge):
                    raise VerilogError(f"{where}: no cell_{edge} table from {source} to {output}")
    return cell


def read_library(path):
    path = Path(path)
    try:
        source = path.read_text(encoding="utf-8")
    except OSError as error:
        raise VerilogError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise VerilogError(f"{path}: not text ({error.reason})") from None
    try:
        library = parse_liberty(source)
    except Exception as error:
        raise VerilogError(f"{path}: does not parse as Liberty ({error})") from None
    if library.group_name != "library":
        raise VerilogError(f"{path}: top group is '{library.group_name}', not library")

    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    groups = library.get_groups("cell")
    if not groups:
        raise VerilogError(f"{path}: holds no cell")
    time_unit, load_unit = time_scale(library, str(path)), load_scale(library, str(path))
    cells = [read_cell(group, templates, time_unit, load_unit, str(path)) for group in groups]
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise VerilogError(f"{path}: a cell name is given twice in {names}")
    return cells


# ------------------------------------------------------------------------------
# Verilog text
# ------------------------------------------------------------------------------

def module_text(cell):
    lines = [TITLE, f"// {cell.name}", TITLE, ""]
    for table in dict.fromkeys(cell.states.values()):
        # No initial statement: the node stays x until a set or reset pattern arrives,
        # which the block testbenches rely on to prove that NULL initialises a block.
        lines += udp_text(cell, table) + [""]

    width = len("output") if cell.outputs else len("input")
    lines += ["`celldefine", f"module {cell.name} ({', '.join(cell.ports)});"]
    for port in cell.ports:
        direction = "output" if port in cell.outputs else "input"
        lines.append(f"  {direction.ljust(width)} {port};")

    logic = []
    for output in cell.outputs:
        if output in cell.functions:
            logic.append(f"  assign {output} = {verilog_expression(cell.functions[output])};")
        else:
            table = cell.states[output]
            logic.append(f"  {udp_name(cell, table)} state_{output} ({output}, {', '.join(table.inputs)});")
    if logic:
        lines += [""] + logic

    if cell.arcs:
        lines += ["", "  specify"]
        for output in sorted(cell.outputs):
            for source in sorted(cell.inputs):
                arc = cell.arcs.get((source, output))
                if arc is not None:
                    path = specify_path(arc, slowest_at_reference(arc.rise), slowest_at_reference(arc.fall))
                    lines.append(f"    {path}")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return lines


def source_label(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def models_text(cells, source, name="emtal.v"):
    lines = [RULE,
             f"// {name} : generated by {GENERATOR} from {source}; do not edit",
             RULE,
             "",
             f"// Path delays are the cell_rise and cell_fall tables read at {REFERENCE_TRANSITION} ns input",
             f"// transition and {REFERENCE_LOAD} pF load, in ns. Where an arc has several when conditions,",
             "// the slowest is used.",
             "",
             "`timescale 1ns / 1ps",
             ""]
    for cell in cells:
        lines += module_text(cell)
    return "\n".join(lines)


def write_models(liberty_path, verilog_path):
    cells = read_library(liberty_path)
    verilog_path = Path(verilog_path)
    write_whole(verilog_path, models_text(cells, source_label(liberty_path), verilog_path.name))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.verilog")
    parser.add_argument("liberty", help="typical-corner Liberty file")
    parser.add_argument("verilog", help="Verilog model file to write")
    args = parser.parse_args(argv)

    try:
        cells = write_models(args.liberty, args.verilog)
    except VerilogError as error:
        sys.exit(f"verilog: {error}")
    print(f"wrote {args.verilog} ({len(cells)} cells)")


if __name__ == "__main__":
    main()
