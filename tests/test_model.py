# ==============================================================================
# test_model.py   Tests of the phase-domain loop and step model
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model.loop import Loop, ParameterError, bandwidth_hz, peaking_db  # noqa: E402
from model.step import Filter, Pump, step_errors                       # noqa: E402

# ------------------------------------------------------------------ textbook loop
F_REF   = 50e6
N       = 20
ICP     = 25e-6
KVCO    = 2e9
FN      = 0.5e6        # natural frequency, 1 % of fref so sampling hardly matters
ZETA    = 0.7
STEP    = 0.5e-9


def textbook_loop(icp=ICP, f_ref=F_REF):
    """Type-II loop with wn^2 = Icp Kvco / (N C1), zeta = R C1 wn / 2, C2 negligible."""
    wn = 2 * math.pi * FN
    c1 = ICP * KVCO / (N * wn ** 2)
    r = 2 * ZETA / (wn * c1)
    return Loop(f_ref, N, icp, KVCO, r, c1, c1 / 2000)


def textbook_error(t, wn, zeta):
    """Phase error after a unit step for s^2 / (s^2 + 2 zeta wn s + wn^2)."""
    wd = wn * math.sqrt(1 - zeta ** 2)
    return np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))


def closed_loop_3db(wn, zeta):
    b = 1 + 2 * zeta ** 2
    return wn * math.sqrt(b + math.sqrt(b ** 2 + 1)) / (2 * math.pi)


# ------------------------------------------------------------------ second-order response
def test_step_follows_textbook_second_order():
    loop = textbook_loop()
    errors = step_errors(loop, Pump(ICP, ICP), STEP, cycles=300)
    t = np.arange(300) / F_REF
    expected = STEP * textbook_error(t, 2 * math.pi * FN, ZETA)
    assert np.max(np.abs(errors - expected)) < 0.06 * STEP


def test_doubled_pump_misses_textbook():
    errors = step_errors(textbook_loop(2 * ICP), Pump(2 * ICP, 2 * ICP), STEP, cycles=300)
    t = np.arange(300) / F_REF
    expected = STEP * textbook_error(t, 2 * math.pi * FN, ZETA)
    assert np.max(np.abs(errors - expected)) > 0.15 * STEP


# The textbook loop has no sampling delay, so these run with a 5 GHz reference.
def test_bandwidth_matches_textbook():
    wn = 2 * math.pi * FN
    measured = bandwidth_hz(textbook_loop(f_ref=5e9))
    assert measured == pytest.approx(closed_loop_3db(wn, ZETA), rel=0.01)


def test_doubled_pump_moves_bandwidth_by_expected_ratio():
    wn = 2 * math.pi * FN
    ratio = closed_loop_3db(math.sqrt(2) * wn, math.sqrt(2) * ZETA) / closed_loop_3db(wn, ZETA)
    measured = bandwidth_hz(textbook_loop(2 * ICP, 5e9)) / bandwidth_hz(textbook_loop(f_ref=5e9))
    assert measured == pytest.approx(ratio, rel=0.01)
    assert ratio > 1.6


def test_sampling_delay_raises_bandwidth():
    assert bandwidth_hz(textbook_loop()) > 1.02 * bandwidth_hz(textbook_loop(f_ref=5e9))


def test_peaking_of_damped_loop():
    assert 0 < peaking_db(textbook_loop()) < 2.5
    assert peaking_db(textbook_loop(4 * ICP)) < peaking_db(textbook_loop())


# ------------------------------------------------------------------ exact filter segments
def test_filter_matches_numerical_integration():
    loop = Loop(F_REF, N, ICP, KVCO, 4.5e3, 700e-12, 6.25e-12)
    current, dt = -25e-6, 3e-9

    def slope(_, v):
        through = (v[0] - v[1]) / loop.r
        return [(current - through) / loop.c2, through / loop.c1, v[0]]

    solution = solve_ivp(slope, (0, dt), [0.01, -0.002, 0.0], rtol=1e-10, atol=1e-15)
    vctrl, vc1, area = Filter(loop).advance(0.01, -0.002, current, dt)
    assert vctrl == pytest.approx(solution.y[0, -1], abs=1e-9)
    assert vc1 == pytest.approx(solution.y[1, -1], abs=1e-9)
    assert area == pytest.approx(solution.y[2, -1], rel=1e-6)


