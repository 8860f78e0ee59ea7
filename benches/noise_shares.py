#!/usr/bin/env python3
# ============================================================================
# noise_shares.py : each device's share of the pump noise
# ============================================================================

import os
import pathlib
import re
import sys

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$")
SKIP = {"frequency", "inoise_spectrum"}
TOTAL = "onoise_spectrum"
SHOWN = 10


class NoiseFileError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading ngspice's print of the noise plot
# ----------------------------------------------------------------------------
def read_densities(path):
    """Name and density (A/rtHz through the 1 ohm sense) of every vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseFileError(f"{path} is missing")
    densities = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseFileError(f"{path}:{number}: cannot read '{line.strip()}'")
        densities[match.group(1)] = float(match.group(2))
    if TOTAL not in densities:
        raise NoiseFileError(f"{path} has no {TOTAL}")
    return densities


def device_name(vector):
    """onoise_n.xdut.xcp.xupsrc1.nsg13_hv_pmos becomes xcp.xupsrc1, and
    onoise_r.xdiv.rsource becomes xdiv.rsource."""
    parts = vector[len("onoise_"):].split(".")
    if len(parts) > 1 and parts[0] == "n":
        parts = parts[1:-1]
    elif len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    return ".".join(parts)


def device_powers(densities):
    """Noise power of each device, from its total vector only.

    A device's parts are named after its total with a suffix, so a vector
    whose name extends another vector's name by '_...' is a part."""
    names = [name for name in densities if name.startswith("onoise_") and name != TOTAL]
    totals = [name for name in names
              if not any(name != other and name.startswith(other + "_") for other in names)]
    powers = {}
    for name in totals:
        device = device_name(name)
        powers[device] = powers.get(device, 0.0) + densities[name] ** 2
    return powers


def shares(densities):
    total = densities[TOTAL] ** 2
    if total <= 0:
        raise NoiseFileError("total output noise is zero")
    powers = device_powers(densities)
    if not powers:
        raise NoiseFileError("the print holds no device contributions")
    return sorted(((100.0 * power / total, device) for device, power in powers.items()), reverse=True)


def block_shares(device_shares):
    blocks = {}
    for share, device in device_shares:
        block = device.split(".")[0] if "." in device else "bench"
        blocks[block] = blocks.get(block, 0.0) + share
    return sorted(((share, block) for block, share in blocks.items()), reverse=True)


def figure_name(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


# ----------------------------------------------------------------------------
# Post step of the noise bench
# ----------------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("noise_[0-9]*"))
    if len(files) != 3:
        raise NoiseFileError(f"expected three noise prints in {folder}, found {len(files)}")
    runs = [(read_densities(path)[TOTAL], path) for path in files]
    worst_total, worst_path = max(runs)
    densities = read_densities(worst_path)
    device_shares = shares(densities)

    print(f"# device shares at 100 kHz from {worst_path.name}")
    for share, device in device_shares[:SHOWN]:
        print(f"share_{figure_name(device)}_pct = {share:.2f}")
    for share, block in block_shares(device_shares):
        print(f"block_{figure_name(block)}_pct = {share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except NoiseFileError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        sys.exit(1)
