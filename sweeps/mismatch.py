#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py  spread of rx over its mismatch samples
# ---------------------------------------------------------------------------

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from anser import ngspice
from anser.waveform import MeasurementError

FIGURES = ["code", "cg_db", "s11_db", "gmrs", "zin_re_ohm", "zin_im_ohm", "power_mw"]
SAMPLE = re.compile(r"_sample_(\d+)$")


def samples(folder):
    """Figures of every sample run of rx under folder, by sample number."""
    found = {}
    for log in sorted(Path(folder).glob("spec/rx/*/command.log")):
        if match := SAMPLE.search(log.parent.name):
            text = log.read_text(errors="replace")
            try:
                found[int(match[1])] = ngspice.values(text, FIGURES)
            except MeasurementError as error:
                raise MeasurementError(f"{log}: {error}") from None
    return found


def spread(runs, expected):
    if len(runs) != expected or sorted(runs) != list(range(1, expected + 1)):
        raise MeasurementError(f"expected samples 1 to {expected}, found {len(runs)}: {sorted(runs)}")
    table = {}
    for name in FIGURES:
        values = [run[name] for run in runs.values()]
        table[name] = {"min": min(values), "max": max(values), "mean": statistics.fmean(values),
                       "stdev": statistics.stdev(values)}
    return table


def main():
    parser = argparse.ArgumentParser(description="spread of rx over its mismatch samples")
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args()
    try:
        table = spread(samples(args.folder), args.samples)
    except (MeasurementError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<12} {'min':>10} {'max':>10} {'mean':>10} {'stdev':>10}")
    for name, row in table.items():
        print(f"{name:<12} " + " ".join(f"{row[key]:>10.5g}" for key in ("min", "max", "mean", "stdev")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
