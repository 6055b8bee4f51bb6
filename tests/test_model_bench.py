# ==============================================================================
# test_model_bench.py   Tests of the model bench's measures
# ==============================================================================
import importlib.util
import pathlib
import sys
import threading
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from waveform import MeasurementError, frequency_after  # noqa: E402

# Loaded under its own name, since "model" is the model package.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PERIOD = 1e-9
VDD    = 1.8


def square(frequency, stop, step=5e-12, start=0.0):
    t = np.arange(0.0, stop, step)
    v = np.where(((t - start) * frequency) % 1 < 0.5, VDD, 0.0)
    v[t < start] = 0.0
    return t, v


# ------------------------------------------------------------------ ring frequency
def test_frequency_of_known_clock():
    t, v = square(1.1e9, 60e-9)
    assert frequency_after(t, v, VDD / 2, 20e-9, 20) == pytest.approx(1.1e9, rel=1e-3)


def test_frequency_ignores_start_before_settle():
    t, v = square(1.1e9, 60e-9)
    slow = t < 20e-9
    v[slow] = np.where((t[slow] * 0.5e9) % 1 < 0.5, VDD, 0.0)
    assert frequency_after(t, v, VDD / 2, 22e-9, 20) == pytest.approx(1.1e9, rel=1e-3)


def test_frequency_with_too_few_cycles_fails():
    t, v = square(0.2e9, 60e-9)
    with pytest.raises(MeasurementError):
        frequency_after(t, v, VDD / 2, 20e-9, 20)


def test_frequency_of_garbled_waveform_fails():
    t, v = square(1.1e9, 60e-9)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        frequency_after(t, v, VDD / 2, 20e-9, 20)


# ------------------------------------------------------------------ lock points
HOLD = 0.8
SCAN = 1.6e9 / 1.08 ** np.arange(16)


def ring(monkeypatch, slope):
    """Straight tuning curves through SCAN at the hold voltage, f falling by
    slope per volt. Returns the list of decks run."""
    decks = []

    def frequencies(vdd, runs, deck_name):
        decks.append(deck_name)
        return np.array([SCAN[run.band] * (1 - slope * (run.vctrl - HOLD)) for run in runs])
    monkeypatch.setattr(bench, "ring_frequencies", frequencies)
    return decks


def test_lock_points_of_known_curves(monkeypatch):
    ring(monkeypatch, 1.5)
    points, missed = bench.lock_points(VDD, HOLD, SCAN, [(20, 6), (20, 5), (24, 4)])
    assert not missed
    for (n, band), point in points.items():
        assert point["vctrl"] == pytest.approx(HOLD + (1 - n * 50e6 / SCAN[band]) / 1.5, abs=2e-3)
        assert point["kvco"] == pytest.approx(1.5 * SCAN[band], rel=1e-6)
        assert abs(point["frequency_error"]) <= bench.LOCK_TOLERANCE


def test_lock_points_with_the_measured_slope_take_one_round(monkeypatch):
    decks = ring(monkeypatch, 1.5)
    points, missed = bench.lock_points(VDD, HOLD, SCAN, [(16, 9), (24, 3)], np.full(16, 1.5))
    assert decks == ["lock0"] and not missed
    assert points[(24, 3)]["vctrl"] == pytest.approx(HOLD + (1 - 1.2e9 / SCAN[3]) / 1.5, abs=1e-4)


def test_lock_points_with_garbled_slopes_fail(monkeypatch):
    ring(monkeypatch, 1.5)
    for slopes in (np.full(15, 1.5), np.full(16, -1.5), np.full(16, np.nan)):
        with pytest.raises(bench.BenchError):
            bench.lock_points(VDD, HOLD, SCAN, [(20, 6)], slopes)


def test_lock_points_beyond_the_ring_or_of_wrong_sign_are_missed(monkeypatch):
    ring(monkeypatch, 1.5)
    points, missed = bench.lock_points(VDD, HOLD, SCAN, [(24, 15), (20, 6)])
    assert set(points) == {(20, 6)}
    assert "beyond the ring" in missed[(24, 15)]
    ring(monkeypatch, -1.5)
    points, missed = bench.lock_points(VDD, HOLD, SCAN, [(20, 6)])
    assert not points
    assert "does not speed up" in missed[(20, 6)]


@pytest.mark.parametrize("vctrl, outside", [(0.30, False), (1.47, False), (0.29, True), (1.48, True)])
def test_window_misses_at_its_edges(vctrl, outside):
    points = {(20, 6): {"vctrl": vctrl}, (16, 9): {"vctrl": 0.8}}
    misses = bench.window_misses(points, 0.30, 1.47)
    assert set(misses) == ({(20, 6)} if outside else set())


