# ---------------------------------------------------------------------------
# test_blocks.py  tests of the trim's block-run figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from anser import blocks
from anser.waveform import MeasurementError

K = 0.05        # A/V^2
THRESHOLD = 0.4


def square_law():
    gate = np.linspace(0.3, 1.0, 701)
    drain = K * np.clip(gate - THRESHOLD, 0, None) ** 2
    return gate, drain


def test_gm_rs_square_law():
    gate, drain = square_law()
    currents = {"idac3": 1.5e-3, "idac9": 2.0e-3}
    table = blocks.gm_rs_by_code(currents, gate, drain, [3, 9])
    for code, current in ((3, 1.5e-3), (9, 2.0e-3)):
        assert table[code] == pytest.approx(2 * math.sqrt(K * current) * blocks.RS, rel=2e-3)
    assert table[9] > table[3]


def test_current_out_of_range_fails():
    gate, drain = square_law()
    with pytest.raises(MeasurementError):
        blocks.gm_rs_by_code({"idac0": 1.0}, gate, drain, [0])


def test_missing_code_fails():
    gate, drain = square_law()
    with pytest.raises(KeyError):
        blocks.gm_rs_by_code({"idac1": 1e-3}, gate, drain, [2])


def test_code_bits():
    lines = blocks.code_steps([5], 1.8).splitlines()
    assert lines[:4] == ["alter vt0 dc = 1.8", "alter vt1 dc = 0.0", "alter vt2 dc = 1.8", "alter vt3 dc = 0.0"]


def test_core_lines():
    text = blocks.core("x", "g", "g", "s", active=(0,), passive=(4,))
    words = text.split()
    assert words[0] == "Xx" and words[-1] == "rf_core"
    lo_a, lo_p = words[11:19], words[20:28]
    assert lo_a == ["lo"] + ["zero"] * 7
    assert lo_p == ["zero"] * 4 + ["lo"] + ["zero"] * 3
