# ============================================================================
# test_model_bench.py : waveform reads of the model bench
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import model_bench                                # noqa: E402
from model_bench import WaveformError             # noqa: E402

PS = 1e-12
FC = 1e-15
UA = 1e-6
VDD = 3.3


# ----------------------------------------------------------------------------
# Synthetic block cycle
# ----------------------------------------------------------------------------
def gate_pair(time, on, off, edge=100 * PS):
    """Complementary gate drives crossing at on (rising) and off (falling)."""
    def level(t):
        if t <= on - edge / 2 or t >= off + edge / 2:
            return 0.0
        if t < on + edge / 2:
            return VDD * (t - on + edge / 2) / edge
        if t > off - edge / 2:
            return VDD * (off + edge / 2 - t) / edge
        return VDD
    rising = [level(t) for t in time]
    return rising, [VDD - v for v in rising]


def spike(t, at, charge, width=20 * PS):
    """Triangle of the given charge, centred at at."""
    distance = abs(t - at)
    if distance >= width / 2:
        return 0.0
    return 2 * charge / width * (1 - distance / (width / 2))


def cycle_columns(up_on, up_off, down_on, down_off, spikes, up_a=400 * UA, down_a=390 * UA):
    time = [k * 1 * PS for k in range(0, 6000)]
    _, upb = gate_pair(time, up_on, up_off)
    dn, _ = gate_pair(time, down_on, down_off)
    current = []
    for t in time:
        level = (up_a if up_on <= t < up_off else 0.0) - (down_a if down_on <= t < down_off else 0.0)
        current.append(level + sum(spike(t, at, charge) for at, charge in spikes))
    return {"time": time, "i(vsense)": current, "v(xdut.upb)": upb, "v(xdut.dn)": dn}


def test_triangle_holds_its_charge():
    time = [k * 0.5 * PS for k in range(400)]
    values = [spike(t, 100 * PS, 10 * FC) for t in time]
    assert model_bench.integral(time, values, 0.0, 199 * PS) == pytest.approx(10 * FC, rel=1e-3)


# ----------------------------------------------------------------------------
# Crossings and integrals
# ----------------------------------------------------------------------------
def test_crossings_find_both_edges_in_order():
    columns = cycle_columns(1000 * PS, 1400 * PS, 1010 * PS, 1390 * PS, [])
    steering = model_bench.Steering(columns, 500 * PS, 5000 * PS, VDD)
    assert steering.up_on == pytest.approx(1000 * PS, abs=0.01 * PS)
    assert steering.up_off == pytest.approx(1400 * PS, abs=0.01 * PS)
    assert steering.down_on == pytest.approx(1010 * PS, abs=0.01 * PS)
    assert steering.up_width - steering.down_width == pytest.approx(20 * PS, abs=0.02 * PS)


def test_inverted_gate_is_not_read_as_a_pulse():
    columns = cycle_columns(1000 * PS, 1400 * PS, 1000 * PS, 1400 * PS, [])
    columns["v(xdut.upb)"] = [VDD - v for v in columns["v(xdut.upb)"]]
    with pytest.raises(WaveformError):
        model_bench.Steering(columns, 500 * PS, 5000 * PS, VDD)


