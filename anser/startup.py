# ---------------------------------------------------------------------------
# startup.py  final gate and settling time of a supply ramp
# ---------------------------------------------------------------------------

import numpy as np

from anser import harmonic
from anser.waveform import MeasurementError

WINDOW = 50
BAND = 0.02
SETTLED_DRIFT = 0.002
CURRENT_TOLERANCE = 0.01
SUPPLY_MARK = 0.9
GATE = "v(xdut.rf)"


def final_gate(run, freq, cycles, iref):
    """Mean gate over the last WINDOW cycles of a run from the self-biased state,
    which must have settled: the gate within 0.2 % between the last two windows
    and the LNA current within 1 % of the DAC's."""
    period = 1 / freq
    t = run["time"]
    last, before = (cycles - WINDOW) * period, (cycles - 2 * WINDOW) * period
    if t[-1] < cycles * period * (1 - 1e-6):
        raise MeasurementError(f"settled run ends at {t[-1]:.4g} s, before {cycles} LO cycles")
    gate = harmonic.mean(t, run[GATE], last, last + WINDOW * period)
    earlier = harmonic.mean(t, run[GATE], before, last)
    if not abs(gate - earlier) <= SETTLED_DRIFT * abs(gate):
        raise MeasurementError(f"gate moved from {earlier:.5g} to {gate:.5g} V in the settled run: not settled")
    i_lna = harmonic.mean(t, run["i(vlna)"], last, last + WINDOW * period)
    i_dac = -harmonic.mean(t, run["i(vdd)"], last, last + WINDOW * period) - iref
    if not abs(i_lna - i_dac) <= CURRENT_TOLERANCE * i_dac:
        raise MeasurementError(f"LNA current {i_lna * 1e3:.4f} mA against the DAC's {i_dac * 1e3:.4f} mA: not settled")
    return gate


def cycle_means(t, x, freq):
    """Mean of x over each whole LO cycle of the record, placed at the cycle's end."""
    period = 1 / freq
    ends = t[0] + period * np.arange(1, int((t[-1] - t[0]) * freq * (1 + 1e-9)) + 1)
    if ends.size < 2:
        raise MeasurementError("the record holds fewer than two LO cycles")
    sums = harmonic.integral(t, x, np.concatenate(([t[0]], ends)))
    return ends, np.diff(sums) / period


def supply_mark(run, vdd):
    """Time at which the supply first reaches 90 % of vdd."""
    t, supply = run["time"], run["v(vdd)"]
    above = np.nonzero(supply >= SUPPLY_MARK * vdd)[0]
    if above.size == 0:
        raise MeasurementError(f"the supply never reached {SUPPLY_MARK:.0%} of {vdd} V")
    mark = above[0]
    if mark == 0:
        raise MeasurementError("the supply starts above its 90 % point: no ramp")
    return np.interp(SUPPLY_MARK * vdd, supply[mark - 1:mark + 1], t[mark - 1:mark + 1])


def settling_time(run, final, vdd, freq):
    """Time from the supply's 90 % point until the gate, averaged over each LO
    cycle, stays within 2 % of final. A gate still outside the band in the last
    cycle reads as the whole record after the 90 % point, so a short run can
    never pass for a settled one."""
    t = run["time"]
    t90 = supply_mark(run, vdd)

    ends, gate = cycle_means(t, run[GATE], freq)
    deviation = np.abs(gate - final)
    band = BAND * abs(final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        raise MeasurementError("the gate never left the band: the ramp did not start from zero")
    last = outside[-1]
    if last == ends.size - 1:
        return t[-1] - t90

    # interpolate the last exit from the band
    before, after = deviation[last], deviation[last + 1]
    leave = ends[last] + (before - band) / (before - after) * (ends[last + 1] - ends[last])
    return max(leave - t90, 0.0)
