#!/usr/bin/env python3
# ============================================================================
# plot_acquire.py : VTUNE and phase error of the acquire run
# ============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402


def main(waveform, picture):
    data = np.loadtxt(waveform)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        sys.exit(f"plot_acquire: {waveform} does not hold time, VTUNE, time, phase error")
    time_us = data[:, 0] * 1e6
    vtune = data[:, 1]
    error_ps = data[:, 3]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    upper.plot(time_us, vtune, color="tab:blue", linewidth=1)
    upper.set_ylabel("VTUNE (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(time_us, error_ps, color="tab:red", linewidth=0.6)
    lower.axhline(50, color="gray", linestyle="--", linewidth=0.8)
    lower.axhline(-50, color="gray", linestyle="--", linewidth=0.8)
    lower.set_ylim(-300, 300)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    upper.set_title("Acquisition from VTUNE 0.6 V, tt_3v3_27c, extracted cp_core and trim_dac", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_acquire.py WAVEFORM PICTURE")
    main(sys.argv[1], sys.argv[2])
