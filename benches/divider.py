#!/usr/bin/env python3
# ==============================================================================
# divider.py   Exact count of every divide ratio, ring-driven
# ==============================================================================
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import pfdcp  # noqa: E402
from waveform import MeasurementError, check_waveform, mean_power, rising_edges  # noqa: E402

BENCH = "divider"
CELLS = ["bias", "pfd", "vco", "cml2cmos", "prescaler", "counters"]
LOADS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"]

# ------------------------------------------------------------------ divide ratios
F_REF                 = 50e6
P_RANGE               = range(4, 7)
S_RANGE               = range(0, 5)
N_RANGE               = (16, 24)

# ------------------------------------------------------------------ bands and frequencies
SLOWEST_BAND          = 15
FASTEST_BAND          = 0
# 0.24 V either side, because band 1 at ss reached only 808 MHz at 0.16 V above
# the hold voltage, and N = 16 needs 800 MHz in the band of N = 20
TUNE_OFFSETS_V        = (-0.24, -0.16, -0.08, 0.0, 0.08, 0.16, 0.24)
TARGET_TOLERANCE      = 0.01
TARGET_RUNS           = 2
POWER_PAIR            = (4, 4)
WINDOW_PAIRS          = ((4, 0), (5, 4), (6, 0))
WINDOW_SWEEP_STEP     = 0.04

# ------------------------------------------------------------------ count limit
# The converter is driven by sine waves at the ring's own levels from the
# ring's fastest point in the window, and the rate rises by CHIRP_RATIO every
# fb period up to CHIRP_TOP times that point. Steps of 3 and 5 % gave
# miscounts at rates that steps of 0.5 % counted exactly, so the steps are
# kept at 1 %.
LIMIT_PAIRS           = ((4, 0), (5, 4))
CHIRP_RATIO           = 1.01
CHIRP_TOP             = 1.2
SINE_SOURCE_OHM       = 100
TAIL_CYCLES           = 10

# ------------------------------------------------------------------ schedule (ring cycles)
# The code changes LOAD_CYCLES after rst rises and is held under reset for a
# whole prescaler period (5 cycles) before rst falls, so mc is tied to the new
# code and the counters load it on the first edge after the release. The first
# fb edge then comes at most N + 2 cycles after the release, fb's own delay
# included.
RESET_CYCLES          = 8
LOAD_CYCLES           = 3
COUNTED_PERIODS       = 2
FIRST_EDGE_CYCLES     = 3
MARGIN                = 1.04

# The count runs judge only the order of edges, so they take half the usual
# 50 steps a cycle to save CPU time. Each target vctrl is set from the tuning
# run, which uses a 5 ps step. The prescaler's dynamic stages switch in a few
# tens of ps whatever the clock's rate, so the step is also held to what 25
# steps a cycle give near 1.1 GHz: at 25 steps a cycle band 15 at ss (277 MHz,
# 144 ps steps) miscounted 5 of 11 pairs, and at 100 none
# (doc/notes/divider-count-limits-timestep.md).
COUNT_STEPS_PER_CYCLE = 25
COUNT_STEP_MAX_S      = 36e-12

# Band 15 is counted in three transients at once, so that its slow clock does
# not set the bench's wall time, and the targets in three, because the fault
# divider_swallow_load reruns the target bench at every corner on two of
# sign-off's jobs. Every part takes the step of the whole set, and its first
# case waits START_S for the ring as the first case of the set did.
COUNT_RUNS            = {"slowest": 3, "target": 3}

# ------------------------------------------------------------------ scan and tuning runs (s)
# The drawn ring's slowest band takes up to 35 ns to start at ss, and keeps
# slowing for a few ns more, so the tuning run opens its first window later
# than the scan does.
START_S               = 40e-9
TUNE_START_S          = 46e-9
SWEEP_START_S         = 10e-9

SETTLE_S              = 3e-9
WINDOW_S              = 5e-9
SLOW_WINDOW_S         = 10e-9
SCAN_STEP_S           = 20e-12
EDGE_STEP_S           = 5e-12
EN_RISE_S             = 1e-9
EDGE_S                = 100e-12


# ==============================================================================
# measures
# ==============================================================================
def legal_pairs():
    """(P, S) pairs that the register block accepts."""
    return [(p, s) for p in P_RANGE for s in S_RANGE
            if s <= p and N_RANGE[0] <= 4 * p + s <= N_RANGE[1]]


