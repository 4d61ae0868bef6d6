# ---------------------------------------------------------------------------
# test_plots.py  tests of the datasheet plots' records
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from anser.waveform import MeasurementError

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

FREQUENCY = 403.5e6
VDD       = 1.62
FINAL     = 0.71
TAU       = 0.4e-6


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows)


def model_run(root):
    folder = root / "spec" / "model" / "tt"
    offset = np.array([-1e8, -1e6, 0.0, 1e6, 1e8])
    write(folder / "model_sweep.txt", ["offset_hz", "s11_db", "cg_db"],
          [offset, [-2.0, -15.0, -17.5, -15.0, -2.0], [-38.0, -2.0, -1.5, -2.0, -38.0]])
    write(folder / "model_nf.txt", ["if_hz", "nf_db", "nf_current_db"],
          [[1e4, 1e5, 1e7], [8.0, 7.3, 9.9], [5.5, 4.8, 7.4]])
    return folder


def startup_run(root, supply=VDD, extracted=True):
    """Gate rising as 1 - exp(-(t - 0.3 us)/TAU) after a 0.6 us ramp to
    supply, at the LO of the corner, with no ripple."""
    folder = root / "spec" / "startup" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param vdd=1.62\n.param flo_mhz=403.5\n.param vdd     = 1.8\n"
                                   ".param vdd=1.62\n.param flo_mhz=403.5\n")
    (folder / "cells.spice").write_text("* The cells of bench startup\n"
                                        + ("* rf_core, extracted by the project\n" if extracted else "")
                                        + "* rf_core\n* dc_block\n")
    settled = np.linspace(0, 300 / FREQUENCY, 6001)
    write(folder / "startup_settled.txt", ["time", "v(xdut.rf)", "i(vlna)", "i(vdd)"],
          [settled, FINAL + 0 * settled, 1.76e-3 + 0 * settled, -(1.76e-3 + 20e-6) + 0 * settled])
    time = np.linspace(0, 5.69e-6, 22961)
    gate = np.where(time < 0.3e-6, 0.0, FINAL * (1 - np.exp(-(time - 0.3e-6) / TAU)))
    write(folder / "startup_ramp.txt", ["time", "v(xdut.rf)", "v(vdd)"],
          [time, gate, np.clip(time / 0.6e-6, 0, 1) * supply])
    return folder


def test_limits_from_the_locked_file():
    assert plots.limit("noise_figure", "max") == 6.0
    assert plots.limit("s11", "max") == -9.0
    assert plots.limit("startup", "max") == 5.0
    with pytest.raises(MeasurementError, match="no max"):
        plots.limit("conversion_gain", "max")


def test_model_records_read(tmp_path):
    model_run(tmp_path)
    records = plots.load(tmp_path, "tt", ["s11", "gain", "nf"])
    table, bound = records["s11"]
    assert table["s11_db"][2] == -17.5 and bound == -9.0
    assert records["gain"][1] == -5.0
    assert list(records["nf"][0]["nf_current_db"]) == [5.5, 4.8, 7.4]


def test_startup_marks_known(tmp_path):
    # 90 % of the supply at 0.54 us; within 2 % once exp(-t/TAU) < 0.02, so the
    # gate settles at 0.3 us + TAU ln 50 to within one LO cycle of cycle means
    startup_run(tmp_path)
    run, bound = plots.load(tmp_path, "ss_cold", ["startup"])["startup"]
    assert run["t90"] == pytest.approx(0.54e-6, abs=1e-9)
    assert run["settle"] == pytest.approx(0.3e-6 + TAU * np.log(50) - 0.54e-6, abs=5e-9)
    assert run["final"] == pytest.approx(FINAL, abs=1e-6)
    assert run["vdd"] == VDD and bound == 5.0
    assert run["kind"] == plots.EXTRACTED


def test_startup_kind_from_the_cells(tmp_path):
    startup_run(tmp_path, extracted=False)
    run, _ = plots.load(tmp_path, "ss_cold", ["startup"])["startup"]
    assert run["kind"] == plots.SCHEMATIC


def test_startup_supply_must_match_the_deck(tmp_path):
    startup_run(tmp_path, supply=1.8)
    with pytest.raises(MeasurementError, match="supply ends at 1.8 V"):
        plots.load(tmp_path, "ss_cold", ["startup"])


def test_missing_record_fails_and_draws_nothing(tmp_path, capsys):
    folder = model_run(tmp_path)
    (folder / "model_nf.txt").unlink()
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(["--run", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "model_nf.txt: cannot read" in error
    assert "startup" in error
    assert list(out.iterdir()) == []


def test_garbled_records_fail(tmp_path):
    folder = model_run(tmp_path)
    sweep = folder / "model_sweep.txt"
    text = sweep.read_text()

    sweep.write_text(text.replace("-1.500000000e+00", "nan"))
    with pytest.raises(MeasurementError, match=r"model_sweep.txt:4: field is not finite"):
        plots.load(tmp_path, "tt", ["gain"])

    sweep.write_text(text.replace("cg_db", "gain_db"))
    with pytest.raises(MeasurementError, match="no column cg_db"):
        plots.load(tmp_path, "tt", ["s11"])

    sweep.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith("-")))
    with pytest.raises(MeasurementError, match="both sidebands"):
        plots.load(tmp_path, "tt", ["s11"])

    nf = folder / "model_nf.txt"
    nf.write_text(nf.read_text().replace("1.000000000e+05 ", "1.000000000e+05 7.3x "))
    with pytest.raises(MeasurementError, match=r"model_nf.txt:3: 4 fields"):
        plots.load(tmp_path, "tt", ["nf"])


def test_startup_without_deck_fails(tmp_path):
    (startup_run(tmp_path) / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="run.sp: cannot read"):
        plots.load(tmp_path, "ss_cold", ["startup"])


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--run", str(tmp_path), "bode"])
