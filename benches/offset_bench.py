#!/usr/bin/env python3
# ============================================================================
# offset_bench.py : replica buffer offset between dummy and cpout
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from tester import Session      # noqa: E402

OFFSET_VTUNE = (0.6, 1.5, 2.4)


def main():
    session = Session(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tester")
    session.condition(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))

    # Test mode steers both sources to cpout, so the buffer carries only
    # its own bias. Each point is reached as the tester reaches its reads.
    worst_mv = 0.0
    for vtune in OFFSET_VTUNE:
        session.run(f"alter vtune dc={vtune}")
        session.net_ua()
        offset_mv = session.last_point_mv("xdut.dummy")
        print(f"offset_mv_at_{vtune} = {offset_mv:.4f}")
        worst_mv = max(worst_mv, abs(offset_mv))
    print(f"offset_mv = {worst_mv:.4f}")

    session.close()


if __name__ == "__main__":
    main()
