#!/usr/bin/env python3
# ============================================================================
# trim_bench.py : production trim, then residual or VTUNE range
# ============================================================================

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pilotpump import trim                      # noqa: E402
from tester import ICP_UA, Session, Tester      # noqa: E402

RANGE_VTUNE = [0.6 + 0.1 * step for step in range(19)]


def percent(current_ua):
    return 100.0 * current_ua / ICP_UA


def main():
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
    session.set_code(trim.NOMINAL_CODE)
    pretrim_ua = session.net_ua()
    session.set_code(code)

    print(f"code = {code}")
    print(f"rejected = {rejected}")
    print(f"tester_reads = {tester.reads}")
    print(f"tester_pretrim_ua = {result.pretrim_ua:.0f}")

    if mode == "trim":
        residual_ua = session.net_ua()
        print(f"pretrim_pct = {percent(pretrim_ua):.4f}")
        print(f"residual_ua = {residual_ua:.4f}")
        print(f"residual_pct = {abs(percent(residual_ua)):.4f}")
    else:
        worst_ua = 0.0
        for vtune in RANGE_VTUNE:
            session.run(f"alter vtune dc={vtune:.2f}")
            net_ua = session.net_ua()
            print(f"# vtune {vtune:.2f} V  net {net_ua:+.3f} uA")
            worst_ua = max(worst_ua, abs(net_ua))
        print(f"net_max_ua = {worst_ua:.4f}")
        print(f"net_max_pct = {percent(worst_ua):.4f}")

    session.close()


if __name__ == "__main__":
    main()
