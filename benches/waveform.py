# ============================================================================
# waveform.py : reading the columns that wrdata writes
# ============================================================================

import math
import pathlib


class WaveformError(Exception):
    pass


def read_columns(path, names):
    """Columns of a wrdata file written with one scale and vector names.

    The first name is the scale, which must not run backwards."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite: '{line.strip()}'")
        for name in names:
            columns[name].append(values[header.index(name)])

    time = columns[names[0]]
    if len(time) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    for number, (before, after) in enumerate(zip(time, time[1:]), 3):
        if after < before:
            raise WaveformError(f"{path}:{number}: time goes back")
    return columns
