"""Reading the columns that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


def read_wrdata(path, columns):
    """Return (x, [y1, y2, ...]) from a wrdata file written with `columns` vectors.

    wrdata repeats the scale before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {2 * columns} finite numbers, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]
