import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The waveform cannot give a trustworthy period."""


def read_rows(path, columns):
    """The rows of an ngspice wrdata file (no header), as an array of `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values)
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds {len(rows)} rows")
    return np.array(rows)


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    data = read_rows(path, 2)
    return data[:, 0], data[:, 1]


def read_wrdata_vectors(path, count):
    """Time and the value of each of `count` vectors of one wrdata file, which writes a time column
    before each vector."""
    data = read_rows(path, 2 * count)
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], data[:, 0]):
            raise MeasurementError(f"{path}: the time columns differ")
    return (data[:, 0], *(data[:, column] for column in range(1, 2 * count, 2)))


def rising_edges(time, value, threshold):
    """Interpolated times at which the value rises through the threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, value, threshold, cycles, after=0.0, spread=0.02):
    """Mean period over exactly `cycles` whole cycles, from the first rising edge after `after`.

    Every single period in the window must lie within `spread` of the mean, so a lost or extra
    edge (a divider that slips, a glitch through the threshold) fails rather than shifts the result.
    """
    if cycles < 1:
        raise MeasurementError("cycles must be at least 1")
    edges = rising_edges(time, value, threshold)
    edges = edges[edges >= after]
    if len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} rising edges through {threshold:g} after {after:g} s, {cycles + 1} needed")
    window = edges[:cycles + 1]
    single = np.diff(window)
    mean = (window[-1] - window[0]) / cycles
    worst = float(np.max(np.abs(single - mean)) / mean)
    if worst > spread:
        raise MeasurementError(f"one period is {100 * worst:.1f}% from the mean, more than {100 * spread:g}%")
    if not math.isfinite(mean) or mean <= 0:
        raise MeasurementError("no positive period")
    return mean
