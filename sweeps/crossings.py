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

from anser import ngspice
from anser.waveform import MeasurementError

CONFIG = "sweeps/crossings.toml"
OUT = ROOT / "build" / "crossings"
CROSSINGS = ["ss_hot", "ff_cold", "ff_hot_low", "ff_hot_rc_high", "ss_cold_rc_low"]

BENCHES = {
    "bb_load_rc":     ["r_load_ohm", "c_path_pf", "rc_ns", "pole_mhz", "c_bypass_pf"],
    "bias_dac_codes": ["idac_code0_ma", "idac_code8_ma", "idac_code15_ma", "step_min_ua", "step_max_ua",
                       "dnl_lsb", "monotonic", "rout_kohm"],
    "lo_buffer":      ["gap_ps", "width_passive_ps", "width_085_ps", "flat_top_ps", "width_active_ps",
                       "active_excess_ps", "overlap_active_ps", "rise_ps", "fall_ps", "power_mw"],
}
RX = ["code", "cg_db", "s11_db", "zin_re_ohm", "zin_im_ohm", "gmrs", "gmrs_untrimmed", "power_mw",
      "current_error_pct", "cg_drift_db", "s11_drift_db"]

# Same start-up lines as the sign-off tool's own runs, so that the figures compare
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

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
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             *[f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (library / name).is_file():
            raise MeasurementError(f"the kit has no {library / name}")
    lines = [f"* {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1", *[f".include {library / name}" for name in files]]
    return "\n".join(lines)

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
    text = replace_once(r"^\.temp\s+27\s*$", f".temp {corner['temp']}", text, name)
    text = replace_once(r"^\.param\s+vdd\s*=.*$", f".param vdd = {corner['vdd']}", text, name)
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: f".include {(bench / match[1]).resolve()}", text)


def run_block(name, corner, folder):
    output = ngspice.run(block_deck(name, corner), folder, name)
    return ngspice.values(output, BENCHES[name])

# ---------------------------------------------------------------------------
# rx through the sign-off tool
# ---------------------------------------------------------------------------
# --at flo_mhz=403.5 folds the band-edge rows into the plain run, so each corner
# costs one trim search and one tone pair.


def run_rx(name, folder):
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "rx", "--corner", name, "--samples", "0", "--at", "flo_mhz=403.5",
               "--out", str(folder.relative_to(ROOT)), "-j", "1"]
    with open(folder.parent / "rx.signoff.log", "w") as stream:
        subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    runs = sorted((folder / "spec" / "rx").glob(f"{name}*/command.log"))
    if len(runs) != 1:
        raise MeasurementError(f"rx at {name}: expected one run, found {len(runs)}; see {folder.parent / 'rx.signoff.log'}")
    output = runs[0].read_text(errors="replace")
    try:
        return ngspice.values(output, RX)
    except MeasurementError:
        reason = [line for line in output.splitlines() if line.startswith("rx:")]
        raise MeasurementError(f"rx at {name}: {reason[-1] if reason else 'no figures'}; see {runs[0]}") from None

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
        (folder / ".spiceinit").write_text(SPICEINIT)
        results[name] = {"corner": corner}

        benches = [*BENCHES, *([] if args.blocks_only else ["rx"])]
        for bench in benches:
            start = os.times()
            try:
                if bench == "rx":
                    figures = run_rx(name, folder / "rx")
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
