# ---------------------------------------------------------------------------
# blocks.py  block runs of the DAC and the LNA for the trim
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from anser import ngspice, receiver, trim
from anser.waveform import read_table

PATHS = 8
IREF = 20e-6
RS = 50.0
BBCM_VOLTS = 0.7
CODES = range(16)
TRIM_VDD = 1.8
TRIM_TEMP = 27
TRIM_FLO_MHZ = 403.5
TRIM_CONDITIONS = f".temp {TRIM_TEMP}\n.param vdd = {TRIM_VDD}\n.param flo_mhz = {TRIM_FLO_MHZ}"
CALIBRATION_CYCLES = 150
RECEIVE = Path(__file__).resolve().parents[1] / "bench" / "receive.sp"


def core(name, rf, bb, source, active=(0,), passive=()):
    """rf_core by its ports, with the LO lines of the listed paths high (node lo)
    and the rest low (node zero). bb is one node for every path or a list of eight."""
    nodes = bb if isinstance(bb, list) else [bb] * PATHS
    lo_a = ["lo" if path in active else "zero" for path in range(PATHS)]
    lo_p = ["lo" if path in passive else "zero" for path in range(PATHS)]
    return f"X{name} {rf} {' '.join(nodes)}\n+ {' '.join(lo_a)}\n+ {' '.join(lo_p)} 0 {source} rf_core\n"


# The LNA is reached through rf_core's own ports, because a drawn core is one flat
# cell. Active switch 0 is on and every passive switch off, and the baseband nodes
# are the gate's node, as they sit in the loop, so the drain is one switch drop
# below the gate. The DAC output is held at the baseband level.
SWEEP = """* trim search, DAC codes and LNA sweep
{header}
{conditions}
{netlist}

Vdd   vdd  0 {{vdd}}
Vlo   lo   0 {{vdd}}
Vzero zero 0 0
Iref  iref 0 {iref}
Vt0   trim0 0 0
Vt1   trim1 0 0
Vt2   trim2 0 0
Vt3   trim3 0 0
Vout  out  0 {bbcm}
Xdac  iref trim0 trim1 trim2 trim3 out vdd 0 bias_dac

Vg    g    0 0.6
Vlna  s    0 0
{core}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{codes}
dc vg 0.3 1.0 1m
let id = i(vlna)
wrdata {table} id
.endc
.end
"""


def code_steps(codes, level):
    lines = []
    for code in codes:
        lines += [f"alter vt{bit} dc = {level * (code >> bit & 1)}" for bit in range(4)]
        lines += ["op", f"let idac{code} = i(vout)", f"print idac{code}"]
    return "\n".join(lines)


def sweep(folder, name, header, netlist, codes, level, conditions=""):
    """DAC current at each code, and the LNA current against its gate."""
    deck = SWEEP.format(header=header, conditions=conditions, netlist=netlist, iref=IREF, bbcm=BBCM_VOLTS,
                        core=core("core", "g", "g", "s"), codes=code_steps(codes, level), table=f"{name}.txt")
    output = ngspice.run(deck, folder, name)
    currents = ngspice.values(output, [f"idac{code}" for code in codes])
    table = read_table(folder / f"{name}.txt", ["v-sweep", "id"])
    return currents, table["v-sweep"], table["id"]


def gm_rs_by_code(currents, gate, drain, codes):
    """gm*Rs of the LNA at the DAC current of each code."""
    slope = np.gradient(drain, gate)
    return {code: float(np.interp(trim.crossing(gate, drain, currents[f"idac{code}"]), gate, slope)) * RS
            for code in codes}


def search(folder, header, netlist):
    """The trim at header's process under the trim's supply, temperature and LO:
    the code whose gm*Rs is nearest 1, the gm*Rs table by code, the DAC currents
    and the table's scale on the block figures.

    The block sweep reads gm*Rs high, because its baseband rises with the gate,
    while in the loop the baseband swings against the gate at the LO and the
    drain conductance subtracts. One short run of the whole receiver at the
    sweep's choice scales the whole table to the in-circuit figure."""
    currents, gate, drain = sweep(folder, "trim", f'.include "{header}"', f'.include "{netlist}"', CODES, TRIM_VDD,
                                  TRIM_CONDITIONS)
    block = gm_rs_by_code(currents, gate, drain, CODES)
    first = trim.nearest_code(block)

    # In-circuit gm*Rs at the sweep's choice
    calibration = Path(folder) / "calibration"
    calibration.mkdir(exist_ok=True)
    conditions = f"{TRIM_CONDITIONS}\n.param cycles = {CALIBRATION_CYCLES}"
    ngspice.run(receiver.deck(RECEIVE, header, netlist, first, conditions), calibration, "receiver")
    circuit = receiver.gm_rs(calibration / "receive_0.txt", calibration / "receive_180.txt", TRIM_FLO_MHZ * 1e6,
                             CALIBRATION_CYCLES, IREF)

    scale = circuit / block[first]
    table = {code: value * scale for code, value in block.items()}
    return trim.nearest_code(table), table, currents, scale
