#!/usr/bin/env python3
# ==============================================================================
# bands.py   Band tuning curves, ring start and loop gain
# ==============================================================================
import concurrent.futures
import csv
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit     # noqa: E402
import pfdcp   # noqa: E402
from waveform import MeasurementError, check_waveform, rising_edges  # noqa: E402

BENCH = "bands"

# ------------------------------------------------------------------ loop setting
DIVIDES  = range(16, 25)
BANDS    = range(kit.BANDS)
OUTPUT_LOW_HZ  = 800e6
OUTPUT_HIGH_HZ = 1200e6

# ------------------------------------------------------------------ control voltage (V)
KVCO_STEP     = 0.015
KVCO_STEP_MIN = 0.010
KVCO_STEP_MAX = 0.020
UPPER_SHARE   = 0.75         # share of the window at which the slow run starts
EDGE_S        = 100e-12

# ------------------------------------------------------------------ plateaus
CYCLES            = 3        # measured cycles on each plateau
SETTLE_S          = 0.5e-9
SETTLE_S_PER_V    = 25e-9
SETTLE_CYCLES     = 2
DRIFT_LIMIT       = 1e-2     # period change between the halves of a plateau
DRIFT_LIMIT_KVCO  = 2e-3
STOPPED_S         = 5e-9
FLOOR_HZ          = 200e6
SWEEP_STEP        = 0.04     # pump sweep (V)
ATTEMPTS          = 3
STOPPED           = 0.0
SLOW              = -1.0

# ------------------------------------------------------------------ start
START_S        = 8e-9
FIRST_START_S  = 16e-9       # first band, over its slowest start (15 ns at ss)
START_CYCLES   = 5
START_LEVEL    = 0.8         # share of the settled differential amplitude
MIN_SWING_V    = 0.1
GROWTH_RATIO   = 2.0         # amplitude rise that marks a late start
GROWTH_FLOOR_V = 1e-4

# ------------------------------------------------------------------ time step
STEPS_PER_CYCLE = 50
MAX_STEP_S      = 100e-12
END_SPARE_S     = 1e-9       # past the last plateau, never reached

# The first band's runs are sized from these guesses. Each later band starts
# from the band before it, and a run that falls short of cycles or time steps
# is repeated, so the guesses set only the cost.
GUESS_HOLD_HZ      = 2.6e9
GUESS_OVERDRIVE_V  = 0.5
GUESS_FIRST_LOW    = 0.4
GUESS_FIRST_HIGH   = 1.15
GUESS_EXTRAPOLATED = 0.8
GUESS_NEXT_BAND    = 0.85
GUESS_LOW_SHARE    = 0.95
GUESS_HIGH_SHARE   = 1.05

TUNING_RUNS = ("main", "fast", "slow")
COLUMNS = ["v(ring_p)", "v(ring_n)", "v(clk_div)", "v(en)", "v(vctrl)"]


# ==============================================================================
# measures
# ==============================================================================
def swing_edges(time, volts, low, high):
    """Rising crossings of high, each after the signal has been below low.

    A crossing of high that follows no visit below low is a runt and is not
    counted. Times are linearly interpolated.
    """
    time, volts = check_waveform(time, volts)
    if not low < high:
        raise MeasurementError(f"thresholds {low:g} and {high:g} are not in order")
    edges = []
    armed = False
    for k in range(volts.size - 1):
        if volts[k] < low:
            armed = True
        if armed and volts[k] < high <= volts[k + 1]:
            slope = (volts[k + 1] - volts[k]) / (time[k + 1] - time[k])
            edges.append(time[k] + (high - volts[k]) / slope)
            armed = False
    return np.array(edges)


