#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rx.py  trimmed receiver at one corner
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from anser import ngspice, trim
from anser.environment import corner
from anser.receiver import analyse
from anser.waveform import MeasurementError, read_table

CODES = range(16)
MID_CODE = 8
IREF = 20e-6
RS = 50.0
CYCLES = 300
TRIM_VDD = 1.8
TRIM_TEMP = 27
BBCM_VOLTS = 0.7

# ---------------------------------------------------------------------------
# Block runs of the DAC and the LNA
# ---------------------------------------------------------------------------
# The LNA is reached through rf_core's own ports, because a drawn core is one flat
# cell. Active switch 0 is on and every passive switch off, and the baseband nodes
# follow the gate as they do in the loop, so the drain sits one switch drop below it.
# The DAC output is held at the baseband level.

BLOCKS = """* rx block runs
.include "{header}"
{conditions}
.include "{netlist}"

Vdd   vdd  0 {{vdd}}
Iref  iref 0 {iref}
Vt0   trim0 0 0
Vt1   trim1 0 0
Vt2   trim2 0 0
Vt3   trim3 0 0
Vout  out  0 {bbcm}
Xdac  iref trim0 trim1 trim2 trim3 out vdd 0 bias_dac

Vg    g    0 0.6
{baseband}
Va0   lo_a0 0 {{vdd}}
{lo_off}
Xcore g bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7
+ lo_p0 lo_p1 lo_p2 lo_p3 lo_p4 lo_p5 lo_p6 lo_p7 0 s rf_core
Vs    s    0 0

.control
set wr_singlescale
set wr_vecnames
{codes}
dc vg 0.3 1.0 1m
let id = i(vs)
wrdata lna_{label}.txt id
.endc
.end
"""

BASEBAND = "\n".join(f"Vb{k}   bb{k}  g 0" for k in range(8))
LO_OFF = "\n".join([f"Va{k}   lo_a{k} 0 0" for k in range(1, 8)] + [f"Vp{k}   lo_p{k} 0 0" for k in range(8)])


def block_deck(header, netlist, label, conditions, codes, level):
    lines = []
    for code in codes:
        lines += [f"alter vt{bit} dc = {level * (code >> bit & 1)}" for bit in range(4)]
        lines += ["op", f"let idac{code} = i(vout)", f"print idac{code}"]
    return BLOCKS.format(header=header, netlist=netlist, label=label, conditions=conditions, iref=IREF,
                         bbcm=BBCM_VOLTS, baseband=BASEBAND, lo_off=LO_OFF, codes="\n".join(lines))


def gm_rs_by_code(folder, header, netlist, label, conditions, codes, level):
    output = ngspice.run(block_deck(header, netlist, label, conditions, codes, level), folder, f"blocks_{label}")
    currents = ngspice.values(output, [f"idac{code}" for code in codes])
    sweep = read_table(folder / f"lna_{label}.txt", ["v-sweep", "id"])
    gate, drain = sweep["v-sweep"], sweep["id"]
    gm = np.gradient(drain, gate)
    table = {}
    for code in codes:
        current = currents[f"idac{code}"]
        volts = trim.crossing(gate, drain, current)
        table[code] = float(np.interp(volts, gate, gm)) * RS
    return table, currents

# ---------------------------------------------------------------------------
# In-circuit runs
# ---------------------------------------------------------------------------


def receiver_deck(header, netlist, code):
    """The receive testbench at this code, with the corner's header after its own
    defaults, since the last .param wins."""
    bench = ROOT / "bench"
    text = (bench / "receive.sp").read_text()
    text = re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: f'.include "{(bench / match[1]).resolve()}"', text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    corner = f'.include "{netlist}"\n.include "{header}"\n.param code = {code}\n'
    if ".control" not in text:
        raise MeasurementError("bench/receive.sp has no control section")
    return text.replace(".control", corner + ".control", 1) + ".end\n"


def main():
    try:
        folder, freq, vdd = corner()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

        # Trim at the corner's process, 1.8 V and 27 C
        nominal = f".temp {TRIM_TEMP}\n.param vdd = {TRIM_VDD}"
        table, currents = gm_rs_by_code(folder, header, netlist, "trim", nominal, CODES, TRIM_VDD)
        code = trim.nearest_code(table)

        # Spread before trim, at the corner itself
        untrimmed, _ = gm_rs_by_code(folder, header, netlist, "corner", "", [MID_CODE], vdd)

        ngspice.run(receiver_deck(header, netlist, code), folder, "receiver")
        figures = analyse(folder / "receive_0.txt", folder / "receive_180.txt", freq, vdd, CYCLES, IREF)
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for name in ("cg_db", "s11_db", "zin_phase_deg", "gmrs"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"gmrs_untrimmed = {untrimmed[MID_CODE]:.6g}")
    print(f"power_mw = {figures['power_mw']:.6g}")
    print(f"gmrs_block = {table[code]:.6g}")
    print(f"idac_trim_ma = {currents[f'idac{code}'] * 1e3:.6g}")
    for name in ("zin_re_ohm", "zin_im_ohm", "ilna_ma", "idac_ma", "current_error_pct", "cg_drift_db", "s11_drift_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
