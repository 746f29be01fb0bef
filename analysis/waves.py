"""Reading ngspice wrdata files."""

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names and every later line one time
    point, time first. Returns a dict of name to numpy array, time included
    under its own name ("time"). Blank lines are skipped.
    """
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read wrdata file ({error.strerror or error})") from None

    # header
    filled = [index for index, line in enumerate(lines) if line.strip()]
    if not filled:
        raise ValueError(f"{path}: empty wrdata file")
    header = filled[0]
    names = lines[header].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header line of vector names "
                         "(write with wr_vecnames set)")
    if names[0].lower() != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, expected time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header {' '.join(names)!r} "
                         "(write with wr_singlescale set)")
    if len(filled) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # rows, with a line-by-line search for the culprit when numpy refuses them
    try:
        data = np.loadtxt(lines[header + 1:], comments=None, ndmin=2)
    except ValueError as error:
        _find_bad_row(path, lines, filled[1:], len(names))
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        _find_bad_row(path, lines, filled[1:], len(names))
        raise ValueError(f"{path}: rows have {data.shape[1]} fields, header has {len(names)}")
    broken = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if broken.size:
        number = filled[broken[0] + 1] + 1
        raise ValueError(f"{path}, line {number}: non-finite value in "
                         f"{lines[number - 1].strip()!r}")

    # time must increase
    stalled = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stalled.size:
        number = filled[stalled[0] + 2] + 1
        raise ValueError(f"{path}, line {number}: time does not increase")

    return {name: data[:, index].copy() for index, name in enumerate(names)}


def column(waves, name):
    """One vector of a read_wrdata result, by its ngspice name."""
    if name not in waves:
        raise ValueError(f"no vector {name!r}; there are: {', '.join(waves)}")
    return waves[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(path, lines, rows, width):
    for index in rows:
        fields = lines[index].split()
        if len(fields) != width:
            raise ValueError(f"{path}, line {index + 1}: {len(fields)} fields, "
                             f"header has {width}")
        if not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}, line {index + 1}: not a number in "
                             f"{lines[index].strip()!r}")
