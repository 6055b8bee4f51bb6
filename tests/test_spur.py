# ==============================================================================
# test_spur.py   Tests of the spur bench's measures
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402


def square(frequency, stop, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    v = np.where(np.sin(2 * np.pi * frequency * (t - delay)) > 0, 1.8, 0.0)
    return t, v


# ------------------------------------------------------------------ frequency
def test_frequency_of_square_wave():
    t, v = square(1.2e9, 30e-9)
    assert spur.frequency(t, v, 0.9, 2e-9, 28e-9) == pytest.approx(1.2e9, rel=1e-4)


def test_frequency_tells_half_rate():
    t, v = square(0.6e9, 60e-9)
    assert spur.frequency(t, v, 0.9, 2e-9, 58e-9) == pytest.approx(0.6e9, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(2e-9, 5e-9), (-1e-9, 20e-9), (2e-9, 40e-9), (9e-9, 8e-9)])
def test_frequency_refuses_short_or_outside_window(start, stop):
    t, v = square(1e9, 30e-9)
    with pytest.raises(spur.MeasurementError):
        spur.frequency(t, v, 0.9, start, stop)


def test_frequency_refuses_garbled_wave():
    t, v = square(1e9, 30e-9)
    v[100] = np.nan
    with pytest.raises(spur.MeasurementError):
        spur.frequency(t, v, 0.9, 2e-9, 28e-9)


# ------------------------------------------------------------------ mean level and step gain
def test_mean_level_of_ramp():
    t = np.linspace(0, 1, 11)
    assert spur.mean_level(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)


def test_step_gain_magnitude():
    assert spur.step_gain([0.80, 0.815, 0.80], [1.0e9, 0.97e9, 1.0e9]) == pytest.approx(2e9)


def test_step_gain_cancels_linear_drift():
    # The ring drifts up by 1 MHz a level while the gain is 2 GHz/V.
    rates = [1.000e9, 0.970e9 + 1e6, 1.000e9 + 2e6]
    assert spur.step_gain([0.80, 0.815, 0.80], rates) == pytest.approx(2e9)


@pytest.mark.parametrize("levels", [[0.815, 0.80, 0.815], [0.80, 0.80, 0.80], [0.80, 0.815]])
def test_step_gain_refuses_wrong_sequence(levels):
    with pytest.raises(spur.MeasurementError):
        spur.step_gain(levels, [1e9, 0.97e9, 1e9][:len(levels)])


# ------------------------------------------------------------------ band search
def bank(top, step=0.1, bands=16):
    return [top / (1 + step * band) for band in range(bands)]


@pytest.mark.parametrize("target, n", [(1.2e9, 24), (0.8e9, 16), (1.05e9, 21)])
def test_divide_ratio_of_whole_multiples(target, n):
    assert spur.divide_ratio(target) == n


@pytest.mark.parametrize("target", [1.01e9, 0.0, -1.2e9, float("nan")])
def test_divide_ratio_refuses_other_frequencies(target):
    with pytest.raises(spur.MeasurementError):
        spur.divide_ratio(target)


def test_ring_gain_runs_the_band_that_the_search_keeps(monkeypatch):
    # 10 % steps from 2.4 GHz: band 10 runs at 1.2 GHz, and the search
    # measures only the bands that the logic counts.
    rates = bank(2.4e9)
    scanned = []

    def ring_run(vdd, band, levels, target, start):
        if len(levels) == 1:
            scanned.append(band)
            return [rates[band]], levels
        return [rates[band] * (1 - 0.1 * (level - 0.8)) for level in levels], levels
    monkeypatch.setattr(spur, "ring_run", ring_run)
    band, centre_hz, centre_v, kvco = spur.ring_gain(1.8, 0.8, 1.2e9)
    assert band == 10 and len(scanned) <= 6
    assert centre_hz == pytest.approx(1.2e9, rel=1e-9) and centre_v == pytest.approx(0.8)
    assert kvco == pytest.approx(0.1 * 1.2e9, rel=1e-9)


# ------------------------------------------------------------------ harmonic
def test_harmonic_amplitude_with_offset_drift_and_second_harmonic():
    t = np.linspace(0, 400e-9, 40001)
    v = (0.8 + 1e-3 * np.sin(2 * np.pi * 50e6 * t + 0.7) + 0.5e-3 * np.sin(2 * np.pi * 100e6 * t)
         + 2e-6 * t / 20e-9)
    assert spur.harmonic(t, v, 50e6, 40e-9, 16) == pytest.approx(1e-3, rel=1e-3)


def test_harmonic_tells_half_amplitude():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.5e-3 * np.cos(2 * np.pi * 50e6 * t)
    assert spur.harmonic(t, v, 50e6, 0, 8) == pytest.approx(0.5e-3, rel=1e-3)


def test_harmonic_of_pulse_train():
    # A 1 ns pulse each period has a fundamental of 2 A sin(pi d) / pi.
    t = np.linspace(0, 200e-9, 200001)
    v = np.where((t % 20e-9) < 1e-9, 1.0, 0.0)
    expected = 2 * math.sin(math.pi * 0.05) / math.pi
    assert spur.harmonic(t, v, 50e6, 0, 8, points_per_cycle=2000) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("start, cycles", [(0, 2.5), (0, 0), (150e-9, 4), (-10e-9, 2)])
def test_harmonic_refuses_partial_or_outside_cycles(start, cycles):
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(spur.MeasurementError):
        spur.harmonic(t, np.sin(2 * np.pi * 50e6 * t), 50e6, start, cycles)


def test_harmonic_refuses_garbled_input():
    t = np.linspace(0, 200e-9, 2001)
    v = np.sin(2 * np.pi * 50e6 * t)
    v[5] = np.inf
    with pytest.raises(spur.MeasurementError):
        spur.harmonic(t, v, 50e6, 0, 4)
    with pytest.raises(spur.MeasurementError):
        spur.harmonic(t[::-1], v, 50e6, 0, 4)


# ------------------------------------------------------------------ drift and spur
def test_drift_of_ramp_and_of_periodic_wave():
    t = np.linspace(0, 200e-9, 20001)
    assert spur.drift(t, 3e-6 * t / 20e-9, 10e-9, 8, 20e-9) == pytest.approx(3e-6)
    assert spur.drift(t, np.sin(2 * np.pi * 50e6 * t), 3e-9, 8, 20e-9) == pytest.approx(0, abs=1e-9)
    assert spur.drift(t, -3e-6 * t / 20e-9, 10e-9, 8, 20e-9) == pytest.approx(-3e-6)


def test_drift_refuses_outside_record():
    t = np.linspace(0, 200e-9, 201)
    with pytest.raises(spur.MeasurementError):
        spur.drift(t, t, 100e-9, 8, 20e-9)


def test_spur_dbc_known_value():
    # 2.4 GHz/V and 1 mV at 50 MHz: 20 log10(0.024) = -32.40 dBc
    assert spur.spur_dbc(2.4e9, 1e-3, 50e6) == pytest.approx(-32.396, abs=1e-3)
    assert spur.spur_dbc(2.4e9, 2e-3, 50e6) - spur.spur_dbc(2.4e9, 1e-3, 50e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(0, 1e-3), (2e9, 0), (-2e9, 1e-3)])
def test_spur_dbc_refuses_non_positive(kvco, amplitude):
    with pytest.raises(spur.MeasurementError):
        spur.spur_dbc(kvco, amplitude, 50e6)
