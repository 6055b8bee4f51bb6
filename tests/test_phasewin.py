# ==============================================================================
# test_phasewin.py   Tests of the phase window bench measures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import phasewin as bench  # noqa: E402
from waveform import MeasurementError  # noqa: E402

PERIOD = 20e-9
VDD = 1.8


def clock_and_flop(levels, period=PERIOD, points=400, delay=0.3e-9):
    """Square clock rising at k * period and a flop output that takes levels[k] after edge k."""
    cycles = len(levels)
    time = np.linspace(0, cycles * period, cycles * points + 1)
    clock = VDD * (np.mod(time, period) < period / 2)
    clock[0] = 0.0
    index = np.clip(np.floor((time - delay) / period).astype(int), -1, cycles - 1)
    q = np.where(index >= 0, VDD * np.asarray(levels, dtype=float)[np.maximum(index, 0)], 0.0)
    return time, clock, q


def result(sign, width, sets, release=None, seen=None):
    return {"sign": sign, "width_ns": width, "sets": sets,
            "seen": sets if seen is None else seen,
            "release": (1 if sets else 0) if release is None else release}


# ------------------------------------------------------------------ stimulus
def test_schedule_holds_every_width_of_both_signs():
    cycles, steps = bench.schedule()
    for sign in ("up", "dn"):
        widths = {width for name, width, _, _ in steps if name == sign}
        assert {0.4, 1.0, 2.0, 3.0, 4.0, 6.0, 10.0} <= widths
        assert {2.25, 2.5, 2.75} <= widths
    for name, width, first, last in steps:
        expected = width if name == "up" else -width
        assert cycles[first:last + 1] == [expected] * (last - first + 1)
        assert cycles[last + 1:last + 1 + bench.REST] == [bench.SHORT_NS] * bench.REST


def test_up_pulse_leads_and_both_end_together():
    up, dn = bench.pulse_times([3.0], 0.0)
    (up_start, up_end), (dn_start, dn_end) = up[0], dn[0]
    assert up_end - up_start == pytest.approx(3e-9)
    assert dn_end - dn_start == pytest.approx(bench.OVERLAP)
    assert up_end == pytest.approx(dn_end)
    assert up_start == pytest.approx(bench.DETECTOR_DELAY)


def test_dn_pulse_leads_and_ends_after_the_edge():
    up, dn = bench.pulse_times([-3.0], 0.0)
    (up_start, up_end), (dn_start, dn_end) = up[0], dn[0]
    assert dn_end - dn_start == pytest.approx(3e-9)
    assert up_end - up_start == pytest.approx(bench.OVERLAP)
    assert dn_start < up_start
    assert dn_end == pytest.approx(up_end)


# ------------------------------------------------------------------ captures
def test_captures_follow_the_flop():
    levels = [0, 1, 1, 0, 1, 0, 0, 0]
    time, clock, q = clock_and_flop(levels)
    edges, captured = bench.captures(time, clock, q, VDD)
    assert edges[1] == pytest.approx(PERIOD, abs=0.1e-9)
    assert list(captured) == [bool(v) for v in levels[:len(captured)]]


def test_captures_use_rising_not_falling_edges():
    levels = [0, 1, 0, 1, 0, 1, 0]
    time, clock, q = clock_and_flop(levels)
    edges, _ = bench.captures(time, clock, q, VDD)
    offset = np.mod(edges + PERIOD / 2, PERIOD) - PERIOD / 2
    assert np.allclose(offset, 0, atol=0.1e-9)


