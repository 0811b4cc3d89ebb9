"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import os

import numpy as np

from .measure import MeasureError


def read_table(path):
    """Columns of a wrdata file by vector name.

    A name that stands twice in a row holds the real and imaginary parts of a
    complex vector (an AC sweep).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not a number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds a value that is not finite")

    table = {}
    k = 0
    while k < len(names):
        name = names[k]
        if k + 1 < len(names) and names[k + 1] == name:
            table[name] = rows[:, k] + 1j * rows[:, k + 1]
            k += 2
        else:
            table[name] = rows[:, k]
            k += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def read_values(path):
    """Scalars written one a line as 'name value'."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{words[1]}' is not a number") from None
    if not values:
        raise MeasureError(f"{path}: empty")
    return values
