# ==============================================================================
# noise.py   Phase noise by source and integrated jitter
# ==============================================================================
import dataclasses
import math

import numpy as np
from scipy.integrate import trapezoid

from model.loop import ParameterError, closed_loop, error_transfer

BOLTZMANN = 1.380649e-23

SPECTRA = ("ring_flicker", "replica_noise", "pump_noise")


@dataclasses.dataclass(frozen=True)
class Sources:
    """Noise figures of one lock point, measured at its corner.

    Spectra are sampled on frequencies and interpolated between them.

    | Field           | Unit     | Meaning                                                 |
    |-----------------|----------|---------------------------------------------------------|
    | frequencies     | Hz       | rising grid of every spectrum below                     |
    | ring_white      | rad^2/s  | ring's white noise through its ISF, all nodes           |
    | ring_flicker    | rad^2/s  | ring's low-frequency noise through the ISF's mean       |
    | replica_noise   | V^2/Hz   | noise of the tail bias vbn from the replica amplifier   |
    | replica_gain    | Hz/V     | ring frequency moved by one volt on vbn                 |
    | pump_noise      | A^2/Hz   | pump output noise with both switches on                 |
    | pump_on_time    | s        | time both switches conduct in each reference cycle      |
    | temperature     | K        | filter resistor's temperature                           |
    | detector_jitter | s rms    | divider and detector noise on each compared edge pair   |
    | reference_noise | rad^2/Hz | one-sided phase noise of the reference                  |
    """
    frequencies: tuple
    ring_white: float
    ring_flicker: tuple
    replica_noise: tuple
    replica_gain: float
    pump_noise: tuple
    pump_on_time: float
    temperature: float
    detector_jitter: float
    reference_noise: float

    def __post_init__(self):
        frequencies = _array("frequencies", self.frequencies)
        if frequencies.size < 2 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
            raise ParameterError("frequencies must be two or more positive, rising values")
        object.__setattr__(self, "frequencies", tuple(frequencies.tolist()))
        for name in SPECTRA:
            values = _array(name, getattr(self, name))
            if values.shape != frequencies.shape:
                raise ParameterError(f"{name} has {values.size} values for {frequencies.size} frequencies")
            object.__setattr__(self, name, tuple(values.tolist()))
        for field in dataclasses.fields(self):
            if field.name == "frequencies" or field.name in SPECTRA:
                continue
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value) or value < 0:
                raise ParameterError(f"{field.name} must be finite and not negative, not {value}")
        if self.temperature <= 0:
            raise ParameterError("temperature must be above 0 K")


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ParameterError(f"{name} must be a one-dimensional list")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ParameterError(f"{name} holds a non-finite or negative value")
    return array


# ------------------------------------------------------------------ phase noise
def sampled(sources, name, offsets):
    """A spectrum of sources at the offsets, linear between its points on a log axis."""
    grid = np.log(sources.frequencies)
    return np.interp(np.log(offsets), grid, getattr(sources, name))


def phase_noise(loop, sources, offsets_hz):
    """One-sided phase noise S_phi(f) of the output, rad^2/Hz, for each source."""
    f = np.asarray(offsets_hz, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ParameterError("offsets must be a list of positive frequencies")
    if f.min() < sources.frequencies[0] or f.max() > sources.frequencies[-1]:
        raise ParameterError(f"offsets {f.min():g} to {f.max():g} Hz leave the measured "
                             f"{sources.frequencies[0]:g} to {sources.frequencies[-1]:g} Hz")
    s = 2j * np.pi * f
    omega = 2 * np.pi * f
    ring_side = np.abs(error_transfer(loop, f)) ** 2
    reference_side = loop.n ** 2 * np.abs(closed_loop(loop, f)) ** 2

    # ring and its bias, shaped by 1/(1+A)
    ring = (sources.ring_white + sampled(sources, "ring_flicker", f)) / omega ** 2 * ring_side
    replica = (sources.replica_gain / f) ** 2 * sampled(sources, "replica_noise", f) * ring_side

    # filter resistor, a voltage in series with R and C1
    to_vctrl = 1 / (1 + s * loop.c2 * (loop.r + 1 / (s * loop.c1)))
    resistor_volts = 4 * BOLTZMANN * sources.temperature * loop.r * np.abs(to_vctrl) ** 2
    resistor = (loop.kvco / f) ** 2 * resistor_volts * ring_side

    # pump, detector and reference, shaped by A/(1+A)
    share = sources.pump_on_time * loop.f_ref
    if share > 1:
        raise ParameterError(f"pump on for {sources.pump_on_time:g} s, longer than a reference cycle")
    radians_per_amp = 2 * np.pi / (loop.icp * loop.detector_gain)
    pump = radians_per_amp ** 2 * share * sampled(sources, "pump_noise", f) * reference_side
    detector_in = 2 * (2 * np.pi * sources.detector_jitter) ** 2 * loop.f_ref
    detector = detector_in * reference_side
    reference = sources.reference_noise * reference_side

    return {
        "ring":      ring,
        "replica":   replica,
        "resistor":  resistor,
        "pump":      pump,
        "detector":  detector,
        "reference": reference,
    }


# ------------------------------------------------------------------ jitter
def _grid(f_lo, f_hi, points):
    if not (math.isfinite(f_lo) and math.isfinite(f_hi) and 0 < f_lo < f_hi):
        raise ParameterError(f"band {f_lo:g} to {f_hi:g} Hz is not a rising pair of frequencies")
    return np.logspace(math.log10(f_lo), math.log10(f_hi), points)


def jitter_by_source(loop, sources, f_lo=10e3, f_hi=25e6, points=4000):
    """Rms jitter (s) at the output frequency N f_ref of each source over f_lo to f_hi."""
    f = _grid(f_lo, f_hi, points)
    output_hz = loop.n * loop.f_ref
    return {name: float(math.sqrt(trapezoid(density, f)) / (2 * np.pi * output_hz))
            for name, density in phase_noise(loop, sources, f).items()}


def jitter_s(loop, sources, f_lo=10e3, f_hi=25e6, points=4000):
    """Rms jitter (s) of every source together at the output frequency N f_ref."""
    parts = jitter_by_source(loop, sources, f_lo, f_hi, points)
    return float(math.sqrt(sum(value ** 2 for value in parts.values())))


def dbc_per_hz(density):
    """Single-sideband L(f) in dBc/Hz of a one-sided S_phi(f)."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)
