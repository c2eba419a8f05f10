"""Readers and interpolating measurements for the benches' wrdata tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, need=()):
    """A wrdata file written with wr_singlescale and wr_vecnames, as columns by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if missing := [name for name in need if name.lower() not in table]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def window(time, *columns, start=None, stop=None):
    """The samples between start and stop; the run must reach stop."""
    if stop is not None and time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    keep = np.ones(len(time), bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return (time[keep], *(column[keep] for column in columns))


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value passes level, linearly interpolated; edge is rise, fall or both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(edge)
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def vertex(times, values):
    """The turning point of the parabola through three samples, which may be unevenly spaced."""
    u0, u2 = times[0] - times[1], times[2] - times[1]
    d0, d2 = values[0] - values[1], values[2] - values[1]
    denominator = u0 * u2 * (u2 - u0)
    a = (d2 * u0 - d0 * u2) / denominator
    b = (d0 * u2 * u2 - d2 * u0 * u0) / denominator
    if a == 0:
        return times[1], values[1]
    shift = min(max(-b / (2 * a), u0), u2)
    return times[1] + shift, values[1] + b * shift + a * shift * shift


def extrema(time, value, kind="max", refine=True):
    """One maximum (or minimum) per half cycle of the mean-removed signal, refined by a parabola
    through the largest sample and its two neighbours. Flat-topped signals (logic outputs) take
    refine=False, since a parabola overshoots a flat top."""
    sign = 1.0 if kind == "max" else -1.0
    signal = sign * (value - np.mean(value))
    edges = np.nonzero(np.diff(np.signbit(signal)))[0]
    times, values = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        segment = signal[first + 1:last + 1]
        if len(segment) == 0 or segment.max() <= 0:
            continue
        peak = first + 1 + int(np.argmax(segment))
        if not refine:
            times.append(time[peak])
            values.append(signal[peak])
        elif 0 < peak < len(signal) - 1:
            at, height = vertex(time[peak - 1:peak + 2], signal[peak - 1:peak + 2])
            times.append(at)
            values.append(height)
    return np.array(times), sign * np.array(values) + np.mean(value)


def frequency(time, value, cycles_min=3):
    """Mean frequency over whole cycles between the first and last rising zero crossing."""
    edges = crossings(time, value - np.mean(value), 0.0, "rise")
    if len(edges) < cycles_min + 1:
        raise MeasureError(f"{len(edges)} rising crossings, fewer than {cycles_min + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def swing_pp(time, value, cycles_min=3, refine=True):
    """Mean peak-to-peak of the last cycles, from interpolated maxima and minima."""
    _, highs = extrema(time, value, "max", refine)
    _, lows = extrema(time, value, "min", refine)
    if min(len(highs), len(lows)) < cycles_min:
        raise MeasureError(f"{min(len(highs), len(lows))} peaks, fewer than {cycles_min}")
    count = min(len(highs), len(lows))
    return float(np.mean(highs[-count:]) - np.mean(lows[-count:]))


def show(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def logic_edge(time, value, name, edge="rise"):
    """The single edge of a logic signal at half its final level."""
    found = crossings(time, value, 0.5 * value[-1] if edge == "rise" else 0.5 * value[0], edge)
    if len(found) != 1:
        raise MeasureError(f"{name} has {len(found)} {edge} edges, not one")
    return found[0]


def envelope(time, value):
    """Peak-to-peak of each half cycle: every maximum with the minimum that follows it."""
    high_times, highs = extrema(time, value, "max")
    low_times, lows = extrema(time, value, "min")
    times, swings = [], []
    for at, high in zip(high_times, highs):
        later = np.nonzero(low_times > at)[0]
        if len(later):
            times.append(low_times[later[0]])
            swings.append(high - lows[later[0]])
    return np.array(times), np.array(swings)


def post(bench, filename, need, measure):
    """Read the bench's table (or tables, for a list of file names) from its run folder, measure
    and print; exit non-zero on any fault."""
    import os
    import sys

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if isinstance(filename, str):
            figures = measure(read_table(folder / filename, need))
        else:
            figures = measure(*(read_table(folder / name, need) for name in filename))
        for name, value in figures.items():
            show(name, value)
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
