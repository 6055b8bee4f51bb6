#!/usr/bin/env python3
# ==============================================================================
# model.py   Phase-domain model from block simulations
# ==============================================================================
import argparse
import concurrent.futures
import dataclasses
import pathlib
import resource
import sys
import threading

import numpy as np

# The root goes ahead of benches/, since this file's name would hide the model package.
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from model.loop import (Loop, ParameterError, bandwidth_hz, crossover_hz,  # noqa: E402
                        peaking_db, phase_margin_deg)
from model.step import Pump, step_errors                         # noqa: E402
from model import coldstart, timeloop                            # noqa: E402
import bands                                                     # noqa: E402
import filter_bench                                              # noqa: E402
import kit                                                       # noqa: E402
import loop as transistor_loop                                   # noqa: E402
import ramp                                                      # noqa: E402
from waveform import MeasurementError  # noqa: E402

BENCH = "model"

# ------------------------------------------------------------------ loop setting
F_REF            = 50e6
PERIOD           = 1 / F_REF
DIVIDES          = range(16, 25)
LOOP_DIVIDE      = 20
JITTER_DIVIDES   = (16, 20, 24)
BANDS            = range(16)
STEP             = 0.5e-9
SETTLE_CYCLE     = 40
COMPARED         = 73

# ------------------------------------------------------------------ ring runs (times from en's rise)
EDGE             = 100e-12
MAX_STEP         = kit.SCAN_MAX_STEP_S
KVCO_STEP        = 15e-3
SLOPE_GUESS      = 2.0         # Kvco/f per volt, first lock run without a measured slope
LOCK_TOLERANCE   = 3e-3
LOCK_RUNS        = 4

# ------------------------------------------------------------------ lock plateaus (times from en's rise)
LOCK_START       = 55e-9       # ring's start settled to 2e-4 of its frequency
PLATEAU_SETTLE   = 4e-9
PLATEAU_SETTLE_PER_V = 250e-9
PLATEAU_CYCLES   = 8
PLATEAU_SPACING  = 0.03        # widest step between plateaus of a band (V)
PLATEAU_MARGIN   = 0.9         # slowest expected share of a plateau's estimated frequency

# ------------------------------------------------------------------ pump and detector
SWEEP_STEP       = 0.005
SWEEP_MARGIN     = 0.2         # from each rail
SWEEP_AROUND     = 6           # steps each side of one vctrl, loop bench
DETECTOR_ERRORS  = [0.0, 100e-12, -100e-12, 300e-12, -300e-12]
DETECTOR_STEP    = 20e-12
FIRST_REF        = 5e-9
WINDOW_TOLERANCE = 0.05


class BenchError(RuntimeError):
    pass


def level(bit, vdd):
    return f"{vdd if bit else 0:g}"


# ==============================================================================
# measures
# ==============================================================================
def detector_fit(errors, charges, icp):
    """Gain and static error from each cycle's net charge into vctrl.

    Reference leading (positive error) sinks charge, so the charge falls
    with error. The gain is the slope over -Icp, and the static error is the
    error at which the fitted charge is zero.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or np.unique(errors).size < 2:
        raise BenchError("detector fit needs charges at two or more distinct errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("detector charges hold a non-finite value")
    if not (np.isfinite(icp) and icp > 0):
        raise BenchError(f"pump current {icp} is not positive")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope >= 0:
        raise BenchError("net charge does not fall as the reference leads: wrong sign")
    return -slope / icp, -offset / slope


def spread(values):
    """Least and greatest of a list of per-N figures; an empty or non-finite list raises."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("per-N figures missing or not finite")
    return float(values.min()), float(values.max())


def window_misses(points, low, high):
    """Reason for each lock point that lies outside the control window low to high."""
    if not low < high:
        raise BenchError(f"control window {low} to {high} V is empty")
    return {case: f"lock point {point['vctrl']:.3f} V is outside the control window "
                  f"{low:.3f} to {high:.3f} V"
            for case, point in points.items() if not low <= point["vctrl"] <= high}


def loop_rows(figures, missed):
    """Least and greatest bandwidth and the greatest peaking over every case.

    figures maps each case to its (bandwidth, peaking). A case in missed has
    no lock point, so the rows cannot be judged and None is returned.
    """
    if missed:
        return None
    bandwidths = [bandwidth for bandwidth, _ in figures.values()]
    peaks = [peak for _, peak in figures.values()]
    return (*spread(bandwidths), spread(peaks)[1])


