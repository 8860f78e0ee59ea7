# ============================================================================
# test_tester.py : VTUNE ramp, starting guesses and CPU of the tester
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import tester  # noqa: E402


def write_ramp(path, rows):
    path.write_text("".join(f" {time:.6e} {tune:.6e} {time:.6e} {net:.6e}\n"
                            for time, tune, net in rows))
    return path


def ramp_down(path):
    # 1.5 V to 0.6 V in 90 ms, net current 2 uA per volt below 1.5 V
    rows = [(step * 1e-3, 1.5 - 0.01 * step, 2e-6 * 0.01 * step) for step in range(91)]
    return write_ramp(path / "ramp.txt", rows)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_current_where_the_ramp_passes(tmp_path):
    tune, net = tester.ramp_columns(ramp_down(tmp_path))
    assert tester.interpolate(tune, net, 0.6) == pytest.approx(1.8e-6)
    assert tester.interpolate(tune, net, 1.5) == pytest.approx(0.0, abs=1e-15)
    assert tester.interpolate(tune, net, 1.005) == pytest.approx(0.99e-6)


def test_rising_ramp_reads_the_same_way(tmp_path):
    rows = [(step * 1e-3, 1.5 + 0.1 * step, -1e-6 * step) for step in range(10)]
    tune, net = tester.ramp_columns(write_ramp(tmp_path / "ramp.txt", rows))
    assert tester.interpolate(tune, net, 2.35) == pytest.approx(-8.5e-6)


def test_columns_are_not_swapped(tmp_path):
    tune, net = tester.ramp_columns(ramp_down(tmp_path))
    assert tune[0] == pytest.approx(1.5)
    assert net[-1] == pytest.approx(1.8e-6)


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------
def test_point_off_the_ramp_fails(tmp_path):
    tune, net = tester.ramp_columns(ramp_down(tmp_path))
    with pytest.raises(tester.SimulationError, match="never passes VTUNE 2.4"):
        tester.interpolate(tune, net, 2.4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tester.SimulationError, match="missing"):
        tester.ramp_columns(tmp_path / "ramp.txt")


def test_garbled_line_fails(tmp_path):
    path = ramp_down(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tester.SimulationError, match="line 6"):
        tester.ramp_columns(path)


def test_short_line_fails(tmp_path):
    path = ramp_down(tmp_path)
    path.write_text(path.read_text() + " 1.0e-01 6.0e-01\n")
    with pytest.raises(tester.SimulationError, match="not four numbers"):
        tester.ramp_columns(path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "ramp.txt").write_text("")
    with pytest.raises(tester.SimulationError, match="fewer than two"):
        tester.ramp_columns(tmp_path / "ramp.txt")


# ----------------------------------------------------------------------------
# Starting guesses
# ----------------------------------------------------------------------------
SOLUTION = [("v(xdut.pgate)", 2.05), ("v(xdut.xdac.on3)", 3.0), ("v(xdut.xdac.unit2out)", 1.1),
            ("v(held)", 1.5), ("v(iref)", 2.2), ("v(xdut.x1.#branch)", 0.0), ("v(cpout)", 1.5)]


def test_kept_guesses_leave_out_the_code_and_vtune_nodes():
    assert tester.kept_lines(SOLUTION) == [".nodeset v(xdut.pgate)=2.05", ".nodeset v(iref)=2.2"]


def test_initial_conditions_hold_every_macro_node():
    assert tester.ic_lines(SOLUTION) == [".ic v(xdut.pgate)=2.05", ".ic v(xdut.xdac.on3)=3",
                                         ".ic v(xdut.xdac.unit2out)=1.1", ".ic v(iref)=2.2"]


def test_guesses_scale_to_the_lower_supply():
    lines = tester.scaled([".nodeset v(xdut.pgate)=2.64", ".nodeset v(xdut.ncas)=-0.33"], 3.0 / 3.3)
    names = [line.split("=")[0] for line in lines]
    values = [float(line.split("=")[1]) for line in lines]
    assert names == [".nodeset v(xdut.pgate)", ".nodeset v(xdut.ncas)"]
    assert values == pytest.approx([2.4, -0.3])


@pytest.mark.parametrize("line", [".nodeset v(xdut.pgate)=2.6x", ".ic v(xdut.pgate)=2.64",
                                  ".nodeset v(xdut.pgate)=", ".nodeset v(xdut.pgate)=nan", ""])
def test_garbled_guess_fails(line):
    with pytest.raises(tester.SimulationError, match="not a nodeset"):
        tester.scaled([".nodeset v(iref)=2.2", line], 0.9)


@pytest.mark.parametrize("temp, start", [(-40.0, 110.0), (27.0, 112.0), (85.0, 110.0),
                                         (110.0, 115.0), (112.0, 117.0)])
def test_second_way_starts_hot_and_whole_steps_away(temp, start):
    assert tester.fine_start(temp) == pytest.approx(start)
    steps = (tester.fine_start(temp) - temp) / tester.FINE_STEP
    assert steps >= 1 and steps == pytest.approx(round(steps), abs=1e-9)
