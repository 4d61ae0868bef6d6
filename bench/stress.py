#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stress.py  device stress figures of the stress bench's record
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from anser import stress
from anser.environment import corner
from anser.waveform import MeasurementError, read_table

# As set in bench/stress.sp
CYCLES = 24


def main():
    try:
        folder, freq, vdd = corner()
        names = stress.columns(stress.receiver_devices(), stress.switch_gates() + stress.buffer_outputs())
        record = read_table(folder / "stress.txt", ["time", *names])
        figures = stress.analyse(record, freq, CYCLES, vdd)
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    worst, junction = figures["worst"], figures["junction"]
    print(f"margin_v = {figures['margin_v']:.6g}")
    print(f"worst_v = {worst.volts:.6g}")
    print(f"worst_device = {worst.device}")
    print(f"worst_pair = {worst.pair}")
    for pair, peak in figures["pairs"].items():
        if peak is not None:
            print(f"v{pair}_max_v = {peak.volts:.6g}")
    for role, peak in figures["groups"].items():
        print(f"{role}_max_v = {peak.volts:.6g}")
        print(f"{role}_worst = {peak.device} {peak.pair}")
    print(f"junction_forward_v = {junction.volts:.6g}")
    print(f"junction_device = {junction.device}")
    for name in ("gate_peak_v", "gate_low_v", "gate_low_high_v", "gate_low_drift_v"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
