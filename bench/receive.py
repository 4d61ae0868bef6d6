#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# receive.py  figures of the receive bench's tone pair
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from anser.environment import corner
from anser.receiver import analyse
from anser.waveform import MeasurementError

CYCLES = 300
IREF = 20e-6


def main():
    try:
        folder, freq, vdd = corner()
        figures = analyse(folder / "receive_0.txt", folder / "receive_180.txt", freq, vdd, CYCLES, IREF)
    except MeasurementError as error:
        print(f"receive: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
