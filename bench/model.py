#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  baseband model against the transistors at one corner
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import model, ngspice, parts, receiver
from anser.environment import corner
from anser.waveform import MeasurementError

OSDI = ROOT / "build" / "model" / "anser_bb.osdi"


def main():
    try:
        folder, freq, vdd = corner()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner_header, cells = f'.include "{header}"', f'.include "{netlist}"'

        # Trimmed code and its operating point, as rx finds them
        code, _, idac, bias = parts.trimmed(folder, header, netlist, vdd)

        # Parameters from the block runs, then the model
        found = parts.measure(folder, corner_header, cells, vdd, temp, code, idac, bias, freq)
        values = model.card(found, freq)
        figures = model.run(folder, values, temp, OSDI)

        # Transistors at the same code
        ngspice.run(receiver.deck(ROOT / "bench" / "receive.sp", header, netlist, code), folder, "receiver")
        circuit = receiver.analyse(folder / "receive_0.txt", folder / "receive_180.txt", freq, vdd, receiver.CYCLES,
                                   parts.blocks.IREF)
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"nf_db = {figures['nf_db']:.6g}")
    print(f"cg_error_db = {abs(figures['cg_db'] - circuit['cg_db']):.6g}")
    print(f"iip3_oob_dbm = {figures['iip3_oob_dbm']:.6g}")
    print(f"nf_current_db = {figures['nf_current_db']:.6g}")
    for name in ("cg_db", "s11_db", "gain_db", "zin_re_ohm", "zin_im_ohm"):
        print(f"model_{name} = {figures[name]:.6g}")
    for name in ("cg_db", "s11_db", "zin_re_ohm", "zin_im_ohm", "cg_drift_db"):
        print(f"circuit_{name} = {circuit[name]:.6g}")
    for name in ("gm_ms", "gm_dc_ms", "gm3", "gamma", "r_passive", "r_window", "passive_excess", "r_load", "c_load_pf",
                 "c_pin_pf", "c_block_pf", "c_gate_pf", "c_side_pf", "bias_v", "idac_ma"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
