# ---------------------------------------------------------------------------
# stress.py  terminal voltages of devices around the boosted gates
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from anser.waveform import MeasurementError

PATHS   = 8
GROUND  = {"0", "vss", "gnd"}
SUPPLY  = "vdd_lo"

# Gate to body counts only while the device has no channel: V_GS and V_GD both
# below CHANNEL (NMOS) or both above -CHANNEL (PMOS). The model's vth of the
# lowest device here, the lvt switch at ff and 85 C, is 0.46 V, so 0.3 V leaves
# no instant counted as off that could hold a channel.
CHANNEL = 0.3

# A gate whose low level moves by more than SETTLED between the last two LO
# cycles is still being refreshed, and its peaks would still be climbing.
SETTLED = 0.003

# Each LO cycle is resampled at this many points for the low level, since the
# simulator's steps crowd at the edges.
RESAMPLE = 2000

PAIRS = ("gs", "gd", "ds", "gb")


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    kind:   str

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise MeasurementError(f"{self.name}: type {self.kind!r}, expected 'n' or 'p'")


@dataclass(frozen=True)
class Peak:
    device: str
    pair:   str
    volts:  float


# ---------------------------------------------------------------------------
# Receiver devices
# ---------------------------------------------------------------------------

def switch_gates():
    return [f"xdut.lo_p{k}" for k in range(PATHS)]


def buffer_outputs():
    return [f"xdut.drv_p{k}" for k in range(PATHS)]


def receiver_groups():
    """Every device of the receiver with a terminal on a boosted gate node, by role."""
    groups = {"switch": [], "refresh": [], "keeper": [], "driver": []}
    for j in range(PATHS):
        gate = f"xdut.lo_p{(j + 4) % PATHS}"
        groups["switch"].append(Device(f"xdut.xcore.xpassive.xm{j}", f"bb{j}", gate, "xdut.rf", "vss", "n"))
    for k in range(PATHS):
        buffer, output = f"xdut.xlo{k}", f"xdut.drv_p{k}"
        groups["refresh"].append(Device(f"{buffer}.xmr", output, f"xdut.rfsh{k}", "xdut.bbcm", "vss", "n"))
        groups["keeper"].append(Device(f"{buffer}.xmk", output, SUPPLY, "xdut.bbcm", "vss", "n"))
        groups["driver"] += [
            Device(f"{buffer}.xmn4p", f"{buffer}.drv", f"xdut.off{k}", "vss",  "vss",  "n"),
            Device(f"{buffer}.xmp4p", f"{buffer}.drv", f"xdut.off{k}", SUPPLY, SUPPLY, "p"),
        ]
    return groups


def receiver_devices():
    return [device for group in receiver_groups().values() for device in group]


def columns(devices, extra=()):
    """Record columns that the devices' terminals and the extra nodes need."""
    nodes = [node for device in devices for node in (device.drain, device.gate, device.source, device.body)]
    return list(dict.fromkeys(f"v({node})" for node in [*nodes, *extra] if node.lower() not in GROUND))


# ---------------------------------------------------------------------------
# Record window
# ---------------------------------------------------------------------------

def window(record, start, stop):
    """The record's samples from start to stop; the record must span both."""
    if "time" not in record:
        raise MeasurementError("record has no time column")
    t = np.asarray(record["time"], dtype=float)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window [{start}, {stop}] is empty")
    slack = 1e-6 * (stop - start)
    if t[0] > start + slack or t[-1] < stop - slack:
        raise MeasurementError(f"record [{t[0]:.6g}, {t[-1]:.6g}] s does not span the window [{start:.6g}, {stop:.6g}] s")
    inside = (t >= start - slack) & (t <= stop + slack)
    return {name: np.asarray(values, dtype=float)[inside] for name, values in record.items()}


def voltage(record, node):
    if node.lower() in GROUND:
        return np.zeros_like(record["time"])
    name = f"v({node})"
    if name not in record:
        raise MeasurementError(f"record has no column {name}")
    values = record[name]
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return values


# ---------------------------------------------------------------------------
# Stress of one device
# ---------------------------------------------------------------------------

