# ============================================================================
# test_lock_spur.py : component at fref from a lock waveform
# ============================================================================

import math
import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lock_spur  # noqa: E402

FREF = 203.90625e6
TREF = 1 / FREF


def uneven_times(cycles, edges=()):
    """Steps of 5 to 40 ps, with a point on each edge time."""
    rng = random.Random(7)
    times, moment = [0.0], 0.0
    while moment < cycles * TREF:
        moment += rng.uniform(5e-12, 40e-12)
        times.append(moment)
    return sorted(set(times) | set(edges))


def write(path, rows, header="time i(vsense) v(tune)"):
    path.write_text(f" {header}\n" + "".join(
        " " + "  ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))
    return path


def sine_file(path, cycles=23.37):
    """Pump 3 uA at fref on 1 uA, VTUNE 40 uV at fref on 1.5 V, both with 2 fref."""
    rows = []
    for t in uneven_times(cycles):
        angle = 2 * math.pi * FREF * t
        pump = 1e-6 + 3e-6 * math.cos(angle + 0.4) + 5e-6 * math.cos(2 * angle)
        tune = 1.5 + 40e-6 * math.sin(angle - 1.1) + 100e-6 * math.cos(2 * angle + 0.3)
        rows.append((t, pump, tune))
    return write(path, rows)


# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------
def test_sine_at_fref(tmp_path):
    columns = lock_spur.read_columns(sine_file(tmp_path / "lock_spur.txt"), lock_spur.COLUMNS)
    time = columns["time"]
    assert lock_spur.fundamental(time, columns["i(vsense)"], FREF) == pytest.approx(3e-6, rel=1e-3)
    assert lock_spur.fundamental(time, columns["v(tune)"], FREF) == pytest.approx(40e-6, rel=1e-3)


def test_pulse_train(tmp_path):
    height, width, delay = 400e-6, 150e-12, 1e-9
    rise = 1e-15
    starts = [delay + k * TREF for k in range(30)]
    edges = [moment for start in starts
             for moment in (start, start + rise, start + width, start + width + rise)]
    times = uneven_times(30, edges)
    pump = [height if any(start + rise <= t <= start + width for start in starts) else 0.0
            for t in times]
    expected = 2 * height / math.pi * math.sin(math.pi * width / TREF)
    assert lock_spur.fundamental(times, pump, FREF) == pytest.approx(expected, rel=1e-3)


def test_only_the_last_cycles_count():
    times = uneven_times(40)
    start = times[-1] - 20 * TREF
    values = [(10e-6 if t < start else 2e-6) * math.cos(2 * math.pi * FREF * t) for t in times]
    assert lock_spur.fundamental(times, values, FREF) == pytest.approx(2e-6, rel=1e-3)


def test_post_step_prints_both_spurs(tmp_path):
    sine_file(tmp_path / "lock_spur.txt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lock_spur.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"pump_fundamental_ua", "spur_current_dbc",
                            "tune_fundamental_uv", "spur_ripple_dbc"}
    assert float(figures["pump_fundamental_ua"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["tune_fundamental_uv"]) == pytest.approx(40.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_fewer_than_twenty_cycles_fails(tmp_path):
    columns = lock_spur.read_columns(sine_file(tmp_path / "lock_spur.txt", cycles=19.5), lock_spur.COLUMNS)
    with pytest.raises(lock_spur.WaveformError, match="fewer than 20"):
        lock_spur.fundamental(columns["time"], columns["v(tune)"], FREF)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "lock_spur.txt", [(0.0, 1.5), (1e-9, 1.5)], header="time v(tune)")
    with pytest.raises(lock_spur.WaveformError, match="no column i\\(vsense\\)"):
        lock_spur.read_columns(path, lock_spur.COLUMNS)


def test_short_row_fails(tmp_path):
    path = sine_file(tmp_path / "lock_spur.txt")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].rsplit(None, 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lock_spur.WaveformError, match=":51: 2 fields"):
        lock_spur.read_columns(path, lock_spur.COLUMNS)


def test_garbled_line_fails(tmp_path):
    path = sine_file(tmp_path / "lock_spur.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lock_spur.WaveformError, match="cannot read"):
        lock_spur.read_columns(path, lock_spur.COLUMNS)


def test_missing_file_exits_with_one(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lock_spur.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "lock_spur.txt is missing" in done.stderr
