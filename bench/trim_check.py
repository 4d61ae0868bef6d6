#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_check.py  trimmed code against its neighbours in circuit
# ---------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import blocks, ngspice, receiver, trim
from anser.environment import corner
from anser.waveform import MeasurementError

BENCH = ROOT / "bench" / "receive.sp"
IREF  = blocks.IREF
SIDES = {"below": -1, "code": 0, "above": 1}


def main():
    try:
        folder, _, _ = corner()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

        # Trim at the corner's process, 1.8 V and 27 C
        code, table, *_ = blocks.search(folder, header, netlist)

        # Chosen code and its neighbours
        codes = {side: code + step for side, step in SIDES.items() if code + step in blocks.CODES}
        for side in SIDES.keys() - codes.keys():
            print(f"trim_check: code {code} is an end code, so there is no gmrs_{side}", file=sys.stderr)

        # Whole receiver under the trim's own conditions, one ngspice run a code
        jobs = [(receiver.deck(BENCH, header, netlist, number, blocks.TRIM_CONDITIONS), folder / f"code{number}", "receiver")
                for number in codes.values()]
        with ProcessPoolExecutor(max_workers=len(jobs), max_tasks_per_child=1) as pool:
            cpu = dict(zip(codes, pool.map(ngspice.timed, jobs)))

        # The trim's conditions set the LO as well as the supply and temperature.
        gmrs = {}
        freq = blocks.TRIM_FLO_MHZ * 1e6
        for number in codes.values():
            run = folder / f"code{number}"
            figures = receiver.analyse(run / "receive_0.txt", run / "receive_180.txt", freq, blocks.TRIM_VDD,
                                       receiver.CYCLES, IREF)
            gmrs[number] = figures["gmrs"]
        margin = trim.nearest_margin(gmrs, code)
    except (KeyError, ValueError, OSError, MeasurementError, BrokenProcessPool) as error:
        print(f"trim_check: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for side, number in codes.items():
        print(f"gmrs_{side} = {gmrs[number]:.6g}")
    print(f"gmrs_trim = {table[code]:.6g}")
    print(f"trim_error_pct = {100 * (table[code] - gmrs[code]) / gmrs[code]:.6g}")
    print(f"nearest_margin = {margin:.6g}")
    for side in codes:
        print(f"{side}_cpu_s = {cpu[side]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
