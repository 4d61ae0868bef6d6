# ---------------------------------------------------------------------------
# port.py  input match, gm*Rs and gain from port phasors
# ---------------------------------------------------------------------------

import cmath
import math

from anser.waveform import MeasurementError

SOURCE_RESISTANCE = 50.0


def _value(name, value, nonzero=True):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{name} is not finite: {value}")
    if nonzero and value == 0:
        raise MeasurementError(f"{name} is zero")
    return value


def reflection(v_port, v_source):
    v_port = _value("port voltage", v_port, nonzero=False)
    v_source = _value("source voltage", v_source)
    return 2 * v_port / v_source - 1


def s11_db(gamma):
    return 20 * math.log10(abs(_value("reflection", gamma)))


def impedance(gamma, rs=SOURCE_RESISTANCE):
    gamma = _value("reflection", gamma, nonzero=False)
    rs = _value("source resistance", rs)
    if gamma == 1:
        raise MeasurementError("reflection is 1, the port is open")
    return rs * (1 + gamma) / (1 - gamma)


def phase_deg(z):
    return math.degrees(cmath.phase(_value("impedance", z)))


def gm_rs(i_lna, v_port, rs=SOURCE_RESISTANCE):
    i_lna = _value("LNA current", i_lna)
    v_port = _value("port voltage", v_port)
    rs = _value("source resistance", rs)
    return (rs * (i_lna / v_port)).real


def conversion_gain_db(pattern, v_port):
    pattern = _value("baseband pattern", pattern)
    v_port = _value("port voltage", v_port)
    return 20 * math.log10(abs(pattern) / abs(v_port))
