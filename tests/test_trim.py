# ============================================================================
# test_trim.py : production trim on a synthetic tester
# ============================================================================

import math

import pytest

from pilotpump import trim


class SyntheticTester:
    """A die whose net current is offset_ua at code 16 and moves by
    slope_ua for each code, read at 1 uA resolution."""

    def __init__(self, offset_ua, slope_ua=-trim.STEP_UA, table=None):
        self.offset_ua = offset_ua
        self.slope_ua = slope_ua
        self.table = table or {}
        self.code = None
        self.codes_read = []
        self.waits = []

    def set_code(self, code):
        self.code = code

    def wait(self, seconds):
        self.waits.append(seconds)

    def read_net_ua(self):
        self.codes_read.append(self.code)
        if self.code in self.table:
            return self.table[self.code]
        return round(self.offset_ua + self.slope_ua * (self.code - trim.NOMINAL_CODE))


# ----------------------------------------------------------------------------
# Known offsets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset_ua, code", [
    (+12.3, 22),
    (-9.6, 11),
    (+0.4, 16),
    (+31.0, 31),
    (-33.0, 0),
])
def test_code_for_known_offset(offset_ua, code):
    tester = SyntheticTester(offset_ua)
    result = trim.trim(tester)
    assert result.code == code
    assert abs(result.residual_ua) <= trim.ACCEPT_UA


def test_pretrim_is_the_nominal_code_read():
    result = trim.trim(SyntheticTester(-9.6))
    assert result.pretrim_ua == -10


def test_every_read_waits_for_the_gate_filter():
    tester = SyntheticTester(+12.3)
    trim.trim(tester)
    assert len(tester.waits) == len(tester.codes_read)
    assert min(tester.waits) >= 5 * trim.FILTER_TAU_S


# ----------------------------------------------------------------------------
# Walk toward zero
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset_ua, reads", [
    (+12.3, [16, 22]),
    (+12.9, [16, 23, 22]),
    (-7.4, [16, 13, 12]),
])
def test_normal_die_needs_few_reads(offset_ua, reads):
    tester = SyntheticTester(offset_ua)
    trim.trim(tester)
    assert tester.codes_read == reads


@pytest.mark.parametrize("offset_ua, step_scale, code", [
    (+24.0, 1.2, 26),
    (-24.0, 1.2, 6),
    (+20.0, 0.8, 28),
    (-20.0, 0.8, 4),
])
def test_heavy_or_light_steps_end_on_the_best_code(offset_ua, step_scale, code):
    tester = SyntheticTester(offset_ua, slope_ua=-step_scale * trim.STEP_UA)
    result = trim.trim(tester)
    assert result.code == code
    assert abs(result.residual_ua) <= trim.ACCEPT_UA
    exact_ua = offset_ua - step_scale * trim.STEP_UA * (code - trim.NOMINAL_CODE)
    for other in range(trim.LOWEST_CODE, trim.HIGHEST_CODE + 1):
        other_ua = offset_ua - step_scale * trim.STEP_UA * (other - trim.NOMINAL_CODE)
        assert abs(exact_ua) <= abs(other_ua) + 0.5


def test_step_twice_too_large_still_trims_a_small_offset():
    result = trim.trim(SyntheticTester(+3.0, slope_ua=-2 * trim.STEP_UA))
    assert (result.code, result.residual_ua) == (17, -1)


def test_step_twice_too_large_walks_back_to_zero():
    result = trim.trim(SyntheticTester(+19.0, slope_ua=-2 * trim.STEP_UA))
    assert (result.code, result.residual_ua) == (21, -1)


def test_swapped_sign_is_rejected():
    tester = SyntheticTester(+9.0, slope_ua=+trim.STEP_UA)
    with pytest.raises(trim.TrimReject, match="moves away from zero"):
        trim.trim(tester)


# ----------------------------------------------------------------------------
# Rejects
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset_ua", [+40.0, -40.0, +32.4, -34.4])
def test_die_beyond_the_range_is_rejected(offset_ua):
    with pytest.raises(trim.TrimReject, match="end of the range") as reject:
        trim.trim(SyntheticTester(offset_ua))
    assert reject.value.result.code in (trim.LOWEST_CODE, trim.HIGHEST_CODE)


def test_die_at_the_range_end_within_half_a_step_passes():
    result = trim.trim(SyntheticTester(+31.0))
    assert (result.code, result.residual_ua) == (31, 1)


def test_best_reading_of_two_inside_the_range_is_rejected():
    tester = SyntheticTester(0.0, table={16: 10, 21: +2, 22: -2})
    with pytest.raises(trim.TrimReject, match="inside the range") as reject:
        trim.trim(tester)
    assert abs(reject.value.result.residual_ua) == 2


# ----------------------------------------------------------------------------
# Choice between the bracketing codes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("table, code", [
    ({16: 10, 21: +3, 22: +1, 23: -2}, 22),
    ({16: 10, 21: +2, 22: -1}, 22),
    ({16: 10, 21: -2, 20: +1}, 20),
    ({16: 10, 21: -1, 20: +2}, 21),
])
def test_better_bracketing_code_is_kept(table, code):
    result = trim.trim(SyntheticTester(0.0, table=table))
    assert result.code == code
    assert result.residual_ua == table[code]


def test_tie_goes_to_the_predicted_code():
    result = trim.trim(SyntheticTester(0.0, table={16: 9, 21: -1, 20: +1}))
    assert trim.predicted_code(9) == 21
    assert result.code == 21


# ----------------------------------------------------------------------------
# Missing or garbled tester data
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bad", [None, "", "4.0uA", "n/a", math.nan, math.inf])
def test_bad_reading_fails_clearly(bad):
    tester = SyntheticTester(+12.3, table={22: bad})
    with pytest.raises(trim.TrimError, match="code 22"):
        trim.trim(tester)


def test_bad_first_reading_fails_clearly():
    with pytest.raises(trim.TrimError, match="no reading at code 16"):
        trim.trim(SyntheticTester(0.0, table={16: None}))
