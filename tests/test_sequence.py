# ==============================================================================
# test_sequence.py   Tests of the start-sequence measure
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import sequence  # noqa: E402

VDD      = 1.8
ENTRY    = 1.01e-6
END      = ENTRY + 2e-6
STEADY   = END - 0.25e-6
STEP     = 5e-12
STEADY_F = 2.0e9


def clock(start, switch, early_f, late_f=STEADY_F, stop=END):
    """Sine clock, low until start, that runs at early_f until the rise at
    or after switch and at late_f from there. Returns the record and the
    time of that rise."""
    t = np.arange(0, stop + STEP / 2, STEP)
    early_cycles = np.ceil((switch - start) * early_f - 0.25) + 0.25
    turn = start + early_cycles / early_f
    cycles = np.where(t < turn, (t - start) * early_f, early_cycles + (t - turn) * late_f)
    volts = np.where(t < start, 0.0, VDD / 2 * (1 - np.cos(2 * np.pi * cycles)))
    return t, volts, turn


def measure(t, volts, **options):
    options.setdefault("group", 1)
    return sequence.start_time(t, volts, VDD / 2, ENTRY, STEADY, **options)


# ------------------------------------------------------------------ known answers
def test_start_from_a_fast_ring():
    # 2.2 GHz is 10 % fast, so the first period at 2.0 GHz ends the start
    t, volts, turn = clock(ENTRY + 4e-9, ENTRY + 0.6e-6, 2.2e9)
    settle, rate, ring = measure(t, volts)
    assert settle == pytest.approx(turn + 1 / STEADY_F - ENTRY, abs=2e-12)
    assert rate == pytest.approx(STEADY_F, rel=1e-6)
    assert ring == pytest.approx(4e-9 + 0.25 / 2.2e9, abs=2e-12)


def test_start_from_a_slow_ring():
    t, volts, turn = clock(ENTRY + 4e-9, ENTRY + 0.3e-6, 1.8e9)
    settle, _, _ = measure(t, volts)
    assert settle == pytest.approx(turn + 1 / STEADY_F - ENTRY, abs=2e-12)


def test_start_tells_a_doubled_time():
    t, volts, _ = clock(ENTRY + 4e-9, ENTRY + 0.3e-6, 2.2e9)
    short, _, _ = measure(t, volts)
    t, volts, _ = clock(ENTRY + 4e-9, ENTRY + 0.6e-6, 2.2e9)
    long, _, _ = measure(t, volts)
    assert long - short == pytest.approx(0.3e-6, abs=1e-9)


def test_ring_start_is_the_rising_edge():
    # a falling edge would come half a period later
    t, volts, _ = clock(ENTRY + 10e-9, ENTRY + 0.3e-6, 1.0e9, late_f=1.0e9)
    _, _, ring = measure(t, volts)
    assert ring == pytest.approx(10e-9 + 0.25e-9, abs=2e-12)


def test_start_within_the_tolerance_is_immediate():
    # 0.5 % fast counts as within 1 %
    t, volts, _ = clock(ENTRY + 4e-9, ENTRY + 0.6e-6, STEADY_F * 1.005)
    settle, _, ring = measure(t, volts)
    assert settle == pytest.approx(ring + 1 / (STEADY_F * 1.005), abs=2e-12)


def test_edges_before_the_entry_are_ignored():
    t, volts, turn = clock(ENTRY - 20e-9, ENTRY + 0.6e-6, 2.2e9)
    settle, _, ring = measure(t, volts)
    assert 0 <= ring < 1 / 2.2e9
    assert settle == pytest.approx(turn + 1 / STEADY_F - ENTRY, abs=2e-12)


def test_start_of_a_group_ends_with_its_last_period():
    t, volts, turn = clock(ENTRY + 4e-9, ENTRY + 0.6e-6, 2.2e9)
    settle, _, _ = measure(t, volts, group=8)
    assert settle == pytest.approx(turn + 8 / STEADY_F - ENTRY, abs=2e-12)


def test_group_rate_passes_period_scatter():
    # periods alternately 2 % long and short: every single period is out,
    # while each group of eight runs at the steady rate
    periods = np.tile([1.02, 0.98], 2000) / STEADY_F
    rises = ENTRY + 4e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0, END + STEP / 2, STEP)
    cycles = np.interp(t, rises, np.arange(rises.size), left=-1.0)
    volts = np.where(t < rises[0], 0.0, VDD / 2 * (1 - np.cos(2 * np.pi * (cycles + 0.25))))
    settle, _, ring = measure(t, volts, group=8)
    assert settle < ring + 9 / STEADY_F
    with pytest.raises(sequence.MeasurementError):
        measure(t, volts, group=1)


# ------------------------------------------------------------------ worst case
@pytest.mark.parametrize("times", [{"low": 0.62e-6, "high": 0.91e-6},
                                   {"low": 0.91e-6, "high": 0.62e-6}])
def test_worst_case_in_either_order(times):
    name, value = sequence.worst_case(times)
    assert value == pytest.approx(0.91e-6)
    assert times[name] == value


@pytest.mark.parametrize("times", [{}, {"low": float("nan")}, {"low": -1e-9}, {"low": None}])
def test_worst_case_refuses_bad_figures(times):
    with pytest.raises(sequence.MeasurementError):
        sequence.worst_case(times)


# ------------------------------------------------------------------ failures
def test_no_clock_fails():
    t = np.arange(0, END, STEP)
    with pytest.raises(sequence.MeasurementError):
        measure(t, np.zeros_like(t))


def test_clock_that_stops_fails():
    t, volts, _ = clock(ENTRY + 4e-9, ENTRY + 0.3e-6, 2.2e9)
    volts[t > END - 0.1e-6] = 0.0
    with pytest.raises(sequence.MeasurementError):
        measure(t, volts)


def test_clock_that_never_settles_fails():
    t, volts, _ = clock(ENTRY + 4e-9, END - 2e-9, 2.2e9)
    with pytest.raises(sequence.MeasurementError):
        measure(t, volts)


def test_too_few_steady_periods_fail():
    t, volts, _ = clock(ENTRY + 4e-9, ENTRY + 0.3e-6, 40e6, late_f=40e6)
    with pytest.raises(sequence.MeasurementError):
        measure(t, volts)


@pytest.mark.parametrize("garble", ["nan", "short", "reversed", "entry", "steady"])
def test_garbled_record_fails(garble):
    t, volts, _ = clock(ENTRY + 4e-9, ENTRY + 0.3e-6, 2.2e9)
    entry, steady = ENTRY, STEADY
    if garble == "nan":
        volts[1000] = np.nan
    elif garble == "short":
        volts = volts[:-1]
    elif garble == "reversed":
        t = t[::-1]
    elif garble == "entry":
        entry = END + 1e-9
    else:
        steady = ENTRY - 1e-9
    with pytest.raises(sequence.MeasurementError):
        sequence.start_time(t, volts, VDD / 2, entry, steady)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(ValueError):
        sequence.phase.read_wrdata(tmp_path / "sequence_low.txt", ["xdut.clk_div", "xdut.vctrl"])


# ------------------------------------------------------------------ sequencer
def test_sequencer_times_come_from_the_logic():
    assert sequence.sequencer() == (50, 100, 5, 0)
