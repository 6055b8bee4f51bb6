# ==============================================================================
# test_loop.py   Band choice of the loop bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kit   # noqa: E402
import loop  # noqa: E402

HOLD = 0.8
GAIN = 2e9     # Hz/V, ring slowing as vctrl rises


def ring(monkeypatch, scan):
    """Straight tuning curves through scan at the hold voltage, in place of the runs."""
    monkeypatch.setattr(kit, "hold_voltage", lambda bench, vdd: HOLD)
    monkeypatch.setattr(loop, "band_frequencies", lambda vdd, vctrl, behavioural: np.array(scan))
    monkeypatch.setattr(loop, "ring_gain", lambda vdd, band, vctrl, behavioural: GAIN)

    def fb_frequency(vdd, band, vctrl, estimate, behavioural, name):
        return (scan[band] - GAIN * (vctrl - HOLD)) / loop.N
    monkeypatch.setattr(loop, "fb_frequency", fb_frequency)


def test_lock_point_is_in_the_band_that_the_search_keeps(monkeypatch):
    # Band 6 is nearest 1 GHz, but bands 5 and 6 both count 32 and the
    # search ends on bands 4 and 5, so it keeps band 5.
    scan = 1.25e9 / 1.045 ** np.arange(16)
    scan[4:7] = [1.04e9, 1.012e9, 0.99e9]
    ring(monkeypatch, scan)
    point = loop.lock_point(1.8)
    assert point["band"] == 5 == kit.search_band(scan, loop.N)[0]
    assert point["vctrl"] == pytest.approx(HOLD + 12e6 / GAIN, abs=2e-4)
    assert abs(point["preset_error"]) <= loop.TOLERANCE


def test_lock_point_in_a_band_that_cannot_reach_the_target_fails(monkeypatch):
    # Every band counts above 32, so band 15 is kept, three times too fast.
    ring(monkeypatch, 3.0e9 / 1.001 ** np.arange(16))
    with pytest.raises(loop.BenchError):
        loop.lock_point(1.8)


def test_lock_point_with_a_garbled_scan_fails(monkeypatch):
    scan = 1.25e9 / 1.045 ** np.arange(16)
    scan[8] = np.nan
    ring(monkeypatch, scan)
    with pytest.raises(kit.SimulationError):
        loop.lock_point(1.8)
