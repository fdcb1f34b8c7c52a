# ==============================================================================
# benchmark.py : characteriser throughput against the one it replaced
# ==============================================================================

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

# main before the characteriser ran in one ngspice session a corner
BASELINE = "852cec0"
CORNER = "ss_100C_1v60"
NEXT_RELEASE_CASES = 525


class BenchmarkError(RuntimeError):
    pass


def export(commit, folder):
    """The project at a commit, from git, in a folder of its own."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", commit], capture_output=True)
    if archive.returncode != 0:
        raise BenchmarkError(f"git archive {commit} failed: {archive.stderr.decode().strip()}")
    unpack = subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, capture_output=True)
    if unpack.returncode != 0:
        raise BenchmarkError(f"tar failed: {unpack.stderr.decode().strip()}")
    return folder


def cores(count=2):
    available = sorted(os.sched_getaffinity(0))
    if len(available) < count:
        raise BenchmarkError(f"{count} cores are needed, {len(available)} are available")
    return available[-count:]


def start(command, core, folder, log):
    with open(log, "w") as stream:
        return subprocess.Popen(["taskset", "-c", str(core), *command], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)


def cells_of(path):
    """The logic cells of a characterisation, taps and fillers left out."""
    data = json.loads(Path(path).read_text())
    return [cell["name"] for cell in data["cells"] if cell.get("output") or cell.get("constants")]


def largest_delay_change(old, new):
    """Largest change of any delay between two characterisations, in ps."""
    old_cells = {cell["name"]: cell for cell in json.loads(Path(old).read_text())["cells"]}
    largest = 0.0
    for cell in json.loads(Path(new).read_text())["cells"]:
        for arc_new, arc_old in zip(cell.get("arcs", []), old_cells[cell["name"]].get("arcs", [])):
            for key in ("cell_rise", "cell_fall"):
                for row_new, row_old in zip(arc_new.get(key, []), arc_old.get(key, [])):
                    largest = max([largest] + [abs(a - b) * 1e3 for a, b in zip(row_new, row_old)])
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.benchmark")
    parser.add_argument("--baseline", default=BASELINE)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--folder", default="build/benchmark")
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = (root / args.folder).resolve()
    extracted = (root / args.extracted).resolve()
    if not extracted.is_dir():
        sys.exit(f"{extracted} is missing; run make extract first")
    try:
        baseline = export(args.baseline, folder / "baseline")
        old_core, new_core = cores()
    except BenchmarkError as error:
        sys.exit(f"benchmark failed: {error}")
    python = sys.executable
    old_out, new_out = folder / "baseline.json", folder / "new.json"
    old = [python, "-m", "emtal.characterise", CORNER, "--jobs", "1", "--extracted", str(extracted),
           "--build", str(folder / "baseline-char"), "--out", str(old_out)]
    new = [python, "-m", "emtal.characterise", CORNER, "--extracted", str(extracted),
           "--build", str(folder / "new-char"), "--out", str(new_out)]

    # Both start together, each on its own core, so that they share the machine alike.
    started = time.monotonic()
    processes = {"baseline": start(old, old_core, baseline, folder / "baseline.log"),
                 "new": start(new, new_core, root, folder / "new.log")}
    seconds = {}
    while len(seconds) < len(processes):
        for name, process in processes.items():
            if name not in seconds and process.poll() is not None:
                seconds[name] = time.monotonic() - started
                if process.returncode != 0:
                    for other in processes.values():
                        if other.poll() is None:
                            other.kill()
                    sys.exit(f"the {name} characteriser failed; see {folder / (name + '.log')}")
        time.sleep(1)

    if cells_of(old_out) != cells_of(new_out):
        sys.exit("the two characterisers did not cover the same cells")
    statistics = json.loads((folder / "new-char" / CORNER / "statistics.json").read_text())
    count = statistics["cases"]
    ratio = seconds["baseline"] / seconds["new"]
    split = statistics["seconds"]
    python_seconds = split["total"] - sum(split.get(kind, 0) for kind in ("load", "simulation", "measurement"))
    print(f"baseline {args.baseline} on core {old_core}: {seconds['baseline']:.0f} s")
    print(f"this tree on core {new_core}: {seconds['new']:.0f} s")
    print(f"cases: {count} at {CORNER} on {len(cells_of(new_out))} logic cells")
    print(f"ratio: {ratio:.2f}")
    print(f"new, by part: models and deck {split.get('load', 0):.0f} s, simulation {split.get('simulation', 0):.0f} s, "
          f"measurement {split.get('measurement', 0):.0f} s, Python {python_seconds:.0f} s; "
          f"{statistics['transients']} transients, {statistics['extended']} run again for longer, "
          f"{statistics['points']} time points")
    per_case = (seconds["new"] - split.get("load", 0)) / count
    print(f"projected for {NEXT_RELEASE_CASES} cases at the same rate a case: "
          f"{split.get('load', 0) + per_case * NEXT_RELEASE_CASES:.0f} s")
    print(f"largest delay change against the baseline: {largest_delay_change(old_out, new_out):.2f} ps")


if __name__ == "__main__":
    main()
