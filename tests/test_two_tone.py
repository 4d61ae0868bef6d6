# ---------------------------------------------------------------------------
# test_two_tone.py  tests of the two-tone products and IIP3
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from anser import two_tone
from anser.two_tone import OFFSET_HIGH, OFFSET_IM3, OFFSET_LOW, baseband, iip3_dbm, slope
from anser.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
FLO   = 403.5e6
STEP  = 20e-12
IREF  = 20e-6
PATHS = 8


def grid(length=two_tone.WINDOW + two_tone.SHIFT, start=1.5e-6):
    return start + np.arange(0, length + STEP / 2, STEP)


def sequence(t, amplitude, offset, degrees=0.0, order=1):
    """Path voltages of a product at a signed offset: a tone above the LO turns
    forward by 45 degrees a path."""
    return [amplitude * np.cos(2 * math.pi * abs(offset) * t + math.copysign(1, offset) * order * 2 * math.pi * k / PATHS
                               + math.radians(degrees)) for k in range(PATHS)]


def add(*groups):
    return [sum(parts) for parts in zip(*groups)]


def ripple(t, amplitude=0.01):
    """LO feed-through and a common mode, which the combination must reject."""
    return [amplitude * np.cos(2 * math.pi * FLO * t + 2 * math.pi * k / PATHS) + 0.65
            + 0.002 * np.cos(2 * math.pi * (OFFSET_HIGH - OFFSET_LOW) * t) for k in range(PATHS)]


