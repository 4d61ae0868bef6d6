# ---------------------------------------------------------------------------
# parts.py  block runs that give the baseband model's parameters
# ---------------------------------------------------------------------------

import math

import numpy as np

from anser import blocks, harmonic, ngspice, trim
from anser.blocks import core
from anser.noise import BOLTZMANN
from anser.waveform import MeasurementError, read_table

PATHS      = 8
FIF        = 100e3
RL_NOMINAL = 179.0

# switch window run: DC step across the switch, LO edge of the benches, cycles
WINDOW_STEP   = 0.01
WINDOW_EDGE   = 50e-12
WINDOW_CYCLES = 6
WINDOW_SKIP   = 2

# gate swing of the cubic fit, and its polynomial order
CUBIC_SPAN  = 0.06
CUBIC_ORDER = 5

# ---------------------------------------------------------------------------
# Trim and operating point
# ---------------------------------------------------------------------------


def trimmed(folder, header, netlist, vdd):
    """The trim's code, and the DAC current and gate level at that code under
    header's own conditions."""
    code, table, _, _ = blocks.search(folder, header, netlist)
    currents, gate, drain = blocks.sweep(folder, "corner", f'.include "{header}"', f'.include "{netlist}"', [code], vdd)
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
* The six other paths, bb4 and bbcm sit on sources, so the noise read at bb0 is its own R_L alone.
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

* Port: pin through the series capacitor, gate side biased through 1 Gohm
Vpin  pin  0 dc 0 ac 1
Vqb   qbias 0 {bias}
Rqb   qbias qrf 1g
Vqbb  qbb  0 {bias}
Xblk  pin qrf 0 dc_block
{port}

* Gate side alone
Vgs   gdrv 0 dc {bias} ac 1
Vgb   gbb  0 {bias}
{gate}

* Series capacitor as a two-port, driven from the pin and from the core side
Vbp   bpin  0 dc 0 ac 1
Vbr   brf   0 {bias}
Xcap1 bpin brf 0 dc_block
Vbp2  bpin2 0 0
Vbr2  brf2  0 dc {bias} ac 1
Xcap2 bpin2 brf2 0 dc_block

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
    return figures | dict(r_window=window_resistance(folder, header, netlist, bias, flo))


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
# fed like the benches' clock, drives through its LO lines the passive switch of bb0 and the active
# switch 4 of its own phase. The switch carries a small DC step in each sense, in
# two copies, so that charge fed through from the gate cancels.

WINDOW_DECK = """* passive switch over the LO window
{header}
{netlist}

Vdd   vdd  0 {{vdd}}
Vzero zero 0 0
Vclk  clk  0 pulse({{vdd}} 0 {delay} {edge} {edge} {width} {period})
Rclk  clk  in 100
Xbufp in drv_ap drv_pp vdd 0 lo_buffer
Xbufn in drv_an drv_pn vdd 0 lo_buffer
Xlpp  drv_pp lo_pp 0 lo_line
Xlap  drv_ap lo_ap 0 lo_line
Xlpn  drv_pn lo_pn 0 lo_line
Xlan  drv_an lo_an 0 lo_line

Vrp   rfp  0 {high}
Vbp   bbp  0 {bias}
Vsp   bbp  bbp0 0
{plus}
Vrn   rfn  0 {low}
Vbn   bbn  0 {bias}
Vsn   bbn  bbn0 0
{minus}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 5p
wrdata window.txt i(vsp) i(vsn)
.endc
.end
"""


def _window_core(name, rf, bb0, bb, lo_a, lo_p):
    lines = ["zero"] * PATHS
    active = lines[:4] + [lo_a] + lines[5:]
    passive = lines[:4] + [lo_p] + lines[5:]
    return (f"X{name} {rf} {bb0} {' '.join([bb] * (PATHS - 1))}\n+ {' '.join(active)}\n"
            f"+ {' '.join(passive)} 0 0 rf_core\n")


def window_resistance(folder, header, netlist, bias, flo, paths=PATHS):
    """R_sw that gives the switch's mean conductance over the LO period, with a
    window of 1/paths: 1 / (paths * <g>)."""
    period = 1 / flo
    deck = WINDOW_DECK.format(header=header, netlist=netlist, bias=f"{bias:.5f}", high=f"{bias + WINDOW_STEP:.5f}",
                              low=f"{bias - WINDOW_STEP:.5f}", edge=WINDOW_EDGE, period=period,
                              delay=period / paths - WINDOW_EDGE / 2, width=(paths - 1) * period / paths - WINDOW_EDGE,
                              stop=WINDOW_CYCLES * period,
                              plus=_window_core("plus", "rfp", "bbp0", "bbp", "lo_ap", "lo_pp"),
                              minus=_window_core("minus", "rfn", "bbn0", "bbn", "lo_an", "lo_pn"))
    ngspice.run(deck, folder, "window")
    table = read_table(folder / "window.txt", ["time", "i(vsp)", "i(vsn)"])
    start, stop = WINDOW_SKIP * period, WINDOW_CYCLES * period
    # the sense sources read the current from bb back towards rf
    plus = -harmonic.mean(table["time"], table["i(vsp)"], start, stop)
    minus = -harmonic.mean(table["time"], table["i(vsn)"], start, stop)
    return window_figure(plus, minus, paths)


def window_figure(plus, minus, paths=PATHS, step=WINDOW_STEP):
    conductance = (plus - minus) / (2 * step)
    if not (math.isfinite(conductance) and conductance > 0):
        raise MeasurementError(f"mean switch conductance {conductance:.4g} S is not positive")
    return 1 / (paths * conductance)
