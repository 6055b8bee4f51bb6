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


def ring(monkeypatch, slope, bow=0.0):
    """Tuning curves through SCAN at the hold voltage, f falling by slope per
    volt there and bending by bow per volt squared. Returns the list of
    rounds run."""
    decks = []

    def frequencies(vdd, sweeps, deck_name):
        decks.append(deck_name)
        return [SCAN[sweep.band] * curve(np.array(sweep.volts), slope, bow) for sweep in sweeps]
    monkeypatch.setattr(bench, "sweep_frequencies", frequencies)
    return decks


def curve(vctrl, slope, bow=0.0):
    return 1 - slope * (vctrl - HOLD) + bow * (vctrl - HOLD) ** 2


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


def test_lock_points_far_from_their_estimate_take_a_second_round(monkeypatch):
    decks = ring(monkeypatch, 0.6)
    points, missed = bench.lock_points(VDD, HOLD, SCAN, [(22, 4), (23, 4)], np.full(16, 1.5))
    assert decks == ["lock0", "lock1"] and not missed
    for (n, band), point in points.items():
        assert point["vctrl"] == pytest.approx(HOLD + (1 - n * 50e6 / SCAN[band]) / 0.6, abs=1e-6)
        assert point["kvco"] == pytest.approx(0.6 * SCAN[band], rel=1e-6)


def test_lock_points_on_a_bent_curve(monkeypatch):
    ring(monkeypatch, 1.5, bow=3.0)
    points, missed = bench.lock_points(VDD, HOLD, SCAN, [(20, 6), (21, 6), (22, 6), (23, 6)],
                                       np.full(16, 1.5))
    assert not missed
    for (n, band), point in points.items():
        vctrl = point["vctrl"]
        assert curve(vctrl, 1.5, 3.0) * SCAN[band] == pytest.approx(n * 50e6, rel=1e-9)
        assert point["kvco"] == pytest.approx(SCAN[band] * (1.5 - 6.0 * (vctrl - HOLD)), rel=1e-9)


# ------------------------------------------------------------------ lock plateaus
def test_plateaus_of_one_estimate_are_its_pair():
    assert bench.plateau_voltages([0.8]) == pytest.approx([0.8 - 7.5e-3, 0.8 + 7.5e-3])


def test_plateaus_span_every_estimate_in_even_steps():
    volts = bench.plateau_voltages([0.85, 0.78, 0.83, 0.8])
    assert volts[0] == pytest.approx(0.7725) and volts[-1] == pytest.approx(0.8575)
    assert np.all(np.diff(volts) <= bench.PLATEAU_SPACING + 1e-12)
    assert np.ptp(np.diff(volts)) < 1e-12 and volts.size == 4


def test_plateaus_of_garbled_estimates_fail():
    for estimates in ([], [0.8, np.nan]):
        with pytest.raises(bench.BenchError):
            bench.plateau_voltages(estimates)


def test_plateau_windows_settle_after_each_step():
    windows = bench.plateau_windows([0.77, 0.80, 0.83], [1.1e9, 1.0e9, 0.9e9])
    assert windows[0][0] == bench.LOCK_START
    for (_, stop), (start, _), step in zip(windows[:-1], windows[1:], [0.03, 0.03]):
        assert start - stop == pytest.approx(bench.PLATEAU_SETTLE + bench.PLATEAU_SETTLE_PER_V * step)
    for (start, stop), hz in zip(windows, [1.1e9, 1.0e9, 0.9e9]):
        assert (stop - start) * bench.PLATEAU_MARGIN * hz == pytest.approx(bench.PLATEAU_CYCLES + 1)


def test_plateau_windows_of_garbled_input_fail():
    for volts, expected in (([0.8, 0.82], [1e9]), ([0.8], [0.0]), ([np.nan], [1e9])):
        with pytest.raises(bench.BenchError):
            bench.plateau_windows(volts, expected)


def test_plateau_source_holds_each_voltage_over_its_window():
    volts = [0.77, 0.80, 0.83]
    windows = bench.plateau_windows(volts, [1.1e9, 1.0e9, 0.9e9])
    text = bench.plateau_source(volts, windows)
    values = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    for vctrl, (start, stop) in zip(volts, windows):
        middle = 0.2e-9 + (start + stop) / 2
        assert np.interp(middle, values[:, 0], values[:, 1]) == pytest.approx(vctrl)
        assert np.interp(0.2e-9 + start, values[:, 0], values[:, 1]) == pytest.approx(vctrl)


def stepped_clock(frequencies, windows, step=5e-12):
    """Square wave at frequencies[k] from the start of window k."""
    stop = windows[-1][1] + 2e-9
    t = np.arange(0.0, stop, step)
    phase = np.zeros_like(t)
    starts = [start for start, _ in windows]
    rate = np.array(frequencies)[np.clip(np.searchsorted(starts, t, side="right") - 1, 0, None)]
    phase[1:] = np.cumsum(rate[:-1] * step)
    return t, np.where(phase % 1 < 0.5, VDD, 0.0)


