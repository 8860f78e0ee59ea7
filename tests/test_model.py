# ============================================================================
# test_model.py : error model against known answers
# ============================================================================

import cmath
import math

import pytest

from pilotpump import model

PS = 1e-12
FC = 1e-15
UA = 1e-6


def pump(**changes):
    values = dict(up_a=400 * UA, down_a=400 * UA, on_time_s=400 * PS, width_difference_s=0.0)
    values.update(changes)
    return model.Pump(**values)


# ----------------------------------------------------------------------------
# Loop of the specification's filter
# ----------------------------------------------------------------------------
def test_loop_figures():
    loop = model.Loop()
    assert loop.crossover() == pytest.approx(1.57e6, rel=0.005, abs=0)
    assert loop.phase_margin_deg() == pytest.approx(39.6, abs=0.1)
    assert loop.peaking_db() == pytest.approx(3.7, abs=0.05)
    assert abs(loop.filter.transimpedance(model.FREF_HZ)) == pytest.approx(6.73, abs=0.005)


def test_spur_budget_of_the_specification():
    # 26.9 uA of fundamental is the -75 dBc limit, 15.2 uA the -80 dBc stretch
    loop = model.Loop()
    assert loop.spur_dbc(26.9 * UA) == pytest.approx(-75.0, abs=0.05)
    assert loop.spur_dbc(15.2 * UA) == pytest.approx(-80.0, abs=0.05)


# ----------------------------------------------------------------------------
# Cycle and average
# ----------------------------------------------------------------------------
def test_gain_is_icp_over_tref():
    ideal = pump()
    for phase in (-500 * PS, -25 * PS, 5 * PS, 500 * PS):
        expected = 400 * UA * phase / model.TREF_S
        assert model.average_current_a(ideal, phase) == pytest.approx(expected, rel=1e-9, abs=0)


def test_unequal_currents_set_each_side_slope():
    uneven = pump(up_a=420 * UA, down_a=380 * UA)
    lead = model.average_current_a(uneven, 500 * PS) - model.average_current_a(uneven, 100 * PS)
    lag = model.average_current_a(uneven, -100 * PS) - model.average_current_a(uneven, -500 * PS)
    assert lead == pytest.approx(420 * UA * 400 * PS / model.TREF_S, rel=1e-9, abs=0)
    assert lag == pytest.approx(380 * UA * 400 * PS / model.TREF_S, rel=1e-9, abs=0)