# ------------------------------------------------------------------ signs
def plan_loop():
    return Loop(F_REF, N, 22.2e-6, 2e9, 4.5e3, 700e-12, 6.25e-12)


def test_positive_step_is_pulled_in():
    errors = step_errors(plan_loop(), Pump(22.2e-6, 22.2e-6), STEP, cycles=12)
    assert errors[0] == pytest.approx(STEP, abs=30e-12)
    assert np.all(np.diff(errors[:6]) < 0)


def test_negative_step_is_pulled_in():
    errors = step_errors(plan_loop(), Pump(22.2e-6, 22.2e-6), -STEP, cycles=12)
    assert errors[0] == pytest.approx(-STEP, abs=30e-12)
    assert np.all(np.diff(errors[:6]) > 0)


def test_step_uses_the_sink_when_reference_leads():
    strong_sink = step_errors(plan_loop(), Pump(11.1e-6, 22.2e-6), STEP, cycles=3)
    weak_sink = step_errors(plan_loop(), Pump(22.2e-6, 11.1e-6), STEP, cycles=3)
    assert (STEP - strong_sink[2]) > 1.7 * (STEP - weak_sink[2])


def test_step_uses_the_source_when_fb_leads():
    strong_source = step_errors(plan_loop(), Pump(22.2e-6, 11.1e-6), -STEP, cycles=3)
    weak_source = step_errors(plan_loop(), Pump(11.1e-6, 22.2e-6), -STEP, cycles=3)
    assert (strong_source[2] + STEP) > 1.7 * (weak_source[2] + STEP)


@pytest.mark.parametrize("static", [-20e-12, 15e-12])
def test_loop_settles_at_static_error(static):
    errors = step_errors(plan_loop(), Pump(22.2e-6, 22.2e-6, static), STEP, cycles=1500)
    assert errors[-1] == pytest.approx(static, abs=1e-12)


def test_frequency_error_moves_fb_edges():
    errors = step_errors(plan_loop(), Pump(22.2e-6, 22.2e-6), STEP, cycles=2, frequency_error=1e-3)
    # A ring 0.1 % fast brings fb edge 1 about 20 ps earlier than at exact frequency.
    exact = step_errors(plan_loop(), Pump(22.2e-6, 22.2e-6), STEP, cycles=2)
    assert exact[1] - errors[1] == pytest.approx(20e-12, rel=0.1)


# ------------------------------------------------------------------ bad parameters
@pytest.mark.parametrize("field, value", [
    ("icp", None), ("kvco", "2e9"), ("r", float("nan")), ("c1", -1e-12), ("c2", 0.0),
    ("n", float("inf")), ("detector_gain", True),
])
def test_garbled_loop_parameter_fails(field, value):
    values = dict(f_ref=F_REF, n=N, icp=ICP, kvco=KVCO, r=4.5e3, c1=700e-12, c2=6.25e-12)
    values[field] = value
    with pytest.raises(ParameterError):
        Loop(**values)


def test_missing_loop_parameter_fails():
    with pytest.raises(TypeError):
        Loop(F_REF, N, ICP, KVCO, 4.5e3, 700e-12)


@pytest.mark.parametrize("source, sink, static", [
    (0.0, 22e-6, 0.0), (22e-6, -1e-6, 0.0), (22e-6, 22e-6, float("nan")), (None, 22e-6, 0.0),
])
def test_garbled_pump_fails(source, sink, static):
    with pytest.raises(ParameterError):
        Pump(source, sink, static)


def test_step_beyond_half_period_fails():
    with pytest.raises(ParameterError):
        step_errors(plan_loop(), Pump(22.2e-6, 22.2e-6), 11e-9)
