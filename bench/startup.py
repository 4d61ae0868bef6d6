#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py  settling time of the startup bench's ramp
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from anser import startup
from anser.environment import corner
from anser.waveform import MeasurementError, read_table

CYCLES = 300
IREF = 20e-6
RAMP = 0.6e-6


def main():
    try:
        folder, freq, vdd = corner()
        settled = read_table(folder / "startup_settled.txt", ["time", "v(xdut.rf)", "i(vlna)", "i(vdd)"])
        ramp = read_table(folder / "startup_ramp.txt", ["time", "v(xdut.rf)", "v(vdd)"])
        final = startup.final_gate(settled, freq, CYCLES, IREF)
        settle = startup.settling_time(ramp, final, vdd, freq)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"gate_final_v = {final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
