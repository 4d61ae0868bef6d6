# ---------------------------------------------------------------------------
# test_stress.py  tests of the device stress figures
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from anser import stress
from anser.stress import Device
from anser.waveform import MeasurementError, read_table

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).parent / "cases"
FREQUENCY = 403.5e6
PERIOD    = 1 / FREQUENCY
CYCLES    = 24
VDD       = 1.8

SWITCH = Device("m1", "d", "g", "s", "vss", "n")


def record(**nodes):
    """A record whose columns are the given node waveforms, one sample each step."""
    length = len(next(iter(nodes.values())))
    table = {"time": np.arange(length) * 1e-12}
    table |= {f"v({node})": np.asarray(values, dtype=float) for node, values in nodes.items()}
    return table


# ---------------------------------------------------------------------------
# One device
# ---------------------------------------------------------------------------

def test_known_switch_from_file():
    # gate 0.6 to 2.1 V, drain 0.5 V, source 0.7 V: GD 1.6, GS 1.4, DS 0.2,
    # and gate to body 0.6 V from the off samples only
    table = read_table(CASES / "stress_switch.txt", ["time", "v(d)", "v(g)", "v(s)"])
    peaks, forward = stress.device_peaks(table, SWITCH)
    assert peaks == pytest.approx({"gs": 1.4, "gd": 1.6, "ds": 0.2, "gb": 0.6}, abs=1e-9)
    assert forward == pytest.approx(-0.5, abs=1e-9)

    found = stress.stress(table, [SWITCH], VDD)
    assert found["margin_v"] == pytest.approx(-0.2, abs=1e-9)
    assert (found["worst"].device, found["worst"].pair) == ("m1", "gd")


def test_doubled_swing_doubles_figures():
    # the gate swing above 0.6 V doubled, and drain and source 0.2 V further apart
    table = record(d=[0.4] * 4, g=[0.6, 3.6, 3.6, 0.6], s=[0.8] * 4)
    peaks, _ = stress.device_peaks(table, SWITCH)
    assert peaks["gd"] == pytest.approx(3.2, abs=1e-9)
    assert peaks["gs"] == pytest.approx(2.8, abs=1e-9)
    assert peaks["ds"] == pytest.approx(0.4, abs=1e-9)
    assert stress.stress(table, [SWITCH], VDD)["margin_v"] == pytest.approx(1.4, abs=1e-9)


def test_negative_gate_counts_by_magnitude():
    table = record(d=[0.7] * 3, g=[0.7, -1.2, 0.7], s=[0.7] * 3)
    peaks, _ = stress.device_peaks(table, SWITCH)
    assert peaks["gs"] == pytest.approx(1.9, abs=1e-9)
    assert peaks["gd"] == pytest.approx(1.9, abs=1e-9)


def test_nmos_junction_sign():
    below = record(d=[0.3, -0.2, 0.3], g=[0.0] * 3, s=[0.3] * 3)
    above = record(d=[0.3, 0.2, 0.3], g=[0.0] * 3, s=[0.2] * 3)
    assert stress.device_peaks(below, SWITCH)[1] == pytest.approx(0.2, abs=1e-9)
    assert stress.device_peaks(above, SWITCH)[1] == pytest.approx(-0.2, abs=1e-9)


def test_pmos_junction_sign():
    pmos = Device("mp", "d", "g", "vdd_lo", "vdd_lo", "p")
    over = record(d=[1.0, 1.87, 1.0], g=[0.0] * 3, vdd_lo=[VDD] * 3)
    under = record(d=[1.0, 1.73, 1.0], g=[0.0] * 3, vdd_lo=[VDD] * 3)
    assert stress.device_peaks(over, pmos)[1] == pytest.approx(0.07, abs=1e-9)
    assert stress.device_peaks(under, pmos)[1] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Gate to body
# ---------------------------------------------------------------------------

def test_gate_to_body_counts_with_channel_off():
    # gate 2.0 V over drain and source at 1.9 V: no channel, the body sees 2.0 V
    table = record(d=[1.9] * 3, g=[1.9, 2.0, 1.9], s=[1.9] * 3)
    found = stress.stress(table, [SWITCH], VDD)
    assert (found["worst"].pair, found["worst"].volts) == ("gb", pytest.approx(2.0, abs=1e-9))
    assert found["margin_v"] == pytest.approx(0.2, abs=1e-9)


