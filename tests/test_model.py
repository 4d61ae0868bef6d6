# ---------------------------------------------------------------------------
# test_model.py  tests of the baseband model and its parameters
# ---------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from anser import model, parts
from anser.noise import BOLTZMANN, FOLDING, noise_factor
from anser.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Sidebands and figures
# ---------------------------------------------------------------------------


def test_sidebands_of_a_phasor_pair():
    assert model.upper(1, -1j) == pytest.approx(1)
    assert model.lower(1, -1j) == pytest.approx(0)
    assert model.upper(1, 1j) == pytest.approx(0)
    assert model.lower(1, 1j) == pytest.approx(1)


def test_sideband_figures_of_a_100_ohm_port():
    # Z = 100 ohm: gamma 1/3, pin at 2/3 of the source, baseband at half the pin
    s11, cg, gain = model.sideband(2 / 3, 1 / 3)
    assert s11 == pytest.approx(20 * math.log10(1 / 3))
    assert cg == pytest.approx(20 * math.log10(0.5))
    assert gain == pytest.approx(20 * math.log10(2 / 3))


def test_sideband_without_signal_fails():
    with pytest.raises(MeasurementError):
        model.sideband(0.5, 0.0)


def test_noise_figure_of_a_doubled_density():
    assert model.noise_figure_db(2e-9, 1e-9) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("total, source", [(0.5e-9, 1e-9), (float("nan"), 1e-9), (1e-9, 0.0)])
def test_noise_figure_rejects_bad_densities(total, source):
    with pytest.raises(MeasurementError):
        model.noise_figure_db(total, source)


def _product(sign, amplitude):
    time = np.arange(0, 4.001e-6, 0.5e-9)
    omega = 2 * math.pi * model.IM3
    tone = 0.01 * np.exp(2j * math.pi * model.TONE_LOW * time)
    product = amplitude * np.exp(sign * 1j * omega * time)
    signal = tone + product
    return time, signal.real, signal.imag


def test_iip3_of_a_known_product():
    # product 2 uV at a gain of 2 is 1 uV at the source: IIP3 = sqrt(0.1^3 / 1e-6) = 31.6 V, 2.5 W
    time, bb_i, bb_q = _product(+1, 2e-6)
    assert model.iip3_dbm(time, bb_i, bb_q, gain_if=2.0, tone=0.1) == pytest.approx(33.979, abs=0.01)


def test_iip3_reads_only_the_upper_product():
    time, bb_i, bb_q = _product(-1, 2e-6)
    with pytest.raises(MeasurementError):
        model.iip3_dbm(time, bb_i, bb_q, gain_if=2.0, tone=0.1)

# ---------------------------------------------------------------------------
# Parameters from the block runs
# ---------------------------------------------------------------------------


def test_cubic_fit_of_a_known_polynomial():
    gate = np.arange(0.5, 0.8, 0.001)
    v = gate - 0.65
    drain = 1.7e-3 + 0.02 * v + 0.05 * v ** 2 - 0.04 * v ** 3
    gm, gm3 = parts.cubic(gate, drain, 0.65)
    assert gm == pytest.approx(0.02, rel=1e-6)
    assert gm3 == pytest.approx(-0.04, rel=1e-4)


def test_cubic_fit_needs_the_span():
    gate = np.arange(0.6, 0.66, 0.001)
    with pytest.raises(MeasurementError):
        parts.cubic(gate, gate * 0.02, 0.65)


FOUND = dict(ilna=1.7e-3, idac=1.7e-3, gm_re=0.02, gm_im=0.0, port_re=1e-4, port_im=2 * math.pi * 403.5e6 * 2.2e-12,
             gate_im=2 * math.pi * 403.5e6 * 1.9e-12, pin_im=2 * math.pi * 403.5e6 * 100.3e-12,
             across_im=2 * math.pi * 403.5e6 * 100e-12, side_im=2 * math.pi * 403.5e6 * 100.05e-12,
             passive_re=0.2, active_re=0.025, load_re=1 / 180, load_im=2 * math.pi * 100e3 * 560e-12,
             lna_density=4 * BOLTZMANN * 300 * 1.8 * 0.02, passive_density=4 * BOLTZMANN * 300 * 0.2 * 0.85,
             active_density=1e-22, load_density=4 * BOLTZMANN * 300 / 180, dac_density=3e-20)


def _sweep():
    gate = np.arange(0.55, 0.75, 0.001)
    return gate, 1.7e-3 + 0.02 * (gate - 0.65)


