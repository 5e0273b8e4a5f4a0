"""Reading ngspice wrdata tables and locating edges."""

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path, columns, scale="time"):
    """wrdata table with vector names; a name written twice in a row is a complex vector."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise WaveformError(f"{path}: first column is not {scale}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")

    table = {scale: data[:, 0]}
    for name in columns:
        where = [index for index, column in enumerate(header) if column == name]
        if len(where) == 1:
            table[name] = data[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            table[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise WaveformError(f"{path}: column {name} missing")
    return table


def crossings(time, values, level, falling):
    above = values > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instants):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


def mean_between(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("averaging window lies outside the simulated time")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)
