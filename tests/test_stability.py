# ============================================================================
# test_stability.py : reads of the buffer stability bench
# ============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import stability                                  # noqa: E402
from tester import SimulationError, raw_points    # noqa: E402


# ----------------------------------------------------------------------------
# Loop gain files
# ----------------------------------------------------------------------------
def single_pole_loop(path, gain_db, pole_hz, second_hz, start=5e6, stop=500e6):
    """wrdata file of a loop with a dominant pole and a second pole."""
    lines = [" frequency gain_db phase_deg"]
    steps = 40
    for k in range(steps + 1):
        f = start * (stop / start) ** (k / steps)
        loop = 10 ** (gain_db / 20) / complex(1, f / pole_hz) / complex(1, f / second_hz)
        lines.append(f" {f:.10e} {20 * math.log10(abs(loop)):.10e} {math.degrees(math.atan2(loop.imag, loop.real)):.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_margin_of_a_two_pole_loop(tmp_path):
    # unity gain near 60 MHz with the second pole at 120 MHz
    single_pole_loop(tmp_path / "loop.txt", 80.0, 6e3, 120e6)
    margin, unity = stability.margin(tmp_path / "loop.txt")
    f = unity
    exact = 180 - math.degrees(math.atan(f / 6e3)) - math.degrees(math.atan(f / 120e6))
    assert 50e6 < unity < 60e6
    assert margin == pytest.approx(exact, abs=0.2)


def test_loop_below_unity_at_the_first_frequency_fails(tmp_path):
    single_pole_loop(tmp_path / "loop.txt", 20.0, 6e3, 120e6)
    with pytest.raises(SimulationError, match="dB at"):
        stability.margin(tmp_path / "loop.txt")


def test_loop_that_never_falls_through_unity_fails(tmp_path):
    single_pole_loop(tmp_path / "loop.txt", 200.0, 6e3, 1e12)
    with pytest.raises(SimulationError, match="never falls"):
        stability.margin(tmp_path / "loop.txt")


# ----------------------------------------------------------------------------
# Hand-over and points
# ----------------------------------------------------------------------------
def sweep(pmos, nmos):
    names = ["v(v-sweep)", stability.GM_PMOS, stability.GM_NMOS, "v(dummy)"]
    vtune = [0.6 + 0.025 * k for k in range(len(pmos))]
    return names, [[v, p, n, v] for v, p, n in zip(vtune, pmos, nmos)]


def test_hand_over_where_the_pairs_are_equal():
    # PMOS falls 10 uS and NMOS rises 10 uS a step: equal at step 4.75
    pmos = [100e-6 - 10e-6 * k for k in range(11)]
    nmos = [5e-6 + 10e-6 * k for k in range(11)]
    handover_mv, _, total = stability.hand_over(*sweep(pmos, nmos))
    assert handover_mv == pytest.approx(600 + 4.75 * 25, abs=0.01)
    assert total == pytest.approx([105e-6] * 11)


def test_no_hand_over_fails():
    with pytest.raises(SimulationError, match="do not hand over"):
        stability.hand_over(*sweep([100e-6] * 5, [0.0] * 5))


def test_points_hold_the_grid_and_the_fine_window():
    points = stability.loop_points(1781.0)
    assert set(range(600, 2401, 100)) <= set(points)
    assert set(range(1675, 1876, 25)) <= set(points)
    assert points == sorted(points) and min(points) == 600 and max(points) == 2400


def test_window_at_the_end_stays_in_range():
    assert max(stability.loop_points(2390.0)) == 2400


def test_guesses_start_filters_at_their_raw_nodes():
    names = ["v(v-sweep)", "v(pgate)", "v(pgate_raw)", "v(ngate)", "v(ngate_raw)",
             "v(xbias.por)", "v(xbias.charge)", "v(cpout)", "v(xdac.on0)", "v(n.x#bi)"]
    points = [[1.1, 2.010, 2.013, 0.84, 0.85, 0.2, 3.0, 1.1, 3.0, 0.5]]
    guesses = dict(stability.solution_at(names, points, 1100))
    assert guesses["v(pgate)"] == 2.013
    assert guesses["v(ngate)"] == 0.85
    assert guesses["v(xbias.por)"] == 3.0
    # the held node, the code's switches and internal nodes are left free
    assert not {"v(cpout)", "v(xdac.on0)", "v(n.x#bi)", "v(v-sweep)"} & set(guesses)


def test_guess_off_the_sweep_fails():
    names = ["v(v-sweep)", "v(pgate)", "v(pgate_raw)", "v(ngate)", "v(ngate_raw)",
             "v(xbias.por)", "v(xbias.charge)"]
    with pytest.raises(SimulationError, match="no point at"):
        stability.solution_at(names, [[1.1, 0, 0, 0, 0, 0, 0]], 1150)


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
def test_false_point_is_not_settled():
    found = stability.operating_points(["point idle 1100 -0.0376 -8.3E-07 -3.1E-06 -2.79655",
                                        "point sink 1100 0.189 -0.00309 -0.00095 -0.00028"])
    assert not stability.settled(found[("idle", 1100)])
    assert stability.settled(found[("sink", 1100)])


def test_buffer_off_its_input_is_not_settled():
    found = stability.operating_points(["point source 600 75.0 1e-6 1e-6 1e-6"])
    assert not stability.settled(found[("source", 600)])


def test_garbled_point_line_fails():
    with pytest.raises(SimulationError, match="cannot read"):
        stability.operating_points(["point idle 600 nan?"])


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
RAW = """Title: test
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(dummy)\tvoltage
Values:
 0\t6.0e-01
\t6.1e-01
 1\t6.25e-01
\t6.35e-01
"""


def test_raw_points_reads_every_point(tmp_path):
    (tmp_path / "sweep.raw").write_text(RAW)
    names, points = raw_points(tmp_path / "sweep.raw")
    assert names == ["v(v-sweep)", "v(dummy)"]
    assert points == [[0.6, 0.61], [0.625, 0.635]]


def test_raw_points_with_a_short_point_fails(tmp_path):
    (tmp_path / "sweep.raw").write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(SimulationError, match="whole points"):
        raw_points(tmp_path / "sweep.raw")
