#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rx.py  trimmed receiver at one corner
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import blocks, ngspice, receiver
from anser.environment import corner
from anser.waveform import MeasurementError

MID_CODE = 8
IREF = blocks.IREF


def main():
    try:
        folder, freq, vdd = corner()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

        # Trim at the corner's process, 1.8 V and 27 C
        code, table, currents, scale = blocks.search(folder, header, netlist)

        # Spread before trim, at the corner itself, on the trim's scale
        cells = f'.include "{netlist}"'
        spread = blocks.sweep(folder, "corner", f'.include "{header}"', cells, [MID_CODE], vdd)
        untrimmed = blocks.gm_rs_by_code(*spread, [MID_CODE])[MID_CODE] * scale

        ngspice.run(receiver.deck(ROOT / "bench" / "receive.sp", header, netlist, code), folder, "receiver")
        figures = receiver.analyse(folder / "receive_0.txt", folder / "receive_180.txt", freq, vdd, receiver.CYCLES, IREF)
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for name in ("cg_db", "s11_db", "zin_phase_deg", "gmrs"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"gmrs_untrimmed = {untrimmed:.6g}")
    for name in ("power_mw", "power_core_mw", "power_lo_mw"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"gmrs_trim = {table[code]:.6g}")
    print(f"trim_scale = {scale:.6g}")
    print(f"idac_trim_ma = {currents[f'idac{code}'] * 1e3:.6g}")
    for name in ("zin_re_ohm", "zin_im_ohm", "ilna_ma", "idac_ma", "current_error_pct", "cg_drift_db", "s11_drift_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
