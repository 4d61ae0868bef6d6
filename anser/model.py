# ---------------------------------------------------------------------------
# model.py  runs and figures of the baseband model
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from anser import harmonic, ngspice, port
from anser.waveform import MeasurementError, read_table

RS        = port.SOURCE_RESISTANCE
PATHS     = 8
FIF       = 100e3
LO_OFFSET = 1e3

# two tones out of band and the IM3 product between them at the IF
TONE_LOW   = 20e6
TONE_HIGH  = 39e6
TONE_VOLTS = 0.1
IM3        = 2 * TONE_LOW - TONE_HIGH
SETTLE     = 2e-6
IM3_CYCLES = 2
TRAN_STEP  = 50e-12

NODES = ["upi", "upq", "ubi", "ubq", "lpi", "lpq", "lbi", "lbq"]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# One instance is driven in the upper sideband (tone at f_LO + f), one in the
# lower, and one by the two tones. Each holds the far end of its loads at ground;
# the upper one through a 0 V source, so that the load current can be read.

DECK = """* baseband model at the corner
.temp {temp}
.param circuit = 1

Vui   ui  0 dc 0 ac 1
Vuq   uq  0 dc 0 ac 1 -90
Vufi  ufi 0 0
Vufq  ufq 0 0
Hload uload 0 Vufi 1
Nusb  ui uq upi upq ubi ubq ufi ufq anser

Vli   li  0 dc 0 ac 1
Vlq   lq  0 dc 0 ac 1 90
Nlsb  li lq lpi lpq lbi lbq 0 0 anser

* tones at f_LO + f1 and f_LO + f2: cosine on I, sine on Q
Vti1  ti1 0   sin(0 {amp} {f1} 0 0 90)
Vti   ti  ti1 sin(0 {amp} {f2} 0 0 90)
Vtq1  tq1 0   sin(0 {amp} {f1} 0 0 0)
Vtq   tq  tq1 sin(0 {amp} {f2} 0 0 0)
Ntwo  ti tq tpi tpq tbi tbq 0 0 anser

.model anser anser_bb {card} circuit_noise={{circuit}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi {osdi}

ac lin 1 {offset} {offset}
{lo_lets}
print {lo_names}

ac lin 1 {im3} {im3}
let im3_re = real(v(ubi)) - imag(v(ubq))
let im3_im = imag(v(ubi)) + real(v(ubq))
print im3_re im3_im

ac dec 20 10k 100Meg
{sweep_lets}
wrdata model_ac.txt {sweep_names}

{noise_all}
alterparam circuit = 0
reset
{noise_source}
* The IM3 product is some 70 dB under the tones, so the run's own error must be far smaller.
option reltol=1e-6 abstol=1e-15 vntol=1e-10
tran {step} {stop} 0 {step}
wrdata model_two_tone.txt v(tbi) v(tbq)
.endc
.end
"""


# NF at the IF from the node voltage and from the load current, then NF against IF
NOISE_RUNS = """noise v(ubi) vui lin 1 {fif} {fif}
let node_{label} = onoise_spectrum
print node_{label}
noise v(uload) vui lin 1 {fif} {fif}
let load_{label} = onoise_spectrum
print load_{label}
noise v(ubi) vui dec 10 10k 10Meg
setplot previous
wrdata model_node_{flag}.txt onoise_spectrum
noise v(uload) vui dec 10 10k 10Meg
setplot previous
wrdata model_load_{flag}.txt onoise_spectrum
"""


def _lets(nodes):
    lines, names = [], []
    for node in nodes:
        lines += [f"let {node}_re = real(v({node}))", f"let {node}_im = imag(v({node}))"]
        names += [f"{node}_re", f"{node}_im"]
    return "\n".join(lines), " ".join(names)


