#!/usr/bin/env python3
# ==============================================================================
# spur.py   Reference spur from the locked pump and Kvco
# ==============================================================================
import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import phase  # noqa: E402

BENCH = "spur"

# ------------------------------------------------------------------ loop setting
F_REF        = 50e6
PERIOD       = 1 / F_REF
TARGET       = 1.2e9        # fastest output, where Kvco is largest
STEP_V       = 0.015        # vctrl step for Kvco
MAX_STEP     = 20e-12

# ------------------------------------------------------------------ ring runs
SCAN_START   = 40e-9        # from en, past the drawn ring's slowest start at ss
GAIN_START   = 69e-9        # from en, leaves under 0.01 %
SETTLE       = 8e-9         # after each vctrl step, for the replica loop
WINDOW       = 32e-9        # counted clk_div cycles in each level, 8 or more at 250 MHz

# ------------------------------------------------------------------ pump runs
EDGE         = 100e-12
FIRST_EDGE   = 2e-9
CYCLES       = 10           # reference cycles in each pump run
SETTLED      = 4            # leading cycles left out of every measure
PLACE_RUNS   = 4
PLACED       = 2e-12        # fb's distance from the static error, as drift over slope
SLOPE_GUESS  = -3.1e4       # Icp over C1 + C2 at tt (V/s), for the first placement step only

LOADS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"]


class MeasurementError(ValueError):
    pass


# ==============================================================================
# measures
# ==============================================================================
def frequency(t, v, threshold, start, stop, min_cycles=8):
    """Mean frequency of the rising crossings of threshold in [start, stop],
    over whole cycles from the first crossing to the last."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform must be two equal finite 1-D arrays")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    edges = phase.crossings(t, v, threshold, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size - 1 < min_cycles:
        raise MeasurementError(f"{max(edges.size - 1, 0)} cycles in the window, "
                               f"{min_cycles} are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_level(t, v, start, stop):
    """Time average of v over [start, stop], by trapezoids."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform must be two equal finite 1-D arrays")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def step_gain(levels, rates):
    """Kvco, as a magnitude, from a low, high, low sequence of control levels.

    The two low readings are averaged, which cancels a drift that is linear
    in time.
    """
    if len(levels) != 3 or len(rates) != 3:
        raise MeasurementError("a step gain needs three levels and three frequencies")
    low_v = 0.5 * (levels[0] + levels[2])
    low_hz = 0.5 * (rates[0] + rates[2])
    if not levels[1] - low_v > 1e-4:
        raise MeasurementError("the middle level must lie above the other two")
    return abs(low_hz - rates[1]) / (levels[1] - low_v)


def divide_ratio(target, f_ref=F_REF):
    """N of an output frequency, which must be a whole multiple of the reference."""
    if not (math.isfinite(target) and target > 0):
        raise MeasurementError(f"{target} Hz is not an output frequency")
    n = round(target / f_ref)
    if not (n > 0 and abs(target / f_ref - n) < 1e-6):
        raise MeasurementError(f"{target / 1e6:g} MHz is not a whole multiple of the reference")
    return n


def harmonic(t, v, frequency_hz, start, cycles, points_per_cycle=200):
    """Amplitude of the component of v at frequency_hz over whole cycles from start.

    The straight line through the first and last samples is removed first. It
    is zero for a periodic signal, and for a slow drift it keeps the ramp out
    of the fundamental.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform must be two equal finite 1-D arrays")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must increase")
    if cycles < 1 or cycles != int(cycles) or frequency_hz <= 0:
        raise MeasurementError("need a positive frequency and a whole number of cycles")
    stop = start + cycles / frequency_hz
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"{cycles} cycles from {start:g} s run past the record")
    count = int(cycles) * points_per_cycle
    grid = start + np.arange(count + 1) / (points_per_cycle * frequency_hz)
    values = np.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * np.arange(count + 1) / count)
    values = values[:-1]
    phases = np.exp(-2j * np.pi * frequency_hz * (grid[:-1] - start))
    return float(2 * abs(np.sum(values * phases)) / count)


def drift(t, v, start, cycles, period):
    """Change of v per cycle between two points a whole number of cycles apart."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform must be two equal finite 1-D arrays")
    if cycles < 1 or cycles != int(cycles) or period <= 0:
        raise MeasurementError("need a positive period and a whole number of cycles")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"{cycles} cycles from {start:g} s run past the record")
    return float((np.interp(stop, t, v) - np.interp(start, t, v)) / cycles)


