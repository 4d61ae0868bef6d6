# ---------------------------------------------------------------------------
# test_decay.py  tests of the loop-gain fit
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from anser.decay import cycle_envelope, decay_rate, loop_gain
from anser.waveform import MeasurementError, read_table

CASES        = Path(__file__).parent / "cases"
LO_FREQUENCY = 403.5e6
PERIOD       = 1 / LO_FREQUENCY
NAMES        = [f"v(bb{index})" for index in range(8)]


def record_rate(name):
    table = read_table(CASES / name, ["time"] + NAMES)
    time = table["time"]
    times, envelope = cycle_envelope(time, [table[name] for name in NAMES], LO_FREQUENCY, time[0], time[-1])
    assert times.size == 32
    return decay_rate(times, envelope)


def test_rc_record_rate():
    assert record_rate("decay_rc.txt") * 105e-9 == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("name, gain", [
    ("decay_g070.txt", 0.7),
    ("decay_g090.txt", 0.9),
    ("decay_g110.txt", 1.1),
])
def test_loop_gain_from_records(name, gain):
    assert loop_gain(record_rate(name), record_rate("decay_rc.txt")) == pytest.approx(gain, abs=0.03)


def test_envelope_of_fixed_pattern_with_baseline():
    time = np.linspace(0, 6 * PERIOD, 601)
    paths = [0.6 + 0.01 * math.cos(2 * math.pi * index / 8 + 0.5)
             + 0.004 * np.cos(2 * math.pi * LO_FREQUENCY * time - index) for index in range(8)]
    times, envelope = cycle_envelope(time, paths, LO_FREQUENCY, 0.5 * PERIOD, 5.9 * PERIOD)
    assert times == pytest.approx((np.arange(5) + 1.0) * PERIOD)
    assert envelope == pytest.approx(0.01 * np.ones(5), rel=1e-3)

    baseline = 0.01 * np.exp(0.5j)
    _, residue = cycle_envelope(time, paths, LO_FREQUENCY, 0.5 * PERIOD, 5.9 * PERIOD, baseline)
    assert np.all(residue < 1e-5)


def test_decay_rate_sign():
    times = np.linspace(0, 1e-6, 20)
    assert decay_rate(times, 3e-3 * np.exp(-times / 350e-9)) == pytest.approx(1 / 350e-9)
    assert decay_rate(times, 3e-3 * np.exp(times / 1e-6)) == pytest.approx(-1 / 1e-6)


def test_decay_rate_rejects_bad_envelope():
    times = np.linspace(0, 1e-6, 20)
    with pytest.raises(MeasurementError):
        decay_rate(times[:4], np.ones(4))
    envelope = np.ones(20)
    envelope[7] = 0.0
    with pytest.raises(MeasurementError):
        decay_rate(times, envelope)


def test_loop_gain_values():
    assert loop_gain(0.45e6, 1.0e6) == pytest.approx(0.55)
    assert loop_gain(-0.2e6, 1.0e6) == pytest.approx(1.2)
    with pytest.raises(MeasurementError):
        loop_gain(0.5e6, -1.0e6)
    with pytest.raises(MeasurementError):
        loop_gain(0.5e6, 0.0)
