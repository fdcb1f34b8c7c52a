# ==============================================================================
# benches.py : hold and skew decks
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

from .characterise import (CharacteriseError, area, central_cells, core_cells, corners,
                           kit_spiceinit, models, subckt_ports)
from .files import write_whole
from .gates import BY_NAME, held_gates

HOLD = 100e-6               # s, each held pattern
STEP = 10e-9                # s, each pattern that is not held
EDGE = 50e-12               # s, input edges of the hold bench
HOLD_STEP = 0.5e-6          # s, largest simulation step
SETTLE = 5e-9               # s, left out at the start of each hold
SKEW_SLEW = 50e-12          # s, 20 to 80 %
SKEW_LOAD = 5e-15           # F
SKEW_CELLS = ("emtal_nand2_1", "emtal_aoi21_1", "emtal_oai21_1")
HOLD_LIMIT = 0.1            # share of VDD, for the 0/1 pass figure


class BenchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Threshold gates with hysteresis and their patterns
# ------------------------------------------------------------------------------

TH22 = BY_NAME["th22"]
TH23W2 = BY_NAME["th23w2"]
HOLD_GATES = tuple(held_gates())
WALKS = ("last", "every")


def sequences(gate):
    """Every order of monotonic changes, as the hold bench held them before
    the reduced set: raising each input in turn from NULL, and lowering each
    input of every DATA pattern in turn."""
    return gate.every_order()


def walk_label(direction, start, steps):
    """The walk as one word: rise:B,C,A raises B, then C, then A from NULL;
    fall:ABC:A,B,C lowers A, then B, then C from the DATA pattern ABC."""
    order, before = [], set(start)
    for pattern in steps:
        order += sorted(before ^ set(pattern))
        before = set(pattern)
    if direction == "rise":
        return "rise:" + ",".join(order)
    return f"fall:{''.join(start)}:" + ",".join(order)


def change_label(level, pin, before):
    """The last change as one word: rise:B:C raises C from B with Z low,
    rise:NULL:A raises A from NULL, fall:AB:A lowers A from AB with Z high."""
    return f"{'fall' if level else 'rise'}:{''.join(before) or 'NULL'}:{pin}"


def hold_schedule(gate, walks="last"):
    """Times of every input pattern, and the held windows with the rail that
    Z holds in each and the change that reaches it. walks = "last" holds
    every partial pattern with each held Z once for each last input change;
    "every" holds it after every order of monotonic changes."""
    if walks == "every":
        return every_order_schedule(gate)
    if walks != "last":
        raise BenchError(f"unknown set of hold walks '{walks}'; the sets are {', '.join(WALKS)}")
    events, windows = [], []
    t = STEP
    for pattern, level, pin, before in gate.last_changes():
        # from NULL to the pattern before, through DATA where Z must be high
        events.append((t, ()))
        t += STEP
        if level and not gate.sets(before):
            events.append((t, gate.inputs))
            t += STEP
        if before:
            events.append((t, before))
            t += STEP
        events.append((t, pattern))
        windows.append((t + SETTLE, t + HOLD, level, pattern, change_label(level, pin, before)))
        t += HOLD
    events.append((t, ()))
    return events, windows, t + STEP


def every_order_schedule(gate):
    events, windows = [], []
    t = STEP
    for direction, start, steps in sequences(gate):
        walk = walk_label(direction, start, steps)
        # reach the start: NULL, then the DATA pattern all at once
        events.append((t, ()))
        t += STEP
        if start:
            events.append((t, start))
            t += STEP
        level = 1 if direction == "fall" else 0
        for pattern in steps:
            events.append((t, pattern))
            if gate.held(pattern):
                windows.append((t + SETTLE, t + HOLD, level, pattern, walk))
                t += HOLD
            else:
                t += STEP
    events.append((t, ()))
    return events, windows, t + STEP


