#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_budget.py  NF estimate of the receiver from .noise
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from anser import blocks, kit, parts
from anser.noise import dac_density, load_impedance, noise_factor
from anser.waveform import MeasurementError

BLOCKS = ["ip/rf_core.spice", "ip/lna.spice", "ip/mixer_active.spice", "ip/mixer_passive.spice",
          "ip/dc_block.spice", "ip/bb_load.spice", "ip/bias_dac.spice", "ip/lo_buffer.spice", "ip/lo_line.spice"]

CORNERS = {
    "tt":      dict(process="tt", vdd=1.8,  temp=27,  res="nom",  cap="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high"),
    "ff_hot":  dict(process="ff", vdd=1.98, temp=85,  res="low",  cap="low"),
}

# equivalent
RS          = blocks.RS
FLO         = 403.5e6
FIF         = parts.FIF
RL_MISMATCH = 0.01

# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------


def header(corner, vdd, temp):
    settings = CORNERS[corner]
    lines = [kit.models(corner, settings["process"], settings["res"], settings["cap"]),
             ".option seed=1 reltol=1e-3", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist(core, buffer=None):
    files = [ROOT / name for name in BLOCKS]
    if core:
        files = [Path(core).resolve()] + [path for path in files if path.name not in
                                          ("rf_core.spice", "lna.spice", "mixer_active.spice", "mixer_passive.spice")]
    if buffer:
        files = [Path(buffer).resolve() if path.name == "lo_buffer.spice" else path for path in files]
    for path in files:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such netlist")
    return "\n".join(f'.include "{path}"' for path in files) + "\n"

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------


def measure(corner, cells, folder):
    settings = CORNERS[corner]
    vdd, temp = settings["vdd"], settings["temp"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, vdd, temp))
    (folder / "cells.spice").write_text(cells)

    code, table, idac, bias = parts.trimmed(folder, (folder / "header.spice").resolve(),
                                            (folder / "cells.spice").resolve(), vdd)
    figures = parts.measure(folder, header(corner, vdd, temp), cells, vdd, temp, code, idac, bias, FLO)
    return figures | dict(code=code, gmrs_trim=table[code])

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
    ("gmrs_trim",      "trim's gm*Rs at the code, 1.8 V and 27 C",  "{:.3f}"),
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
    parser.add_argument("--buffer", help="netlist of lo_buffer in place of its schematic")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_budget"), help="run folder")
    parser.add_argument("-j", type=int, default=2, help="runs at once, at most 2")
    arguments = parser.parse_args()

    corners = arguments.corner.split(",")
    try:
        unknown = [name for name in corners if name not in CORNERS]
        if unknown:
            raise MeasurementError(f"unknown corner {', '.join(unknown)}")
        cells = netlist(arguments.core, arguments.buffer)

        # ngspice start-up file for every run folder, the trim's own among them
        out = Path(arguments.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        (out / ".spiceinit").write_text(kit.SPICEINIT)
        os.environ["SPICE_USERINIT_DIR"] = str(out)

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
