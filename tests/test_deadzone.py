# ==============================================================================
# test_deadzone.py   Tests of the dead-zone deck's measures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import deadzone  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "dead_zone"


# ------------------------------------------------------------------ pulse shape
def area(points):
    time = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    return float(np.sum(0.5 * (volts[1:] + volts[:-1]) * np.diff(time)))


@pytest.mark.parametrize("width_ps", [10, 40, 75, 200])
def test_pulse_area_is_vdd_times_width(width_ps):
    points = deadzone.pulse_points(1.8, 5e-9, width_ps * 1e-12, 75e-12)
    assert area(points) == pytest.approx(1.8 * width_ps * 1e-12, rel=1e-9)


def test_narrow_pulse_is_a_runt_and_wide_one_full_swing():
    runt = deadzone.pulse_points(1.8, 5e-9, 15e-12, 75e-12)
    full = deadzone.pulse_points(1.8, 5e-9, 150e-12, 75e-12)
    assert max(v for _, v in runt) == pytest.approx(0.36)
    assert max(v for _, v in full) == pytest.approx(1.8)
    assert [t for t, _ in full] == sorted(t for t, _ in full)


def test_pulse_train_refuses_overlap():
    with pytest.raises(deadzone.MeasurementError):
        deadzone.pulse_pwl(1.8, [(5e-9, 1e-9, 75e-12), (5.5e-9, 1e-9, 75e-12)], 10e-9)


# ------------------------------------------------------------------ window charges
def pulse_train(widths, leak=1e-9, current=20e-6):
    time = np.linspace(0, 100e-9, 200001)
    wave = np.full_like(time, leak)
    starts = []
    for k, width in enumerate(widths):
        start = 30e-9 + 20e-9 * k
        wave[(time >= start) & (time < start + width)] += current
        starts.append(start - 1e-9)
    return time, wave, starts


def test_window_charge_is_current_times_width_less_leakage():
    time, wave, starts = pulse_train([100e-12, 200e-12])
    charges, spread = deadzone.window_charges(time, wave, starts, 10e-9, [2e-9, 14e-9])
    assert charges == pytest.approx([2e-15, 4e-15], rel=0.01)
    assert spread == pytest.approx(0, abs=1e-20)


def test_window_charge_needs_two_empty_windows():
    time, wave, starts = pulse_train([100e-12])
    with pytest.raises(deadzone.MeasurementError):
        deadzone.window_charges(time, wave, starts, 10e-9, [2e-9])


# ------------------------------------------------------------------ dead zone
WIDTHS = [10, 50, 100, 150, 200]
CHARGES = [0.0, 0.0, 0.02, 0.06, 4.0]


def test_dead_zone_interpolates_the_crossing():
    width, bound = deadzone.dead_zone(WIDTHS, CHARGES, 0.04)
    assert width == pytest.approx(125)
    assert not bound


@pytest.mark.parametrize("order", [[4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_dead_zone_ignores_the_order(order):
    width, _ = deadzone.dead_zone([WIDTHS[k] for k in order], [CHARGES[k] for k in order], 0.04)
    assert width == pytest.approx(125)


def test_dead_zone_takes_the_last_miss():
    # a blip at 10 ps is followed by misses, so it does not end the dead zone
    width, _ = deadzone.dead_zone(WIDTHS, [0.05, 0.0, 0.02, 0.06, 4.0], 0.04)
    assert width == pytest.approx(125)


def test_dead_zone_counts_wrong_direction_as_a_miss():
    width, _ = deadzone.dead_zone(WIDTHS, [0.0, 0.0, -0.5, 0.06, 4.0], 0.04)
    assert width == pytest.approx(100 + 50 * 0.54 / 0.56)


def test_dead_zone_below_the_narrowest_width_is_a_bound():
    assert deadzone.dead_zone(WIDTHS, [0.1, 0.2, 1, 2, 4], 0.04) == (10, True)


@pytest.mark.parametrize("charges, level", [
    ([0.0, 0.0, 0.0, 0.0, 0.0], 0.04),
    ([0.0, 0.0, 0.1, 0.2, 0.01], 0.04),
    ([0.0, 0.0, 0.1, 0.2, 4.0], 0.0),
    ([0.0, 0.0, np.nan, 0.2, 4.0], 0.04),
    ([0.0, 0.0, 0.1, 4.0], 0.04),
])
def test_dead_zone_refuses_bad_input(charges, level):
    with pytest.raises(deadzone.MeasurementError):
        deadzone.dead_zone(WIDTHS, charges, level)


def test_dead_zone_refuses_a_repeated_width():
    with pytest.raises(deadzone.MeasurementError):
        deadzone.dead_zone([10, 50, 50, 200], [0, 0, 1, 4], 0.04)


# ------------------------------------------------------------------ ngspice output
def test_current_file_is_read():
    time, current = deadzone.read_current(CASES / "pulses.txt")
    assert time.size == 5
    assert current[2] == pytest.approx(-2.5e-5)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["missing.txt", "pulses_garbled.txt", "pulses_short.txt",
                                  "pulses_nan.txt", "pulses_empty.txt"])
def test_current_file_fault_fails(name):
    with pytest.raises(deadzone.MeasurementError):
        deadzone.read_current(CASES / name)


# ------------------------------------------------------------------ corner logs
def test_table_reads_every_corner():
    text = deadzone.table(CASES / "logs")
    assert "| 200 |" in text
    assert "Dead zone, kit edges" in text


def test_log_figures_are_read():
    figures = deadzone.read_figures(CASES / "logs" / "tt.log")
    curves = deadzone.curves(figures)
    widths, charges = curves[("up", "kit")]
    assert widths == deadzone.WIDTHS_PS
    assert charges[-1] > charges[0]


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "empty.log", "short.log",
                                  "one_channel.log"])
def test_log_fault_fails(name):
    with pytest.raises(deadzone.MeasurementError):
        deadzone.curves(deadzone.read_figures(CASES / "logs_bad" / name))