def pwl(events, name):
    """Piecewise-linear points of one input, six to a line."""
    points, level = ["0 0"], 0
    for t, pattern in events:
        value = 1 if name in pattern else 0
        if value != level:
            points.append(f"{t * 1e9:.3f}n {'{vdd}' if level else 0}")
            points.append(f"{(t + EDGE) * 1e9:.3f}n {'{vdd}' if value else 0}")
            level = value
    return "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))


def hold_nodes(gate):
    """Input nodes, output node and the instance's X probe of a gate."""
    inputs = [f"{gate.short}_{pin.lower()}" for pin in gate.inputs]
    return inputs, f"{gate.short}_z", f"v(x{gate.short}.x)"


def hold_measures(gate, windows):
    """The worst droop of Z and of X over the held windows of one gate. Each
    window also echoes "window GATE INDEX PATTERN RAIL WALK z ZD x XD", with
    both droops in volts and no '=', so that sign-off reads no figure from it
    and the spread report finds the window of a worst droop in the run's log."""
    name = gate.short
    _, out, probe = hold_nodes(gate)
    lines = [f"let {name}_zdroop = 0", f"let {name}_xdroop = 0"]
    for index, (start, end, level, pattern, walk) in enumerate(windows):
        label = "".join(pattern)
        span = f"from={start * 1e9:.3f}n to={end * 1e9:.3f}n"
        zext, xext = f"{name}_zext{index}", f"{name}_xext{index}"
        lines.append(f"* {name} {label} with Z held {'high' if level else 'low'}")
        # a failed meas leaves its vector as it was
        lines += [f"let {zext} = -1000", f"let {xext} = -1000"]
        if level:
            lines += [f"meas tran {zext} min v({out}) {span}",
                      f"meas tran {xext} max {probe} {span}",
                      f"let zd = supply - {zext}",
                      f"let xd = {xext}"]
        else:
            lines += [f"meas tran {zext} max v({out}) {span}",
                      f"meas tran {xext} min {probe} {span}",
                      f"let zd = {zext}",
                      f"let xd = supply - {xext}"]
        lines += [f"if {zext} < -100 or {xext} < -100",
                  f'  echo "error: held window {index} of {name} ({label}) was not measured"', "  quit 1", "end"]
        lines += [f'echo "window {name} {index} {label} {"high" if level else "low"} {walk} '
                  f'z $&zd x $&xd"']
        lines += [f"if zd > {name}_zdroop", f"  let {name}_zdroop = zd", "end",
                  f"if xd > {name}_xdroop", f"  let {name}_xdroop = xd", "end"]
    lines += [
        f"let {name}_droop_frac = {name}_zdroop / supply",
        f"let {name}_node_droop_frac = {name}_xdroop / supply",
        f"let {name}_pass = 0",
        f"if {name}_droop_frac <= {HOLD_LIMIT} and {name}_node_droop_frac <= {HOLD_LIMIT}",
        f"  let {name}_pass = 1",
        "end",
        f'echo "{name}_droop_frac = $&{name}_droop_frac"',
        f'echo "{name}_node_droop_frac = $&{name}_node_droop_frac"',
        f'echo "{name}_pass = $&{name}_pass"',
    ]
    return lines


