# ---------------------------------------------------------------------------
# waveform.py  reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    # header
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1].split()]
    if any(_is_number(name) for name in header):
        raise MeasurementError(f"{path}: no vector names (set wr_vecnames)")

    # A repeated name means a complex vector (real and imaginary columns) or
    # a scale per vector, which this reader does not take apart.
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated column names (complex data or no wr_singlescale)")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: field is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least 2 needed")
    data = np.array(rows)

    # scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise MeasurementError(f"{path}:{number}: {header[0]} is not strictly increasing")

    # selection
    table = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasurementError(f"{path}: no column {name} in {' '.join(header)}")
        table[name] = data[:, header.index(key)]
    return table
