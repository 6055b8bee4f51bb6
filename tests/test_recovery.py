# ==============================================================================
# test_recovery.py   Return time of the recovery runs
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import recovery  # noqa: E402

VDD    = 1.8
WINDOW = (0.32, 1.44)
STEP   = 0.1e-9
TIME   = np.arange(0, 1.2e-6, STEP)
RING   = 500e6
LAG    = recovery.PERIOD / 2    # of a ramp's mean over one reference cycle


def clock(start, stop=None, low=0.0, high=VDD):
    """Square clk_div at RING, held high until start, low for its first half
    cycle, and high again after stop."""
    wave = np.where(((TIME - start) * RING) % 1 < 0.5, low, high)
    wave[TIME < start] = VDD
    if stop is not None:
        wave[TIME > stop] = VDD
    return wave


def ramp(preset, entered, edge):
    """vctrl moving straight from preset through edge at time entered, then held."""
    rate = (edge - preset) / entered
    return np.clip(preset + rate * TIME, min(preset, 0.9), max(preset, 0.9))


# ------------------------------------------------------------------ known answers
def test_return_from_the_slow_end_is_timed_by_vctrl():
    returned = recovery.recovery_time(TIME, ramp(1.54, 0.4e-6, 1.44), clock(0.2e-6), WINDOW, VDD)
    assert returned == pytest.approx(0.4e-6 + LAG, abs=1e-9)


def test_return_from_the_fast_end_is_timed_by_vctrl():
    returned = recovery.recovery_time(TIME, ramp(0.22, 0.25e-6, 0.32), clock(0.1e-6), WINDOW, VDD)
    assert returned == pytest.approx(0.25e-6 + LAG, abs=1e-9)


def test_return_is_timed_by_the_first_full_cycle_when_the_ring_starts_last():
    returned = recovery.recovery_time(TIME, ramp(1.54, 0.2e-6, 1.44), clock(0.6e-6), WINDOW, VDD)
    assert returned == pytest.approx(0.6e-6 + 0.5 / RING, abs=2 * STEP)


def test_the_later_of_the_two_is_taken_in_both_orders():
    first = recovery.recovery_time(TIME, ramp(1.54, 0.3e-6, 1.44), clock(0.5e-6), WINDOW, VDD)
    second = recovery.recovery_time(TIME, ramp(1.54, 0.5e-6, 1.44), clock(0.3e-6), WINDOW, VDD)
    assert first == pytest.approx(0.5e-6 + 0.5 / RING, abs=2 * STEP)
    assert second == pytest.approx(0.5e-6 + LAG, abs=1e-9)


def test_cycle_mean_of_a_ramp_lags_half_a_cycle():
    mean = recovery.cycle_mean(TIME, 1e6 * TIME)
    later = TIME > recovery.PERIOD
    assert mean[later] == pytest.approx(1e6 * (TIME[later] - LAG), abs=1e-9)
    assert mean[0] == 0


def test_pump_pulses_at_the_clamp_are_not_an_exit():
    vctrl = np.full_like(TIME, 1.43)
    vctrl[(TIME % recovery.PERIOD) < 1e-9] = 1.45
    assert recovery.recovery_time(TIME, vctrl, clock(0.1e-6), WINDOW, VDD) == \
        pytest.approx(0.1e-6 + 0.5 / RING, abs=2 * STEP)
    vctrl[:] = 1.45
    assert recovery.recovery_time(TIME, vctrl, clock(0.1e-6), WINDOW, VDD) is None


# ------------------------------------------------------------------ no return
def test_vctrl_leaving_the_window_is_no_return():
    leaving = np.clip(1.34 + 0.25e6 * TIME, 0, 1.7)
    assert recovery.recovery_time(TIME, leaving, clock(0.1e-6), WINDOW, VDD) is None


def test_vctrl_below_the_fast_end_is_no_return():
    sinking = np.clip(0.42 - 0.25e6 * TIME, 0.1, 1)
    assert recovery.recovery_time(TIME, sinking, clock(0.1e-6), WINDOW, VDD) is None


