# ---------------------------------------------------------------------------
# test_port.py  tests of the port figures
# ---------------------------------------------------------------------------

import math

import pytest

from anser.port import conversion_gain_db, gm_rs, impedance, phase_deg, reflection, s11_db
from anser.waveform import MeasurementError


def divider(load, source=1.0 + 0.0j, rs=50.0):
    return source * load / (load + rs)


def test_matched_load():
    gamma = reflection(divider(50.0), 1.0)
    assert abs(gamma) < 1e-12
    assert impedance(gamma) == pytest.approx(50.0)


def test_low_load_reflects_negative():
    gamma = reflection(divider(25.0), 1.0)
    assert gamma == pytest.approx(-1 / 3)
    assert s11_db(gamma) == pytest.approx(20 * math.log10(1 / 3))
    assert impedance(gamma) == pytest.approx(25.0)


def test_high_load_reflects_positive():
    gamma = reflection(divider(100.0, source=0.2j), 0.2j)
    assert gamma == pytest.approx(1 / 3)


def test_impedance_phase():
    load = 40.0 - 30.0j
    gamma = reflection(divider(load), 1.0)
    assert impedance(gamma) == pytest.approx(load)
    assert phase_deg(impedance(gamma)) == pytest.approx(math.degrees(math.atan2(-30, 40)))
    assert phase_deg(20 + 20j) == pytest.approx(45)


def test_gm_rs_in_phase_current():
    v_port = 0.01 * complex(math.cos(0.4), math.sin(0.4))
    assert gm_rs(0.02 * v_port, v_port) == pytest.approx(1.0)
    assert gm_rs(0.016 * v_port, v_port) == pytest.approx(0.8)
    assert gm_rs(0.02j * v_port, v_port) == pytest.approx(0.0, abs=1e-12)
    assert gm_rs(-0.02 * v_port, v_port) == pytest.approx(-1.0)


def test_conversion_gain():
    assert conversion_gain_db(0.02j, 0.01) == pytest.approx(20 * math.log10(2))
    assert conversion_gain_db(0.01, 0.02) == pytest.approx(-20 * math.log10(2))


@pytest.mark.parametrize("function, arguments", [
    (reflection,         (0.5, 0.0)),
    (reflection,         (float("nan"), 1.0)),
    (s11_db,             (0.0,)),
    (impedance,          (1.0,)),
    (impedance,          (complex(float("inf"), 0),)),
    (phase_deg,          (0.0,)),
    (gm_rs,              (0.02, 0.0)),
    (gm_rs,              (0.0, 0.01)),
    (conversion_gain_db, (0.0, 0.01)),
    (conversion_gain_db, (0.01, float("nan"))),
])
def test_rejects_bad_input(function, arguments):
    with pytest.raises(MeasurementError):
        function(*arguments)