def test_parameters_by_hand():
    found = parts.parameters(FOUND, *_sweep(), idac=1.7e-3, bias=0.65, temp=300 - 273.15, flo=403.5e6)
    assert found["gamma"] == pytest.approx(1.8)
    assert found["r_passive"] == pytest.approx(5.0)
    assert found["passive_excess"] == pytest.approx(0.85)
    assert found["r_active"] == pytest.approx(20.0)
    assert found["r_load"] == pytest.approx(180.0)
    assert found["c_load_pf"] == pytest.approx(560.0)
    assert found["c_block_pf"] == pytest.approx(100.0)
    assert found["c_pin_pf"] == pytest.approx(0.3)
    assert found["c_side_pf"] == pytest.approx(0.05)
    assert found["gm_dc_ms"] == pytest.approx(20.0)


@pytest.mark.parametrize("name, value", [("passive_re", -0.2), ("across_im", -1.0), ("ilna", 1.0e-3)])
def test_parameters_reject_a_wrong_sign_or_current(name, value):
    with pytest.raises(MeasurementError):
        parts.parameters(dict(FOUND, **{name: value}), *_sweep(), idac=1.7e-3, bias=0.65, temp=27, flo=403.5e6)


def test_card_rejects_a_negative_capacitance():
    found = parts.parameters(dict(FOUND, pin_im=FOUND["across_im"] * 0.9), *_sweep(), idac=1.7e-3, bias=0.65,
                             temp=27, flo=403.5e6)
    with pytest.raises(MeasurementError):
        model.card(found | dict(r_window=6.0), 403.5e6)


def test_window_resistance_by_hand():
    # 10 mV each way, 1 mA and -1 mA: <g> = 0.1 S, so R_sw = 1 / (8 * 0.1)
    assert parts.window_figure(1e-3, -1e-3) == pytest.approx(1.25)
    with pytest.raises(MeasurementError):
        parts.window_figure(-1e-3, 1e-3)


def test_model_run_needs_the_compiled_model(tmp_path):
    with pytest.raises(MeasurementError):
        model.deck(dict(rs=50.0), 27, tmp_path / "none.osdi")


def test_records_fail_on_a_garbled_sweep(tmp_path):
    (tmp_path / "model_ac.txt").write_text("frequency upi_re\n1e4 nan\n1e5 0.5\n")
    with pytest.raises(MeasurementError):
        model.write_records(tmp_path)

# ---------------------------------------------------------------------------
# Compiled model against the first-harmonic equation
# ---------------------------------------------------------------------------
# No shunt capacitance and a 10 nF series capacitor (0.04 ohm), so the model's port
# must give the equation's S11, gain and NF at the IF.

CASE = dict(rs=50.0, r_sw=5.0, r_load=185.3, gm=0.02, gamma=1.8, kelvin=300.15)


def _compile(folder):
    osdi = folder / "anser_bb.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "anser_bb.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    return osdi


def test_compiled_model_matches_the_equation(tmp_path):
    osdi = _compile(tmp_path)
    heat = 4 * BOLTZMANN * CASE["kelvin"]
    values = dict(rs=CASE["rs"], flo=403.5e6, paths=8, c_pin=0.0, c_block=10e-9, c_rf=0.0, r_sw=CASE["r_sw"],
                  switch_noise=heat / CASE["r_sw"], r_load=CASE["r_load"], c_load=1e-15, load_noise=heat / CASE["r_load"],
                  gm=CASE["gm"], gm3=-0.05, lna_noise=CASE["gamma"] * heat * CASE["gm"])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    figures = model.run(tmp_path, values, CASE["kelvin"] - 273.15, osdi)

    x = FOLDING ** 2 * CASE["r_load"] / 8
    expected = noise_factor(rs=CASE["rs"], r_switch=CASE["r_sw"], load=x, gm=CASE["gm"], gamma=CASE["gamma"],
                            temperature=CASE["kelvin"], freq=403.5e6)
    assert figures["s11_db"] == pytest.approx(expected["s11_db"], abs=0.02)
    assert figures["nf_db"] == pytest.approx(expected["nf_db"], abs=0.02)
    branch = noise_factor(rs=CASE["rs"], r_switch=CASE["r_sw"], load=x, gm=CASE["gm"], gamma=CASE["gamma"],
                          temperature=CASE["kelvin"], freq=403.5e6, output="branch")
    assert figures["nf_current_db"] == pytest.approx(branch["nf_db"], abs=0.02)

    # gain by hand: node over pin is (1/R_sw + gm) / (1/R_sw + 1/x), the path amplitude 1/a of it
    gain = (1 / CASE["r_sw"] + CASE["gm"]) / (1 / CASE["r_sw"] + 1 / x) / FOLDING
    assert figures["cg_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)
