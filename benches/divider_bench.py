#!/usr/bin/env python3
# ==============================================================================
# divider_bench.py   Prescaler and counters division, duty, delay, power
# ==============================================================================
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
from waveform import (MeasurementError, check_waveform, duty,  # noqa: E402
                      falling_edges, mean_power, rising_edges)

BENCH = "divider"

# ------------------------------------------------------------------ cases
# (N, P, S), one pair for each N and both pairs for N = 20
CASES = [(16, 4, 0), (17, 4, 1), (18, 4, 2), (19, 4, 3), (20, 4, 4), (20, 5, 0),
         (21, 5, 1), (22, 5, 2), (23, 5, 3), (24, 6, 0)]
FREQUENCIES_HZ = [0.4e9, 2.6e9]
POWER_CASE = (20, 4, 4)
POWER_FREQUENCY_HZ = 1.0e9
RESET_CYCLES = 12
MIN_INTERVALS = 5


# ------------------------------------------------------------------ waveform measures
def glitches(time, volts, low, high):
    """Mid-swing crossings that turn back before reaching the far level.

    A pulse that crosses (low + high) / 2 and returns without passing high (or
    low) counts once. The segments before the first and after the last
    crossing are not judged, so a record cut during an edge is not a glitch.
    """
    time, volts = check_waveform(time, volts)
    if not low < high:
        raise MeasurementError("low level must be below high level")
    middle = 0.5 * (low + high)
    above = volts >= middle
    crossings = np.nonzero(above[1:] != above[:-1])[0] + 1
    count = 0
    for start, stop in zip(crossings[:-1], crossings[1:]):
        segment = volts[start:stop]
        if above[start] and segment.max() < high:
            count += 1
        elif not above[start] and segment.min() > low:
            count += 1
    return count


def edges_between(clock_edges, fb_edges):
    """Clock rising edges in each interval (fb[k], fb[k+1]] of successive fb edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasurementError("fewer than two fb edges")
    if clock_edges.size == 0:
        raise MeasurementError("no clock edges")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasurementError("edge times must increase")
    if clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise MeasurementError("clock record does not span the fb edges")
    counts = np.searchsorted(clock_edges, fb_edges, side="right")
    return [int(n) for n in np.diff(counts)]


def launch_delay(clock_edges, out_edges, fb_edges):
    """Delay of each fb rise from the clock edge that launched it.

    The launching edge is the last clock edge before the prescaler output edge
    that precedes the fb edge, so delays longer than a clock period are kept.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    delays = []
    for edge in np.asarray(fb_edges, dtype=float):
        outs = out_edges[out_edges < edge]
        if outs.size == 0:
            raise MeasurementError("no prescaler edge before an fb edge")
        clocks = clock_edges[clock_edges < outs[-1]]
        if clocks.size == 0:
            raise MeasurementError("no clock edge before a prescaler edge")
        delays.append(edge - clocks[-1])
    return np.array(delays)


# ------------------------------------------------------------------ deck
def deck(p, s, frequency, stop_cycles, vdd):
    period = 1.0 / frequency
    bits = {f"p{k}": (p >> k) & 1 for k in range(3)}
    bits.update({f"s{k}": (s >> k) & 1 for k in range(3)})
    statics = "\n".join(f"v{name}  {name}_src  0  pwl(0 0 1n {value * vdd:g})\nr{name}  {name}_src  {name}  1k"
                        for name, value in bits.items())
    release = RESET_CYCLES * period
    return f"""divider at P = {p}, S = {s}, {frequency / 1e9:g} GHz
.include {kit.header(BENCH)}
{kit.netlist(["prescaler", "counters"])}

* ------------------------------------------------------------------ supplies
* The supplies ramp up from zero to avoid a DC operating point on floating
* dynamic nodes, which can defeat gmin stepping.
vpre   vdd_pre  0  pwl(0 0 1n {vdd:g})
vcnt   vdd_cnt  0  pwl(0 0 1n {vdd:g})
vdrv   vdd_drv  0  pwl(0 0 1n {vdd:g})

* ------------------------------------------------------------------ clock source and driver
* The inverter pair copies the clk_div stage of the CML-to-CMOS converter.
vclk   clk_src  0  pulse(0 {vdd:g} {period / 2:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
rclk   clk_src  clk_a  100
xpa    clk_b  clk_a  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xna    clk_b  clk_a  0        0        sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpb    clk    clk_b  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=4.0  l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb    clk    clk_b  0        0        sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cclk   clk    0  5f

* ------------------------------------------------------------------ divide ratio and reset
{statics}
vrst   rst_src  0  pwl(0 0 1n {vdd:g} {release:.4e} {vdd:g} {release + 100e-12:.4e} 0)
rrst   rst_src  rst  1k

* ------------------------------------------------------------------ device and load
xpre   vdd_pre  0  clk  mc  pout  prescaler
xcnt   vdd_cnt  0  pout  p2 p1 p0 s2 s1 s0  rst  mc  fb  counters
cpfd   fb  0  5f    $ PFD input
clogic fb  0  2f    $ fb_clk flip-flop pin
cwire  fb  0  20f   $ route to the PFD and the logic

* Breakpoints closer than 0.1 ps are merged. Without this a clock breakpoint
* at 129 ns of the 1 GHz run cut the step to 2.5e-23 s and aborted the run.
.options method=trap minbreak=1e-13
.tran {period / 50:.4e} {stop_cycles * period:.4e} 0 {period / 50:.4e}
.control
set num_threads=1
set wr_singlescale
run
wrdata wave.txt v(clk) v(pout) v(fb) i(vpre) i(vcnt)
.endc
.end
"""


