# ==============================================================================
# spread.py : hold under corners and mismatch, and its report
# ==============================================================================

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .benches import HOLD_GATES, HOLD_LIMIT, BenchError, corner_setup, hold_deck, hold_schedule, run_batch
from .characterise import CharacteriseError, models
from .files import write_whole

CONFIDENCE = 0.95
BENCH = "hold"
LIMITS = "signoff/spread.limits.toml"
RUNS = "build/signoff/spread"
STAMP = "build/spread/run.txt"
OUT = "doc/hold_spread.rst"
KINDS = ("droop_frac", "node_droop_frac", "pass")


class SpreadError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corners and rows of the limits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


@dataclass(frozen=True)
class YieldRow:
    name:    str
    gate:    str                # short name, th22_1
    samples: int
    minimum: float
    corners: tuple


@dataclass(frozen=True)
class Limits:
    corners: tuple
    yields:  tuple
    waiting: tuple = ()         # rows of gates that the hold bench does not hold yet


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpreadError(f"{path}: {error}") from None
    try:
        corners = tuple(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                        for c in data.get("corner", []))
    except (KeyError, TypeError, ValueError) as error:
        raise SpreadError(f"{path}: a corner lacks {error}") from None
    if not corners:
        raise SpreadError(f"{path}: no [[corner]]")
    names = {corner.name for corner in corners}
    shorts = {gate.short for gate in HOLD_GATES}
    yields, waiting = [], []
    for row in data.get("spec", []):
        if "samples" not in row:
            continue
        match = re.fullmatch(rf"{BENCH}\.(\w+_\d+)_pass", row.get("figure", ""))
        if not match:
            raise SpreadError(f"{path}: row {row.get('name')} samples {row.get('figure')}, not a pass figure "
                              f"of the {BENCH} bench")
        if match.group(1) not in shorts:
            waiting.append(row.get("name"))
            continue
        corners_of = tuple(row.get("corners", sorted(names)))
        if not set(corners_of) <= names:
            raise SpreadError(f"{path}: row {row['name']} names a corner that is not defined")
        yields.append(YieldRow(row["name"], match.group(1), int(row["samples"]), float(row["min"]), corners_of))
    if not yields:
        raise SpreadError(f"{path}: no row draws mismatch samples of a gate that the {BENCH} bench holds")
    return Limits(corners, tuple(yields), tuple(waiting))


# ------------------------------------------------------------------------------
# Mismatch models of the kit
# ------------------------------------------------------------------------------

def check_mismatch_models(library, processes):
    """Each process must have its _mm section in the kit's combined library,
    and the section must switch mismatch on."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise SpreadError(f"the kit's model library can't be read: {error}") from None
    for process in sorted(set(processes)):
        section = f"{process}_mm"
        match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl\b", text, re.M | re.S)
        if not match:
            raise SpreadError(f"the installed sky130_fd_pr has no mismatch models: {library} has no section "
                              f"{section}, so the mismatch rows can't run")
        if not re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", match.group(1), re.M | re.I):
            raise SpreadError(f"the installed sky130_fd_pr has no mismatch models: section {section} of {library} "
                              f"does not set MC_MM_SWITCH=1")


def mismatch_processes(limits):
    processes = {corner.name: corner.process for corner in limits.corners}
    return {processes[name] for row in limits.yields for name in row.corners}


# ------------------------------------------------------------------------------
# Bound on the miss rate
# ------------------------------------------------------------------------------

def counts(misses, samples):
    if not (isinstance(misses, int) and isinstance(samples, int)) or isinstance(misses, bool):
        raise SpreadError(f"misses and samples must be whole numbers, not {misses!r} and {samples!r}")
    if samples < 1 or not 0 <= misses <= samples:
        raise SpreadError(f"{misses} misses in {samples} samples is not a count")


def binomial_tail(misses, samples, rate):
    """Probability of at most this many misses at a true miss rate."""
    if rate <= 0:
        return 1.0
    if rate >= 1:
        return 1.0 if misses >= samples else 0.0
    return math.fsum(math.exp(math.log(math.comb(samples, k)) + k * math.log(rate)
                              + (samples - k) * math.log1p(-rate)) for k in range(misses + 1))


def miss_bound(misses, samples, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson upper bound on the miss rate: the rate at
    which this many misses or fewer occur with probability 1 - confidence."""
    counts(misses, samples)
    if misses == samples:
        return 1.0
    alpha = 1 - confidence
    low, high = misses / samples, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if binomial_tail(misses, samples, middle) > alpha:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pass_fraction(misses, samples):
    counts(misses, samples)
    return (samples - misses) / samples


