# ============================================================================
# test_model_bench.py : waveform reads of the model bench
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import model_bench                                # noqa: E402
from model_bench import WaveformError             # noqa: E402
from tester import TRIM_PINS                      # noqa: E402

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


def step(t, at, width=1 * PS):
    """Unit step at at, as a ramp one sample wide, which the trapezoid
    integrates exactly on a 1 ps grid."""
    return min(1.0, max(0.0, (t - at) / width + 0.5))


def cycle_columns(up_on, up_off, down_on, down_off, spikes, up_a=400 * UA, down_a=390 * UA):
    time = [k * 1 * PS for k in range(0, 6000)]
    _, upb = gate_pair(time, up_on, up_off)
    dn, _ = gate_pair(time, down_on, down_off)
    current = []
    for t in time:
        level = up_a * (step(t, up_on) - step(t, up_off)) - down_a * (step(t, down_on) - step(t, down_off))
        current.append(level + sum(spike(t, at, charge) for at, charge in spikes))
    return {"time": time, "i(vsense)": current, "v(xdut.upb)": upb, "v(xdut.dn)": dn}


def test_triangle_holds_its_charge():
    time = [k * 0.5 * PS for k in range(400)]
    values = [spike(t, 100 * PS, 10 * FC) for t in time]
    assert model_bench.integral(time, values, 0.0, 199 * PS) == pytest.approx(10 * FC, rel=1e-3, abs=0)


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
    assert level == pytest.approx(400.4975 * UA, rel=1e-6, abs=0)
    assert drift == pytest.approx(0.4975 * UA, rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Edge charges
# ----------------------------------------------------------------------------
def test_excess_charge_of_known_spikes():
    # +12 fC just after the start, -7 fC just after the reset
    columns = cycle_columns(1000 * PS, 1400 * PS, 1000 * PS, 1400 * PS,
                            [(1030 * PS, 12 * FC), (1430 * PS, -7 * FC)])
    window = (500 * PS, 3000 * PS)
    start, reset, steering = model_bench.profiles(columns, window, VDD, 400 * UA, 390 * UA)
    assert sum(q for _, q in start) == pytest.approx(12 * FC, rel=0.01, abs=0)
    assert sum(q for _, q in reset) == pytest.approx(-7 * FC, rel=0.01, abs=0)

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
    assert excess == pytest.approx(4 * FC, rel=0.01, abs=0)


def test_split_of_separate_starts():
    # UP starts 1 ns before DOWN; its own start edge holds -5 fC
    columns = cycle_columns(1000 * PS, 2400 * PS, 2000 * PS, 2400 * PS,
                            [(1020 * PS, -5 * FC), (2020 * PS, 9 * FC), (2420 * PS, -3 * FC)])
    first, rest = model_bench.split_charges(columns, (500 * PS, 4000 * PS), VDD, 400 * UA, 390 * UA)
    assert first == pytest.approx(-5 * FC, rel=0.01, abs=0)
    assert rest == pytest.approx(6 * FC, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Edges at a known offset
# ----------------------------------------------------------------------------
# Cycle 1 of an offset run at -40 ps: UP's gate crosses 370 ps after the
# reference edge, DOWN's 46 ps earlier, and DOWN ends 20 ps after UP.
EDGE = model_bench.FIRST_S
UP_ON, UP_OFF = EDGE + 370 * PS, EDGE + 760 * PS
DOWN_ON, DOWN_OFF = UP_ON - 46 * PS, UP_OFF + 20 * PS
OFFSET_SPIKES = [(UP_ON + 30 * PS, 9 * FC), (DOWN_ON - 20 * PS, -3 * FC),
                 (UP_OFF + 30 * PS, 7 * FC), (DOWN_OFF + 60 * PS, -2 * FC)]


def offset_cycle(spikes=OFFSET_SPIKES):
    return cycle_columns(UP_ON, UP_OFF, DOWN_ON, DOWN_OFF, spikes, up_a=401 * UA, down_a=399 * UA)


def base_pump():
    return model_bench.model.Pump(up_a=401 * UA, down_a=399 * UA, on_time_s=400 * PS, width_difference_s=0.0)


def test_profiles_at_a_known_offset():
    window = model_bench.activity_window(1, -40)
    start, reset, steering = model_bench.profiles(offset_cycle(), window, VDD, 401 * UA, 399 * UA)

    # each edge's charge where it was put, from UP's crossing or UP's end
    for profile, low, high, charge, at in ((start, -100, -20, -3, -66), (start, 0, 60, 9, 30),
                                           (reset, 0, 50, 7, 30), (reset, 50, 120, -2, 80)):
        found = [(t, q) for t, q in profile if low * PS < t < high * PS]
        assert sum(q for _, q in found) == pytest.approx(charge * FC, rel=0.01, abs=0)
        assert sum(t * q for t, q in found) / sum(q for _, q in found) == pytest.approx(at * PS, abs=5 * PS)
    assert sum(q for _, q in start) + sum(q for _, q in reset) == pytest.approx(11 * FC, rel=0.01, abs=0)


def test_reading_reproduces_the_cycle():
    reading = model_bench.Reading(offset_cycle(), 1, -40, VDD, base_pump())
    pump = reading.pump
    assert pump.phase_s == pytest.approx(-40 * PS, abs=1e-18)
    assert pump.read_lead_s == pytest.approx(-46 * PS, abs=0.05 * PS)
    assert pump.end_difference_s == pytest.approx(20 * PS, abs=0.05 * PS)
    assert pump.width_difference_s == pytest.approx(-66 * PS, abs=0.05 * PS)

    # 401 uA over 390 ps, 399 uA over 456 ps and 11 fC of edges
    net = 401 * UA * 390 * PS - 399 * UA * 456 * PS + 11 * FC
    assert reading.net_c == pytest.approx(net, abs=0.02 * FC)
    assert reading.model_net_c == pytest.approx(net, abs=0.02 * FC)
    assert reading.model_fundamental_a == pytest.approx(reading.fundamental_a, rel=0.03, abs=0)

    # DOWN leads, so its current balances the net charge
    assert reading.offset_ps == pytest.approx(-40 - net / (399 * UA) / PS, abs=0.05)


def test_reading_follows_the_edges():
    # UP's start charge moved to its end: the net stays, the fundamental moves
    moved = [(UP_OFF + 30 * PS, 16 * FC)] + [spike for spike in OFFSET_SPIKES if spike[1] not in (9 * FC, 7 * FC)]
    here = model_bench.Reading(offset_cycle(), 1, -40, VDD, base_pump())
    there = model_bench.Reading(offset_cycle(moved), 1, -40, VDD, base_pump())
    assert there.net_c == pytest.approx(here.net_c, abs=0.02 * FC)
    assert there.offset_ps == pytest.approx(here.offset_ps, abs=0.05)
    assert abs(there.fundamental_a - here.fundamental_a) > 0.1 * here.fundamental_a
    assert there.model_fundamental_a == pytest.approx(there.fundamental_a, rel=0.03, abs=0)

    # twice the charge moves the net by the edges' 11 fC
    doubled = model_bench.Reading(offset_cycle([(at, 2 * charge) for at, charge in OFFSET_SPIKES]),
                                  1, -40, VDD, base_pump())
    assert doubled.net_c - here.net_c == pytest.approx(11 * FC, abs=0.05 * FC)


def test_read_phase_grid_and_range():
    assert model_bench.read_phase(-44.137, 400 * PS) == -44.14
    assert model_bench.read_phase(0.04, 400 * PS) == 0.0
    assert model_bench.read_phase(-0.06, 400 * PS) == 0.0
    assert model_bench.read_phase(0.31, 400 * PS) == 0.31
    for outside in (200.0, -250.0, float("nan")):
        with pytest.raises(model_bench.model.ModelError):
            model_bench.read_phase(outside, 400 * PS)


def test_next_phase_of_a_straight_line():
    # model's offset -43 + 0.1 (p + 43): the phase read meets it at -43 ps
    def offset(phase):
        return -43 + 0.1 * (phase + 43)
    reads = [(0.0, offset(0.0)), (-47.3, offset(-47.3))]
    assert model_bench.next_phase_ps(reads) == pytest.approx(-43.0, abs=1e-9)
    reads = [(-47.3, offset(-47.3)), (-40.0, offset(-40.0))]
    assert model_bench.next_phase_ps(reads) == pytest.approx(-43.0, abs=1e-9)


def test_next_phase_falls_back_to_the_offset():
    # a slope of +1.5 and two reads at one phase both take the model's offset
    assert model_bench.next_phase_ps([(0.0, -20.0), (-20.0, -50.0)]) == -50.0
    assert model_bench.next_phase_ps([(-20.0, -21.0), (-20.0, -21.0)]) == -21.0


# ----------------------------------------------------------------------------
# Worst residual at the VTUNE ends
# ----------------------------------------------------------------------------
def test_worse_sign_in_both_orders():
    assert model_bench.worse_sign(-91.2, -95.6) == 1
    assert model_bench.worse_sign(-95.6, -91.2) == -1
    with pytest.raises(model_bench.model.ModelError):
        model_bench.worse_sign(float("nan"), -91.2)
    with pytest.raises(model_bench.model.ModelError):
        model_bench.worse_sign(-91.2, None)


def test_nearest_code_in_both_orders():
    readings = {10: 0.0338, 11: 0.0287}
    assert model_bench.nearest_code(readings, 0.03) == 11
    assert model_bench.nearest_code(dict(reversed(list(readings.items()))), 0.03) == 11
    readings = {22: -0.0318, 21: -0.0271}
    assert model_bench.nearest_code(readings, -0.03) == 22
    assert model_bench.nearest_code(dict(reversed(list(readings.items()))), -0.03) == 22
    assert model_bench.nearest_code(readings, -0.028) == 21
    assert model_bench.nearest_code(dict(reversed(list(readings.items()))), -0.028) == 21


@pytest.mark.parametrize("readings", [
    {}, {10: 0.0338, 9: 0.0390}, {10: float("nan"), 11: 0.0287}, {10: "0.03", 11: 0.0287}, {40: 0.0338, 11: 0.0287},
])
def test_nearest_code_needs_bracketing_numbers(readings):
    with pytest.raises(model_bench.model.ModelError):
        model_bench.nearest_code(readings, 0.03)


class DacSession:
    """Test-mode DC points of a DAC with steps 10 % heavy and an offset."""

    def __init__(self, code16_a, across_v=0.0):
        self.code16_a = code16_a
        self.across_v = across_v
        self.levels = {}
        self.ops = 0

    def run(self, command):
        words = command.split()
        if words[0] == "alter" and words[1].startswith("vtrim"):
            self.levels[words[1][1:]] = float(words[-1])
        elif words[0] == "op":
            self.ops += 1
        return []

    def value(self, expression):
        if expression == "i(vsense)":
            code = sum(1 << (4 - bit) for bit, pin in enumerate(TRIM_PINS) if self.levels[pin] > VDD / 2)
            return self.code16_a - 2.2 * UA * (code - 16)
        if expression == f"v({model_bench.SETTLED[0][0]})":
            return 1.0 + self.across_v
        return 1.0


@pytest.mark.parametrize("sign, code16_ua, expected", [(1, 1.5, 11), (1, -1.5, 10), (-1, 1.5, 22), (-1, -1.5, 21)])
def test_trim_walk_finds_the_nearest_code(sign, code16_ua, expected):
    tester = DacSession(code16_ua * UA)
    residuals = model_bench.read_trim(tester, VDD, 2400, code16_ua * UA, sign * 0.03)
    assert model_bench.nearest_code(residuals, sign * 0.03) == expected
    assert 2 <= tester.ops <= 3


def test_trim_walk_rejects_a_false_point():
    with pytest.raises(model_bench.SimulationError):
        model_bench.read_trim(DacSession(0.0, across_v=50e-6), VDD, 600, 0.0, 0.03)


def test_trim_walk_stops_at_the_range_end():
    # a DAC 100 uA short at code 16 needs a code below 0
    with pytest.raises(model_bench.model.ModelError):
        model_bench.read_trim(DacSession(-100 * UA), VDD, 600, -100 * UA, 0.03)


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
    first = model_bench.FIRST_S
    assert rising == pytest.approx([first + k * tref + ps * PS for k, ps in enumerate(phases)], abs=1e-15)
    highs = [fall - rise for rise, fall in zip(rising, falling)]
    assert highs[0] == pytest.approx(tref / 2, rel=1e-6, abs=0)
    assert highs[1] == pytest.approx((tref - 2e-9) / 2, rel=1e-6, abs=0)


def test_curve_schedule_settles_after_large_steps():
    schedule = model_bench.curve_schedule(2, 1)
    settling = {ps: sum(1 for _, phase, kept in schedule if phase == ps and not kept) for ps in model_bench.CURVE_PS}
    assert settling == {-500: 2, -250: 2, -100: 2, -25: 2, -5: 1, 5: 1, 25: 1, 100: 2, 250: 2, 500: 2}
    assert [phase for _, phase, kept in schedule if kept] == list(model_bench.CURVE_PS)


def test_curve_average_of_a_known_current():
    schedule = model_bench.curve_schedule(1, 2)
    time = [k * 20 * PS for k in range(int(40 * model_bench.TREF_S / (20 * PS)))]
    current = [5 * UA for _ in time]
    averages = model_bench.curve_averages({"time": time, "i(vsense)": current}, schedule)
    assert averages[-500] == pytest.approx(5 * UA, rel=1e-6, abs=0)
    assert averages[500] == pytest.approx(5 * UA, rel=1e-6, abs=0)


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


@pytest.mark.parametrize("figures", [{"si_2400": "1e-22"}, {"net_2400": "-1.5e-6?"}, {"net_2400": "nan"}])
def test_missing_or_garbled_test_mode_current(figures):
    with pytest.raises(model_bench.model.ModelError):
        model_bench.number(figures, "net_2400")


@pytest.mark.parametrize("printed", [["i(vsense) = 1.2e-06x"], ["vsense#branch = 1.2e-06"], []])
def test_garbled_session_value(printed):
    session = object.__new__(model_bench.Session)
    session.run = lambda command: printed
    with pytest.raises(model_bench.SimulationError):
        session.value("i(vsense)")


# ----------------------------------------------------------------------------
# Lock runs at the model's worst code
# ----------------------------------------------------------------------------
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import lock_worst                                 # noqa: E402

DECK = """* pilotpump lock
.param vtune0   = 1.5
.param code      = 16        $ trim code
.param bit4 = {floor(code/16)-2*floor(code/32)}     new_bit4 = {floor(new_code/16)-2*floor(new_code/32)}
.end
.param vdd=3.3
.param vtune0=2.4
.param code=9
"""
LOCK_LOG = "phase_error_ps = 41.2\nmean_phase_error_ps = -40.9\nvtune_v = 2.40\n"
SPUR_LOG = "spur_current_dbc = -88.40\nspur_ripple_dbc = -88.75\n"
MODEL_LOG = ("worst_code_600 = 10\nworst_residual_600_pct = 3.1144\nspur_worst_600_dbc = -105.762\n"
             "worst_code_2400 = 9\nworst_residual_2400_pct = 3.1670\nspur_worst_2400_dbc = -88.112\n")


def lock_run(tmp_path, deck=DECK, lock=LOCK_LOG, spur=SPUR_LOG):
    folder = tmp_path / "spec" / "lock" / "tt_3v3_27c_vtune0_2.4_code_9"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(lock)
    if spur is not None:
        (folder / "post.log").write_text(spur)
    return tmp_path


def test_deck_parameter_takes_the_last_value():
    assert lock_worst.deck_parameter(DECK, "code") == "9"
    assert lock_worst.deck_parameter(DECK, "vtune0") == "2.4"
    with pytest.raises(lock_worst.LockWorstError):
        lock_worst.deck_parameter(DECK, "new_code")


def test_lock_figures_of_a_run(tmp_path):
    found = lock_worst.lock_figures(lock_run(tmp_path), 9, 2.4)
    assert found == dict(spur_current_dbc=-88.40, spur_ripple_dbc=-88.75,
                         mean_phase_error_ps=-40.9, phase_error_ps=41.2)


@pytest.mark.parametrize("changes", [
    dict(deck=DECK.replace(".param code=9", "")),
    dict(deck=DECK.replace(".param vtune0=2.4", ".param vtune0=0.6")),
    dict(spur=None),
    dict(spur=SPUR_LOG.replace("-88.40", "-88.4o")),
    dict(lock=LOCK_LOG.replace("mean_phase_error_ps = -40.9\n", "")),
])
def test_lock_run_that_is_not_the_case_fails(tmp_path, changes):
    with pytest.raises(lock_worst.LockWorstError):
        lock_worst.lock_figures(lock_run(tmp_path, **changes), 9, 2.4)


def test_model_figures_of_a_run(tmp_path):
    log = tmp_path / "tt" / "spec" / "model" / "tt_3v3_27c" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(MODEL_LOG)
    ends = lock_worst.model_figures(tmp_path, "tt_3v3_27c")
    assert ends[2400] == dict(code=9, residual_pct=3.167, model_dbc=-88.112)
    assert ends[600]["code"] == 10
    with pytest.raises(lock_worst.LockWorstError):
        lock_worst.model_figures(tmp_path, "ss_3v0_m40c")
    for garbled in ("worst_code_2400 = 9.5", "worst_code_2400 = 40", "worst_code_2400 = nine"):
        log.write_text(MODEL_LOG.replace("worst_code_2400 = 9", garbled))
        with pytest.raises(lock_worst.LockWorstError):
            lock_worst.model_figures(tmp_path, "tt_3v3_27c")


def test_table_gives_the_lock_run_less_the_model():
    row = dict(corner="tt_3v3_27c", vtune="2.4", code=9, residual_pct=3.167, model_dbc=-88.112,
               spur_current_dbc=-88.40, spur_ripple_dbc=-88.75, mean_phase_error_ps=-40.9, phase_error_ps=41.2)
    assert lock_worst.table([row]).splitlines()[-1].endswith("| -88.11 | -0.29 |")
