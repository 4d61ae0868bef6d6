#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py  loop gain of the stability bench's record
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from anser import decay, harmonic
from anser.environment import corner
from anser.waveform import MeasurementError, read_table

PATHS = 8
QUIET = 20
RC_SPAN = 300e-9

# Kick timing, as set in bench/stability.sp
SETTLE = 100
KICK = 10e-9


def loop_gain(path, freq):
    names = [f"v(bb{k})" for k in range(PATHS)] + [f"v(rc{k})" for k in range(PATHS)]
    run = read_table(path, ["time", *names])
    period = 1 / freq
    t = run["time"]
    loop = [run[f"v(bb{k})"] for k in range(PATHS)]
    reference = [run[f"v(rc{k})"] for k in range(PATHS)]
    kick = SETTLE * period

    # The pattern left before the kick (offsets, self-mixing) is the baseline.
    baseline = harmonic.path_pattern([harmonic.mean(t, x, kick - 50 * period, kick) for x in loop])
    start = kick + KICK + QUIET * period
    times, envelope = decay.cycle_envelope(t, loop, freq, start, t[-1], baseline)
    sigma_loop = decay.decay_rate(times, envelope)

    times, envelope = decay.cycle_envelope(t, reference, freq, 0, RC_SPAN)
    sigma_rc = decay.decay_rate(times, envelope)
    return decay.loop_gain(sigma_loop, sigma_rc), sigma_loop, sigma_rc


def main():
    try:
        folder, freq, _ = corner()
        gain, sigma_loop, sigma_rc = loop_gain(folder / "stability.txt", freq)
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"loop_gain = {gain:.6g}")
    print(f"tau_loop_ns = {1e9 / sigma_loop:.6g}")
    print(f"rc_ns = {1e9 / sigma_rc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