def meets_yield(misses, samples, minimum):
    counts(misses, samples)
    return Fraction(samples - misses, samples) >= Fraction(str(minimum))


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    index:   int
    pattern: str
    rail:    str                # the rail that Z holds
    walk:    str
    z:       float              # V
    x:       float              # V


@dataclass(frozen=True)
class GateRun:
    droop:   float              # share of VDD, Z
    node:    float              # share of VDD, X
    passed:  bool
    windows: tuple

    def worst(self, part):
        """Every window with the greatest droop of Z ("z") or X ("x")."""
        top = max(getattr(window, part) for window in self.windows)
        return [window for window in self.windows if getattr(window, part) == top]


WINDOW = re.compile(r"window (\S+) (\d+) (\S+) (high|low) (\S+) z (\S+) x (\S+)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpreadError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{where}: '{text}' is not a finite number")
    return value


def expected_windows(gate, walks="last"):
    _, windows, _ = hold_schedule(gate, walks)
    return [(index, "".join(pattern), "high" if level else "low", walk)
            for index, (_, _, level, pattern, walk) in enumerate(windows)]


def read_log(text, vdd, where, walks="last"):
    """The figures and held windows of every gate in one run's log."""
    shorts = [gate.short for gate in HOLD_GATES]
    figure = re.compile(rf"({'|'.join(map(re.escape, shorts))})_({'|'.join(KINDS)}) = (\S+)")
    figures, windows = {}, {short: [] for short in shorts}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("window "):
            match = WINDOW.fullmatch(line)
            if not match or match.group(1) not in windows:
                raise SpreadError(f"{where}: garbled window line '{line}'")
            gate, index, pattern, rail, walk, z, x = match.groups()
            windows[gate].append(Window(int(index), pattern, rail, walk, number(z, where), number(x, where)))
            continue
        match = figure.fullmatch(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in figures:
                raise SpreadError(f"{where}: {key[0]}_{key[1]} is printed twice")
            figures[key] = number(match.group(3), where)
    runs = {}
    for gate in HOLD_GATES:
        short = gate.short
        for kind in KINDS:
            if (short, kind) not in figures:
                raise SpreadError(f"{where}: no line '{short}_{kind} = number'")
        found = [(w.index, w.pattern, w.rail, w.walk) for w in windows[short]]
        if found != expected_windows(gate, walks):
            raise SpreadError(f"{where}: the window lines of {short} are not those of the hold deck")
        droop, node, passed = (figures[(short, kind)] for kind in KINDS)
        if passed not in (0.0, 1.0):
            raise SpreadError(f"{where}: {short}_pass is {passed:g}, not 0 or 1")
        run = GateRun(droop, node, passed == 1.0, tuple(windows[short]))
        for part, value in (("z", droop), ("x", node)):
            worst = getattr(run.worst(part)[0], part) / vdd
            if not math.isclose(worst, value, rel_tol=1e-4, abs_tol=1e-9):
                raise SpreadError(f"{where}: the worst window droop of {part.upper()} of {short} ({worst:.6g} of "
                                  f"VDD) is not its printed figure ({value:.6g})")
        if run.passed != (droop <= HOLD_LIMIT and node <= HOLD_LIMIT):
            raise SpreadError(f"{where}: {short}_pass is {passed:g} with droops {droop:.6g} and {node:.6g}")
        runs[short] = run
    return runs


def run_hold(corner, netlists, folder, walks="last"):
    """The hold deck at one corner outside sign-off, on the given netlists and
    with either set of windows; returns the runs of every gate, read as a
    sign-off log is, and the seconds that ngspice took."""
    title, rest = hold_deck(HOLD_GATES, f"hold_{walks}.sp", walks).split("\n", 1)
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    deck = Path(folder).resolve() / f"hold_{walks}.sp"
    try:
        text, seconds = run_batch(deck, "\n".join([title, *corner_setup(corner), *includes, rest]))
    except BenchError as error:
        raise SpreadError(str(error)) from None
    return read_log(text, corner["vdd"], deck.with_suffix(".log"), walks), seconds


def read_run(folder, vdd):
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise SpreadError(f"{log} is missing") from None
    return read_log(text, vdd, log)


@dataclass
class Runs:
    corners: dict               # corner name: {gate: GateRun}
    samples: dict               # corner name: {seed: {gate: GateRun}}


def read_runs(folder, limits):
    """Every corner run and every mismatch sample that the limits ask for."""
    hold = Path(folder) / "spec" / BENCH
    if not hold.is_dir():
        raise SpreadError(f"{hold} is missing; make spread runs sign-off first")
    vdd = {corner.name: corner.vdd for corner in limits.corners}
    corners = {corner.name: read_run(hold / corner.name, corner.vdd) for corner in limits.corners}
    samples = {}
    for row in limits.yields:
        for name in row.corners:
            seeds = sorted(int(match.group(1)) for path in hold.iterdir()
                           if (match := re.fullmatch(rf"{re.escape(name)}_sample_(\d+)", path.name)))
            if len(seeds) != row.samples:
                raise SpreadError(f"{hold}: {len(seeds)} sample runs at {name}, and row {row.name} asks for "
                                  f"{row.samples}")
            if name not in samples:
                samples[name] = {seed: read_run(hold / f"{name}_sample_{seed}", vdd[name]) for seed in seeds}
    return Runs(corners, samples)


@dataclass
class Verdict:
    verdict: str
    rows:    dict               # row: (status, text)
    figures: dict


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        data = json.loads(path.read_text())
        spec = data["checks"]["spec"]
        rows = {item["name"]: (item["status"], item["text"]) for item in spec["items"]}
        return Verdict(data["verdict"], rows, dict(data["figures"]))
    except OSError:
        raise SpreadError(f"{path} is missing") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"{path} is garbled or has no spec check ({error!r})") from None


