#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  block benches and rx at the crossing corners
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import kit, ngspice
from anser.waveform import MeasurementError

CONFIG = "sweeps/crossings.toml"
OUT = ROOT / "build" / "crossings"
CROSSINGS = ["ss_hot", "ff_cold", "ff_hot_low", "ff_hot_rc_high", "ss_cold_rc_low"]

BENCHES = {
    "bb_load_rc":     ["r_load_ohm", "c_path_pf", "c_common_pf", "rc_ns", "pole_mhz", "c_bypass_pf"],
    "bias_dac_codes": ["idac_code0_ma", "idac_code8_ma", "idac_code15_ma", "step_min_ua", "step_max_ua",
                       "dnl_lsb", "monotonic", "rout_kohm"],
    "lo_buffer_power": ["power_mw", "power_input_mw", "power_3p_mw", "power_4p_mw", "power_active_mw"],
}

# Through the sign-off tool, on the drawn blocks' extractions
DRAWN = {
    "lo_buffer": ["gap_ps", "float_ps", "width_passive_ps", "flat_top_ps", "width_active_ps", "lag_ps",
                  "overlap_active_ps", "rise_ps", "fall_ps", "power_mw"],
    "lo_timing": ["gap_ps", "overlap_active_ps", "float_ps", "lag_min_ps", "lag_max_ps"],
    "rx":        ["code", "cg_db", "s11_db", "zin_re_ohm", "zin_im_ohm", "gmrs", "gmrs_untrimmed", "power_mw",
                  "current_error_pct", "cg_drift_db", "s11_drift_db"],
}


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------


def corners():
    """Every corner of the crossing configuration and of the files it includes."""
    found, pending = {}, [ROOT / CONFIG]
    while pending:
        table = tomllib.loads(pending.pop().read_text())
        found |= {entry["name"]: entry for entry in table.get("corner", [])}
        if "include" in table:
            pending.append(ROOT / table["include"])
    return found


def header(corner):
    return kit.models(corner["name"], corner["process"], corner.get("res", "nom"), corner.get("cap", "nom"))

# ---------------------------------------------------------------------------
# Block benches
# ---------------------------------------------------------------------------


def replace_once(pattern, replacement, text, what):
    result, count = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{what}: expected one line matching {pattern!r}, found {count}")
    return result


def block_deck(name, corner):
    """A copy of the block's tt deck with the corner's models, supply and
    temperature in place of its own."""
    bench = ROOT / "bench"
    text = (bench / f"{name}.sp").read_text()
    text = replace_once(r"^\.lib\s+\S+sky130\.lib\.spice\s+tt\s*$", header(corner), text, name)
    text, count = re.subn(r"(?m)^\.temp\s+27\s*$", f".temp {corner['temp']}", text)
    if count == 0:
        text = text.replace(header(corner), f"{header(corner)}\n.temp {corner['temp']}", 1)
    text = replace_once(r"^\.param\s+vdd\s*=.*$", f".param vdd = {corner['vdd']}", text, name)
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: f".include {(bench / match[1]).resolve()}", text)


def run_block(name, corner, folder):
    output = ngspice.run(block_deck(name, corner), folder, name)
    return ngspice.values(output, BENCHES[name])

# ---------------------------------------------------------------------------
# Benches through the sign-off tool
# ---------------------------------------------------------------------------
# --at flo_mhz=403.5 folds the band-edge rows into the plain run, so each corner
# costs one trim search and one tone pair.


def run_drawn(bench, name, folder):
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, bench, "--corner", name, "--samples", "0",
               "--at", "flo_mhz=403.5", "--out", str(folder.relative_to(ROOT)), "-j", "1"]
    with open(folder.parent / f"{bench}.signoff.log", "w") as stream:
        subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    runs = sorted((folder / "spec" / bench).glob(f"{name}*/"))
    if len(runs) != 1:
        raise MeasurementError(f"{bench} at {name}: expected one run, found {len(runs)}; see {folder.parent / f'{bench}.signoff.log'}")
    log = runs[0] / ("command.log" if (runs[0] / "command.log").exists() else "run.log")
    output = log.read_text(errors="replace")
    try:
        return ngspice.values(output, DRAWN[bench])
    except MeasurementError:
        reason = [line for line in output.splitlines() if line.startswith(f"{bench}:")]
        raise MeasurementError(f"{bench} at {name}: {reason[-1] if reason else 'no figures'}; see {log}") from None

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="block benches and rx at the crossing corners")
    parser.add_argument("corner", nargs="*", default=CROSSINGS)
    parser.add_argument("--blocks-only", action="store_true", help="leave rx out")
    args = parser.parse_args()

    known = corners()
    if unknown := [name for name in args.corner if name not in known]:
        print(f"crossings: no corner {', '.join(unknown)} in {CONFIG}", file=sys.stderr)
        return 2

    results, failed = {}, False
    for name in args.corner:
        corner = known[name]
        folder = OUT / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        results[name] = {"corner": corner}

        benches = [*BENCHES, *[bench for bench in DRAWN if not (args.blocks_only and bench == "rx")]]
        for bench in benches:
            start = os.times()
            try:
                if bench in DRAWN:
                    figures = run_drawn(bench, name, folder / bench)
                else:
                    figures = run_block(bench, corner, folder)
            except (MeasurementError, OSError) as error:
                figures, failed = {"error": str(error)}, True
            stop = os.times()
            figures["cpu_s"] = round(stop.children_user + stop.children_system - start.children_user - start.children_system, 1)
            results[name][bench] = figures
            print(f"{name} {bench}: " + ", ".join(f"{key}={value:.5g}" if isinstance(value, float) else f"{key}={value}"
                                                   for key, value in figures.items()), flush=True)

        (folder / "results.json").write_text(json.dumps(results[name], indent=1))
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
