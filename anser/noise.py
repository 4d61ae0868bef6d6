# ---------------------------------------------------------------------------
# noise.py  first-harmonic noise factor of the receiver
# ---------------------------------------------------------------------------

import math

from anser.waveform import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
PATHS = 8
FOLDING = math.sin(math.pi / PATHS) / (math.pi / PATHS)


def _check(name, value, low=0.0, strict=False, complex_ok=False):
    if complex_ok and isinstance(value, complex):
        parts = (value.real, value.imag)
    else:
        try:
            parts = (float(value),)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not all(math.isfinite(part) for part in parts):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    if (strict and parts[0] <= low) or parts[0] < low:
        raise MeasurementError(f"{name} must be {'above' if strict else 'at least'} {low}: {value!r}")
    return value if complex_ok else float(value)


def load_impedance(r_load, c_load=0.0, f_if=0.0, paths=PATHS, folding=FOLDING):
    """First-harmonic equivalent x = a^2 Z_BB / N of the N baseband loads, each R_L
    with C_B across it, seen at the IF."""
    r_load = _check("r_load", r_load, strict=True)
    c_load = _check("c_load", c_load)
    f_if = _check("f_if", f_if)
    paths = int(_check("paths", paths, low=1))
    folding = _check("folding", folding, strict=True)
    z_bb = r_load / (1 + 2j * math.pi * f_if * r_load * c_load)
    return folding ** 2 * z_bb / paths


def dac_density(common_density, mismatch, paths=PATHS, folding=FOLDING):
    """Part of the DAC's common-mode current noise that reaches the first
    harmonic, as a current density at the tied node. Matched loads split it
    equally over the paths, where the first harmonic rejects it; a relative
    mismatch sigma of R_L leaves sigma^2 / (a^2 N) of it."""
    common_density = _check("common_density", common_density)
    mismatch = _check("mismatch", mismatch)
    paths = int(_check("paths", paths, low=1))
    folding = _check("folding", folding, strict=True)
    return common_density * mismatch ** 2 / (folding ** 2 * paths)


def noise_factor(rs, r_switch, load, gm, gamma, temperature, c_port=0.0, freq=403.5e6, folding=FOLDING,
                 dac=0.0, output="node", switch_noise=1.0, load_noise=1.0):
    """Noise factor of the first-harmonic equivalent, source at 290 K and the
    circuit at temperature (K).

    The source Rs drives the port, which carries c_port to ground. R_sw ties the
    port to the baseband node, where the load x (complex, see load_impedance)
    goes to ground and the LNA injects gm times the port voltage. output is
    "node" for the baseband node voltage or "branch" for the current in the load
    branch. dac is a current density (A^2/Hz) at the baseband node. switch_noise
    and load_noise scale the thermal noise of R_sw and of the load to what
    .noise gives for them.
    """
    rs = _check("rs", rs, strict=True)
    r_switch = _check("r_switch", r_switch, strict=True)
    load = complex(_check("load", load, complex_ok=True))
    if not load.real > 0:
        raise MeasurementError(f"load must have a positive real part: {load!r}")
    gm = _check("gm", gm)
    gamma = _check("gamma", gamma)
    temperature = _check("temperature", temperature, strict=True)
    c_port = _check("c_port", c_port)
    freq = _check("freq", freq, strict=True)
    folding = _check("folding", folding, strict=True)
    dac = _check("dac", dac)
    switch_noise = _check("switch_noise", switch_noise)
    load_noise = _check("load_noise", load_noise)
    if not folding <= 1:
        raise MeasurementError(f"folding must be at most 1: {folding!r}")
    if output not in ("node", "branch"):
        raise MeasurementError(f"output must be node or branch, not {output!r}")

    # Admittances
    y_port = 1 / rs + 2j * math.pi * freq * c_port
    y_switch = 1 / r_switch
    y_load = 1 / load

    # Baseband node voltage per unit current into the port or the node
    det = (y_port + y_switch) * (y_switch + y_load) - y_switch * (y_switch + gm)
    if abs(det) == 0:
        raise MeasurementError("the loop gain is exactly 1, so the equivalent has no solution")
    from_port = (y_switch + gm) / det
    from_node = (y_port + y_switch) / det
    across_switch = from_node - from_port

    # Load-branch current instead of the node voltage
    if output == "branch":
        from_port, across_switch = from_port * y_load, across_switch * y_load
        own_load = from_node * y_load - 1
        from_node = from_node * y_load
    else:
        own_load = from_node

    # Each part against the source's own noise at the LO
    source = 4 * BOLTZMANN * T0 / rs * abs(from_port) ** 2
    heat = 4 * BOLTZMANN * temperature
    parts = {
        "source": 1 / folding ** 2,
        "load": heat * load_noise * y_load.real * abs(own_load) ** 2 / source,
        "lna": heat * gamma * gm / folding ** 2 * abs(from_node) ** 2 / source,
        "switch": heat * switch_noise * y_switch * abs(across_switch) ** 2 / source,
        "dac": dac * abs(from_node) ** 2 / source,
    }
    factor = sum(parts.values())

    # Match from the same equivalent
    y_in = 2j * math.pi * freq * c_port + y_switch * (y_load - gm) / (y_switch + y_load)
    z_in = 1 / y_in if y_in != 0 else complex(math.inf)
    gamma_in = (z_in - rs) / (z_in + rs)
    s11_db = 20 * math.log10(abs(gamma_in)) if gamma_in != 0 else -math.inf

    return dict(parts, factor=factor, nf_db=10 * math.log10(factor), z_in=z_in, s11_db=s11_db)


def first_order(rs, r_switch, x, gm, gamma, temperature, folding=FOLDING):
    """The real first-order equation, for a resistive load and no port capacitance."""
    rs, r_switch, x = (_check(name, value, strict=True) for name, value in (("rs", rs), ("r_switch", r_switch), ("x", x)))
    gm, gamma = _check("gm", gm), _check("gamma", gamma)
    temperature, folding = _check("temperature", temperature, strict=True), _check("folding", folding, strict=True)
    k = ((rs + r_switch) / (1 + gm * r_switch)) ** 2
    scale = temperature / T0
    parts = {
        "source": 1 / folding ** 2,
        "load": scale * k / (x * rs),
        "lna": scale * gamma * gm * k / (folding ** 2 * rs),
        "switch": scale * (r_switch / rs) * (gm * rs - 1) ** 2 / (1 + gm * r_switch) ** 2,
        "dac": 0.0,
    }
    factor = sum(parts.values())
    return dict(parts, factor=factor, nf_db=10 * math.log10(factor))
