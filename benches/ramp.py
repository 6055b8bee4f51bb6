# ==============================================================================
# ramp.py   Quasi-static sweeps from a transient ramp
# ==============================================================================
import numpy as np

from waveform import MeasurementError

# Under sign-off's start-up file every point of a DC sweep of the pump needs
# dynamic gmin stepping (30 s a sweep alone, 80 s under load), while a
# transient ramp of the same source takes about 3 s. The ramp runs up and
# back down at the same rate, so a capacitor's current, equal and opposite on
# the two ramps at one voltage, drops out of their mean. On the pump at tt the
# two ramps part by up to 0.37 uA of 22 uA and their mean lies within 13 nA of
# the DC sweep.
RATE_V_PER_S = 1e6
HOLD_S       = 200e-9
MAX_STEP_S   = 2e-9
HYSTERESIS   = 0.05
FLOOR_A      = 1e-9


# ==============================================================================
# deck
# ==============================================================================
def times(start, stop, rate=RATE_V_PER_S, hold=HOLD_S):
    """Corner times of the ramp: hold at start, rise to stop, hold, fall to start, hold."""
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasurementError(f"a ramp needs start below stop, not {start!r} and {stop!r}")
    if not (rate > 0 and hold > 0):
        raise MeasurementError("a ramp needs a positive rate and hold")
    span = (stop - start) / rate
    return [0.0, hold, hold + span, 2 * hold + span, 2 * hold + 2 * span, 3 * hold + 2 * span]


def pwl(start, stop, rate=RATE_V_PER_S, hold=HOLD_S):
    """PWL source value of the ramp."""
    levels = [start, start, stop, stop, start, start]
    points = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times(start, stop, rate, hold), levels))
    return f"pwl({points})"


def tran(start, stop, rate=RATE_V_PER_S, hold=HOLD_S, max_step=MAX_STEP_S):
    """ngspice tran command that covers the whole ramp."""
    end = times(start, stop, rate, hold)[-1]
    return f"tran {max_step:.4e} {end:.6e} 0 {max_step:.4e}"


# ==============================================================================
# sweep
# ==============================================================================
def grid(start, stop, step):
    """Points start, start + step, ... up to stop, as a DC sweep takes them."""
    if not step > 0:
        raise MeasurementError(f"a sweep needs a positive step, not {step!r}")
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def sweep(time, volts, values, start, stop, step, rate=RATE_V_PER_S, hold=HOLD_S):
    """A value against the swept voltage on grid(start, stop, step), from one ramp run.

    Inner points are the mean of the rising and the falling ramp, each
    interpolated on the voltage that the run recorded. The two ends are
    taken near the end of their holds. Where the two ramps part by more than
    HYSTERESIS of the largest value plus FLOOR_A, the circuit has not kept
    up with the ramp and the sweep fails.
    """
    time, volts, values = (np.asarray(array, dtype=float) for array in (time, volts, values))
    if not (time.ndim == 1 and time.shape == volts.shape == values.shape and time.size > 2):
        raise MeasurementError("ramp record must be three 1-D columns of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise MeasurementError("ramp record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("ramp record runs backwards in time")
    corners = times(start, stop, rate, hold)
    if time[0] > 0 or time[-1] < corners[-1] * (1 - 1e-6):
        raise MeasurementError(f"ramp record ends at {time[-1]:.4g} s, before {corners[-1]:.4g} s")

    points = grid(start, stop, step)
    rising = (time >= corners[1]) & (time <= corners[2])
    falling = (time >= corners[3]) & (time <= corners[4])
    branches = []
    for part in (rising, falling):
        order = np.argsort(volts[part], kind="stable")
        branch_volts, branch_values = volts[part][order], values[part][order]
        if branch_volts.size < 2 or branch_volts[0] > start + step / 2 or branch_volts[-1] < stop - step / 2:
            raise MeasurementError("a ramp does not cover the sweep")
        branches.append(np.interp(points, branch_volts, branch_values))
    up, down = branches

    worst = float(np.max(np.abs(up[1:-1] - down[1:-1]))) if points.size > 2 else 0.0
    allowed = HYSTERESIS * float(np.max(np.abs(values))) + FLOOR_A
    if worst > allowed:
        raise MeasurementError(f"rising and falling ramps part by {worst:.3g}, over {allowed:.3g}")

    result = 0.5 * (up + down)
    settled = 0.1 * hold
    result[0] = 0.5 * (np.interp(corners[1] - settled, time, values) + values[-1])
    result[-1] = np.interp(corners[3] - settled, time, values)
    return points, result