def emf(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def run_of(t, paths, level_dbm=-16.0):
    amplitude = emf(level_dbm)
    source = amplitude * (np.cos(2 * math.pi * (FLO + OFFSET_LOW) * t) + np.cos(2 * math.pi * (FLO + OFFSET_HIGH) * t))
    table = {"time": t, "v(src)": source, "v(rf_in)": 0.6 * source, "i(vlna)": np.full_like(t, 1.7e-3),
             "i(vdd)": np.full_like(t, -(1.7e-3 + IREF))}
    table |= {f"v(bb{k})": path for k, path in enumerate(paths)}
    return table


# baseband

def test_baseband_reads_each_sideband_at_its_own_sign():
    t = grid()
    paths = add(sequence(t, 1e-4, OFFSET_IM3, 30), sequence(t, 3e-5, -OFFSET_IM3, -50),
                sequence(t, 0.05, OFFSET_LOW), sequence(t, 0.02, OFFSET_HIGH), ripple(t))
    upper = baseband(t, paths, OFFSET_IM3, t[-1] - two_tone.WINDOW)
    lower = baseband(t, paths, -OFFSET_IM3, t[-1] - two_tone.WINDOW)
    assert abs(upper) == pytest.approx(1e-4, rel=2e-3)
    assert math.degrees(np.angle(upper)) == pytest.approx(30, abs=0.5)
    assert abs(lower) == pytest.approx(3e-5, rel=5e-3)


def test_baseband_of_tones():
    t = grid()
    paths = add(sequence(t, 0.05, OFFSET_LOW), sequence(t, 0.02, OFFSET_HIGH), ripple(t))
    start = t[-1] - two_tone.WINDOW
    assert abs(baseband(t, paths, OFFSET_LOW, start)) == pytest.approx(0.05, rel=1e-3)
    assert abs(baseband(t, paths, OFFSET_HIGH, start)) == pytest.approx(0.02, rel=1e-3)
    assert abs(baseband(t, paths, -OFFSET_LOW, start)) < 1e-6


def test_baseband_rejects_partial_cycles_and_missing_paths():
    t = grid()
    paths = sequence(t, 1e-3, OFFSET_IM3)
    with pytest.raises(MeasurementError):
        baseband(t, paths, 1.3e6, t[0])
    with pytest.raises(MeasurementError):
        baseband(t, paths[:7], OFFSET_IM3, t[0])


# one run

def test_tones_reads_product_and_image():
    t = grid()
    paths = add(sequence(t, 2e-5, OFFSET_IM3), sequence(t, 1e-7, -OFFSET_IM3), sequence(t, 0.05, OFFSET_LOW),
                sequence(t, 0.02, OFFSET_HIGH), ripple(t))
    figures, amplitude, product = two_tone.tones(run_of(t, paths), FLO, -16.0, IREF)
    assert amplitude == pytest.approx(emf(-16.0), rel=1e-3)
    assert figures["tone1_dbm"] == pytest.approx(-16.0, abs=0.005)
    assert abs(product) == pytest.approx(2e-5, rel=5e-3)
    assert figures["im3_out_dbv"] == pytest.approx(20 * math.log10(2e-5), abs=0.05)
    assert figures["im3_over_image_db"] == pytest.approx(46.0, abs=0.5)
    assert figures["tone1_gain_db"] == pytest.approx(20 * math.log10(0.05 / (emf(-16.0) / 2)), abs=0.01)
    assert figures["tone1_s11_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert abs(figures["im3_drift_db"]) < 0.01


def test_tones_refuses_reversed_path_order():
    t = grid()
    paths = add(sequence(t, 2e-5, OFFSET_IM3), sequence(t, 0.05, OFFSET_LOW), sequence(t, 0.02, OFFSET_HIGH))
    with pytest.raises(MeasurementError, match="sideband"):
        two_tone.tones(run_of(t, paths[::-1]), FLO, -16.0, IREF)


def test_tones_refuses_wrong_level_and_short_record():
    t = grid()
    paths = add(sequence(t, 2e-5, OFFSET_IM3), sequence(t, 0.05, OFFSET_LOW), sequence(t, 0.02, OFFSET_HIGH))
    with pytest.raises(MeasurementError, match="dBm at the source"):
        two_tone.tones(run_of(t, paths, -10.0), FLO, -16.0, IREF)
    short = grid(length=two_tone.WINDOW)
    paths = add(sequence(short, 2e-5, OFFSET_IM3), sequence(short, 0.05, OFFSET_LOW), sequence(short, 0.02, OFFSET_HIGH))
    with pytest.raises(MeasurementError, match="shorter"):
        two_tone.tones(run_of(short, paths), FLO, -16.0, IREF)


def test_tones_refuses_unsettled_current():
    t = grid()
    paths = add(sequence(t, 2e-5, OFFSET_IM3), sequence(t, 0.05, OFFSET_LOW), sequence(t, 0.02, OFFSET_HIGH))
    run = run_of(t, paths)
    run["i(vlna)"] = run["i(vlna)"] * 1.05
    with pytest.raises(MeasurementError, match="not settled"):
        two_tone.tones(run, FLO, -16.0, IREF)


def test_read_run_refuses_other_and_garbled_records():
    with pytest.raises(MeasurementError):
        two_tone.read_run(CASES / "rc_tran.txt")
    with pytest.raises(MeasurementError):
        two_tone.read_run(CASES / "garbled_truncated.txt")
    with pytest.raises(MeasurementError):
        two_tone.read_run(CASES / "missing.txt")


# IIP3

def test_iip3_of_known_product():
    # An IIP3 of +20 dBm is an EMF of 6.325 V; a tone of EMF a gives a product of a^3 / 6.325^2 at the input.
    gain = 0.4 * np.exp(0.3j)
    intercept = emf(20.0)
    for level in (-16.0, -4.0):
        amplitude = emf(level)
        product = gain * amplitude ** 3 / intercept ** 2
        assert iip3_dbm(amplitude, product, gain) == pytest.approx(20.0, abs=1e-9)
    assert iip3_dbm(emf(-16.0), 2 * gain * emf(-16.0) ** 3 / intercept ** 2, gain) == pytest.approx(17.0, abs=0.02)


def test_iip3_refuses_zero_gain():
    with pytest.raises(MeasurementError):
        iip3_dbm(0.1, 1e-6, 0)


def test_slope_and_judged_pairs():
    assert slope((-16.0, -100.0), (-10.0, -82.0)) == pytest.approx(3.0)
    assert slope((-10.0, -82.0), (-4.0, -70.0)) == pytest.approx(2.0)
    assert two_tone.judged({"a": 3.0, "b": 2.0, "c": 3.25, "d": -3.0}) == ["a", "c"]
    with pytest.raises(MeasurementError):
        slope((-10.0, -82.0), (-10.0, -80.0))


def test_usable_needs_clear_and_settled_product():
    assert two_tone.usable({"im3_over_image_db": 30.0, "im3_drift_db": 0.05})
    assert not two_tone.usable({"im3_over_image_db": 10.0, "im3_drift_db": 0.05})
    assert not two_tone.usable({"im3_over_image_db": 30.0, "im3_drift_db": -0.5})


# deck

BENCH = """* bench
.include ../ip/anser_rx.spice
.param level_dbm = -16
.control
option reltol = 1e-4
run
.endc
.end
"""


def test_deck_sets_level_pilot_and_reltol(tmp_path):
    bench = tmp_path / "bench" / "two_tone.sp"
    bench.parent.mkdir()
    bench.write_text(BENCH)
    text = two_tone.deck(bench, "h.spice", "n.spice", 5, -10.0, 3e-5)
    assert ".param level_dbm = -10\n" in text and ".param tones = 1\n" in text
    assert "option reltol = 3e-05" in text and "option reltol = 1e-4" not in text
    assert text.index(".param level_dbm = -10") > text.index('.include "h.spice"')
    pilot = two_tone.deck(bench, "h.spice", "n.spice", 5)
    assert ".param pilot = 1\n" in pilot and ".param tones = 0\n" in pilot


def test_deck_refuses_bench_without_reltol(tmp_path):
    bench = tmp_path / "two_tone.sp"
    bench.write_text(BENCH.replace("option reltol = 1e-4\n", ""))
    with pytest.raises(MeasurementError):
        two_tone.deck(bench, "h.spice", "n.spice", 5, -10.0, 3e-5)
