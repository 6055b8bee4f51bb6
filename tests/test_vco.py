# ==============================================================================
# test_vco.py   Tests of the oscillator bench measures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import vco_bench as bench  # noqa: E402


def clock(period, high_fraction, cycles, points=50, vdd=1.8, edge=0.05, delay=0.0):
    """Trapezoid clock starting low, each rise centred edge / 2 after k * period + delay."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / (edge * period), 0, 1)
    fall = np.clip((phase - high_fraction * period) / (edge * period), 0, 1)
    return time, vdd * (rise - fall)


# ------------------------------------------------------------------ frequency
def test_frequency_of_a_known_clock():
    time, volts = clock(1.25e-9, 0.5, 30)
    assert bench.frequency(time, volts, 0.9, 2e-9, time[-1]) == pytest.approx(800e6, rel=1e-6)


def test_frequency_counts_rising_edges_only():
    # An uneven duty would change a count of both edges, never the rising rate.
    time, volts = clock(0.5e-9, 0.3, 40)
    assert bench.frequency(time, volts, 0.9, 0.0, time[-1]) == pytest.approx(2e9, rel=1e-6)


def test_frequency_of_a_sine_between_samples():
    time = np.linspace(0, 20e-9, 4001)
    volts = 0.9 + 0.8 * np.sin(2 * np.pi * 1.37e9 * time + 0.3)
    assert bench.frequency(time, volts, 0.9, 1e-9, 19e-9) == pytest.approx(1.37e9, rel=1e-4)


def test_frequency_uses_only_the_window():
    # 400 MHz for the first 20 ns, then 1 GHz
    first, first_volts = clock(2.5e-9, 0.5, 8)
    second, second_volts = clock(1e-9, 0.5, 20)
    time = np.concatenate((first, first[-1] + second[1:]))
    volts = np.concatenate((first_volts, second_volts[1:]))
    assert bench.frequency(time, volts, 0.9, 0.0, 19.9e-9, min_cycles=5) == pytest.approx(400e6)
    assert bench.frequency(time, volts, 0.9, 21e-9, time[-1]) == pytest.approx(1e9)


def test_frequency_needs_enough_cycles():
    time, volts = clock(1e-9, 0.5, 12)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, volts, 0.9, 5e-9, time[-1])


def test_frequency_of_a_stopped_ring_raises():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, np.full_like(time, 1.8), 0.9, 0.0, 20e-9)


def test_frequency_of_a_clock_that_never_reaches_threshold_raises():
    time, volts = clock(1e-9, 0.5, 30)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, 0.4 * volts, 0.9, 0.0, time[-1])


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (5e-9, 40e-9), (10e-9, 5e-9),
                                         (np.nan, 10e-9)])
def test_frequency_window_outside_record_raises(start, stop):
    time, volts = clock(1e-9, 0.5, 30)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, volts, 0.9, start, stop)


@pytest.mark.parametrize("time, volts", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.8])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.8, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([[0.0, 1.0], [2.0, 3.0]]), np.array([[0.0, 1.8], [0.0, 1.8]])),
])
def test_garbled_waveform_raises(time, volts):
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, volts, 0.9, 0.0, 1.0, min_cycles=1)


# ------------------------------------------------------------------ duty and power
@pytest.mark.parametrize("high", [0.3, 0.62])
def test_duty_cycle_is_the_high_fraction(high):
    time, volts = clock(1e-9, high, 20)
    assert bench.duty_cycle(time, volts, 0.9, 0.0, time[-1]) == pytest.approx(high, abs=1e-3)


def test_duty_cycle_of_a_stopped_clock_raises():
    time, volts = clock(1e-9, 0.5, 20)
    with pytest.raises(bench.MeasurementError):
        bench.duty_cycle(time, volts, 0.9, 10.2e-9, 10.9e-9)


def test_mean_power_of_a_square_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(np.mod(time, 2e-9) < 1e-9, -2e-3, 0.0)
    assert bench.mean_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(1.8e-3, rel=1e-3)


def test_mean_power_window_outside_record_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(bench.MeasurementError):
        bench.mean_power(time, np.zeros_like(time), 1.8, 5e-9, 11e-9)


# ------------------------------------------------------------------ tuning curves
CURVE = [(0.5, 1.6e9), (0.8, 1.1e9), (0.85, 1.0e9), (0.9, 0.92e9), (1.2, 0.5e9)]


def test_crossing_voltage_interpolates():
    assert bench.crossing_voltage(CURVE, 1.05e9) == pytest.approx(0.825)
    assert bench.crossing_voltage(CURVE, 0.71e9) == pytest.approx(1.05)


def test_crossing_voltage_does_not_need_sorted_points():
    assert bench.crossing_voltage(CURVE[::-1], 0.96e9) == pytest.approx(0.875)


def test_crossing_voltage_outside_the_curve_is_none():
    assert bench.crossing_voltage(CURVE, 1.7e9) is None
    assert bench.crossing_voltage(CURVE, 0.4e9) is None


def test_nearest_band_picks_the_crossing_nearest_mid():
    fast = [(0.5, 2.0e9), (0.85, 1.2e9), (1.2, 0.8e9)]     # 1 GHz at 1.025 V
    slow = [(0.5, 1.4e9), (0.85, 0.95e9), (1.2, 0.6e9)]    # 1 GHz at 0.811 V
    for curves in ({3: fast, 4: slow}, {4: slow, 3: fast}):
        band, vctrl = bench.nearest_band(curves, 1e9, 0.85)
        assert band == 4
        assert vctrl == pytest.approx(0.85 - 0.35 * 0.05 / 0.45)
    band, _ = bench.nearest_band({3: fast, 4: [(0.5, 0.9e9), (1.2, 0.3e9)]}, 1e9, 0.85)
    assert band == 3


def test_nearest_band_with_no_crossing_raises():
    with pytest.raises(bench.MeasurementError):
        bench.nearest_band({0: [(0.5, 3e9), (1.2, 2e9)]}, 1e9, 0.85)


def test_band_overlap_as_share_of_step():
    # step 100 MHz, shared range 900 to 1100 MHz
    fast = (1300e6, 1050e6, 900e6)
    slow = (1100e6, 950e6, 700e6)
    assert bench.band_overlaps([fast, slow]) == pytest.approx([200.0])


def test_band_overlap_finds_the_worst_pair_in_either_order():
    narrow_last = [(1300e6, 1050e6, 900e6), (1000e6, 950e6, 900e6), (930e6, 850e6, 800e6)]
    narrow_first = [(1100e6, 1050e6, 970e6), (1000e6, 950e6, 900e6), (950e6, 850e6, 700e6)]
    assert bench.band_overlaps(narrow_last) == pytest.approx([100.0, 30.0])
    assert bench.band_overlaps(narrow_first) == pytest.approx([30.0, 50.0])


def test_band_overlap_of_a_gap_is_negative():
    assert bench.band_overlaps([(1300e6, 1200e6, 1100e6), (1000e6, 900e6, 800e6)])[0] < 0


def test_band_overlap_of_bands_out_of_order_raises():
    with pytest.raises(bench.MeasurementError):
        bench.band_overlaps([(1000e6, 900e6, 800e6), (1300e6, 1050e6, 900e6)])
