#!/usr/bin/env python3
# ==============================================================================
# vco_bench.py   Band tuning, loop gain and power of the oscillator
# ==============================================================================
"""Runs vco and cml2cmos together, loaded by the prescaler and the output
buffers, at the corner in $WHEXA_CORNER, and prints the figures as
name = number."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
from waveform import (MeasurementError, check_waveform, duty,  # noqa: E402
                      falling_edges, mean_power, rising_edges)

BENCH = "vco"

# ------------------------------------------------------------------ control window (V)
WINDOW_LOW = 0.50
WINDOW_MID = 0.85
WINDOW_HIGH = 1.20
KVCO_STEP = 0.05

# ------------------------------------------------------------------ runs
BANDS = range(16)
MIN_CYCLES = 10
SETTLE_S = 3e-9
EN_RISE_S = 0.2e-9
START_S = 12e-9
SETTLE_S_PER_V = 15e-9
STEPS_PER_CYCLE = 50
MAX_STEP_S = 20e-12
TARGET_HZ = 1.0e9
TARGET_TOLERANCE = 2e-4
DIVIDE = 20
SEARCH_RUNS = 4
MODES_BAND = 5
RESTART_MAX_S = 10e-9

# Segment lengths come from a frequency guess that errs low, so that a
# segment holds enough cycles at the slow corner. One that does not is rerun
# longer.
GUESS_MID_HZ = {"tt": 1.3e9, "ss": 0.8e9, "ff": 2.2e9}
GUESS_MID_OTHER_HZ = 0.8e9
GUESS_BAND_STEP = 0.14
GUESS_SLOPE_PER_V = 1.9
GUESS_MIN_HZ = 0.1e9


COLUMNS = ["v(clk_div)", "v(vctrl)", "i(vvco)", "i(vbuf)", "v(clk_out)", "v(ref)"]


# ==============================================================================
# waveform measures
# ==============================================================================
def frequency(time, volts, threshold, start, stop, min_cycles=MIN_CYCLES):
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


def duty_cycle(time, volts, threshold, start, stop):
    """Mean high fraction of the whole periods in [start, stop]."""
    rises = rising_edges(time, volts, threshold)
    falls = falling_edges(time, volts, threshold)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    return duty(rises, falls)


def crossing_voltage(points, target):
    """Control voltage at which a tuning curve [(vctrl, hz), ...] reaches target.

    The curve is interpolated linearly between its points, which need not be
    sorted. None when the target lies outside the curve.
    """
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def nearest_band(curves, target, mid):
    """(band, vctrl) of the band that reaches target nearest the mid voltage.

    curves maps each band to its tuning points [(vctrl, hz), ...].
    """
    candidates = []
    for band, points in curves.items():
        vctrl = crossing_voltage(points, target)
        if vctrl is not None:
            candidates.append((abs(vctrl - mid), band, vctrl))
    if not candidates:
        raise MeasurementError("no band reaches the target frequency within the window")
    _, band, vctrl = min(candidates)
    return band, vctrl


def band_overlaps(curves):
    """Overlap of each pair of adjacent bands as a share of their step.

    curves[k] is (f_low, f_mid, f_high) of band k, where band k + 1 is the
    slower one. The overlap is the part of the frequency range that both
    bands reach, and the step is the difference of their mid-window
    frequencies.
    """
    overlaps = []
    for fast, slow in zip(curves[:-1], curves[1:]):
        step = fast[1] - slow[1]
        if step <= 0:
            raise MeasurementError("bands are not in falling order at mid window")
        shared = min(max(fast), max(slow)) - max(min(fast), min(slow))
        overlaps.append(100.0 * shared / step)
    return overlaps


# ==============================================================================
# deck
# ==============================================================================
def guess_hz(band, vctrl):
    """Low guess of a band's frequency, for sizing a segment and the time step."""
    mid = GUESS_MID_HZ.get(kit.corner()[0], GUESS_MID_OTHER_HZ)
    ratio = max(1.0 + GUESS_SLOPE_PER_V * (WINDOW_MID - vctrl), 0.0)
    return max(mid * ratio / (1.0 + GUESS_BAND_STEP * band), GUESS_MIN_HZ)


def settle_time(previous, vctrl):
    """Time the replica loop and the ring need after a step of the control voltage."""
    if previous is None:
        return START_S
    return SETTLE_S + SETTLE_S_PER_V * abs(vctrl - previous)


