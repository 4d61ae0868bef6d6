# ---------------------------------------------------------------------------
# parts.py  block runs that give the baseband model's parameters
# ---------------------------------------------------------------------------

import math

import numpy as np

from anser import blocks, harmonic, ngspice, trim
from anser.blocks import core
from anser.noise import BOLTZMANN
from anser.waveform import MeasurementError, read_table

CODES      = range(16)
TRIM_VDD   = 1.8
TRIM_TEMP  = 27
PATHS      = 8
FIF        = 100e3
RL_NOMINAL = 179.0

# switch window run: DC step across the switch, LO edge of the benches, cycles,
# and the largest change of the gate's low level over the last cycle
WINDOW_STEP   = 0.01
WINDOW_EDGE   = 50e-12
WINDOW_CYCLES = 6
WINDOW_SKIP   = 2
WINDOW_SETTLE = 3e-3

# gate swing of the cubic fit, and its polynomial order
CUBIC_SPAN  = 0.06
CUBIC_ORDER = 5

# ---------------------------------------------------------------------------
# Trim and operating point
# ---------------------------------------------------------------------------


def trimmed(folder, trim_header, corner_header, cells, vdd, trim_conditions=""):
    """Code nearest gm*Rs = 1 from the block runs at the trim conditions, and the
    DAC current and gate level at that code at the corner."""
    currents, gate, drain = blocks.sweep(folder, "trim", trim_header, cells, CODES, TRIM_VDD, trim_conditions)
    table = blocks.gm_rs_by_code(currents, gate, drain, CODES)
    code = trim.nearest_code(table)
    currents, gate, drain = blocks.sweep(folder, "corner", corner_header, cells, [code], vdd)
    idac = currents[f"idac{code}"]
    return code, table, idac, trim.crossing(gate, drain, idac)

# ---------------------------------------------------------------------------
# Block deck
# ---------------------------------------------------------------------------
# The LNA is reached through rf_core's ports: lo_a0 high and every other LO line
# low, so its drain feeds bb0 through one active switch. The baseband nodes sit at
# the gate's level, as they do in the loop, and the current is read at vss_lna.