def hold_deck(gates=HOLD_GATES, file="hold.sp", walks="last"):
    schedules = {gate: hold_schedule(gate, walks) for gate in gates}
    stop = max(schedule[2] for schedule in schedules.values())
    last = max(schedule[1][-1][1] for schedule in schedules.values())
    names = " and ".join(gate.short for gate in gates)
    lines = [
        "EMTAL hold bench",
        "* ==============================================================================",
        f"* {file} : held patterns of {names}; generated by emtal/benches.py",
        "* ==============================================================================",
        "",
    ]
    if walks == "last":
        lines += [
            "* Each partial pattern with each held value of Z, once for each input whose",
            "* change reaches it: a rise from one input fewer with Z low, a fall from one",
            "* input more with Z high. The pattern before the change is reached from",
            "* NULL, through DATA where Z must be high.",
        ]
    else:
        lines += [
            "* Every order of monotonic input changes: rising from NULL with Z held low,",
            "* falling from each DATA pattern with Z held high.",
        ]
    lines += [
        f"* Each partial pattern is held {HOLD * 1e6:g} us, and the droop is read from {SETTLE * 1e9:g} ns",
        "* after it starts.",
    ]
    if len(gates) > 1:
        lines.append("* Each gate has its own inputs, and all run in one transient.")
    lines += [
        "",
        "* ------------------------------------------------------------------------------",
        "* Supplies",
        "* ------------------------------------------------------------------------------",
        "VGND vgnd 0 0",
        "VPWR vpwr 0 {vdd}",
    ]
    for gate, (events, _, _) in schedules.items():
        inputs, out, _ = hold_nodes(gate)
        lines += [
            "",
            "* ------------------------------------------------------------------------------",
            f"* {gate.short}",
            "* ------------------------------------------------------------------------------",
        ]
        for pin, node in zip(gate.inputs, inputs):
            lines.append(f"V{gate.short}_{pin} {node} 0 pwl({pwl(events, pin)})")
        lines += [f"X{gate.short} {' '.join(inputs)} vgnd vgnd vpwr vpwr {out} {gate.cell}",
                  f"C{gate.short} {out} 0 5f"]
    lines += [
        "",
        "* ------------------------------------------------------------------------------",
        "* Droop of Z and of X from their held rails",
        "* ------------------------------------------------------------------------------",
        f".tran {HOLD_STEP * 1e9:g}n {stop * 1e9:.3f}n 0 {HOLD_STEP * 1e9:g}n",
        ".csparam supply = {vdd}",
        "",
        ".control",
        "set num_threads = 1",
        "run",
        # ngspice reads a window past the end of the run as 0 V at 0 s
        "let finish = time[length(time) - 1]",
        f"if finish < {last * 1e9:.3f}n",
        '  echo "error: the run ends before the last held window"',
        "  quit 1",
        "end",
    ]
    for gate, (_, windows, _) in schedules.items():
        lines += hold_measures(gate, windows)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Batch runs outside sign-off
# ------------------------------------------------------------------------------

