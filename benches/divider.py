#!/usr/bin/env python3
# ==============================================================================
# divider.py   Exact count of every divide ratio, ring-driven
# ==============================================================================
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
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
TUNE_OFFSETS_V        = (-0.16, -0.08, 0.0, 0.08, 0.16)
TARGET_TOLERANCE      = 0.01
TARGET_RUNS           = 2
POWER_PAIR            = (4, 4)

# ------------------------------------------------------------------ schedule (ring cycles)
RESET_CYCLES          = 11
LOAD_CYCLES           = 3
COUNTED_PERIODS       = 2
FIRST_EDGE_CYCLES     = 10
MARGIN                = 1.05

# The count runs judge only the order of edges, so they take half the usual
# 50 steps a cycle to save CPU time. Each target vctrl is set from the tuning
# run, which uses a 5 ps step.
COUNT_STEPS_PER_CYCLE = 25

# ------------------------------------------------------------------ scan and tuning runs (s)
START_S               = 10e-9

# The ring starts near 10 ns and keeps slowing for a few ns more, so the
# tuning run opens its first window later than the scan does.
TUNE_START_S          = 16e-9

SETTLE_S              = 3e-9
WINDOW_S              = 5e-9
SLOW_WINDOW_S         = 10e-9
SCAN_STEP_S           = 10e-12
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


def deck(title, segments, vdd, max_step, stop):
    """Ring, converter and divider with the loop's loads, under a schedule.

    Each segment is a dict with start, band and vctrl, the time load at which
    p and s take its code, and the times reset and release of its rst pulse.
    rst is high from time zero, and a segment without a release keeps it high.
    """
    starts = [segment["start"] for segment in segments]
    loads = [segment["load"] for segment in segments]
    sources = []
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
    vctrl = steps(starts, [segment["vctrl"] for segment in segments])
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

* ------------------------------------------------------------------ control voltage
* The source and shunt capacitor stand in for the pump and filter.
vctl   vctrl_src  0  {vctrl}
rctl   vctrl_src  vctrl  100
cctl   vctrl  0  6.2p

* ------------------------------------------------------------------ band, divide ratio and reset
{controls}

* ------------------------------------------------------------------ oscillator and divider
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xvco   vdd 0 vctrl band3 band2 band1 band0 en ib_vco ring_p ring_n  vco
xbuf   vdd 0 ring_p ring_n ib_buf en 0 0 clk_div clk_out  cml2cmos
xpre   vdd_pre 0 clk_div mc pre_out  prescaler
xcnt   vdd_cnt 0 pre_out p2 p1 p0 s2 s1 s0 rst mc fb  counters

* ------------------------------------------------------------------ loads as in the top
rcp    vdd ib_cp  50k
cwdiv  clk_div  0  10f
xpfd   vdd 0 0 fb up up_b dn dn_b  pfd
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
wrdata wave.txt v(clk_div) v(fb) i(vpre) i(vcnt)
.endc
.end
"""


def simulate(title, segments, vdd, max_step, stop, name):
    """Run one schedule and return time, clk_div, fb and the divider's supply currents."""
    kit.run(deck(title, segments, vdd, max_step, stop), BENCH, name)
    wave = kit.workdir(BENCH) / "wave.txt"
    try:
        data = np.loadtxt(wave, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{name}: unreadable waveform ({error})") from None
    wave.rename(wave.with_name(name + ".txt"))
    if data.shape[1] != 5 or data.shape[0] < 2 or data[-1, 0] < 0.99 * stop:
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


def tune(vdd, hold):
    """Extreme bands at the hold voltage, then the tuning curve of a middle band
    and the slopes of fb's edges.

    Band 15 runs first because a set bit holds its plate firmly, while the
    weak pull-ups of band 0 leave its frequency settling by about 1 %. The
    extremes need only be near enough to schedule their runs.
    """
    plan = [(SLOWEST_BAND, hold, SLOW_WINDOW_S), (FASTEST_BAND, hold, WINDOW_S)]
    (slowest, fastest), *_ = rate_run("scan", plan, vdd, SCAN_STEP_S)
    band = middle_band(slowest, fastest, (N_RANGE[0] + N_RANGE[1]) / 2 * F_REF)
    plan = [(band, hold + offset, WINDOW_S) for offset in TUNE_OFFSETS_V]
    rates, time, fb = rate_run("tune", plan, vdd, EDGE_STEP_S, counting=True, lead=TUNE_START_S)
    curve = list(zip([vctrl for _, vctrl, _ in plan], rates))
    rises, _ = transition_times(time, fb, 0.2 * vdd, 0.8 * vdd)
    if not rises.size:
        raise MeasurementError("fb made no whole rising edge in the tuning run")
    return slowest, fastest, band, curve, rises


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
    """Counts, frequency and fb edges of every case, from one transient."""
    segments, windows = schedule(cases)
    fastest = max(case[4] for case in cases)
    step = 1.0 / (COUNT_STEPS_PER_CYCLE * fastest)
    time, clock, fb, i_pre, i_cnt = simulate(f"divider bench, {label}", segments, vdd, step,
                                             windows[-1][1], label)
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
                  "miss": is_miss(counts, n, COUNTED_PERIODS) or runts > 0}
        counted = edges_in(fb_edges, start, stop)[:COUNTED_PERIODS + 1]
        if len(counted) >= 2:
            result["prescaler_w"] = mean_power(time, i_pre, vdd, counted[0], counted[-1])
            result["counters_w"] = mean_power(time, i_cnt, vdd, counted[0], counted[-1])
        results.append(result)
    return results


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


def main():
    corner, vdd, temp = kit.corner()
    print(f"corner: {corner}")
    print(f"vdd_v = {vdd:g}")
    print(f"temp_c = {temp:g}")
    pairs = legal_pairs()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # hold voltage, extremes and tuning curve
    hold = kit.hold_voltage(BENCH, vdd)
    slowest, fastest, band, curve, rises = tune(vdd, hold)
    print(f"hold_v = {hold:.4f}")
    print(f"target_band = {band}")
    print("tuning: " + " ".join(f"{vctrl:.3f} V {hz / 1e6:.1f} MHz," for vctrl, hz in curve))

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

    # extremes of the search
    extremes = {}
    for label, band in (("slowest", SLOWEST_BAND), ("fastest", FASTEST_BAND)):
        hz = slowest if band == SLOWEST_BAND else fastest
        cases = [(p, s, band, hold, hz) for p, s in pairs]
        extremes[label] = count_run(label, cases, vdd)

    errors = report("target", target_results)
    for label, results in extremes.items():
        errors += report(label, results)
    found = [result for result in target_results
             if (result["p"], result["s"]) == POWER_PAIR and "counters_w" in result]
    if not found:
        raise MeasurementError(f"no whole fb period at P = {POWER_PAIR[0]}, S = {POWER_PAIR[1]}")
    loop_case = found[0]
    print(f"prescaler_power_mw = {1e3 * loop_case['prescaler_w']:.3f}")
    print(f"counters_power_mw = {1e3 * loop_case['counters_w']:.3f}")
    print(f"fb_rise_ps = {1e12 * float(np.mean(rises)):.1f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    print(f"count_errors = {errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, kit.SimulationError, OSError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