def test_captures_refuse_a_level_between_rails():
    time, clock, q = clock_and_flop([0, 1, 0, 1])
    with pytest.raises(MeasurementError):
        bench.captures(time, clock, 0.5 * q + 0.2 * VDD, VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_captures_refuse_garbled_input(garble):
    time, clock, q = clock_and_flop([0, 1, 0, 1])
    if garble == "nan":
        q[10] = np.nan
    elif garble == "short":
        q = q[:-5]
    else:
        clock = np.zeros_like(clock)
    with pytest.raises(MeasurementError):
        bench.captures(time, clock, q, VDD)


# ------------------------------------------------------------------ judging steps
EDGES = np.arange(12) * PERIOD


def test_step_sets_and_releases_after_one_edge():
    captured = np.zeros(12, bool)
    captured[3] = True
    out = bench.judge([("up", 3.0, 2, 2)], [2 * PERIOD + 3.2e-9], [2 * PERIOD], EDGES, captured)
    assert out[0]["sets"] and out[0]["release"] == 1


def test_release_counts_every_high_edge():
    captured = np.zeros(12, bool)
    captured[3:6] = True
    out = bench.judge([("dn", 6.0, 2, 2)], [2 * PERIOD + 0.6e-9], [2 * PERIOD - 5e-9], EDGES, captured)
    assert out[0]["release"] == 3


def test_flag_seen_only_before_the_pulse_ends_is_no_set():
    captured = np.zeros(12, bool)
    captured[2] = True
    out = bench.judge([("dn", 6.0, 2, 2)], [2 * PERIOD + 0.6e-9], [2 * PERIOD - 5e-9], EDGES, captured)
    assert out[0]["seen"] and not out[0]["sets"]


def test_release_stops_at_the_next_step():
    captured = np.ones(12, bool)
    steps = [("up", 4.0, 1, 1), ("up", 5.0, 6, 6)]
    out = bench.judge(steps, [PERIOD + 4e-9, 6 * PERIOD + 5e-9], [PERIOD, 6 * PERIOD], EDGES, captured)
    assert out[0]["release"] == 5


def test_judge_refuses_a_step_after_the_record():
    with pytest.raises(MeasurementError):
        bench.judge([("up", 3.0, 20, 20)], [20 * PERIOD + 3e-9], [20 * PERIOD], EDGES, np.zeros(12, bool))


def test_judge_refuses_unequal_inputs():
    with pytest.raises(MeasurementError):
        bench.judge([("up", 3.0, 1, 1)], [PERIOD + 3e-9], [PERIOD], EDGES, np.zeros(11, bool))


# ------------------------------------------------------------------ figures
@pytest.mark.parametrize("order", [("up", "dn"), ("dn", "up")])
def test_thresholds_of_unequal_signs_in_both_orders(order):
    low, high = order
    results = [result(low, w, w >= 2.5) for w in (1.0, 2.0, 2.5, 3.0, 4.0)]
    results += [result(high, w, w >= 3.5) for w in (1.0, 2.0, 3.0, 3.5, 4.0)]
    out = bench.figures(results)
    assert out[f"threshold_{low}_ns"] == 2.5
    assert out[f"threshold_{high}_ns"] == 3.5
    assert out["threshold_min_ns"] == 2.5
    assert out["threshold_max_ns"] == 3.5
    assert out["false_sets"] == 0 and out["missed_sets"] == 0


def test_short_pulse_that_sets_is_a_false_set():
    results = [result("up", 1.0, True), result("up", 3.0, True),
               result("dn", 0.4, False, seen=True), result("dn", 3.0, True)]
    out = bench.figures(results)
    assert out["false_sets"] == 2
    assert out["threshold_up_ns"] == 1.0


def test_wider_pulse_that_fails_to_set_is_a_miss():
    results = [result("up", 3.0, True), result("up", 4.0, False), result("up", 6.0, True),
               result("dn", 3.0, True)]
    assert bench.figures(results)["missed_sets"] == 1


def test_slowest_release_is_reported():
    results = [result("up", 3.0, True, 1), result("up", 4.0, True, 3),
               result("dn", 3.0, True, 2), result("dn", 4.0, True, 1)]
    assert bench.figures(results)["release_cycles"] == 3


def test_no_setting_step_is_an_error():
    with pytest.raises(MeasurementError):
        bench.figures([result("up", 3.0, True), result("dn", 3.0, False)])
    with pytest.raises(MeasurementError):
        bench.figures([])


# ------------------------------------------------------------------ release delay
@pytest.mark.parametrize("delays", [(0.9e-9, 0.6e-9), (0.6e-9, 0.9e-9)])
def test_release_delay_is_the_least_time_after_an_edge(delays):
    edges = np.arange(5) * PERIOD
    falls = np.array([PERIOD + delays[0], 3 * PERIOD + delays[1]])
    assert bench.release_delay(edges, falls) == pytest.approx(0.6e-9)


def test_release_delay_counts_from_the_edge_before_not_after():
    edges = np.arange(5) * PERIOD
    assert bench.release_delay(edges, [2 * PERIOD - 0.5e-9]) == pytest.approx(PERIOD - 0.5e-9)


def test_release_delay_refuses_a_flag_that_never_falls():
    with pytest.raises(MeasurementError):
        bench.release_delay(np.arange(5) * PERIOD, [])