def device_peaks(record, device):
    """Largest |V| of each terminal pair over the record, and the largest
    forward bias of its drain and source junctions. Gate to body is left out
    where the channel never turns off."""
    vd, vg, vs, vb = (voltage(record, node) for node in (device.drain, device.gate, device.source, device.body))
    vgs, vgd = vg - vs, vg - vd
    peaks = {"gs": np.max(np.abs(vgs)), "gd": np.max(np.abs(vgd)), "ds": np.max(np.abs(vd - vs))}

    if device.kind == "n":
        off = (vgs < CHANNEL) & (vgd < CHANNEL)
        forward = max(np.max(vb - vd), np.max(vb - vs))
    else:
        off = (vgs > -CHANNEL) & (vgd > -CHANNEL)
        forward = max(np.max(vd - vb), np.max(vs - vb))
    if np.any(off):
        peaks["gb"] = np.max(np.abs(vg - vb)[off])
    return {pair: float(value) for pair, value in peaks.items()}, float(forward)


# ---------------------------------------------------------------------------
# Stress of a device list
# ---------------------------------------------------------------------------

def stress(record, devices, bound):
    """Worst terminal pair against bound, and the worst junction, over the record."""
    if not devices:
        raise MeasurementError("no device to judge")
    if not (math.isfinite(bound) and bound > 0):
        raise MeasurementError(f"stress bound {bound} V is not a positive voltage")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise MeasurementError("device names repeat")

    worst, junction, pairs = None, None, {pair: None for pair in PAIRS}
    for device in devices:
        peaks, forward = device_peaks(record, device)
        for pair, volts in peaks.items():
            if worst is None or volts > worst.volts:
                worst = Peak(device.name, pair, volts)
            if pairs[pair] is None or volts > pairs[pair].volts:
                pairs[pair] = Peak(device.name, pair, volts)
        if junction is None or forward > junction.volts:
            junction = Peak(device.name, "junction", forward)

    return {"margin_v": worst.volts - bound, "worst": worst, "junction": junction, "pairs": pairs}


# ---------------------------------------------------------------------------
# Gate levels
# ---------------------------------------------------------------------------

def cycle_lows(record, node, start, period, cycles):
    """Median of a gate over each LO cycle from start, on a uniform grid.
    The gate is high for an eighth of the cycle, so the median is its low level."""
    t, x = record["time"], voltage(record, node)
    lows = []
    for cycle in range(cycles):
        grid = start + period * (cycle + (np.arange(RESAMPLE) + 0.5) / RESAMPLE)
        lows.append(float(np.median(np.interp(grid, t, x))))
    return lows


def gate_levels(record, gates, start, period):
    """Low level of each gate over the two cycles from start, which must agree
    within SETTLED; and the highest level of any gate."""
    lows, drift = [], 0.0
    for gate in gates:
        first, second = cycle_lows(record, gate, start, period, 2)
        if not abs(second - first) <= SETTLED:
            raise MeasurementError(f"{gate} low level moved from {first:.4f} to {second:.4f} V "
                                   f"between the last two cycles: not settled")
        lows.append(second)
        drift = max(drift, abs(second - first))
    peak = max(float(np.max(voltage(record, gate))) for gate in gates)
    return {"gate_low_v": min(lows), "gate_low_high_v": max(lows), "gate_low_drift_v": drift, "gate_peak_v": peak}


# ---------------------------------------------------------------------------
# Receiver record
# ---------------------------------------------------------------------------

def analyse(record, freq, cycles, vdd_lo):
    """Stress figures of the receiver's boosted gates over the last two LO cycles."""
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError("LO frequency must be positive")
    if cycles < 3:
        raise MeasurementError(f"{cycles} LO cycles leave nothing settled to judge")
    period = 1 / freq
    start = (cycles - 2) * period
    last = window(record, start, cycles * period)

    supply = voltage(last, SUPPLY)
    if not np.max(np.abs(supply - vdd_lo)) <= 1e-3:
        raise MeasurementError(f"{SUPPLY} in the record is not the corner's {vdd_lo} V")

    levels = gate_levels(last, switch_gates() + buffer_outputs(), start, period)
    found = stress(last, receiver_devices(), vdd_lo)
    found["groups"] = {role: stress(last, devices, vdd_lo)["worst"] for role, devices in receiver_groups().items()}
    return found | levels
