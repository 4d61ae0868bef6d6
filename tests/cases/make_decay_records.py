# ---------------------------------------------------------------------------
# make_decay_records.py  generates the synthetic decay records decay_*.txt
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

LO_FREQUENCY     = 403.5e6
RC               = 105e-9
COMMON_MODE      = 0.6
AMPLITUDE        = 5e-3
PHASE            = math.radians(30)
RIPPLE           = [(1, 4e-3, 0.3), (2, 3e-3, 1.1), (3, 2e-3, -0.7)]
COMMON_RIPPLE    = [(1, 2e-3, 0.5), (2, 1e-3, -1.2)]
NOISE            = 20e-6
CYCLES           = 32
POINTS_PER_CYCLE = 10
JITTER           = 0.3
SEED             = 403

RECORDS = {
    "decay_rc.txt":   0.0,
    "decay_g070.txt": 0.7,
    "decay_g090.txt": 0.9,
    "decay_g110.txt": 1.1,
}


def make_record(gain, generator):
    period = 1 / LO_FREQUENCY
    step = period / POINTS_PER_CYCLE

    # jittered time grid
    count = CYCLES * POINTS_PER_CYCLE
    steps = step * (1 + JITTER * generator.uniform(-1, 1, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= CYCLES * period / time[-1]

    omega = 2 * math.pi * LO_FREQUENCY
    envelope = AMPLITUDE * np.exp(-time * (1 - gain) / RC)
    common = sum(size * np.cos(harmonic * omega * time + phase) for harmonic, size, phase in COMMON_RIPPLE)
    paths = []
    for path in range(8):
        shift = 2 * math.pi * path / 8
        ripple = sum(size * np.cos(harmonic * (omega * time - shift) + phase) for harmonic, size, phase in RIPPLE)
        noise = NOISE * generator.standard_normal(time.size)
        paths.append(COMMON_MODE + envelope * np.cos(shift + PHASE) + ripple + common + noise)
    return time, paths


def write_record(path, time, paths):
    names = ["time"] + [f"v(bb{index})" for index in range(8)]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(time, *paths):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def main():
    generator = np.random.default_rng(SEED)
    folder = Path(__file__).resolve().parent
    for name, gain in RECORDS.items():
        time, paths = make_record(gain, generator)
        write_record(folder / name, time, paths)


if __name__ == "__main__":
    main()
