# ---------------------------------------------------------------------------
# test_trim.py  tests of the trim code choice and crossings
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from anser.trim import crossing, nearest_code
from anser.waveform import MeasurementError


@pytest.mark.parametrize("table, code", [
    ({7: 0.9, 8: 1.2},           7),
    ({7: 1.2, 8: 0.9},           8),
    ({3: 0.75, 4: 1.25},         3),
    ({4: 1.25, 3: 0.75},         3),
    ({0: 0.8, 8: 1.01, 15: 1.2}, 8),
])
def test_nearest_code(table, code):
    assert nearest_code(table) == code


def test_nearest_code_rejects_bad_table():
    with pytest.raises(MeasurementError):
        nearest_code({})
    with pytest.raises(MeasurementError):
        nearest_code({7: 0.98, 8: float("nan")})


def test_crossing_rising_and_falling():
    gate = np.array([0.50, 0.55, 0.60, 0.65])
    current = np.array([1.0e-3, 1.5e-3, 2.1e-3, 2.9e-3])
    assert crossing(gate, current, 1.8e-3) == pytest.approx(0.575)
    assert crossing(gate, np.array([3.0e-3, 2.0e-3, 1.7e-3, 1.0e-3]), 1.8e-3) == pytest.approx(0.55 + 0.05 * 2 / 3)
    assert crossing(gate, current, 1.5e-3) == pytest.approx(0.55)


def test_crossing_rejects_no_crossing():
    gate = np.array([0.50, 0.55, 0.60])
    with pytest.raises(MeasurementError):
        crossing(gate, np.array([1.0e-3, 1.2e-3, 1.4e-3]), 1.8e-3)
