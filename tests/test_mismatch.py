# ---------------------------------------------------------------------------
# test_mismatch.py  tests of the mismatch spread
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from anser.waveform import MeasurementError

SPEC = importlib.util.spec_from_file_location("mismatch", Path(__file__).resolve().parents[1] / "sweeps" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)


def write_run(root, folder, cg_db, text=None):
    run = root / "spec" / "rx" / folder
    run.mkdir(parents=True)
    figures = {"code": 6, "cg_db": cg_db, "s11_db": -11.8, "gmrs": 0.96, "zin_re_ohm": 39.0, "zin_im_ohm": -20.5,
               "power_mw": 13.9}
    (run / "command.log").write_text(text if text is not None else "".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_known_spread(tmp_path):
    for sample, cg_db in ((1, -1.7), (2, -1.6), (3, -1.5)):
        write_run(tmp_path, f"tt_sample_{sample}", cg_db)
    write_run(tmp_path, "tt", -9.0)
    table = mismatch.spread(mismatch.samples(tmp_path), 3)
    assert table["cg_db"]["min"] == pytest.approx(-1.7)
    assert table["cg_db"]["max"] == pytest.approx(-1.5)
    assert table["cg_db"]["mean"] == pytest.approx(-1.6)
    assert table["cg_db"]["stdev"] == pytest.approx(0.1)
    assert table["s11_db"]["stdev"] == pytest.approx(0.0)


def test_missing_sample_fails(tmp_path):
    for sample in (1, 3):
        write_run(tmp_path, f"tt_sample_{sample}", -1.6)
    with pytest.raises(MeasurementError, match="expected samples"):
        mismatch.spread(mismatch.samples(tmp_path), 3)
    with pytest.raises(MeasurementError):
        mismatch.spread(mismatch.samples(tmp_path / "nothing"), 3)


def test_failed_run_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", -1.6)
    write_run(tmp_path, "tt_sample_2", -1.6, text="rx: LNA current 1.7 mA is 3.00% from the DAC's: not settled\n")
    with pytest.raises(MeasurementError, match="tt_sample_2"):
        mismatch.samples(tmp_path)
