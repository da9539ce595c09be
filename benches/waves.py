"""Waveform reading and edge timing for the benches."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that can't give the figure asked for."""


# WRDATA FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a sample is not a number (was wr_vecnames set?)") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"edge must be rise, fall or both, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if edge == "both" or rising == (edge == "rise"):
            v0, v1 = value[index], value[index + 1]
            t0, t1 = time[index], time[index + 1]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def delays(starts, ends):
    """For each start, the time to the first end after it; starts with no later end are dropped."""
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    if ends.size == 0:
        raise WaveError("no edge to measure a delay to")
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append(later[0] - start)
    if not found:
        raise WaveError("no end edge follows any start edge")
    return np.array(found)


def edge_delay(wave, source, target, level, source_edge="rise", target_edge="rise", after=0.0):
    """Delays from source's edges to target's next edges, both taken after the given time."""
    time = wave["time"]
    for name in (source, target):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    starts = crossings(time, wave[source], level, source_edge)
    ends = crossings(time, wave[target], level, target_edge)
    return delays(starts[starts >= after], ends[ends >= after])


def worst(values, pick):
    """The largest (pick max) or smallest (pick min) of finite values; none or a non-finite one fails."""
    values = [float(value) for value in values]
    if not values:
        raise WaveError("no values to pick the worst of")
    if not all(math.isfinite(value) for value in values):
        raise WaveError("a value is not finite")
    return {"max": max, "min": min}[pick](values)
