# ==============================================================================
# test_bands.py   Tests of the band bench measures
# ==============================================================================
import pathlib
import sys
import threading

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bands as bench  # noqa: E402


def clock(period, high_fraction, cycles, points=50, vdd=1.8, edge=0.05, delay=0.0):
    """Trapezoid clock starting low, each rise centred edge / 2 after k * period + delay."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / (edge * period), 0, 1)
    fall = np.clip((phase - high_fraction * period) / (edge * period), 0, 1)
    return time, vdd * (rise - fall)


def growing_sine(hz, grow, stop, amplitude=0.6, points=40001):
    """Differential ring output whose envelope rises as 1 - exp(-t / grow)."""
    time = np.linspace(0, stop, points)
    envelope = amplitude * (1 - np.exp(-time / grow))
    return time, envelope * np.sin(2 * np.pi * hz * time)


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
    volts = 0.8 * np.sin(2 * np.pi * 1.37e9 * time + 0.3)
    assert bench.frequency(time, volts, 0.0, 1e-9, 19e-9) == pytest.approx(1.37e9, rel=1e-4)


def test_frequency_uses_only_the_window():
    # 400 MHz for the first 20 ns, then 1 GHz
    first, first_volts = clock(2.5e-9, 0.5, 8)
    second, second_volts = clock(1e-9, 0.5, 20)
    time = np.concatenate((first, first[-1] + second[1:]))
    volts = np.concatenate((first_volts, second_volts[1:]))
    assert bench.frequency(time, volts, 0.9, 0.0, 19.9e-9, min_cycles=5) == pytest.approx(400e6)
    assert bench.frequency(time, volts, 0.9, 21e-9, time[-1]) == pytest.approx(1e9)


def test_frequency_needs_enough_cycles():
    time, volts = clock(1e-9, 0.5, 8)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, volts, 0.9, 5e-9, time[-1])


def test_frequency_of_a_stopped_ring_raises():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, np.full_like(time, 1.8), 0.9, 0.0, 20e-9)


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
])
def test_garbled_waveform_raises(time, volts):
    with pytest.raises(bench.MeasurementError):
        bench.frequency(time, volts, 0.9, 0.0, 1.0, min_cycles=1)
    with pytest.raises(bench.MeasurementError):
        bench.swing_edges(time, volts, 0.2, 1.6)


# ------------------------------------------------------------------ full-swing edges
def test_swing_edges_skip_runts():
    time = np.arange(9.0)
    volts = np.array([0.0, 1.8, 1.0, 1.8, 0.0, 1.8, 0.5, 1.8, 0.0])
    # The dips to 1.0 and 0.5 V do not reach 0.2 V, so their rises are runts.
    assert bench.swing_edges(time, volts, 0.2, 1.6) == pytest.approx([0.0 + 1.6 / 1.8, 4 + 1.6 / 1.8])


def test_swing_edges_refuse_swapped_thresholds():
    time, volts = clock(1e-9, 0.5, 10)
    with pytest.raises(bench.MeasurementError):
        bench.swing_edges(time, volts, 1.6, 0.2)


# ------------------------------------------------------------------ drift
def test_drift_of_a_lengthening_period():
    edges = np.cumsum([0.0, 1.00, 1.00, 1.02, 1.02])
    assert bench.drift(edges) == pytest.approx(0.02)


def test_drift_sign_follows_the_period():
    shortening = np.cumsum([0.0, 1.02, 1.02, 1.00, 1.00])
    assert bench.drift(shortening) == pytest.approx(1.00 / 1.02 - 1)


def test_drift_of_three_cycles_compares_the_first_and_last():
    assert bench.drift([0.0, 1.0, 2.5, 3.5]) == pytest.approx(0.0)
    assert bench.drift([0.0, 1.0, 2.0, 3.1]) == pytest.approx(0.1)


def test_drift_of_a_steady_clock_is_zero():
    assert bench.drift(np.arange(9) * 0.7e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edges", [[0.0, 1.0, 2.0], [0.0, 1.0, 1.0, 2.0, 3.0],
                                   [0.0, 1.0, np.nan, 3.0, 4.0]])
def test_drift_refuses_short_or_garbled_edges(edges):
    with pytest.raises(bench.MeasurementError):
        bench.drift(edges)


# ------------------------------------------------------------------ start time
def test_start_time_of_a_growing_ring():
    # 1 GHz, envelope time constant 2 ns, en at 0.5 ns, 0.8 of a 0.6 V amplitude.
    # The envelope passes 0.48 V at 3.22 ns, so the first full swing dips at
    # 3.75 ns, and the fifth rises through 0.48 V at 8.151 ns.
    time, diff = growing_sine(1e9, 2e-9, 40e-9)
    assert bench.start_time(time, diff, 0.5e-9, 0.6) == pytest.approx(7.651e-9, abs=0.02e-9)


def test_start_time_counts_from_en():
    time, diff = growing_sine(1e9, 2e-9, 40e-9)
    early = bench.start_time(time, diff, 0.2e-9, 0.6)
    late = bench.start_time(time, diff, 1.2e-9, 0.6)
    assert early - late == pytest.approx(1e-9, abs=1e-12)


def test_start_time_of_a_slower_start_is_longer():
    time, fast = growing_sine(1e9, 1e-9, 40e-9)
    _, slow = growing_sine(1e9, 4e-9, 40e-9)
    assert bench.start_time(time, slow, 0.0, 0.6) > bench.start_time(time, fast, 0.0, 0.6) + 4e-9


def test_start_time_of_a_ring_that_stays_at_its_operating_point_raises():
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(bench.MeasurementError):
        bench.start_time(time, 1e-4 * np.sin(2 * np.pi * 1e9 * time), 0.2e-9, 1e-4)


def test_start_time_needs_five_full_cycles():
    time, diff = growing_sine(1e9, 2e-9, 8e-9)
    with pytest.raises(bench.MeasurementError):
        bench.start_time(time, diff, 0.5e-9, 0.6)


# ------------------------------------------------------------------ Kvco
def test_kvco_of_a_known_step():
    # 1000 MHz at 0.8 V and 970 MHz at 0.815 V: 2 GHz/V
    assert bench.kvco((0.800, 1000e6), (0.815, 970e6)) == pytest.approx(2e9)
    assert bench.kvco((0.815, 970e6), (0.800, 1000e6)) == pytest.approx(2e9)


def test_kvco_of_a_frequency_rising_with_vctrl_raises():
    with pytest.raises(bench.MeasurementError):
        bench.kvco((0.800, 970e6), (0.815, 1000e6))


@pytest.mark.parametrize("step", [0.0003, 0.005, 0.03])
def test_kvco_refuses_a_step_outside_10_to_20_mv(step):
    with pytest.raises(bench.MeasurementError):
        bench.kvco((0.8, 1000e6), (0.8 + step, 1000e6 - 2e9 * step))


# ------------------------------------------------------------------ steps and overlap
def test_band_steps_are_shares_of_the_faster_band():
    assert bench.band_steps([1000e6, 900e6, 855e6]) == pytest.approx([0.10, 0.05])


@pytest.mark.parametrize("mids", [[900e6, 1000e6], [1000e6, 1000e6], [1000e6], [1e9, -1.0]])
def test_band_steps_refuse_bands_out_of_order(mids):
    with pytest.raises(bench.MeasurementError):
        bench.band_steps(mids)


def test_band_overlap_as_share_of_step():
    # step 100 MHz, shared range 900 to 1100 MHz
    fast = (900e6, 1050e6, 1300e6)
    slow = (700e6, 950e6, 1100e6)
    assert bench.band_overlaps([fast, slow]) == pytest.approx([200.0])


def test_band_overlap_finds_the_worst_pair_in_either_order():
    narrow_last = [(900e6, 1050e6, 1300e6), (900e6, 950e6, 1000e6), (800e6, 850e6, 930e6)]
    narrow_first = [(970e6, 1050e6, 1100e6), (900e6, 950e6, 1000e6), (700e6, 850e6, 950e6)]
    assert bench.band_overlaps(narrow_last) == pytest.approx([100.0, 30.0])
    assert bench.band_overlaps(narrow_first) == pytest.approx([30.0, 50.0])


def test_band_overlap_of_a_gap_is_negative():
    assert bench.band_overlaps([(1100e6, 1200e6, 1300e6), (800e6, 900e6, 1000e6)])[0] < 0


def test_band_overlap_of_bands_out_of_order_raises():
    with pytest.raises(bench.MeasurementError):
        bench.band_overlaps([(800e6, 900e6, 1000e6), (900e6, 1050e6, 1300e6)])


# ------------------------------------------------------------------ hold coverage
def test_hold_margins_of_known_bands():
    high, low = bench.hold_margins(1320e6, 720e6)
    assert high == pytest.approx(10.0)
    assert low == pytest.approx(10.0)
    high, low = bench.hold_margins(1176e6, 600e6)
    assert high == pytest.approx(-2.0)
    assert low == pytest.approx(25.0)


@pytest.mark.parametrize("fastest, slowest, worst", [(1260e6, 640e6, 5.0), (1500e6, 780e6, 2.5)])
def test_hold_coverage_is_the_smaller_margin_at_either_end(fastest, slowest, worst):
    assert min(bench.hold_margins(fastest, slowest)) == pytest.approx(worst)


@pytest.mark.parametrize("fastest, slowest", [(600e6, 1300e6), (1e9, 1e9), (np.nan, 600e6),
                                              (1300e6, -1.0), (1300e6, 0.0)])
def test_hold_margins_refuse_swapped_or_garbled_bands(fastest, slowest):
    with pytest.raises(bench.MeasurementError):
        bench.hold_margins(fastest, slowest)


# ------------------------------------------------------------------ longest start
@pytest.mark.parametrize("order", [1, -1])
def test_longest_start_over_every_band_and_run(order):
    starts = {0: {"main": 30e-9, "fast": 41e-9, "slow": 35e-9, "top": 38e-9},
              15: {"main": 33e-9, "fast": 29e-9, "slow": 47e-9, "top": 44e-9}}
    starts = dict(list(starts.items())[::order])
    assert bench.longest_start(starts) == (pytest.approx(47e-9), [])


def test_ring_stopped_from_en_leaves_no_longest_start():
    starts = {3: {"main": 30e-9, "fast": 41e-9, "slow": 35e-9, "top": None}}
    assert bench.longest_start(starts) == (None, ["band03_top"])


@pytest.mark.parametrize("starts", [{}, {0: {}}, {0: {"main": -1e-9}}, {0: {"main": np.nan}}])
def test_longest_start_refuses_garbled_starts(starts):
    with pytest.raises(bench.MeasurementError):
        bench.longest_start(starts)


# ------------------------------------------------------------------ runs
def test_kvco_steps_go_down_up_and_down():
    runs = bench.run_voltages(0.80, 0.25, 1.55, 0.90)
    half = bench.KVCO_STEP / 2
    assert runs["main"][0] == pytest.approx(0.80)
    assert runs["main"][1:4] == pytest.approx([0.90 - half, 0.90 + half, 0.90 - half])
    assert runs["main"][4:] == pytest.approx([0.80 - half, 0.80 + half, 0.80 - half])
    assert runs["fast"] == pytest.approx([0.25])
    assert runs["slow"] == pytest.approx([1.225, 1.55])
    assert runs["top"] == pytest.approx([1.55])


def test_curve_cancels_a_linear_drift():
    # A drift of 1 MHz a plateau adds equally to the mean of the outer plateaus
    # and to the middle one, so the step between them is kept.
    runs = {"main": [0.80, 0.79, 0.81, 0.79]}
    found = {"main": [1000e6, 1010e6 + 1e6, 990e6 + 2e6, 1010e6 + 3e6]}
    points = bench.curve(runs, found)
    assert points[0.79] - points[0.81] == pytest.approx(20e6)


def test_curve_keeps_a_stopped_visit():
    runs = {"slow": [1.2, 1.5], "main": [1.5]}
    found = {"slow": [300e6, bench.STOPPED], "main": [100e6]}
    assert bench.curve(runs, found)[1.5] == bench.STOPPED


def test_plan_places_plateaus_end_to_end():
    guesses = [bench.sizing(1e9), bench.sizing(0.9e9), None]
    plateaus = bench.plan([0.8, 0.9, 1.5], guesses, [1.0] * 3, [1.0] * 3)
    for (_, start, settled, stop), (_, after, _, _) in zip(plateaus[:-1], plateaus[1:]):
        assert start < settled < stop == pytest.approx(after)
    assert plateaus[0][2] > bench.START_S
    last = plateaus[-1]
    assert last[3] - last[2] == pytest.approx(bench.STOPPED_S)


# ------------------------------------------------------------------ late start
def test_growing_ring_is_late():
    time, diff = growing_sine(1e9, grow=-5e-9, stop=20e-9)
    assert bench.growing(time, 1e-4 * diff, 2e-9, 14e-9)


def test_decaying_ring_is_not_late():
    time, diff = growing_sine(1e9, grow=5e-9, stop=20e-9)
    decaying = diff[::-1] * 1e-3
    assert not bench.growing(time, decaying, 2e-9, 14e-9)


def test_steady_ring_is_not_late():
    time, diff = growing_sine(1e9, grow=0.1e-9, stop=20e-9)
    assert not bench.growing(time, diff, 5e-9, 20e-9)


def test_growth_below_the_floor_is_not_late():
    time, diff = growing_sine(1e9, grow=-5e-9, stop=20e-9)
    assert not bench.growing(time, 1e-9 * diff, 2e-9, 14e-9)


@pytest.mark.parametrize("start, stop", [(15e-9, 25e-9), (10e-9, 5e-9), (np.nan, 5e-9)])
def test_growth_window_outside_record_raises(start, stop):
    time, diff = growing_sine(1e9, grow=1e-9, stop=20e-9)
    with pytest.raises(bench.MeasurementError):
        bench.growing(time, diff, start, stop)


# ------------------------------------------------------------------ run sizing
def ring_run(speeds, amplitude=0.3, vdd=1.71, en_time=0.5e-9, grow=0.4e-9, late=None):
    """Stand-in for simulate(): the ring runs at speeds[vctrl] on each plateau, 0 for stopped.

    With late set, the swing grows from noise and reaches half its amplitude
    late after en."""
    def simulate(name, band, plateaus, step, vdd_, header):
        time = np.arange(0.0, plateaus[-1][3] + bench.EDGE_S, step)
        hz = np.zeros_like(time)
        for vctrl, start, _, stop in plateaus:
            hz[(time >= start) & (time < stop)] = speeds[vctrl]
        hz[time >= plateaus[-1][3]] = speeds[plateaus[-1][0]]
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hz[:-1] * np.diff(time))))
        if late is None:
            growth = 1 - np.exp(-np.clip(time - en_time, 0, None) / grow)
        else:
            growth = 1 / (1 + np.exp(-(time - en_time - late) / grow))
        envelope = np.where(hz > 0, amplitude * growth, 0.0)
        diff = envelope * np.sin(phase)
        waves = {"v(ring_p)": 0.9 + diff / 2, "v(ring_n)": 0.9 - diff / 2,
                 "v(clk_div)": np.where(diff > 0, vdd, 0.0),
                 "v(en)": vdd * np.clip((time - en_time) / 0.2e-9 + 0.5, 0, 1),
                 "v(vctrl)": np.interp(time, [p[1] for p in plateaus], [p[0] for p in plateaus])}
        return time, waves
    return simulate


def slow_run(stoppable={0, 1}):
    return bench.measure_run("band00_slow", 0, [1.12, 1.40], [None, None],
                             [bench.DRIFT_LIMIT] * 2, stoppable, bench.START_S, 1.71,
                             "header.spice")


def test_run_expected_stopped_throughout_is_sized_from_the_floor(monkeypatch):
    # At a low hold voltage both slow plateaus extrapolate to a stopped ring,
    # while the ring still runs at the lower one.
    monkeypatch.setattr(bench, "simulate", ring_run({1.12: 600e6, 1.40: 0.0}))
    points, start, misses = slow_run()
    assert points[0] == pytest.approx(600e6, rel=1e-3)
    assert points[1] == bench.STOPPED
    assert 0 < start < 10e-9 and misses == []


def test_ring_stopped_from_en_where_allowed_has_no_start(monkeypatch):
    monkeypatch.setattr(bench, "simulate", ring_run({1.12: 0.0, 1.40: 0.0}))
    points, start, misses = slow_run()
    assert points == [bench.STOPPED, bench.STOPPED]
    assert start is None and misses == []


def test_ring_stopped_from_en_where_it_must_run_raises(monkeypatch):
    monkeypatch.setattr(bench, "simulate", ring_run({1.12: 0.0, 1.40: 0.0}))
    for stoppable in (set(), {1}):
        with pytest.raises(bench.MeasurementError, match="stopped at 1.120 V"):
            slow_run(stoppable)


def test_late_start_is_not_read_as_stopped(monkeypatch):
    monkeypatch.setattr(bench, "simulate", ring_run({1.12: 600e6, 1.40: 0.0}, grow=1.5e-9,
                                                    late=25e-9))
    with pytest.raises(bench.MeasurementError, match="after 3 runs"):
        slow_run()


def test_ring_below_the_floor_where_it_must_run_is_measured(monkeypatch):
    monkeypatch.setattr(bench, "simulate", ring_run({0.84: 130e6}))
    points, start, _ = bench.measure_run("band15_main", 15, [0.84], [bench.sizing(180e6)],
                                         [bench.DRIFT_LIMIT], set(), bench.START_S, 1.71,
                                         "header.spice")
    assert points == [pytest.approx(130e6, rel=1e-3)] and start > 0


def test_ring_below_the_floor_where_it_may_stop_is_slow(monkeypatch):
    monkeypatch.setattr(bench, "simulate", ring_run({0.84: 130e6}))
    points, _, _ = bench.measure_run("band15_slow", 15, [0.84], [bench.sizing(180e6)],
                                     [bench.DRIFT_LIMIT], {0}, bench.START_S, 1.71,
                                     "header.spice")
    assert points == [bench.SLOW]


def test_deck_runs_the_ring_fixture_in_its_band():
    plateaus = bench.plan([0.8], [(1e9, 1.1e9)], [1.0], [1.0])
    deck = bench.deck(3, plateaus, 1e-11, 1.8, "band03_main", "header.spice")
    assert bench.kit.ring_fixture(1.8, 3) in deck
    assert "wrdata band03_main.txt v(ring_p) v(ring_n) v(clk_div) v(en) v(vctrl)" in deck


# ------------------------------------------------------------------ runs of a band
RUNS = bench.run_voltages(0.80, 0.30, 1.44, 0.87)


def fake_run(calls, barrier=None):
    """Stand-in for measure_run that records each call and gives each label its own figures."""
    lock = threading.Lock()

    def measure_run(name, band, voltages, guesses, limits, stoppable, start_wait, vdd, header):
        with lock:
            calls.append(("start", name, guesses))
        if barrier is not None:
            barrier.wait()
        label = name.split("_")[1]
        offset = list(RUNS).index(label)
        with lock:
            calls.append(("end", name, None))
        return ([1e9 * (1 + offset)] * len(voltages), 1e-9 * (1 + offset),
                [f"{name} miss"])
    return measure_run


def test_first_band_guesses_its_other_runs_from_its_main_run(monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "measure_run", fake_run(calls))
    found, starts, misses = bench.measure_band(0, RUNS, [], 0.80, 1.8, "header.spice")
    order = [(kind, name) for kind, name, _ in calls]
    assert order[:2] == [("start", "band00_main"), ("end", "band00_main")]
    fast = [guesses for kind, name, guesses in calls if name == "band00_fast" and kind == "start"][0]
    assert fast == [bench.first_guess(RUNS["fast"][0], 0.80, found["main"])]
    assert list(found) == list(RUNS) and list(starts) == list(RUNS)
    assert misses == [f"band00_{label} miss" for label in RUNS]


def test_later_bands_run_every_run_at_once_and_keep_their_order(monkeypatch):
    calls = []
    barrier = threading.Barrier(len(RUNS), timeout=10)
    monkeypatch.setattr(bench, "measure_run", fake_run(calls, barrier))
    history = [({label: [1.1e9] * len(volts) for label, volts in RUNS.items()},
                {label: 5e-9 for label in RUNS})]
    found, starts, misses = bench.measure_band(1, RUNS, history, 0.80, 1.8, "header.spice")
    assert [kind for kind, _, _ in calls[:len(RUNS)]] == ["start"] * len(RUNS)
    assert found == {label: [1e9 * (1 + k)] * len(RUNS[label]) for k, label in enumerate(RUNS)}
    assert starts == {label: 1e-9 * (1 + k) for k, label in enumerate(RUNS)}
    assert misses == [f"band01_{label} miss" for label in RUNS]


def test_a_failed_run_of_a_band_fails_the_band(monkeypatch):
    def measure_run(name, *arguments):
        if name.endswith("_slow"):
            raise bench.MeasurementError(f"{name}: ring stopped")
        return [1e9], 1e-9, []
    monkeypatch.setattr(bench, "measure_run", measure_run)
    history = [({label: [1.1e9] * len(volts) for label, volts in RUNS.items()},
                {label: 5e-9 for label in RUNS})]
    with pytest.raises(bench.MeasurementError, match="band01_slow"):
        bench.measure_band(1, RUNS, history, 0.80, 1.8, "header.spice")


# ------------------------------------------------------------------ next band
def test_next_guess_takes_the_larger_of_the_last_two_steps():
    # Steps of 14 % and then 7 %: the next step may be 14 % again.
    low, high = bench.next_guess([1000e6, 860e6, 800e6])
    assert low == pytest.approx(bench.GUESS_LOW_SHARE * 800e6 * 0.86)
    assert high == pytest.approx(800e6)
    low, high = bench.next_guess([1000e6, 900e6, 800e6])
    assert low == pytest.approx(bench.GUESS_LOW_SHARE * 800e6 * 8 / 9)


def test_next_guess_holds_a_band_of_the_larger_step():
    # Every band of the series ran 14 % below the one before it, after 7 %.
    series = [1000e6]
    for step in [0.07, 0.14] * 4:
        series.append(series[-1] * (1 - step))
    for index in range(1, len(series)):
        low, high = bench.next_guess(series[:index])
        assert low < series[index] < high


def test_next_guess_of_the_second_and_third_bands_uses_the_default_step():
    low, high = bench.next_guess([1000e6])
    assert low == pytest.approx(bench.GUESS_LOW_SHARE * bench.GUESS_NEXT_BAND * 1000e6)
    assert high == pytest.approx(1000e6)
    low, _ = bench.next_guess([1000e6, 950e6])
    assert low == pytest.approx(bench.GUESS_LOW_SHARE * bench.GUESS_NEXT_BAND * 950e6)


def test_next_guess_after_a_stopped_or_slow_band():
    assert bench.next_guess([600e6, bench.STOPPED]) is None
    assert bench.next_guess([300e6, bench.SLOW]) == pytest.approx(bench.sizing(bench.FLOOR_HZ))


@pytest.mark.parametrize("faster", [[], [np.nan], [1e9, -3.0]])
def test_next_guess_refuses_garbled_bands(faster):
    with pytest.raises(bench.MeasurementError):
        bench.next_guess(faster)


def test_first_band_waits_longer_for_its_start(monkeypatch):
    waits = {}

    def measure_run(name, band, voltages, guesses, limits, stoppable, start_wait, vdd, header):
        waits[name] = start_wait
        return [1e9] * len(voltages), 5e-9, []
    monkeypatch.setattr(bench, "measure_run", measure_run)
    bench.measure_band(0, RUNS, [], 0.80, 1.8, "header.spice")
    assert set(waits.values()) == {bench.FIRST_START_S}
    history = [({label: [1.1e9] * len(volts) for label, volts in RUNS.items()},
                {label: 10e-9 for label in RUNS})]
    bench.measure_band(1, RUNS, history, 0.80, 1.8, "header.spice")
    assert waits["band01_main"] == pytest.approx(11.5e-9)
