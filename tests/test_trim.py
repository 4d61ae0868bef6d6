# ---------------------------------------------------------------------------
# test_trim.py  tests of the trim code choice and crossings
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from anser.trim import crossing, nearest_code, nearest_margin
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


def test_nearest_margin_known_answer():
    table = {7: 0.93, 8: 0.956, 9: 0.97}
    assert nearest_margin(table, 8) == pytest.approx(0.03 - 0.044)


@pytest.mark.parametrize("table, code, margin", [
    ({7: 0.99, 8: 0.95, 9: 0.80}, 8, 0.01 - 0.05),
    ({7: 0.80, 8: 0.95, 9: 0.99}, 8, 0.01 - 0.05),
    ({7: 0.90, 8: 1.01, 9: 1.08}, 8, 0.08 - 0.01),
    ({7: 0.94, 8: 1.01, 9: 1.10}, 8, 0.06 - 0.01),
])
def test_nearest_margin_either_neighbour(table, code, margin):
    assert nearest_margin(table, code) == pytest.approx(margin)


def test_nearest_margin_end_code():
    assert nearest_margin({0: 0.97, 1: 1.02}, 0) == pytest.approx(0.02 - 0.03)
    assert nearest_margin({14: 0.97, 15: 0.99}, 15) == pytest.approx(0.03 - 0.01)


@pytest.mark.parametrize("table, code", [
    ({7: 0.95, 9: 1.05},              8),
    ({8: 0.95},                       8),
    ({6: 0.90, 8: 0.95, 10: 1.05},    8),
    ({7: 0.95, 8: float("nan")},      8),
    ({7: float("inf"), 8: 0.95},      8),
    ({8: 0.95, 9: None},              8),
    ({8: "0.95x", 9: 1.05},           8),
])
def test_nearest_margin_rejects_bad_table(table, code):
    with pytest.raises(MeasurementError):
        nearest_margin(table, code)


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
