#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# two_tone.py  two-tone bench at some corners, with a summary
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import ngspice
from anser.waveform import MeasurementError

CONFIG  = "sweeps/two_tone.toml"
OUT     = Path("build") / "two_tone"
CORNERS = "tt,ss_cold"
LEVEL   = re.compile(r"^(?P<level>[mp][0-9p]+)_(?P<name>[a-z0-9_]+)$")
PAIR    = re.compile(r"^slope_(?P<pair>[mp][0-9p]+_[mp][0-9p]+)$")


def level_value(label):
    return float(label[1:].replace("p", ".")) * (-1 if label[0] == "m" else 1)


def figures(path):
    """Every 'name = number' line of a bench's log."""
    text = path.read_text(errors="replace")
    found = {}
    for name, value in ngspice.VALUE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found, [line for line in text.splitlines() if line.startswith("two_tone:")]


def table(rows, columns):
    widths = [max([len(column)] + [len(row[index]) for row in rows]) for index, column in enumerate(columns)]
    lines = ["  ".join(column.rjust(width) for column, width in zip(columns, widths))]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def summary(results):
    levels, pairs, corners = [], [], []
    for corner, found in results.items():
        labels = sorted({match["level"] for name in found if (match := LEVEL.match(name))
                         and match["level"] != "pilot"}, key=level_value)
        for label in labels:
            if f"{label}_im3_out_dbv" not in found:
                continue
            value = {name: found.get(f"{label}_{name}", float("nan")) for name in
                     ("tone1_dbm", "tone1_out_dbv", "tone2_out_dbv", "im3_out_dbv", "image_out_dbv",
                      "im3_over_image_db", "im3_drift_db", "iip3_dbm", "cpu_s")}
            levels.append([corner, f"{level_value(label):g}", f"{value['tone1_dbm']:.2f}",
                           f"{value['tone1_out_dbv']:.2f}", f"{value['tone2_out_dbv']:.2f}",
                           f"{value['im3_out_dbv']:.2f}", f"{value['image_out_dbv']:.2f}",
                           f"{value['im3_over_image_db']:.1f}", f"{value['im3_drift_db']:.3f}",
                           f"{value['iip3_dbm']:.2f}", f"{value['cpu_s']:.0f}"])
        for name, value in found.items():
            if match := PAIR.match(name):
                low, high = match["pair"].split("_")
                judged = found.get(f"iip3_{match['pair']}_dbm")
                pairs.append([corner, f"{level_value(low):g} / {level_value(high):g}", f"{value:.3f}",
                              f"{judged:.2f}" if judged is not None else "not judged"])
        figure = found.get("iip3_dbm")
        corners.append([corner, f"{found['code']:.0f}" if "code" in found else "-",
                        f"{found.get('pilot_gain_db', float('nan')):.2f}",
                        f"{found.get('pilot_image_db', float('nan')):.2f}",
                        f"{found.get('pilot_cpu_s', float('nan')):.0f}",
                        f"{figure:.2f}" if figure is not None else "none"])

    print("\nReference: pilot at the IM3 frequency (gain over the available source voltage)")
    print(table(corners, ["corner", "code", "gain_1mhz_db", "image_db", "cpu_s", "iip3_dbm"]))
    print("\nLevels (dBm available per tone, outputs in dBV at the complex baseband)")
    print(table(levels, ["corner", "level", "tone_dbm", "out_20mhz", "out_39mhz", "im3", "image", "im3/image",
                         "drift_db", "iip3_dbm", "cpu_s"]))
    print("\nPairs (IIP3 judged where the slope is within 0.3 of 3 dB/dB)")
    print(table(pairs, ["corner", "levels", "slope", "iip3_dbm"]))


def main():
    parser = argparse.ArgumentParser(description="two-tone IIP3 of the receiver at some corners")
    parser.add_argument("--corners", default=CORNERS)
    parser.add_argument("--levels", default=None, help="available dBm per tone, with commas between them")
    parser.add_argument("--reltol", default=None)
    parser.add_argument("--jobs", default=None, help="ngspice runs at once, at most 3")
    parser.add_argument("--summary-only", action="store_true", help="read the last run's logs again")
    args = parser.parse_args()
    corners = args.corners.split(",")

    if not args.summary_only:
        command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "two_tone", "--corner", args.corners,
                   "--samples", "0", "--out", str(OUT), "-j", "1"]
        command += [*(["-D", f"levels={args.levels}"] if args.levels else []),
                    *(["-D", f"reltol={args.reltol}"] if args.reltol else []),
                    *(["-D", f"jobs={args.jobs}"] if args.jobs else [])]
        print(" ".join(command), flush=True)
        start = os.times()
        subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL)
        stop = os.times()
        print(f"cpu_s = {stop.children_user + stop.children_system - start.children_user - start.children_system:.0f}")

    results, failed = {}, False
    for corner in corners:
        log = ROOT / OUT / "spec" / "two_tone" / corner / "command.log"
        try:
            found, errors = figures(log)
        except OSError as error:
            raise MeasurementError(f"{corner}: no log ({error.strerror}) at {log}") from None
        results[corner] = found
        if "iip3_dbm" not in found:
            failed = True
            print(f"{corner}: no IIP3; {errors[-1] if errors else 'see ' + str(log)}", file=sys.stderr)
    (ROOT / OUT / "results.json").write_text(json.dumps(results, indent=1))
    summary(results)
    return int(failed)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        sys.exit(1)
