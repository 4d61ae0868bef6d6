# ---------------------------------------------------------------------------
# test_ngspice.py  tests of the batch runner and its printed values
# ---------------------------------------------------------------------------

import pytest

from anser import ngspice
from anser.waveform import MeasurementError

DIVIDER = """* divider
V1 a 0 1.8
R1 a b 3k
R2 b 0 1k
.control
op
print v(b)
let ratio = v(b)/v(a)
print ratio
.endc
.end
"""


def test_divider_values(tmp_path):
    output = ngspice.run(DIVIDER, tmp_path, "divider")
    assert ngspice.values(output, ["ratio"])["ratio"] == pytest.approx(0.25, rel=1e-6)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(DIVIDER.replace("R2 b 0 1k", "M1 b b 0 0 nomodel w=1 l=1"), tmp_path, "broken")


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(DIVIDER.replace("* divider\n", "* divider\n.include nothing_here.spice\n"), tmp_path, "missing")


def test_no_analysis_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run(DIVIDER.replace("op\n", ""), tmp_path, "idle")


def test_values_missing_or_garbled():
    output = "idac0 = 1.52e-03\nidac1 = failed\n"
    assert ngspice.values(output, ["idac0"]) == {"idac0": 1.52e-3}
    with pytest.raises(MeasurementError):
        ngspice.values(output, ["idac1"])
    with pytest.raises(MeasurementError):
        ngspice.values(output, ["idac2"])


def test_corner_settings(monkeypatch, tmp_path):
    from anser.environment import corner

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO_MHZ", "402.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert corner() == (tmp_path, 402.0e6, 1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(MeasurementError):
        corner()
    monkeypatch.delenv("SIGNOFF_FLO_MHZ")
    with pytest.raises(MeasurementError):
        corner()


def test_timed_run_makes_its_folder_and_fails_like_run(tmp_path):
    seconds = ngspice.timed((DIVIDER, tmp_path / "divider", "divider"))
    assert seconds >= 0 and (tmp_path / "divider" / "divider.log").is_file()
    with pytest.raises(MeasurementError):
        ngspice.timed((DIVIDER.replace("R2 b 0 1k", "M1 b b 0 0 nomodel w=1 l=1"), tmp_path / "broken", "broken"))