def test_gate_to_body_ignored_with_channel_on():
    # the same gate over 1.5 V has a channel, and only the off samples at 1.4 V count
    table = record(d=[1.5] * 3, g=[1.4, 2.0, 1.4], s=[1.5] * 3)
    peaks, _ = stress.device_peaks(table, SWITCH)
    assert peaks["gb"] == pytest.approx(1.4, abs=1e-9)
    assert stress.stress(table, [SWITCH], VDD)["margin_v"] == pytest.approx(-0.4, abs=1e-9)


def test_gate_to_body_absent_when_never_off():
    table = record(d=[0.0] * 3, g=[1.8] * 3, s=[0.0] * 3)
    peaks, _ = stress.device_peaks(table, SWITCH)
    assert "gb" not in peaks


def test_pmos_gate_to_body_mirrored():
    pmos = Device("mp", "d", "g", "s", "vdd_lo", "p")
    off = record(d=[0.2] * 2, g=[0.0] * 2, s=[0.2] * 2, vdd_lo=[VDD] * 2)
    on = record(d=[0.6] * 2, g=[0.0] * 2, s=[0.6] * 2, vdd_lo=[VDD] * 2)
    assert stress.device_peaks(off, pmos)[0]["gb"] == pytest.approx(1.8, abs=1e-9)
    assert "gb" not in stress.device_peaks(on, pmos)[0]


# ---------------------------------------------------------------------------
# Worst pick
# ---------------------------------------------------------------------------

def test_worst_device_in_both_orders():
    lower = Device("lower", "d1", "g", "s", "vss", "n")
    higher = Device("higher", "d2", "g", "s", "vss", "n")
    table = record(d1=[0.5] * 2, d2=[0.2] * 2, g=[0.6, 2.1], s=[0.7] * 2)
    for devices in ([lower, higher], [higher, lower]):
        found = stress.stress(table, devices, VDD)
        assert (found["worst"].device, found["worst"].pair) == ("higher", "gd")
        assert found["margin_v"] == pytest.approx(0.1, abs=1e-9)


def test_worst_pair_in_both_orders():
    table = record(d=[0.5] * 2, g=[0.6, 2.1], s=[0.7] * 2)
    assert stress.stress(table, [SWITCH], VDD)["worst"].pair == "gd"
    swapped = Device("m1", "s", "g", "d", "vss", "n")
    assert stress.stress(table, [swapped], VDD)["worst"].pair == "gs"


def test_worst_junction_in_both_orders():
    first = Device("first", "d1", "g", "s", "vss", "n")
    second = Device("second", "d2", "g", "s", "vss", "n")
    table = record(d1=[0.3, -0.05], d2=[0.3, -0.12], g=[0.0] * 2, s=[0.3] * 2)
    for devices in ([first, second], [second, first]):
        junction = stress.stress(table, devices, VDD)["junction"]
        assert (junction.device, junction.volts) == ("second", pytest.approx(0.12, abs=1e-9))


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

