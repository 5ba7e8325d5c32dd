"""Reading ngspice's wrdata tables and turning logic nets into bits."""

from pathlib import Path

import numpy as np


def read_table(path):
    """{vector name: samples} from wrdata written with wr_singlescale and wr_vecnames."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no samples")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: samples that are not numbers")
    return {name: data[:, column] for column, name in enumerate(names)}


def bits(samples, vdd):
    """Logic level of each sample; a level between 20% and 80% of vdd is not a bit."""
    high, low = samples > 0.8 * vdd, samples < 0.2 * vdd
    return high, ~(high | low)


def rising_edges(time, level):
    """Times at which a boolean level goes from 0 to 1."""
    steps = np.flatnonzero(~level[:-1] & level[1:]) + 1
    return time[steps]


def falling_edges(time, level):
    steps = np.flatnonzero(level[:-1] & ~level[1:]) + 1
    return time[steps]


def at(time, samples, when):
    """Linear interpolation of samples at the given times."""
    return np.interp(when, time, samples)
