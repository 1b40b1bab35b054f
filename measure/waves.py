"""Reading ngspice tables and finding edges in them."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A table or a signal that can't give the figure asked for."""


def read_table(path):
    """Columns of a table from ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns {name: array}. The first column is the time scale.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if not names:
        raise WaveError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: the time scale does not rise")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times at which value crosses level in the given direction, linearly interpolated.

    A crossing counts only after the signal has been beyond level by hysteresis
    on the other side, so ringing near the threshold gives one edge.
    """
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge is rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two points or more")
    sign = 1.0 if edge == "rise" else -1.0
    signal = sign * (value - level)
    armed = signal[0] < -hysteresis
    found = []
    for k in range(1, signal.size):
        if not armed:
            armed = signal[k] < -hysteresis
            continue
        if signal[k - 1] < 0 <= signal[k]:
            share = -signal[k - 1] / (signal[k] - signal[k - 1])
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
            armed = False
    return np.array(found)


def mean_period(edges, skip=0):
    """Mean period of a list of like edges, after skipping the first ones."""
    edges = np.asarray(edges, float)[skip:]
    if edges.size < 2:
        raise WaveError("fewer than two edges to take a period from")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def average(time, value, start, stop):
    """Time average of value from start to stop (trapezoids)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    area = np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2
    result = area / (stop - start)
    if not math.isfinite(result):
        raise WaveError("average is not finite")
    return float(result)