def test_integral_of_a_ramp_with_cut_ends():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert model_bench.integral(time, values, 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(WaveformError):
        model_bench.integral(time, values, 0.5, 3.5)


def test_plateau_and_its_drift():
    time = [k * 10 * PS for k in range(200)]
    current = [400 * UA + 1 * UA * t / (2000 * PS) for t in time]
    level, drift = model_bench.plateau_a({"time": time, "i(vsense)": current}, 0.0, 1990 * PS)
    assert level == pytest.approx(400.4975 * UA, rel=1e-6)
    assert drift == pytest.approx(0.4975 * UA, rel=1e-3)


# ----------------------------------------------------------------------------
# Edge charges
# ----------------------------------------------------------------------------
def test_excess_charge_of_known_spikes():
    # +12 fC just after the start, -7 fC just after the reset
    columns = cycle_columns(1000 * PS, 1400 * PS, 1000 * PS, 1400 * PS,
                            [(1030 * PS, 12 * FC), (1430 * PS, -7 * FC)])
    window = (500 * PS, 3000 * PS)
    start, reset, steering = model_bench.profiles(columns, window, VDD, 400 * UA, 390 * UA)
    assert sum(q for _, q in start) == pytest.approx(12 * FC, rel=0.01)
    assert sum(q for _, q in reset) == pytest.approx(-7 * FC, rel=0.01)

    # the charge sits where it was put, timed from UP's start and end
    centre = sum(t * q for t, q in start) / sum(q for _, q in start)
    assert centre == pytest.approx(30 * PS, abs=2 * PS)
    centre = sum(t * q for t, q in reset) / sum(q for _, q in reset)
    assert centre == pytest.approx(30 * PS, abs=2 * PS)


def test_wrong_plateau_shows_as_charge():
    # reading DOWN 10 uA high over its 400 ps adds 4 fC
    columns = cycle_columns(1000 * PS, 1400 * PS, 1000 * PS, 1400 * PS, [])
    steering = model_bench.Steering(columns, 500 * PS, 3000 * PS, VDD)
    excess = model_bench.excess_c(columns, steering, 400 * UA, 400 * UA, 500 * PS, 3000 * PS)
    assert excess == pytest.approx(4 * FC, rel=0.01)


def test_split_of_separate_starts():
    # UP starts 1 ns before DOWN; its own start edge holds -5 fC
    columns = cycle_columns(1000 * PS, 2400 * PS, 2000 * PS, 2400 * PS,
                            [(1020 * PS, -5 * FC), (2020 * PS, 9 * FC), (2420 * PS, -3 * FC)])
    first, rest = model_bench.split_charges(columns, (500 * PS, 4000 * PS), VDD, 400 * UA, 390 * UA)
    assert first == pytest.approx(-5 * FC, rel=0.01)
    assert rest == pytest.approx(6 * FC, rel=0.01)


# ----------------------------------------------------------------------------
# Schedules and the divided clock
# ----------------------------------------------------------------------------
def test_block_schedule_passes_through_zero():
    schedule = model_bench.block_schedule()
    phases = [ps for _, ps, _ in schedule]
    for before, after in zip(phases, phases[1:]):
        assert abs(after - before) <= model_bench.APART_PS
    roles = [role for _, _, role in schedule]
    assert roles[-4:] == [model_bench.ZERO, model_bench.LEADING, model_bench.SETTLE, model_bench.LAGGING]
    assert roles[:model_bench.SETTLE_CYCLES] == [model_bench.SETTLE] * model_bench.SETTLE_CYCLES


def test_divided_clock_edges_and_high_times():
    phases = [0, 2000, 0, -2000]
    text = model_bench.divided_clock(phases, VDD)
    values = [float(x) for x in text[len("pwl("):-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    rising = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == VDD]
    falling = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == VDD and v1 == 0]
    tref = model_bench.TREF_S
    assert rising == pytest.approx([(k + 1) * tref + ps * PS for k, ps in enumerate(phases)], abs=1e-15)
    highs = [fall - rise for rise, fall in zip(rising, falling)]
    assert highs[0] == pytest.approx(tref / 2, rel=1e-6)
    assert highs[1] == pytest.approx((tref - 2e-9) / 2, rel=1e-6)


def test_curve_average_of_a_known_current():
    schedule = model_bench.curve_schedule(1, 2)
    time = [k * 20 * PS for k in range(int(40 * model_bench.TREF_S / (20 * PS)))]
    current = [5 * UA for _ in time]
    averages = model_bench.curve_averages({"time": time, "i(vsense)": current}, schedule)
    assert averages[-500] == pytest.approx(5 * UA, rel=1e-6)
    assert averages[500] == pytest.approx(5 * UA, rel=1e-6)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        model_bench.read_columns(tmp_path / "blocks.txt", model_bench.COLUMNS)


def test_missing_column(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("time i(vsense)\n0 0\n1 1\n2 2\n")
    with pytest.raises(WaveformError):
        model_bench.read_columns(path, model_bench.COLUMNS)


def test_garbled_line(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("time i(vsense)\n0 0\n1 nan?\n2 2\n")
    with pytest.raises(WaveformError):
        model_bench.read_columns(path, ("time", "i(vsense)"))


@pytest.mark.parametrize("figures", [{}, {"si_1500": "1.5e-22x"}, {"si_1500": "inf"}])
def test_missing_or_garbled_figure(figures):
    with pytest.raises(model_bench.model.ModelError):
        model_bench.number(figures, "si_1500")
