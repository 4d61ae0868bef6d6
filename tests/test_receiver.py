# ---------------------------------------------------------------------------
# test_receiver.py  tests of the tone-pair figures
# ---------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from anser.receiver import COLUMNS, analyse, deck, gm_rs, leak_dbm, window_figures
from anser.waveform import MeasurementError

FREQUENCY = 403.5e6
CYCLES    = 300
POINTS    = 40
IREF      = 20e-6
VDD       = 1.8
SOURCE    = 0.02
IMPEDANCE = complex(40, -20)
GM        = 0.021
LEAK      = 0.5e-3
LEAK8     = 0.2e-3


def record(phase_deg, gain=complex(0.6, -0.5), lna_current=1.8e-3, dac_current=1.8e-3, creep=0.0, points=POINTS,
           leak=LEAK, leak8=LEAK8, source_leak=0.0, gm=GM, gm_creep=0.0, cycles=CYCLES):
    """A tone pair's run with known answers. The pattern across the paths and a
    fixed offset pattern, which the pair must cancel, ride on 0.66 V. The LO
    leaks to the port at once and eight times the LO, in both runs alike."""
    time = np.linspace(0, cycles / FREQUENCY, cycles * points + 1)
    omega = 2 * math.pi * FREQUENCY
    turn = cmath.exp(1j * math.radians(phase_deg))
    source = SOURCE * turn
    gamma = (IMPEDANCE - 50) / (IMPEDANCE + 50)
    port = source * (1 + gamma) / 2
    pattern = gain * port * (1 + creep * time / time[-1])
    lo = (source_leak + leak) * np.cos(omega * time + 0.4) + leak8 * np.cos(8 * omega * time - 1.1)
    run = {"time": time, "v(src)": (source * np.exp(1j * omega * time)).real + source_leak * np.cos(omega * time + 0.4),
           "v(rf_in)": (port * np.exp(1j * omega * time)).real + 0.001 * np.cos(2 * omega * time) + lo}
    for k in range(8):
        offset = 0.003 * math.cos(2 * math.pi * k / 8 + 1.0)
        run[f"v(bb{k})"] = 0.66 + offset + (pattern * cmath.exp(2j * math.pi * k / 8)).real + 0.01 * np.cos(omega * time + k)
    gate = port * complex(0.96, 0.07)
    run["v(xdut.rf)"] = 0.66 + (gate * np.exp(1j * omega * time)).real
    transconductance = gm * (1 + gm_creep * time / time[-1])
    run["i(vlna)"] = lna_current + transconductance * (gate * np.exp(1j * omega * time)).real
    run["i(vdd)"] = -(dac_current + IREF) * np.ones_like(time)
    run["i(vlo)"] = -4e-3 * np.ones_like(time)
    return run


def write(path, run):
    columns = np.column_stack([run[name] for name in COLUMNS])
    np.savetxt(path, columns, header=" ".join(COLUMNS), comments="", fmt="%.10e")


def test_known_figures():
    # A sine read as straight lines between samples is low by about (pi/points)^2/6.
    figures = window_figures(record(0, points=400), record(180, points=400), FREQUENCY, 250 / FREQUENCY)
    gamma = (IMPEDANCE - 50) / (IMPEDANCE + 50)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(abs(complex(0.6, -0.5))), abs=1e-3)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-3)
    assert figures["zin_re_ohm"] == pytest.approx(40, abs=0.05)
    assert figures["zin_im_ohm"] == pytest.approx(-20, abs=0.05)
    assert figures["zin_phase_deg"] == pytest.approx(math.degrees(math.atan2(-20, 40)), abs=0.05)
    assert figures["gmrs"] == pytest.approx(GM * 50, abs=1e-3)


def test_lo_leak_power():
    # 0.5 mV across 50 ohm is 10 uA, 2.5 nW or -56.02 dBm; 0.2 mV is -63.98 dBm.
    run0, run180 = record(0, points=400), record(180, points=400)
    start = 250 / FREQUENCY
    assert leak_dbm(run0, run180, FREQUENCY, start) == pytest.approx(-56.02, abs=0.02)
    assert leak_dbm(run0, run180, FREQUENCY, start, 8) == pytest.approx(-63.98, abs=0.02)


def test_lo_leak_is_taken_across_the_source_resistor():
    # 0.2 mV of LO on the source and 0.7 mV on the port leave 0.5 mV across Rs.
    run0, run180 = record(0, points=400, source_leak=0.2e-3), record(180, points=400, source_leak=0.2e-3)
    assert leak_dbm(run0, run180, FREQUENCY, 250 / FREQUENCY) == pytest.approx(-56.02, abs=0.02)


def test_tone_is_not_leak():
    run0, run180 = record(0, leak=0.0), record(180, leak=0.0)
    assert leak_dbm(run0, run180, FREQUENCY, 250 / FREQUENCY) < -150


def test_pair_order_does_not_flip_the_match():
    forward = window_figures(record(0), record(180), FREQUENCY, 250 / FREQUENCY)
    backward = window_figures(record(180), record(0), FREQUENCY, 250 / FREQUENCY)
    for name in ("cg_db", "s11_db", "gmrs", "zin_phase_deg"):
        assert backward[name] == pytest.approx(forward[name], abs=1e-6)


