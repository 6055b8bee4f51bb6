# ==============================================================================
# test_loop.py   Band choice of the loop bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

# Band 0 is the fastest; 7 % steps from 1.77 GHz
SCAN = 1.77e9 / 1.07 ** np.arange(16)


def test_nearest_band_is_kept():
    assert loop.search_band(SCAN, 1.0e9) == int(np.argmin(np.abs(SCAN - 1.0e9)))
    assert loop.search_band(SCAN, SCAN[3] * 1.001) == 3
    assert loop.search_band(SCAN, SCAN[11] * 0.999) == 11


def test_nearer_of_two_neighbours_in_both_orders():
    low, high = SCAN[7], SCAN[6]
    assert loop.search_band(SCAN, low + 0.4 * (high - low)) == 7
    assert loop.search_band(SCAN, low + 0.6 * (high - low)) == 6


def test_ends_of_the_bank():
    assert loop.search_band(SCAN, 5e9) == 0
    assert loop.search_band(SCAN, 1e8) == 15


@pytest.mark.parametrize("scan", [SCAN[:15], np.append(SCAN[:15], np.nan),
                                  np.append(SCAN[:15], -1.0), np.append(SCAN[:15], 0.0)])
def test_garbled_scan_fails(scan):
    with pytest.raises(loop.BenchError):
        loop.search_band(scan, 1.0e9)
