# ==============================================================================
# netlist.py : cells, area and devices of a structural netlist
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from .block import BlockError, macro_sizes

DECLARATION = re.compile(r"^(input|output|inout|wire|supply0|supply1|assign)\b")
INSTANCE    = re.compile(r"^([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)\s*\((.*)\)$", re.S)
MODULE      = re.compile(r"\bmodule\s+([A-Za-z_]\w*)\b(.*?)\bendmodule\b", re.S)


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_modules(paths):
    """Instances of every module, as module: [(master, instance)]."""
    modules = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        text = strip_comments(path.read_text())
        rest = MODULE.sub("", text).strip()
        if rest and not re.fullmatch(r"(`timescale[^\n]*\s*)*", rest):
            raise NetlistError(f"{path}: text outside a module: {rest[:60]}")
        found = MODULE.findall(text)
        if not found:
            raise NetlistError(f"{path}: no module")
        for name, body in found:
            if name in modules:
                raise NetlistError(f"{path}: module {name} is defined twice")
            header, _, body = body.partition(";")
            statements = body.split(";")
            if statements[-1].strip():
                raise NetlistError(f"{path}: module {name}: statement not understood, or not closed by ';': "
                                   f"{' '.join(statements[-1].split())[:80]}")
            instances = []
            for statement in statements:
                statement = " ".join(statement.split())
                if not statement or DECLARATION.match(statement):
                    continue
                match = INSTANCE.match(statement)
                if not match:
                    raise NetlistError(f"{path}: module {name}: statement not understood: {statement[:80]}")
                instances.append((match.group(1), match.group(2)))
            modules[name] = instances
    return modules


def top_of(modules, top=None):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} is not in the netlist")
        return top
    used = {master for instances in modules.values() for master, _ in instances}
    tops = [name for name in modules if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module among {', '.join(sorted(tops))}; give --top")
    return tops[0]


def count_cells(modules, top, cells):
    """Leaf cells under top, flattened, for the masters named in cells."""
    counts = {}

    def walk(name, factor, path):
        if name in path:
            raise NetlistError(f"module {name} instantiates itself")
        for master, instance in modules[name]:
            if master in modules:
                walk(master, factor, path + [name])
            elif master in cells:
                counts[master] = counts.get(master, 0) + factor
            else:
                raise NetlistError(f"{name}.{instance} instantiates {master}, which is neither a module "
                                   "of the netlist nor a library cell")

    walk(top, 1, [])
    if not counts:
        raise NetlistError(f"module {top} holds no library cell")
    return counts


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def devices(cells_dir, cell):
    path = Path(cells_dir) / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: no schematic of {cell}")
    inside, count, found = False, 0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            count += 1
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return count


def library(lef_dir, cells_dir):
    lefs = sorted(p for p in Path(lef_dir).glob("emtal_*.lef") if p.name != "emtal_site.lef")
    if not lefs:
        raise NetlistError(f"{lef_dir}: no cell LEF")
    try:
        sizes = macro_sizes(lefs)
    except BlockError as error:
        raise NetlistError(str(error)) from None
    return {cell: (width * height, devices(cells_dir, cell)) for cell, (width, height) in sizes.items()}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def summary(paths, lef_dir="lef", cells_dir="cells", top=None):
    modules = read_modules(paths)
    top = top_of(modules, top)
    cells = library(lef_dir, cells_dir)
    counts = count_cells(modules, top, cells)
    rows = [(cell, counts[cell], counts[cell] * cells[cell][0], counts[cell] * cells[cell][1])
            for cell in sorted(counts)]
    total = (sum(r[1] for r in rows), sum(r[2] for r in rows), sum(r[3] for r in rows))
    return top, rows, total


def table(top, rows, total):
    lines = [f"{top}",
             f"  {'cell':<18}{'count':>6}{'area um2':>12}{'devices':>9}"]
    lines += [f"  {cell:<18}{count:>6}{area:>12.3f}{number:>9}" for cell, count, area, number in rows]
    lines.append(f"  {'total':<18}{total[0]:>6}{total[1]:>12.3f}{total[2]:>9}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the library cells, area and devices of a netlist.")
    parser.add_argument("netlist", nargs="+", help="structural Verilog files, read together")
    parser.add_argument("--top", help="top module (default: the one no other module instantiates)")
    parser.add_argument("--lef", default="lef", help="folder of the cell LEFs")
    parser.add_argument("--cells", default="cells", help="folder of the cell schematics")
    args = parser.parse_args(argv)
    try:
        print("\n".join(table(*summary(args.netlist, args.lef, args.cells, args.top))))
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
