#!/usr/bin/env python3
# ============================================================================
# trim_bench.py : production trim, then the trimmed die at the corner
# ============================================================================

import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pilotpump import trim                      # noqa: E402
from tester import ICP_UA, TESTER_TEMP, TESTER_VDD, Session, SimulationError, Tester  # noqa: E402

RANGE_VTUNE  = [round(0.6 + 0.1 * step, 3) for step in range(19)]
OFFSET_VTUNE = (0.6, 1.5, 2.4)
NEIGHBOURS   = 1


def percent(current_ua):
    return 100.0 * current_ua / ICP_UA


def codes_at_corner(session, code):
    """Net current at code 16 and the codes around the trimmed one.

    A code whose current departs from the code-16 error plus its nominal
    steps by more than half a step is a DAC fault, not bad luck. The
    trimmed code is read first, so that the solution kept at the corner
    is its own and also starts the transients."""
    lowest = max(trim.LOWEST_CODE, code - NEIGHBOURS)
    highest = min(trim.HIGHEST_CODE, code + NEIGHBOURS)
    others = sorted(set(range(lowest, highest + 1)) | {trim.NOMINAL_CODE})
    reads = {}
    for other in sorted(others, key=lambda each: each != code):
        session.set_code(other)
        reads[other] = session.net_ua()

    worst_steps = 0.0
    for other in others:
        net_ua = reads[other]
        law_ua = reads[trim.NOMINAL_CODE] - trim.STEP_UA * (other - trim.NOMINAL_CODE)
        departure = (net_ua - law_ua) / trim.STEP_UA
        flag = "  off the DAC law" if abs(departure) > 0.5 else ""
        print(f"# code {other:2d}  net {net_ua:+8.3f} uA  law {law_ua:+8.3f} uA  "
              f"departure {departure:+.2f} step{flag}")
        worst_steps = max(worst_steps, abs(departure))
    print(f"dac_departure_steps = {worst_steps:.3f}")
    return reads


def vtune_ramp(session):
    """Net current over VTUNE along the tester's ramps, or None."""
    try:
        return session.vtune_ramp(RANGE_VTUNE)
    except SimulationError as error:
        print(f"# no ramp_difference_ua: {error}")
        return None


def reach_difference(session, points):
    """Largest difference between the two ways of reaching each point.

    points maps (vdd, temp) to the reads already taken there, by code."""
    worst_ua = 0.0
    for (vdd, temp), reads in points.items():
        session.condition(vdd, temp)
        for code, read_ua in reads.items():
            session.set_code(code)
            fine_ua, origin = session.net_ua_fine()
            print(f"# {vdd} V {temp} C  code {code:2d}  first way {read_ua:+.4f} uA  "
                  f"steps of 5 C {fine_ua:+.4f} uA ({origin})")
            worst_ua = max(worst_ua, abs(read_ua - fine_ua))
    print(f"reach_difference_ua = {worst_ua:.5f}")


def main():
    # range runs every step but the second way, which only trim needs
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["trim", "range"])
    mode = parser.parse_args().mode

    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    session = Session(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tester")

    # tester at 3.3 V and 27 C
    tester = Tester(session)
    rejected = 0
    try:
        result = trim.trim(tester)
    except trim.TrimReject as reject:
        print(f"# {reject}")
        result = reject.result
        rejected = 1
    code = result.code

    # corner conditions
    session.condition(corner_vdd, corner_temp)
    print(f"code = {code}")
    print(f"rejected = {rejected}")
    print(f"tester_reads = {tester.reads}")
    print(f"tester_pretrim_ua = {result.pretrim_ua:.0f}")
    print(f"# corner {corner_vdd} V {corner_temp} C, VTUNE 1.5 V")
    reads = codes_at_corner(session, code)
    pretrim_ua = reads[trim.NOMINAL_CODE]

    residual_ua = reads[code]
    print(f"pretrim_pct = {percent(pretrim_ua):.4f}")
    print(f"residual_ua = {residual_ua:.4f}")
    print(f"residual_pct = {abs(percent(residual_ua)):.4f}")

    # trimmed die over VTUNE, in test mode
    session.set_code(code)
    sweep = session.vtune_sweep(RANGE_VTUNE)
    ramp = vtune_ramp(session)
    unreached = [vtune for vtune, net_ua, _, _ in sweep if net_ua is None]
    for vtune, net_ua, offset_mv, way in sweep:
        ramp_text = "no ramp" if ramp is None else f"ramp {ramp[vtune]:+.3f} uA"
        if net_ua is None:
            print(f"# vtune {vtune:.2f} V  no operating point reached: {offset_mv}  {ramp_text}")
        else:
            print(f"# vtune {vtune:.2f} V  net {net_ua:+.3f} uA ({way})  {ramp_text}  "
                  f"buffer offset {offset_mv:+.3f} mV")
    # A figure over points that were not all reached is not given.
    if unreached:
        print(f"# no net_max_pct: VTUNE {', '.join(f'{vtune:.2f}' for vtune in unreached)} V not reached")
    else:
        worst_ua = max(abs(net_ua) for _, net_ua, _, _ in sweep)
        print(f"net_max_ua = {worst_ua:.4f}")
        print(f"net_max_pct = {percent(worst_ua):.4f}")
    if set(unreached) & set(OFFSET_VTUNE):
        print("# no offset_mv: a VTUNE of the offset row was not reached")
    else:
        print(f"offset_mv = {max(abs(offset_mv) for vtune, _, offset_mv, _ in sweep if vtune in OFFSET_VTUNE):.4f}")

    # ramp against DC where a DC analysis reached the point
    both = [(vtune, net_ua) for vtune, net_ua, _, way in sweep if way in ("sweep", "point")]
    if ramp is not None and both:
        print(f"ramp_difference_ua = {max(abs(net_ua - ramp[vtune]) for vtune, net_ua in both):.5f}")
    elif ramp is not None:
        print("# no ramp_difference_ua: no VTUNE point was reached by a DC analysis")

    # second way to every point read
    if mode == "trim":
        checked = {trim.NOMINAL_CODE, code}
        reach_difference(session, {
            (corner_vdd, corner_temp): {each: reads[each] for each in checked},
            (TESTER_VDD, TESTER_TEMP): {each: tester.unrounded[each] for each in checked}})

    session.close()
    own = resource.getrusage(resource.RUSAGE_SELF)
    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + ngspice.ru_utime + ngspice.ru_stime:.0f}")


if __name__ == "__main__":
    main()
