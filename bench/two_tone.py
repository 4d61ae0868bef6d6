#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# two_tone.py  out-of-band IIP3 of the trimmed receiver
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from itertools import combinations
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import ngspice, parts, two_tone
from anser.environment import corner
from anser.waveform import MeasurementError

BENCH  = ROOT / "bench" / "two_tone.sp"
LEVELS = "-16,-10,-4"
JOBS   = 3
IREF   = parts.blocks.IREF
PILOT  = "pilot"


def label(level):
    text = f"{level:g}".replace("-", "m").replace(".", "p")
    return text if text.startswith("m") else f"p{text}"


def arguments():
    parser = argparse.ArgumentParser(description="two-tone IIP3 of the receiver at the sign-off corner")
    parser.add_argument("--levels", default=LEVELS, help="available dBm per tone, with commas between them")
    parser.add_argument("--reltol", type=float, default=None, help="in place of the deck's own")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args()
    args.levels = sorted({float(level) for level in args.levels.split(",")})
    if len(args.levels) < 2:
        parser.error("at least two levels are needed for a slope")
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    return args


def main():
    args = arguments()
    try:
        folder, freq, vdd = corner()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

        # Trimmed code, as rx finds it
        code, _, idac, _ = parts.trimmed(folder, header, netlist, vdd)

        # Highest level first, since it takes longest, and the pilot last
        runs = {label(level): level for level in reversed(args.levels)} | {PILOT: None}
        jobs = [(two_tone.deck(BENCH, header, netlist, code, level, args.reltol), folder / name, "two_tone")
                for name, level in runs.items()]
        with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
            cpu = dict(zip(runs, pool.map(ngspice.timed, jobs)))

        # Reference gain at the IM3 frequency
        pilot, gain = two_tone.reference(two_tone.read_run(folder / PILOT / "two_tone.txt"), freq, IREF)

        # Products at each level
        levels = {}
        for level in args.levels:
            run = two_tone.read_run(folder / label(level) / "two_tone.txt")
            figures, emf, product = two_tone.tones(run, freq, level, IREF)
            figures["iip3_dbm"] = two_tone.iip3_dbm(emf, product, gain)
            levels[level] = figures
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"idac_ma = {idac * 1e3:.6g}")
    for name, value in pilot.items():
        print(f"{PILOT}_{name} = {value:.6g}")
    print(f"{PILOT}_cpu_s = {cpu[PILOT]:.1f}")
    for level, figures in levels.items():
        for name, value in figures.items():
            print(f"{label(level)}_{name} = {value:.6g}")
        print(f"{label(level)}_cpu_s = {cpu[label(level)]:.1f}")

    # Slopes and the levels they allow
    slopes, pairs = {}, {}
    for low, high in combinations(args.levels, 2):
        name = f"{label(low)}_{label(high)}"
        slopes[name] = two_tone.slope((levels[low]["tone1_dbm"], levels[low]["im3_out_dbv"]),
                                      (levels[high]["tone1_dbm"], levels[high]["im3_out_dbv"]))
        pairs[name] = (low, high)
        print(f"slope_{name} = {slopes[name]:.6g}")
    usable = [name for name in two_tone.judged(slopes)
              if all(two_tone.usable(levels[level]) for level in pairs[name])]
    for name in usable:
        low, high = pairs[name]
        print(f"iip3_{name}_dbm = {(levels[low]['iip3_dbm'] + levels[high]['iip3_dbm']) / 2:.6g}")
    if not usable:
        print(f"two_tone: no pair of levels has an IM3 slope within {two_tone.SLOPE_TOLERANCE} of 3 dB/dB "
              "with its product clear of the image and settled", file=sys.stderr)
        return 1
    low, high = pairs[min(usable, key=lambda name: sum(levels[level]["iip3_dbm"] for level in pairs[name]))]
    print(f"iip3_dbm = {(levels[low]['iip3_dbm'] + levels[high]['iip3_dbm']) / 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