def test_garbled_record_fails():
    with pytest.raises(MeasurementError, match="fields"):
        read_table(CASES / "stress_garbled.txt", ["time", "v(d)", "v(g)", "v(s)"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "stress.txt", ["time"])


def test_missing_column_fails():
    table = record(d=[0.5] * 2, g=[0.6] * 2)
    with pytest.raises(MeasurementError, match=r"no column v\(s\)"):
        stress.stress(table, [SWITCH], VDD)


def test_non_finite_column_fails():
    table = record(d=[0.5] * 2, g=[0.6, np.nan], s=[0.7] * 2)
    with pytest.raises(MeasurementError, match="non-finite"):
        stress.device_peaks(table, SWITCH)


def test_unknown_type_and_empty_list_fail():
    with pytest.raises(MeasurementError, match="type"):
        Device("m1", "d", "g", "s", "vss", "x")
    with pytest.raises(MeasurementError, match="no device"):
        stress.stress(record(d=[0.5] * 2), [], VDD)


def test_short_record_fails():
    table = record(d=[0.5] * 4)
    with pytest.raises(MeasurementError, match="does not span"):
        stress.window(table, 1e-12, 5e-12)


# ---------------------------------------------------------------------------
# Receiver record
# ---------------------------------------------------------------------------

def receiver(drift=0.0, supply=VDD):
    """Eight ideal phases: each gate 0.65 to 2.52 V in its eighth, each driver
    0 to 1.7 V, bb3 lower than the rest, one driver dipping to -0.04 V."""
    time = np.linspace((CYCLES - 2.1) * PERIOD, CYCLES * PERIOD, 4201)
    phase = (time * FREQUENCY) % 1
    high = [((phase >= k / 8) & (phase < (k + 1) / 8)).astype(float) for k in range(8)]
    creep = drift * (time - time[0]) / (time[-1] - time[0])
    nodes = {"vdd_lo": supply + 0 * time, "xdut.rf": 0.62 + 0 * time, "xdut.bbcm": 0.65 + 0 * time}
    for k in range(8):
        gate = 0.65 + 1.87 * high[k] + creep
        nodes |= {f"bb{k}": (0.55 if k == 3 else 0.60) + 0 * time,
                  f"xdut.lo_p{k}": gate, f"xdut.drv_p{k}": gate,
                  f"xdut.xlo{k}.drv": 1.7 * high[k], f"xdut.off{k}": 1.7 * (1 - high[k])}
    for k in range(8):
        nodes[f"xdut.rfsh{k}"] = nodes[f"xdut.drv_p{(k + 4) % 8}"]
    nodes["xdut.xlo5.drv"][2500] = -0.04
    return {"time": time} | {f"v({node})": values for node, values in nodes.items()}


def test_receiver_devices():
    devices = stress.receiver_devices()
    assert len(devices) == 40
    switch = {device.name: device for device in devices}["xdut.xcore.xpassive.xm1"]
    assert (switch.drain, switch.gate, switch.source) == ("bb1", "xdut.lo_p5", "xdut.rf")
    refresh = {device.name: device for device in devices}["xdut.xlo2.xmr"]
    assert (refresh.drain, refresh.gate, refresh.source) == ("xdut.drv_p2", "xdut.rfsh2", "xdut.bbcm")


def test_receiver_known_answer():
    found = stress.analyse(receiver(), FREQUENCY, CYCLES, VDD)
    assert (found["worst"].device, found["worst"].pair) == ("xdut.xcore.xpassive.xm3", "gd")
    assert found["worst"].volts == pytest.approx(1.97, abs=1e-9)
    assert found["margin_v"] == pytest.approx(0.17, abs=1e-9)
    assert found["groups"]["refresh"].volts == pytest.approx(1.87, abs=1e-9)
    assert found["groups"]["driver"].volts == pytest.approx(1.84, abs=1e-9)
    assert (found["junction"].device, found["junction"].volts) == ("xdut.xlo5.xmn4p", pytest.approx(0.04, abs=1e-9))
    assert found["gate_peak_v"] == pytest.approx(2.52, abs=1e-9)
    assert found["gate_low_v"] == pytest.approx(0.65, abs=1e-9)


def test_receiver_low_level_must_settle():
    assert stress.analyse(receiver(drift=0.001), FREQUENCY, CYCLES, VDD)["gate_low_drift_v"] < 0.001
    with pytest.raises(MeasurementError, match="not settled"):
        stress.analyse(receiver(drift=0.01), FREQUENCY, CYCLES, VDD)


def test_receiver_supply_must_match_corner():
    with pytest.raises(MeasurementError, match="vdd_lo"):
        stress.analyse(receiver(supply=1.62), FREQUENCY, CYCLES, VDD)


def test_receiver_record_too_short():
    with pytest.raises(MeasurementError, match="does not span"):
        stress.analyse(receiver(), FREQUENCY, CYCLES + 1, VDD)


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_FLO_MHZ": "403.5", "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(ROOT / "bench" / "stress.py")], env=environment,
                          capture_output=True, text=True, check=False)


def test_post_script_prints_figures(tmp_path):
    table = receiver()
    names = list(table)
    np.savetxt(tmp_path / "stress.txt", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.15e")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["margin_v"]) == pytest.approx(0.17, abs=1e-5)
    assert float(printed["junction_forward_v"]) == pytest.approx(0.04, abs=1e-5)
    assert float(printed["gate_peak_v"]) == pytest.approx(2.52, abs=1e-5)
    assert printed["worst_device"] == "xdut.xcore.xpassive.xm3"


def test_post_script_fails_without_record(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "margin_v" not in done.stdout
