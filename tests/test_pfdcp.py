# ==============================================================================
# test_pfdcp.py   Tests of the detector and pump measurements
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pfdcp_bench as bench  # noqa: E402


# ------------------------------------------------------------------ integrate
def test_integrate_pulse_charge():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time >= 5e-9) & (time < 5.1e-9), 25e-6, 0.0)
    assert bench.integrate(time, current, 0, 20e-9) == pytest.approx(2.5e-15, rel=0.02)


def test_integrate_keeps_sign():
    time = np.linspace(0, 1e-9, 101)
    assert bench.integrate(time, -np.ones_like(time), 0, 1e-9) == pytest.approx(-1e-9)


def test_integrate_window_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 1.0, 2.0])
    assert bench.integrate(time, current, 0.5, 1.5) == pytest.approx(1.0)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1.0], [1.0], 0, 1),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0, 2),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0, 1),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0, 3),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.0),
])
def test_integrate_refuses_bad_input(time, current, start, stop):
    with pytest.raises(bench.MeasurementError):
        bench.integrate(time, current, start, stop)


# ------------------------------------------------------------------ gains
def test_gains_unity_and_offset_removed():
    errors = np.array([-100, -10, 10, 100])
    offset = 0.1e-15
    charges = 25e-6 * errors * 1e-12 + offset
    assert bench.gains(errors, charges, 25e-6, offset) == pytest.approx([1, 1, 1, 1])


def test_gains_catch_half_current():
    errors = np.array([-20, 20])
    charges = 12.5e-6 * errors * 1e-12
    assert bench.gains(errors, charges, 25e-6, 0.0) == pytest.approx([0.5, 0.5])


def test_gains_refuse_zero_error_and_bad_current():
    with pytest.raises(bench.MeasurementError):
        bench.gains([0, 10], [0, 1e-16], 25e-6, 0)
    with pytest.raises(bench.MeasurementError):
        bench.gains([10], [1e-16], 0, 0)
    with pytest.raises(bench.MeasurementError):
        bench.gains([10, 20], [1e-16], 25e-6, 0)


def test_gain_error_finds_worst_in_either_order():
    assert bench.gain_error_pct([1.0, 1.0, 1.5, 0.5]) == pytest.approx(50.0)
    assert bench.gain_error_pct([0.8, 1.2]) == pytest.approx(20.0)
    assert bench.gain_error_pct([1.2, 0.8]) == pytest.approx(20.0)


def test_gain_error_dead_zone_shows():
    gains = [0.2, 0.9, 1.0, 1.0, 1.0, 1.0]
    assert bench.gain_error_pct(gains) > 25


def test_gain_error_refuses_bad_input():
    for values in ([], [1.0, np.nan], [-1.0, -1.0]):
        with pytest.raises(bench.MeasurementError):
            bench.gain_error_pct(values)


# ------------------------------------------------------------------ static error
def test_zero_crossing_positive_offset():
    errors = [-20, -10, 0, 10, 20]
    charges = [25e-6 * (e - 7) * 1e-12 for e in errors]
    assert bench.zero_crossing(errors, charges) == pytest.approx(7.0)


def test_zero_crossing_negative_offset_and_unsorted():
    errors = [20, -20, 0, 10, -10]
    charges = [25e-6 * (e + 4) * 1e-12 for e in errors]
    assert bench.zero_crossing(errors, charges) == pytest.approx(-4.0)


def test_zero_crossing_refuses_no_sign_change_or_wrong_slope():
    with pytest.raises(bench.MeasurementError):
        bench.zero_crossing([-10, 0, 10], [1e-16, 2e-16, 3e-16])
    with pytest.raises(bench.MeasurementError):
        bench.zero_crossing([-10, 10], [1e-16, -1e-16])
    with pytest.raises(bench.MeasurementError):
        bench.zero_crossing([0], [0])


# ------------------------------------------------------------------ window
def test_window_of_flat_currents_with_falling_ends():
    v = np.round(np.arange(0, 1.801, 0.01), 3)
    up = 25e-6 * np.where(v < 1.3, 1.0, 1.0 - (v - 1.3) * 0.5)
    dn = 25e-6 * np.where(v > 0.4, 1.0, 1.0 - (0.4 - v) * 0.5)
    low, high, middle = bench.control_window(v, up, dn, start=0.85)
    assert low == pytest.approx(0.3, abs=0.011)
    assert high == pytest.approx(1.4, abs=0.011)
    assert middle == pytest.approx(0.85, abs=0.011)


def test_window_uses_magnitude_of_sink_current():
    v = np.round(np.arange(0, 1.801, 0.01), 3)
    up = np.full_like(v, 25e-6)
    dn = -np.where(v < 1.0, 25e-6, 10e-6)
    low, high, _ = bench.control_window(v, up, dn, start=0.5)
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(0.99, abs=0.011)


def test_window_refuses_bad_sweep():
    with pytest.raises(bench.MeasurementError):
        bench.control_window([0, 1], [1, 1], [1, 1])
    with pytest.raises(bench.MeasurementError):
        bench.control_window([0, 2, 1], [1, 1, 1], [1, 1, 1])


# ------------------------------------------------------------------ files and logs
def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    x, (first, second) = bench.read_columns(path, 2)
    assert list(x) == [0, 1] and list(first) == [1, 3] and list(second) == [2, 4]


def test_read_columns_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(bench.MeasurementError):
        bench.read_columns(tmp_path / "absent.txt", 1)
    path = tmp_path / "bad.txt"
    path.write_text("0 1 x\n")
    with pytest.raises(bench.MeasurementError):
        bench.read_columns(path, 1)
    path.write_text("0 1\n1 2\n")
    with pytest.raises(bench.MeasurementError):
        bench.read_columns(path, 2)


def test_figures_parse_and_refuse_missing():
    log = "vhold               =  8.067638e-01\nvctrl = 8.07e-01 at= 2.01e-06\n"
    assert bench.figures(log, ["vhold", "vctrl"]) == {"vhold": 0.8067638, "vctrl": 0.807}
    with pytest.raises(bench.MeasurementError):
        bench.figures(log, ["vc1"])
    with pytest.raises(bench.MeasurementError):
        bench.figures("vc1 = failed\n", ["vc1"])