def card(parts, flo, rs=RS):
    """Model parameters from the block runs' figures (see parts.measure). R_sw is
    the switch over its LO window; its noise keeps the static run's ratio to 4kT/R."""
    values = dict(rs=rs, flo=flo, paths=PATHS, c_pin=parts["c_pin_pf"] * 1e-12, c_block=parts["c_block_pf"] * 1e-12,
                  c_rf=(parts["c_gate_pf"] + parts["c_side_pf"]) * 1e-12, r_sw=parts["r_window"],
                  switch_noise=parts["passive_density"] * parts["r_passive"] / parts["r_window"], r_load=parts["r_load"], c_load=parts["c_load_pf"] * 1e-12,
                  load_noise=parts["load_density"], gm=parts["gm_ms"] * 1e-3, gm3=parts["gm3"],
                  lna_noise=parts["lna_density"])
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
        if name != "gm3" and value < 0:
            raise MeasurementError(f"model parameter {name} = {value:.4g} is negative")
    return values


def deck(values, temp, osdi):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no compiled model (make model)")
    lo_lets, lo_names = _lets(NODES)
    sweep_lets, sweep_names = _lets(NODES)
    text = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return DECK.format(temp=temp, amp=TONE_VOLTS, f1=TONE_LOW, f2=TONE_HIGH, card=text, osdi=osdi.resolve(),
                       offset=LO_OFFSET, lo_lets=lo_lets, lo_names=lo_names, im3=IM3, sweep_lets=sweep_lets,
                       sweep_names=sweep_names, step=TRAN_STEP, stop=SETTLE + IM3_CYCLES / IM3,
                       noise_all=NOISE_RUNS.format(fif=FIF, label="total", flag=1),
                       noise_source=NOISE_RUNS.format(fif=FIF, label="source", flag=0))

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# An AC phasor pair (I, Q) holds both sidebands: the part at exp(+j w t) is
# (I + jQ) / 2 and the part at exp(-j w t) is (conj(I) + j conj(Q)) / 2.


def upper(i, q):
    return (np.asarray(i) + 1j * np.asarray(q)) / 2


def lower(i, q):
    return (np.conj(i) + 1j * np.conj(q)) / 2


def sideband(v_pin, v_bb, v_source=1.0):
    """S11, conversion gain to the baseband over the pin, and gain over the
    available source voltage, all in dB, for one sideband."""
    v_pin, v_bb = np.asarray(v_pin, dtype=complex), np.asarray(v_bb, dtype=complex)
    if np.any(v_pin == 0) or np.any(v_bb == 0):
        raise MeasurementError("a model node has no signal")
    gamma = 2 * v_pin / v_source - 1
    return (20 * np.log10(np.abs(gamma)), 20 * np.log10(np.abs(v_bb / v_pin)),
            20 * np.log10(np.abs(v_bb) / (abs(v_source) / 2)))


def noise_figure_db(total, source):
    """NF from the output noise densities (V/sqrt(Hz)) with every source and with
    the source alone."""
    total, source = np.asarray(total, dtype=float), np.asarray(source, dtype=float)
    if total.shape != source.shape or not np.all(np.isfinite(total)) or not np.all(np.isfinite(source)):
        raise MeasurementError("noise densities must be finite and of one shape")
    if np.any(source <= 0) or np.any(total < source * (1 - 1e-9)):
        raise MeasurementError("the source's own noise must be positive and at most the total")
    return 20 * np.log10(total / source)


