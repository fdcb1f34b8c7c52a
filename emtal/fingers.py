# ==============================================================================
# fingers.py : parallel fingers of an extracted netlist as one device
# ==============================================================================

import re
from pathlib import Path

AREAS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class FingerError(ValueError):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, d, g, s, b, model, parameters) of a device line of the kit's
    fets, or None for any other line."""
    parts = line.split()
    if len(parts) < 6 or parts[0][0] not in "XxMm" or "fet" not in parts[5]:
        return None
    parameters = {}
    for item in parts[6:]:
        key, equals, value = item.partition("=")
        if not equals or not NUMBER.match(value):
            raise FingerError(f"'{item}' in '{line}' is not a numeric parameter")
        parameters[key.lower()] = float(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise FingerError(f"'{line}' has no {key}")
    return parts[0], *parts[1:6], parameters


def devices(text):
    """The count of transistors in a netlist, each finger once."""
    return sum(1 for line in logical_lines(text) if transistor(line))


def merge(text):
    """The netlist with every group of fingers that share gate, body, model,
    W, L and the same pair of drain and source nets written as one device of
    m fingers. ngspice's m multiplies the areas and perimeters of the line, so
    each carries the mean of its side, and the device sees their sum. The
    kit's delvto depends on W, so the width stays that of one finger."""
    groups = {}
    order = []
    scope = 0
    for line in logical_lines(text):
        found = transistor(line)
        if not found:
            # fingers of different subcircuits never merge
            if line.split()[:1] and line.split()[0].lower() in (".subckt", ".ends"):
                scope += 1
            order.append(("line", line))
            continue
        name, drain, gate, source, body, model, parameters = found
        fixed = tuple(sorted((key, value) for key, value in parameters.items()
                             if key not in AREAS and key != "m"))
        key = (scope, frozenset((drain, source)), gate, body, model, fixed)
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((name, drain, source, parameters, line))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        name, drain, source, _, line = fingers[0]
        if len(fingers) == 1:
            out.append(line)
            continue
        count = sum(parameters.get("m", 1.0) for *_, parameters, _ in fingers)
        sums = dict.fromkeys(AREAS, 0.0)
        for _, finger_drain, _, parameters, _ in fingers:
            turned = finger_drain != drain
            for key in AREAS:
                if key in parameters:
                    sums[AREAS[key] if turned else key] += parameters[key] * parameters.get("m", 1.0)
        _, _, gate, body, model, fixed = item
        words = [name, drain, gate, source, body, model]
        words += [f"{key}={sums[key] / count:.6g}" for key in ("ad", "pd", "as", "ps")
                  if any(key in parameters or AREAS[key] in parameters for *_, parameters, _ in fingers)]
        words += [f"{key}={value:g}" for key, value in fixed]
        words.append(f"m={count:g}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def merge_file(source, target):
    """Writes the merged netlist of source to target and returns the device
    counts before and after."""
    text = Path(source).read_text()
    merged = merge(text)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(merged)
    return devices(text), devices(merged)


def devices_by_cell(text):
    """Transistors of each subcircuit of a netlist, by its name."""
    counts, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1]
            counts[name] = 0
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None and transistor(line):
            counts[name] += 1
    return counts


def cell_devices(path, name):
    """(devices as extracted, devices with fingers merged) of one cell's
    netlist, which must hold the cell and at least one transistor."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise FingerError(f"{path} is missing (run make extract)") from None
    counts = devices_by_cell(text)
    merged = devices_by_cell(merge(text))
    if name not in counts:
        raise FingerError(f"{path}: no .subckt {name}")
    if not counts[name]:
        raise FingerError(f"{path}: no transistor in {name}")
    return counts[name], merged[name]
