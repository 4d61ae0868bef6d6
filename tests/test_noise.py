# ---------------------------------------------------------------------------
# test_noise.py  tests of the first-harmonic noise factor
# ---------------------------------------------------------------------------

import math

import pytest

from anser import blocks
from anser.noise import FOLDING, dac_density, first_order, load_impedance, noise_factor
from anser.waveform import MeasurementError

# Linear check: Rs 50, R_sw 5, x 22 ohm, gm 20 mS, no LNA noise, no folding
LINEAR = dict(rs=50.0, r_switch=5.0, load=22.0, gm=0.02, gamma=0.0, temperature=290.0, folding=1.0)


def test_linear_check_at_the_node():
    result = noise_factor(**LINEAR)
    assert result["factor"] == pytest.approx(3.2727, abs=1e-3)
    assert result["load"] == pytest.approx(2.2727, abs=1e-3)
    assert result["switch"] == pytest.approx(0.0, abs=1e-12)


def test_linear_check_in_the_load_branch():
    result = noise_factor(**LINEAR, output="branch")
    assert result["factor"] == pytest.approx(1.0, abs=1e-9)


def test_equation_is_the_zero_capacitance_case():
    for gm in (0.015, 0.02, 0.025):
        args = dict(rs=50.0, r_switch=6.0, gm=gm, gamma=1.8, temperature=358.15)
        full = noise_factor(load=load_impedance(180.0), **args)
        plain = first_order(x=load_impedance(180.0).real, **args)
        for part in ("source", "load", "lna", "switch", "factor"):
            assert full[part] == pytest.approx(plain[part], rel=1e-12)


def test_source_carries_folding():
    result = noise_factor(**dict(LINEAR, folding=FOLDING))
    assert result["source"] == pytest.approx(1 / 0.9745 ** 2, rel=1e-3)


def test_gamma_doubles_the_lna_part():
    base = dict(LINEAR, gamma=1.8)
    single = noise_factor(**base)
    double = noise_factor(**dict(base, gamma=3.6))
    assert single["lna"] == pytest.approx(1.8 * 0.02 * 2500 / 50, rel=1e-9)
    assert double["lna"] == pytest.approx(2 * single["lna"], rel=1e-9)
    assert double["factor"] - single["factor"] == pytest.approx(single["lna"], rel=1e-9)


def test_temperature_scales_the_circuit_only():
    cold = noise_factor(**dict(LINEAR, gamma=1.8))
    hot = noise_factor(**dict(LINEAR, gamma=1.8, temperature=580.0))
    assert hot["source"] == cold["source"]
    assert hot["load"] == pytest.approx(2 * cold["load"], rel=1e-9)


@pytest.mark.parametrize("gm", [0.015, 0.025])
def test_switch_part_vanishes_only_at_unity(gm):
    at_unity = noise_factor(**dict(LINEAR, r_switch=8.0))
    away = noise_factor(**dict(LINEAR, r_switch=8.0, gm=gm))
    assert at_unity["switch"] == pytest.approx(0.0, abs=1e-12)
    expected = (8.0 / 50) * (gm * 50 - 1) ** 2 / (1 + gm * 8.0) ** 2
    assert away["switch"] == pytest.approx(expected, rel=1e-9)


def test_measured_noise_scales_its_own_part():
    base = noise_factor(**dict(LINEAR, gm=0.015))
    scaled = noise_factor(**dict(LINEAR, gm=0.015), switch_noise=0.5, load_noise=2.0)
    assert scaled["switch"] == pytest.approx(0.5 * base["switch"], rel=1e-9)
    assert scaled["load"] == pytest.approx(2 * base["load"], rel=1e-9)
    assert scaled["lna"] == base["lna"]


def test_port_capacitance_moves_the_match():
    plain = noise_factor(**LINEAR)
    loaded = noise_factor(**LINEAR, c_port=2e-12)
    assert plain["z_in"].imag == pytest.approx(0.0, abs=1e-9)
    assert loaded["z_in"].imag < -5
    assert loaded["s11_db"] > plain["s11_db"]


def test_dac_reaches_the_first_harmonic_only_through_mismatch():
    assert dac_density(1e-22, 0.0) == 0.0
    assert dac_density(1e-22, 0.01) == pytest.approx(1e-22 * 1e-4 / (FOLDING ** 2 * 8), rel=1e-12)
    result = noise_factor(**LINEAR, dac=4 * 1.380649e-23 * 290 / 22)
    assert result["dac"] == pytest.approx(result["load"], rel=1e-9)


@pytest.mark.parametrize("name, value", [
    ("rs", -50.0), ("r_switch", 0.0), ("gm", -0.02), ("gamma", float("nan")),
    ("temperature", -1.0), ("load", float("inf")), ("load", complex(-22, 1)), ("folding", 1.2),
    ("switch_noise", -1.0), ("dac", float("nan")),
])
def test_bad_input_raises(name, value):
    with pytest.raises(MeasurementError):
        noise_factor(**dict(LINEAR, **{name: value}))


def test_bad_output_and_load_raise():
    with pytest.raises(MeasurementError):
        noise_factor(**LINEAR, output="voltage")
    with pytest.raises(MeasurementError):
        noise_factor(**LINEAR, c_port=-1e-12)
    with pytest.raises(MeasurementError):
        load_impedance(math.nan)
    with pytest.raises(MeasurementError):
        dac_density(-1e-22, 0.01)


def test_first_order_rejects_bad_input():
    with pytest.raises(MeasurementError):
        first_order(50.0, 5.0, -22.0, 0.02, 1.8, 290.0)
    with pytest.raises(MeasurementError):
        first_order(50.0, 5.0, 22.0, 0.02, math.inf, 290.0)


# ---------------------------------------------------------------------------
# Noise budget bench
# ---------------------------------------------------------------------------

def _bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "bench" / "noise_budget.py"
    spec = importlib.util.spec_from_file_location("noise_budget", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("corner, files", [
    ("tt",      ["parameters_fet_tt", "parameters_res_nom", "corners/tt.spice", "res_typical__cap_typical.spice"]),
    ("ss_cold", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high__lin"]),
    ("ff_hot",  ["parameters_fet_ff", "parameters_res_low", "corners/ff/specialized", "res_low__cap_low.spice"]),
])
def test_bench_header_takes_the_corner_files(corner, files):
    text = _bench().header(corner, 1.62, -20)
    for name in files:
        assert name in text
    assert ".temp -20" in text and ".param vdd=1.62" in text


def test_bench_reaches_rf_core_by_its_ports():
    line = blocks.core("pas", "prf", ["pbb0"] + ["pbb"] * 7, "0", active=(), passive=(4,))
    nodes = line.replace("\n+", " ").split()
    assert nodes[0] == "Xpas" and nodes[-1] == "rf_core"
    assert len(nodes) == 2 + 27
    lo_a, lo_p = nodes[10:18], nodes[18:26]
    assert lo_a == ["zero"] * 8
    assert lo_p == ["zero"] * 4 + ["lo"] + ["zero"] * 3


def test_bench_refuses_a_missing_core():
    with pytest.raises(MeasurementError):
        _bench().netlist("tests/cases/nokit_core.spice")
