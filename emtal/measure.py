# ==============================================================================
# measure.py : crossings, slews and integrals of ngspice waveforms
# ==============================================================================

import math
from pathlib import Path


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as lists keyed by the vector names asked for."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: the waveform file is empty")
    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in '{lines[0].strip()}'")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(header):
            raise MeasureError(f"{path}:{number}: {len(parts)} values where the header has {len(header)}")
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return {name: columns[name] for name in ("time", *names)}


# ------------------------------------------------------------------------------
# Crossings and integrals
# ------------------------------------------------------------------------------

def crossing(times, values, level, edge, after=0.0):
    """First time at or after `after` where the waveform crosses `level`
    going up (edge 'rise') or down ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < after:
            continue
        v0, v1 = values[index - 1], values[index]
        if edge == "rise" and v0 < level <= v1 or edge == "fall" and v0 > level >= v1:
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if t >= after:
                return t
    raise MeasureError(f"no {edge} through {level:.4g} V after {after:.4g} s")


def delay(times, source, target, vdd, source_edge, target_edge, after, threshold=0.5):
    """Target crossing less source crossing, both the first after `after`. A
    slow input can switch a skewed gate before it reaches the threshold
    itself, which gives a negative delay, as in the kit's own tables."""
    start = crossing(times, source, threshold * vdd, source_edge, after)
    return crossing(times, target, threshold * vdd, target_edge, after) - start


def slew(times, values, vdd, edge, after, lower=0.2, upper=0.8):
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    t0 = crossing(times, values, first * vdd, edge, after)
    return crossing(times, values, second * vdd, edge, t0) - t0


def integral(times, values, start, stop):
    """Trapezoid integral of a waveform between two times."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    total = 0.0
    for index in range(1, len(times)):
        a, b = max(times[index - 1], start), min(times[index], stop)
        if b <= a:
            continue
        va = interpolate(times, values, a, index)
        vb = interpolate(times, values, b, index)
        total += 0.5 * (va + vb) * (b - a)
    return total


def interpolate(times, values, t, index):
    t0, t1 = times[index - 1], times[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)


def worst(values):
    """Largest of the side-state values of one table point."""
    values = list(values)
    if not values:
        raise MeasureError("no side state to pick the worst from")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"side-state value {value!r} is not a number")
    return max(values)
