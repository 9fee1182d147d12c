"""Waveform files and sampling"""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or record that cannot give the figure asked of it."""


def read_table(path, columns):
    """Read named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if any(len(row) != len(header) for row in lines[1:]):
        raise MeasurementError(f"{path}: a row has a different number of fields than the header")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {name: data[:, header.index(name.lower())] for name in columns}
    time = table[columns[0]]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: the first column does not increase")
    return table


def crossings(time, value, level, rising):
    """Times at which value crosses level upward (rising) or downward, interpolated linearly."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    """Values at the given instants, interpolated linearly; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)
