# ---------------------------------------------------------------------------
# trim.py  DAC code choice and bias crossings
# ---------------------------------------------------------------------------

import math

import numpy as np

from anser.waveform import MeasurementError


def nearest_code(table):
    if not table:
        raise MeasurementError("empty gm*Rs table")
    best = None
    for code in sorted(table):
        value = float(table[code])
        if not math.isfinite(value):
            raise MeasurementError(f"code {code}: gm*Rs is not finite")
        distance = abs(value - 1.0)
        if best is None or distance < best[0]:
            best = (distance, code)
    return best[1]


def nearest_margin(table, code):
    """Distance from 1 of the nearer neighbour's gm*Rs less that of the code's own,
    from a table of gm*Rs by code. It is negative exactly when a neighbour is
    nearer 1."""
    if code not in table:
        raise MeasurementError(f"code {code} is not in the gm*Rs table")
    neighbours = [other for other in (code - 1, code + 1) if other in table]
    if not neighbours:
        raise MeasurementError(f"code {code} has no neighbour in the gm*Rs table")

    distance = {}
    for each in (code, *neighbours):
        try:
            value = float(table[each])
        except (TypeError, ValueError):
            raise MeasurementError(f"code {each}: gm*Rs {table[each]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"code {each}: gm*Rs is not finite")
        distance[each] = abs(value - 1.0)
    return min(distance[other] for other in neighbours) - distance[code]


def crossing(x, y, level):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError("x and y must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and math.isfinite(level)):
        raise MeasurementError("crossing input is not finite")

    offset = y - level
    for index in range(x.size - 1):
        if offset[index] == 0:
            return float(x[index])
        if offset[index] * offset[index + 1] < 0:
            fraction = offset[index] / (offset[index] - offset[index + 1])
            return float(x[index] + fraction * (x[index + 1] - x[index]))
    if offset[-1] == 0:
        return float(x[-1])
    raise MeasurementError(f"y never crosses {level} (range {y.min()} to {y.max()})")