DECK = """* model parameters, block runs at the operating point
{header}
{netlist}
.option sparse

Vdd   vdd  0 {{vdd}}
Vlo   lo   0 {{vdd}}
Vzero zero 0 0

* LNA at its current, drain held by the baseband node
Vg    g    0 dc {bias} ac 1
Vbb   bb   0 {bias}
Vlna  s    0 0
Hlna  nlna 0 Vlna 1
{lna}
* Passive switch of bb0 on, lo_p4 high
Vpr   prf  0 {bias}
Vpd   pdrv 0 dc {bias} ac 1
Vpb   pdrv pbb0 0
Hpas  npas 0 Vpb 1
Vpo   pbb  0 {bias}
{passive}

* Two active switches in series through y, LNA off with its source at the gate level
Var   arf  0 {bias}
Vad   abb0 0 dc {bias} ac 1
Vab   abb1 adrv 0
Vao   adrv 0 {bias}
Hact  nact 0 Vab 1
{active}

* Baseband load of bb0 in the signal's pattern, bb4 in antiphase
* The six other paths, bb4 and bbcm are held by sources, so the noise read at bb0 is its own R_L alone.
Vcm   lcm  0 {bbcm}
Vld   ldrv 0 dc {bias} ac 1
Vlb   ldrv lbb0 0
Hload nload 0 Vlb 1
Vld4  lbb4 0 dc {bias} ac 1 180
Vlo6  lbb  0 {bias}
Xload lbb0 lbb lbb lbb lbb4 lbb lbb lbb lcm 0 bb_load

* DAC at the code into bbcm
Iref  iref 0 {iref}
Vt0   trim0 0 {trim0}
Vt1   trim1 0 {trim1}
Vt2   trim2 0 {trim2}
Vt3   trim3 0 {trim3}
Vdo   dout 0 dc {bbcm} ac 1
Vdi   dcm  dout 0
Hdac  ndac 0 Vdi 1
Xdac  iref trim0 trim1 trim2 trim3 dcm vdd 0 bias_dac

* Port: pin through the series capacitor, gate side biased through its own resistor
Vpin  pin  0 dc 0 ac 1
Vqb   qbias 0 {bias}
Vqbb  qbb  0 {bias}
Xblk  pin qrf qbias 0 dc_block
{port}

* Gate side alone
Vgs   gdrv 0 dc {bias} ac 1
Vgb   gbb  0 {bias}
{gate}

* Series capacitor as a two-port, driven from the pin and from the core side
Vbp   bpin  0 dc 0 ac 1
Vbr   brf   0 {bias}
Vbc   cbias 0 {bias}
Xcap1 bpin brf cbias 0 dc_block
Vbp2  bpin2 0 0
Vbr2  brf2  0 dc {bias} ac 1
Xcap2 bpin2 brf2 cbias 0 dc_block

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ilna = i(vlna)
let idac = i(vdi)
print ilna idac

ac lin 1 {flo} {flo}
let gm_re = real(i(vlna))
let gm_im = imag(i(vlna))
let port_re = real(-i(vpin))
let port_im = imag(-i(vpin))
let gate_im = imag(-i(vgs))
let pin_im = imag(-i(vbp))
let across_im = imag(i(vbr))
let side_im = imag(-i(vbr2))
print gm_re gm_im port_re port_im gate_im pin_im across_im side_im

ac lin 1 {fif} {fif}
let passive_re = real(i(vpb))
let active_re = real(i(vab))
let load_re = real(i(vlb))
let load_im = imag(i(vlb))
print passive_re active_re load_re load_im

noise v(nlna) vg lin 1 {flo} {flo}
let lna_density = onoise_spectrum^2
print lna_density
noise v(npas) vpd lin 1 {fif} {fif}
let passive_density = onoise_spectrum^2
print passive_density
noise v(nact) vad lin 1 {fif} {fif}
let active_density = onoise_spectrum^2
print active_density
noise v(nload) vld lin 1 {fif} {fif}
let load_density = onoise_spectrum^2
print load_density
noise v(ndac) vdo lin 1 {fif} {fif}
let dac_density = onoise_spectrum^2
print dac_density

dc vg {low} {high} 1m
let id = i(vlna)
wrdata lna_sweep.txt id
.endc
.end
"""

NAMES = ["ilna", "idac", "gm_re", "gm_im", "port_re", "port_im", "gate_im", "pin_im", "across_im", "side_im",
         "passive_re", "active_re", "load_re", "load_im", "lna_density", "passive_density", "active_density",
         "load_density", "dac_density"]


def cubic(gate, drain, bias, span=CUBIC_SPAN, order=CUBIC_ORDER):
    """gm and gm3 (the v^1 and v^3 coefficients of the drain current) from a fit
    over bias +- span."""
    gate, drain = np.asarray(gate, dtype=float), np.asarray(drain, dtype=float)
    inside = np.abs(gate - bias) <= span * (1 + 1e-9)
    if inside.sum() < 4 * order or gate[inside].min() > bias - 0.9 * span or gate[inside].max() < bias + 0.9 * span:
        raise MeasurementError(f"the LNA sweep does not cover {bias:.3f} V +- {span * 1e3:.0f} mV")
    if not np.all(np.isfinite(drain[inside])):
        raise MeasurementError("the LNA sweep holds a non-finite current")
    coefficients = np.polynomial.polynomial.polyfit(gate[inside] - bias, drain[inside], order)
    return float(coefficients[1]), float(coefficients[3])


