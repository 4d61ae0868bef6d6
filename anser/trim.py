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
