import os
import re

import numpy as np

from ._check import number, pair

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_table(path, columns=None):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OSError(f"{os.fspath(path)}: cannot read table ({error.strerror})") from error

    # header
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty table")
    header_line, names = numbered[0]
    if _NUMBER.fullmatch(names[0]):
        raise ValueError(f"{path}: line {header_line} holds numbers, not vector names (wr_vecnames unset?)")
    if "time" not in names:
        raise ValueError(f"{path}: header has no time column ({' '.join(names)})")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]}, expected time")
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"{path}: column {name} appears twice in the header")

    # rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: need at least 2 data rows, got {len(rows)}")
    data = np.empty((len(rows), len(names)))
    for row, (line_number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: line {line_number} has {len(fields)} fields, header has {len(names)}"
            )
        for column, field in enumerate(fields):
            if not _NUMBER.fullmatch(field):
                if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                    raise ValueError(f"{path}: line {line_number}, column {names[column]} is {field}")
                raise ValueError(
                    f"{path}: line {line_number}, column {names[column]}: {field!r} is not a number"
                )
            data[row, column] = float(field)

    # selection
    if columns is None:
        wanted = names
    else:
        if isinstance(columns, str):
            columns = [columns]
        missing = [name for name in columns if name not in names]
        if missing:
            raise ValueError(
                f"{path}: no column {', '.join(missing)} (has {' '.join(names)})"
            )
        wanted = ["time"] + [name for name in columns if name != "time"]

    table = {name: data[:, names.index(name)].copy() for name in wanted}
    bad = np.flatnonzero(np.diff(table["time"]) <= 0)
    if bad.size:
        line_number = rows[bad[0] + 1][0]
        raise ValueError(f"{path}: time not strictly increasing at line {line_number}")
    return table


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = pair(t, v, "t", "v")
    level = number(level, "level")

    # samples exactly on the level carry no side, so a touch counts nothing
    side = np.sign(v - level)
    placed = np.flatnonzero(side)
    if placed.size < 2:
        return np.empty(0)
    change = np.flatnonzero(side[placed[1:]] != side[placed[:-1]])
    wanted = side[placed[change + 1]] > 0 if edge == "rise" else side[placed[change + 1]] < 0
    start = placed[change[wanted]]

    # the sample after start is on the level or beyond it
    fraction = (level - v[start]) / (v[start + 1] - v[start])
    return t[start] + fraction * (t[start + 1] - t[start])
