# ==============================================================================
# test_hold.py   Tests of the hold bench's settling measure
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import hold  # noqa: E402

T = np.linspace(0, 3e-6, 3001)


def settling(final, tau, start=1e-6):
    return np.where(T < start, 0.0, final * (1 - np.exp(-(T - start) / tau)))


def test_error_of_exponential_settling():
    # 0.8 V with a 0.2 us time constant leaves 0.8 exp(-10) = 36 uV after 2 us.
    errors, worst = hold.settling_error(T, {"vctrl": settling(0.8, 0.2e-6)}, 0.8, 3e-6)
    assert worst == pytest.approx(0.8 * np.exp(-10), rel=1e-2)
    assert errors["vctrl"] < 0


def test_error_tells_double_time_constant():
    _, worst = hold.settling_error(T, {"vc1": settling(0.8, 0.4e-6)}, 0.8, 3e-6)
    assert worst == pytest.approx(0.8 * np.exp(-5), rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.801, 0.797), (0.797, 0.801)])
def test_error_picks_larger_of_either_order(first, second):
    waves = {"vctrl": np.full_like(T, first), "vc1": np.full_like(T, second)}
    errors, worst = hold.settling_error(T, waves, 0.8, 3e-6)
    assert worst == pytest.approx(3e-3)
    assert errors["vctrl"] == pytest.approx(first - 0.8)
    assert errors["vc1"] == pytest.approx(second - 0.8)


def test_error_is_interpolated_at_the_time():
    t = np.array([0.0, 1e-6, 2e-6])
    _, worst = hold.settling_error(t, {"vctrl": np.array([0.0, 0.0, 1.0])}, 0.0, 1.5e-6)
    assert worst == pytest.approx(0.5)


@pytest.mark.parametrize("time, waves, target, at", [
    (T, {"vctrl": np.zeros_like(T)}, 0.8, 3.5e-6),
    (T, {"vctrl": np.zeros(10)}, 0.8, 2e-6),
    (T, {"vctrl": np.full_like(T, np.nan)}, 0.8, 2e-6),
    (T, {}, 0.8, 2e-6),
    (T, {"vctrl": np.zeros_like(T)}, np.nan, 2e-6),
    (T[::-1], {"vctrl": np.zeros_like(T)}, 0.8, 2e-6),
])
def test_error_refuses_bad_input(time, waves, target, at):
    with pytest.raises(hold.MeasurementError):
        hold.settling_error(time, waves, target, at)
