# ==============================================================================
# test_divider.py   Tests of the divider bench measures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider as bench  # noqa: E402


def trapezoid(period, rise, fall, cycles, vdd=1.8, points=2000):
    """Clock starting low, rising linearly over rise from k * period, high for half a period."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return time, vdd * (up - down)


# ------------------------------------------------------------------ pairs
def test_legal_pairs():
    pairs = bench.legal_pairs()
    assert len(pairs) == 11
    assert (5, 4) in pairs and (6, 0) in pairs and (4, 4) in pairs
    assert (6, 1) not in pairs and (4, 5) not in pairs
    assert sorted(4 * p + s for p, s in pairs) == [16, 17, 18, 19, 20, 20, 21, 22, 23, 24, 24]


# ------------------------------------------------------------------ counting
@pytest.mark.parametrize("n", [16, 20, 24])
def test_counts_between_fb_edges(n):
    clock = np.arange(300) * 1e-9
    fb = 5.3e-9 + np.arange(6) * n * 1e-9
    assert bench.period_counts(clock, fb, 0, 300e-9, 2) == [n, n]


def test_counts_only_inside_the_window():
    clock = np.arange(300) * 1e-9
    fb = np.array([2.5, 18.5, 50.5, 70.5, 90.5]) * 1e-9
    assert bench.period_counts(clock, fb, 10e-9, 100e-9, 2) == [32, 20]


def test_count_catches_a_missing_edge():
    clock = np.delete(np.arange(100) * 1e-9, 30)
    fb = 0.5e-9 + np.arange(4) * 20e-9
    assert bench.period_counts(clock, fb, 0, 100e-9, 3) == [20, 19, 20]


def test_stalled_divider_gives_fewer_periods():
    clock = np.arange(100) * 1e-9
    assert bench.period_counts(clock, [5.5e-9], 0, 100e-9, 2) == []
    assert bench.is_miss([], 20, 2)


@pytest.mark.parametrize("counts", [[20, 21], [21, 20], [20], [19, 19]])
def test_any_wrong_or_missing_period_is_a_miss(counts):
    assert bench.is_miss(counts, 20, 2)


def test_exact_periods_are_not_a_miss():
    assert not bench.is_miss([23, 23], 23, 2)
    assert not bench.is_miss([23, 23, 23], 23, 2)


@pytest.mark.parametrize("jitter", [2e-12, -2e-12])
def test_count_holds_when_fb_lags_by_a_whole_clock_period(jitter):
    clock = np.arange(100) * 1e-9
    fb = 1e-9 + np.arange(4) * 19e-9
    fb[1] += jitter
    fb[2] -= jitter
    assert bench.period_counts(clock, fb, 0, 100e-9, 3) == [19, 19, 19]


@pytest.mark.parametrize("shift, counts", [(0.98e-9, [20, 18]), (-0.98e-9, [18, 20])])
def test_count_catches_an_fb_edge_one_cycle_out(shift, counts):
    clock = np.arange(100) * 1e-9
    fb = 0.5e-9 + np.arange(3) * 19e-9
    fb[1] += shift
    assert bench.period_counts(clock, fb, 0, 100e-9, 2) == counts


def test_count_needs_ordered_spanning_clock():
    with pytest.raises(bench.MeasurementError):
        bench.period_counts(np.arange(10) * 1e-9, [5e-9, 25e-9], 0, 30e-9, 1)
    with pytest.raises(bench.MeasurementError):
        bench.period_counts([], [5e-9, 25e-9], 0, 30e-9, 1)
    with pytest.raises(bench.MeasurementError):
        bench.period_counts([3e-9, 1e-9, 2e-9], [1.5e-9, 2.5e-9], 0, 30e-9, 1)
    with pytest.raises(bench.MeasurementError):
        bench.period_counts(np.arange(10) * 1e-9, [1.5e-9, 9 * 1e-9], 0, 30e-9, 1)


# ------------------------------------------------------------------ frequency
def test_mean_frequency():
    edges = 0.25e-9 + np.arange(40) * 1.25e-9
    assert bench.mean_frequency(edges, 0, 60e-9) == pytest.approx(0.8e9)
    assert bench.mean_frequency(edges, 10e-9, 20e-9) == pytest.approx(0.8e9)


def test_mean_frequency_needs_cycles():
    with pytest.raises(bench.MeasurementError):
        bench.mean_frequency(np.arange(3) * 1e-9, 0, 10e-9)


def test_middle_band():
    # periods 0.5 ns (band 0) to 2.0 ns (band 15), 0.1 ns a band
    assert bench.middle_band(0.5e9, 2.0e9, 1.0e9) == 5
    assert bench.middle_band(0.5e9, 2.0e9, 0.5e9) == 15
    with pytest.raises(bench.MeasurementError):
        bench.middle_band(2.0e9, 0.5e9, 1.0e9)


@pytest.mark.parametrize("order", [1, -1])
def test_control_for_falling_curve(order):
    curve = [(0.6, 1.2e9), (0.7, 1.0e9), (0.8, 0.8e9)][::order]
    assert bench.control_for(curve, 1.1e9) == pytest.approx(0.65)
    assert bench.control_for(curve, 0.9e9) == pytest.approx(0.75)
    assert bench.local_slope(curve, 0.72) == pytest.approx(-2e9)


def test_control_outside_curve_raises():
    with pytest.raises(bench.MeasurementError):
        bench.control_for([(0.6, 1.2e9), (0.7, 1.0e9)], 1.3e9)


# ------------------------------------------------------------------ edges and runts
def test_rise_and_fall_times():
    time, volts = trapezoid(1e-9, 100e-12, 50e-12, 4)
    rises, falls = bench.transition_times(time, volts, 0.36, 1.44)
    assert rises == pytest.approx(np.full(4, 60e-12), rel=1e-3)
    assert falls == pytest.approx(np.full(4, 30e-12), rel=1e-3)


def test_edge_cut_by_the_record_is_left_out():
    time, volts = trapezoid(1e-9, 100e-12, 50e-12, 2)
    keep = time >= 30e-12
    rises, _ = bench.transition_times(time[keep], volts[keep], 0.36, 1.44)
    assert len(rises) == 1


def test_garbled_waveform_raises():
    with pytest.raises(bench.MeasurementError):
        bench.transition_times(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.8, 0.0]), 0.36, 1.44)
    with pytest.raises(bench.MeasurementError):
        bench.transition_times(np.arange(3.0), np.array([0.0, np.nan, 0.0]), 0.36, 1.44)
    with pytest.raises(bench.MeasurementError):
        bench.transition_times(np.arange(3.0), np.zeros(3), 1.44, 0.36)


def test_runt_pulses_are_glitches():
    time = np.arange(11.0)
    volts = np.array([0, 1.8, 1.8, 1.2, 1.8, 1.8, 0.1, 0.1, 0.5, 0.1, 1.8])
    assert bench.glitches(time, volts, 0.36, 1.44) == 0
    volts[3] = 0.6
    assert bench.glitches(time, volts, 0.36, 1.44) == 1
    volts[8] = 1.2
    assert bench.glitches(time, volts, 0.36, 1.44) == 2


# ------------------------------------------------------------------ sources and schedule
def test_steps_have_real_edges():
    text = bench.steps([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.8, 1.8, 0.0])
    assert text == "pwl(0.000000e+00 0 1.000000e-09 0 1.100000e-09 1.8 3.000000e-09 1.8 3.100000e-09 0)"


def test_schedule_counts_every_case_after_its_release():
    cases = [(4, 0, 7, 0.8, 0.8e9), (6, 0, 7, 0.7, 1.2e9), (5, 3, 7, 0.75, 1.15e9)]
    segments, windows = bench.schedule(cases)
    for segment, (start, stop), case in zip(segments, windows, cases):
        n = 4 * case[0] + case[1]
        assert segment["reset"] <= segment["load"] < segment["release"] == start
        assert (stop - start) * case[4] >= (bench.COUNTED_PERIODS + 1) * n
    assert all(earlier[1] <= later["reset"] for earlier, later in zip(windows, segments[1:]))


# first fb edge N + 1 cycles after the release (the bound) or N - 2 (as measured)
@pytest.mark.parametrize("first, slow", [(1, 1.0), (1, 0.96), (-2, 0.92)])
def test_schedule_holds_the_latest_first_edge_and_two_periods(first, slow):
    cases = [(p, s, 15, 0.8, 475e6) for p, s in bench.legal_pairs()]
    segments, windows = bench.schedule(cases)
    for segment, (start, stop), case in zip(segments, windows, cases):
        n = 4 * case[0] + case[1]
        cycles = (stop - start) * case[4] * slow
        assert cycles >= (n + first) + bench.COUNTED_PERIODS * n + 1
        assert cycles < 1.2 * (bench.COUNTED_PERIODS + 1) * n


def test_reset_holds_a_whole_prescaler_period_after_the_code_changes():
    cases = [(4, 0, 0, 0.8, 1.8e9), (5, 4, 0, 0.8, 1.8e9), (6, 0, 0, 0.8, 1.8e9)]
    segments, _ = bench.schedule(cases)
    for segment in segments[1:]:
        assert (segment["load"] - segment["reset"]) * 1.8e9 == pytest.approx(bench.LOAD_CYCLES)
        assert (segment["release"] - segment["load"]) * 1.8e9 >= 5 - 1e-6
        assert (segment["release"] - segment["reset"]) * 1.8e9 < 2 * bench.RESET_CYCLES


def split_stand_in(monkeypatch):
    calls = []

    def count_part(label, cases, vdd, step):
        calls.append((label, cases, step))
        if label == "broken_2":
            raise bench.MeasurementError("garbled waveform")
        return [{"p": p, "s": s, "label": label} for p, s, *_ in cases]

    monkeypatch.setattr(bench, "count_part", count_part)
    monkeypatch.setattr(bench, "COUNT_RUNS", {"slowest": 2, "broken": 2})
    return calls


def test_band_15_count_runs_in_three_parts_at_one_step(monkeypatch):
    calls = split_stand_in(monkeypatch)
    monkeypatch.setattr(bench, "COUNT_RUNS", {"slowest": 3})
    cases = [(p, s, 15, 0.8, 470e6 + 1e6 * k) for k, (p, s) in enumerate(bench.legal_pairs())]
    results = bench.count_run("slowest", cases, 1.8)
    assert sorted(label for label, _, _ in calls) == ["slowest_1", "slowest_2", "slowest_3"]
    assert sorted(len(part) for _, part, _ in calls) == [3, 4, 4]
    assert {step for _, _, step in calls} == {36e-12}
    assert [(result["p"], result["s"]) for result in results] == bench.legal_pairs()


def test_other_counts_run_in_one_transient(monkeypatch):
    calls = split_stand_in(monkeypatch)
    cases = [(p, s, 0, 0.8, 1.78e9) for p, s in bench.legal_pairs()]
    bench.count_run("fastest", cases, 1.8)
    assert [(label, len(part)) for label, part, _ in calls] == [("fastest", 11)]
    assert calls[0][2] == pytest.approx(1 / (25 * 1.78e9))


def test_target_count_runs_in_three_parts_in_order(monkeypatch):
    calls = []

    def count_part(label, cases, vdd, step):
        calls.append((label, len(cases), step))
        return [{"p": p, "s": s} for p, s, *_ in cases]

    monkeypatch.setattr(bench, "count_part", count_part)
    cases = [(p, s, 4, 0.8, (4 * p + s) * 50e6) for p, s in bench.legal_pairs()]
    results = bench.count_run("target", cases, 1.8)
    assert sorted(calls) == [("target_1", 3, pytest.approx(1 / (25 * 1.2e9))),
                             ("target_2", 4, pytest.approx(1 / (25 * 1.2e9))),
                             ("target_3", 4, pytest.approx(1 / (25 * 1.2e9)))]
    assert [(result["p"], result["s"]) for result in results] == bench.legal_pairs()


def test_a_failed_part_fails_the_count(monkeypatch):
    split_stand_in(monkeypatch)
    cases = [(p, s, 15, 0.8, 470e6) for p, s in bench.legal_pairs()]
    with pytest.raises(bench.MeasurementError):
        bench.count_run("broken", cases, 1.8)


class Stepped(Exception):
    pass


@pytest.mark.parametrize("fastest_hz, step_s", [(277e6, 36e-12), (1.2e9, 1 / (25 * 1.2e9)),
                                                (3.0e9, 1 / (25 * 3.0e9))])
def test_count_step_is_bounded_at_slow_clocks(monkeypatch, fastest_hz, step_s):
    seen = {}

    def simulate(title, segments, vdd, max_step, stop, name, sine=None):
        seen["step"] = max_step
        raise Stepped

    monkeypatch.setattr(bench, "simulate", simulate)
    cases = [(4, 0, 15, 0.8, 0.5 * fastest_hz), (5, 4, 15, 0.8, fastest_hz)]
    with pytest.raises(Stepped):
        bench.count_run("slowest", cases, 1.8)
    assert seen["step"] == pytest.approx(step_s, rel=1e-9)


def test_each_run_writes_its_own_waveform():
    segments, _ = bench.schedule([(4, 0, 15, 0.8, 0.5e9)])
    text = bench.deck("t", segments, 1.8, 36e-12, 1e-7, wave="slowest.txt")
    assert "wrdata slowest.txt v(clk_div) v(fb)" in text
    assert "wave.txt" not in text


def test_tuning_windows_open_after_the_ring_settles():
    plan = [(6, 0.7, 5e-9), (6, 0.8, 5e-9), (6, 0.9, 5e-9)]
    _, windows, stop = bench.rate_schedule(plan, bench.TUNE_START_S)
    assert windows[0] == pytest.approx((46e-9, 51e-9))
    assert windows[1] == pytest.approx((54e-9, 59e-9))
    assert stop == pytest.approx(windows[-1][1])
    _, windows, _ = bench.rate_schedule(plan, bench.START_S)
    assert windows[0][0] == pytest.approx(40e-9)


# ------------------------------------------------------------------ count limit
def chirp_edges(rates, n, lag=0.1e-9):
    """Clock edges at each rate for n cycles in turn, and an fb edge every n cycles."""
    clock, time = [], 0.0
    for rate in rates:
        for _ in range(n):
            clock.append(time)
            time += 1 / rate
    clock.append(time)
    clock = np.array(clock)
    return clock, clock[::n][:-1] + lag


def test_period_rates_follow_the_clock():
    clock, fb = chirp_edges([1e9, 1.1e9, 1.2e9], 16)
    periods = bench.period_rates(clock, fb, 0, clock[-2], 16)
    assert [cycles for _, cycles in periods] == [16, 16]
    assert periods[0][0] == pytest.approx(1.0e9, rel=1e-3)
    assert periods[1][0] == pytest.approx(1.1e9, rel=1e-3)


def test_a_stalled_divider_adds_a_wrong_period():
    clock, fb = chirp_edges([1e9, 1.1e9, 1.2e9, 1.3e9], 16)
    periods = bench.period_rates(clock, fb[:2], 0, clock[-2], 16)
    assert [cycles for _, cycles in periods] == [16, 46]
    assert bench.count_limit(periods, 16)[0] == pytest.approx(1.0e9, rel=1e-3)


def test_period_rates_need_fb_and_clock():
    clock, fb = chirp_edges([1e9, 2e9], 16)
    with pytest.raises(bench.MeasurementError):
        bench.period_rates(clock, fb[:1], 0, clock[-2], 16)
    with pytest.raises(bench.MeasurementError):
        bench.period_rates(clock[::-1], fb, 0, clock[-2], 16)
    with pytest.raises(bench.MeasurementError):
        bench.period_rates(clock[:5], fb, 0, clock[-2], 16)


def test_source_edges_follow_each_piece():
    edges = bench.source_edges([(0.0, 2e-9, 1e9), (2e-9, 3e-9, 2e9)])
    assert edges == pytest.approx([0.0, 1e-9, 2e-9, 2.5e-9, 3e-9])


def test_count_limit_stops_at_the_first_wrong_period():
    periods = [(5.0e9, 24), (5.2e9, 24), (5.4e9, 24), (5.6e9, 25), (5.8e9, 24)]
    assert bench.count_limit(periods, 24) == (5.4e9, 5.6e9)


def test_count_limit_without_a_miss_is_a_lower_bound():
    assert bench.count_limit([(4.0e9, 16), (4.4e9, 16)], 16) == (4.4e9, None)


def test_count_limit_catches_a_short_period():
    assert bench.count_limit([(4.0e9, 16), (4.4e9, 15)], 16) == (4.0e9, 4.4e9)


@pytest.mark.parametrize("periods", [[], [(5e9, 25), (5.2e9, 24)], [(np.nan, 24)], [(-1e9, 24)]])
def test_count_limit_rejects_a_useless_sweep(periods):
    with pytest.raises(bench.MeasurementError):
        bench.count_limit(periods, 24)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_limit_in_both_orders(order):
    limits = [(5.6e9, 5.7e9), (5.3e9, 5.5e9), (6.0e9, None)][::order]
    assert bench.lowest_limit(limits) == (5.3e9, 5.5e9)
    with pytest.raises(bench.MeasurementError):
        bench.lowest_limit([])


def test_margin():
    assert bench.margin_pct(5.5e9, 5.0e9) == pytest.approx(10.0)
    assert bench.margin_pct(4.5e9, 5.0e9) == pytest.approx(-10.0)
    with pytest.raises(bench.MeasurementError):
        bench.margin_pct(5.5e9, 0.0)
    with pytest.raises(bench.MeasurementError):
        bench.margin_pct(np.nan, 5.0e9)


def test_ring_levels():
    phase = np.linspace(0, 4 * np.pi, 400)
    middle, amplitude = bench.ring_levels(1.2 + 0.35 * np.sin(phase), 1.2 - 0.35 * np.sin(phase))
    assert middle == pytest.approx(1.2, abs=1e-3)
    assert amplitude == pytest.approx(0.35, abs=1e-3)
    with pytest.raises(bench.MeasurementError):
        bench.ring_levels(np.full(10, 1.2), np.full(10, 1.2))
    with pytest.raises(bench.MeasurementError):
        bench.ring_levels(np.array([1.0, np.nan]), np.array([1.0, 1.2]))


def test_chirp_rises_to_its_top_for_each_pair():
    pieces, segments, windows = bench.chirp_schedule([(4, 0), (5, 4)], 5e9, 1.05, 1.5)
    assert all(a[1] == pytest.approx(b[0]) for a, b in zip(pieces[:-1], pieces[1:]))
    assert max(hz for _, _, hz in pieces) == pytest.approx(5e9 * 1.05 ** 8)
    assert max(hz for _, _, hz in pieces) <= 1.5 * 5e9
    for segment, (start, stop) in zip(segments, windows):
        assert segment["reset"] < segment["release"] == start < stop
    assert windows[0][1] <= segments[1]["reset"]


def test_sweep_starts_after_its_lead():
    pieces, segments, windows = bench.chirp_schedule([(4, 0)], 3e9)
    assert pieces[0] == (0.0, bench.SWEEP_START_S, 3e9)
    assert segments[0]["reset"] == bench.SWEEP_START_S
    assert (segments[0]["release"] - segments[0]["reset"]) * 3e9 == pytest.approx(bench.RESET_CYCLES)
    assert (pieces[-1][1] - pieces[-1][0]) * 3e9 == pytest.approx(bench.TAIL_CYCLES)


def test_phase_source_accumulates_cycles():
    text = bench.phase_source([(0.0, 1e-9, 1e9), (1e-9, 2e-9, 2e9)])
    numbers = [float(x) for x in text[4:-1].replace("\n+", " ").split()]
    assert numbers == pytest.approx([0.0, 0.0, 1e-9, 1.0, 2e-9, 3.0])
    with pytest.raises(bench.MeasurementError):
        bench.phase_source([(0.0, 1e-9, 1e9), (1.5e-9, 2e-9, 2e9)])


# ------------------------------------------------------------------ whole bench on stand-in runs
def stand_in_bench(monkeypatch):
    """The bench's runs replaced by stand-ins that count at the expected rate,
    and the cases of each count run by label."""
    seen = {}
    monkeypatch.setattr(bench.kit, "corner", lambda: ("tt", 1.8, 27.0))
    monkeypatch.setattr(bench.kit, "hold_voltage", lambda name, vdd: 0.8)
    monkeypatch.setattr(bench.pfdcp, "pump_currents", lambda vdd, bench, step: (None, None, None))
    monkeypatch.setattr(bench.pfdcp, "control_window", lambda sweep, source, sink: (0.3, 1.4, None))
    monkeypatch.setattr(bench, "scan", lambda vdd, hold, fast_end=None: (300e6, 1.6e9, 3.0e9))
    curve = [(0.64, 1.3e9), (0.72, 1.15e9), (0.8, 1.0e9), (0.88, 0.85e9), (0.96, 0.7e9)]
    monkeypatch.setattr(bench, "tune", lambda vdd, hold, slowest, fastest: (7, curve, np.array([60e-12])))

    def count_run(label, cases, vdd):
        seen[label] = cases
        return [{"p": p, "s": s, "n": 4 * p + s, "counts": [4 * p + s] * 2, "runts": 0, "hz": hz,
                 "miss": False, "ring": (1.2, 0.3), "clock_rises": np.array([50e-12]),
                 "prescaler_w": 1e-4, "counters_w": 1e-4} for p, s, _, _, hz in cases]

    monkeypatch.setattr(bench, "count_run", count_run)
    monkeypatch.setattr(bench, "chirp_run", lambda label, pairs, start_hz, levels, vdd:
                        ({pair: (1.3 * start_hz, None) for pair in pairs}, np.array([50e-12])))
    return seen


@pytest.mark.parametrize("mode", ["all", "target"])
def test_target_counts_run_in_the_tuned_band(monkeypatch, capsys, mode):
    seen = stand_in_bench(monkeypatch)
    assert bench.main(mode) == 0
    assert {case[2] for case in seen["target"]} == {7}
    assert "count_errors = 0" in capsys.readouterr().out


def test_limits_count_both_extreme_bands_and_the_window(monkeypatch):
    seen = stand_in_bench(monkeypatch)
    assert bench.main("limits") == 0
    assert {case[2] for case in seen["slowest"]} == {bench.SLOWEST_BAND}
    assert {case[2] for case in seen["fastest"]} == {bench.FASTEST_BAND}
    assert {case[3] for case in seen["window"]} == {0.3}
    assert "target" not in seen