@dataclass
class Stamp:
    command: str
    started: str
    ended:   str
    status:  int


def read_stamp(path=STAMP):
    """The command, start, end and exit status that make spread wrote."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise SpreadError(f"{path} is missing; make spread writes it") from None
    fields = {}
    for line in text.splitlines():
        key, _, value = line.partition(" ")
        if key in fields or key not in ("command", "started", "ended", "status") or not value.strip():
            raise SpreadError(f"{path}: garbled line '{line}'")
        fields[key] = value.strip()
    stamp = re.compile(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ")
    if (len(fields) != 4 or not re.fullmatch(r"\d+", fields["status"])
            or not all(stamp.fullmatch(fields[key]) for key in ("started", "ended"))):
        raise SpreadError(f"{path} needs command, started, ended (UTC) and status lines")
    return Stamp(fields["command"], fields["started"], fields["ended"], int(fields["status"]))


# ------------------------------------------------------------------------------
# Mismatch summary of one row
# ------------------------------------------------------------------------------

@dataclass
class Yield:
    row:      YieldRow
    corner:   str
    seeds:    list
    misses:   list              # (seed, GateRun)
    fraction: float
    bound:    float
    meets:    bool
    worst:    dict              # "z" or "x": (droop, seed, windows)


def summarise(row, corner, samples):
    seeds = sorted(samples)
    misses = [(seed, samples[seed][row.gate]) for seed in seeds if not samples[seed][row.gate].passed]
    worst = {}
    for part, figure in (("z", "droop"), ("x", "node")):
        seed = max(seeds, key=lambda s: (getattr(samples[s][row.gate], figure), -s))
        run = samples[seed][row.gate]
        worst[part] = (getattr(run, figure), seed, run.worst(part))
    return Yield(row, corner, seeds, misses, pass_fraction(len(misses), len(seeds)),
                 miss_bound(len(misses), len(seeds)), meets_yield(len(misses), len(seeds), row.minimum), worst)


def agree(summary, verdict):
    """The pass fraction of the runs read here must be the one that sign-off
    judged, or the report was read from other runs."""
    row = summary.row
    figure = verdict.figures.get(f"spec.{row.name}")
    if figure is None or row.name not in verdict.rows:
        raise SpreadError(f"report.json has no figure or item of row {row.name}")
    if not math.isclose(figure, summary.fraction, abs_tol=1e-9):
        raise SpreadError(f"report.json gives {figure:g} for row {row.name}, and its {len(summary.seeds)} sample "
                          f"logs give {summary.fraction:g}")
    if (verdict.rows[row.name][0] == "pass") != summary.meets:
        raise SpreadError(f"sign-off judged row {row.name} {verdict.rows[row.name][0]} at a pass fraction of "
                          f"{summary.fraction:g} against at least {row.minimum:g}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def walk_words(walk):
    """rise:B:C as 'C rising from B', rise:NULL:A as 'A rising from NULL' and
    fall:AB:A as 'A falling from AB'; the every-order walks rise:B,C,A and
    fall:ABC:A,B,C as 'B, C, A rising from NULL' and 'A, B, C falling from ABC'."""
    parts = walk.split(":")
    if parts[0] == "rise" and len(parts) == 2:
        return f"{parts[1].replace(',', ', ')} rising from NULL"
    if parts[0] in ("rise", "fall") and len(parts) == 3 and all(parts):
        return f"{parts[2].replace(',', ', ')} {'rising' if parts[0] == 'rise' else 'falling'} from {parts[1]}"
    raise SpreadError(f"unknown walk '{walk}'")


def where(windows):
    pattern = "; ".join(f"{w.pattern} (Z {w.rail})" for w in windows)
    order = "; ".join(walk_words(w.walk) for w in windows)
    return pattern, order


def table(intro, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines += [f"   * - {cells[0]}", *(f"     - {cell}" for cell in cells[1:])]
    return lines + [""]


def share(value):
    return f"{value:.2e}"


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def report_text(limits, runs, verdict, stamp):
    gates = [gate.short for gate in HOLD_GATES]
    summaries = [summarise(row, name, runs.samples[name]) for row in limits.yields for name in row.corners]
    for summary in summaries:
        agree(summary, verdict)
    if len({(summary.corner, tuple(summary.seeds)) for summary in summaries}) != 1:
        raise SpreadError("the mismatch rows draw different samples, and the report describes one draw")
    spec = "passed" if all(status == "pass" for status, _ in verdict.rows.values()) else "did not pass"
    lines = [
        "..",
        "   ==============================================================================",
        "   hold_spread.rst : generated by emtal/spread.py (make spread)",
        "   ==============================================================================",
        "",
        *heading("Hold of the Threshold Gates Under Spread", "="),
        "th22_1 and th23w2_1 keep Z through their hold0 and hold1 networks while the inputs form neither NULL nor a "
        "set pattern. The hold bench (``benches/hold.sp``) holds every such partial pattern for 100 us with each held "
        "value of Z, once for each input whose change reaches it (a rise with Z low, a fall with Z high), and "
        "reads the worst droop of Z and of the internal node X from "
        f"the held rail as a share of VDD. The specification's limit is {HOLD_LIMIT:.2f} of VDD for both nodes. "
        "Each gate has its own inputs, and both run in one transient on their extracted netlists.",
        "",
        f"The figures below come from one run of ``make spread``, which ran ``{stamp.command}`` from "
        f"{stamp.started} to {stamp.ended} (UTC). The run ended with exit status {stamp.status} and the verdict "
        f"SIGNOFF {verdict.verdict}, and its spec check {spec}. ngspice keeps seven significant digits of a "
        "measured extreme, so a droop is resolved to about 1 uV or better, and every window whose droop equals the worst at "
        "that resolution is listed.",
        "",
        *heading("1 Corners"),
    ]
    names = {corner.name: corner for corner in limits.corners}
    rows = []
    for short in gates:
        for name, corner in names.items():
            run = runs.corners[name][short]
            z_pattern, z_order = where(run.worst("z"))
            x_pattern, x_order = where(run.worst("x"))
            rows.append([short, f"{name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)",
                         share(run.droop), z_pattern, z_order, share(run.node), x_pattern, x_order])
    lines += table("The table below gives the worst droop of Z and of X of each cell at each corner, with the "
                   "held pattern and the input change that reached it. These runs use the kit's corner "
                   "models without mismatch.",
                   ["Cell", "Corner", "Droop of Z (share of VDD)", "Pattern", "Change",
                    "Droop of X (share of VDD)", "Pattern", "Change"], rows)

    lines += heading("2 Mismatch")
    first = summaries[0]
    lines += [f"Under the kit's mismatch models (library section ``{names[first.corner].process}_mm``), sign-off "
              f"ran the bench in {len(first.seeds)} samples at {first.corner} with the fixed seeds "
              f"{first.seeds[0]} to {first.seeds[-1]}. A sample misses when the droop of Z or of X exceeds "
              f"{HOLD_LIMIT:.2f} of VDD, and the specification asks that at least "
              f"{first.row.minimum:g} of the samples pass.", ""]
    rows = [[s.row.gate, s.corner, str(len(s.seeds)), str(len(s.misses)), f"{s.fraction:.3f}",
             f"at least {s.row.minimum:g}", verdict.rows[s.row.name][0], f"{100 * s.bound:.2f} %"]
            for s in summaries]
    lines += table("The table below gives the misses of each cell, its pass fraction against the specification's "
                   "limit, the verdict of sign-off on the row, and the 95 % upper bound on the miss rate that the "
                   "count supports.",
                   ["Cell", "Corner", "Samples", "Misses", "Pass fraction", "Limit", "Sign-off",
                    "Miss rate bound (95 %)"], rows)
    lines += [f"The bound is the one-sided Clopper-Pearson limit: the miss rate at which as few misses as "
              f"counted, or fewer, occur with probability {1 - CONFIDENCE:.2f}. With no miss in n samples it is "
              f"1 - 0.05^(1/n), {100 * miss_bound(0, len(first.seeds)):.2f} % for n = {len(first.seeds)}. The "
              "bound applies to one gate in the held patterns of this bench. No yield is claimed for a block, "
              "whose threshold gates number in the hundreds.", ""]
    rows = []
    for s in summaries:
        for part in ("z", "x"):
            droop, seed, windows = s.worst[part]
            pattern, order = where(windows)
            rows.append([s.row.gate, part.upper(), share(droop), str(seed), pattern, order])
    lines += table("The table below gives the worst droop of each node over the samples, with its seed, "
                   "pattern and change.", ["Cell", "Node", "Droop (share of VDD)", "Seed", "Pattern", "Change"], rows)
    rows = []
    for s in summaries:
        for seed, run in s.misses:
            for part, droop in (("z", run.droop), ("x", run.node)):
                if droop > HOLD_LIMIT:
                    pattern, order = where(run.worst(part))
                    rows.append([s.row.gate, str(seed), part.upper(), share(droop), pattern, order])
    if rows:
        lines += table("Every miss is listed below with its seed, the node over the limit, and the pattern and "
                       "input change of its worst droop.",
                       ["Cell", "Seed", "Node", "Droop (share of VDD)", "Pattern", "Change"], rows)
    else:
        lines += ["No sample of either cell missed.", ""]

    lines += heading("3 Rows of the Specification")
    if limits.waiting:
        lines += [f"The hold bench holds {' and '.join(gates)} only. The rows of the {len(limits.waiting)} gates "
                  "of the next release that it does not hold yet fail for want of a figure and stand in "
                  "``signoff/pending``.", ""]
    lines += table("The table below gives the verdict of sign-off on each row of ``signoff/spread.limits.toml`` "
                   "in this run.", ["Row", "Status", "Sign-off's account"],
                   [[name, status, text] for name, (status, text) in verdict.rows.items()])
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.spread")
    parser.add_argument("what", choices=("models", "report"))
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--stamp", default=STAMP)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        if args.what == "models":
            check_mismatch_models(models(), mismatch_processes(limits))
            print(f"mismatch models found for {', '.join(sorted(mismatch_processes(limits)))}")
            return 0
        text = report_text(limits, read_runs(args.runs, limits), read_report(args.runs), read_stamp(args.stamp))
    except (SpreadError, CharacteriseError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    write_whole(args.out, text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
