#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_budget.py  NF estimate of the receiver from .noise
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from anser import blocks, kit, ngspice, trim
from anser.blocks import core
from anser.noise import BOLTZMANN, dac_density, load_impedance, noise_factor
from anser.waveform import MeasurementError

BLOCKS = ["ip/rf_core.spice", "ip/lna.spice", "ip/mixer_active.spice", "ip/mixer_passive.spice",
          "ip/dc_block.spice", "ip/bb_load.spice", "ip/bias_dac.spice"]

CORNERS = {
    "tt":      dict(process="tt", vdd=1.8,  temp=27,  res="nom",  cap="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high"),
    "ff_hot":  dict(process="ff", vdd=1.98, temp=85,  res="low",  cap="low"),
}

# trim search, as in the rx testbench
CODES       = range(16)
TRIM_VDD    = 1.8
TRIM_TEMP   = 27
IREF        = blocks.IREF

# equivalent
RS          = blocks.RS
FLO         = 403.5e6
FIF         = 100e3
PATHS       = 8
RL_NOMINAL  = 179.0
RL_MISMATCH = 0.01

# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------


def header(corner, vdd, temp):
    settings = CORNERS[corner]
    lines = [kit.models(corner, settings["process"], settings["res"], settings["cap"]),
             ".option seed=1 reltol=1e-3", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist(core):
    files = [ROOT / name for name in BLOCKS]
    if core:
        files = [Path(core).resolve()] + [path for path in files if path.name not in
                                          ("rf_core.spice", "lna.spice", "mixer_active.spice", "mixer_passive.spice")]
    for path in files:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such netlist")
    return "\n".join(f'.include "{path}"' for path in files) + "\n"

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# The LNA is reached through rf_core's ports: lo_a0 high and every other LO line
# low, so its drain feeds bb0 through one active switch. The baseband nodes follow
# the gate, as they do in the loop, and the current is read at vss_lna.

NOISE = """* noise budget, .noise at the operating point
{header}
{netlist}
.option sparse

Vdd   vdd  0 {{vdd}}
Vlo   lo   0 {{vdd}}
Vzero zero 0 0

* LNA at its current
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

* Baseband load of bb0, the other paths and bbcm held
Vcm   lcm  0 {bbcm}
Vld   ldrv 0 dc {bias} ac 1
Vlb   ldrv lbb0 0
Hload nload 0 Vlb 1
Vlo7  lbb  0 {bias}
Xload lbb0 lbb lbb lbb lbb lbb lbb lbb lcm 0 bb_load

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

.control
set num_threads=1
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
print gm_re gm_im port_re port_im gate_im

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
.endc
.end
"""


def measure(corner, cells, folder):
    settings = CORNERS[corner]
    vdd, temp = settings["vdd"], settings["temp"]
    folder.mkdir(parents=True, exist_ok=True)

    (folder / ".spiceinit").write_text(kit.SPICEINIT)

    # Trim at the corner's process, 1.8 V and 27 C
    currents, gate, drain = blocks.sweep(folder, "trim", header(corner, TRIM_VDD, TRIM_TEMP), cells, CODES, TRIM_VDD)
    table = blocks.gm_rs_by_code(currents, gate, drain, CODES)
    code = trim.nearest_code(table)

    # Operating point at the corner
    currents, gate, drain = blocks.sweep(folder, "corner", header(corner, vdd, temp), cells, [code], vdd)
    idac = currents[f"idac{code}"]
    bias = trim.crossing(gate, drain, idac)
    bbcm = bias + idac * RL_NOMINAL / PATHS  # one path's share of I_dac above the baseband

    # .noise at that point
    bits = {f"trim{bit}": vdd * (code >> bit & 1) for bit in range(4)}
    deck = NOISE.format(header=header(corner, vdd, temp), netlist=cells, bias=f"{bias:.5f}", bbcm=f"{bbcm:.5f}",
                        iref=IREF, flo=FLO, fif=FIF, lna=core("lna", "g", "bb", "s"),
                        passive=core("pas", "prf", ["pbb0"] + ["pbb"] * 7, "0", active=(), passive=(4,)),
                        active=core("act", "arf", ["abb0", "abb1"] + ["abb0"] * 6, "arf", active=(0, 1)),
                        port=core("port", "qrf", "qbb", "0"), gate=core("gate", "gdrv", "gbb", "0"), **bits)
    names = ["ilna", "idac", "gm_re", "gm_im", "port_re", "port_im", "gate_im", "passive_re", "active_re",
             "load_re", "load_im", "lna_density", "passive_density", "active_density", "load_density", "dac_density"]
    found = ngspice.values(ngspice.run(deck, folder, "noise"), names)
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{corner}: {name} is not finite")

    # Figures
    kelvin = temp + 273.15
    heat = 4 * BOLTZMANN * kelvin
    omega_lo, omega_if = 2 * math.pi * FLO, 2 * math.pi * FIF
    figures = dict(code=code, gmrs_block=table[code], idac_ma=found["idac"] * 1e3, bias_v=bias,
                   gm_ms=found["gm_re"] * 1e3, gm_phase_deg=math.degrees(math.atan2(found["gm_im"], found["gm_re"])))
    if not abs(found["ilna"] - idac) <= 0.01 * idac:
        raise MeasurementError(f"{corner}: LNA current {found['ilna']:.4g} A is not the DAC's {idac:.4g} A")
    if not (found["gm_re"] > 0 and found["passive_re"] > 0 and found["active_re"] > 0 and found["load_re"] > 0):
        raise MeasurementError(f"{corner}: a conductance has the wrong sign; see {folder}/noise.log")
    figures["gamma"] = found["lna_density"] / (heat * found["gm_re"])
    figures["r_passive"] = 1 / found["passive_re"]
    figures["passive_excess"] = found["passive_density"] / (heat * found["passive_re"])
    figures["r_active"] = 1 / (2 * found["active_re"])
    figures["active_excess"] = found["active_density"] / (heat * found["active_re"])
    figures["r_load"] = 1 / found["load_re"]
    figures["c_load_pf"] = found["load_im"] / omega_if * 1e12
    figures["load_excess"] = found["load_density"] / (heat * found["load_re"])
    figures["c_port_pf"] = found["port_im"] / omega_lo * 1e12
    figures["c_gate_pf"] = found["gate_im"] / omega_lo * 1e12
    figures["dac_density"] = found["dac_density"]
    figures["kelvin"] = kelvin
    return figures

# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------


def estimate(figures, output="node"):
    """NF estimate from the measured parts, source at 290 K, IF at 100 kHz."""
    load = load_impedance(figures["r_load"], figures["c_load_pf"] * 1e-12, FIF)
    return noise_factor(rs=RS, r_switch=figures["r_passive"], load=load, gm=figures["gm_ms"] * 1e-3,
                        gamma=figures["gamma"], temperature=figures["kelvin"], c_port=figures["c_port_pf"] * 1e-12,
                        freq=FLO, dac=dac_density(figures["dac_density"], RL_MISMATCH), output=output,
                        switch_noise=figures["passive_excess"], load_noise=figures["load_excess"])


def bound(figures, gamma, c_port):
    """Lowest NF estimate over R_L and gm*Rs (0.75 to 1.25) whose equivalent
    keeps S11 at most -9 dB, other parts as measured at the corner."""
    best = None
    for gmrs in np.linspace(0.75, 1.25, 51):
        for scale in np.geomspace(0.5, 8, 1201):
            load = load_impedance(figures["r_load"] * scale, figures["c_load_pf"] * 1e-12 / scale, FIF)
            result = noise_factor(rs=RS, r_switch=figures["r_passive"], load=load, gm=gmrs / RS, gamma=gamma,
                                  temperature=figures["kelvin"], c_port=c_port, freq=FLO,
                                  switch_noise=figures["passive_excess"], load_noise=figures["load_excess"])
            if result["s11_db"] <= -9 and abs(load * gmrs / RS) < 1 and (best is None or
                                                                       result["nf_db"] < best[0]):
                best = (result["nf_db"], gmrs, figures["r_load"] * scale, result["s11_db"])
    if best is None:
        raise MeasurementError("no R_L and gm*Rs meet S11 in the equivalent")
    return best


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

ROWS = [
    ("code",           "DAC code from the trim search",              "{:d}"),
    ("gmrs_block",     "gm*Rs at the code, 1.8 V and 27 C",           "{:.3f}"),
    ("idac_ma",        "DAC current at the corner, mA",               "{:.3f}"),
    ("bias_v",         "gate and baseband DC level, V",               "{:.3f}"),
    ("gm_ms",          "LNA gm, Re at 403.5 MHz, mS",                 "{:.2f}"),
    ("gm_phase_deg",   "LNA gm phase at 403.5 MHz, deg",              "{:.1f}"),
    ("gamma",          "LNA gamma = S_id / (4kT gm)",                 "{:.3f}"),
    ("r_passive",      "passive switch on-resistance, ohm",           "{:.2f}"),
    ("passive_excess", "passive switch noise / (4kT / R_on)",         "{:.3f}"),
    ("r_active",       "active switch on-resistance, ohm",            "{:.2f}"),
    ("active_excess",  "active pair noise / (4kT / 2 R_on)",          "{:.3f}"),
    ("r_load",         "R_L, ohm",                                    "{:.1f}"),
    ("load_excess",    "R_L noise / (4kT / R_L)",                     "{:.3f}"),
    ("c_load_pf",      "C_B with the wiring, pF",                     "{:.0f}"),
    ("c_gate_pf",      "capacitance of rf_core's rf port, pF",        "{:.3f}"),
    ("c_port_pf",      "port capacitance at the pin, pF",             "{:.3f}"),
    ("dac_density",    "DAC common-mode noise, A^2/Hz at 100 kHz",    "{:.3g}"),
]
PARTS = [("source", "source, with harmonic folding"), ("load", "load R_L"), ("lna", "LNA"),
         ("switch", "passive switches"), ("dac", f"DAC through {RL_MISMATCH:.0%} R_L mismatch")]


def report(results, core):
    corners = list(results)
    width = 44
    source = f"rf_core from {core}" if core else "rf_core's schematic"
    lines = [f"Noise budget of the receiver: an estimate from .noise of the blocks ({source}) at each corner",
             "and the first-harmonic equation, not a measurement of the clocked circuit. Source at 290 K, IF 100 kHz.",
             "", f"{'':{width}}" + "".join(f"{name:>10}" for name in corners)]
    for key, label, form in ROWS:
        lines.append(f"{label:{width}}" + "".join(f"{form.format(results[name][0][key]):>10}" for name in corners))
    lines += ["", "Parts of the noise factor at the baseband node"]
    for key, label in PARTS:
        lines.append(f"{label:{width}}" + "".join(f"{results[name][1][key]:>10.3f}" for name in corners))
    lines.append(f"{'noise factor F':{width}}" + "".join(f"{results[name][1]['factor']:>10.3f}" for name in corners))
    lines.append(f"{'NF estimate, dB':{width}}" + "".join(f"{results[name][1]['nf_db']:>10.2f}" for name in corners))
    zin = [results[name][1]["z_in"] for name in corners]
    lines.append(f"{'Z_in of the equivalent, ohm':{width}}" + "".join(f"{z.real:>6.1f}{z.imag:+5.0f}j" for z in zin))
    lines.append(f"{'S11 of the equivalent, dB':{width}}" + "".join(f"{results[name][1]['s11_db']:>10.2f}"
                                                                    for name in corners))
    lines.append(f"{'NF estimate in the load current, dB':{width}}" + "".join(f"{results[name][2]['nf_db']:>10.2f}"
                                                                              for name in corners))
    if "ff_hot" in results:
        figures = results["ff_hot"][0]
        lines += ["", "Best NF estimate at ff_hot over R_L and gm*Rs 0.75 to 1.25 with S11 of the equivalent at most -9 dB"]
        for gamma, c_port, label in ((figures["gamma"], figures["c_port_pf"], "gamma and port capacitance as measured"),
                                     (figures["gamma"], 0.0, "gamma as measured, no port capacitance"),
                                     (1.5, 0.0, "gamma 1.5 (deep weak inversion), no port capacitance")):
            nf_db, gmrs, r_load, s11_db = bound(figures, gamma, c_port * 1e-12)
            lines.append(f"  {label:52} {nf_db:5.2f} dB  (gm*Rs {gmrs:.2f}, R_L {r_load:.0f} ohm, S11 {s11_db:.1f} dB)")
    lines.append("")
    for name in corners:
        lines.append(f"nf_db_{name} = {results[name][1]['nf_db']:.4g}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="NF estimate of the receiver from .noise at each corner")
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot", help="corners, with commas between them")
    parser.add_argument("--core", help="netlist of rf_core in place of its schematic (for example the extracted one)")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_budget"), help="run folder")
    parser.add_argument("-j", type=int, default=2, help="runs at once, at most 2")
    arguments = parser.parse_args()

    corners = arguments.corner.split(",")
    try:
        unknown = [name for name in corners if name not in CORNERS]
        if unknown:
            raise MeasurementError(f"unknown corner {', '.join(unknown)}")
        cells = netlist(arguments.core)

        def run(name):
            figures = measure(name, cells, Path(arguments.out) / name)
            return figures, estimate(figures), estimate(figures, "branch")

        with ThreadPoolExecutor(max_workers=max(1, min(2, arguments.j))) as pool:
            results = dict(zip(corners, pool.map(run, corners)))
    except (OSError, ValueError, MeasurementError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(report(results, arguments.core))
    return 0


if __name__ == "__main__":
    sys.exit(main())
