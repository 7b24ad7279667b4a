"""ngspice waveform files"""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform that can't be read or measured."""


def read_wrdata(path, columns=None) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} with the names in lower case, time first. Every
    name in columns must be present. Lines starting with # ahead of the
    header are skipped, which lets a generated case say where it comes from.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveformError(f"{path}: the file is empty")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise WaveformError(f"{path}: the file holds no header and no data")

    # Check the header
    header_number, header = lines[0]
    names = [name.lower() for name in header.split()]
    if _is_number(names[0]):
        raise WaveformError(f"{path}: line {header_number} holds numbers where the header of vector names should be")
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name appears twice in {header.strip()!r}")
    missing = [name for name in (columns or []) if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (the file has {', '.join(names)})")

    # Parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    for number, line in rows:
        if len(line.split()) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(line.split())} fields, not {len(names)}")
    try:
        table = np.array(" ".join(line for _, line in rows).split(), dtype=float)
    except ValueError:
        number, line = next((number, line) for number, line in rows if not all(map(_is_number, line.split())))
        raise WaveformError(f"{path}: line {number} is not a row of numbers: {line.strip()[:80]!r}") from None
    table = table.reshape(len(rows), len(names))

    # Check values and time order
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        raise WaveformError(f"{path}: line {rows[bad[0]][0]} holds a NaN or infinite value")
    step = np.diff(table[:, 0])
    if (step <= 0).any():
        index = int(np.flatnonzero(step <= 0)[0]) + 1
        raise WaveformError(f"{path}: time does not increase at line {rows[index][0]} ({table[index, 0]:.9e} s)")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, values, level, rising=True):
    """Times at which values pass through level, interpolated, in one direction."""
    values = np.asarray(values, dtype=float)
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, values, start, stop):
    """The part of a waveform from start to stop, with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(
            f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    part_time = np.concatenate(([start], time[inside], [stop]))
    part_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return part_time, part_values


def integrate(time, values, start, stop):
    """Trapezoidal integral of a piecewise-linear waveform from start to stop."""
    part_time, part_values = window(time, values, start, stop)
    return float(np.sum(np.diff(part_time) * (part_values[1:] + part_values[:-1]) / 2))


def lowest(time, values, start, stop):
    """The lowest value from start to stop."""
    return float(window(time, values, start, stop)[1].min())


def highest(time, values, start, stop):
    """The highest value from start to stop."""
    return float(window(time, values, start, stop)[1].max())
