# ---------------------------------------------------------------------------
# test_harmonic.py  tests of averages, phasors and path patterns
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from anser.harmonic import mean, path_pattern, phasor
from anser.waveform import MeasurementError, read_table

LO_FREQUENCY = 403.5e6
PERIOD       = 1 / LO_FREQUENCY


def jittered_grid(points_per_cycle, cycles, seed=7):
    generator = np.random.default_rng(seed)
    steps = PERIOD / points_per_cycle * (1 + 0.4 * generator.uniform(-1, 1, points_per_cycle * cycles))
    return np.concatenate(([0.0], np.cumsum(steps)))


def tone(t, amplitude, degrees, harmonic=1):
    return amplitude * np.cos(2 * math.pi * harmonic * LO_FREQUENCY * t + math.radians(degrees))


def fine_reference(t, x, start, length):
    times = np.linspace(start, start + length, 2_000_001)
    product = np.interp(times, t, x) * np.exp(-2j * math.pi * LO_FREQUENCY * times)
    return 2 / length * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times))


# mean

def test_mean_clips_window():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    x = np.array([0.0, 2.0, 2.0, 6.0])
    assert mean(t, x, 0.5, 2.5) == pytest.approx((0.75 + 3.0) / 2)
    assert mean(t, x, 2.0, 4.0) == pytest.approx((2.0 + 4.0) / 2)


def test_mean_of_ramp_on_uneven_grid():
    t = np.array([0.0, 0.1, 0.7, 0.8, 1.9, 2.0])
    assert mean(t, 3 * t, 0.3, 1.7) == pytest.approx(3.0)


def test_mean_rejects_window_outside_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        mean(t, t, 0.6, 0.4)


# phasor

def test_phasor_amplitude_and_phase():
    t = jittered_grid(400, 12)
    result = phasor(t, tone(t, 0.3, 40), LO_FREQUENCY, 1.3 * PERIOD, 10)
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(result)) == pytest.approx(40, abs=0.01)


def test_phasor_negative_phase():
    t = jittered_grid(400, 4)
    result = phasor(t, tone(t, 0.1, -120), LO_FREQUENCY, 0.5 * PERIOD, 3)
    assert math.degrees(np.angle(result)) == pytest.approx(-120, abs=0.01)


def test_phasor_exact_for_linear_segments():
    t = jittered_grid(20, 12)
    x = tone(t, 0.3, 40)
    start, cycles = 1.3 * PERIOD, 10
    result = phasor(t, x, LO_FREQUENCY, start, cycles)
    assert result == pytest.approx(fine_reference(t, x, start, cycles * PERIOD), rel=1e-6)
    assert abs(result) == pytest.approx(0.3, rel=0.01)


def test_phasor_rejects_offset_and_second_harmonic():
    t = jittered_grid(400, 12)
    x = 0.7 + tone(t, 0.3, 40) + tone(t, 0.2, 10, harmonic=2)
    result = phasor(t, x, LO_FREQUENCY, 0.9 * PERIOD, 10)
    assert abs(result - 0.3 * np.exp(1j * math.radians(40))) < 3e-5


def test_phasor_rejects_long_window():
    t = jittered_grid(40, 5)
    with pytest.raises(MeasurementError):
        phasor(t, tone(t, 0.3, 40), LO_FREQUENCY, PERIOD, 5)


# path pattern

def test_path_pattern_amplitude_and_phase():
    paths = np.arange(8)
    values = 0.6 + 0.02 * np.cos(2 * math.pi * paths / 8 + math.radians(-65))
    result = path_pattern(values)
    assert abs(result) == pytest.approx(0.02)
    assert math.degrees(np.angle(result)) == pytest.approx(-65)


def test_path_pattern_ignores_other_harmonics():
    paths = np.arange(8)
    values = np.cos(2 * math.pi * 2 * paths / 8) + np.cos(2 * math.pi * 3 * paths / 8 + 1)
    assert abs(path_pattern(values)) < 1e-12


def test_path_pattern_needs_eight_values():
    with pytest.raises(MeasurementError):
        path_pattern(np.ones(7))


# ngspice record

def test_rc_response_from_ngspice():
    table = read_table(Path(__file__).parent / "cases" / "rc_tran.txt", ["time", "v(in)", "v(out)"])
    response = (phasor(table["time"], table["v(out)"], 100e6, 10e-9, 1)
                / phasor(table["time"], table["v(in)"], 100e6, 10e-9, 1))
    expected = 1 / (1 + 2j * math.pi * 100e6 * 1e-9)
    assert abs(response) == pytest.approx(abs(expected), rel=5e-3)
    assert math.degrees(np.angle(response)) == pytest.approx(math.degrees(np.angle(expected)), abs=0.5)
