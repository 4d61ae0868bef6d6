# ---------------------------------------------------------------------------
# receiver.py  figures of the whole receiver from a tone pair
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from anser import harmonic, port
from anser.waveform import MeasurementError, read_table

PATHS = 8
CYCLES = 300
WINDOW = 50
CURRENT_TOLERANCE = 0.01
DRIFT_DB = 0.05
GMRS_STEP = 25
GMRS_DRIFT = 0.002
RS = port.SOURCE_RESISTANCE

GATE = "v(xdut.rf)"
COLUMNS = ["time", "v(src)", "v(rf_in)", GATE, *[f"v(bb{k})" for k in range(PATHS)], "i(vlna)", "i(vdd)", "i(vlo)"]


def deck(bench, header, netlist, code, conditions=""):
    """The receive testbench (a deck file) at this code, with the corner's header
    and then conditions after its own defaults, since the last .param wins."""
    bench = Path(bench)
    text = bench.read_text()
    text = re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: f'.include "{(bench.parent / match[1]).resolve()}"', text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    corner = f'.include "{netlist}"\n.include "{header}"\n{conditions}\n.param code = {code}\n'
    if ".control" not in text:
        raise MeasurementError(f"{bench} has no control section")
    return text.replace(".control", corner + ".control", 1) + ".end\n"


def read_run(path):
    return read_table(path, COLUMNS)


def _phasor(run, name, freq, start):
    return harmonic.phasor(run["time"], run[name], freq, start, WINDOW)


def _mean(run, name, start, freq):
    return harmonic.mean(run["time"], run[name], start, start + WINDOW / freq)


def window_figures(run0, run180, freq, start):
    """Figures over the WINDOW cycles from start. Half the difference of the two
    tone phases removes what does not follow the tone."""
    def tone(name):
        return (_phasor(run0, name, freq, start) - _phasor(run180, name, freq, start)) / 2

    paths = [(_mean(run0, f"v(bb{k})", start, freq) - _mean(run180, f"v(bb{k})", start, freq)) / 2 for k in range(PATHS)]
    pattern = harmonic.path_pattern(paths)
    v_port, v_source, v_gate, i_lna = tone("v(rf_in)"), tone("v(src)"), tone(GATE), tone("i(vlna)")
    gamma = port.reflection(v_port, v_source)
    impedance = port.impedance(gamma)
    return {
        "cg_db": port.conversion_gain_db(pattern, v_port),
        "s11_db": port.s11_db(gamma),
        "zin_re_ohm": impedance.real,
        "zin_im_ohm": impedance.imag,
        "zin_phase_deg": port.phase_deg(impedance),
        # gm is the LNA's own, so it is taken against its gate, behind the series capacitor.
        "gmrs": port.gm_rs(i_lna, v_gate),
    }


def leak_dbm(run0, run180, freq, start, order=1):
    """Power into the 50 ohm source at order times the LO, over the WINDOW cycles
    from start. The mean of the two tone phases removes the tone and keeps the
    LO."""
    def common(name):
        return sum(harmonic.phasor(run["time"], run[name], order * freq, start, order * WINDOW) for run in (run0, run180)) / 2

    current = (common("v(rf_in)") - common("v(src)")) / RS
    watts = abs(current) ** 2 * RS / 2
    if not watts > 0:
        raise MeasurementError(f"no power at {order} times the LO in the source")
    return 10 * math.log10(watts / 1e-3)


def _read_pair(path0, path180, freq, cycles):
    run0, run180 = read_run(path0), read_run(path180)
    for run, name in ((run0, path0), (run180, path180)):
        if run["time"][-1] < cycles / freq * (1 - 1e-6):
            raise MeasurementError(f"{name}: record ends at {run['time'][-1]:.4g} s, before {cycles} LO cycles")
    return run0, run180


def _current_error(run, freq, start, iref):
    """LNA current and DAC current over the WINDOW cycles from start, and their
    relative difference, which must be within CURRENT_TOLERANCE."""
    i_lna = _mean(run, "i(vlna)", start, freq)
    i_dac = -_mean(run, "i(vdd)", start, freq) - iref
    error = abs(i_lna - i_dac) / i_dac
    if not error <= CURRENT_TOLERANCE:
        raise MeasurementError(f"LNA current {i_lna * 1e3:.4f} mA is {error:.2%} from the DAC's {i_dac * 1e3:.4f} mA: not settled")
    return i_lna, i_dac, error


def analyse(path0, path180, freq, vdd, cycles, iref):
    """Figures over the last WINDOW cycles of a pair of runs, each of which must
    have reached the self-biased periodic state."""
    run0, run180 = _read_pair(path0, path180, freq, cycles)
    period = 1 / freq
    last, before = (cycles - WINDOW) * period, (cycles - 2 * WINDOW) * period

    figures = window_figures(run0, run180, freq, last)
    earlier = window_figures(run0, run180, freq, before)

    # Settling of the self-biased state
    i_lna, i_dac, error = _current_error(run0, freq, last, iref)
    # The gain is the figure that the 300 cycles define. S11 near a match moves more in dB
    # for the same residual, so its drift is only reported.
    drift = abs(figures["cg_db"] - earlier["cg_db"])
    if not drift < DRIFT_DB:
        raise MeasurementError(f"cg_db moved {drift:.3f} dB between the last two {WINDOW}-cycle windows: not settled")

    core = -_mean(run0, "i(vdd)", last, freq) * vdd * 1e3
    lo = -_mean(run0, "i(vlo)", last, freq) * vdd * 1e3
    figures |= {
        "ilna_ma": i_lna * 1e3,
        "idac_ma": i_dac * 1e3,
        "current_error_pct": error * 100,
        "cg_drift_db": drift,
        "s11_drift_db": abs(figures["s11_db"] - earlier["s11_db"]),
        "power_mw": core + lo,
        "power_core_mw": core,
        "power_lo_mw": lo,
        "lo_leak_dbm": leak_dbm(run0, run180, freq, last),
        "lo8_leak_dbm": leak_dbm(run0, run180, freq, last, 8),
    }
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasurementError("a receiver figure is not finite")
    return figures


def gm_rs(path0, path180, freq, cycles, iref):
    """gm*Rs over the last WINDOW cycles of a shorter pair of runs. It settles
    long before the gain, because the LNA current follows the common mode while
    the baseband pattern moves the drain only through the drain conductance. The
    figure must move less than GMRS_DRIFT from the window GMRS_STEP cycles
    earlier."""
    run0, run180 = _read_pair(path0, path180, freq, cycles)
    period = 1 / freq
    last = (cycles - WINDOW) * period
    _current_error(run0, freq, last, iref)
    figure = window_figures(run0, run180, freq, last)["gmrs"]
    earlier = window_figures(run0, run180, freq, last - GMRS_STEP * period)["gmrs"]
    if not (math.isfinite(figure) and abs(figure - earlier) <= GMRS_DRIFT * abs(figure)):
        raise MeasurementError(f"gm*Rs moved from {earlier:.4f} to {figure:.4f} over the last {GMRS_STEP} cycles: not settled")
    return figure
