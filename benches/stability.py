#!/usr/bin/env python3
# ============================================================================
# stability.py : buffer loop gain over VTUNE and steered load
# ============================================================================
# The buffer loop is closed inside the top level, so the blocks are placed
# one by one with the top level's wiring, and the loop is opened between
# the buffer output (dummy) and its inverting input by Middlebrook's double
# injection. cpout is held at VTUNE by a source and the steering is held
# static: idle (both currents to dummy), UP to cpout (the buffer sources
# Idn) and DOWN to cpout (the buffer sinks Iup).
#
# A DC sweep of VTUNE first reads both input pairs' transconductance and
# finds the hand-over, where the two are equal. The loop is then read on a
# 0.1 V grid from 0.6 to 2.4 V, and in 25 mV steps within 0.1 V of the
# hand-over, in each steering state.
#
# Every AC analysis solves its own operating point. From a zero start that
# takes about 5 s of gmin stepping on the extracted blocks, so each point
# starts from the sweep's own solution at its VTUNE, as nodesets, and
# converges in about 15 iterations. Nodesets from a point 0.1 V away sent
# some points at tt back to gmin stepping.

import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_bench import simulate                                 # noqa: E402
from tester import NOT_KEPT, SimulationError, raw_points, spiceinit  # noqa: E402
from waveform import WaveformError, read_columns                 # noqa: E402

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
FIRST_MV  = 600
LAST_MV   = 2400
GRID_MV   = 100
STEP_MV   = 25              # DC sweep, and the fine steps at the hand-over
WINDOW_MV = 100             # fine steps this far either side of the hand-over
STATES    = (("idle", 0, 0), ("source", 1, 0), ("sink", 0, 1))
SWEEP     = "dc vtune {first} {last} {step}"
AC        = "ac dec 20 5meg 500meg"

# One device of each input pair; the pairs are symmetric.
GM_PMOS = "@n.xbuf.xinp1.nsg13_hv_pmos[gm]"
GM_NMOS = "@n.xbuf.xinn1.nsg13_hv_nmos[gm]"

# A point whose buffer does not hold dummy, or whose filtered gates sit
# away from their raw gates, is not the circuit's operating point. A false
# point sits volts away, a true one within a few millivolts.
OFFSET_LIMIT_MV = 50.0
ACROSS_LIMIT_V  = 0.01
SETTLED         = (("pgate", "pgate_raw"), ("ngate", "ngate_raw"), ("xbias.por", "xbias.charge"))

# Put 1 pS from every node to ground in the AC deck. Without it no DC
# method reaches the idle point at VTUNE 1.1 V at ss_3v0_m40c, even from
# nodesets on every node of the sweep's solution there, and ngspice's 10 us
# transient fallback leaves por 2.8 V below charge. With it that point
# holds por 0.3 mV and pgate 3.1 mV from their raw nodes, and the loop gain
# of every point of that run, this one included, agrees with the run
# without it to the 10 digits that wrdata writes.
SHUNT_S = 1e-12

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
FIXTURE = """\
{title}
.include {header}
.include {netlist}
{nodesets}

* blocks as in the top level, trim code 16
vdda     vdda   0  {{vdd}}
iiref    vdda   iref  50u
riref    vdda   iref  10meg
vtrim4   trim4  0  {{vdd}}
vtrim3   trim3  0  0
vtrim2   trim2  0  0
vtrim1   trim1  0  0
vtrim0   trim0  0  0
xcp    vdda 0 up upb dn dnb cpout dummy pgate_raw pgate ngate_raw ngate pcas ncas  cp_core
xbuf   vdda 0 cpout inn dummy ibias                                            replica_buffer
xbias  vdda 0 iref pgate_raw pgate ngate_raw ngate pcas ncas ibias dacref daccas  bias_gen
xdac   vdda 0 trim4 trim3 trim2 trim1 trim0 dacref ngate_raw daccas            trim_dac
xwiredummy    dummy      0    cparasitic  c=10f
xwirecpout    cpout      0    cparasitic  c=16f
xwirepgate    pgate      vdda cparasitic  c=20f
xwirengate    ngate      0    cparasitic  c=20f
xwirepraw     pgate_raw  vdda cparasitic  c=20f
xwirenraw     ngate_raw  0    cparasitic  c=20f
xwiredacref   dacref     0    cparasitic  c=10f
xwiredaccas   daccas     0    cparasitic  c=10f

* steering held static, cpout held at VTUNE
vup      up     0  0
vupb     upb    0  {{vdd}}
vdn      dn     0  0
vdnb     dnb    0  {{vdd}}
vtune    cpout  0  1.5

* Middlebrook's double injection at the opened loop
vinject  inn    dummy  dc 0 ac 1
iinject  0      inn    dc 0 ac 0

.control
{control}
.endc
.end
"""

