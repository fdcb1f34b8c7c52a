# ==============================================================================
# block.py : figures of a placed and routed block
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TAP = "emtal_tap"
FILL = "emtal_fill_1"
TAP_REACH = 14.0            # um, cell side to the nearest tap of each well
LEAST_USE = 4               # instances of each central cell in the central block
LEAST_CELLS = 40            # logic instances of the block
CENTRAL = ("emtal_nand2_1", "emtal_aoi21_1", "emtal_oai21_1",
           "emtal_th23w2_1", "emtal_th23w2s_1")


class BlockError(ValueError):
    pass


@dataclass
class Placed:
    name:   str
    master: str
    x:      float           # um, lower left
    y:      float
    width:  float


# ------------------------------------------------------------------------------
# LEF sizes
# ------------------------------------------------------------------------------

def macro_sizes(lef_files):
    sizes = {}
    for path in lef_files:
        text = Path(path).read_text()
        for macro, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
            size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
            if not size:
                raise BlockError(f"{path}: {macro} has no SIZE")
            sizes[macro] = (float(size.group(1)), float(size.group(2)))
    if not sizes:
        raise BlockError("no MACRO in the LEF files")
    return sizes


# ------------------------------------------------------------------------------
# DEF rows and components
# ------------------------------------------------------------------------------

def read_def(path, sizes):
    text = Path(path).read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units:
        raise BlockError(f"{path}: no UNITS line")
    scale = float(units.group(1))

    rows = []
    for name, x, y, orient, count, step in re.findall(
            r"^ROW (\S+) \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        rows.append((float(y) / scale, orient, float(x) / scale,
                     float(x) / scale + int(count) * int(step) / scale))
    if not rows:
        raise BlockError(f"{path}: no ROW")

    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError(f"{path}: no COMPONENTS section")
    placed = []
    for line in section.group(2).split(";"):
        line = line.strip()
        if not line:
            continue
        found = re.match(r"- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)$",
                         " ".join(line.split()))
        if not found:
            raise BlockError(f"{path}: unplaced or unread component: {line}")
        name, master, x, y, _ = found.groups()
        if master not in sizes:
            raise BlockError(f"{path}: {name} is a {master}, which no LEF holds")
        placed.append(Placed(name, master, float(x) / scale, float(y) / scale, sizes[master][0]))
    if len(placed) != int(section.group(1)):
        raise BlockError(f"{path}: COMPONENTS says {section.group(1)}, read {len(placed)}")
    return rows, placed


# ------------------------------------------------------------------------------
# Tap reach
# ------------------------------------------------------------------------------

def rails(orient, y, height):
    """Rail heights of a row: (VGND side, VPWR side)."""
    if orient in ("N", "FN"):
        return y, y + height
    if orient in ("FS", "S"):
        return y + height, y
    raise BlockError(f"row at y = {y:.3f} has orientation {orient}")


def tap_reach(rows, placed, height):
    """Worst distance, over every cell and both wells, from a cell side to the
    nearest tap in a row that shares that well."""
    orient = {round(y, 3): o for y, o, _, _ in rows}

    def wells(cell):
        if round(cell.y, 3) not in orient:
            raise BlockError(f"{cell.name} lies on no row")
        return zip(("pwell", "nwell"), rails(orient[round(cell.y, 3)], cell.y, height))

    taps = {}
    for cell in placed:
        if cell.master == TAP:
            for well, rail in wells(cell):
                taps.setdefault((well, round(rail, 3)), []).append(cell)

    worst = (0.0, None)
    for cell in placed:
        if cell.master in (TAP, FILL):
            continue
        for well, rail in wells(cell):
            reach = min((max(tap.x - cell.x, cell.x + cell.width - tap.x - tap.width, 0.0)
                         for tap in taps.get((well, round(rail, 3)), [])), default=None)
            if reach is None:
                raise BlockError(f"{cell.name}: no tap of its {well} at y = {rail:.3f}")
            if reach > worst[0] or worst[1] is None:
                worst = (reach, f"{cell.name} ({well})")
    return worst