def frequency(time, volts, threshold, start, stop, min_cycles=CYCLES):
    """Mean frequency of the rising crossings of threshold in [start, stop].

    The mean runs from the first to the last crossing in the window, so it
    averages whole cycles only. Fewer than min_cycles cycles raise.
    """
    time, volts = check_waveform(time, volts)
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the record")
    edges = rising_edges(time, volts, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{max(cycles, 0)} cycles in the window, {min_cycles} needed")
    return cycles / (edges[-1] - edges[0])


def drift(edges):
    """Relative change of the mean period from the first half of the cycles to the second."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
        raise MeasurementError("three or more whole cycles are needed for a drift")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    half = (edges.size - 1) // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[-1 - half]) / half
    return float(second / first - 1)


def start_time(time, diff, en_time, amplitude, cycles=START_CYCLES, level=START_LEVEL):
    """Time from en's rise to the ring's cycles-th full-swing cycle.

    A full-swing cycle takes the differential output below -level * amplitude
    and then above +level * amplitude, and is timed at the upward crossing.
    """
    if not (np.isfinite(amplitude) and amplitude >= MIN_SWING_V):
        raise MeasurementError(f"ring amplitude {amplitude:g} V, so the ring did not start")
    edges = swing_edges(time, diff, -level * amplitude, level * amplitude)
    edges = edges[edges > en_time]
    if edges.size < cycles:
        raise MeasurementError(f"{edges.size} full-swing cycles after en, {cycles} needed")
    return float(edges[cycles - 1] - en_time)


def growing(time, diff, start, stop, ratio=GROWTH_RATIO, floor=GROWTH_FLOOR_V):
    """True if the amplitude over the last third of [start, stop] is above
    floor and ratio times that over the middle third.

    A ring below the start threshold that is still growing is late, not
    stopped. A stopped ring holds or decays toward its operating point. The
    first third is left out, because it holds en's own kick.
    """
    time, diff = check_waveform(time, diff)
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the record")
    third = (stop - start) / 3
    middle = diff[(time >= start + third) & (time <= stop - third)]
    last = diff[(time >= stop - third) & (time <= stop)]
    if middle.size < 2 or last.size < 2:
        raise MeasurementError("too few points in the window for an amplitude")
    early, late = 0.5 * np.ptp(middle), 0.5 * np.ptp(last)
    return bool(late > floor and late > ratio * early)


def kvco(low, high):
    """Kvco as a magnitude from two plateaus (vctrl, hz), vctrl in either order.

    The ring slows as vctrl rises, so a frequency that rises with vctrl
    raises, as does a step outside the deliberate 10 to 20 mV.
    """
    (v0, f0), (v1, f1) = sorted([low, high])
    step = v1 - v0
    if not KVCO_STEP_MIN - 1e-9 <= step <= KVCO_STEP_MAX + 1e-9:
        raise MeasurementError(f"Kvco step of {step * 1e3:.2f} mV, 10 to 20 mV needed")
    slope = (f1 - f0) / step
    if not slope < 0:
        raise MeasurementError(f"frequency rises with vctrl ({slope / 1e6:.1f} MHz/V)")
    return float(-slope)


def band_steps(mids):
    """Step from each band to the next slower one, as a share of the faster band."""
    mids = np.asarray(mids, dtype=float)
    if mids.ndim != 1 or mids.size < 2 or not np.all(np.isfinite(mids)) or np.any(mids <= 0):
        raise MeasurementError("band frequencies must be two or more positive numbers")
    steps = 1 - mids[1:] / mids[:-1]
    if np.any(steps <= 0):
        raise MeasurementError("bands are not in falling order at mid window")
    return steps


def band_overlaps(curves):
    """Overlap of each pair of adjacent bands as a share of their step.

    curves[k] holds three frequencies of band k, its lowest, its mid-window
    one and its highest, where band k + 1 is the slower band. The overlap
    is the part of the frequency range that both bands reach, and the step
    is the difference of their mid-window frequencies.
    """
    overlaps = []
    for fast, slow in zip(curves[:-1], curves[1:]):
        step = fast[1] - slow[1]
        if step <= 0:
            raise MeasurementError("bands are not in falling order at mid window")
        shared = min(max(fast), max(slow)) - max(min(fast), min(slow))
        overlaps.append(100.0 * shared / step)
    return overlaps


def hold_margins(fastest_hz, slowest_hz, low=OUTPUT_LOW_HZ, high=OUTPUT_HIGH_HZ):
    """Room that the bands leave beyond the output range at the hold voltage, in %.

    The first margin is the fastest band's frequency over high, less one,
    and the second one less the slowest band's frequency over low.
    """
    values = np.array([fastest_hz, slowest_hz, low, high], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasurementError("band and range frequencies must be positive numbers")
    if not (slowest_hz < fastest_hz and low < high):
        raise MeasurementError("the fastest band or the top of the range is the lower frequency")
    return 100 * (fastest_hz / high - 1), 100 * (1 - slowest_hz / low)


def longest_start(starts):
    """Longest of the start times {label: seconds} of every band.

    A ring that stayed stopped from en has the start None, and then no
    longest start can be given, so None is returned with the runs in which
    the ring did not start.
    """
    times, stopped = [], []
    for band, runs in starts.items():
        if not runs:
            raise MeasurementError(f"band {band} has no start")
        for label, start in runs.items():
            if start is None:
                stopped.append(f"band{band:02d}_{label}")
            elif not (np.isfinite(start) and start > 0):
                raise MeasurementError(f"band {band} {label} run starts in {start!r} s")
            else:
                times.append(start)
    if not (times or stopped):
        raise MeasurementError("no start times")
    return (None if stopped else max(times)), stopped


# ==============================================================================
# plateaus
# ==============================================================================
def run_voltages(hold, low, high, middle):
    """Control voltages of the three runs of a band, each started at its first.

    Each run has its own time step, so that the fast end of the window does
    not set the step of the slow end. The main run starts at the hold
    voltage, as the chip does, and the others at the window's fast end, in
    its top quarter and at its slow end, so that the ring is started from en
    at both ends and at the hold voltage. The top run serves the start alone. Its Kvco steps go down, up and down again,
    and the mean of the two lower plateaus cancels most of the ring's slow
    settling after a start, which lasts some 40 ns.
    """
    half = KVCO_STEP / 2
    return {
        "main": [hold, middle - half, middle + half, middle - half,
                 hold - half, hold + half, hold - half],
        "fast": [low],
        "slow": [low + UPPER_SHARE * (high - low), high],
        "top":  [high],
    }


def sizing(hz, ceiling=np.inf):
    """(low, high) frequency guesses from an expected frequency.

    ceiling bounds the high guess, for example by the next faster band.
    """
    return GUESS_LOW_SHARE * hz, min(GUESS_HIGH_SHARE * hz, ceiling)


def plan(voltages, guesses, waits, stretches, start_wait=START_S, longest=None):
    """(vctrl, start, settled, stop) of each plateau of one run.

    longest caps each plateau's measured length, by default at the length
    that holds CYCLES cycles at FLOOR_HZ.
    """
    if longest is None:
        longest = [(CYCLES + 1) / FLOOR_HZ] * len(voltages)
    plateaus = []
    start = 0.0
    previous = None
    for vctrl, sized, wait, stretch, cap in zip(voltages, guesses, waits, stretches, longest):
        if previous is None:
            settle = start_wait
        else:
            settle = SETTLE_S + SETTLE_S_PER_V * abs(vctrl - previous)
        if sized is None:
            settle = wait * (settle + STOPPED_S)
            length = STOPPED_S
        else:
            settle = wait * (settle + SETTLE_CYCLES / sized[0])
            length = min(stretch * (CYCLES + 1) / sized[0], cap)
        plateaus.append((vctrl, start, start + settle, start + settle + length))
        start += settle + length
        previous = vctrl
    return plateaus


def control_source(plateaus):
    """PWL steps of vctrl with EDGE_S edges."""
    points = [f"0 {plateaus[0][0]:.5f}"]
    for (v0, _, _, stop), (v1, _, _, _) in zip(plateaus[:-1], plateaus[1:]):
        points.append(f"{stop:.6e} {v0:.5f}")
        points.append(f"{stop + EDGE_S:.6e} {v1:.5f}")
    return "pwl(" + " ".join(points) + ")"


# ==============================================================================
# deck
# ==============================================================================
def deck(band, plateaus, step, vdd, name, header, ending=""):
    """Ring fixture stepped through plateaus. ending holds lines that end
    the run earlier, such as kit.stop_at's."""
    stop = plateaus[-1][3]
    return f"""Whexa ring band {band}, tuning plateaus
.include {header}
{kit.ring_fixture(vdd, band)}

* ------------------------------------------------------------------ control voltage
* The source and shunt capacitor stand for the loop filter.
vctl   ctl_src  0  {control_source(plateaus)}
rctl   ctl_src  vctrl  100
cctl   vctrl  0  6.2p

* The run ends by autostop at the first time point past the last plateau. A
* .tran that ended there aborted as "timestep too small" when the time point
* before its end fell within rounding distance of it.
.meas tran end_point find v(vctrl) at={stop + EDGE_S:.6e}
{ending}
.options method=trap autostop
.tran {step:.3e} {stop + EDGE_S + END_SPARE_S:.6e} 0 {step:.3e}
.control
set num_threads=1
set wr_singlescale
run
wrdata {name}.txt {" ".join(COLUMNS)}
.endc
.end
"""


def read_waves(path):
    """Time and {column: volts} of a wrdata file of COLUMNS."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"unreadable waveform {path} ({error})") from None
    if data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 2:
        raise MeasurementError(f"{path}: waveform of shape {data.shape}, "
                               f"{len(COLUMNS) + 1} columns expected")

    # ngspice repeats the time point at each source breakpoint
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


def simulate(name, band, plateaus, step, vdd, header):
    kit.run(deck(band, plateaus, step, vdd, name, header), BENCH, name)
    return read_waves(kit.workdir(BENCH) / f"{name}.txt")


def measure_run(name, band, voltages, guesses, limits, stoppable, start_wait, vdd, header):
    """Frequency of every plateau of one run, and the ring's start time.

    guesses holds a (low, high) frequency guess for each plateau, or None
    where the ring is expected to be stopped, and limits the drift allowed
    on each. A plateau that holds too few cycles or is still drifting, a
    start that runs into the first plateau's measurement, or a ring faster
    than the time step allows, is repeated with a longer run or a finer
    step, sized from what the run showed.
    Returns the frequency of each plateau in order, STOPPED or SLOW for a
    ring that is stopped or below FLOOR_HZ on a plateau in stoppable, the
    start time, and the plateaus on which clk_div did not follow the ring.
    The start time is None where the ring stays stopped from en on a first
    plateau in stoppable. A ring still growing below MIN_SWING_V from en to
    the end of the first plateau is late, not stopped, and is given a longer
    wait.
    """
    guesses = list(guesses)
    waits = [1.0] * len(voltages)
    stretches = [1.0] * len(voltages)
    longest = [(CYCLES + 1) / FLOOR_HZ] * len(voltages)

    # A run on which the ring is expected stopped throughout still needs a
    # time step. It gets the floor's, and a ring that does run is repeated
    # with the step and plateaus sized from what it showed.
    fastest = max((sized[1] for sized in guesses if sized is not None), default=FLOOR_HZ)
    for attempt in range(ATTEMPTS):
        plateaus = plan(voltages, guesses, waits, stretches, start_wait, longest)
        step = min(MAX_STEP_S, 1 / (STEPS_PER_CYCLE * fastest))
        time, waves = simulate(name, band, plateaus, step, vdd, header)
        diff = waves["v(ring_p)"] - waves["v(ring_n)"]
        crossings = rising_edges(time, diff, 0.0)
        problems = []

        points = [None] * len(plateaus)
        misses = []
        for index, (vctrl, _, settled, stop) in enumerate(plateaus):
            edges = crossings[(crossings >= settled) & (crossings <= stop)]
            inside = (time >= settled) & (time <= stop)
            amplitude = 0.5 * np.ptp(diff[inside]) if np.count_nonzero(inside) > 1 else 0.0
            seen = None
            if edges.size > 1:
                seen = (edges.size - 1) / (edges[-1] - edges[0])

            if amplitude < MIN_SWING_V:
                if index == 0 and growing(time, diff, plateaus[0][1], stop):
                    waits[0] *= 2
                    problems.append(f"ring still starting at {vctrl:.3f} V")
                    continue
                if index in stoppable:
                    points[index] = STOPPED
                    continue
                raise MeasurementError(f"{name}: ring stopped at {vctrl:.3f} V "
                                       f"({amplitude * 1e3:.0f} mV amplitude)")
            if edges.size < CYCLES + 1:
                if stop - settled >= 0.99 * (CYCLES + 1) / FLOOR_HZ and index in stoppable:
                    points[index] = SLOW
                    continue

                # A ring below the floor where it must run is measured all
                # the same, on a plateau lengthened past the floor's length.
                if stop - settled >= 0.99 * longest[index]:
                    longest[index] *= 1.3 * (CYCLES + 1) / max(edges.size, 1)
                stretches[index] *= 1.3 * (CYCLES + 1) / max(edges.size, 1)
                if guesses[index] is None or seen is not None:
                    guesses[index] = sizing(seen if seen is not None else FLOOR_HZ)
                    stretches[index] = 1.0
                problems.append(f"{edges.size - 1} cycles at {vctrl:.3f} V")
                continue
            change = drift(edges)
            if abs(change) > limits[index]:
                waits[index] *= 2
                problems.append(f"period drifts {change:.1e} at {vctrl:.3f} V")
                continue

            hz = frequency(time, diff, 0.0, settled, stop)
            clock = swing_edges(time, waves["v(clk_div)"], 0.1 * vdd, 0.9 * vdd)
            clock = clock[(clock >= edges[0]) & (clock <= edges[-1])]
            if abs(clock.size - edges.size) > 1:
                misses.append(f"{name} at {vctrl:.3f} V: {clock.size} clk_div edges "
                              f"for {edges.size} ring cycles")
            points[index] = hz

        # start, against the first plateau's settled amplitude
        _, _, settled, stop = plateaus[0]
        inside = (time >= settled) & (time <= stop)
        amplitude = 0.5 * np.ptp(diff[inside]) if np.count_nonzero(inside) > 1 else 0.0
        en_time = rising_edges(time, waves["v(en)"], vdd / 2)
        if en_time.size != 1:
            raise MeasurementError(f"{name}: en rose {en_time.size} times")
        # no start where the ring stays stopped or is still starting
        if amplitude < MIN_SWING_V:
            start = None
        else:
            try:
                start = start_time(time, diff, en_time[0], amplitude)
            except MeasurementError as error:
                start = None
                waits[0] *= 2
                problems.append(f"start: {error}")
            if start is not None and en_time[0] + start > settled:
                waits[0] *= 2
                problems.append(f"start of {start * 1e9:.1f} ns runs into the first plateau")

        measured = [hz for hz in points if hz is not None and hz > 0]
        if measured and max(measured) * STEPS_PER_CYCLE * step > 1 + 1e-6:
            fastest = GUESS_HIGH_SHARE * max(measured)
            problems.append(f"{1 / (max(measured) * step):.0f} steps a cycle")
        if not problems:
            return points, start, misses
        if os.environ.get("BANDS_TRACE"):
            print(f"trace: {name} attempt {attempt}: {'; '.join(problems)}", file=sys.stderr)
    raise MeasurementError(f"{name} after {ATTEMPTS} runs: {'; '.join(problems)}")


def next_guess(faster):
    """(low, high) frequency guess at one plateau from the same plateau of
    the faster bands, fastest first, or None where the last one was stopped.

    The band step alternates between about 7 and 14 %, so the low guess
    takes the larger of the last two steps, and GUESS_NEXT_BAND while fewer
    are known. Every band is slower than the one before it, so the last
    band bounds the high guess and the time step needs no repeat.
    """
    if not faster:
        raise MeasurementError("no faster band to guess from")
    last = faster[-1]
    if last == SLOW:
        return sizing(FLOOR_HZ)
    if last == STOPPED:
        return None
    if not (np.isfinite(last) and last > 0):
        raise MeasurementError(f"band frequency {last!r} is neither a rate nor a stop")
    tail = [hz for hz in faster[-3:] if hz > 0]
    ratios = [slow / fast for fast, slow in zip(tail[:-1], tail[1:])]
    if len(ratios) < 2:
        ratios.append(GUESS_NEXT_BAND)
    return GUESS_LOW_SHARE * last * min(ratios), last


def first_guess(vctrl, hold, main=None):
    """Guess for the first band, whose runs have no faster band to start from.

    main, once measured, gives the frequency and Kvco at the hold voltage,
    from which the other runs are extrapolated. Above the hold voltage the
    curve flattens, so the high guess there is the frequency at mid window.
    """
    if main is None:
        share = 1 + (hold - vctrl) / GUESS_OVERDRIVE_V
        if share <= 0.1:
            return None
        return GUESS_FIRST_LOW * GUESS_HOLD_HZ * share, GUESS_HOLD_HZ * share
    gain = (main[4] - main[5]) / KVCO_STEP
    hz = main[0] + gain * (hold - vctrl)
    if vctrl <= hold:
        return GUESS_EXTRAPOLATED * hz, GUESS_FIRST_HIGH * hz
    if hz < 0.1 * main[0]:
        return None
    return GUESS_EXTRAPOLATED * hz, max(main[1], main[3])


def measure_band(band, runs, history, hold, vdd, header):
    """Frequencies of every run of one band, {label: [hz, ...]}, its start
    times and the plateaus on which the converter missed edges.

    history holds (found, starts) of the faster bands measured before it,
    from which next_guess sizes each plateau.
    A band's runs depend only on the bands before it, so they run at once,
    but for the first band, whose other runs are guessed from its main run.
    """
    found = {}
    starts = {}
    misses = {}

    def measure(label):
        voltages = runs[label]
        guesses = []
        for index, vctrl in enumerate(voltages):
            if not history:
                guesses.append(first_guess(vctrl, hold, found.get("main")))
                continue
            guesses.append(next_guess([earlier[label][index] for earlier, _ in history]))
        limits = [DRIFT_LIMIT_KVCO if label == "main" and index else DRIFT_LIMIT
                  for index in range(len(voltages))]
        stoppable = set(range(len(voltages))) if label in ("slow", "top") else set()
        last_start = history[-1][1][label] if history else None
        start_wait = FIRST_START_S if last_start is None else max(START_S, 1.15 * last_start)
        return measure_run(f"band{band:02d}_{label}", band, voltages, guesses, limits, stoppable,
                           start_wait, vdd, header)

    waves = [["main"], [label for label in runs if label != "main"]] if not history else [list(runs)]
    for labels in waves:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(labels)) as pool:
            jobs = {label: pool.submit(measure, label) for label in labels}
            concurrent.futures.wait(jobs.values())
        for label in labels:
            found[label], starts[label], misses[label] = jobs[label].result()
    return ({label: found[label] for label in runs}, {label: starts[label] for label in runs},
            [miss for label in runs for miss in misses[label]])


def curve(runs, found):
    """{vctrl: hz} of one band, the mean where a voltage was visited twice."""
    visits = {}
    for label, voltages in runs.items():
        for vctrl, hz in zip(voltages, found[label]):
            visits.setdefault(vctrl, []).append(hz)
    points = {}
    for vctrl, values in visits.items():
        if any(hz <= 0 for hz in values):
            points[vctrl] = min(values)
        else:
            points[vctrl] = float(np.mean(values))
    return points


# ==============================================================================
# figures
# ==============================================================================
def write_curves(curves, hold, window, corner):
    path = kit.workdir(BENCH) / "bands_curves.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "vctrl_v", "freq_mhz", "hold_v", "window_low_v",
                         "window_high_v"])
        for band, points in curves.items():
            for vctrl, hz in sorted(points.items()):
                if hz > 0:
                    writer.writerow([corner, band, f"{vctrl:.5f}", f"{hz / 1e6:.3f}",
                                     f"{hold:.5f}", f"{window[0]:.4f}", f"{window[1]:.4f}"])
    return path


def main():
    corner, vdd, temp = kit.corner()
    print(f"# corner {corner}: vdd {vdd:g} V, temp {temp:g} C, schematic, on the bias cell")
    print("# frequency falls as vctrl rises, and Kvco is printed as a magnitude")

    # hold voltage and control window
    hold = kit.hold_voltage(BENCH, vdd)
    sweep, source, sink = pfdcp.pump_currents(vdd, bench=BENCH, step=SWEEP_STEP)
    low, high, middle = pfdcp.control_window(sweep, source, sink)
    if not low + KVCO_STEP < hold < high - KVCO_STEP:
        raise MeasurementError(f"hold voltage {hold:.3f} V is outside the window "
                               f"{low:.3f} to {high:.3f} V")
    print(f"hold_v = {hold:.4f}")
    print(f"window_low_v = {low:.3f}")
    print(f"window_high_v = {high:.3f}")
    header = kit.header(BENCH)

    # four runs a band, each band sized from the one before
    runs = run_voltages(hold, low, high, middle)
    half = KVCO_STEP / 2
    curves = {}
    starts = {}
    history = []
    outer = 0.0
    misses = []
    for band in BANDS:
        found, starts[band], missed = measure_band(band, runs, history, hold, vdd, header)
        misses += missed
        curves[band] = curve({label: runs[label] for label in TUNING_RUNS}, found)
        history.append((found, starts[band]))

        # The start plateau is still settling, so the hold point is taken
        # between its two Kvco plateaus, as the settled ring would give it.
        curves[band][hold] = 0.5 * (curves[band][hold - half] + curves[band][hold + half])
        main_run = found["main"]
        outer = max(outer, abs(main_run[3] / main_run[1] - 1), abs(main_run[6] / main_run[4] - 1))
    write_curves(curves, hold, (low, high), corner)

    # per band, with mid window taken between the two Kvco plateaus
    window = [low, hold, middle - half, middle + half] + runs["slow"]
    triples = []
    stopped = 0
    for band in BANDS:
        at = curves[band]
        running = [at[v] for v in window if at[v] > 0]
        stopped += sum(1 for v in window if at[v] <= 0)
        mid_hz = 0.5 * (at[middle - half] + at[middle + half])
        triples.append((min(running), mid_hz, max(running)))
        gain = kvco((middle - half, at[middle - half]), (middle + half, at[middle + half]))
        print(f"band{band:02d}_low_mhz = {min(running) / 1e6:.1f}")
        print(f"band{band:02d}_mid_mhz = {mid_hz / 1e6:.1f}")
        print(f"band{band:02d}_high_mhz = {max(running) / 1e6:.1f}")
        print(f"band{band:02d}_kvco_mhz_per_v = {gain / 1e6:.0f}")
        started = [start for start in starts[band].values() if start is not None]
        print(f"band{band:02d}_start_ns = {max(started) * 1e9:.2f}")
    steps = band_steps([mid for _, mid, _ in triples])
    for band, step in zip(BANDS, steps):
        print(f"band{band:02d}_step_pct = {100 * step:.2f}")

    # range, overlap and start
    every = [hz for triple in triples for hz in triple]
    print(f"lowest_mhz = {min(every) / 1e6:.1f}")
    print(f"highest_mhz = {max(every) / 1e6:.1f}")
    print(f"overlap_pct = {min(band_overlaps(triples)):.1f}")
    print(f"step_max_pct = {100 * max(steps):.2f}")
    print(f"stopped_points = {stopped}")
    for miss in misses:
        print(f"# converter missed edges: {miss}")
    print(f"converter_misses = {len(misses)}")
    # A slow or top run stopped from its first plateau has no start
    for label, name in (("main", "hold"), ("fast", "low"), ("slow", "slow"), ("top", "top")):
        started = [s[label] for s in starts.values() if s[label] is not None]
        if started:
            print(f"start_{name}_ns_max = {max(started) * 1e9:.2f}")
    every_start = [start for s in starts.values() for start in s.values() if start is not None]
    print(f"start_ns_max = {max(every_start) * 1e9:.2f}")
    longest, stopped_runs = longest_start(starts)
    for run in stopped_runs:
        print(f"# {run} run: ring stopped from en, no start")
    if longest is None:
        print(f"# ring_start_ns is not given, since the ring did not start in {len(stopped_runs)} runs")
    else:
        print(f"ring_start_ns = {longest * 1e9:.2f}")

    # bands at the hold voltage against the output range
    hold_hz = [curves[band][hold] for band in BANDS]
    high_pct, low_pct = hold_margins(hold_hz[BANDS[0]], hold_hz[BANDS[-1]])
    print(f"hold_fastest_mhz = {hold_hz[BANDS[0]] / 1e6:.1f}")
    print(f"hold_slowest_mhz = {hold_hz[BANDS[-1]] / 1e6:.1f}")
    print(f"hold_margin_high_pct = {high_pct:.2f}")
    print(f"hold_margin_low_pct = {low_pct:.2f}")
    print(f"hold_coverage_pct = {min(high_pct, low_pct):.2f}")

    # loop gain at the hold point of the band that the search keeps
    per_n = []
    for divide in DIVIDES:
        band, _ = kit.search_band(hold_hz, divide)
        at = curves[band]
        gain = kvco((hold - half, at[hold - half]), (hold + half, at[hold + half]))
        per_n.append(gain / divide)
        print(f"band_n{divide} = {band}")
        print(f"kvco_n{divide}_mhz_per_v = {gain / divide / 1e6:.1f}")
    print(f"kvco_outer_pct_max = {100 * outer:.3f}")
    print(f"kvco_n_min = {min(per_n) / 1e6:.1f}")
    print(f"kvco_n_max = {max(per_n) / 1e6:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, kit.SimulationError, pfdcp.MeasurementError) as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
