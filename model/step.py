# ==============================================================================
# step.py   Per-cycle phase error after a phase step
# ==============================================================================
import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .loop import Loop, ParameterError


@dataclasses.dataclass(frozen=True)
class Pump:
    """Pump currents in A and the detector's offset in s.

    source raises vctrl (fb leading) and sink lowers it (reference leading).
    static_error is the ref-to-fb error at which the net charge of a cycle is
    zero, so the loop settles there.
    """
    source: float
    sink: float
    static_error: float = 0.0

    def __post_init__(self):
        for name in ("source", "sink", "static_error"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParameterError(f"{name} is not a finite number: {value!r}")
        if self.source <= 0 or self.sink <= 0:
            raise ParameterError("pump currents must be positive")


# ------------------------------------------------------------------ filter segments
class Filter:
    """Exact response of R, C1 and C2 to a constant pump current.

    Voltages are taken from the lock point. The difference d = vctrl - vc1
    relaxes with tau = R C1 C2 / (C1 + C2) toward I R C1 / (C1 + C2), while
    the total charge C2 vctrl + C1 vc1 grows as I t.
    """

    def __init__(self, loop):
        self.c1 = loop.c1
        self.c2 = loop.c2
        self.total = loop.c1 + loop.c2
        self.tau = loop.r * loop.c1 * loop.c2 / self.total
        self.r = loop.r

    def advance(self, vctrl, vc1, current, dt):
        """Node voltages after dt, and the integral of vctrl over it."""
        charge = self.c2 * vctrl + self.c1 * vc1
        d0 = vctrl - vc1
        d_end = current * self.r * self.c1 / self.total
        decay = math.exp(-dt / self.tau)
        d = d_end + (d0 - d_end) * decay
        q = charge + current * dt
        area = (charge * dt + current * dt * dt / 2
                + self.c1 * (d_end * dt + (d0 - d_end) * self.tau * (1 - decay))) / self.total
        return (q + self.c1 * d) / self.total, (q - self.c2 * d) / self.total, area


# ------------------------------------------------------------------ step response
class _Ring:
    """State of the filter and the divided phase, in fb cycles."""

    def __init__(self, loop, filter_, frequency_error, step):
        self.loop = loop
        self.filter = filter_
        self.rate = loop.f_ref * (1 + frequency_error)
        self.gain = loop.kvco / loop.n
        self.time = -loop.period / 2
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.phase = (self.time - step) * self.rate

    def peek(self, segments, until):
        """Phase at until after the given (start, end, current) pulses, without moving."""
        time, vctrl, vc1, phase = self.time, self.vctrl, self.vc1, self.phase
        for start, end, current in segments:
            for t0, t1, i in ((time, max(time, start), 0.0), (max(time, start), end, current)):
                stop = min(t1, until)
                if stop > t0:
                    vctrl, vc1, area = self.filter.advance(vctrl, vc1, i, stop - t0)
                    phase += self.rate * (stop - t0) - self.gain * area
                    time = stop
        if until > time:
            vctrl, vc1, area = self.filter.advance(vctrl, vc1, 0.0, until - time)
            phase += self.rate * (until - time) - self.gain * area
            time = until
        return time, vctrl, vc1, phase

    def move(self, segments, until):
        self.time, self.vctrl, self.vc1, self.phase = self.peek(segments, until)

    def edge(self, target, segments_for, start):
        """Time at which the phase reaches target, with pulses that may depend on it."""
        def remaining(t):
            return self.peek(segments_for(t), t)[3] - target

        low = start
        high = start + self.loop.period
        while remaining(high) < 0:
            high += self.loop.period
            if high - start > 10 * self.loop.period:
                raise ParameterError("fb edge not found within ten reference periods")
        if remaining(low) >= 0:
            return low
        return brentq(remaining, low, high, xtol=1e-16, rtol=1e-14, maxiter=200)


def step_errors(loop, pump, step=0.5e-9, cycles=73, frequency_error=0.0):
    """Ref-to-fb error t_fb - t_ref (s) of each reference cycle after a step.

    Reference edges fall at k T. Before the step the loop is locked with
    vctrl = vc1, and the step places fb edge 0 at step after reference edge 0.
    Each cycle the earlier edge starts a pulse of width
    detector_gain * (error - static_error), sinking current when it is
    positive. The ring runs faster as vctrl falls.
    """
    if not isinstance(loop, Loop) or not isinstance(pump, Pump):
        raise ParameterError("step_errors needs a Loop and a Pump")
    if not (math.isfinite(step) and abs(step) < loop.period / 2):
        raise ParameterError(f"step {step} must lie within half a reference period")
    if not isinstance(cycles, int) or cycles < 1:
        raise ParameterError(f"cycles must be a positive whole number, not {cycles!r}")

    ring = _Ring(loop, Filter(loop), frequency_error, step)
    gain = loop.detector_gain
    errors = []
    for k in range(cycles):
        t_ref = k * loop.period
        free = ring.edge(k, lambda t: [], ring.time)

        # fb first: the pulse starts at its edge
        if free <= t_ref:
            ring.move([], free)
            width = gain * (free - t_ref - pump.static_error)
            current = -pump.sink if width > 0 else pump.source
            pulse = [(free, free + abs(width), current)]
            ring.move(pulse, free + abs(width))
            errors.append(free - t_ref)
            continue

        # reference first: the pulse's end depends on the fb edge it is looking for
        ring.move([], t_ref)

        def pulses(t_fb):
            width = gain * (t_fb - t_ref - pump.static_error)
            current = -pump.sink if width > 0 else pump.source
            return [(t_ref, t_ref + abs(width), current)]

        t_fb = ring.edge(k, pulses, t_ref)
        pulse = pulses(t_fb)
        ring.move(pulse, max(t_fb, pulse[0][1]))
        errors.append(t_fb - t_ref)
    return np.array(errors)
