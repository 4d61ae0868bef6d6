# ---------------------------------------------------------------------------
# two_tone.py  IM3 and IIP3 of the whole receiver
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from anser import harmonic, port, receiver
from anser.waveform import MeasurementError, read_table

PATHS = 8
RS    = port.SOURCE_RESISTANCE

# tone offsets from the LO and the product between them
OFFSET_LOW  = 20e6
OFFSET_HIGH = 39e6
OFFSET_IM3  = 2 * OFFSET_LOW - OFFSET_HIGH

# read window and the earlier window that gives the drift
WINDOW = 2e-6
SHIFT  = 0.5e-6

# acceptance of a run and of a pair of levels
CURRENT_TOLERANCE = 0.01
LEVEL_TOLERANCE_DB = 0.01
SIDEBAND_DB = 20.0
IMAGE_DB = 20.0
DRIFT_DB = 0.2
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3

COLUMNS = ["time", "v(src)", "v(rf_in)", *[f"v(bb{k})" for k in range(PATHS)], "i(vlna)", "i(vdd)"]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def deck(bench, header, netlist, code, level_dbm=None, reltol=None):
    """The two-tone testbench at this code, with both tones at level_dbm
    available each, or with the pilot alone at the IM3 frequency when level_dbm
    is None. reltol replaces the deck's own."""
    text = receiver.deck(bench, header, netlist, code)
    if level_dbm is None:
        settings = ".param tones = 0\n.param pilot = 1\n"
    else:
        settings = f".param tones = 1\n.param pilot = 0\n.param level_dbm = {level_dbm:.6g}\n"
    if reltol is not None:
        text, count = re.subn(r"(?m)^option\s+reltol\s*=.*$", f"option reltol = {reltol:.3g}", text)
        if count != 1:
            raise MeasurementError(f"{bench}: expected one 'option reltol' line in its control section, found {count}")
    return text.replace(".control", settings + ".control", 1)

# ---------------------------------------------------------------------------
# Baseband
# ---------------------------------------------------------------------------


def whole_cycles(freq, window=WINDOW):
    cycles = abs(freq) * window
    if not abs(cycles - round(cycles)) < 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"{window * 1e6:.4g} us holds {cycles:.6g} cycles of {abs(freq) / 1e6:.6g} MHz, "
                               "not a whole number")
    return round(cycles)


def baseband(time, paths, offset, start, window=WINDOW):
    """Complex baseband at a signed offset from the LO, from the eight path
    voltages (path k active in window k of the LO period). A tone above the LO
    lands at a positive offset. The scale is that of the receive bench's path
    pattern: a sinusoidal pattern of amplitude a across the paths reads a."""
    if len(paths) != PATHS:
        raise MeasurementError(f"baseband needs {PATHS} paths, got {len(paths)}")
    cycles = whole_cycles(offset, window)
    phasors = np.array([harmonic.phasor(time, path, abs(offset), start, cycles) for path in paths])
    if offset < 0:
        phasors = np.conj(phasors)
    return harmonic.path_pattern(phasors) / 2


def source_tone(time, voltage, freq, start, window=WINDOW):
    return harmonic.phasor(time, voltage, freq, start, whole_cycles(freq, window))


def available_dbm(emf, rs=RS):
    """Available power of a source of EMF amplitude emf (V) behind rs."""
    if not abs(emf) > 0:
        raise MeasurementError("source tone has no amplitude")
    return 10 * math.log10(abs(emf) ** 2 / (8 * rs) / 1e-3)


def db(value):
    if not abs(value) > 0:
        raise MeasurementError("a baseband product is zero")
    return 20 * math.log10(abs(value))

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------


def read_run(path):
    return read_table(path, COLUMNS)


def _settled(run, start, stop, iref):
    i_lna = harmonic.mean(run["time"], run["i(vlna)"], start, stop)
    i_dac = -harmonic.mean(run["time"], run["i(vdd)"], start, stop) - iref
    error = abs(i_lna - i_dac) / i_dac
    if not error <= CURRENT_TOLERANCE:
        raise MeasurementError(f"LNA current {i_lna * 1e3:.4f} mA is {error:.2%} from the DAC's {i_dac * 1e3:.4f} mA: "
                               "not settled")
    return i_lna, error


def _record(run, window, shift):
    stop = run["time"][-1]
    start = stop - window
    if not run["time"][0] <= stop - window - shift + harmonic.ROUNDING * (stop - run["time"][0]):
        raise MeasurementError(f"record of {(stop - run['time'][0]) * 1e6:.4g} us is shorter than the read window "
                               f"and its shift ({(window + shift) * 1e6:.4g} us)")
    return start, start - shift


