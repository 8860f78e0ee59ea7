#!/usr/bin/env python3
# ============================================================================
# lock_spur.py : reference spur of the lock run, two ways
# ============================================================================

import cmath
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pilotpump import model                                 # noqa: E402
from waveform import WaveformError, integral, read_columns  # noqa: E402

WAVEFORM = "lock_spur.txt"
TIME     = "time"
PUMP     = "i(vsense)"
TUNE     = "v(tune)"
COLUMNS  = (TIME, PUMP, TUNE)
CYCLES   = 20


# ----------------------------------------------------------------------------
# Component at fref
# ----------------------------------------------------------------------------
def fundamental(time, values, fref, cycles=CYCLES):
    """Amplitude at fref over the last cycles of the run.

    The window mean is taken off first. Its exact integral against fref is
    zero, but on the simulator's uneven steps the trapezoid leaks some
    hundreds of microvolts of a 1.5 V VTUNE into a ripple of a few."""
    stop = time[-1]
    start = stop - cycles / fref
    if time[0] > start:
        span = (stop - time[0]) * fref
        raise WaveformError(f"the run holds {span:.2f} reference cycles, fewer than {cycles}")
    window = stop - start
    mean = integral(time, values, start, stop) / window
    omega = 2 * math.pi * fref
    product = [(value - mean) * cmath.exp(-1j * omega * (moment - start))
               for moment, value in zip(time, values)]
    return 2 / window * abs(integral(time, product, start, stop))


# ----------------------------------------------------------------------------
# Post step of the lock bench
# ----------------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = read_columns(folder / WAVEFORM, COLUMNS)
    loop = model.Loop()

    pump_a = fundamental(columns[TIME], columns[PUMP], loop.fref)
    tune_v = fundamental(columns[TIME], columns[TUNE], loop.fref)
    for name, amplitude in ((PUMP, pump_a), (TUNE, tune_v)):
        if not amplitude > 0:
            raise WaveformError(f"{name} has no component at fref")

    print(f"pump_fundamental_ua = {pump_a * 1e6:.6g}")
    print(f"spur_current_dbc = {loop.spur_dbc(pump_a):.2f}")
    print(f"tune_fundamental_uv = {tune_v * 1e6:.6g}")
    print(f"spur_ripple_dbc = {loop.sideband_dbc(tune_v):.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"lock_spur: {error}", file=sys.stderr)
        sys.exit(1)
