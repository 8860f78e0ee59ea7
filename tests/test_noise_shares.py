# ============================================================================
# test_noise_shares.py : device shares from a noise print
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import noise_shares  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "noise_print.txt"


def test_shares_of_a_known_print():
    shares = noise_shares.shares(noise_shares.read_densities(CASE))
    assert shares[0] == pytest.approx((64.0, "xbias.xfilter"))
    assert shares[1] == pytest.approx((36.0, "xcp.xupsrc1"))
    assert sum(share for share, _ in shares) == pytest.approx(100.0)


def test_parts_are_not_counted_twice():
    powers = noise_shares.device_powers(noise_shares.read_densities(CASE))
    assert set(powers) == {"xcp.xupsrc1", "xbias.xfilter", "rhold", "xdiv.rsource"}


def test_block_shares():
    shares = noise_shares.shares(noise_shares.read_densities(CASE))
    blocks = dict((block, share) for share, block in noise_shares.block_shares(shares))
    assert blocks["xbias"] == pytest.approx(64.0)
    assert blocks["xcp"] == pytest.approx(36.0)


def test_missing_print_fails(tmp_path):
    with pytest.raises(noise_shares.NoiseFileError, match="missing"):
        noise_shares.read_densities(tmp_path / "noise_600.txt")


def test_garbled_print_fails(tmp_path):
    path = tmp_path / "noise_600.txt"
    path.write_text(CASE.read_text().replace("= 4.0000000000e-12", "= four", 1))
    with pytest.raises(noise_shares.NoiseFileError, match="cannot read"):
        noise_shares.read_densities(path)


def test_print_without_total_fails(tmp_path):
    path = tmp_path / "noise_600.txt"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines()
                              if not line.startswith("onoise_spectrum")))
    with pytest.raises(noise_shares.NoiseFileError, match="onoise_spectrum"):
        noise_shares.read_densities(path)


def test_print_without_devices_fails(tmp_path):
    path = tmp_path / "noise_600"
    path.write_text("frequency = 1e5\nonoise_spectrum = 1e-11\n")
    with pytest.raises(noise_shares.NoiseFileError, match="no device"):
        noise_shares.shares(noise_shares.read_densities(path))