def model_error_pct(model, transistors, last_cycle=SETTLE_CYCLE, step=STEP):
    """Largest difference of the two per-cycle errors over cycles 0 to last_cycle, in % of step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.size <= last_cycle or transistors.size <= last_cycle:
        raise BenchError(f"both error lists need cycles 0 to {last_cycle}")
    difference = model[:last_cycle + 1] - transistors[:last_cycle + 1]
    if not np.all(np.isfinite(difference)):
        raise BenchError("error lists hold a non-finite value")
    return float(np.max(np.abs(difference)) / abs(step) * 100)


# ==============================================================================
# ring: bias, oscillator and converter with their loads
# ==============================================================================
def ring_deck(vdd, runs):
    control = "\n".join(kit.ring_run_lines(run, vdd, MAX_STEP) for run in runs)
    return f"""Whexa ring and converter at fixed vctrl
.include {kit.header(BENCH)}
{kit.ring_fixture(vdd)}

* ------------------------------------------------------------------ control voltage
vctrl  vctrl  0  dc 0.9

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
{control}
.endc
.end
"""


def ring_frequencies(vdd, runs, deck_name):
    """Oscillator frequency of each run, from clk_div after its settling time.

    The runs are shared among kit.RUN_JOBS decks, deck_name_0 and on, run at
    once. Each tran of a deck computes its own operating point.
    """
    parts = kit.split(runs, kit.RUN_JOBS)
    kit.run_all({f"{deck_name}_{index}": ring_deck(vdd, part) for index, part in enumerate(parts)},
                BENCH)
    folder = kit.workdir(BENCH)
    return np.array([kit.ring_run_frequency(run, folder, vdd) for run in runs])


def band_scan(vdd, hold_v):
    """Every band's frequency at the hold voltage, and Kvco of the end bands there."""
    runs = [kit.RingRun(f"scan{band:02d}", band, hold_v) for band in BANDS]
    ends = (BANDS[0], BANDS[-1])
    for band in ends:
        for side, sign in (("low", -1), ("high", 1)):
            runs.append(kit.RingRun(f"scan{band:02d}_{side}", band, hold_v + sign * KVCO_STEP / 2))
    found = ring_frequencies(vdd, runs, "scan")
    scan = found[:len(BANDS)]
    gains = {band: (found[len(BANDS) + 2 * index] - found[len(BANDS) + 2 * index + 1]) / KVCO_STEP
             for index, band in enumerate(ends)}
    if min(gains.values()) <= 0:
        raise BenchError("an end band does not speed up as vctrl falls")
    return scan, gains


def lock_points(vdd, hold_v, scan, cases, slopes=None):
    """vctrl and Kvco of the lock point of each case (N, band).

    The first estimate of a case steps from the band's frequency at the hold
    voltage with slopes[band] (Kvco/f per volt there, SLOPE_GUESS if none).
    Each round runs every band of the unfinished cases once, on plateaus
    that span the estimates of its cases, and a fit to the plateaus gives
    each case's lock point and Kvco. A lock point that lies more than
    KVCO_STEP / 2 beyond the plateaus becomes the next round's estimate. A
    case that leaves the ring's runs or does not converge gets a reason in
    place of its point, and the caller fails the rows that need it.
    """
    slopes = np.full(len(BANDS), SLOPE_GUESS) if slopes is None else np.asarray(slopes, dtype=float)
    if slopes.shape != (len(BANDS),) or not np.all(np.isfinite(slopes)) or np.any(slopes <= 0):
        raise BenchError(f"lock points need {len(BANDS)} positive slopes")
    points, missed = {}, {}
    estimates = {(n, band): hold_v + (1 - n * F_REF / scan[band]) / slopes[band]
                 for n, band in cases}

    for round_ in range(LOCK_RUNS):
        for case, vctrl in list(estimates.items()):
            if not 0.2 <= vctrl <= vdd - 0.2:
                missed[case] = f"needs vctrl {vctrl:.3f} V, beyond the ring's runs"
                del estimates[case]
        if not estimates:
            break

        sweeps = []
        for band in sorted({band for _, band in estimates}):
            volts = plateau_voltages([vctrl for (_, other), vctrl in estimates.items() if other == band])
            expected = scan[band] * (1 - slopes[band] * (volts - hold_v))
            sweeps.append(Sweep(band, tuple(volts), tuple(np.maximum(expected, scan[band] / 4))))
        found = sweep_frequencies(vdd, sweeps, f"lock{round_}")

        for sweep, frequencies in zip(sweeps, found):
            for n, band in [case for case in estimates if case[1] == sweep.band]:
                try:
                    vctrl, kvco = lock_fit(sweep.volts, frequencies, n * F_REF)
                except BenchError as failure:
                    missed[(n, band)] = str(failure)
                    del estimates[(n, band)]
                    continue
                if sweep.volts[0] - KVCO_STEP / 2 <= vctrl <= sweep.volts[-1] + KVCO_STEP / 2:
                    points[(n, band)] = {"band": band, "vctrl": vctrl, "kvco": kvco,
                                         "frequency_error": 0.0}
                    del estimates[(n, band)]
                else:
                    estimates[(n, band)] = vctrl

    for case in estimates:
        missed[case] = f"no lock point within {KVCO_STEP / 2 * 1e3:.1f} mV of its plateaus after {LOCK_RUNS} runs"
    return points, missed