def segments_for(band, voltages, vdd, stretches=None):
    """(vctrl, start, stop, settled) of each step of the control voltage."""
    stretches = stretches or [1.0] * len(voltages)
    segments = []
    start = 0.0
    previous = None
    for vctrl, stretch in zip(voltages, stretches):
        settle = settle_time(previous, vctrl)
        length = settle + stretch * (MIN_CYCLES + 3) / guess_hz(band, vctrl)
        segments.append((vctrl, start, start + length, start + settle))
        start += length
        previous = vctrl
    return segments


def control_source(segments):
    """PWL steps of the control voltage with 100 ps edges."""
    points = [f"0 {segments[0][0]:.5f}"]
    for (v0, _, stop, _), (v1, _, _, _) in zip(segments[:-1], segments[1:]):
        points.append(f"{stop:.6e} {v0:.5f}")
        points.append(f"{stop + 100e-12:.6e} {v1:.5f}")
    return "pwl(" + " ".join(points) + ")"


def deck(band, segments, vdd, name, header, modes=None):
    """Deck of one run. modes, where given, holds PWL sources for en and bypass."""
    modes = modes or {"en": f"pwl(0 0 {EN_RISE_S:.3e} 0 {EN_RISE_S + 100e-12:.3e} {vdd:g})",
                      "bypass": "0"}
    stop = segments[-1][2]
    fastest = max(guess_hz(band, segment[0]) for segment in segments)
    step = min(MAX_STEP_S, 1.0 / (STEPS_PER_CYCLE * fastest * 1.5))
    bits = "\n".join(f"vband{k}  band{k}  0  {vdd * ((band >> k) & 1):g}" for k in range(4))
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f"""oscillator band {band}
.include {header}
{kit.netlist(["vco", "cml2cmos", "prescaler"])}
.include {cells}

* ------------------------------------------------------------------ supplies
vvco   vdd_vco  0  {vdd:g}
vbuf   vdd_buf  0  {vdd:g}
vload  vdd_load 0  {vdd:g}

* ------------------------------------------------------------------ bias
* Ideal 20 uA sinks stand in for the bias cell's mirror outputs.
ivco   ib_vco  0  20u
ibuf   ib_buf  0  20u

* ------------------------------------------------------------------ control voltage
* The source and shunt capacitor stand in for the loop filter.
vctl   ctl_src  0  {control_source(segments)}
rctl   ctl_src  vctrl  100
cctl   vctrl  0  6.2p

* ------------------------------------------------------------------ band and modes
{bits}
ven    en      0  {modes["en"]}
vbyp   bypass  0  {modes["bypass"]}
vref   ref_src 0  pulse(0 {vdd:g} 1n 100p 100p 9.9n 20n)
rref   ref_src ref 50

* ------------------------------------------------------------------ devices
xvco   vdd_vco 0 vctrl band3 band2 band1 band0 en ib_vco out_p out_n  vco
xbuf   vdd_buf 0 out_p out_n ib_buf en bypass ref clk_div clk_out   cml2cmos

* ------------------------------------------------------------------ loads
vmc    mc  0  0
xdiv   vdd_load 0 clk_div mc div_out  prescaler
xo1    clk_out 0 0 vdd_load vdd_load o1  sky130_fd_sc_hd__clkbuf_4
xo2    clk_out 0 0 vdd_load vdd_load o2  sky130_fd_sc_hd__clkbuf_4
xo3    clk_out 0 0 vdd_load vdd_load o3  sky130_fd_sc_hd__clkbuf_4
xo4    clk_out 0 0 vdd_load vdd_load o4  sky130_fd_sc_hd__clkbuf_4
cwout  clk_out 0 100f

.options method=trap minbreak=1e-13
.tran {step:.3e} {stop + 0.2e-9:.6e} 0 {step:.3e}
.control
set num_threads=1
set wr_singlescale
run
wrdata {name}.txt {" ".join(COLUMNS)}
.endc
.end
"""


def simulate(band, segments, vdd, name, header, modes=None):
    """Run one deck and return its time and the vectors of COLUMNS."""
    if os.environ.get("VCO_BENCH_TRACE"):
        print(f"trace: {name} {segments[-1][2] * 1e9:.1f} ns", file=sys.stderr)
    kit.run(deck(band, segments, vdd, name, header, modes), BENCH, name)
    path = kit.workdir(BENCH) / f"{name}.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{name}: unreadable waveform ({error})") from None
    if data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 2:
        raise MeasurementError(f"{name}: unexpected waveform shape {data.shape}")

    # ngspice repeats the time point at each source breakpoint
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