def test_same_phase_pair_has_no_tone():
    with pytest.raises(MeasurementError):
        window_figures(record(0), record(0), FREQUENCY, 250 / FREQUENCY)


def test_analyse_files(tmp_path):
    write(tmp_path / "a.txt", record(0))
    write(tmp_path / "b.txt", record(180))
    figures = analyse(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, VDD, CYCLES, IREF)
    assert figures["power_mw"] == pytest.approx(VDD * (1.8e-3 + IREF + 4e-3) * 1e3, rel=1e-6)
    assert figures["power_core_mw"] == pytest.approx(VDD * (1.8e-3 + IREF) * 1e3, rel=1e-6)
    assert figures["power_lo_mw"] == pytest.approx(VDD * 4e-3 * 1e3, rel=1e-6)
    assert figures["idac_ma"] == pytest.approx(1.8, rel=1e-6)
    assert figures["current_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["lo_leak_dbm"] == pytest.approx(-56.02, abs=0.05)


def test_unsettled_current_fails(tmp_path):
    write(tmp_path / "a.txt", record(0, lna_current=1.77e-3))
    write(tmp_path / "b.txt", record(180, lna_current=1.77e-3))
    with pytest.raises(MeasurementError, match="not settled"):
        analyse(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, VDD, CYCLES, IREF)


def test_creeping_gain_fails(tmp_path):
    write(tmp_path / "a.txt", record(0, creep=0.1))
    write(tmp_path / "b.txt", record(180, creep=0.1))
    with pytest.raises(MeasurementError, match="moved"):
        analyse(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, VDD, CYCLES, IREF)


def test_short_or_missing_record_fails(tmp_path):
    write(tmp_path / "a.txt", record(0))
    short = {name: values[: len(values) // 2] for name, values in record(180).items()}
    write(tmp_path / "b.txt", short)
    with pytest.raises(MeasurementError):
        analyse(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, VDD, CYCLES, IREF)
    with pytest.raises(MeasurementError):
        analyse(tmp_path / "a.txt", tmp_path / "missing.txt", FREQUENCY, VDD, CYCLES, IREF)


# ---------------------------------------------------------------------------
# Short pair for gm*Rs alone
# ---------------------------------------------------------------------------

SHORT = 150


def test_gm_rs_known_value(tmp_path):
    write(tmp_path / "a.txt", record(0, gm=0.019, cycles=SHORT, creep=0.5))
    write(tmp_path / "b.txt", record(180, gm=0.019, cycles=SHORT, creep=0.5))
    # The gain still creeps, which the short pair does not judge.
    assert gm_rs(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, SHORT, IREF) == pytest.approx(0.95, abs=1e-3)


def test_gm_rs_creeping_fails(tmp_path):
    # 1 % over the record is 0.17 % over 25 cycles, under the bar; 3 % is over it.
    write(tmp_path / "a.txt", record(0, cycles=SHORT, gm_creep=0.01))
    write(tmp_path / "b.txt", record(180, cycles=SHORT, gm_creep=0.01))
    gm_rs(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, SHORT, IREF)
    write(tmp_path / "a.txt", record(0, cycles=SHORT, gm_creep=0.03))
    write(tmp_path / "b.txt", record(180, cycles=SHORT, gm_creep=0.03))
    with pytest.raises(MeasurementError, match="moved"):
        gm_rs(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, SHORT, IREF)


def test_gm_rs_unsettled_current_or_short_record_fails(tmp_path):
    write(tmp_path / "a.txt", record(0, cycles=SHORT, lna_current=1.77e-3))
    write(tmp_path / "b.txt", record(180, cycles=SHORT, lna_current=1.77e-3))
    with pytest.raises(MeasurementError, match="not settled"):
        gm_rs(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, SHORT, IREF)
    write(tmp_path / "a.txt", record(0, cycles=SHORT))
    write(tmp_path / "b.txt", record(180, cycles=SHORT // 2))
    with pytest.raises(MeasurementError, match="before"):
        gm_rs(tmp_path / "a.txt", tmp_path / "b.txt", FREQUENCY, SHORT, IREF)
    with pytest.raises(MeasurementError):
        gm_rs(tmp_path / "a.txt", tmp_path / "missing.txt", FREQUENCY, SHORT, IREF)


def test_deck_conditions_follow_the_header(tmp_path):
    bench = tmp_path / "receive.sp"
    bench.write_text("* bench\n.param vdd = 1.62\n.param cycles = 300\n.control\nrun\n.endc\n.end\n")
    text = deck(bench, "h.spice", "n.spice", 11, ".param vdd = 1.8\n.param cycles = 150")
    assert text.index('.include "h.spice"') < text.index(".param vdd = 1.8") < text.index(".control")
    assert text.index(".param cycles = 300") < text.index(".param cycles = 150")
    assert ".param code = 11\n" in text and text.rstrip().endswith(".end") and text.count(".end\n") == 1