def measure(folder, header, netlist, vdd, temp, code, idac, bias, flo, iref=blocks.IREF):
    """Parameters of the model at the corner's operating point: the LNA's gm, gm3
    and drain noise, the passive switch static and over its window, the load, the
    DAC's noise and the port's capacitances."""
    bbcm = bias + idac * RL_NOMINAL / PATHS  # one path's share of I_dac above the baseband
    bits = {f"trim{bit}": vdd * (code >> bit & 1) for bit in range(4)}
    deck = DECK.format(header=header, netlist=netlist, bias=f"{bias:.5f}", bbcm=f"{bbcm:.5f}", iref=iref, flo=flo,
                       fif=FIF, low=f"{bias - 2 * CUBIC_SPAN:.4f}", high=f"{bias + 2 * CUBIC_SPAN:.4f}",
                       lna=core("lna", "g", "bb", "s"),
                       passive=core("pas", "prf", ["pbb0"] + ["pbb"] * 7, "0", active=(), passive=(4,)),
                       active=core("act", "arf", ["abb0", "abb1"] + ["abb0"] * 6, "arf", active=(0, 1)),
                       port=core("port", "qrf", "qbb", "0"), gate=core("gate", "gdrv", "gbb", "0"), **bits)
    found = ngspice.values(ngspice.run(deck, folder, "parts"), NAMES)
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    sweep = read_table(folder / "lna_sweep.txt", ["v-sweep", "id"])
    figures = parameters(found, sweep["v-sweep"], sweep["id"], idac, bias, temp, flo)
    return figures | dict(r_window=window_resistance(folder, header, netlist, bias, bbcm, flo))


def parameters(found, gate, drain, idac, bias, temp, flo):
    """Figures of the block runs from the printed values and the LNA sweep."""
    if not abs(found["ilna"] - idac) <= 0.01 * idac:
        raise MeasurementError(f"LNA current {found['ilna']:.4g} A is not the DAC's {idac:.4g} A")
    for name in ("gm_re", "passive_re", "active_re", "load_re", "across_im"):
        if not found[name] > 0:
            raise MeasurementError(f"{name} = {found[name]:.4g} has the wrong sign; see parts.log")
    kelvin = temp + 273.15
    heat = 4 * BOLTZMANN * kelvin
    omega_lo, omega_if = 2 * math.pi * flo, 2 * math.pi * FIF
    gm_dc, gm3 = cubic(gate, drain, bias)
    c_block = found["across_im"] / omega_lo
    return dict(
        idac_ma=found["idac"] * 1e3, bias_v=bias, kelvin=kelvin,
        gm_ms=found["gm_re"] * 1e3, gm_phase_deg=math.degrees(math.atan2(found["gm_im"], found["gm_re"])),
        gm_dc_ms=gm_dc * 1e3, gm3=gm3,
        lna_density=found["lna_density"], gamma=found["lna_density"] / (heat * found["gm_re"]),
        r_passive=1 / found["passive_re"], passive_density=found["passive_density"],
        passive_excess=found["passive_density"] / (heat * found["passive_re"]),
        r_active=1 / (2 * found["active_re"]), active_excess=found["active_density"] / (heat * found["active_re"]),
        r_load=1 / found["load_re"], c_load_pf=found["load_im"] / omega_if * 1e12, load_density=found["load_density"],
        load_excess=found["load_density"] / (heat * found["load_re"]),
        c_port_pf=found["port_im"] / omega_lo * 1e12, c_gate_pf=found["gate_im"] / omega_lo * 1e12,
        c_block_pf=c_block * 1e12, c_pin_pf=(found["pin_im"] / omega_lo - c_block) * 1e12,
        c_side_pf=(found["side_im"] / omega_lo - c_block) * 1e12,
        dac_density=found["dac_density"],
    )

# ---------------------------------------------------------------------------
# Passive switch over its LO window
# ---------------------------------------------------------------------------
# The static on-resistance misses the edges of the real window. One LO buffer,
# fed like the benches' clock, drives through its LO lines the passive switch of
# bb0 and the active switch 4 of its own phase. The switch carries a small DC step
# in each sense, in two copies, so that charge fed through from the gate cancels.
# Each copy has the opposite phase's buffer as well, with its lines and gates in
# a core of its own at the bias, and each of the pair refreshes the other.
#
# The clocks start low, so that the operating point leaves each gate at the
# refresh level with its driver low, the state it returns to in every cycle.
# Started high, the gates would begin from the keeper's level and take ten or
# more cycles to settle.