def corner_setup(corner):
    """Model, temperature and supply lines of a deck at one corner."""
    try:
        return [f".lib {models()} {corner['process']}", f".temp {corner['temp']}", f".param vdd = {corner['vdd']}"]
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def run_batch(deck, text):
    """Writes a deck beside the kit's ngspice set-up, runs it in batch and
    returns what it printed and the seconds it took; its log lies beside it."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    deck = Path(deck)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    try:
        kit_spiceinit(deck.parent)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        raise BenchError(f"ngspice failed (exit {result.returncode}); see {log}")
    if "Compatibility modes selected: hs a" not in result.stdout + result.stderr:
        raise BenchError(f"ngspice did not take the kit's hsa mode; see {log}")
    return result.stdout, seconds


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

SKEW_EDGE = 1e-9            # s, start of every input edge
SKEW_STOP = 3e-9            # s, end of the run


def skew_cases(cells, names=SKEW_CELLS):
    """Every pin of every cell under every side state that lets it switch the
    output, as (cell, pin, side, output rises on the input rise)."""
    cases = []
    for name in names:
        cell = cells[name]
        for arc in cell.arcs:
            if arc.edge != "rise":
                continue
            for side in arc.sides:
                cases.append((cell, arc.pin, side, arc.out_edge == "rise"))
    return cases


def skew_deck(cells, names=SKEW_CELLS, netlists=None, models=None, slew=SKEW_SLEW, load=SKEW_LOAD, title=None):
    """Rise and fall delay of every case, one cell instance for each case and
    output edge, and the ratio of each cell: the largest of rise over fall and
    fall over rise."""
    ramp = slew / 0.6
    lines = [
        title or "EMTAL skew bench",
        "* ==============================================================================",
        "* skew.sp : rise and fall balance of the complex gates; generated by emtal/benches.py",
        "* ==============================================================================",
        "",
        f"* Each pin under each side state that lets it switch the output, driven",
        f"* by a straight ramp of {slew * 1e12:g} ps from 20 to 80 % into {load * 1e15:g} fF.",
        "* Every instance sees exactly one input edge, so each measured edge starts",
        "* from the operating point that .tran solves.",
        "",
    ]
    if models:
        lines += models
    for path in netlists or []:
        lines.append(f".include {path}")
    lines += [
        "* ------------------------------------------------------------------------------",
        "* Supplies, stimulus and cells",
        "* ------------------------------------------------------------------------------",
        "VGND vgnd 0 0",
        "VPWR vpwr 0 {vdd}",
        "VHIGH high 0 {vdd}",
        f".param ramp = {ramp:.6g}",
        f"VUP up 0 pwl(0 0 {SKEW_EDGE * 1e9:g}n 0 {{{SKEW_EDGE * 1e9:g}n + ramp}} {{vdd}})",
        f"VDOWN down 0 pwl(0 {{vdd}} {SKEW_EDGE * 1e9:g}n {{vdd}} {{{SKEW_EDGE * 1e9:g}n + ramp}} 0)",
    ]
    cases = skew_cases(cells, names)
    for index, (cell, pin, side, positive) in enumerate(cases):
        for edge in ("rise", "fall"):
            rises = (edge == "rise") == positive
            mark = edge[0]
            nodes = []
            for port in cell.ports:
                if port == pin:
                    nodes.append("up" if rises else "down")
                elif port in side:
                    nodes.append("high" if side[port] else "vgnd")
                elif port == cell.output:
                    nodes.append(f"y{mark}{index}")
                elif port in ("VGND", "VNB"):
                    nodes.append("vgnd")
                elif port in ("VPWR", "VPB"):
                    nodes.append("vpwr")
                else:
                    raise BenchError(f"{cell.name}: port {port} has no connection in the skew bench")
            lines.append(f"X{mark}{index} {' '.join(nodes)} {cell.name}")
            lines.append(f"C{mark}{index} y{mark}{index} 0 {load:.6g}")
    lines += [
        "",
        "* ------------------------------------------------------------------------------",
        "* Delays at 50 %, and the ratio of each cell",
        "* ------------------------------------------------------------------------------",
        f".tran 1p {SKEW_STOP * 1e9:g}n 0 1p",
        ".csparam supply = {vdd}",
        "",
        ".control",
        "set num_threads = 1",
        "run",
        "let half = supply / 2",
    ]
    for name in names:
        lines.append(f"let {short(name)}_ratio = 0")
    for index, (cell, pin, side, positive) in enumerate(cases):
        label = ",".join(f"{k}={v}" for k, v in side.items()) or "none"
        rise, fall = ("up", "rise"), ("down", "fall")
        if not positive:
            rise, fall = ("down", "fall"), ("up", "rise")
        lines += [
            f"* {cell.name} pin {pin} with {label}",
            f"let r{index} = -1",
            f"let f{index} = -1",
            f"meas tran r{index} trig v({rise[0]}) val=$&half {rise[1]}=1 targ v(yr{index}) val=$&half rise=1",
            f"meas tran f{index} trig v({fall[0]}) val=$&half {fall[1]}=1 targ v(yf{index}) val=$&half fall=1",
            f"if r{index} le 0 or f{index} le 0",
            f'  echo "error: {cell.name} pin {pin} with {label} has no delay"',
            "  quit 1",
            "end",
            f'echo "case {cell.name} {pin} {label} rise $&r{index} fall $&f{index}"',
            f"let ratio = r{index} / f{index}",
            "if ratio < 1",
            f"  let ratio = f{index} / r{index}",
            "end",
            f"if ratio > {short(cell.name)}_ratio",
            f"  let {short(cell.name)}_ratio = ratio",
            "end",
        ]
    for name in names:
        lines.append(f'echo "{short(name)}_ratio = $&{short(name)}_ratio"')
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def short(name):
    if name.startswith("emtal_"):
        return name[len("emtal_"):]
    if name.startswith("sky130_fd_sc_hd__"):
        return "hd_" + name[len("sky130_fd_sc_hd__"):]
    return name



# ------------------------------------------------------------------------------
# Study beside the kit's cells
# ------------------------------------------------------------------------------

KIT = "sky130_fd_sc_hd"
KIT_CELLS = {"emtal_nand2_1": "nand2_1", "emtal_aoi21_1": "a21oi_1", "emtal_oai21_1": "o21ai_1",
             "emtal_inv_1": "inv_1", "emtal_nor2_1": "nor2_1"}


def kit_cell(ours):
    """The kit's cell of the same function, with the pins of ours."""
    cells = {cell.name: cell for cell in core_cells()}
    mine = cells[ours]
    name = f"{KIT}__{KIT_CELLS[ours]}"
    twin = type(mine)(name, mine.output, function=mine.function, inputs=list(mine.inputs),
                      arcs=mine.arcs)
    return twin