# Plots are op1, ac1, op2 and ac2 at every point, because each point ends
# with destroy all.
POINT = """\
alter vtune dc = {vtune}
alter vinject ac = 1
alter iinject ac = 0
{ac}
let tv = -v(dummy)/v(inn)
let offset = (op1.v(dummy)-op1.v(cpout))*1e3
{settled}
echo "point {state} {millivolts} $&offset {across}"
alter vinject ac = 0
alter iinject ac = 1
{ac}
let iy = i(vinject)
let ti = -iy/(1-iy)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
wrdata {file} gain_db phase_deg
destroy all"""


def sweep_deck():
    control = "\n".join([
        "set filetype=ascii",
        f"save all {GM_PMOS} {GM_NMOS}",
        SWEEP.format(first=FIRST_MV / 1000, last=LAST_MV / 1000, step=STEP_MV / 1000),
        "write sweep.raw"])
    return FIXTURE.format(title="* pilotpump stability: input pairs over VTUNE", nodesets="",
                          control=control, **paths())


def loop_deck(vdd, solutions):
    """AC deck over every point and state. Each point starts from the
    sweep's own solution there: the nodesets are parameters, set anew and
    reloaded by reset before the point's first operating point."""
    nodes = [name for name, _ in solutions[0][1]]
    nodesets = [f".param start{k}={value:.10g}\n.nodeset {name}={{start{k}}}"
                for k, (name, value) in enumerate(solutions[0][1])]
    settled = "\n".join(f"let across{k} = op1.v({node})-op1.v({raw})" for k, (node, raw) in enumerate(SETTLED))
    across = " ".join(f"$&across{k}" for k in range(len(SETTLED)))
    control = ["set wr_vecnames", "set wr_singlescale"]
    for millivolts, solution in solutions:
        if [name for name, _ in solution] != nodes:
            raise SimulationError(f"the sweep's nodes differ at {millivolts} mV")
        control += [f"* {millivolts} mV"]
        control += [f"alterparam start{k}={value:.10g}" for k, (_, value) in enumerate(solution)]
        control += ["reset", "option klu", "option keepopinfo", f"option gshunt={SHUNT_S}"]
        for state, up, down in STATES:
            control += [f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                        f"alter vdn dc = {down * vdd}", f"alter vdnb dc = {(1 - down) * vdd}"]
            control.append(POINT.format(vtune=millivolts / 1000, ac=AC, settled=settled, across=across,
                                        state=state, millivolts=millivolts,
                                        file=loop_file(state, millivolts)))
    return FIXTURE.format(title="* pilotpump stability: buffer loop gain", nodesets="\n".join(nodesets),
                          control="\n".join(control), **paths())


def paths():
    return dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])


def loop_file(state, millivolts):
    return f"loop_{state}_{millivolts}.txt"


# ----------------------------------------------------------------------------
# Hand-over and points
# ----------------------------------------------------------------------------
def hand_over(names, points):
    """VTUNE (mV) where the pairs' transconductances are equal, and the
    sum of both over the sweep."""
    try:
        vtune = [point[names.index("v(v-sweep)")] for point in points]
        pmos = [point[names.index(GM_PMOS)] for point in points]
        nmos = [point[names.index(GM_NMOS)] for point in points]
    except ValueError:
        raise SimulationError("sweep.raw lacks the sweep or an input pair's gm") from None
    total = [p + n for p, n in zip(pmos, nmos)]
    for k in range(1, len(vtune)):
        before, after = pmos[k - 1] - nmos[k - 1], pmos[k] - nmos[k]
        if before > 0 >= after:
            share = before / (before - after)
            return 1000 * (vtune[k - 1] + share * (vtune[k] - vtune[k - 1])), vtune, total
    raise SimulationError("the input pairs do not hand over between 0.6 and 2.4 V")


def loop_points(handover_mv):
    grid = set(range(FIRST_MV, LAST_MV + 1, GRID_MV))
    centre = STEP_MV * round(handover_mv / STEP_MV)
    fine = set(range(centre - WINDOW_MV, centre + WINDOW_MV + 1, STEP_MV))
    return sorted(millivolts for millivolts in grid | fine if FIRST_MV <= millivolts <= LAST_MV)


