# ngspice wrdata records

import re
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_wrdata(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from lower-case vector name to array, with "time" first.
    Every name in required must be present. Repeated time points keep their
    last row.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty record")

    # read the vector names
    names = [name.lower() for name in lines[0][1]]
    if names[0] != "time":
        raise MeasurementError(
            f"{path}: first line must name the vectors starting with time (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector name repeats (set wr_singlescale)")
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")

    # parse the rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} values for {len(names)} columns")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value is not a number")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: record has {len(rows)} rows")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last row has no line end, the file was cut short")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}: {names[column]} is not finite in data row {row + 1}")

    # check the time order
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    if keep.sum() < 2:
        raise MeasurementError(f"{path}: record spans no time")
    return {name: data[keep, column] for column, name in enumerate(names)}


def window_record(time, values, start, stop):
    """Time and values as arrays, refusing a window that is not inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the record "
            f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    return time, values


def numbered_records(folder, stem):
    """The STEM_N.txt records, in order of N, which must run from 0 without a gap."""
    folder = Path(folder)
    found = {}
    for path in folder.glob(f"{stem}_*.txt"):
        match = re.fullmatch(rf"{re.escape(stem)}_(\d+)\.txt", path.name)
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise MeasurementError(f"{folder}: no {stem}_N.txt records")
    gaps = sorted(set(range(max(found) + 1)) - set(found))
    if gaps:
        raise MeasurementError(f"{folder}: {stem}_{gaps[0]}.txt is missing")
    return [found[index] for index in sorted(found)]