def parse_cases(text):
    """The rise and fall delay of every case line that a skew run echoes, and
    the ratio lines; a case or ratio that ngspice did not print is an error."""
    cases, ratios = {}, {}
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["case"]:
            if len(parts) != 8 or parts[4] != "rise" or parts[6] != "fall":
                raise BenchError(f"garbled case line '{line.strip()}'")
            try:
                rise, fall = float(parts[5]), float(parts[7])
            except ValueError:
                raise BenchError(f"garbled case line '{line.strip()}'") from None
            if not (rise > 0 and fall > 0):
                raise BenchError(f"case line '{line.strip()}' has a delay that is not positive")
            cases[(parts[1], parts[2], parts[3])] = (rise, fall)
        elif len(parts) == 3 and parts[0].endswith("_ratio") and parts[1] == "=":
            try:
                ratios[parts[0][:-len("_ratio")]] = float(parts[2])
            except ValueError:
                raise BenchError(f"garbled ratio line '{line.strip()}'") from None
    return cases, ratios


def ratio(cases, cell):
    """Largest of rise over fall and fall over rise over the cases of a cell."""
    values = [max(rise / fall, fall / rise) for (name, _, _), (rise, fall) in cases.items() if name == cell]
    if not values:
        raise BenchError(f"no case of {cell}")
    return max(values)


def run_skew(cells, names, netlists, corner, folder, slew=SKEW_SLEW, load=SKEW_LOAD):
    """The skew deck of the given cells at one corner, run in its own folder."""
    setup = corner_setup(corner)
    deck = Path(folder).resolve() / "skew.sp"
    text, _ = run_batch(deck, skew_deck(cells, names, [Path(n).resolve() for n in netlists], setup, slew, load,
                                        title=f"EMTAL skew study at {corner['name']}"))
    cases, _ = parse_cases(text)
    expected = len(skew_cases(cells, names))
    if len(cases) != expected:
        raise BenchError(f"ngspice printed {len(cases)} of {expected} cases; see {deck.with_suffix('.log')}")
    return cases


