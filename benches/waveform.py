# ==============================================================================
# waveform.py   Edge times of sampled block-bench waveforms
# ==============================================================================
import numpy as np


class MeasurementError(RuntimeError):
    pass


def check_waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, volts


def rising_edges(time, volts, threshold):
    """Times at which volts crosses threshold upward, linearly interpolated."""
    time, volts = check_waveform(time, volts)
    index = np.nonzero((volts[:-1] < threshold) & (volts[1:] >= threshold))[0]
    slope = (volts[index + 1] - volts[index]) / (time[index + 1] - time[index])
    return time[index] + (threshold - volts[index]) / slope


def frequency_after(time, volts, threshold, start, min_cycles):
    """Mean frequency of the whole cycles of rising crossings after start."""
    time, volts = check_waveform(time, volts)
    edges = rising_edges(time, volts, threshold)
    edges = edges[edges >= start]
    if edges.size - 1 < min_cycles:
        raise MeasurementError(f"{max(edges.size - 1, 0)} cycles after {start * 1e9:.1f} ns, "
                               f"{min_cycles} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def falling_edges(time, volts, threshold):
    """Times at which volts crosses threshold downward, linearly interpolated."""
    time, volts = check_waveform(time, volts)
    return rising_edges(time, -volts, -threshold)


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop], from a current that flows out of the source."""
    time, current = check_waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("power window outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -vdd * energy / (stop - start)


def duty(rises, falls):
    """Mean high fraction over the complete periods between the first and last rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in one period")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))