def tones(run, flo, level_dbm, iref, window=WINDOW, shift=SHIFT):
    """Wanted and IM3 products of a two-tone run, read over the last window of
    the record and compared with the window shift earlier."""
    time, paths = run["time"], [run[f"v(bb{k})"] for k in range(PATHS)]
    start, earlier = _record(run, window, shift)
    i_lna, error = _settled(run, start, start + window, iref)

    # tones at the source and the port
    figures = {"ilna_ma": i_lna * 1e3, "current_error_pct": error * 100}
    emf = []
    for name, offset in (("tone1", OFFSET_LOW), ("tone2", OFFSET_HIGH)):
        source = source_tone(time, run["v(src)"], flo + offset, start, window)
        pin = source_tone(time, run["v(rf_in)"], flo + offset, start, window)
        wanted, image = baseband(time, paths, offset, start, window), baseband(time, paths, -offset, start, window)
        if not db(wanted) > db(image) + SIDEBAND_DB:
            raise MeasurementError(f"{name} at +{offset / 1e6:g} MHz reads {db(wanted):.1f} dBV against "
                                   f"{db(image):.1f} dBV at -{offset / 1e6:g} MHz: sideband order is wrong")
        figures |= {f"{name}_dbm": available_dbm(source), f"{name}_out_dbv": db(wanted),
                    f"{name}_gain_db": db(wanted) - db(source / 2),
                    f"{name}_s11_db": port.s11_db(port.reflection(pin, source))}
        emf.append(abs(source))
    for name in ("tone1", "tone2"):
        if not abs(figures[f"{name}_dbm"] - level_dbm) <= LEVEL_TOLERANCE_DB:
            raise MeasurementError(f"{name} is {figures[f'{name}_dbm']:.3f} dBm at the source, not {level_dbm:g}")

    # product and its image
    product = baseband(time, paths, OFFSET_IM3, start, window)
    image = baseband(time, paths, -OFFSET_IM3, start, window)
    before = baseband(time, paths, OFFSET_IM3, earlier, window)
    figures |= {"im3_out_dbv": db(product), "image_out_dbv": db(image), "im3_over_image_db": db(product) - db(image),
                "im3_drift_db": db(product) - db(before)}
    return figures, float(np.sqrt(emf[0] * emf[1])), product


def reference(run, flo, iref, window=WINDOW, shift=SHIFT):
    """Conversion of the pilot at the IM3 frequency, baseband over source EMF."""
    time, paths = run["time"], [run[f"v(bb{k})"] for k in range(PATHS)]
    start, earlier = _record(run, window, shift)
    i_lna, error = _settled(run, start, start + window, iref)
    source = source_tone(time, run["v(src)"], flo + OFFSET_IM3, start, window)
    pin = source_tone(time, run["v(rf_in)"], flo + OFFSET_IM3, start, window)
    wanted = baseband(time, paths, OFFSET_IM3, start, window)
    image = baseband(time, paths, -OFFSET_IM3, start, window)
    before = baseband(time, paths, OFFSET_IM3, earlier, window)
    if not db(wanted) > db(image) + SIDEBAND_DB:
        raise MeasurementError(f"pilot reads {db(wanted):.1f} dBV against its image {db(image):.1f} dBV: "
                               "sideband order is wrong")
    gain = wanted / source
    figures = {"level_dbm": available_dbm(source), "gain_db": db(wanted) - db(source / 2),
               "cg_db": db(wanted) - db(pin), "image_db": db(image) - db(source / 2),
               "gain_drift_db": db(wanted) - db(before), "ilna_ma": i_lna * 1e3, "current_error_pct": error * 100}
    return figures, gain

# ---------------------------------------------------------------------------
# IIP3
# ---------------------------------------------------------------------------


def iip3_dbm(emf, product, gain, rs=RS):
    """Input IP3 as available power per tone: the product referred to the source
    through the gain at its own IF, extrapolated at 3 dB per dB."""
    if not abs(emf) > 0 or not abs(product) > 0 or not abs(gain) > 0:
        raise MeasurementError("tone, product and gain must be non-zero")
    referred = abs(product) / abs(gain)
    return available_dbm(math.sqrt(abs(emf) ** 3 / referred), rs)


def slope(low, high):
    """IM3 slope (dB/dB) between two levels, each (available dBm, product dBV)."""
    if not high[0] - low[0] > 0:
        raise MeasurementError("the levels of a pair must differ")
    return (high[1] - low[1]) / (high[0] - low[0])


def usable(figures, image_db=IMAGE_DB, drift_db=DRIFT_DB):
    """A level's product is clear of its image and did not move between the
    two windows."""
    return figures["im3_over_image_db"] >= image_db and abs(figures["im3_drift_db"]) <= drift_db


def judged(slopes, tolerance=SLOPE_TOLERANCE):
    """Pairs whose IM3 slope is within tolerance of 3 dB/dB."""
    return [pair for pair, value in slopes.items() if abs(value - SLOPE) <= tolerance]
