#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run folder
# ---------------------------------------------------------------------------
"""Usage: plots.py [--run FOLDER] [--corner NAME] [--out FOLDER] [PLOT ...]  (PLOT: s11 gain nf startup)"""

import argparse
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from anser import startup
from anser.waveform import MeasurementError, read_table

LIMITS = ROOT / "signoff" / "anser.limits.toml"
SIZE = (6.4, 4.0)
DPI = 100
NOISE_IF = 100e3

MODEL = "model"
EXTRACTED = "transistors on the extracted core"
SCHEMATIC = "transistors on the schematic"

SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "bench" / "startup.py")
startup_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup_bench)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def limit(row, bound):
    """A bound of a row of the specification, from the locked limits file."""
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasurementError(f"{LIMITS}: cannot read the rows ({error})") from None
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise MeasurementError(f"{LIMITS}: no {bound} for the row {row}")


def model_sweep(folder):
    path = folder / "model_sweep.txt"
    table = read_table(path, ["offset_hz", "s11_db", "cg_db"])
    if not (table["offset_hz"].min() < 0 < table["offset_hz"].max()):
        raise MeasurementError(f"{path}: the offsets do not hold both sidebands")
    return table


def model_nf(folder):
    path = folder / "model_nf.txt"
    table = read_table(path, ["if_hz", "nf_db", "nf_current_db"])
    if table["if_hz"][0] <= 0:
        raise MeasurementError(f"{path}: an IF at or below zero")
    return table