def solution_at(names, points, millivolts):
    """Node voltages of the sweep at millivolts, as starting guesses.

    A filtered node starts at its raw node's voltage, where it must sit at
    DC. The sweep can leave a filter millivolts off after a step that
    Newton's method missed: at ss_3v0_m40c pgate sat 3.1 mV low from
    VTUNE 1.0 V up, after a false point at 0.975 V."""
    index = names.index("v(v-sweep)")
    point = min(points, key=lambda each: abs(each[index] * 1000 - millivolts))
    if abs(point[index] * 1000 - millivolts) > 1:
        raise SimulationError(f"the sweep has no point at {millivolts} mV")
    values = dict(zip(names, point))
    for node, raw in SETTLED:
        values[f"v({node})"] = values[f"v({raw})"]
    return [(name, value) for name, value in values.items()
            if name.startswith("v(") and name != "v(v-sweep)" and not NOT_KEPT.search(name)]


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def margin(path):
    """Phase margin (degrees) and unity-gain frequency (Hz) of one point,
    at the first fall through 0 dB, interpolated in log frequency."""
    columns = read_columns(path, ("frequency", "gain_db", "phase_deg"))
    frequency, gain, phase = columns["frequency"], columns["gain_db"], columns["phase_deg"]
    if gain[0] <= 0:
        raise SimulationError(f"{path.name}: loop gain is {gain[0]:.1f} dB at {frequency[0]:.3g} Hz")
    for k in range(1, len(frequency)):
        if gain[k - 1] > 0 >= gain[k]:
            share = gain[k - 1] / (gain[k - 1] - gain[k])
            unity = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
            return 180 + phase[k - 1] + share * (phase[k] - phase[k - 1]), unity
    raise SimulationError(f"{path.name}: loop gain never falls through 0 dB")


def settled(reading):
    offset_mv, across_v = reading
    return abs(offset_mv) <= OFFSET_LIMIT_MV and across_v <= ACROSS_LIMIT_V


def operating_points(lines):
    """Offset (mV) and the largest voltage across a filter, by (state, mV)."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[:1] != ["point"]:
            continue
        try:
            state, millivolts, offset = fields[1], int(fields[2]), float(fields[3])
            across = max(abs(float(field)) for field in fields[4:])
        except (IndexError, ValueError):
            raise SimulationError(f"cannot read '{line.strip()}'") from None
        found[(state, millivolts)] = offset, across
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spiceinit())
    vdd = float(os.environ["SIGNOFF_VDD"])

    # input pairs over VTUNE
    simulate(folder, "sweep", sweep_deck())
    names, points = raw_points(folder / "sweep.raw")
    handover_mv, vtune, total = hand_over(names, points)
    ends = max(total[0], total[-1])
    peak = max(range(len(total)), key=total.__getitem__)
    dip = min(range(len(total)), key=total.__getitem__)
    print(f"# input gm {total[0] * 1e6:.0f} uS at 0.6 V and {total[-1] * 1e6:.0f} uS at 2.4 V, "
          f"highest {total[peak] * 1e6:.0f} uS at {vtune[peak]:.3f} V, lowest {total[dip] * 1e6:.0f} uS "
          f"at {vtune[dip]:.3f} V")
    print(f"handover_mv = {handover_mv:.1f}")
    print(f"input_gm_peak_pct = {100 * (total[peak] / ends - 1):.2f}")

    # loop gain at every point
    millivolts = loop_points(handover_mv)
    solutions = [(point, solution_at(names, points, point)) for point in millivolts]
    simulate(folder, "loop", loop_deck(vdd, solutions))
    lines = (folder / "loop.log").read_text().splitlines()
    found = operating_points(lines)
    print(f"# {len(millivolts)} points a state; operating points that needed gmin stepping: "
          f"{sum('Starting dynamic gmin stepping' in line for line in lines)}")
    results = {}
    for state, _, _ in STATES:
        for point in millivolts:
            if (state, point) not in found:
                raise SimulationError(f"no operating point printed for {state} at {point} mV")
            offset_mv, across_v = found[(state, point)]
            if not settled(found[(state, point)]):
                raise SimulationError(f"{state} at {point} mV: offset {offset_mv:.2f} mV, "
                                      f"{across_v * 1e6:.1f} uV across a filter, not a settled point")
            results[(state, point)] = margin(folder / loop_file(state, point)) + (offset_mv,)

    # figures
    for point in millivolts:
        print(f"# {point / 1000:.3f} V  " + "  ".join(
            f"{state} {results[(state, point)][0]:5.1f} deg {results[(state, point)][1] / 1e6:5.1f} MHz"
            for state, _, _ in STATES))
    for state, _, _ in STATES:
        worst = min(millivolts, key=lambda point: results[(state, point)][0])
        print(f"# {state}: worst {results[(state, worst)][0]:.2f} deg at {worst} mV")
        print(f"pm_{state}_deg = {results[(state, worst)][0]:.3f}")
    worst_state, worst_mv = min(results, key=lambda key: results[key][0])
    print(f"# worst: {worst_state} at {worst_mv} mV")
    print(f"pm_vtune_mv = {worst_mv}")
    print(f"ugf_max_mhz = {max(result[1] for result in results.values()) / 1e6:.2f}")
    print(f"offset_max_mv = {max(abs(result[2]) for result in results.values()):.4f}")
    print(f"pm_deg = {results[(worst_state, worst_mv)][0]:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
