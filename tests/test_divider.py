# ==============================================================================
# test_divider.py   Tests of the divider bench measures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider_bench as bench  # noqa: E402


def square(period, high_fraction, cycles, points=40, vdd=1.8, edge=0.05):
    """Trapezoid clock starting low, with rises at k * period + edge / 2 mid-swing."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time, period)
    rise = np.clip(phase / (edge * period), 0, 1)
    fall = np.clip((phase - high_fraction * period) / (edge * period), 0, 1)
    return time, vdd * (rise - fall)


# ------------------------------------------------------------------ edges
def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert bench.rising_edges(time, volts, 0.9) == pytest.approx([0.5])
    assert bench.rising_edges(time, volts, 0.45) == pytest.approx([0.25])


def test_falling_edges_are_not_rising_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert bench.falling_edges(time, volts, 0.9) == pytest.approx([2.5])


def test_square_wave_edges():
    time, volts = square(1e-9, 0.5, 10)
    edges = bench.rising_edges(time, volts, 0.9)
    assert len(edges) == 10
    assert np.diff(edges) == pytest.approx(np.full(9, 1e-9))


@pytest.mark.parametrize("time, volts", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.8])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.8, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveform_raises(time, volts):
    with pytest.raises(bench.MeasurementError):
        bench.rising_edges(time, volts, 0.9)


def test_clean_clock_has_no_glitch():
    time, volts = square(1e-9, 0.5, 10)
    assert bench.glitches(time, volts, 0.36, 1.44) == 0


def test_runt_pulses_are_glitches():
    time = np.arange(11.0)
    volts = np.array([0, 1.8, 1.8, 1.2, 1.8, 1.8, 0.1, 0.1, 0.5, 0.1, 1.8])
    # neither the dip to 1.2 V nor the bump to 0.5 V crosses mid-swing
    assert bench.glitches(time, volts, 0.36, 1.44) == 0
    volts[3] = 0.6
    assert bench.glitches(time, volts, 0.36, 1.44) == 1
    volts[8] = 1.2
    assert bench.glitches(time, volts, 0.36, 1.44) == 2


def test_record_cut_during_an_edge_is_not_a_glitch():
    time = np.arange(5.0)
    assert bench.glitches(time, np.array([0, 1.8, 1.8, 0.2, 1.1]), 0.36, 1.44) == 0


def test_glitch_levels_must_be_ordered():
    with pytest.raises(bench.MeasurementError):
        bench.glitches(np.arange(3.0), np.zeros(3), 1.44, 0.36)


# ------------------------------------------------------------------ counting
@pytest.mark.parametrize("n", [16, 20, 24])
def test_counts_between_fb_edges(n):
    clock = np.arange(200) * 1e-9
    fb = 5.3e-9 + np.arange(6) * n * 1e-9
    assert bench.edges_between(clock, fb) == [n] * 5


def test_count_catches_a_missing_edge():
    clock = np.delete(np.arange(100) * 1e-9, 30)
    fb = 0.5e-9 + np.arange(4) * 20e-9
    assert bench.edges_between(clock, fb) == [20, 19, 20]


def test_count_needs_two_fb_edges():
    with pytest.raises(bench.MeasurementError):
        bench.edges_between(np.arange(100) * 1e-9, [5e-9])


def test_count_needs_clock_across_fb():
    with pytest.raises(bench.MeasurementError):
        bench.edges_between(np.arange(10) * 1e-9, [5e-9, 25e-9])
    with pytest.raises(bench.MeasurementError):
        bench.edges_between([], [5e-9, 25e-9])


# ------------------------------------------------------------------ duty and delay
def test_duty_is_high_fraction():
    time, volts = square(20e-9, 0.3, 5)
    rises = bench.rising_edges(time, volts, 0.9)
    falls = bench.falling_edges(time, volts, 0.9)
    assert bench.duty(rises, falls) == pytest.approx(0.3, abs=1e-3)


def test_duty_rejects_a_glitch():
    with pytest.raises(bench.MeasurementError):
        bench.duty([0.0, 10.0, 20.0], [3.0, 4.0, 13.0])


def test_delay_follows_the_launching_edge():
    clock = np.arange(50) * 0.4e-9
    out = np.array([0.15e-9, 2.15e-9])
    fb = np.array([0.6e-9, 2.6e-9])
    assert bench.launch_delay(clock, out, fb) == pytest.approx([0.6e-9, 0.6e-9])


def test_delay_without_prescaler_edge_raises():
    with pytest.raises(bench.MeasurementError):
        bench.launch_delay(np.arange(10) * 1e-9, [5e-9], [2e-9])


# ------------------------------------------------------------------ power
def test_power_sign_and_scale():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert bench.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=0.02)
    assert bench.mean_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(5.4e-3)


def test_power_window_outside_record_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(bench.MeasurementError):
        bench.mean_power(time, np.zeros(101), 1.8, 5e-9, 20e-9)