# ==============================================================================
# lock plateaus: one ring run a band, vctrl stepped through its lock points
# ==============================================================================
@dataclasses.dataclass
class Sweep:
    """One run of the ring fixture in band, vctrl held at each of volts in
    turn, each plateau sized for its expected frequency in Hz."""
    band: int
    volts: tuple
    expected: tuple


def plateau_voltages(estimates, spacing=PLATEAU_SPACING):
    """vctrl of a band's plateaus, evenly spaced by at most spacing from
    KVCO_STEP / 2 below the lowest estimate to as far above the highest.
    A lone estimate gets the pair of plateaus around it."""
    estimates = np.asarray(estimates, dtype=float)
    if estimates.ndim != 1 or estimates.size == 0 or not np.all(np.isfinite(estimates)):
        raise BenchError("plateaus need one or more finite lock estimates")
    low, high = estimates.min() - KVCO_STEP / 2, estimates.max() + KVCO_STEP / 2
    count = int(np.ceil((high - low) / spacing - 1e-9)) + 1
    return np.linspace(low, high, max(count, 2))


def plateau_windows(volts, expected):
    """(start, stop) of the measurement on each plateau, from en's rise.

    vctrl steps to the next plateau at each stop. The first plateau is
    measured from LOCK_START, past the ring's start, and each later one
    from a settling time that grows with its step. Each window holds
    PLATEAU_CYCLES + 1 cycles at PLATEAU_MARGIN of the expected frequency.
    """
    volts = np.asarray(volts, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if volts.ndim != 1 or volts.size == 0 or volts.shape != expected.shape:
        raise BenchError("each plateau needs one expected frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(expected)) and np.all(expected > 0)):
        raise BenchError("plateau voltages and frequencies must be finite, frequencies positive")
    windows, start = [], LOCK_START
    for index, (vctrl, hz) in enumerate(zip(volts, expected)):
        if index:
            start = windows[-1][1] + PLATEAU_SETTLE + PLATEAU_SETTLE_PER_V * abs(vctrl - volts[index - 1])
        windows.append((start, start + (PLATEAU_CYCLES + 1) / (PLATEAU_MARGIN * hz)))
    return windows


def plateau_source(volts, windows):
    """PWL of vctrl that steps to each next plateau at the end of a window."""
    points = [f"0 {volts[0]:.6f}"]
    for (before, after), (_, stop) in zip(zip(volts[:-1], volts[1:]), windows[:-1]):
        at = kit.EN_RISE_S + stop
        points += [f"{at:.6e} {before:.6f}", f"{at + EDGE:.6e} {after:.6f}"]
    return "pwl(" + " ".join(points) + ")"


def plateau_frequencies(time, volts, threshold, windows, cycles=PLATEAU_CYCLES):
    """Mean frequency of the whole cycles of rising crossings in each window."""
    return np.array([bands.frequency(time, volts, threshold, start, stop, cycles)
                     for start, stop in windows])


def sweep_deck(vdd, sweep, windows, name):
    stop = kit.EN_RISE_S + windows[-1][1] + EDGE
    return f"""Whexa ring and converter on vctrl plateaus
.include {kit.header(BENCH)}
{kit.ring_fixture(vdd, sweep.band)}

* ------------------------------------------------------------------ control voltage
vctrl  vctrl  0  {plateau_source(sweep.volts, windows)}

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
tran 1p {stop:.6e} 0 {MAX_STEP:g}
wrdata {name}.txt v(clk_div)
.endc
.end
"""


def sweep_frequencies(vdd, sweeps, deck_name):
    """Frequency on every plateau of each sweep, one deck a sweep
    (deck_name_bNN), kit.RUN_JOBS of them at once."""
    plans = {f"{deck_name}_b{sweep.band:02d}": (sweep, plateau_windows(sweep.volts, sweep.expected))
             for sweep in sweeps}
    kit.run_all({name: sweep_deck(vdd, sweep, windows, name) for name, (sweep, windows) in plans.items()},
                BENCH)
    folder = kit.workdir(BENCH)
    found = []
    for name, (sweep, windows) in plans.items():
        try:
            data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise kit.SimulationError(f"{name}: unreadable waveform ({error})") from None
        if data.shape[1] != 2 or data.shape[0] < 2:
            raise kit.SimulationError(f"{name}: unexpected waveform shape {data.shape}")

        # ngspice repeats the time point at each source breakpoint
        keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
        shifted = [(kit.EN_RISE_S + start, kit.EN_RISE_S + stop) for start, stop in windows]
        try:
            found.append(plateau_frequencies(data[keep, 0], data[keep, 1], vdd / 2, shifted))
        except MeasurementError as error:
            raise kit.SimulationError(f"{name}: {error}") from None
    return found


def lock_fit(volts, frequencies, target):
    """vctrl at which a band's plateaus give target, and Kvco there.

    Two plateaus are joined by a line and more are fitted by a parabola, so
    Kvco at the lock point is the slope of a secant centred on it. The
    point may lie beyond the plateaus, where the caller runs again. A band
    that does not speed up as vctrl falls, or a parabola that misses a
    plateau by more than LOCK_TOLERANCE, raises.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.shape != frequencies.shape:
        raise BenchError("a lock fit needs two or more plateaus, each with its frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies)) and np.isfinite(target)):
        raise BenchError("plateau voltages or frequencies hold a non-finite value")
    if np.any(np.diff(volts) <= 0):
        raise BenchError("plateau voltages must rise")
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError(f"band does not speed up as vctrl falls between {volts[0]:.3f} and {volts[-1]:.3f} V")

    centre = volts.mean()
    fit = np.polynomial.Polynomial.fit(volts - centre, frequencies, min(2, volts.size - 1),
                                       domain=[-1, 1], window=[-1, 1])
    if np.max(np.abs(fit(volts - centre) / frequencies - 1)) > LOCK_TOLERANCE:
        raise BenchError(f"plateaus from {volts[0]:.3f} to {volts[-1]:.3f} V do not lie on a smooth curve")
    secant = (volts[0] - centre) + (frequencies[0] - target) * (volts[-1] - volts[0]) \
        / (frequencies[0] - frequencies[-1])

    # Newton steps from the secant, since the roots of a nearly straight parabola are ill-conditioned
    slope, offset = fit.deriv(), secant
    for _ in range(50):
        if not slope(offset) < 0:
            raise BenchError(f"band does not speed up as vctrl falls at {centre + offset:.3f} V")
        step = (fit(offset) - target) / slope(offset)
        offset -= step
        if abs(step) < 1e-12:
            return float(centre + offset), float(-slope(offset))
    raise BenchError(f"no lock point near the plateaus from {volts[0]:.3f} to {volts[-1]:.3f} V")


# ==============================================================================
# pump, detector and filter
# ==============================================================================
def pump_currents(vdd, around=None):
    """Source and sink current into vctrl against vctrl, pump fed by the bias cell,
    from a ramp of vctrl up and down (benches/ramp.py).

    Where around is given, the sweep keeps to the points of the same grid
    within SWEEP_AROUND steps of that vctrl, which is all that the loop
    bench reads from it.
    """
    start, stop, step = SWEEP_MARGIN, vdd - SWEEP_MARGIN, SWEEP_STEP
    if around is not None:
        index, last = int(np.floor((around - start) / step)), round((stop - start) / step)
        if not 0 <= index <= last:
            raise BenchError(f"vctrl {around:.3f} V is outside the pump sweep")
        low = min(max(index - SWEEP_AROUND, 0), last - 2 * SWEEP_AROUND - 1)
        start, stop = start + low * step, start + (low + 2 * SWEEP_AROUND + 1) * step
    folder = kit.workdir(BENCH)
    blocks = []
    for name, up, dn in (("source", 1, 0), ("sink", 0, 1)):
        blocks.append(f"""alter vup dc = {level(up, vdd)}
alter vupb dc = {level(not up, vdd)}
alter vdn dc = {level(dn, vdd)}
alter vdnb dc = {level(not dn, vdd)}
{ramp.tran(start, stop)}
wrdata {folder / ('pump_' + name + '.txt')} i(vmeas) v(vctrl)""")
    blocks = "\n".join(blocks)
    deck = f"""Whexa pump current against vctrl
.include {kit.header(BENCH)}
{kit.netlist(["bias", "cp", "lpf"])}
vsup   vdd   0  dc {vdd:g}
vbias  bias_en 0 dc {vdd:g}
ven    en    0  dc {vdd:g}
vhold  hold  0  dc 0
vup    up    0  dc 0
vupb   up_b  0  dc {vdd:g}
vdn    dn    0  dc 0
vdnb   dn_b  0  dc {vdd:g}
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xcp    vdd 0 up up_b dn dn_b pump_out vc1 ib_cp en hold  cp
xlpf   vctrl vc1 0  lpf
vmeas  pump_out vctrl dc 0
vramp  vctrl 0  {ramp.pwl(start, stop)}
xlvco  ib_vco ib_vco vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlbuf  ib_buf ib_buf vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.options klu
.control
set num_threads=1
{blocks}
.endc
.end
"""
    kit.run(deck, BENCH, "pump")
    curves = {}
    for name in ("source", "sink"):
        try:
            data = np.loadtxt(folder / f"pump_{name}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"pump sweep unreadable ({error})") from None
        if data.shape[1] != 4 or data.shape[0] < 10:
            raise BenchError(f"pump sweep has shape {data.shape}")
        try:
            curves[name] = ramp.sweep(data[:, 0], data[:, 3], data[:, 1], start, stop, step)
        except MeasurementError as error:
            raise BenchError(f"pump {name} sweep: {error}") from None
    volts, source = curves["source"]
    sink = -curves["sink"][1]
    return volts, source, sink


def currents_at(curves, vctrl):
    volts, source, sink = curves
    if not volts[0] <= vctrl <= volts[-1]:
        raise BenchError(f"vctrl {vctrl:.3f} V is outside the pump sweep")
    up, down = float(np.interp(vctrl, volts, source)), float(np.interp(vctrl, volts, sink))
    if up <= 0 or down <= 0:
        raise BenchError(f"pump at {vctrl:.3f} V sources {up:.3g} A and sinks {down:.3g} A")
    return up, down


def fb_source(vdd, errors):
    """PWL fb clock whose rising edge in cycle k lags the reference by errors[k]."""
    points = [(0.0, 0.0)]
    for k, error in enumerate(errors):
        rise = FIRST_REF + k * PERIOD + error
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def detector(vdd, vctrl, icp):
    """Gain and static error of pfd and cp as wired in the top, vctrl held.

    Each error is held for two cycles and the second cycle's charge is kept,
    so the detector starts every measured cycle from rest.
    """
    errors = [error for error in DETECTOR_ERRORS for _ in range(2)]
    stop = FIRST_REF + len(errors) * PERIOD
    measures = []
    for index in range(1, len(errors), 2):
        start = FIRST_REF + index * PERIOD - PERIOD / 4
        measures.append(f"meas tran q{index} integ i(vmeas) from={start:.6e} to={start + PERIOD:.6e}")
    deck = f"""Whexa detector and pump gain
.include {kit.header(BENCH)}
{kit.netlist(["bias", "pfd", "cp", "lpf"])}
vsup   vdd   0  dc {vdd:g}
vbias  bias_en 0 dc {vdd:g}
ven    en    0  dc {vdd:g}
vhold  hold  0  dc 0
vref   d_ref 0  pulse(0 {vdd:g} {FIRST_REF - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref   d_ref ref_clk 50
vfb    d_fb  0  {fb_source(vdd, errors)}
rfb    d_fb  fb_clk  50
cwref  ref_clk 0 15f
cwfb   fb_clk  0 20f

* The detector's up output drives the pump's sink, as in the top.
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xpfd   vdd 0 ref_clk fb_clk vdd up up_b dn dn_b  pfd
xcp    vdd 0 dn dn_b up up_b vctrl vc1 ib_cp en hold  cp
xlpf   vctrl vc1 0  lpf
vmeas  vctrl 0 dc {vctrl:.6f}
xlvco  ib_vco ib_vco vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlbuf  ib_buf ib_buf vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17 klu
.control
set num_threads=1
tran 1p {stop:.6e} 0 {DETECTOR_STEP:g}
{chr(10).join(measures)}
{chr(10).join(f"print q{index}" for index in range(1, len(errors), 2))}
.endc
.end
"""
    log = kit.run(deck, BENCH, "detector")
    charges = [kit.measure(log, f"q{index}") for index in range(1, len(errors), 2)]
    return detector_fit(DETECTOR_ERRORS, charges, icp), charges


def filter_values():
    """R, C1 and C2 of the filter as built, in Ohm and F."""
    try:
        return filter_bench.values(BENCH)
    except kit.SimulationError as error:
        raise BenchError(str(error)) from None


# ==============================================================================
# noise and cold start
# ==============================================================================
def jitter(vdd, point, loop, on_time_s=None, tag=""):
    """Integrated jitter (s) at one lock point, its noise sources and the
    noise bench's details. on_time_s, where given, is the pump's overlap
    taken from another lock point, or a function that returns it. tag heads
    the noise runs' file names."""
    import noise as noise_bench
    from model import noise as noise_model

    details = {}
    period = 1 / (loop.n * F_REF * (1 + point["frequency_error"]))
    sources = noise_bench.measure_sources(BENCH, vdd, point["band"], point["vctrl"], on_time_s=on_time_s,
                                          details=details, period_s=period, tag=tag)
    for source, seconds in noise_model.jitter_by_source(loop, sources).items():
        details[f"jitter_{source}_ps"] = seconds * 1e12
    return noise_model.jitter_s(loop, sources), sources, details


def overlap_s(vdd, point, tag=""):
    """Time (s) for which both pump switches conduct at zero error at a lock point."""
    import noise as noise_bench

    return noise_bench.measure_overlap(BENCH, vdd, point["vctrl"], tag)


def control_window(curves, centre, tolerance=WINDOW_TOLERANCE):
    """Span of vctrl around centre over which both pump currents stay within
    tolerance of their values at centre."""
    volts, source, sink = curves
    up, down = currents_at(curves, centre)
    good = (np.abs(source / up - 1) <= tolerance) & (np.abs(sink / down - 1) <= tolerance)
    index = int(np.argmin(np.abs(volts - centre)))
    if not good[index]:
        raise BenchError(f"pump currents move by more than {tolerance:.0%} next to {centre:.3f} V")
    low = high = index
    while low > 0 and good[low - 1]:
        low -= 1
    while high < volts.size - 1 and good[high + 1]:
        high += 1
    if low == index or high == index:
        raise BenchError(f"no control window around {centre:.3f} V")
    return float(volts[low]), float(volts[high])


def cold_start_us(hold_v, scan, gains, curves, loop):
    """Longest cold start over every N, from the sequencer's copy in the model.

    The time loop takes Kvco/N as fref Kvco/f of the end bands at the hold
    voltage.
    """
    low, high = control_window(curves, hold_v)
    up, down = currents_at(curves, hold_v)
    fastest, slowest = BANDS[0], BANDS[-1]
    corner = timeloop.Corner(
        name=kit.corner()[0], f_ref=F_REF,
        fastest_hz=float(scan[fastest]), slowest_hz=float(scan[slowest]),
        kvco_per_n_fastest=float(F_REF * gains[fastest] / scan[fastest]),
        kvco_per_n_slowest=float(F_REF * gains[slowest] / scan[slowest]),
        hold_v=hold_v, window_low_v=low, window_high_v=high, icp=(up + down) / 2,
        r=loop.r, c1=loop.c1, c2=loop.c2, detector_gain=loop.detector_gain, bands=len(BANDS))
    return max(coldstart.cold_start_us(corner, n) for n in DIVIDES), (low, high)


# ==============================================================================
# benches
# ==============================================================================
def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def case_name(n, band):
    return f"N = {n}, band {band}"


def search_cases(scan, package):
    """Band that the search keeps for each N, and every case (N, band) to judge:
    the kept band and the other band of the search's last comparison."""
    kept, cases = {}, []
    for n in DIVIDES:
        counts = kit.search_counts(scan, n, package["WINDOW_CYCLES"])
        band, other = kit.search_band(scan, n)
        kept[n] = band
        cases.append((n, band))
        print(f"band_N{n} = {band}")
        print(f"count_N{n}_b{band:02d} = {counts[band]}")
        if other is None:
            print(f"note: every band counts above {package['COUNT_TARGET']} at N = {n}, "
                  f"so band {band} is kept with no neighbour compared")
            continue
        cases.append((n, other))
        print(f"neighbour_N{n} = {other}")
        print(f"count_N{n}_b{other:02d} = {counts[other]}")
    return kept, cases


def model_bench(vdd, jitter_corners=None):
    package = coldstart.constants()
    hold_v = kit.hold_voltage(BENCH, vdd)
    show("hold_v", hold_v, 4)

    # The pump sweep does not depend on the ring, so it runs beside the band scan.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(pump_currents, vdd)
        scan, gains = band_scan(vdd, hold_v)
        curves = sweep.result()
    for band, hz in zip(BANDS, scan):
        show(f"band{band:02d}_mhz", hz / 1e6, 1)
    for band, gain in gains.items():
        show(f"band{band:02d}_kvco_n_mhz_per_v", F_REF * gain / scan[band] / 1e6, 2)
    kept, cases = search_cases(scan, package)

    low, high = control_window(curves, hold_v)
    show("window_low_v", low)
    show("window_high_v", high)
    r, c1, c2 = filter_values()
    show("r_kohm", r / 1e3, 4)
    show("c1_pf", c1 * 1e12, 2)
    show("c2_pf", c2 * 1e12, 3)

    # lock points, each held to the control window
    ends = [BANDS[0], BANDS[-1]]
    slopes = np.interp(BANDS, ends, [gains[band] / scan[band] for band in ends])
    points, missed = lock_points(vdd, hold_v, scan, cases, slopes)
    missed.update(window_misses(points, low, high))
    middle = (LOOP_DIVIDE, kept[LOOP_DIVIDE])
    if middle in missed:
        raise BenchError(f"{case_name(*middle)}: {missed[middle]}, so the detector has no operating point")

    source, sink = currents_at(curves, points[middle]["vctrl"])
    (gain, static), _ = detector(vdd, points[middle]["vctrl"], (source + sink) / 2)
    show("icp_ua", (source + sink) / 2 * 1e6)
    show("detector_gain", gain, 4)
    show("static_error_ps", static * 1e12, 2)

    # loop at every case
    figures, loops = {}, {}
    for n, band in cases:
        label = f"N{n}_b{band:02d}"
        if (n, band) in missed:
            print(f"note: {case_name(n, band)}: {missed[(n, band)]}")
            print(f"model: {case_name(n, band)}: {missed[(n, band)]}", file=sys.stderr)
            continue
        point = points[(n, band)]
        up, down = currents_at(curves, point["vctrl"])
        loop = Loop(F_REF, n, (up + down) / 2, point["kvco"], r, c1, c2, gain)
        loops[(n, band)] = loop
        figures[(n, band)] = (bandwidth_hz(loop), peaking_db(loop))
        show(f"vctrl_v_{label}", point["vctrl"], 4)
        show(f"kvco_n_mhz_per_v_{label}", point["kvco"] / n / 1e6, 2)
        show(f"icp_up_ua_{label}", up * 1e6)
        show(f"icp_dn_ua_{label}", down * 1e6)
        show(f"bandwidth_mhz_{label}", figures[(n, band)][0] / 1e6)
        show(f"peaking_db_{label}", figures[(n, band)][1])
        show(f"phase_margin_deg_{label}", phase_margin_deg(loop), 1)
        show(f"crossover_mhz_{label}", crossover_hz(loop) / 1e6)

    # A case without a lock point in the window leaves the rows' figures
    # unprinted, so bandwidth_low, bandwidth_high and peaking fail.
    rows = loop_rows(figures, missed)
    if rows is None:
        print(f"note: bandwidth_min_mhz, bandwidth_max_mhz and peaking_db are not given, "
              f"since {len(missed)} of {len(cases)} cases have no lock point in the control window")
    else:
        show("bandwidth_min_mhz", rows[0] / 1e6)
        show("bandwidth_max_mhz", rows[1] / 1e6)
        show("peaking_db", rows[2])

    # A cold start that fails to lock leaves its figure unprinted, so its row fails.
    try:
        microseconds, _ = cold_start_us(hold_v, scan, gains, curves, loops[middle])
    except (coldstart.ColdStartError, coldstart.PackageError, timeloop.ParameterError,
            TypeError) as failure:
        print(f"model: cold start: {failure}", file=sys.stderr)
    else:
        show("cold_start_us", microseconds, 2)

    corner = kit.corner()[0]
    if jitter_corners is not None and corner not in jitter_corners:
        print(f"note: jitter is estimated at {', '.join(jitter_corners)} only (--jitter-at), "
              f"so it is not given at {corner}")
        return

    jitter_rows(vdd, {n: (n, kept[n]) for n in JITTER_DIVIDES}, points, loops, missed)


def jitter_rows(vdd, cases, points, loops, missed):
    """Jitter at the case of each N in cases, and the largest of them.

    Noise is measured at the kept band of three N only, since its ring runs
    dominate the bench's time. The pump's overlap at zero error is taken at
    N = 20 and reused, because its run is long and it moves the jitter little.
    The three N run at once beside that overlap run, each on files of its
    own tag, and each N waits for the overlap only once its own runs have
    ended.
    """
    def report(n, seconds, details):
        for key, value in details.items():
            show(f"noise_n{n}_{key}", value)
        jitters[n] = seconds
        show(f"jitter_n{n}_ps", seconds * 1e12)

    order = sorted(cases, key=lambda divide: divide != LOOP_DIVIDE)
    measured = [n for n in order if cases[n] not in missed]
    jitters, failures = {}, []

    # Child CPU time is counted for the whole process, so the cpu_s detail
    # of each N includes the other N's runs.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(measured) + 1) as pool:
        on_time = None
        if LOOP_DIVIDE in measured:
            overlap = pool.submit(overlap_s, vdd, points[cases[LOOP_DIVIDE]], f"n{LOOP_DIVIDE}_")
            on_time = overlap.result
        futures = {n: pool.submit(jitter, vdd, points[cases[n]], loops[cases[n]], on_time, f"n{n}_")
                   for n in measured}

    for n in order:
        if n not in futures:
            print(f"note: jitter_n{n}_ps is not estimated, since {case_name(*cases[n])} has no lock point")
            continue
        try:
            seconds, _, details = futures[n].result()
        except Exception as failure:  # raised below, once every other N is shown
            if not any(failure is other for other in failures):
                failures.append(failure)
            continue
        report(n, seconds, details)
    for failure in failures[1:]:
        print(f"model: {failure}", file=sys.stderr)
    if failures:
        raise failures[0]

    print("note: jitter is an estimate from simulated sensitivities and device noise, "
          "since ngspice's devices are silent in a transient")
    if len(jitters) == len(cases):
        show("jitter_ps", spread(jitters.values())[1] * 1e12)
    else:
        print("note: jitter_ps is not given, since an N of its three has no estimate")


def loop_bench(vdd):
    point = transistor_loop.lock_point(vdd)
    transistor_loop.print_lock_point(point)

    # The pump's and detector's runs for the model follow the settling run,
    # beside the longer transistor run, so that no more runs than the two
    # loop runs share the cores at once.
    settled = threading.Event()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        runs = pool.submit(transistor_loop.split_runs, vdd, point, (), settled)
        settled.wait()
        curves = pump_currents(vdd, point["vctrl"])
        source, sink = currents_at(curves, point["vctrl"])
        (gain, static), _ = detector(vdd, point["vctrl"], (source + sink) / 2)
        r, c1, c2 = filter_values()
        show("icp_up_ua", source * 1e6)
        show("icp_dn_ua", sink * 1e6)
        show("detector_gain", gain, 4)
        show("static_error_ps", static * 1e12, 2)
        show("r_kohm", r / 1e3, 4)
        show("c1_pf", c1 * 1e12, 2)
        show("c2_pf", c2 * 1e12, 3)

        # Print the model first, so that a failed loop run still leaves its step in the log.
        loop = Loop(F_REF, LOOP_DIVIDE, (source + sink) / 2, point["kvco_over_n"] * LOOP_DIVIDE,
                    r, c1, c2, gain)
        model = step_errors(loop, Pump(source, sink, static), STEP, COMPARED,
                            frequency_error=point["preset_error"])
        for cycle in (0, 10, 20, 40, COMPARED - 1):
            show(f"model_error_ps_cycle{cycle}", model[cycle] * 1e12, 1)
        show("model_late_error_ps", np.max(np.abs(model[SETTLE_CYCLE:])) * 1e12, 1)
        settling, transistors = runs.result()

    transistor_loop.print_split(settling, transistors)
    short = transistor_loop.SHORT_CYCLES
    print("note: model_error_pct compares the model with the settling run over cycles 0 to "
          f"{SETTLE_CYCLE}, and transistor_model_error_pct with the run on transistors alone "
          f"over cycles 0 to {short - 1}")
    show("model_error_pct", model_error_pct(model, settling["errors"]), 2)
    show("transistor_model_error_pct",
         model_error_pct(model[:short], transistors["errors"], last_cycle=short - 1), 2)
    record(model, settling["errors"])


def record(model, transistors):
    """Both per-cycle errors side by side, in the run folder."""
    rows = ["cycle,model_ps,transistors_ps"]
    rows += [f"{k},{m * 1e12:.3f},{t * 1e12:.3f}" for k, (m, t) in enumerate(zip(model, transistors))]
    (kit.workdir(BENCH) / "step_errors.csv").write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase-domain model at one corner.")
    parser.add_argument("--loop", action="store_true",
                        help="compare the model's phase step with the transistor loop at N = 20")
    parser.add_argument("--jitter-at", nargs="+", metavar="CORNER",
                        help="estimate jitter at these corners only (every corner by default)")
    arguments = parser.parse_args(argv)

    name, vdd, temp = kit.corner()
    print(f"note: corner {name}, vdd {vdd:g} V, {temp:g} C, parameters from schematic block runs")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        if arguments.loop:
            loop_bench(vdd)
        else:
            model_bench(vdd, arguments.jitter_at)
    except (BenchError, transistor_loop.BenchError, MeasurementError, ParameterError,
            kit.SimulationError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    show("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