def glitches(time, volts, low, high):
    """Mid-swing crossings that turn back before reaching the far level.

    The segments before the first and after the last crossing are not
    judged, so a record cut during an edge is not a glitch.
    """
    time, volts = check_waveform(time, volts)
    if not low < high:
        raise MeasurementError("low level must be below high level")
    above = volts >= 0.5 * (low + high)
    crossings = np.nonzero(above[1:] != above[:-1])[0] + 1
    count = 0
    for start, stop in zip(crossings[:-1], crossings[1:]):
        segment = volts[start:stop]
        if above[start] and segment.max() < high:
            count += 1
        elif not above[start] and segment.min() > low:
            count += 1
    return count


def edges_in(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def period_counts(clock_edges, fb_edges, start, stop, periods):
    """Clock cycles in each of the first periods fb periods that begin in [start, stop].

    Each fb edge is given a phase on the clock, the index of the clock edge
    before it plus the fraction of that clock period already gone, and a
    period holds the phase difference of its two fb edges, rounded. Only
    periods that end by stop are counted, so a case whose divider stalls
    returns fewer than periods counts.

    Edges are not counted between fb edges because fb's delay after clk_div
    can come within a few ps of a whole clock period, where jitter alone
    moves an fb edge across a clock edge and reads as N + 1 then N - 1.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb = edges_in(fb_edges, start, stop)[:periods + 1]
    if clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise MeasurementError("clock edges missing or out of order")
    if np.any(np.diff(fb) <= 0):
        raise MeasurementError("fb edges out of order")
    if fb.size and (fb[0] < clock_edges[0] or fb[-1] >= clock_edges[-1]):
        raise MeasurementError("clock record does not span the fb edges")
    before = np.searchsorted(clock_edges, fb, side="right") - 1
    phase = before + (fb - clock_edges[before]) / (clock_edges[before + 1] - clock_edges[before])
    return [int(count) for count in np.rint(np.diff(phase))]


def is_miss(counts, n, periods):
    """True unless exactly periods fb periods were seen, each of n clock cycles."""
    return len(counts) < periods or any(count != n for count in counts)


def mean_frequency(edges, start, stop, min_cycles=4):
    """Mean rate of the rising edges in [start, stop], over whole cycles."""
    inside = edges_in(edges, start, stop)
    if inside.size < min_cycles + 1:
        raise MeasurementError(f"{max(inside.size - 1, 0)} cycles in the window, "
                               f"{min_cycles} needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def transition_times(time, volts, low, high):
    """Rise and fall times between the levels low and high, one per complete edge.

    A rise is timed from its last upward crossing of low to the upward
    crossing of high that ends it, and a fall the other way round. Edges cut
    by the ends of the record are left out.
    """
    time, volts = check_waveform(time, volts)
    if not low < high:
        raise MeasurementError("low level must be below high level")
    up_low = rising_edges(time, volts, low)
    up_high = rising_edges(time, volts, high)
    down_high = rising_edges(time, -volts, -high)
    down_low = rising_edges(time, -volts, -low)
    rises = []
    for end in up_high:
        before = up_low[up_low < end]
        if before.size:
            rises.append(end - before[-1])
    falls = []
    for end in down_low:
        before = down_high[down_high < end]
        if before.size:
            falls.append(end - before[-1])
    return np.array(rises), np.array(falls)


def middle_band(slowest_hz, fastest_hz, target):
    """Band nearest the target, from the two extreme bands at one control voltage.

    The bank is binary weighted, so the period grows close to linearly with
    the band code.
    """
    if not 0 < slowest_hz < fastest_hz:
        raise MeasurementError("band 15 must be slower than band 0")
    periods = 1 / fastest_hz + (1 / slowest_hz - 1 / fastest_hz) * np.arange(16) / 15
    return int(np.argmin(np.abs(1 / periods - target)))


def control_for(curve, target):
    """vctrl at which a tuning curve [(vctrl, hz), ...] reaches target.

    The curve is interpolated linearly between neighbouring points. A target
    outside the curve raises.
    """
    points = sorted(curve)
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if f0 != f1 and min(f0, f1) <= target <= max(f0, f1):
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise MeasurementError(f"{target / 1e6:.1f} MHz is outside the tuning curve")


def period_rates(clock_edges, fb_edges, start, stop, n):
    """(clock rate, whole cycles) of every fb period that begins and ends in [start, stop].

    Each fb edge is placed on the clock by its phase, as in period_counts,
    and the rate is the phase difference over the period's length, so a
    period that spans a change of frequency gets its mean rate. Where more
    than n + 1 cycles pass from the last fb edge to stop, the divider has
    stalled, and that open period is added with the cycles seen so far.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb = edges_in(fb_edges, start, stop)
    if clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise MeasurementError("clock edges missing or out of order")
    if fb.size < 2 or np.any(np.diff(fb) <= 0):
        raise MeasurementError("fewer than two fb edges, or fb edges out of order")
    if fb[0] < clock_edges[0] or stop >= clock_edges[-1]:
        raise MeasurementError("clock record does not span the window")
    times = np.append(fb, stop)
    before = np.searchsorted(clock_edges, times, side="right") - 1
    phase = before + (times - clock_edges[before]) / (clock_edges[before + 1] - clock_edges[before])
    cycles = np.diff(phase)
    periods = [(float(c / t), int(np.rint(c))) for c, t in zip(cycles[:-1], np.diff(fb))]
    if cycles[-1] > n + 1:
        periods.append((float(cycles[-1] / (stop - fb[-1])), int(np.floor(cycles[-1]))))
    return periods


def source_edges(pieces):
    """Times at which the phase of contiguous (start, stop, hz) pieces passes each whole cycle."""
    edges, phase = [], 0.0
    for start, stop, hz in pieces:
        first = np.ceil(phase - 1e-9)
        last = phase + hz * (stop - start)
        edges.append(start + (np.arange(first, np.floor(last + 1e-9) + 1) - phase) / hz)
        phase = last
    edges = np.concatenate(edges)
    return edges[np.concatenate(([True], np.diff(edges) > 1e-15))]


def count_limit(periods, n):
    """Highest clock rate counted exactly before the first wrong period of a rising sweep.

    periods holds (rate, cycles) in time order. Returns that rate and the
    rate of the first wrong period, or None where every period was right,
    in which case the first rate is only a lower bound. A sweep whose first
    period is already wrong raises, since it shows no rate at which the
    divider counts.
    """
    if not periods:
        raise MeasurementError("no fb period in the sweep")
    rates = np.array([rate for rate, _ in periods], dtype=float)
    if not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise MeasurementError("sweep holds a rate that is not a positive number")
    wrong = [index for index, (_, cycles) in enumerate(periods) if cycles != n]
    if wrong and wrong[0] == 0:
        raise MeasurementError(f"first period of the sweep counted {periods[0][1]}, not {n}")
    if not wrong:
        return float(rates.max()), None
    return float(rates[:wrong[0]].max()), float(rates[wrong[0]])


def lowest_limit(limits):
    """Worst of several count limits, each (rate, first wrong rate): the one of lowest rate."""
    if not limits:
        raise MeasurementError("no count limit to compare")
    return min(limits, key=lambda limit: limit[0])


def margin_pct(limit_hz, ring_hz):
    """Margin of the count limit over the ring's fastest point, in % of the latter."""
    if not (np.isfinite(limit_hz) and np.isfinite(ring_hz) and limit_hz > 0 and ring_hz > 0):
        raise MeasurementError("count limit and ring frequency must be positive numbers")
    return 100.0 * (limit_hz / ring_hz - 1)


def ring_levels(ring_p, ring_n):
    """Middle level and peak amplitude of the ring's two outputs, averaged over both."""
    levels = []
    for wave in (ring_p, ring_n):
        wave = np.asarray(wave, dtype=float)
        if wave.ndim != 1 or wave.size < 2 or not np.all(np.isfinite(wave)):
            raise MeasurementError("ring output must be a finite 1-D record")
        levels.append((0.5 * (wave.max() + wave.min()), 0.5 * (wave.max() - wave.min())))
    middle = float(np.mean([level for level, _ in levels]))
    amplitude = float(np.mean([swing for _, swing in levels]))
    if amplitude <= 0:
        raise MeasurementError("ring outputs do not swing")
    return middle, amplitude


def local_slope(curve, vctrl):
    """df/dvctrl of a tuning curve between the two points that bracket vctrl."""
    points = sorted(curve)
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if v0 <= vctrl <= v1:
            return (f1 - f0) / (v1 - v0)
    (v0, f0), (v1, f1) = (points[0], points[1]) if vctrl < points[0][0] else (points[-2], points[-1])
    return (f1 - f0) / (v1 - v0)


# ==============================================================================
# deck
# ==============================================================================
def steps(times, values):
    """PWL points of a signal that takes values[k] from times[k], with real edges."""
    points = [(0.0, values[0])]
    for moment, old, new in zip(times[1:], values[:-1], values[1:]):
        if new != old:
            points += [(moment, old), (moment + EDGE_S, new)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def phase_source(pieces):
    """PWL of the clock's phase in cycles, from contiguous (start, stop, hz) pieces."""
    points = [(pieces[0][0], 0.0)]
    for start, stop, hz in pieces:
        if start != points[-1][0] or not stop > start or not hz > 0:
            raise MeasurementError("phase pieces must be contiguous, forward and of positive rate")
        points.append((stop, points[-1][1] + hz * (stop - start)))
    lines = [" ".join(f"{t:.6e} {phase:.6f}" for t, phase in points[k:k + 4])
             for k in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck(title, segments, vdd, max_step, stop, sine=None, wave="wave.txt"):
    """Ring, converter and divider with the loop's loads, under a schedule.

    Each segment is a dict with start, band and vctrl, the time load at which
    p and s take its code, and the times reset and release of its rst pulse.
    rst is high from time zero, and a segment without a release keeps it high.
    With sine given as (pieces, middle, amplitude), the converter is driven
    by two sine waves at the ring's levels instead, at the rates of pieces.
    The waveforms are written to the file wave in the run's folder.
    """
    starts = [segment["start"] for segment in segments]
    loads = [segment["load"] for segment in segments]
    sources = []
    if sine is None:
        for bit in range(4):
            values = [vdd * ((segment["band"] >> bit) & 1) for segment in segments]
            sources.append((f"band{bit}", steps(starts, values)))
    for name in ("p", "s"):
        for bit in range(3):
            values = [vdd * ((segment[name] >> bit) & 1) for segment in segments]
            sources.append((f"{name}{bit}", steps(loads, values)))
    levels = [(0.0, vdd)]
    for segment in segments:
        if segment.get("release"):
            levels += [(segment["reset"], vdd), (segment["release"], 0.0)]
    sources.append(("rst", steps([t for t, _ in levels], [v for _, v in levels])))
    controls = "\n".join(f"v{name:<6} {name}_src  0  {wave}\nr{name:<6} {name}_src  {name}  1k"
                         for name, wave in sources)
    if sine is None:
        vctrl = steps(starts, [segment["vctrl"] for segment in segments])
        clock = f"""* ------------------------------------------------------------------ control voltage
* The source and shunt capacitor stand in for the pump and filter.
vctl   vctrl_src  0  {vctrl}
rctl   vctrl_src  vctrl  100
cctl   vctrl  0  6.2p

* ------------------------------------------------------------------ band, divide ratio and reset
{controls}

* ------------------------------------------------------------------ oscillator and converter
xvco   vdd 0 vctrl band3 band2 band1 band0 en ib_vco ring_p ring_n ring_n1p ring_n1n ring_n2p ring_n2n  vco"""
    else:
        pieces, middle, amplitude = sine
        clock = f"""* ------------------------------------------------------------------ divide ratio and reset
{controls}

* ------------------------------------------------------------------ ring outputs and converter
* Two sine waves at the ring's middle level and amplitude stand in for the
* ring, so that the rate can rise past the ring's reach.
vphase phase  0  {phase_source(pieces)}
bsinp  sine_p  0  v = {middle:.5f} + {amplitude:.5f} * sin(6.283185307 * v(phase))
bsinn  sine_n  0  v = {middle:.5f} - {amplitude:.5f} * sin(6.283185307 * v(phase))
rsinp  sine_p  ring_p  {SINE_SOURCE_OHM}
rsinn  sine_n  ring_n  {SINE_SOURCE_OHM}
rvco   vdd ib_vco  10k"""
    return f"""{title}
.include {kit.header(BENCH)}
{kit.netlist(CELLS)}
{kit.std_cells(LOADS)}

* ------------------------------------------------------------------ supplies
vsup   vdd     0  dc {vdd:g}
vpre   vdd_pre 0  dc {vdd:g}
vcnt   vdd_cnt 0  dc {vdd:g}
vload  vload   0  dc {vdd:g}

* ------------------------------------------------------------------ bias first, then the ring
vbias  bias_src  0  dc {vdd:g}
rbias  bias_src  bias_en  1k
ven    en_src    0  pwl(0 0 {EN_RISE_S:.3e} 0 {EN_RISE_S + EDGE_S:.3e} {vdd:g})
ren    en_src    en  1k

{clock}
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xbuf   vdd 0 ring_p ring_n ib_buf en 0 0 clk_div clk_out  cml2cmos

* ------------------------------------------------------------------ divider
xpre   vdd_pre 0 clk_div mc en pre_out  prescaler
xcnt   vdd_cnt 0 pre_out p2 p1 p0 s2 s1 s0 rst mc fb  counters

* ------------------------------------------------------------------ loads as in the top
rcp    vdd ib_cp  50k
cwdiv  clk_div  0  10f
xpfd   vdd 0 0 fb vdd up up_b dn dn_b  pfd
xlogic fb 0 0 0 vload vload fbq  sky130_fd_sc_hd__dfxtp_1
cwfb   fb  0  20f
xout1  clk_out 0 0 vload vload out1  sky130_fd_sc_hd__clkbuf_4
xout2  clk_out 0 0 vload vload out2  sky130_fd_sc_hd__clkbuf_4
xout3  clk_out 0 0 vload vload out3  sky130_fd_sc_hd__clkbuf_4
xout4  clk_out 0 0 vload vload out4  sky130_fd_sc_hd__clkbuf_4
cwout  clk_out 0 100f

.options method=trap minbreak=1e-13 klu
.tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
.control
set num_threads=1
set wr_singlescale
run
wrdata {wave} v(clk_div) v(fb) i(vpre) i(vcnt) v(ring_p) v(ring_n)
.endc
.end
"""


def simulate(title, segments, vdd, max_step, stop, name, sine=None):
    """Run one schedule and return time, clk_div, fb, the divider's supply
    currents and the ring's outputs. Runs of different names may run at once."""
    wave = kit.workdir(BENCH) / f"{name}.txt"
    wave.unlink(missing_ok=True)
    kit.run(deck(title, segments, vdd, max_step, stop, sine, wave.name), BENCH, name)
    try:
        data = np.loadtxt(wave, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{name}: unreadable waveform ({error})") from None
    if data.shape[1] != 7 or data.shape[0] < 2 or data[-1, 0] < 0.99 * stop:
        raise MeasurementError(f"{name}: waveform ends early or has {data.shape[1]} columns")

    # ngspice repeats the time point at each source breakpoint
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep].T


# ==============================================================================
# runs
# ==============================================================================
def rate_schedule(plan, lead):
    """Segments, measuring windows and stop time for the (band, vctrl, window) steps of plan.

    The first window opens lead after time zero and every later one
    SETTLE_S after its step.
    """
    segments, windows = [], []
    moment = 0.0
    for index, (band, vctrl, window) in enumerate(plan):
        settle = lead if index == 0 else SETTLE_S
        segments.append({"start": moment, "band": band, "vctrl": vctrl, "p": 4, "s": 4,
                         "load": moment, "reset": moment})
        windows.append((moment + settle, moment + settle + window))
        moment += settle + window
    return segments, windows, moment


def rate_run(label, plan, vdd, max_step, counting=False, lead=START_S):
    """Frequency of each (band, vctrl, window) in plan, one after another in one transient.

    With counting set, rst falls once the ring has started and the divider
    runs at P = 4, S = 4, and the fb waveform is returned too.
    """
    segments, windows, stop = rate_schedule(plan, lead)
    if counting:
        segments[0]["release"] = START_S
    time, clock, fb, *_ = simulate(f"divider bench, {label}", segments, vdd, max_step, stop, label)
    edges = rising_edges(time, clock, vdd / 2)
    rates = [mean_frequency(edges, start, stop, min_cycles=2) for start, stop in windows]
    return rates, time, fb


def scan(vdd, hold, fast_end=None):
    """Extreme bands at the hold voltage and, with fast_end given, band 0 at
    the window's fast end.

    Band 15 runs first because a set bit holds its plate firmly, while the
    weak pull-ups of band 0 leave its frequency settling by about 1 %. The
    extremes need only be near enough to schedule their runs.
    """
    plan = [(SLOWEST_BAND, hold, SLOW_WINDOW_S), (FASTEST_BAND, hold, WINDOW_S)]
    if fast_end is not None:
        plan.append((FASTEST_BAND, fast_end, WINDOW_S))
    rates, *_ = rate_run("scan", plan, vdd, SCAN_STEP_S)
    return rates[0], rates[1], rates[2] if fast_end is not None else None


def tune(vdd, hold, slowest, fastest):
    """Tuning curve of the band nearest the middle of the range, and the
    slopes of fb's edges."""
    band = middle_band(slowest, fastest, (N_RANGE[0] + N_RANGE[1]) / 2 * F_REF)
    plan = [(band, hold + offset, WINDOW_S) for offset in TUNE_OFFSETS_V]
    rates, time, fb = rate_run("tune", plan, vdd, EDGE_STEP_S, counting=True, lead=TUNE_START_S)
    curve = list(zip([vctrl for _, vctrl, _ in plan], rates))
    rises, _ = transition_times(time, fb, 0.2 * vdd, 0.8 * vdd)
    if not rises.size:
        raise MeasurementError("fb made no whole rising edge in the tuning run")
    return band, curve, rises


def schedule(cases):
    """Segments and count windows for cases of (p, s, band, vctrl, expected hz)."""
    segments, windows = [], []
    moment = 0.0
    previous = None
    for index, (p, s, band, vctrl, hz) in enumerate(cases):
        n = 4 * p + s
        slowest = min(hz, previous or hz)
        lead = START_S if index == 0 else 0.0
        load = moment + lead + LOAD_CYCLES / slowest
        release = moment + lead + RESET_CYCLES / slowest
        stop = release + MARGIN * (FIRST_EDGE_CYCLES + n + COUNTED_PERIODS * n) / hz
        segments.append({"start": moment, "band": band, "vctrl": vctrl, "p": p, "s": s,
                         "load": load, "reset": moment, "release": release})
        windows.append((release, stop))
        moment = stop
        previous = hz
    return segments, windows


def count_run(label, cases, vdd):
    """Counts, frequency and fb edges of every case, from one transient, or
    from COUNT_RUNS[label] transients at once, in the order of cases."""
    fastest = max(case[4] for case in cases)
    step = min(1.0 / (COUNT_STEPS_PER_CYCLE * fastest), COUNT_STEP_MAX_S)
    parts = kit.split(cases, COUNT_RUNS.get(label, 1))
    if len(parts) == 1:
        return count_part(label, cases, vdd, step)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(count_part, f"{label}_{index + 1}", part, vdd, step)
                for index, part in enumerate(parts)]
    return [result for job in jobs for result in job.result()]


def count_part(label, cases, vdd, step):
    """Counts, frequency and fb edges of every case, from one transient at step."""
    segments, windows = schedule(cases)
    time, clock, fb, i_pre, i_cnt, ring_p, ring_n = simulate(f"divider bench, {label}", segments,
                                                             vdd, step, windows[-1][1], label)
    clock_edges = rising_edges(time, clock, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    results = []
    for (p, s, _, _, _), (start, stop) in zip(cases, windows):
        n = 4 * p + s
        counts = period_counts(clock_edges, fb_edges, start, stop, COUNTED_PERIODS)
        inside = (time >= start) & (time <= stop)
        runts = glitches(time[inside], fb[inside], 0.2 * vdd, 0.8 * vdd)
        hz = mean_frequency(clock_edges, start, stop)
        result = {"p": p, "s": s, "n": n, "counts": counts, "runts": runts, "hz": hz,
                  "miss": is_miss(counts, n, COUNTED_PERIODS) or runts > 0,
                  "ring": ring_levels(ring_p[inside], ring_n[inside]),
                  "clock_rises": transition_times(time[inside], clock[inside],
                                                  0.2 * vdd, 0.8 * vdd)[0]}
        counted = edges_in(fb_edges, start, stop)[:COUNTED_PERIODS + 1]
        if len(counted) >= 2:
            result["prescaler_w"] = mean_power(time, i_pre, vdd, counted[0], counted[-1])
            result["counters_w"] = mean_power(time, i_cnt, vdd, counted[0], counted[-1])
        results.append(result)
    return results


def chirp_schedule(pairs, start_hz, ratio=CHIRP_RATIO, top=CHIRP_TOP):
    """Rate pieces, segments and count windows of a rising sweep for each pair.

    Each pair is reset at start_hz and held there until its first fb edge,
    and the rate then rises by ratio every n cycles up to top times start_hz.
    The rate falls back to start_hz for the next pair's reset.
    """
    moment = SWEEP_START_S
    pieces = [(0.0, moment, start_hz)]
    segments, windows = [], []
    for p, s in pairs:
        n = 4 * p + s
        release = moment + RESET_CYCLES / start_hz
        held = release + (FIRST_EDGE_CYCLES + n) / start_hz
        segments.append({"start": moment, "band": FASTEST_BAND, "vctrl": 0.0, "p": p, "s": s,
                         "load": moment + LOAD_CYCLES / start_hz, "reset": moment,
                         "release": release})
        pieces.append((moment, held, start_hz))
        time, hz = held, start_hz
        while hz * ratio <= top * start_hz * (1 + 1e-9):
            hz *= ratio
            pieces.append((time, time + n / hz, hz))
            time += n / hz
        windows.append((release, time))
        moment = time

    # a tail, so the last fb edge has a clock edge after it
    pieces.append((moment, moment + TAIL_CYCLES / start_hz, start_hz))
    return pieces, segments, windows


def chirp_run(label, pairs, start_hz, levels, vdd, ratio=CHIRP_RATIO, top=CHIRP_TOP):
    """Count limit of each pair from one transient of rising sweeps, and
    clk_div's rise times at start_hz."""
    pieces, segments, windows = chirp_schedule(pairs, start_hz, ratio, top)
    stop = pieces[-1][1]
    step = 1.0 / (COUNT_STEPS_PER_CYCLE * max(hz for _, _, hz in pieces))
    time, clock, fb, *_ = simulate(f"divider bench, {label}", segments, vdd, step, stop, label,
                                   sine=(pieces, *levels))
    # Cycles are counted on the sine's own phase, so the converter's missed
    # edges count against the divider as the ring's would.
    cycles = source_edges(pieces)
    fb_edges = rising_edges(time, fb, vdd / 2)
    limits = {}
    for (p, s), (start, stop) in zip(pairs, windows):
        periods = period_rates(cycles, fb_edges, start, stop, 4 * p + s)
        limits[(p, s)] = count_limit(periods, 4 * p + s)
    first = segments[0]["release"]
    held = (time >= first) & (time <= pieces[1][1])
    rises, _ = transition_times(time[held], clock[held], 0.2 * vdd, 0.8 * vdd)
    if not rises.size:
        raise MeasurementError("clk_div made no whole rising edge at the start of the sweep")
    return limits, rises


def window_run(vdd, fast_end, fastest_window):
    """Counts at the window's fastest point, then the count limit of the
    sweep that starts from the ring's rate and levels there."""
    cases = [(p, s, FASTEST_BAND, fast_end, fastest_window) for p, s in WINDOW_PAIRS]
    results = count_run("window", cases, vdd)
    ring_hz = max(result["hz"] for result in results)
    levels = tuple(float(np.mean([result["ring"][k] for result in results])) for k in range(2))
    limits, sine_rises = chirp_run("sweep", LIMIT_PAIRS, ring_hz, levels, vdd)
    return results, ring_hz, levels, limits, sine_rises


def target_cases(pairs, band, curve, measured=None, previous=None):
    """Cases at N x F_REF in one band, with vctrl from its tuning curve.

    A later pass moves each vctrl by the error that the previous pass
    measured, along the curve's local slope.
    """
    cases = []
    for index, (p, s) in enumerate(pairs):
        target = (4 * p + s) * F_REF
        if measured is None:
            vctrl = control_for(curve, target)
        else:
            old = previous[index][3]
            vctrl = old - (measured[index] - target) / local_slope(curve, old)
        cases.append((p, s, band, vctrl, target))
    return cases


# ==============================================================================
# main
# ==============================================================================
def report(label, results):
    misses = 0
    for result in results:
        if result["miss"]:
            misses += 1
            counts = " ".join(str(count) for count in result["counts"]) or "none"
            print(f"miss {label}_p{result['p']}_s{result['s']}: N {result['n']}, counts {counts}, "
                  f"runts {result['runts']}")
    rates = [result["hz"] for result in results]
    print(f"{label}_min_mhz = {min(rates) / 1e6:.1f}")
    print(f"{label}_max_mhz = {max(rates) / 1e6:.1f}")
    return misses


PARTS = {
    "all":    ("target", "extremes", "window"),
    "target": ("target",),
    "limits": ("extremes", "window"),
    "window": ("window",),
}


def main(mode="all"):
    parts = PARTS[mode]
    corner, vdd, temp = kit.corner()
    print(f"corner: {corner}")
    print(f"vdd_v = {vdd:g}")
    print(f"temp_c = {temp:g}")
    pairs = legal_pairs()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Sign-off runs the target (--target) apart from the extremes, the window's
    # fast end and the sweep (--limits), so that neither bench is long. Each
    # part runs only what its own figures need: the control window for the
    # fast end, and the tuning curve for the target.
    hold = kit.hold_voltage(BENCH, vdd)
    print(f"hold_v = {hold:.4f}")
    fast_end = None
    if "window" in parts:
        sweep, source, sink = pfdcp.pump_currents(vdd, bench=BENCH, step=WINDOW_SWEEP_STEP)
        fast_end, slow_end, _ = pfdcp.control_window(sweep, source, sink)
        print(f"window_low_v = {fast_end:.3f}")
        print(f"window_high_v = {slow_end:.3f}")
    slowest, fastest, fastest_window = scan(vdd, hold, fast_end)
    if "target" in parts:
        band, curve, rises = tune(vdd, hold, slowest, fastest)
        print(f"target_band = {band}")
        print("tuning: " + " ".join(f"{vctrl:.3f} V {hz / 1e6:.1f} MHz," for vctrl, hz in curve))

    # The window's fastest point with the sweep past it, and each extreme
    # band, depend on the scan alone, so they run at once.
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        if "window" in parts:
            jobs["window"] = pool.submit(window_run, vdd, fast_end, fastest_window)
        if "extremes" in parts:
            for label, extreme, hz in (("slowest", SLOWEST_BAND, slowest),
                                       ("fastest", FASTEST_BAND, fastest)):
                cases = [(p, s, extreme, hold, hz) for p, s in pairs]
                jobs[label] = pool.submit(count_run, label, cases, vdd)
    extremes = {}
    if "window" in jobs:
        extremes["window"], ring_hz, levels, limits, sine_rises = jobs["window"].result()
    for label in ("slowest", "fastest"):
        if label in jobs:
            extremes[label] = jobs[label].result()

    results = {}
    if "target" in parts:
        # target frequencies
        cases = target_cases(pairs, band, curve)
        for _ in range(TARGET_RUNS):
            target_results = count_run("target", cases, vdd)
            measured = [result["hz"] for result in target_results]
            error = max(abs(hz / case[4] - 1) for hz, case in zip(measured, cases))
            if error <= TARGET_TOLERANCE:
                break
            cases = target_cases(pairs, band, curve, measured, cases)
        else:
            raise MeasurementError(f"target frequencies still {100 * error:.2f} % off "
                                   f"after {TARGET_RUNS} runs")
        print(f"target_error_pct = {100 * error:.3f}")
        results["target"] = target_results

    errors = 0
    for label, found in {**results, **extremes}.items():
        errors += report(label, found)
    if "window" in parts:
        window_figures(levels, limits, extremes["window"], sine_rises, ring_hz)
    if "target" in parts:
        found = [result for result in results["target"]
                 if (result["p"], result["s"]) == POWER_PAIR and "counters_w" in result]
        if not found:
            raise MeasurementError(f"no whole fb period at P = {POWER_PAIR[0]}, "
                                   f"S = {POWER_PAIR[1]}")
        print(f"prescaler_power_mw = {1e3 * found[0]['prescaler_w']:.3f}")
        print(f"counters_power_mw = {1e3 * found[0]['counters_w']:.3f}")
        print(f"fb_rise_ps = {1e12 * float(np.mean(rises)):.1f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    print(f"count_errors = {errors}")
    return 0


def window_figures(levels, limits, window_results, sine_rises, ring_hz):
    print(f"ring_middle_v = {levels[0]:.3f}")
    print(f"ring_amplitude_v = {levels[1]:.3f}")
    for (p, s), (hz, wrong) in limits.items():
        print(f"count_limit_p{p}_s{s}_mhz = {hz / 1e6:.1f}")
        if wrong is None:
            print(f"# P = {p}, S = {s} counted every period up to the top of the sweep, "
                  f"so its limit is a lower bound")
    limit_hz, _ = lowest_limit(list(limits.values()))
    ring_rises = np.concatenate([result["clock_rises"] for result in window_results])
    print(f"clk_div_rise_ps_ring = {1e12 * float(np.mean(ring_rises)):.1f}")
    print(f"clk_div_rise_ps_sine = {1e12 * float(np.mean(sine_rises)):.1f}")
    print(f"ring_fastest_mhz = {ring_hz / 1e6:.1f}")
    print(f"count_limit_mhz = {limit_hz / 1e6:.1f}")
    print(f"count_margin_pct = {margin_pct(limit_hz, ring_hz):.2f}")


if __name__ == "__main__":
    try:
        options = [option.removeprefix("--") for option in sys.argv[1:]]
        if len(options) > 1 or any(option not in PARTS for option in options):
            raise MeasurementError(f"usage: divider.py [--target | --limits | --window], "
                                   f"not {sys.argv[1:]}")
        sys.exit(main(options[0] if options else "all"))
    except (MeasurementError, pfdcp.MeasurementError, kit.SimulationError, OSError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
