# ==============================================================================
# test_bias.py   Tests of the bias bench waveform measures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bias_bench as bench  # noqa: E402
from bias_bench import MeasurementError  # noqa: E402

# ------------------------------------------------------------------ test signals
FINAL = 20e-6
TAU   = 40e-9
START = 100e-9
STOP  = 2e-6


def axis():
    return np.linspace(0.0, STOP, 20001)


def rising(t, final=FINAL):
    """Zero until START, then a first-order rise to final."""
    return np.where(t < START, 0.0, final * (1 - np.exp(-(t - START) / TAU)))


def falling(t, initial=FINAL):
    return np.where(t < START, initial, initial * np.exp(-(t - START) / TAU))


# ------------------------------------------------------------------ settle_time
def test_settle_of_first_order_rise():
    t = axis()
    assert bench.settle_time(t, rising(t), START, STOP, FINAL) == pytest.approx(TAU * np.log(100), rel=0.01)


def test_settle_of_overshoot_from_above():
    t = axis()
    wave = np.where(t < START, 0.0, FINAL * (1 + 0.5 * np.exp(-(t - START) / TAU)))
    assert bench.settle_time(t, wave, START, STOP, FINAL) == pytest.approx(TAU * np.log(50), rel=0.01)


def test_settle_of_negative_current():
    t = axis()
    assert bench.settle_time(t, rising(t, -FINAL), START, STOP, -FINAL) == pytest.approx(
        TAU * np.log(100), rel=0.01)


def test_settle_counts_from_start():
    t = axis()
    late = bench.settle_time(t, rising(t), START - 50e-9, STOP, FINAL)
    assert late == pytest.approx(TAU * np.log(100) + 50e-9, rel=0.01)


def test_settle_ignores_samples_after_stop():
    t = axis()
    wave = rising(t)
    wave[t > 1.5e-6] = 0.0
    assert bench.settle_time(t, wave, START, 1.4e-6, FINAL) == pytest.approx(TAU * np.log(100), rel=0.01)


def test_settle_refuses_unsettled_signal():
    t = axis()
    with pytest.raises(MeasurementError):
        bench.settle_time(t, rising(t), START, STOP, 1.1 * FINAL)


def test_settle_refuses_signal_already_settled():
    t = axis()
    with pytest.raises(MeasurementError):
        bench.settle_time(t, np.full_like(t, FINAL), START, STOP, FINAL)


def test_settle_refuses_zero_final_and_bad_window():
    t = axis()
    with pytest.raises(MeasurementError):
        bench.settle_time(t, rising(t), START, STOP, 0.0)
    with pytest.raises(MeasurementError):
        bench.settle_time(t, rising(t), START, 2 * STOP, FINAL)
    with pytest.raises(MeasurementError):
        bench.settle_time(t, rising(t), STOP, START, FINAL)


# ------------------------------------------------------------------ drop_time
def test_drop_of_first_order_fall():
    t = axis()
    assert bench.drop_time(t, falling(t), START, STOP, 0.01 * FINAL) == pytest.approx(
        TAU * np.log(100), rel=0.01)


def test_drop_uses_magnitude():
    t = axis()
    assert bench.drop_time(t, -falling(t), START, STOP, 0.01 * FINAL) == pytest.approx(
        TAU * np.log(100), rel=0.01)


def test_drop_refuses_signal_that_stays_high():
    t = axis()
    with pytest.raises(MeasurementError):
        bench.drop_time(t, np.full_like(t, FINAL), START, STOP, 0.01 * FINAL)
    with pytest.raises(MeasurementError):
        bench.drop_time(t, falling(t), START, START + TAU, 0.01 * FINAL)


def test_drop_refuses_signal_already_low():
    t = axis()
    with pytest.raises(MeasurementError):
        bench.drop_time(t, np.zeros_like(t), START, STOP, 0.01 * FINAL)


# ------------------------------------------------------------------ window_mean
def test_window_mean_of_ramp():
    t = axis()
    assert bench.window_mean(t, t, 0.5e-6, 1.5e-6) == pytest.approx(1e-6, rel=1e-6)


def test_window_mean_weights_by_time_step():
    t = np.array([0.0, 0.1, 0.2, 1.0])
    v = np.array([1.0, 1.0, 1.0, 3.0])
    assert bench.window_mean(t, v, 0.0, 1.0) == pytest.approx((0.2 + 0.8 * 2.0) / 1.0)


def test_window_mean_refuses_empty_window():
    t = axis()
    with pytest.raises(MeasurementError):
        bench.window_mean(t, t, 3e-6, 4e-6)


# ------------------------------------------------------------------ read_columns
def write_wrdata(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns))


def test_read_columns_splits_vectors(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = tmp_path / "wave.txt"
    write_wrdata(path, t, [t * 2, -t])
    time, (first, second) = bench.read_columns(path, 2)
    assert np.allclose(time, t) and np.allclose(first, 2 * t) and np.allclose(second, -t)


def test_read_columns_refuses_wrong_count(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = tmp_path / "wave.txt"
    write_wrdata(path, t, [t, t, t])
    with pytest.raises(MeasurementError):
        bench.read_columns(path, 4)


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        bench.read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 ngspice stopped\n")
    with pytest.raises(MeasurementError):
        bench.read_columns(garbled, 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        bench.read_columns(empty, 1)


def test_read_columns_refuses_nan_and_backward_time(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        bench.read_columns(path, 1)
    path.write_text("0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(MeasurementError):
        bench.read_columns(path, 1)


# ------------------------------------------------------------------ figure
LOG = """Doing analysis at TEMP = 27.000000
on_cp_extra = 5.0e-06
on_cp = 1.007323e-05
off_cp = 1.671111e-12
"""


def test_figure_reads_exact_name():
    assert bench.figure(LOG, "on_cp") == pytest.approx(1.007323e-05)
    assert bench.figure(LOG, "off_cp") == pytest.approx(1.671111e-12)


def test_figure_refuses_missing_name():
    with pytest.raises(MeasurementError):
        bench.figure(LOG, "on_vco")
