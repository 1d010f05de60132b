"""Bilinear interpolation in a two-index table (Liberty index_1 x index_2), and linear in a one-index table.

values[i][j] belongs to (index_1[i], index_2[j]). Inside the grid the value is the bilinear
interpolation of the four corners of the cell holding (x, y). Outside the grid it is extrapolated
linearly from the end interval of that axis (the same bilinear formula with the end cell's
corners); nothing is clamped. An index that is not strictly increasing, a shape that does not
match, fewer than two points on an axis or a value that is not finite raises InterpError.
"""
from __future__ import annotations

import bisect
import math
from typing import Sequence


class InterpError(ValueError):
    pass


def _check_index(index: Sequence[float], name: str) -> list[float]:
    idx = [float(v) for v in index]
    if len(idx) < 2:
        raise InterpError(f"{name}: needs at least two points, has {len(idx)}")
    for v in idx:
        if not math.isfinite(v):
            raise InterpError(f"{name}: value not finite ({v})")
    for a, b in zip(idx, idx[1:]):
        if not b > a:
            raise InterpError(f"{name}: not strictly increasing ({a}, {b})")
    return idx


def interval(index: Sequence[float], x: float) -> int:
    """Lower index k of the interval [index[k], index[k+1]] used for x (end interval outside)."""
    k = bisect.bisect_right(list(index), x) - 1
    return min(max(k, 0), len(index) - 2)


def bilinear(index_1: Sequence[float], index_2: Sequence[float], values, x: float, y: float) -> float:
    i1 = _check_index(index_1, "index_1")
    i2 = _check_index(index_2, "index_2")
    rows = [list(map(float, r)) for r in values]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise InterpError(f"table shape {len(rows)}x{[len(r) for r in rows]} does not match "
                          f"index {len(i1)}x{len(i2)}")
    for r in rows:
        for v in r:
            if not math.isfinite(v):
                raise InterpError(f"table value not finite ({v})")
    if not (math.isfinite(x) and math.isfinite(y)):
        raise InterpError(f"point not finite ({x}, {y})")
    i = interval(i1, x)
    j = interval(i2, y)
    tx = (x - i1[i]) / (i1[i + 1] - i1[i])
    ty = (y - i2[j]) / (i2[j + 1] - i2[j])
    v00, v01 = rows[i][j], rows[i][j + 1]
    v10, v11 = rows[i + 1][j], rows[i + 1][j + 1]
    return ((1 - tx) * (1 - ty) * v00 + (1 - tx) * ty * v01
            + tx * (1 - ty) * v10 + tx * ty * v11)


def linear(index_1: Sequence[float], values: Sequence[float], x: float) -> float:
    """One-axis table (a min_pulse_width table): linear between the two index points around x, and
    extrapolated from the end interval outside; the same checks as bilinear."""
    i1 = _check_index(index_1, "index_1")
    vals = [float(v) for v in values]
    if len(vals) != len(i1):
        raise InterpError(f"table of {len(vals)} values does not match index of {len(i1)}")
    if not all(math.isfinite(v) for v in vals):
        raise InterpError("table value not finite")
    if not math.isfinite(x):
        raise InterpError(f"point not finite ({x})")
    i = interval(i1, x)
    t = (x - i1[i]) / (i1[i + 1] - i1[i])
    return (1 - t) * vals[i] + t * vals[i + 1]
