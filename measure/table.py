"""Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_table(path, names=None, allow_repeats=False):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path.name}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    header_line, header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path.name}: repeated column name in header")
    if all(_is_float(token) for token in header):
        raise MeasureError(f"{path.name}: no header line (set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path.name} line {number}: {len(fields)} fields, header has {len(header)}")
        row = []
        for token in fields:
            try:
                value = float(token)
            except ValueError as error:
                raise MeasureError(f"{path.name} line {number}: not a number {token!r}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: {token!r} is not finite")
            row.append(value)
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, needs at least 2")
    data = np.array(rows)

    # ngspice can write the same time point twice at a breakpoint
    step = np.diff(data[:, 0])
    if np.any(step < 0) or (np.any(step == 0) and not allow_repeats):
        raise MeasureError(f"{path.name}: {header[0]} is not strictly increasing")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path.name}: fewer than 2 distinct {header[0]} points")

    table = {name: data[:, column].copy() for column, name in enumerate(header)}
    if names is not None:
        missing = [name for name in names if name not in table]
        if missing:
            raise MeasureError(f"{path.name}: missing column(s) {missing}, found {header}")
    return table


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