def test_plateau_frequencies_of_known_steps():
    windows = [(20e-9, 40e-9), (45e-9, 65e-9)]
    t, v = stepped_clock([1.0e9, 0.5e9], windows)
    found = bench.plateau_frequencies(t, v, VDD / 2, windows, cycles=8)
    assert found == pytest.approx([1.0e9, 0.5e9], rel=2e-3)


def test_plateau_frequencies_with_too_few_cycles_or_outside_the_record_fail():
    windows = [(20e-9, 40e-9), (45e-9, 65e-9)]
    t, v = stepped_clock([1.0e9, 0.3e9], windows)
    with pytest.raises(MeasurementError):
        bench.plateau_frequencies(t, v, VDD / 2, windows, cycles=8)
    t, v = stepped_clock([1.0e9, 1.0e9], windows)
    with pytest.raises(MeasurementError):
        bench.plateau_frequencies(t, v, VDD / 2, windows + [(66e-9, 90e-9)], cycles=8)
    v[200] = np.nan
    with pytest.raises(MeasurementError):
        bench.plateau_frequencies(t, v, VDD / 2, windows, cycles=8)


# ------------------------------------------------------------------ lock fit
def test_lock_fit_of_a_line_and_a_pair():
    volts = np.array([0.7925, 0.8075])
    vctrl, kvco = bench.lock_fit(volts, 1.0e9 * (1 - 2.0 * (volts - 0.8)), 1.002e9)
    assert vctrl == pytest.approx(0.799, abs=1e-9)
    assert kvco == pytest.approx(2.0e9, rel=1e-9)


def test_lock_fit_of_a_parabola():
    volts = np.linspace(0.77, 0.86, 4)
    hz = 1.0e9 * (1 - 2.0 * (volts - 0.8) - 4.0 * (volts - 0.8) ** 2)
    vctrl, kvco = bench.lock_fit(volts, hz, 0.95e9)
    assert 1 - 2.0 * (vctrl - 0.8) - 4.0 * (vctrl - 0.8) ** 2 == pytest.approx(0.95, rel=1e-12)
    assert kvco == pytest.approx(1.0e9 * (2.0 + 8.0 * (vctrl - 0.8)), rel=1e-9)


def test_lock_fit_of_wrong_sign_or_garbled_plateaus_fails():
    volts = np.linspace(0.77, 0.86, 4)
    hz = 1.0e9 * (1 - 2.0 * (volts - 0.8))
    with pytest.raises(bench.BenchError, match="does not speed up"):
        bench.lock_fit(volts, hz[::-1], 1.0e9)
    bumped = hz.copy()
    bumped[1] *= 0.99
    with pytest.raises(bench.BenchError):
        bench.lock_fit(volts, bumped, 1.0e9)
    with pytest.raises(bench.BenchError):
        bench.lock_fit(volts[:3], hz, 1.0e9)
    with pytest.raises(bench.BenchError):
        bench.lock_fit(volts[::-1], hz[::-1], 1.0e9)
    with pytest.raises(bench.BenchError):
        bench.lock_fit(volts, np.where(volts > 0.8, np.nan, hz), 1.0e9)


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


def fake_jitter(monkeypatch, picoseconds, failing=(), together=True, overlap_fails=False):
    """jitter() that gives picoseconds[n] for each N and records its calls,
    each with the overlap that it was given, and an overlap run at N = 20 of
    20 ps. With together, the three N must be running at once to pass a
    barrier."""
    calls, overlaps = [], []
    barrier = threading.Barrier(3, timeout=10)

    def overlap_s(vdd, point, tag=""):
        overlaps.append((point, tag))
        if overlap_fails:
            raise MeasurementError("no overlap run")
        return 20e-12

    def jitter(vdd, point, loop, on_time_s=None, tag=""):
        n = point
        if together:
            barrier.wait()
        on_time = on_time_s() if callable(on_time_s) else on_time_s
        calls.append((n, tag, on_time))
        if n in failing:
            raise MeasurementError(f"no run at N = {n}")
        return (picoseconds[n] * 1e-12, types.SimpleNamespace(pump_on_time=on_time),
                {"ring_mhz": 50.0 * n})
    monkeypatch.setattr(bench, "jitter", jitter)
    monkeypatch.setattr(bench, "overlap_s", overlap_s)
    return calls, overlaps


def figures(text):
    return [line.split(" = ") for line in text.splitlines() if " = " in line]


@pytest.mark.parametrize("picoseconds, worst", [({16: 14.35, 20: 14.0, 24: 12.65}, "14.350"),
                                                ({16: 12.65, 20: 14.0, 24: 14.35}, "14.350"),
                                                ({16: 12.65, 20: 14.35, 24: 14.0}, "14.350")])