def measure(band, voltages, vdd, name, header):
    """Frequency, duty and swing at each control voltage of one run.

    A run whose segments hold too few cycles is repeated with longer ones.
    The duty is None where clk_div does not toggle cleanly.
    """
    stretches = [1.0] * len(voltages)
    for attempt in range(3):
        segments = segments_for(band, voltages, vdd, stretches)
        time, waves = simulate(band, segments, vdd, name, header)
        clock, i_vco, i_buf = waves["v(clk_div)"], waves["i(vvco)"], waves["i(vbuf)"]
        rates = []
        for index, (_, start, stop, settled) in enumerate(segments):
            try:
                rates.append(frequency(time, clock, vdd / 2, settled, stop))
            except MeasurementError as error:
                rates.append(None)
                last = error
                edges = rising_edges(time, clock, vdd / 2)
                seen = np.count_nonzero((edges >= settled) & (edges <= stop))
                stretches[index] *= 1.3 * (MIN_CYCLES + 1) / max(seen, 1)
        if None not in rates:
            break
    else:
        raise MeasurementError(f"{name}: {last}")

    points = []
    for (vctrl, _, stop, begin), hz in zip(segments, rates):
        window = (time >= begin) & (time <= stop)
        try:
            duty = duty_cycle(time, clock, vdd / 2, begin, stop)
        except MeasurementError:
            duty = None
        points.append({
            "vctrl": vctrl,
            "hz": hz,
            "duty": duty,
            "low": float(clock[window].min()),
            "high": float(clock[window].max()),
            "vco_w": mean_power(time, i_vco, vdd, begin, stop),
            "buf_w": mean_power(time, i_buf, vdd, begin, stop),
        })
    return points


def check_modes(vdd, header):
    """Parking with en low, restart from en alone, and the bypass selector."""
    park, restart, bypass, stop = 12e-9, 24e-9, 44e-9, 114e-9
    edge = 100e-12
    modes = {
        "en": f"pwl(0 0 {EN_RISE_S:.4e} 0 {EN_RISE_S + edge:.4e} {vdd:g} "
              f"{park:.4e} {vdd:g} {park + edge:.4e} 0 "
              f"{restart:.4e} 0 {restart + edge:.4e} {vdd:g})",
        "bypass": f"pwl(0 0 {bypass:.4e} 0 {bypass + edge:.4e} {vdd:g})",
    }
    time, waves = simulate(MODES_BAND, [(WINDOW_MID, 0.0, stop, 0.0)], vdd, "modes", header, modes)
    clock, output, ref = waves["v(clk_div)"], waves["v(clk_out)"], waves["v(ref)"]
    figures = {}

    # parked outputs and supply current
    parked = (time >= park + 2e-9) & (time <= restart)
    figures["parked_high_v"] = float(max(clock[parked].max(), output[parked].max()))
    figures["parked_vco_ua"] = 1e6 * mean_power(time, waves["i(vvco)"], vdd, park + 4e-9, restart) / vdd
    figures["parked_cml2cmos_ua"] = (1e6 * mean_power(time, waves["i(vbuf)"], vdd, park + 4e-9, restart)
                                     / vdd)

    # restart without a kick, then bypass
    edges = rising_edges(time, clock, vdd / 2)
    after = edges[edges > restart]
    figures["restart_ns"] = 1e9 * float(after[0] - restart) if after.size else float("nan")
    figures["bypass_clk_div_cycles"] = int(np.count_nonzero(edges > bypass + 5e-9))
    ref_edges = rising_edges(time, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges > bypass + 5e-9]
    out_edges = rising_edges(time, output, vdd / 2)
    out_edges = out_edges[out_edges > bypass + 5e-9]
    figures["bypass_ref_edges"] = int(ref_edges.size)
    figures["bypass_out_edges"] = int(out_edges.size)
    delays = [out - ref_edges[ref_edges < out][-1] for out in out_edges if np.any(ref_edges < out)]
    figures["bypass_delay_ps"] = 1e12 * float(max(delays)) if delays else float("nan")

    failures = 0
    failures += figures["parked_high_v"] > 0.1 * vdd
    failures += not after.size or figures["restart_ns"] > RESTART_MAX_S * 1e9
    failures += np.count_nonzero((edges > restart) & (edges < bypass)) < MIN_CYCLES // 2
    failures += figures["bypass_clk_div_cycles"] < MIN_CYCLES
    failures += figures["bypass_out_edges"] != figures["bypass_ref_edges"] or not delays
    failures += bool(delays) and max(delays) > 1e-9
    figures["mode_failures"] = int(failures)
    return figures


# ==============================================================================
# figures
# ==============================================================================
def band_voltages():
    return [WINDOW_LOW, WINDOW_MID - KVCO_STEP, WINDOW_MID, WINDOW_MID + KVCO_STEP, WINDOW_HIGH]


