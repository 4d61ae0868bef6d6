# ---------------------------------------------------------------------------
# harmonic.py  averages and first harmonics of sampled signals
# ---------------------------------------------------------------------------

import math

import numpy as np

from anser.waveform import MeasurementError

PATHS = 8


def _signal(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise MeasurementError("scale and signal must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("signal holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("scale is not strictly increasing")
    return t, x


# ngspice prints times to ten digits, so a window may overrun the record by a rounding.
ROUNDING = 1e-6


def _check_window(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window [{start}, {stop}] is empty")
    slack = ROUNDING * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(f"window [{start}, {stop}] is outside the record [{t[0]}, {t[-1]}]")


def _window(t, x, start, stop):
    _check_window(t, start, stop)
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    edges = np.interp([start, stop], t, x)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((edges[:1], x[inside], edges[1:]))
    return times, values


def integral(t, x, points):
    """Integral of the piecewise-linear x from t[0] to each of points."""
    t, x = _signal(t, x)
    points = np.asarray(points, dtype=float)
    if np.any(points < t[0]) or np.any(points > t[-1]):
        raise MeasurementError("integration point outside the record")

    step = np.diff(t)
    slope = np.diff(x) / step
    running = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * step)))
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    offset = points - t[index]
    return running[index] + x[index] * offset + 0.5 * slope[index] * offset**2


def mean(t, x, start, stop):
    t, x = _signal(t, x)
    _check_window(t, start, stop)
    start, stop = max(start, t[0]), min(stop, t[-1])
    lower, upper = integral(t, x, [start, stop])
    return (upper - lower) / (stop - start)


def _segment_weights(theta):
    """Weights of the two ends of a linear segment in its integral against
    exp(-j theta u), u from 0 to 1."""
    a = -1j * theta
    small = np.abs(theta) < 1e-3
    safe = np.where(small, 1.0, a)
    growth = np.exp(safe)
    total = np.where(small, 1 + a / 2 + a**2 / 6 + a**3 / 24, (growth - 1) / safe)
    end = np.where(small, 0.5 + a / 3 + a**2 / 8 + a**3 / 30, (growth * (safe - 1) + 1) / safe**2)
    return total - end, end


def phasor(t, x, freq, start, cycles):
    t, x = _signal(t, x)
    if not (math.isfinite(freq) and freq > 0) or not cycles > 0:
        raise MeasurementError("frequency and cycle count must be positive")
    length = cycles / freq
    times, values = _window(t, x, start, start + length)

    # Each linear segment is integrated in closed form. Phases are taken
    # from the window start to keep them small over long records.
    omega = 2 * math.pi * freq
    step = np.diff(times)
    phase = np.exp(-1j * omega * (times[:-1] - start))
    first, second = _segment_weights(omega * step)
    total = np.sum(step * phase * (values[:-1] * first + values[1:] * second))
    return 2 / length * np.exp(-1j * omega * start) * total


def path_pattern(values):
    values = np.asarray(values)
    if values.shape != (PATHS,):
        raise MeasurementError(f"path pattern needs {PATHS} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("path value is not finite")
    rotation = np.exp(-2j * math.pi * np.arange(PATHS) / PATHS)
    return 2 / PATHS * np.sum(values * rotation)