def test_window_misses_of_empty_window_fails():
    with pytest.raises(bench.BenchError):
        bench.window_misses({}, 1.2, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_rows_take_extremes_over_cases(order):
    figures = dict(list({(20, 6): (2.8e6, 0.23), (20, 5): (3.1e6, 0.19),
                         (16, 9): (2.5e6, 0.31)}.items())[::order])
    assert bench.loop_rows(figures, {}) == (2.5e6, 3.1e6, 0.31)


def test_loop_rows_with_a_missed_case_give_nothing():
    assert bench.loop_rows({(20, 6): (2.8e6, 0.23)}, {(24, 0): "outside"}) is None
    with pytest.raises(bench.BenchError):
        bench.loop_rows({}, {})


# ------------------------------------------------------------------ detector
def test_detector_fit_of_known_line():
    icp, gain, static = 22e-6, 1.05, -12e-12
    errors = np.array(bench.DETECTOR_ERRORS)
    charges = -gain * icp * (errors - static)
    found_gain, found_static = bench.detector_fit(errors, charges, icp)
    assert found_gain == pytest.approx(gain, rel=1e-6)
    assert found_static == pytest.approx(static, abs=1e-15)


def test_detector_fit_with_wrong_sign_fails():
    errors = np.array(bench.DETECTOR_ERRORS)
    with pytest.raises(bench.BenchError):
        bench.detector_fit(errors, 22e-6 * errors, 22e-6)


def test_detector_fit_with_garbled_input_fails():
    errors = np.array(bench.DETECTOR_ERRORS)
    with pytest.raises(bench.BenchError):
        bench.detector_fit(errors, -22e-6 * errors[:-1], 22e-6)
    with pytest.raises(bench.BenchError):
        bench.detector_fit(errors, np.full(errors.size, np.nan), 22e-6)
    with pytest.raises(bench.BenchError):
        bench.detector_fit(errors, -22e-6 * errors, 0.0)


def test_fb_source_places_each_edge():
    errors = [0.0, 100e-12, -300e-12]
    text = bench.fb_source(VDD, errors)
    values = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    t, v = values[:, 0], values[:, 1]
    assert np.all(np.diff(t) > 0)
    fine = np.arange(0, t[-1], 1e-12)
    wave = np.interp(fine, t, v)
    rises = fine[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    expected = bench.FIRST_REF + np.arange(3) * bench.PERIOD + np.array(errors)
    assert rises == pytest.approx(expected, abs=2e-12)


# ------------------------------------------------------------------ pump currents
def test_currents_at_interpolates_each_side():
    volts = np.linspace(0.2, 1.6, 141)
    curves = (volts, 20e-6 + 1e-6 * volts, 25e-6 - 2e-6 * volts)
    up, down = bench.currents_at(curves, 0.85)
    assert up == pytest.approx(20.85e-6)
    assert down == pytest.approx(23.3e-6)


def test_currents_outside_sweep_or_of_wrong_sign_fail():
    volts = np.linspace(0.2, 1.6, 141)
    with pytest.raises(bench.BenchError):
        bench.currents_at((volts, np.full(141, 2e-5), np.full(141, 2e-5)), 1.7)
    with pytest.raises(bench.BenchError):
        bench.currents_at((volts, np.full(141, 2e-5), np.full(141, -2e-5)), 0.8)


# ------------------------------------------------------------------ worst figures
@pytest.mark.parametrize("values", [[1.9e6, 3.1e6, 2.4e6], [3.1e6, 2.4e6, 1.9e6]])
def test_spread_in_either_order(values):
    assert bench.spread(values) == (1.9e6, 3.1e6)


def test_spread_of_empty_or_garbled_list_fails():
    with pytest.raises(bench.BenchError):
        bench.spread([])
    with pytest.raises(bench.BenchError):
        bench.spread([2e6, float("nan")])


# ------------------------------------------------------------------ model agreement
def test_model_error_of_known_difference():
    transistors = np.linspace(500e-12, -20e-12, 73)
    model = transistors.copy()
    model[12] += 30e-12
    assert bench.model_error_pct(model, transistors) == pytest.approx(6.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_error_takes_largest_of_either_sign(sign):
    transistors = np.zeros(73)
    model = np.zeros(73)
    model[5] = sign * 40e-12
    model[30] = -sign * 60e-12
    assert bench.model_error_pct(model, transistors) == pytest.approx(12.0)
    assert bench.model_error_pct(transistors, model) == pytest.approx(12.0)


def test_model_error_stops_at_cycle_40():
    model = np.zeros(73)
    model[41] = 400e-12
    assert bench.model_error_pct(model, np.zeros(73)) == 0.0


def test_model_error_with_short_or_garbled_run_fails():
    with pytest.raises(bench.BenchError):
        bench.model_error_pct(np.zeros(73), np.zeros(30))
    broken = np.zeros(73)
    broken[3] = np.nan
    with pytest.raises(bench.BenchError):
        bench.model_error_pct(np.zeros(73), broken)


# ------------------------------------------------------------------ control window
def test_control_window_of_known_curves():
    volts = np.round(np.arange(0.2, 1.6001, 0.005), 4)
    source = np.where(volts < 1.3, 22e-6, 18e-6)
    sink = np.where(volts > 0.4, 22e-6, 15e-6)
    assert bench.control_window((volts, source, sink), 0.8) == pytest.approx((0.405, 1.295))


def test_control_window_without_room_fails():
    volts = np.round(np.arange(0.2, 1.6001, 0.005), 4)
    source = 22e-6 * (1 + 20 * (volts - 0.8))
    with pytest.raises(bench.BenchError):
        bench.control_window((volts, source, np.full(volts.size, 22e-6)), 0.8)


# ------------------------------------------------------------------ jitter rows
CASES  = {16: (16, 4), 20: (20, 7), 24: (24, 9)}
LOOPS  = {case: None for case in CASES.values()}


def fake_jitter(monkeypatch, picoseconds, failing=(), together=True):
    """jitter() that gives picoseconds[n] for each N and records its calls.
    With together, N = 16 and 24 must be running at once to pass a barrier."""
    calls = []
    barrier = threading.Barrier(2, timeout=10)

    def jitter(vdd, point, loop, on_time_s=None, tag=""):
        n = point
        calls.append((n, tag, on_time_s))
        if together and n != bench.LOOP_DIVIDE:
            barrier.wait()
        if n in failing:
            raise MeasurementError(f"no run at N = {n}")
        return (picoseconds[n] * 1e-12, types.SimpleNamespace(pump_on_time=1e-12 * n),
                {"ring_mhz": 50.0 * n})
    monkeypatch.setattr(bench, "jitter", jitter)
    return calls


def figures(text):
    return [line.split(" = ") for line in text.splitlines() if " = " in line]


@pytest.mark.parametrize("picoseconds, worst", [({16: 14.35, 20: 14.0, 24: 12.65}, "14.350"),
                                                ({16: 12.65, 20: 14.0, 24: 14.35}, "14.350"),
                                                ({16: 12.65, 20: 14.35, 24: 14.0}, "14.350")])
def test_jitter_rows_in_order_with_the_largest_last(monkeypatch, capsys, picoseconds, worst):
    calls = fake_jitter(monkeypatch, picoseconds)
    points = {case: n for n, case in CASES.items()}
    bench.jitter_rows(VDD, CASES, points, LOOPS, {})
    assert calls[0] == (20, "n20_", None)
    assert sorted(calls[1:]) == [(16, "n16_", 20e-12), (24, "n24_", 20e-12)]
    assert figures(capsys.readouterr().out) == [
        ["noise_n20_ring_mhz", "1000.000"], ["jitter_n20_ps", f"{picoseconds[20]:.3f}"],
        ["noise_n16_ring_mhz", "800.000"], ["jitter_n16_ps", f"{picoseconds[16]:.3f}"],
        ["noise_n24_ring_mhz", "1200.000"], ["jitter_n24_ps", f"{picoseconds[24]:.3f}"],
        ["jitter_ps", worst]]


def test_jitter_rows_show_the_other_n_before_a_failure(monkeypatch, capsys):
    fake_jitter(monkeypatch, {16: 14.35, 20: 14.0, 24: 12.65}, failing=(16,))
    points = {case: n for n, case in CASES.items()}
    with pytest.raises(MeasurementError):
        bench.jitter_rows(VDD, CASES, points, LOOPS, {})
    names = [name for name, _ in figures(capsys.readouterr().out)]
    assert "jitter_n24_ps" in names and "jitter_n20_ps" in names
    assert "jitter_n16_ps" not in names and "jitter_ps" not in names


def test_jitter_rows_fail_at_once_without_n20(monkeypatch):
    calls = fake_jitter(monkeypatch, {16: 14.35, 20: 14.0, 24: 12.65}, failing=(20,))
    points = {case: n for n, case in CASES.items()}
    with pytest.raises(MeasurementError):
        bench.jitter_rows(VDD, CASES, points, LOOPS, {})
    assert calls == [(20, "n20_", None)]


def test_jitter_rows_without_a_lock_point_give_no_worst(monkeypatch, capsys):
    calls = fake_jitter(monkeypatch, {16: 14.35, 20: 14.0, 24: 12.65}, together=False)
    points = {case: n for n, case in CASES.items()}
    bench.jitter_rows(VDD, CASES, points, LOOPS, {CASES[20]: "outside the window"})
    out = capsys.readouterr().out
    assert sorted(calls) == [(16, "n16_", None), (24, "n24_", None)]
    assert "note: jitter_n20_ps is not estimated" in out
    assert "jitter_ps =" not in out and "jitter_n16_ps = 14.350" in out
