# ==============================================================================
# test_ramp.py   Quasi-static sweeps from a ramp
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ramp  # noqa: E402
from waveform import MeasurementError  # noqa: E402


def record(static, capacitance=0.0, start=0.0, stop=1.8, points=20001):
    """A ramp run of a static current plus a capacitor's current."""
    corners = ramp.times(start, stop)
    time = np.linspace(0, corners[-1], points)
    volts = np.interp(time, corners, [start, start, stop, stop, start, start])
    slope = np.gradient(volts, time)
    return time, volts, static(volts) + capacitance * slope


def static(volts):
    return 20e-6 * np.tanh(5 * (1.7 - volts))


# ------------------------------------------------------------------ known answers
def test_grid_is_that_of_a_dc_sweep():
    assert ramp.grid(0.0, 1.8, 0.01).size == 181
    assert ramp.grid(0.2, 1.6, 0.005)[[0, -1]] == pytest.approx([0.2, 1.6])


def test_static_current_is_recovered_on_the_grid():
    volts, values = ramp.sweep(*record(static), 0.0, 1.8, 0.01)
    assert values == pytest.approx(static(volts), abs=2e-9)


def test_a_capacitors_current_drops_out_of_the_mean():
    # 100 fF at 1 V/us adds 0.1 uA on each ramp, with opposite signs
    volts, values = ramp.sweep(*record(static, 100e-15), 0.0, 1.8, 0.01)
    assert values == pytest.approx(static(volts), abs=2e-9)


def test_ends_come_from_the_holds():
    volts, values = ramp.sweep(*record(static, 100e-15, 0.5, 1.2), 0.5, 1.2, 0.01)
    assert values[0] == pytest.approx(static(0.5), abs=1e-12)
    assert values[-1] == pytest.approx(static(1.2), abs=1e-12)


def test_a_rising_current_keeps_its_sign_and_scale():
    volts, values = ramp.sweep(*record(lambda v: -10e-6 * v), 0.0, 1.8, 0.1)
    assert values[-1] == pytest.approx(-18e-6, rel=1e-3)
    assert values[9] == pytest.approx(-9e-6, rel=1e-3)


# ------------------------------------------------------------------ failures
def test_a_circuit_that_lags_the_ramp_fails():
    # 5 uA between the two ramps, a quarter of the full scale
    with pytest.raises(MeasurementError):
        ramp.sweep(*record(static, 5e-12), 0.0, 1.8, 0.01)


def test_a_record_cut_short_fails():
    time, volts, values = record(static)
    keep = time < 0.8 * time[-1]
    with pytest.raises(MeasurementError):
        ramp.sweep(time[keep], volts[keep], values[keep], 0.0, 1.8, 0.01)


def test_a_garbled_record_fails():
    time, volts, values = record(static)
    values[100] = np.nan
    with pytest.raises(MeasurementError):
        ramp.sweep(time, volts, values, 0.0, 1.8, 0.01)
    with pytest.raises(MeasurementError):
        ramp.sweep(time[::-1], volts, values, 0.0, 1.8, 0.01)
    with pytest.raises(MeasurementError):
        ramp.sweep(time, volts[:-1], values, 0.0, 1.8, 0.01)


def test_a_ramp_that_misses_the_sweep_fails():
    with pytest.raises(MeasurementError):
        ramp.sweep(*record(static, 0.0, 0.0, 1.0), 0.0, 1.8, 0.01)


def test_a_backward_or_empty_ramp_fails():
    with pytest.raises(MeasurementError):
        ramp.times(1.0, 0.5)
    with pytest.raises(MeasurementError):
        ramp.grid(0.0, 1.0, 0.0)