def test_a_stopped_ring_is_no_return():
    vctrl = ramp(1.54, 0.4e-6, 1.44)
    assert recovery.recovery_time(TIME, vctrl, np.full_like(TIME, VDD), WINDOW, VDD) is None
    assert recovery.recovery_time(TIME, vctrl, clock(0.2e-6, stop=0.8e-6), WINDOW, VDD) is None


def test_a_small_swing_is_no_return():
    vctrl = ramp(1.54, 0.4e-6, 1.44)
    assert recovery.recovery_time(TIME, vctrl, clock(0.2e-6, low=0.6, high=1.2), WINDOW, VDD) is None


def test_a_gap_in_the_clock_moves_the_return_past_it():
    vctrl = ramp(1.54, 0.2e-6, 1.44)
    wave = clock(0.1e-6)
    wave[(TIME > 0.5e-6) & (TIME < 0.56e-6)] = VDD
    returned = recovery.recovery_time(TIME, vctrl, wave, WINDOW, VDD)
    assert 0.56e-6 < returned < 0.56e-6 + 2 / RING


def test_a_return_after_the_limit_is_no_return():
    vctrl = ramp(1.54, 0.4e-6, 1.44)
    assert recovery.recovery_time(TIME, vctrl, clock(0.2e-6), WINDOW, VDD, limit=0.3e-6) is None


# ------------------------------------------------------------------ windows
def test_held_limits_are_where_the_clamp_takes_the_whole_current():
    sweep = np.arange(0.40, 1.20, 0.005)
    source = np.where(sweep < 1.0, 22e-6, np.abs(22e-6 - 2e-3 * (sweep - 1.0)))
    sink = np.where(sweep > 0.57, 22e-6, np.abs(22e-6 - 2e-3 * (0.57 - sweep)))
    low, high = recovery.held_limits(sweep, source, sink, 0.8)
    assert low == pytest.approx(0.559, abs=0.003)
    assert high == pytest.approx(1.011, abs=0.003)
    with pytest.raises(recovery.BenchError):
        recovery.held_limits(sweep[20:-20], np.full(sweep.size - 40, 22e-6),
                             np.full(sweep.size - 40, 22e-6), 0.8)


# ------------------------------------------------------------------ presets
def test_presets_lie_beyond_each_end():
    assert recovery.preset(WINDOW, "slow") == pytest.approx(1.54)
    assert recovery.preset(WINDOW, "fast") == pytest.approx(0.22)
    with pytest.raises(recovery.BenchError):
        recovery.preset(WINDOW, "middle")


# ------------------------------------------------------------------ bad input
def test_garbled_arrays_fail():
    vctrl = ramp(1.54, 0.4e-6, 1.44)
    wave = clock(0.2e-6)
    with pytest.raises(recovery.BenchError):
        recovery.recovery_time(TIME, vctrl[:-1], wave, WINDOW, VDD)
    with pytest.raises(recovery.BenchError):
        recovery.recovery_time(TIME[::-1], vctrl, wave, WINDOW, VDD)
    broken = vctrl.copy()
    broken[10] = np.nan
    with pytest.raises(recovery.BenchError):
        recovery.recovery_time(TIME, broken, wave, WINDOW, VDD)
    with pytest.raises(recovery.BenchError):
        recovery.recovery_time(TIME, vctrl, wave, (1.44, 0.32), VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(recovery.BenchError):
        recovery.read_record(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.5 0 1.8 0 0\n1e-9 1.5 1e-9 x 1e-9 0\n")
    with pytest.raises(recovery.BenchError):
        recovery.read_record(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 1.5 0 1.8\n1e-9 1.5 1e-9 1.8\n")
    with pytest.raises(recovery.BenchError):
        recovery.read_record(short)


def test_a_good_record_is_read(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("".join(f"{t:g} 1.5 {t:g} 1.8 {t:g} 0\n" for t in (0, 1e-9, 2e-9)))
    t, vctrl, clk_div, fb = recovery.read_record(path)
    assert list(t) == [0, 1e-9, 2e-9] and vctrl[0] == 1.5 and clk_div[0] == 1.8 and fb[0] == 0