WINDOW_DECK = """* passive switch over the LO window
{header}
{netlist}

Vdd   vdd     0 {{vdd}}
Vzero zero    0 0
Vref  ref     0 {bbcm}
Vbias bias    0 {bias}
Vclk  clk      0 pulse(0 {{vdd}} 0 {edge} {edge} {width} {period})
Vopp  clk_opp  0 pulse(0 {{vdd}} {half} {edge} {edge} {width} {period})
Vpre  clk_pre  0 pulse(0 {{vdd}} {before} {edge} {edge} {width} {period})
Vpro  clk_pro  0 pulse(0 {{vdd}} {before_opp} {edge} {edge} {width} {period})
Rclk  clk      in      100
Ropp  clk_opp  in_opp  100
Rpre  clk_pre  in_pre  100
Rpro  clk_pro  in_pro  100

* phase 4 of each copy, phase 0 half a period later, and phases 3 and 7, whose
* off nodes open the windows of phases 4 and 0
Xbufp  in     drv_ap  drv_pp  rfsh_p  ref prev_p  off_p  vdd 0 lo_buffer
Xbufn  in     drv_an  drv_pn  rfsh_n  ref prev_n  off_n  vdd 0 lo_buffer
Xoppp  in_opp drv_aop drv_pop rfsh_op ref prev_op off_op vdd 0 lo_buffer
Xoppn  in_opp drv_aon drv_pon rfsh_on ref prev_on off_on vdd 0 lo_buffer
Xprep  in_pre drv_aep drv_pep rfsh_ep ref vdd     off_ep vdd 0 lo_buffer
Xpren  in_pre drv_aen drv_pen rfsh_en ref vdd     off_en vdd 0 lo_buffer
Xprop  in_pro drv_aqp drv_pqp rfsh_qp ref vdd     off_qp vdd 0 lo_buffer
Xpron  in_pro drv_aqn drv_pqn rfsh_qn ref vdd     off_qn vdd 0 lo_buffer
Xlpp   drv_pp  lo_pp  0 lo_line length=100
Xlap   drv_ap  lo_ap  0 lo_line length=100
Xlpn   drv_pn  lo_pn  0 lo_line length=100
Xlan   drv_an  lo_an  0 lo_line length=100
Xlpop  drv_pop lo_pop 0 lo_line length=100
Xlaop  drv_aop lo_aop 0 lo_line length=100
Xlpon  drv_pon lo_pon 0 lo_line length=100
Xlaon  drv_aon lo_aon 0 lo_line length=100
Xlrpp  drv_pop rfsh_p  0 lo_line length=50
Xlrpn  drv_pon rfsh_n  0 lo_line length=50
Xlrop  drv_pp  rfsh_op 0 lo_line length=50
Xlron  drv_pn  rfsh_on 0 lo_line length=50
Xlfp   off_ep  prev_p  0 lo_line length=120
Xlfn   off_en  prev_n  0 lo_line length=120
Xlfop  off_qp  prev_op 0 lo_line length=120
Xlfon  off_qn  prev_on 0 lo_line length=120

* Phases 3 and 7 refresh each other and drive lumped gates: line, strap and
* switch, about 0.28 pF.
Xlpep  drv_pep lo_pep 0 lo_line length=100
Xlpen  drv_pen lo_pen 0 lo_line length=100
Xlpqp  drv_pqp lo_pqp 0 lo_line length=100
Xlpqn  drv_pqn lo_pqn 0 lo_line length=100
Xlrep  drv_pqp rfsh_ep 0 lo_line length=50
Xlren  drv_pqn rfsh_en 0 lo_line length=50
Xlrqp  drv_pep rfsh_qp 0 lo_line length=50
Xlrqn  drv_pen rfsh_qn 0 lo_line length=50
Cgep   lo_pep 0 0.28p
Cgen   lo_pen 0 0.28p
Cgqp   lo_pqp 0 0.28p
Cgqn   lo_pqn 0 0.28p

Vrp   rfp  0 {high}
Vbp   bbp  0 {bias}
Vsp   bbp  bbp0 0
{plus}
Vrn   rfn  0 {low}
Vbn   bbn  0 {bias}
Vsn   bbn  bbn0 0
{minus}
{plus_opposite}
{minus_opposite}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 5p
wrdata window.txt i(vsp) i(vsn) v(lo_pp) v(lo_pn)
.endc
.end
"""


