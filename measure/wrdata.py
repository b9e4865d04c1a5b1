# ---------------------------------------------------------------------------
# wrdata.py   Reader for ngspice wrdata tables
# ---------------------------------------------------------------------------
#
# The decks write with `set wr_singlescale` and `set wr_vecnames`. The first
# line then names the columns, the scale comes once, a real vector takes one
# column and a complex vector two (real, imaginary) under its name repeated.
# A name that holds spaces (an unnamed expression such as "v(out) * 2") can't
# be told apart from two names, so such a table is refused; name the vector
# with let before writing it.

import math
import os

import numpy as np

from measure import MeasureError


def _split_header(names, path):
    """Group header names into (name, is_complex) pairs after the scale."""
    columns = []
    index = 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns.append((names[index], True))
            index += 2
        else:
            columns.append((names[index], False))
            index += 1

    seen = {names[0]}
    for name, _ in columns:
        if name in seen:
            raise MeasureError(
                f"{path}: column name {name} appears twice "
                "(written without wr_singlescale?)")
        seen.add(name)
    return columns


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(
            f"{path}:{line_number}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: non-finite value {text}")
    return value


def read(path):
    """Read a wrdata table into {name: array}, the scale first.

    A complex vector comes back as a complex array, every other one as a
    float array.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header line
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}:1: blank header line")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(
            f"{path}:1: no header of names (written without wr_vecnames?)")
    columns = _split_header(names, path)

    # data rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} fields where the header "
                f"names {len(names)}")
        rows.append([_number(field, path, line_number) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    table = np.array(rows, dtype=float)

    # columns to vectors
    data = {names[0]: table[:, 0]}
    column = 1
    for name, is_complex in columns:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def vector(data, name, path, complex_expected=False):
    """Look a vector up by name, or as v(name) when only that was written."""
    for key in (name, f"v({name})"):
        if key in data and key != next(iter(data)):
            values = data[key]
            break
    else:
        found = ", ".join(list(data)[1:]) or "none"
        raise MeasureError(f"{path}: no vector {name} (vectors: {found})")

    if complex_expected and not np.iscomplexobj(values):
        raise MeasureError(f"{path}: vector {key} is real, a complex one is needed")
    if not complex_expected and np.iscomplexobj(values):
        raise MeasureError(f"{path}: vector {key} is complex, a real one is needed")
    return values


def scale(data, name, path, minimum_points=2):
    """Return the scale after checking its name, length and order."""
    scale_name = next(iter(data))
    if scale_name != name:
        raise MeasureError(f"{path}: scale is {scale_name}, {name} is needed")
    values = data[scale_name]
    if len(values) < minimum_points:
        raise MeasureError(
            f"{path}: {len(values)} points, at least {minimum_points} needed")
    steps = np.diff(values)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{row}: {name} does not increase")
    return values