def iip3_dbm(time, bb_i, bb_q, gain_if, tone=TONE_VOLTS, im3=IM3, start=SETTLE, cycles=IM3_CYCLES, rs=RS):
    """Input IP3 as available source power per tone, from the IM3 product at the
    IF in the baseband pair and the in-band gain at that IF (baseband over source
    voltage)."""
    if not im3 > 0 or not tone > 0 or not abs(gain_if) > 0:
        raise MeasurementError("IM3 frequency, tone and in-band gain must be positive")
    pair = harmonic.phasor(time, bb_i, im3, start, cycles), harmonic.phasor(time, bb_q, im3, start, cycles)
    product, image = upper(*pair), lower(*pair)

    # Upper-sideband tones make no product below the LO, so its image is the run's own error.
    if not abs(product) > 100 * abs(image):
        raise MeasurementError(f"IM3 product {abs(product):.3g} V is not clear of its image {abs(image):.3g} V")
    referred = abs(product) / abs(gain_if)
    amplitude = math.sqrt(tone ** 3 / referred)
    return 10 * math.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def run(folder, values, temp, osdi):
    folder = Path(folder)
    output = ngspice.run(deck(values, temp, osdi), folder, "model")
    names = [f"{node}_{part}" for node in NODES for part in ("re", "im")]
    found = ngspice.values(output, names + ["im3_re", "im3_im", "node_total", "load_total", "node_source", "load_source"])
    phasor = {node: complex(found[f"{node}_re"], found[f"{node}_im"]) for node in NODES}

    # tone at the LO
    s11, cg, gain = sideband(upper(phasor["upi"], phasor["upq"]), upper(phasor["ubi"], phasor["ubq"]))
    figures = dict(cg_db=float(cg), s11_db=float(s11), gain_db=float(gain))
    z = port.impedance(2 * upper(phasor["upi"], phasor["upq"]) - 1)
    figures |= dict(zin_re_ohm=z.real, zin_im_ohm=z.imag)

    # NF at the IF, in the node voltage and in the load current
    figures["nf_db"] = float(noise_figure_db(found["node_total"], found["node_source"]))
    figures["nf_current_db"] = float(noise_figure_db(found["load_total"], found["load_source"]))

    # out-of-band IIP3, IM3 read at the IF against the in-band gain there
    two = read_table(folder / "model_two_tone.txt", ["time", "v(tbi)", "v(tbq)"])
    gain_if = complex(found["im3_re"], found["im3_im"]) / 2
    figures["iip3_oob_dbm"] = iip3_dbm(two["time"], two["v(tbi)"], two["v(tbq)"], gain_if, tone=TONE_VOLTS)

    # records for the plots
    write_records(folder)
    return figures


def write_records(folder):
    columns = [f"{node}_{part}" for node in NODES for part in ("re", "im")]
    sweep = read_table(folder / "model_ac.txt", ["frequency", *columns])
    v = {node: sweep[f"{node}_re"] + 1j * sweep[f"{node}_im"] for node in NODES}
    s11_u, cg_u, gain_u = sideband(upper(v["upi"], v["upq"]), upper(v["ubi"], v["ubq"]))
    s11_l, cg_l, gain_l = sideband(lower(v["lpi"], v["lpq"]), lower(v["lbi"], v["lbq"]))
    offset = np.concatenate((-sweep["frequency"][::-1], sweep["frequency"]))
    rows = zip(offset, np.concatenate((s11_l[::-1], s11_u)), np.concatenate((cg_l[::-1], cg_u)),
               np.concatenate((gain_l[::-1], gain_u)))
    lines = ["offset_hz s11_db cg_db gain_db"] + [" ".join(f"{x:.6g}" for x in row) for row in rows]
    (folder / "model_sweep.txt").write_text("\n".join(lines) + "\n")

    spectra = {}
    for name in ("node_1", "node_0", "load_1", "load_0"):
        table = read_table(folder / f"model_{name}.txt", ["frequency", "onoise_spectrum"])
        spectra[name] = table
    scale = spectra["node_1"]["frequency"]
    for table in spectra.values():
        if table["frequency"].shape != scale.shape or not np.allclose(table["frequency"], scale, rtol=1e-9):
            raise MeasurementError("the noise sweeps have different frequencies")
    nf = noise_figure_db(spectra["node_1"]["onoise_spectrum"], spectra["node_0"]["onoise_spectrum"])
    nf_load = noise_figure_db(spectra["load_1"]["onoise_spectrum"], spectra["load_0"]["onoise_spectrum"])
    lines = ["if_hz nf_db nf_current_db"] + [f"{f:.6g} {a:.6g} {b:.6g}" for f, a, b in zip(scale, nf, nf_load)]
    (folder / "model_nf.txt").write_text("\n".join(lines) + "\n")
