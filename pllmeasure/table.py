"""ngspice wrdata tables"""
import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_table(path, ordered=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, in file order; the first column is the scale
    (time). With ordered=True the scale must be strictly increasing.
    """
    if path is None:
        raise MeasurementError("table path is missing")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise MeasurementError(f"{path} cannot be read: {problem}") from None
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path} is empty or has no header line")

    # Check the header
    names = lines[0].split()
    if len(names) < 2:
        raise MeasurementError(f"{path} header names {len(names)} column, at least 2 needed")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} header repeats a name: {' '.join(names)}")
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path} first line is not a header of names")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(fields)} columns for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is garbled: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} has {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    if ordered and not np.all(np.diff(data[:, 0]) > 0):
        step = int(np.argmin(np.diff(data[:, 0]) > 0))
        raise MeasurementError(f"{path} {names[0]} is not strictly increasing at data row {step + 2}")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path} is missing")
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path} is not an ngspice ASCII raw file") from None
    names = [lines[first + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(numbers)} numbers, {points * (count + 1)} expected")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}