def lock_point(curves, vdd, header):
    """Band and control voltage of TARGET_HZ nearest mid window, refined by runs."""
    band, vctrl = nearest_band({band: [(p["vctrl"], p["hz"]) for p in points]
                                for band, points in curves.items()}, TARGET_HZ, WINDOW_MID)

    # secant search on the middle step, with the outer steps giving Kvco
    tried = []
    for run in range(SEARCH_RUNS):
        voltages = [vctrl - KVCO_STEP, vctrl, vctrl + KVCO_STEP]
        points = measure(band, voltages, vdd, f"lock_{run}", header)
        tried.append((vctrl, points[1]["hz"]))
        if abs(points[1]["hz"] / TARGET_HZ - 1) <= TARGET_TOLERANCE:
            return band, vctrl, points
        slope = (points[2]["hz"] - points[0]["hz"]) / (2 * KVCO_STEP)
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        vctrl += (TARGET_HZ - points[1]["hz"]) / slope
    raise MeasurementError(f"control voltage search missed {TARGET_HZ / 1e9:g} GHz "
                           f"by {abs(points[1]['hz'] / TARGET_HZ - 1) * 100:.3f} %")


def main():
    corner, vdd, temp = kit.corner()
    print(f"corner {corner}: vdd {vdd:g} V, temp {temp:g} C, schematic")
    print("frequency falls as vctrl rises, and Kvco is printed as a magnitude")
    jobs = int(os.environ.get("VCO_BENCH_JOBS", os.cpu_count() or 1))

    # Write the header once, since the runs below share it and go in parallel.
    header = kit.header(BENCH)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {band: pool.submit(measure, band, band_voltages(), vdd, f"band{band:02d}", header)
                   for band in BANDS}
        curves = {band: future.result() for band, future in futures.items()}

    # per band
    triples = []
    duties = []
    lows = []
    highs = []
    for band in BANDS:
        low, below, mid, above, high = curves[band]
        kvco = (below["hz"] - above["hz"]) / (2 * KVCO_STEP)
        triples.append((low["hz"], mid["hz"], high["hz"]))
        for point in curves[band]:
            duties.append(point["duty"])
            lows.append(point["low"])
            highs.append(point["high"])
        print(f"band{band:02d}_low_mhz = {low['hz'] / 1e6:.1f}")
        print(f"band{band:02d}_mid_mhz = {mid['hz'] / 1e6:.1f}")
        print(f"band{band:02d}_high_mhz = {high['hz'] / 1e6:.1f}")
        print(f"band{band:02d}_kvco_mhz_per_v = {kvco / 1e6:.0f}")
    for band in list(BANDS)[:-1]:
        step = 1 - triples[band + 1][1] / triples[band][1]
        print(f"band{band:02d}_step_pct = {100 * step:.2f}")

    # range and overlap
    every = [hz for triple in triples for hz in triple]
    overlaps = band_overlaps(triples)
    print(f"window_low_v = {WINDOW_LOW:.2f}")
    print(f"window_high_v = {WINDOW_HIGH:.2f}")
    print(f"lowest_mhz = {min(every) / 1e6:.1f}")
    print(f"highest_mhz = {max(every) / 1e6:.1f}")
    print(f"overlap_pct = {min(overlaps):.0f}")
    clean = [duty for duty in duties if duty is not None]
    print(f"unclean_points = {len(duties) - len(clean)}")
    print(f"duty_min_pct = {100 * min(clean):.1f}")
    print(f"duty_max_pct = {100 * max(clean):.1f}")
    print(f"clk_div_low_v = {max(lows):.3f}")
    print(f"clk_div_high_v = {min(highs):.3f}")

    # enable and bypass
    for key, value in check_modes(vdd, header).items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{key} = {text}")

    # lock point and power
    band, vctrl, points = lock_point(curves, vdd, header)
    kvco = (points[0]["hz"] - points[2]["hz"]) / (2 * KVCO_STEP)
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"lock_mhz = {points[1]['hz'] / 1e6:.2f}")
    print(f"lock_kvco_mhz_per_v = {kvco / 1e6:.0f}")
    print(f"lock_kvco_per_n_mhz_per_v = {kvco / DIVIDE / 1e6:.1f}")
    print(f"vco_power_mw = {points[1]['vco_w'] * 1e3:.3f}")
    print(f"cml2cmos_power_mw = {points[1]['buf_w'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, kit.SimulationError) as error:
        print(f"vco_bench: {error}", file=sys.stderr)
        sys.exit(1)