def test_width_difference_moves_the_curve():
    # UP 10 ps wider than DOWN: 4 fC more each cycle at zero error
    wider = pump(width_difference_s=10 * PS)
    assert model.average_current_a(wider, 0.0) == pytest.approx(4 * FC / model.TREF_S, rel=1e-9, abs=0)
    assert model.static_offset_s(wider) == pytest.approx(-10 * PS, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Doublet and static offset
# ----------------------------------------------------------------------------
def test_doublet_of_known_charge_and_spacing():
    # 50 fC in at the start, out at reset 400 ps later
    doublet = pump(start_profile=((0.0, -50 * FC),), reset_profile=((0.0, 50 * FC),))
    assert model.static_offset_s(doublet) == pytest.approx(0.0, abs=1e-18)
    assert doublet.doublet_charge_c == pytest.approx(-50 * FC, rel=1e-12, abs=0)
    locked = model.cycle(doublet, 0.0)
    expected = 2 * model.FREF_HZ * 50 * FC * 2 * math.sin(math.pi * 400 * PS / model.TREF_S)
    assert locked.harmonic_a(1) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(10.3 * UA, rel=0.01, abs=0)

    # twice the charge is twice the current, 6 dB more spur
    double = pump(start_profile=((0.0, -100 * FC),), reset_profile=((0.0, 100 * FC),))
    assert model.spur_dbc(double) - model.spur_dbc(doublet) == pytest.approx(6.02, abs=0.01)


def test_doublet_averages_to_zero():
    doublet = pump(start_profile=((0.0, -50 * FC), (30 * PS, 20 * FC)), reset_profile=((10 * PS, 30 * FC),))
    for phase in (-500 * PS, -5 * PS, 25 * PS):
        assert model.average_current_a(doublet, phase) == pytest.approx(
            model.average_current_a(pump(), phase), abs=1e-15)


def test_net_edge_charge_sets_the_offset():
    # 4 fC net out of the macro is balanced by DOWN 10 ps longer
    charged = pump(reset_profile=((0.0, 1 * FC), (50 * PS, 3 * FC)))
    assert model.static_offset_s(charged) == pytest.approx(-10 * PS, rel=1e-9, abs=0)
    assert model.average_current_a(charged, model.static_offset_s(charged)) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("residual", [0.03, -0.03])
def test_residual_of_either_sign(residual):
    trimmed = pump().with_residual(residual)
    assert trimmed.up_a - trimmed.down_a == pytest.approx(residual * model.ICP_A, rel=1e-12, abs=0)

    # offset cancels the residual's charge over the on-time
    offset = model.static_offset_s(trimmed)
    assert offset * (12 * UA if residual > 0 else -12 * UA) < 0
    assert model.average_current_a(trimmed, offset) == pytest.approx(0.0, abs=1e-15)

    # 12 uA over the 400 ps window against a sliver of the other pump,
    # each a rectangle of 4.8 fC
    omega = 2 * math.pi * model.FREF_HZ

    def rectangle(charge, start, stop):
        width = stop - start
        return charge * cmath.exp(-1j * omega * (start + stop) / 2) * math.sin(omega * width / 2) / (omega * width / 2)

    charge = residual * model.ICP_A * 400 * PS
    later = max(0.0, offset)
    expected = 2 * model.FREF_HZ * abs(rectangle(charge, later, later + 400 * PS)
                                       - rectangle(charge, min(0.0, offset), later))
    fundamental = model.cycle(trimmed, offset).harmonic_a(1)
    assert fundamental == pytest.approx(expected, rel=0.01, abs=0)
    assert fundamental == pytest.approx(0.51 * UA, rel=0.02, abs=0)


# ----------------------------------------------------------------------------
# Gate timing of the cycle read
# ----------------------------------------------------------------------------
def test_end_difference_places_down_end():
    # equal widths, DOWN 20 ps after UP at both ends: 8 fC out at the start,
    # 8 fC in at the end, no net charge
    late = pump(end_difference_s=20 * PS)
    locked = model.cycle(late, 0.0)
    assert locked.up_window == pytest.approx((0.0, 400 * PS), abs=1e-18)
    assert locked.down_window == pytest.approx((20 * PS, 420 * PS), abs=1e-18)
    assert model.static_offset_s(late) == pytest.approx(0.0, abs=1e-18)

    omega = 2 * math.pi * model.FREF_HZ

    def rectangle(charge, start, stop):
        width = stop - start
        return charge * cmath.exp(-1j * omega * (start + stop) / 2) * math.sin(omega * width / 2) / (omega * width / 2)

    expected = 2 * model.FREF_HZ * abs(rectangle(8 * FC, 0.0, 20 * PS) - rectangle(8 * FC, 400 * PS, 420 * PS))
    assert locked.harmonic_a(1) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(0.21 * UA * 8, rel=0.05, abs=0)

    # the same pump with both ends together carries no fundamental
    assert model.cycle(pump(), 0.0).harmonic_a(1) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("changes", [
    dict(end_difference_s=-30 * PS, width_difference_s=25 * PS),
    dict(end_difference_s=15 * PS, width_difference_s=-10 * PS, up_a=410 * UA),
    dict(end_difference_s=15 * PS, down_a=410 * UA, reset_profile=((0.0, 6 * FC),)),
])
def test_offset_with_end_difference_balances(changes):
    timed = pump(**changes)
    offset = model.static_offset_s(timed)
    assert model.average_current_a(timed, offset) == pytest.approx(0.0, abs=1e-15)
    # a picosecond either side is a picosecond of one pump's current
    assert model.cycle(timed, offset + 1 * PS).charge_c() > 0 > model.cycle(timed, offset - 1 * PS).charge_c()


def test_timing_read_away_from_zero():
    # a pump read at -40 ps is the same pump read at zero, moved by 40 ps
    values = dict(up_a=402 * UA, down_a=399 * UA, width_difference_s=-20 * PS, end_difference_s=26 * PS,
                  start_profile=((5 * PS, 13 * FC),), reset_profile=((25 * PS, 5 * FC),))
    at_zero = pump(**values)
    at_offset = pump(phase_s=-40 * PS, **values)
    for phase in (-60 * PS, -40 * PS, -5 * PS, 30 * PS):
        here, there = model.cycle(at_offset, phase - 40 * PS), model.cycle(at_zero, phase)
        assert here.up_window == pytest.approx(there.up_window, abs=1e-18)
        assert here.down_window == pytest.approx(there.down_window, abs=1e-18)
        assert here.harmonic_a(1) == pytest.approx(there.harmonic_a(1), rel=1e-9, abs=0)
    assert model.static_offset_s(at_offset) == pytest.approx(model.static_offset_s(at_zero) - 40 * PS, abs=1e-18)

    # at its read phase the cycle has the widths read
    read = model.cycle(at_offset, -40 * PS)
    assert read.up_window[1] - read.up_window[0] == pytest.approx(390 * PS, abs=1e-18)
    assert read.down_window[1] - read.down_window[0] == pytest.approx(410 * PS, abs=1e-18)
    assert read.down_window[0] - read.up_window[0] == pytest.approx(6 * PS, abs=1e-18)


def test_residual_spur_is_the_same_for_either_sign():
    above = model.spur_dbc(pump().with_residual(0.03))
    below = model.spur_dbc(pump().with_residual(-0.03))
    assert above == pytest.approx(below, abs=0.2)


# ----------------------------------------------------------------------------
# Worst of several spurs
# ----------------------------------------------------------------------------
def test_worst_spur_in_both_orders():
    spurs = [("1500 mV +1 %", -95.0), ("600 mV -3 %", -82.5), ("2400 mV +3 %", -88.0)]
    assert model.worst_spur(spurs) == ("600 mV -3 %", -82.5)
    assert model.worst_spur(reversed(spurs)) == ("600 mV -3 %", -82.5)


def test_worst_spur_needs_numbers():
    with pytest.raises(model.ModelError):
        model.worst_spur([])
    with pytest.raises(model.ModelError):
        model.worst_spur([("600 mV", float("nan")), ("2400 mV", -90.0)])


# ----------------------------------------------------------------------------
# Noise floor
# ----------------------------------------------------------------------------
def test_floor_of_the_noise_budget():
    # d S_i of 1.98e-23 A^2/Hz is -110 dBc/Hz, the closed loop adding 0.1 dB at 100 kHz
    quiet = pump(on_time_s=0.092 * model.TREF_S, noise_a2_hz=1.98e-23 / 0.092)
    gain_db = 20 * math.log10(abs(model.Loop().closed_loop(100e3)))
    assert gain_db == pytest.approx(0.095, abs=0.01)
    assert model.floor_dbc_hz(quiet) == pytest.approx(-110.0 + gain_db, abs=0.02)


# ----------------------------------------------------------------------------
# Bad block results
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [
    dict(up_a=float("nan")),
    dict(down_a=None),
    dict(on_time_s="400p"),
    dict(up_a=-400 * UA),
    dict(on_time_s=3e-9),
    dict(width_difference_s=900 * PS),
    dict(noise_a2_hz=-1e-22),
    dict(end_difference_s=float("inf")),
    dict(end_difference_s=-500 * PS),
    dict(end_difference_s=300 * PS, width_difference_s=200 * PS),
    dict(phase_s=3e-9),
    dict(start_profile=((0.0,),)),
    dict(reset_profile=((0.0, float("nan")),)),
])
def test_bad_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        pump(**changes)


def test_zero_noise_has_no_floor():
    with pytest.raises(model.ModelError):
        model.floor_dbc_hz(pump())
