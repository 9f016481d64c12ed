"""Reading ngspice waveform tables and finding clock windows."""

import sys

import numpy as np


class WaveError(Exception):
    pass


def read_table(path, scale, minimum):
    """Header and numbers of a wrdata table whose first column is the sweep variable."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not header or header[0] != scale:
        raise WaveError(f"{path}: no header line starting with '{scale}'")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise WaveError(f"{path}: line {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(rows, dtype=float).reshape(len(rows), width)
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if len(table) < minimum:
        raise WaveError(f"{path}: fewer than {minimum} points")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: {scale} does not increase")
    return header, table


def read_waves(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    header, table = read_table(path, "time", 2)
    lower = [name.lower() for name in header]
    columns = {"time": table[:, 0]}
    for name in names:
        if name.lower() not in lower:
            raise WaveError(f"{path}: no column {name}")
        columns[name] = table[:, lower.index(name.lower())]
    return columns


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_windows(time, clock):
    """(start, end) of each whole interval where the clock is high."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    if np.max(clock) - np.min(clock) < 0.1:
        raise WaveError("the clock does not toggle")
    if clock[-1] > level:
        raise WaveError("the record ends while the clock is high")
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    windows = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            windows.append((start, later[0]))
    return windows


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"no data at {instant:.4g} s")
    return float(np.interp(instant, time, signal))


def report(prefix, compute):
    """Print the figures that compute() returns as name = value lines; the exit code."""
    try:
        figures = compute()
    except WaveError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
