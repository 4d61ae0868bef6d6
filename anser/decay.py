# ---------------------------------------------------------------------------
# decay.py  loop gain from the decay of the baseband pattern
# ---------------------------------------------------------------------------

import math

import numpy as np

from anser.harmonic import PATHS, integral, path_pattern
from anser.waveform import MeasurementError


def cycle_envelope(t, paths, freq, start, stop, baseline=0):
    if len(paths) != PATHS:
        raise MeasurementError(f"{PATHS} paths needed, got {len(paths)}")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError("LO frequency must be positive")

    # cycle edges
    period = 1 / freq
    count = int(math.floor((stop - start) * freq + 1e-6))
    if count < 1:
        raise MeasurementError(f"no whole LO cycle in [{start}, {stop}]")
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], stop)

    # cycle means per path
    means = np.array([np.diff(integral(t, path, edges)) / np.diff(edges) for path in paths])

    patterns = np.array([path_pattern(means[:, cycle]) for cycle in range(count)]) - baseline
    return 0.5 * (edges[:-1] + edges[1:]), np.abs(patterns)


def decay_rate(times, envelope):
    times = np.asarray(times, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if times.shape != envelope.shape or times.ndim != 1:
        raise MeasurementError("times and envelope must be 1-D arrays of one length")
    if times.size < 5:
        raise MeasurementError(f"{times.size} envelope points, at least 5 needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(envelope))):
        raise MeasurementError("envelope holds a non-finite value")
    if np.any(envelope <= 0):
        raise MeasurementError("envelope is not positive")
    slope, _ = np.polyfit(times, np.log(envelope), 1)
    return -slope


def loop_gain(sigma_loop, sigma_rc):
    if not (math.isfinite(sigma_loop) and math.isfinite(sigma_rc)):
        raise MeasurementError("decay rate is not finite")
    if sigma_rc <= 0:
        raise MeasurementError(f"RC decay rate must be positive, got {sigma_rc}")
    return 1 - sigma_loop / sigma_rc
