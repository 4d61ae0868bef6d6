# ---------------------------------------------------------------------------
# test_waveform.py  tests of the wrdata table reader
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from anser.waveform import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_table():
    table = read_table(CASES / "rc_tran.txt", ["time", "V(IN)", "v(out)"])
    assert list(table) == ["time", "V(IN)", "v(out)"]
    time = table["time"]
    assert time.size == 108
    assert time[0] == 0 and time[-1] == pytest.approx(20e-9)
    assert np.allclose(table["V(IN)"], np.sin(2 * math.pi * 100e6 * time), atol=1e-6)
    assert not np.allclose(table["v(out)"], table["V(IN)"], atol=1e-2)


def test_reads_current_column():
    table = read_table(CASES / "rc_tran.txt", ["i(vin)", "v(in)", "v(out)"])
    resistor = (table["v(in)"] - table["v(out)"]) / 1e3
    assert np.allclose(table["i(vin)"], -resistor, atol=1e-9)


@pytest.mark.parametrize("name, columns", [
    ("absent.txt",             ["time"]),
    ("empty.txt",              ["time"]),
    ("garbled_truncated.txt",  ["time"]),
    ("garbled_nan.txt",        ["time"]),
    ("garbled_order.txt",      ["time"]),
    ("garbled_repeat.txt",     ["time"]),
    ("garbled_single_row.txt", ["time"]),
    ("rc_ac.txt",              ["frequency"]),
    ("rc_multiscale.txt",      ["time"]),
    ("rc_tran.txt",            ["time", "v(bb0)"]),
])
def test_rejects_bad_table(name, columns):
    with pytest.raises(MeasurementError):
        read_table(CASES / name, columns)
