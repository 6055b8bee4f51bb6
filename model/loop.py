# ==============================================================================
# loop.py   Linear loop: filter, open and closed loop, bandwidth
# ==============================================================================
import dataclasses
import math

import numpy as np


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Loop:
    """One lock point. Currents in A, Kvco in Hz/V at the ring, R in Ohm, C in F."""
    f_ref: float
    n: int
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    detector_gain: float = 1.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{field.name} must be finite and positive, not {value}")

    @property
    def period(self):
        return 1 / self.f_ref


# ------------------------------------------------------------------ transfer functions
def filter_impedance(loop, f):
    """Impedance from vctrl to ground of R in series with C1, shunted by C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = loop.r + 1 / (s * loop.c1)
    return series / (1 + s * loop.c2 * series)


def open_loop(loop, f):
    """Loop gain A(f), with the detector's half-period sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pump = loop.detector_gain * loop.icp / (2 * np.pi)
    ring = 2 * np.pi * loop.kvco / s
    return pump * filter_impedance(loop, f) * ring / loop.n * np.exp(-s * loop.period / 2)


def closed_loop(loop, f):
    """Output phase over reference phase, divided by N: A / (1 + A)."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f):
    """Output phase over the ring's own phase: 1 / (1 + A)."""
    return 1 / (1 + open_loop(loop, f))


# ------------------------------------------------------------------ figures
def frequency_grid(loop, points=4000):
    return np.logspace(3, np.log10(loop.f_ref / 2), points)


def bandwidth_hz(loop):
    """Lowest frequency at which |A/(1+A)| falls through -3 dB."""
    f = frequency_grid(loop)
    level = 20 * np.log10(np.abs(closed_loop(loop, f)))
    below = np.nonzero(level < -3.0103)[0]
    if not below.size or below[0] == 0:
        raise ParameterError("closed loop does not fall through -3 dB below fref/2")
    k = below[0]
    fraction = (level[k - 1] + 3.0103) / (level[k - 1] - level[k])
    return float(10 ** (np.log10(f[k - 1]) + fraction * np.log10(f[k] / f[k - 1])))


def peaking_db(loop):
    """Greatest gain of A/(1+A) above 0 dB."""
    f = frequency_grid(loop)
    return float(max(0.0, np.max(20 * np.log10(np.abs(closed_loop(loop, f))))))


def crossover_hz(loop):
    """Frequency at which |A| = 1."""
    f = frequency_grid(loop)
    magnitude = np.abs(open_loop(loop, f))
    below = np.nonzero(magnitude < 1)[0]
    if not below.size or below[0] == 0:
        raise ParameterError("loop gain does not cross unity below fref/2")
    k = below[0]
    fraction = np.log10(magnitude[k - 1]) / np.log10(magnitude[k - 1] / magnitude[k])
    return float(10 ** (np.log10(f[k - 1]) + fraction * np.log10(f[k] / f[k - 1])))


def phase_margin_deg(loop):
    fc = crossover_hz(loop)
    return float(180 + np.degrees(np.angle(open_loop(loop, fc))))