def test_jitter_rows_in_order_with_the_largest_last(monkeypatch, capsys, picoseconds, worst):
    calls, overlaps = fake_jitter(monkeypatch, picoseconds)
    points = {case: n for n, case in CASES.items()}
    bench.jitter_rows(VDD, CASES, points, LOOPS, {})
    assert overlaps == [(20, "n20_")]
    assert sorted(calls) == [(16, "n16_", 20e-12), (20, "n20_", 20e-12), (24, "n24_", 20e-12)]
    assert figures(capsys.readouterr().out) == [
        ["noise_n20_ring_mhz", "1000.000"], ["jitter_n20_ps", f"{picoseconds[20]:.3f}"],
        ["noise_n16_ring_mhz", "800.000"], ["jitter_n16_ps", f"{picoseconds[16]:.3f}"],
        ["noise_n24_ring_mhz", "1200.000"], ["jitter_n24_ps", f"{picoseconds[24]:.3f}"],
        ["jitter_ps", worst]]


@pytest.mark.parametrize("failing", [16, 20])
def test_jitter_rows_show_the_other_n_before_a_failure(monkeypatch, capsys, failing):
    fake_jitter(monkeypatch, {16: 14.35, 20: 14.0, 24: 12.65}, failing=(failing,))
    points = {case: n for n, case in CASES.items()}
    with pytest.raises(MeasurementError, match=f"N = {failing}"):
        bench.jitter_rows(VDD, CASES, points, LOOPS, {})
    names = [name for name, _ in figures(capsys.readouterr().out) if name.startswith("jitter")]
    assert names == [f"jitter_n{n}_ps" for n in (20, 16, 24) if n != failing]


def test_a_failed_overlap_run_fails_the_rows_once(monkeypatch, capsys):
    calls, overlaps = fake_jitter(monkeypatch, {16: 14.35, 20: 14.0, 24: 12.65}, overlap_fails=True)
    points = {case: n for n, case in CASES.items()}
    with pytest.raises(MeasurementError, match="no overlap run"):
        bench.jitter_rows(VDD, CASES, points, LOOPS, {})
    captured = capsys.readouterr()
    assert overlaps == [(20, "n20_")]
    assert "jitter" not in captured.out and "no overlap run" not in captured.err


def test_jitter_rows_without_a_lock_point_give_no_worst(monkeypatch, capsys):
    calls, overlaps = fake_jitter(monkeypatch, {16: 14.35, 20: 14.0, 24: 12.65}, together=False)
    points = {case: n for n, case in CASES.items()}
    bench.jitter_rows(VDD, CASES, points, LOOPS, {CASES[20]: "outside the window"})
    out = capsys.readouterr().out
    assert overlaps == []
    assert sorted(calls) == [(16, "n16_", None), (24, "n24_", None)]
    assert "note: jitter_n20_ps is not estimated" in out
    assert "jitter_ps =" not in out and "jitter_n16_ps = 14.350" in out


# ------------------------------------------------------------------ pump sweep near the lock point
def pump_sweep(monkeypatch, tmp_path, around, source_ua=20.0, sink_ua=20.0):
    """Ramp ranges of the pump deck, (start, stop), with constant currents
    written in place of the runs."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.kit, "header", lambda name: tmp_path / "header.spice")
    monkeypatch.setattr(bench.kit, "netlist", lambda cells, parents=(): "")
    ranges = []

    def run(deck, name, tag):
        for line in deck.splitlines():
            if line.startswith("vramp"):
                levels = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[1::2]]
                ranges.append((min(levels), max(levels)))
        start, stop = ranges[-1]
        corners = bench.ramp.times(start, stop)
        time = np.linspace(0, corners[-1], 4001)
        volts = np.interp(time, corners, [start, start, stop, stop, start, start])
        for name, current in (("source", source_ua), ("sink", -sink_ua)):
            values = current * 1e-6 * np.ones_like(time)
            np.savetxt(tmp_path / f"pump_{name}.txt", np.column_stack([time, values, time, volts]))
        return ""
    monkeypatch.setattr(bench.kit, "run", run)
    return bench.pump_currents(1.8, around), ranges


def test_pump_sweep_near_a_vctrl_keeps_to_the_full_sweeps_grid(monkeypatch, tmp_path):
    (volts, source, sink), ranges = pump_sweep(monkeypatch, tmp_path, 0.83234, 20.0, 30.0)
    assert ranges == [pytest.approx((0.8, 0.865))]
    assert volts[0] <= 0.83234 <= volts[-1] and len(volts) == 14
    assert bench.currents_at((volts, source, sink), 0.83234) == pytest.approx((20e-6, 30e-6))


def test_pump_sweep_near_a_rail_stays_inside_the_full_sweep(monkeypatch, tmp_path):
    (volts, _, _), ranges = pump_sweep(monkeypatch, tmp_path, 1.598)
    assert ranges == [pytest.approx((1.535, 1.6))] and len(volts) == 14


def test_whole_pump_sweep_without_a_vctrl(monkeypatch, tmp_path):
    (volts, _, _), ranges = pump_sweep(monkeypatch, tmp_path, None)
    assert ranges == [pytest.approx((0.2, 1.6))] and len(volts) == 281


def test_pump_sweep_around_a_vctrl_outside_it_fails(monkeypatch, tmp_path):
    with pytest.raises(bench.BenchError):
        pump_sweep(monkeypatch, tmp_path, 1.75)