def spur_dbc(kvco, amplitude, f_ref):
    """Narrow-band FM sideband of a ripple of amplitude A at f_ref."""
    if kvco <= 0 or amplitude <= 0 or f_ref <= 0:
        raise MeasurementError("Kvco, ripple and reference must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


# ==============================================================================
# ring
# ==============================================================================
def ring_deck(vdd, band, control, stop, max_step):
    """Ring fixture with vctrl from a source through 100 ohm onto the filter."""
    return f"""Whexa ring gain, band {band}
.include {kit.header(BENCH)}
{kit.ring_fixture(vdd, band, cells=kit.netlist(kit.RING_CELLS + ["lpf"]))}

* ------------------------------------------------------------------ control voltage
vctl     ctl    0  {control}
rctl     ctl    vctrl  100
xlpf     vctrl vc1 0  lpf

.options method=trap
.control
set num_threads=1
tran 1p {stop:.6e} 0 {max_step:.4e}
wrdata ring_b{band}.txt v(clk_div) v(vctrl)
.endc
.end
"""


def ring_run(vdd, band, levels, target, start):
    """Frequency and mean vctrl of the ring in each of the given levels, the
    first counted from start after en's rise."""
    spans = []
    points = []
    time = 0.0
    for index, level in enumerate(levels):
        settle = kit.EN_RISE_S + start if index == 0 else SETTLE
        spans.append((time + settle, time + settle + WINDOW))
        if index:
            points.append(f"{time:.6e} {levels[index - 1]:.5f}")
            points.append(f"{time + 100e-12:.6e} {level:.5f}")
        else:
            points.append(f"0 {level:.5f}")
        time += settle + WINDOW
    control = "pwl(" + " ".join(points) + ")"
    max_step = min(MAX_STEP, 1 / (50 * 1.3 * target))
    kit.run(ring_deck(vdd, band, control, time + 0.2e-9, max_step), BENCH, f"ring_b{band}")
    t, waves = phase.read_wrdata(kit.workdir(BENCH) / f"ring_b{band}.txt", ["clk_div", "vctrl"])
    rates = [frequency(t, waves["clk_div"], vdd / 2, *span) for span in spans]
    volts = [mean_level(t, waves["vctrl"], *span) for span in spans]
    return rates, volts


def ring_gain(vdd, vhold, target):
    """Band that the logic's search keeps for target at vhold, then Kvco from
    a STEP_V step about vhold, with the frequency and mean vctrl at the step's
    centre."""
    band, _ = kit.search_band(lambda b: ring_run(vdd, b, [vhold], target, SCAN_START)[0][0],
                              divide_ratio(target))
    levels = [vhold - STEP_V / 2, vhold + STEP_V / 2, vhold - STEP_V / 2]
    stepped, volts = ring_run(vdd, band, levels, target, GAIN_START)
    kvco = step_gain(volts, stepped)
    centre_hz = 0.5 * (0.5 * (stepped[0] + stepped[2]) + stepped[1])
    centre_v = 0.5 * (0.5 * (volts[0] + volts[2]) + volts[1])
    return band, centre_hz, centre_v, kvco


# ==============================================================================
# detector, pump and filter
# ==============================================================================
def pump_deck(vdd, band, vctrl, offset, stop):
    """Detector, pump and filter wired as in the top, with ref and fb at f_ref
    and fb's edge offset after ref's.

    The ring is parked as vctrl's load. Its gates load vctrl about as they do
    while it runs, and a running ring would triple the run time.
    """
    bits = "\n".join(f"vband{k}  band{k}  0  dc {vdd * ((band >> k) & 1):g}" for k in range(4))
    width = PERIOD / 2 - EDGE
    statics = [("bias_en", vdd), ("pump_en", vdd), ("hold", 0), ("en", 0)]
    static_lines = "\n".join(f"v{name:<8} d_{name:<8} 0  dc {level:g}\n"
                             f"r{name:<8} d_{name:<8} {name:<8} 1k" for name, level in statics)
    return f"""Whexa locked pump ripple, fb {offset * 1e12:.2f} ps after ref
.include {kit.header(BENCH)}
{kit.netlist(["bias", "pfd", "cp", "lpf", "vco"])}
{kit.std_cells(LOADS)}

* ------------------------------------------------------------------ supply and controls
vsup     vdd    0  dc {vdd:g}
vload    vload  0  dc {vdd:g}
{static_lines}
{bits}

* ------------------------------------------------------------------ clocks
vref     d_ref  0  pulse(0 {vdd:g} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {width:.6e} {PERIOD:.6e})
rref     d_ref  ref_clk  50
vfb      d_fb   0  pulse(0 {vdd:g} {FIRST_EDGE + offset:.6e} {EDGE:g} {EDGE:g} {width:.6e} {PERIOD:.6e})
rfb      d_fb   fb_clk   50
cw_ref   ref_clk  0  15f
cw_fb    fb_clk   0  20f
xlogic   fb_clk 0 0 0 vload vload fbq sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------ devices
* The ring speeds up as vctrl falls, so the detector's up pulse drives the pump's sink.
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rbuf   vdd ib_buf  10k
xpfd   vdd 0 ref_clk fb_clk vdd up up_b dn dn_b  pfd
xcp    vdd 0 dn dn_b up up_b vctrl vc1 ib_cp pump_en hold  cp
xlpf   vctrl vc1 0  lpf
xvco   vdd 0 vctrl band3 band2 band1 band0 en ib_vco ring_p ring_n ring_n1p ring_n1n ring_n2p ring_n2n  vco

.ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}
* A cycle's net charge moves vc1 by microvolts, so the run is held to tight tolerances.
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
tran 1p {stop:.6e} 0 {MAX_STEP:g}
wrdata pump.txt v(vctrl) v(vc1)
.endc
.end
"""


def pump_run(vdd, band, vctrl, offset):
    """vctrl and vc1 of one run, with the start of the settled cycles."""
    stop = FIRST_EDGE + CYCLES * PERIOD
    kit.run(pump_deck(vdd, band, vctrl, offset, stop), BENCH, "pump")
    t, waves = phase.read_wrdata(kit.workdir(BENCH) / "pump.txt", ["vctrl", "vc1"])
    start = FIRST_EDGE - PERIOD / 4 + SETTLED * PERIOD
    cycles = CYCLES - SETTLED - 1
    return t, waves, start, cycles


def ripple(vdd, band, vctrl):
    """Amplitude of vctrl at f_ref with fb placed where vc1 stops drifting.

    The slope of drift against fb's offset comes from the last two runs, or
    from SLOPE_GUESS until two runs lie far enough apart.
    """
    tried = []
    offset = 0.0
    slope = SLOPE_GUESS
    for _ in range(PLACE_RUNS):
        t, waves, start, cycles = pump_run(vdd, band, vctrl, offset)
        level = drift(t, waves["vc1"], start, cycles, PERIOD)
        tried.append((offset, level))
        if len(tried) >= 2:
            (x0, y0), (x1, y1) = tried[-2], tried[-1]
            if abs(x1 - x0) >= PLACED:
                slope = (y1 - y0) / (x1 - x0)
            if slope >= 0:
                raise MeasurementError("vc1 does not fall as fb lags further")
            if abs(level / slope) <= PLACED:
                return harmonic(t, waves["vctrl"], F_REF, start, cycles), offset, level
        offset -= level / slope
    raise MeasurementError(f"fb not within {PLACED * 1e12:g} ps of the static error "
                           f"after {PLACE_RUNS} runs")


# ==============================================================================
# main
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference spur at one corner.")
    parser.add_argument("--target-mhz", type=float, default=TARGET / 1e6,
                        help="output frequency for the band and Kvco (development)")
    parser.add_argument("--kvco-only", action="store_true",
                        help="print the ring's figures and stop (development)")
    arguments = parser.parse_args(argv)
    name, vdd, temp = kit.corner()
    target = arguments.target_mhz * 1e6
    try:
        vhold = kit.hold_voltage(BENCH, vdd)
        band, band_hz, centre_v, kvco = ring_gain(vdd, vhold, target)
        print(f"hold_v = {vhold:.4f}")
        print(f"band = {band}")
        print(f"band_mhz = {band_hz / 1e6:.2f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"kvco_over_n_mhz_per_v = {kvco * F_REF / target / 1e6:.2f}")
        if arguments.kvco_only:
            return 0
        lock_v = centre_v + (band_hz - target) / kvco
        amplitude, offset, residual = ripple(vdd, band, lock_v)
        print(f"lock_vctrl_v = {lock_v:.4f}")
        print(f"fb_offset_ps = {offset * 1e12:.2f}")
        print(f"vc1_drift_uv_per_cycle = {residual * 1e6:.3f}")
        print(f"ripple_mv = {amplitude * 1e3:.4f}")
        print(f"spur_dbc = {spur_dbc(kvco, amplitude, F_REF):.2f}")
    except (MeasurementError, kit.SimulationError, ValueError) as failure:
        print(f"spur: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
