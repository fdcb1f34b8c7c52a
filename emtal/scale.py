# ==============================================================================
# scale.py : characterisation cost of a deck of several library copies
# ==============================================================================

import argparse
import dataclasses
import json
import re
import sys
import time
from pathlib import Path

from . import characterise as ch


class ScaleError(RuntimeError):
    pass


def replica_name(name, replica):
    return name if replica == 1 else f"{name}_r{replica}"


def replica_netlist(text, name, replica):
    """The netlist of one cell with its subcircuit renamed for a replica."""
    renamed, count = re.subn(rf"^(\.subckt|\.ends)(\s+){re.escape(name)}\b",
                             lambda match: f"{match[1]}{match[2]}{replica_name(name, replica)}",
                             text, flags=re.M | re.I)
    if not re.search(rf"^\.subckt\s+{re.escape(replica_name(name, replica))}\b", renamed, re.M | re.I):
        raise ScaleError(f"no .subckt {name} to rename")
    return renamed


def replicas(cells, extracted, folder, count):
    """count copies of every cell with arcs, each under its own name, and
    their netlists written to folder."""
    if count < 1:
        raise ScaleError(f"{count} replicas")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies, netlists = [], []
    for cell in cells:
        path = Path(extracted) / f"{cell.name}.spice"
        if not path.is_file():
            raise ScaleError(f"{path} is missing; run make extract first")
        text = path.read_text()
        ports = ch.subckt_ports(path, cell.name)
        for replica in range(1, count + 1):
            name = replica_name(cell.name, replica)
            target = folder / f"{name}.spice"
            target.write_text(replica_netlist(text, cell.name, replica))
            copies.append(dataclasses.replace(cell, name=name, ports=list(ports)))
            netlists.append(target)
    return copies, netlists


def figures(statistics, devices):
    """Deck devices, time points and their product, a measure of the device
    evaluations that does not move with the machine's load."""
    return {"deck_devices": devices, "points": statistics["points"], "transients": statistics["transients"],
            "device_points": devices * statistics["points"], "device_cases": statistics["device_cases"],
            "seconds": statistics["seconds"]["total"], "load": statistics["seconds"].get("load", 0.0)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emtal.scale")
    parser.add_argument("corner")
    parser.add_argument("--replicas", type=int, default=4)
    parser.add_argument("--limits", default="signoff/central.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build/scale")
    args = parser.parse_args(argv)
    try:
        corner = ch.corners(args.limits)[args.corner]
    except KeyError:
        sys.exit(f"unknown corner {args.corner}")
    cells = [cell for cell in ch.library_cells() if cell.arcs]
    folder = Path(args.build) / f"{corner['name']}-x{args.replicas}"
    started = time.monotonic()
    try:
        copies, netlists = replicas(cells, args.extracted, folder / "netlists", args.replicas)
        data = ch.characterise(copies, corner, netlists, folder / "run")
    except (ScaleError, ch.CharacteriseError, ch.MeasureError) as error:
        sys.exit(f"scale run failed: {error}")
    statistics = data["statistics"]
    statistics["seconds"]["total"] = time.monotonic() - started
    deck = (folder / "run" / "char.sp").read_text()
    devices = sum(statistics["devices"][line.split()[-1]] for line in deck.splitlines() if line.startswith("X"))
    found = figures(statistics, devices)
    found["replicas"] = args.replicas
    (folder / "scale.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"{args.replicas} copies of {len(cells)} cells at {corner['name']}: {devices} deck devices, "
          f"{found['transients']} transients, {found['points']} time points, "
          f"{found['device_points'] / found['device_cases']:.0f} device-points a device-case, "
          f"{(found['seconds'] - found['load']) / found['device_cases']:.3f} s a device-case, "
          f"{found['seconds']:.0f} s")


if __name__ == "__main__":
    main()