def corner_setting(deck, name):
    """A corner parameter as the run's deck sets it. signoff writes the corner's
    values again after the bench's own, and the last .param wins in ngspice."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasurementError(f"{deck}: cannot read ({error.strerror})") from None
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise MeasurementError(f"{deck}: no numeric .param {name}") from None


def core_kind(folder):
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if "* rf_core, extracted by the project" in lines:
        return EXTRACTED
    if "* rf_core" in lines:
        return SCHEMATIC
    raise MeasurementError(f"{path}: rf_core is not among the cells")


def startup_run(folder):
    """The ramp record with the final gate and both marks, as the startup bench
    measures them."""
    vdd = corner_setting(folder / "run.sp", "vdd")
    freq = corner_setting(folder / "run.sp", "flo_mhz") * 1e6
    settled = read_table(folder / "startup_settled.txt", ["time", startup.GATE, "i(vlna)", "i(vdd)"])
    ramp = read_table(folder / "startup_ramp.txt", ["time", startup.GATE, "v(vdd)"])
    if not abs(ramp["v(vdd)"][-1] - vdd) <= 0.01 * vdd:
        raise MeasurementError(f"{folder / 'startup_ramp.txt'}: the supply ends at {ramp['v(vdd)'][-1]:.4g} V, "
                               f"not at the deck's {vdd:.4g} V")
    final = startup.final_gate(settled, freq, startup_bench.CYCLES, startup_bench.IREF)
    ends, means = startup.cycle_means(ramp["time"], ramp[startup.GATE], freq)
    return {"ramp": ramp, "ends": ends, "means": means, "final": final, "vdd": vdd,
            "t90": startup.supply_mark(ramp, vdd),
            "settle": startup.settling_time(ramp, final, vdd, freq),
            "kind": core_kind(folder)}


def load(run, corner, names):
    """Every record that the named plots need; all problems at once."""
    model = run / "spec" / "model" / corner
    readers = {
        "s11": lambda: (model_sweep(model), limit("s11", "max")),
        "gain": lambda: (model_sweep(model), limit("conversion_gain", "min")),
        "nf": lambda: (model_nf(model), limit("noise_figure", "max")),
        "startup": lambda: (startup_run(run / "spec" / "startup" / corner), limit("startup", "max")),
    }
    records, problems = {}, []
    for name in names:
        try:
            records[name] = readers[name]()
        except MeasurementError as error:
            problems.append(f"{name}: {error}")
    if problems:
        raise MeasurementError("\n".join(problems))
    return records


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure(title):
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path, source):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Source": source})
    plt.close(fig)


def plot_s11(record, corner, path):
    table, bound = record
    fig, axes = figure(f"S11 against RF offset from the LO, {MODEL}, {corner}")
    axes.plot(table["offset_hz"] / 1e6, table["s11_db"], color="C0", label="S11")
    axes.axhline(bound, color="C3", linestyle="--", label=f"limit at the LO, {bound:g} dB")
    axes.set_xlabel("RF offset from the LO (MHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8)
    save(fig, path, f"spec/model/{corner}/model_sweep.txt of a sign-off run")


def plot_gain(record, corner, path):
    table, bound = record
    offset, gain = table["offset_hz"], table["cg_db"]
    fig, axes = figure(f"Conversion gain against IF, {MODEL}, {corner}")

    # The tone at the LO itself has no place on a log IF axis and is left out.
    upper, lower = offset > 0, offset < 0
    axes.semilogx(offset[upper], gain[upper], color="C0", label="RF above the LO")
    axes.semilogx(-offset[lower], gain[lower], color="C1", linestyle="--", label="RF below the LO")
    axes.axhline(bound, color="C3", linestyle=":", label=f"limit at the LO, {bound:g} dB")
    axes.set_xlabel("IF (Hz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=8)
    save(fig, path, f"spec/model/{corner}/model_sweep.txt of a sign-off run")


def plot_nf(record, corner, path):
    table, bound = record
    fig, axes = figure(f"Noise figure against IF, {MODEL}, {corner}")
    axes.semilogx(table["if_hz"], table["nf_db"], color="C0", label="baseband voltage (the row)")
    axes.semilogx(table["if_hz"], table["nf_current_db"], color="C2", linestyle="--", label="load current")
    axes.axhline(bound, color="C3", linestyle=":", label=f"limit, {bound:g} dB")
    axes.axvline(NOISE_IF, color="0.5", linewidth=0.8)
    axes.set_xlabel("IF (Hz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=8)
    save(fig, path, f"spec/model/{corner}/model_nf.txt of a sign-off run")


def plot_startup(record, corner, path):
    run, bound = record
    ramp = run["ramp"]
    micro = 1e6
    t90, done = run["t90"] * micro, (run["t90"] + run["settle"]) * micro
    fig, axes = figure(f"Start-up from a supply ramp, {run['kind']}, {corner}")
    axes.plot(ramp["time"] * micro, ramp["v(vdd)"], color="C1", label="vdd")
    axes.plot(ramp["time"] * micro, ramp[startup.GATE], color="lightsteelblue", linewidth=0.5, label="LNA gate")
    axes.plot(run["ends"] * micro, run["means"], color="C0", label="LNA gate, mean of each LO cycle")
    axes.axhspan(run["final"] * (1 - startup.BAND), run["final"] * (1 + startup.BAND), color="C2", alpha=0.25,
                 label=f"final gate ± {startup.BAND:.0%}")
    axes.axvline(t90, color="0.3", linestyle="--", linewidth=0.8)
    axes.axvline(done, color="C2", linestyle="--", linewidth=0.8)
    axes.axvline(t90 + bound, color="C3", linestyle=":", linewidth=0.8)
    top = 0.93 * run["vdd"]
    axes.annotate(f"vdd at {startup.SUPPLY_MARK:.0%}", (t90, top), fontsize=7, ha="left", va="top", rotation=90)
    axes.annotate(f"settled, {run['settle'] * micro:.2f} us", (done, top), fontsize=7, ha="right", va="top",
                  rotation=90)
    axes.annotate(f"limit, {bound:g} us", (t90 + bound, top), fontsize=7, ha="right", va="top", rotation=90)
    axes.set_ylim(0, 1.1 * run["vdd"])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.6, 0.64))
    save(fig, path, f"spec/startup/{corner}/startup_ramp.txt and startup_settled.txt of a sign-off run")


PLOTS = {
    "s11": (plot_s11, "model_s11_{corner}.png"),
    "gain": (plot_gain, "model_gain_{corner}.png"),
    "nf": (plot_nf, "model_nf_{corner}.png"),
    "startup": (plot_startup, "startup_{corner}.png"),
}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=", ".join(PLOTS))
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "anser")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    names = args.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")

    # Every record is checked before anything is drawn, so that a bad one
    # leaves no mix of old and new pictures behind.
    try:
        records = load(args.run, args.corner, names)
    except MeasurementError as error:
        print(f"plots: {args.run}:\n{error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    for name in names:
        draw, pattern = PLOTS[name]
        path = args.out / pattern.format(corner=args.corner)
        draw(records[name], args.corner, path)
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
