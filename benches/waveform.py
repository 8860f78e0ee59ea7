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


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, interpolating the ends."""
    def value_at(moment):
        for k in range(1, len(time)):
            if time[k] >= moment:
                share = (moment - time[k - 1]) / (time[k] - time[k - 1])
                return values[k - 1] + share * (values[k] - values[k - 1])
        raise WaveformError(f"{moment:.4g} s lies after the run")

    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
