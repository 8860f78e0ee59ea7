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
    assert abs(result.residual_ua) <= 1.0
    assert len(tester.codes_read) <= trim.MAX_READS


def test_pretrim_is_the_nominal_code_read():
    result = trim.trim(SyntheticTester(-9.6))
    assert result.pretrim_ua == -10


def test_every_read_waits_for_the_gate_filter():
    tester = SyntheticTester(+12.3)
    trim.trim(tester)
    assert len(tester.waits) == len(tester.codes_read)
    assert min(tester.waits) >= 5 * trim.FILTER_TAU_S


# ----------------------------------------------------------------------------
# Dies that do not follow the nominal law
# ----------------------------------------------------------------------------
def test_step_twice_too_large_is_rejected():
    tester = SyntheticTester(+19.0, slope_ua=-2 * trim.STEP_UA)
    with pytest.raises(trim.TrimReject, match="more than one step"):
        trim.trim(tester)


def test_step_twice_too_large_still_trims_a_small_offset():
    result = trim.trim(SyntheticTester(+3.0, slope_ua=-2 * trim.STEP_UA))
    assert (result.code, result.residual_ua) == (17, -1)


def test_swapped_sign_is_rejected():
    tester = SyntheticTester(+9.0, slope_ua=+trim.STEP_UA)
    with pytest.raises(trim.TrimReject, match="inside the range"):
        trim.trim(tester)


@pytest.mark.parametrize("offset_ua", [+40.0, -40.0])
def test_offset_beyond_the_range_is_rejected(offset_ua):
    with pytest.raises(trim.TrimReject, match="end of the range"):
        trim.trim(SyntheticTester(offset_ua))


# ----------------------------------------------------------------------------
# Choice among unequal reads
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("table, code", [
    ({16: 10, 20: +1, 21: +2, 22: -3}, 20),
    ({16: 10, 20: -3, 21: +2, 22: +1}, 22),
    ({16: 10, 20: +2, 21: -1, 22: +3}, 21),
    ({16: 10, 20: -2, 21: -1, 22: -3}, 21),
])
def test_best_of_unequal_reads(table, code):
    result = trim.trim(SyntheticTester(0.0, table=table))
    assert result.code == code
    assert result.residual_ua == table[code]


def test_tie_goes_to_the_predicted_code():
    result = trim.trim(SyntheticTester(0.0, table={16: 9, 20: +1, 21: -1, 22: -3}))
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