def kit_file(part):
    """A file of the kit's sky130_fd_sc_hd library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / KIT / part
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def kit_area(name):
    lef = kit_file(f"lef/{KIT}.lef")
    text = lef.read_text()
    match = re.search(rf"MACRO {name}\n.*?SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.S)
    if not match:
        raise BenchError(f"{lef}: no SIZE of {name}")
    return float(match.group(1)) * float(match.group(2))


def study(out, limits="signoff/central.limits.toml", extracted="build/extracted", folder="build/study"):
    kit = {ours: f"{KIT}__{name}" for ours, name in KIT_CELLS.items()}
    result = subprocess.run(["signoff", "extract", "signoff/central.toml", *kit.values()],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"signoff extract failed: {result.stdout}{result.stderr}")
    cells, netlists = {}, []
    ours_cells = {cell.name: cell for cell in core_cells()}
    for ours in kit:
        mine = ours_cells[ours]
        twin = kit_cell(ours)
        for cell in (mine, twin):
            path = Path(extracted) / f"{cell.name}.spice"
            cell.ports = subckt_ports(path, cell.name)
            cells[cell.name] = cell
            netlists.append(path)
    names = [name for pair in kit.items() for name in pair]
    sections = []
    for corner in corners(limits).values():
        cases = run_skew(cells, names, netlists, corner, Path(folder) / corner["name"])
        sections.append(study_section(corner, cases, kit, area, kit_area))
    write_whole(out, study_text(sections))


def study_section(corner, cases, kit, area, kit_area):
    rows, summary = [], []
    for ours, theirs in kit.items():
        for name in (ours, theirs):
            for (cell, pin, side), (rise, fall) in cases.items():
                if cell == name:
                    rows.append((short(name), pin, side.replace(",", ", "), rise * 1e12, fall * 1e12,
                                 max(rise / fall, fall / rise)))
            size = area(name) if name == ours else kit_area(name)
            summary.append((short(name), ratio(cases, name), size))
    return corner, rows, summary


def study_text(sections, day=None):
    lines = [
        "..",
        "   ==============================================================================",
        "   complex_gates.rst : generated by emtal/benches.py (python -m emtal.benches study)",
        "   ==============================================================================",
        "",
        "Complex Gates Beside the Kit's Cells",
        "====================================",
        "",
        "nand2_1, aoi21_1 and oai21_1 are sized so that their rise and fall delays stay within a ratio of 2.0 "
        "at 50 ps input transition (20 to 80 %) and 5 fF load, over every pin and every side state that lets the "
        "pin switch the output. The same measurement is made here on sky130_fd_sc_hd nand2_1, a21oi_1 and "
        "o21ai_1, and on inv_1 and nor2_1 of both libraries, which no limit of the specification covers and "
        "which are reported only. Both sets of netlists come from ``signoff extract``, and each corner runs as "
        "one ngspice deck with the kit's combined models. Every measured edge starts from the operating point, "
        "because each instance sees exactly one input edge. The tables were written by ``make complex-gates``, "
        "which runs ``python -m emtal.benches study``, in the run of " + (day or date.today().isoformat()) + ". "
        "Area comes from the LEF sizes. No figure of the kit's Liberty files is used, because they were "
        "characterised with other model versions.",
        "",
    ]
    for number, (corner, rows, summary) in enumerate(sections, 1):
        title = f"{number} {corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C)"
        lines += [title, "-" * len(title), "",
                  "The table below gives each cell's ratio and area.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Cell", "     - Ratio", "     - Area (um2)"]
        for name, value, size in summary:
            lines += [f"   * - {name}", f"     - {value:.3f}", f"     - {size:.4f}"]
        lines += ["", "The delays of every pin and side state follow; the ratio is the larger of rise over fall "
                  "and fall over rise.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Cell", "     - Pin", "     - Side state", "     - Rise (ps)", "     - Fall (ps)", "     - Ratio"]
        for name, pin, side, rise, fall, value in rows:
            lines += [f"   * - {name}", f"     - {pin}", f"     - {side}", f"     - {rise:.1f}",
                      f"     - {fall:.1f}", f"     - {value:.3f}"]
        lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.benches")
    parser.add_argument("what", nargs="?", default="decks", choices=("decks", "study"))
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    if args.what == "study":
        try:
            study(args.out or "doc/complex_gates.rst")
        except (BenchError, CharacteriseError) as error:
            sys.exit(f"study failed: {error}")
        print(f"wrote {args.out or 'doc/complex_gates.rst'}")
        return

    cells = {cell.name: cell for cell in central_cells()}
    for name in SKEW_CELLS:
        cells[name].ports = subckt_ports(Path("cells") / f"{name}.spice", name)
    out = Path(args.out or "benches")
    write_whole(out / "hold.sp", hold_deck())
    write_whole(out / "hold_central.sp", hold_deck((TH23W2,), "hold_central.sp"))
    write_whole(out / "skew.sp", skew_deck(cells))
    print(f"wrote {out / 'hold.sp'}, {out / 'hold_central.sp'} and {out / 'skew.sp'}")


if __name__ == "__main__":
    main()
