# ---------------------------------------------------------------------------
# test_startup.py  tests of the start-up figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from anser.startup import final_gate, settling_time, supply_mark
from anser.waveform import MeasurementError

FREQUENCY = 403.5e6
IREF      = 20e-6
VDD       = 1.8


def settled(gate=0.66, drift=0.0, lna=1.55e-3, dac=1.55e-3):
    time = np.linspace(0, 300 / FREQUENCY, 12001)
    ripple = 0.02 * np.sin(2 * np.pi * FREQUENCY * time)
    return {"time": time, "v(xdut.rf)": gate + drift * time / time[-1] + ripple,
            "i(vlna)": lna + 0 * time, "i(vdd)": -(dac + IREF) + 0 * time}


def ramp(tau, final=0.66, stop=5.69e-6, ripple=0.05):
    """Supply from 0 to VDD over 0.6 us, so 90 % falls at 0.54 us; the gate
    follows with a delay and a time constant, under an LO ripple far wider
    than the 2 % band."""
    time = np.linspace(0, stop, 200001)
    supply = np.clip(time / 0.6e-6, 0, 1) * VDD
    gate = np.where(time < 0.3e-6, 0.0, final * (1 - np.exp(-(time - 0.3e-6) / tau)))
    gate = gate + ripple * np.sin(2 * np.pi * FREQUENCY * time)
    return {"time": time, "v(xdut.rf)": gate, "v(vdd)": supply}


def test_final_gate_mean():
    assert final_gate(settled(), FREQUENCY, 300, IREF) == pytest.approx(0.66, abs=1e-5)


def test_final_gate_rejects_drift_and_current():
    with pytest.raises(MeasurementError, match="not settled"):
        final_gate(settled(drift=0.02), FREQUENCY, 300, IREF)
    with pytest.raises(MeasurementError, match="not settled"):
        final_gate(settled(lna=1.50e-3), FREQUENCY, 300, IREF)


def test_supply_mark_known():
    # 0 to 1.8 V over 0.6 us crosses 1.62 V at 0.54 us
    assert supply_mark(ramp(0.5e-6), VDD) == pytest.approx(0.54e-6, abs=1e-10)
    assert supply_mark(ramp(0.5e-6), VDD / 2) == pytest.approx(0.27e-6, abs=1e-10)


def test_settling_time_known():
    # within 2 % once exp(-t/tau) < 0.02, t = tau ln 50
    tau = 0.5e-6
    expected = 0.3e-6 + tau * np.log(50) - 0.54e-6
    assert settling_time(ramp(tau), 0.66, VDD, FREQUENCY) == pytest.approx(expected, abs=5e-9)


def test_faster_ramp_settles_sooner():
    assert settling_time(ramp(0.2e-6), 0.66, VDD, FREQUENCY) < settling_time(ramp(0.5e-6), 0.66, VDD, FREQUENCY)


def test_unsettled_gate_reads_the_whole_record():
    # with tau = 2 us the gate is still 7 % low when the record ends
    result = settling_time(ramp(2e-6), 0.66, VDD, FREQUENCY)
    assert result == pytest.approx(5.69e-6 - 0.54e-6, abs=1e-9)
    assert result > 5.0e-6


def test_wrong_final_value_fails_the_limit():
    # against a final value 10 % high, the gate never enters the band
    assert settling_time(ramp(0.2e-6), 0.726, VDD, FREQUENCY) > 5.0e-6


def test_no_ramp_fails():
    run = ramp(0.2e-6)
    run["v(vdd)"] = VDD + 0 * run["time"]
    with pytest.raises(MeasurementError):
        settling_time(run, 0.66, VDD, FREQUENCY)