# ------------------------------------------------------------------------------
# Router log
# ------------------------------------------------------------------------------

def router_passes(log):
    """Violations after each pass of the detailed router, and the wire length."""
    passes = re.findall(r"Start (\d+)\w\w [\w ]*iteration\.\n(?:.*\n)*?"
                        r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not passes:
        raise BlockError("route log: no detailed routing pass")
    numbers = [int(n) for n, _ in passes]
    if numbers != list(range(len(numbers))):
        raise BlockError(f"route log: passes out of order: {numbers}")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise BlockError("route log: detailed routing did not complete")
    tail = log.split("[INFO DRT-0198] Complete detail routing.")[-1]
    length = re.search(r"Total wire length = ([\d.]+) um\.", tail)
    if not length:
        raise BlockError("route log: no wire length after detailed routing")
    return [int(v) for _, v in passes], float(length.group(1))


def core_area(log):
    found = re.search(r"\[INFO IFP-0102\] Core area:\s+([\d.]+) um\^2", log)
    if not found:
        raise BlockError("route log: no core area")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(def_path, log_path, lef_files, used=CENTRAL, least=LEAST_USE):
    sizes = macro_sizes(lef_files)
    height = {h for _, h in sizes.values()}
    if len(height) != 1:
        raise BlockError(f"cells of several heights: {sorted(height)}")
    height = height.pop()
    rows, placed = read_def(def_path, sizes)
    log = Path(log_path).read_text()

    counts = {}
    for cell in placed:
        counts[cell.master] = counts.get(cell.master, 0) + 1
    logic = [c for c in placed if c.master not in (TAP, FILL)]
    area = {kind: sum(sizes[c.master][0] * height for c in placed if kind(c.master))
            for kind in (lambda m: m not in (TAP, FILL), lambda m: m == TAP)}
    logic_area, tap_area = area.values()
    core = core_area(log)
    violations, length = router_passes(log)
    reach, where = tap_reach(rows, placed, height)

    faults = []
    for master in used:
        if counts.get(master, 0) < least:
            faults.append(f"{master} is used {counts.get(master, 0)} times, under {least}")
    if len(logic) < LEAST_CELLS:
        faults.append(f"{len(logic)} logic instances, under {LEAST_CELLS}")
    if violations[-1]:
        faults.append(f"{violations[-1]} violations after the last routing pass")
    if reach > TAP_REACH:
        faults.append(f"{where} lies {reach:.2f} um from a tap, over {TAP_REACH} um")

    lines = [f"{'logic cells':<22}{len(logic)}",
             *(f"  {m:<20}{counts.get(m, 0)}" for m in sorted(counts)),
             f"{'logic area':<22}{logic_area:.3f} um2",
             f"{'tap area':<22}{tap_area:.3f} um2",
             f"{'core area':<22}{core:.3f} um2",
             f"{'utilisation':<22}{100 * (logic_area + tap_area) / core:.1f} % (logic and taps)",
             f"{'wire length':<22}{length:.0f} um",
             f"{'router passes':<22}{len(violations)}",
             f"{'violations':<22}{', '.join(map(str, violations))} (after each pass)",
             f"{'tap reach':<22}{reach:.2f} um, worst at {where}"]
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a routed block")
    parser.add_argument("def_path")
    parser.add_argument("log_path")
    parser.add_argument("lef", nargs="+")
    parser.add_argument("--uses", nargs="+", default=list(CENTRAL), help="cells that the block must use")
    parser.add_argument("--least", type=int, default=LEAST_USE, help="instances of each of them")
    args = parser.parse_args(argv)
    try:
        lines, faults = report(args.def_path, args.log_path, args.lef, args.uses, args.least)
    except (BlockError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for fault in faults:
        print(f"FAIL {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
