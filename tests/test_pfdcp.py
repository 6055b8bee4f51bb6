# ==============================================================================
# test_pfdcp.py   Tests of the detector and pump measurements
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pfdcp as bench  # noqa: E402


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
    errors = np.array([-100e-12, -10e-12, 10e-12, 100e-12])
    offset = 0.1e-15
    charges = 25e-6 * errors + offset
    assert bench.gains(errors, charges, 25e-6, offset) == pytest.approx([1, 1, 1, 1])


def test_gains_catch_half_current():
    errors = np.array([-20e-12, 20e-12])
    charges = 12.5e-6 * errors
    assert bench.gains(errors, charges, 25e-6, 0.0) == pytest.approx([0.5, 0.5])


def test_gains_refuse_zero_error_and_bad_current():
    with pytest.raises(bench.MeasurementError):
        bench.gains([0, 10e-12], [0, 1e-16], 25e-6, 0)
    with pytest.raises(bench.MeasurementError):
        bench.gains([10e-12], [1e-16], 0, 0)
    with pytest.raises(bench.MeasurementError):
        bench.gains([10e-12, 20e-12], [1e-16], 25e-6, 0)


def test_gain_error_finds_worst_in_either_order():
    assert bench.gain_error_pct([1.0, 1.0, 1.5, 0.5]) == pytest.approx(50.0)
    assert bench.gain_error_pct([0.8, 1.2]) == pytest.approx(20.0)
    assert bench.gain_error_pct([1.2, 0.8]) == pytest.approx(20.0)


def test_gain_error_dead_zone_shows():
    dead = 8e-12
    errors = np.array([-1000, -100, -10, 10, 100, 1000]) * 1e-12
    charges = 25e-6 * np.sign(errors) * np.maximum(np.abs(errors) - dead, 0)
    assert bench.gain_error_pct(bench.gains(errors, charges, 25e-6, 0)) > 25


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


# ------------------------------------------------------------------ sign
def test_wrong_sign_counts_each_miss():
    assert bench.wrong_sign([-1, -1, 1, 1], [-2e-6, -1e-6, 3e-6, 1e-6]) == 0
    assert bench.wrong_sign([-1, -1, 1, 1], [2e-6, -1e-6, 3e-6, -1e-6]) == 2


def test_wrong_sign_counts_zero_current_as_wrong():
    assert bench.wrong_sign([1, -1], [0.0, -1e-6]) == 1


def test_wrong_sign_refuses_bad_input():
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([], [])
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([1, -1], [1e-6])
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([1], [np.nan])
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([0], [1e-6])


def test_sign_plan_expects_current_out_of_vctrl_when_ref_leads():
    edges, cases, stop = bench.sign_plan(20e-9)
    phase = {label: (error, expected) for label, error, expected, *_ in cases}
    assert phase["+19 ns"] == (pytest.approx(19e-9), -1)
    assert phase["-0.5 ns"] == (pytest.approx(-0.5e-9), 1)
    assert phase["fb fast"][1] == 1 and phase["fb slow"][1] == -1
    assert len(cases) == 2 * len(bench.SIGN_ERRORS_NS) + 2


def test_sign_plan_windows_hold_one_pulse_each():
    edges, cases, stop = bench.sign_plan(20e-9)
    times = sorted(time for time, _ in edges)
    assert np.all(np.diff(times) > 2 * bench.REF_EDGE)
    for label, error, expected, start, end, cycles in cases:
        if error is None:
            continue
        inside = [time for time in times if start < time < end]
        assert len(inside) == 1, label
        assert inside[0] - start == pytest.approx(0.25e-9 + max(0.0, -error))
        assert end - start > abs(error) + 0.75e-9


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
    with pytest.raises(bench.MeasurementError):
        bench.control_window([0, 1, 2], [1, np.nan, 1], [1, 1, 1])


# ------------------------------------------------------------------ edges and overlap
def test_both_on_measures_overlap_of_two_pulses():
    time = np.linspace(0, 2e-9, 2001)
    first = (time > 0.5e-9) & (time < 1.0e-9)
    second = (time > 0.9e-9) & (time < 1.5e-9)
    assert bench.both_on(time, first, second, 0, 2e-9) == pytest.approx(100e-12, abs=3e-12)
    assert bench.both_on(time, second, first, 0, 2e-9) == pytest.approx(100e-12, abs=3e-12)


def test_both_on_refuses_window_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(bench.MeasurementError):
        bench.both_on(time, time > 0, time > 0, 0, 2e-9)


def test_threshold_of_an_inverter():
    vin = np.linspace(0, 1.8, 181)
    vout = np.clip(0.9 - 10 * (vin - 0.75), 0, 1.8)
    assert bench.threshold(vin, vout) == pytest.approx(8.4 / 11, abs=1e-6)


def test_threshold_refuses_no_or_many_crossings():
    vin = np.linspace(0, 1.8, 19)
    with pytest.raises(bench.MeasurementError):
        bench.threshold(vin, vin + 0.5)
    with pytest.raises(bench.MeasurementError):
        bench.threshold(vin, 0.9 + np.sin(vin * 20))


def test_nearest_edge_within_limit():
    assert bench.nearest([1e-9, 2e-9], 1.96e-9, 50e-12) == pytest.approx(2e-9)
    with pytest.raises(bench.MeasurementError):
        bench.nearest([1e-9, 2e-9], 1.5e-9, 50e-12)
    with pytest.raises(bench.MeasurementError):
        bench.nearest([], 1e-9, 50e-12)


def test_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.clip((time - 0.2e-9) / 100e-12, 0, 1) * 1.8
    assert bench.slew(time, wave, 1.8, 0.25e-9) == pytest.approx(60e-12, abs=2e-12)


def test_reference_pwl_places_mid_swing_at_the_edge_time():
    text = bench.reference_pwl(1.8, [(10e-9, 100e-12)], 40e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    crossing = np.interp(0.9, values[1:3, 1], values[1:3, 0])
    assert crossing == pytest.approx(10e-9)
    assert values[3, 0] == pytest.approx(10e-9 + bench.PERIOD / 2 - 50e-12)


def test_reference_pwl_refuses_crowded_edges():
    with pytest.raises(bench.MeasurementError):
        bench.reference_pwl(1.8, [(10e-9, 100e-12), (10.1e-9, 100e-12)], 40e-9)


# ------------------------------------------------------------------ files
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


# ------------------------------------------------------------------ buffer cell
def test_buffer_cell_is_the_schematic_buffer_renamed():
    cell = bench.buffer_cell()
    assert cell.startswith(".subckt threshold_inv vdd vss a y")
    assert cell.rstrip().endswith(".ends threshold_inv")
    assert "pfd_inv" not in cell
    assert len([line for line in cell.splitlines() if line.startswith("x")]) == 2


def test_buffer_cell_missing_fails(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pfd.spice").write_text(".subckt pfd vdd vss\n.ends pfd\n")
    monkeypatch.setattr(bench.kit, "ROOT", tmp_path)
    with pytest.raises(bench.MeasurementError):
        bench.buffer_cell()
