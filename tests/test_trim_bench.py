# ============================================================================
# test_trim_bench.py : figures of the trim bench on a synthetic session
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import trim_bench  # noqa: E402


class SyntheticSession:
    """Net current by code at the present condition, and a second way that
    reads fine_ua by (vdd, temp, code)."""

    def __init__(self, net_ua, fine_ua=None):
        self.net_by_code = net_ua
        self.fine_ua = fine_ua or {}
        self.condition_now = None
        self.code = None
        self.codes_read = []

    def condition(self, vdd, temp):
        self.condition_now = (vdd, temp)

    def set_code(self, code):
        self.code = code

    def net_ua(self):
        self.codes_read.append(self.code)
        return self.net_by_code[self.code]

    def net_ua_fine(self):
        key = (*self.condition_now, self.code)
        if key not in self.fine_ua:
            raise trim_bench.SimulationError(f"no point reached at {key}")
        return self.fine_ua[key], "synthetic"


def figure(text, name):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, text
    return float(values[0])


# ----------------------------------------------------------------------------
# Codes at the corner
# ----------------------------------------------------------------------------
def test_trimmed_code_is_read_first(capsys):
    session = SyntheticSession({13: 6.0, 14: 4.0, 15: 2.0, 16: 0.0})
    reads = trim_bench.codes_at_corner(session, 14)
    assert session.codes_read[0] == 14
    assert sorted(session.codes_read) == [13, 14, 15, 16]
    assert reads == {13: 6.0, 14: 4.0, 15: 2.0, 16: 0.0}
    printed = [line.split()[2] for line in capsys.readouterr().out.splitlines() if line.startswith("# code")]
    assert printed == ["13", "14", "15", "16"]


@pytest.mark.parametrize("net_ua, worst", [
    ({13: 6.5, 14: 4.0, 15: 1.9, 16: 0.0}, 0.25),    # code 13 departs most
    ({13: 6.1, 14: 4.0, 15: 1.5, 16: 0.0}, 0.25),    # code 15 departs most
    ({13: 6.0, 14: 3.0, 15: 2.0, 16: 0.0}, 0.5),     # the trimmed code departs most
])
def test_largest_departure_from_the_dac_law(capsys, net_ua, worst):
    trim_bench.codes_at_corner(SyntheticSession(net_ua), 14)
    assert figure(capsys.readouterr().out, "dac_departure_steps") == pytest.approx(worst)


# ----------------------------------------------------------------------------
# Two ways of reaching a point
# ----------------------------------------------------------------------------
FIRST = {(3.0, -40.0): {16: -3.8261, 15: -1.8274}, (3.3, 27.0): {16: -3.4890, 15: -1.4821}}


@pytest.mark.parametrize("late, early, worst", [(0.00003, -0.00001, 0.00003), (0.00001, -0.00004, 0.00004)])
def test_reach_difference_is_the_largest_of_either_sign(capsys, late, early, worst):
    fine = {(3.0, -40.0, 16): -3.8261, (3.0, -40.0, 15): -1.8274 + early,
            (3.3, 27.0, 16): -3.4890, (3.3, 27.0, 15): -1.4821 + late}
    trim_bench.reach_difference(SyntheticSession({}, fine), FIRST)
    assert figure(capsys.readouterr().out, "reach_difference_ua") == pytest.approx(worst, abs=1e-9)


def test_point_the_second_way_misses_fails(capsys):
    fine = {(3.0, -40.0, 16): -3.8261, (3.0, -40.0, 15): -1.8274, (3.3, 27.0, 16): -3.4890}
    with pytest.raises(trim_bench.SimulationError, match="no point reached"):
        trim_bench.reach_difference(SyntheticSession({}, fine), FIRST)
    assert "reach_difference_ua" not in capsys.readouterr().out