def _window_core(name, rf, bb0, bb, lo_a, lo_p, phase=4):
    lines = ["zero"] * PATHS
    active = lines[:phase] + [lo_a] + lines[phase + 1:]
    passive = lines[:phase] + [lo_p] + lines[phase + 1:]
    return (f"X{name} {rf} {bb0} {' '.join([bb] * (PATHS - 1))}\n+ {' '.join(active)}\n"
            f"+ {' '.join(passive)} 0 0 rf_core\n")


def window_resistance(folder, header, netlist, bias, bbcm, flo, paths=PATHS):
    """R_sw that gives the switch's mean conductance over the LO period, with a
    window of 1/paths: 1 / (paths * <g>). The gates are refreshed to bbcm."""
    period = 1 / flo
    deck = WINDOW_DECK.format(header=header, netlist=netlist, bias=f"{bias:.5f}", bbcm=f"{bbcm:.5f}",
                              high=f"{bias + WINDOW_STEP:.5f}", low=f"{bias - WINDOW_STEP:.5f}", edge=WINDOW_EDGE,
                              period=period, half=period / 2, width=period / paths - WINDOW_EDGE,
                              before=period - period / paths, before_opp=period / 2 - period / paths,
                              stop=WINDOW_CYCLES * period,
                              plus=_window_core("plus", "rfp", "bbp0", "bbp", "lo_ap", "lo_pp"),
                              minus=_window_core("minus", "rfn", "bbn0", "bbn", "lo_an", "lo_pn"),
                              plus_opposite=_window_core("plus_opposite", "bias", "bias", "bias", "lo_aop", "lo_pop", 0),
                              minus_opposite=_window_core("minus_opposite", "bias", "bias", "bias", "lo_aon", "lo_pon", 0))
    ngspice.run(deck, folder, "window")
    table = read_table(folder / "window.txt", ["time", "i(vsp)", "i(vsn)", "v(lo_pp)", "v(lo_pn)"])
    window_settled([low_drift(table["time"], table[gate], period, WINDOW_CYCLES) for gate in ("v(lo_pp)", "v(lo_pn)")])
    start, stop = WINDOW_SKIP * period, WINDOW_CYCLES * period
    # the sense sources read the current from bb back towards rf
    plus = -harmonic.mean(table["time"], table["i(vsp)"], start, stop)
    minus = -harmonic.mean(table["time"], table["i(vsn)"], start, stop)
    return window_figure(plus, minus, paths)


def low_drift(time, gate, period, cycles):
    """Change of a passive gate's low level over the last of cycles: its mean from
    3/8 to 7/8 of the period, around the opposite window, against the cycle before."""
    last, earlier = ((cycle + 3 / 8) * period for cycle in (cycles - 1, cycles - 2))
    return (harmonic.mean(time, gate, last, last + period / 2)
            - harmonic.mean(time, gate, earlier, earlier + period / 2))


def window_settled(drifts, limit=WINDOW_SETTLE):
    """The largest drift of the low level, which must be within limit."""
    drifts = list(drifts)
    if not drifts or not all(math.isfinite(drift) for drift in drifts):
        raise MeasurementError(f"the passive gate's low level has no finite drift: {drifts}")
    worst = max(drifts, key=abs)
    if abs(worst) > limit:
        raise MeasurementError(f"the passive gate's low level moved {worst * 1e3:.2f} mV over the last LO cycle "
                               f"(at most {limit * 1e3:.1f} mV): the refresh has not settled")
    return worst


def window_figure(plus, minus, paths=PATHS, step=WINDOW_STEP):
    conductance = (plus - minus) / (2 * step)
    if not (math.isfinite(conductance) and conductance > 0):
        raise MeasurementError(f"mean switch conductance {conductance:.4g} S is not positive")
    return 1 / (paths * conductance)