def simulate(n, p, s, frequency, vdd):
    stop_cycles = RESET_CYCLES + 5 * p + (MIN_INTERVALS + 1) * n + 5
    name = f"n{n}_p{p}_s{s}_f{frequency / 1e6:.0f}"
    kit.run(deck(p, s, frequency, stop_cycles, vdd), BENCH, name)
    wave = kit.workdir(BENCH) / "wave.txt"
    data = np.loadtxt(wave)
    wave.rename(wave.with_name(name + ".txt"))
    if data.ndim != 2 or data.shape[1] != 6:
        raise MeasurementError(f"{name}: unexpected waveform columns")

    # ngspice repeats the time point at each source breakpoint
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return name, data[keep]


# ------------------------------------------------------------------ figures
def analyse(name, data, n, frequency, vdd):
    time, clock, out, fb = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    half = vdd / 2
    release = RESET_CYCLES / frequency
    clock_edges = rising_edges(time, clock, half)
    out_edges = rising_edges(time, out, half)
    fb_rises = rising_edges(time, fb, half)
    fb_falls = falling_edges(time, fb, half)

    # fb low under reset, no runt pulses after it
    errors = int(np.sum(fb_rises < release))
    fb_rises = fb_rises[(fb_rises > release) & (fb_rises < clock_edges[-1])]
    after = time > release
    for wave in (out, fb):
        errors += glitches(time[after], wave[after], 0.2 * vdd, 0.8 * vdd)
    if fb_rises.size < MIN_INTERVALS + 1:
        raise MeasurementError(f"{name}: only {fb_rises.size} fb edges after reset")

    counts = edges_between(clock_edges, fb_rises)
    errors += sum(1 for count in counts if count != n)
    delays = launch_delay(clock_edges, out_edges, fb_rises)
    figures = {
        "fb_duty_pct": 100 * duty(fb_rises, fb_falls),
        "delay_ps": 1e12 * float(np.mean(delays)),
        "delay_spread_ps": 1e12 * float(np.ptp(delays)),
    }
    return counts, errors, figures, fb_rises


def main():
    corner, vdd, temp = kit.corner()
    print(f"corner: {corner}")
    print(f"vdd_v = {vdd:g}")
    print(f"temp_c = {temp:g}")
    total_errors = 0
    for n, p, s in CASES:
        for frequency in FREQUENCIES_HZ:
            name, data = simulate(n, p, s, frequency, vdd)
            counts, errors, figures, _ = analyse(name, data, n, frequency, vdd)
            total_errors += errors
            print(f"{name}_edges: {' '.join(str(c) for c in counts)}")
            print(f"{name}_count_errors = {errors}")
            for key, value in figures.items():
                print(f"{name}_{key} = {value:.1f}")

    n, p, s = POWER_CASE
    name, data = simulate(n, p, s, POWER_FREQUENCY_HZ, vdd)
    counts, errors, figures, fb_rises = analyse(name, data, n, POWER_FREQUENCY_HZ, vdd)
    total_errors += errors
    start, stop = fb_rises[0], fb_rises[-1]
    prescaler_mw = 1e3 * mean_power(data[:, 0], data[:, 4], vdd, start, stop)
    counters_mw = 1e3 * mean_power(data[:, 0], data[:, 5], vdd, start, stop)
    print(f"{name}_edges: {' '.join(str(c) for c in counts)}")
    print(f"prescaler_power_mw = {prescaler_mw:.3f}")
    print(f"counters_power_mw = {counters_mw:.3f}")
    print(f"count_errors = {total_errors}")
    return 1 if total_errors else 0


if __name__ == "__main__":
    sys.exit(main())
