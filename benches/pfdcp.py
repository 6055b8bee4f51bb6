#!/usr/bin/env python3
# ==============================================================================
# pfdcp.py   Detector and pump sign-off bench
# ==============================================================================
import argparse
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import phase  # noqa: E402
import ramp   # noqa: E402

BENCH          = "pfdcp"

# ------------------------------------------------------------------ timing
F_REF          = 50e6
PERIOD         = 1 / F_REF
P, S           = 4, 0          # counters alone divide their clock by P
CLOCK_PERIOD   = PERIOD / P
RESET_RELEASE  = 5e-9
LEAD_CYCLES    = 1             # aligned cycles before the first compared edge
MAX_STEP       = 250e-12

# A 10 ps error moves about 0.2 fC a cycle, and the default chgtol leaves
# 0.016 fC of scatter, so the charge runs tighten it.
PRECISE        = "reltol=1e-4 chgtol=3e-15"
COARSE         = "reltol=1e-3"

# ------------------------------------------------------------------ sources
REF_EDGE       = 100e-12       # as the loop bench drives ref_clk
SLOW_EDGE      = 300e-12
FAST_EDGE      = 20e-12
SOURCE_OHMS    = 50

# ------------------------------------------------------------------ cases
GAIN_ERRORS_PS = [0, -10, 10, -20, 20, -50, 50, -100, 100, -300, 300, -1000, 1000]

# A mismatch sample needs only the static error, and the row fails past
# 150 ps, so its charge runs stop before the last two cases. Being the
# head of the gain list, the cases it keeps are simulated exactly as before.
SAMPLE_ERRORS_PS = GAIN_ERRORS_PS[:-2]
SLEW_ERRORS_PS = [0, -50, 50, -150, 150]   # spans the static_phase limit, so a mismatch sample up to it is found
SIGN_ERRORS_NS = [0.5, 2, 5, 10, 15, 19]
OFFSET         = 0.10
OFFSET_CYCLES  = 10            # one whole beat at 10 % offset
TOLERANCE      = 0.05

LOADS = ["sky130_fd_sc_hd__dfxtp_1"]


class MeasurementError(ValueError):
    pass


# ==============================================================================
# measurements
# ==============================================================================
def control_window(vctrl, up_current, dn_current, tolerance=TOLERANCE, start=None):
    """Widest span in which both currents stay within tolerance of their values at its middle."""
    v = np.asarray(vctrl, dtype=float)
    up = np.abs(np.asarray(up_current, dtype=float))
    dn = np.abs(np.asarray(dn_current, dtype=float))
    if v.ndim != 1 or v.shape != up.shape or v.shape != dn.shape or v.size < 3:
        raise MeasurementError("sweep arrays must be equal and 1-D")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasurementError("sweep holds a non-finite value")
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("sweep must rise")
    middle = float(np.median(v)) if start is None else start
    low = high = middle
    for _ in range(20):
        k = int(np.argmin(np.abs(v - middle)))
        good = (np.abs(up / up[k] - 1) <= tolerance) & (np.abs(dn / dn[k] - 1) <= tolerance)
        if not good[k]:
            raise MeasurementError("no window around the start point")
        first = k
        while first > 0 and good[first - 1]:
            first -= 1
        last = k
        while last < v.size - 1 and good[last + 1]:
            last += 1
        low, high = float(v[first]), float(v[last])
        centre = 0.5 * (low + high)
        if abs(centre - middle) < 0.5 * (v[1] - v[0]):
            break
        middle = centre
    return low, high, middle


def integrate(time, current, start, stop):
    """Charge of a sampled current between start and stop, by trapezoids."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start}..{stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def gains(errors, charges, icp, offset_charge):
    """Net charge less the zero-error charge, over Icp and the phase error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasurementError("errors and charges must be equal and not empty")
    if np.any(errors == 0):
        raise MeasurementError("a gain needs a non-zero phase error")
    if icp <= 0:
        raise MeasurementError("pump current must be positive")
    return (charges - offset_charge) / icp / errors


def gain_error_pct(values):
    """Largest departure of any gain from the mean gain, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("gains missing or not finite")
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"mean gain {mean} is not positive")
    return float(np.max(np.abs(values / mean - 1)) * 100)


def zero_crossing(errors, charges):
    """Phase error at which the net charge changes sign, by linear interpolation."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 2:
        raise MeasurementError("need at least two points")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    for k in range(errors.size - 1):
        if charges[k] == 0:
            return float(errors[k])
        if charges[k] * charges[k + 1] < 0:
            slope = (charges[k + 1] - charges[k]) / (errors[k + 1] - errors[k])
            if slope <= 0:
                raise MeasurementError("net charge falls with phase error")
            return float(errors[k] - charges[k] / slope)
    raise MeasurementError("net charge never changes sign")


def wrong_sign(expected, currents):
    """Count of mean currents whose sign is not the expected one (zero counts as wrong)."""
    expected = np.asarray(expected, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if expected.shape != currents.shape or expected.size == 0:
        raise MeasurementError("signs and currents must be equal and not empty")
    if not np.all(np.isfinite(currents)) or np.any(expected == 0):
        raise MeasurementError("a current is not finite or a case has no expected sign")
    return int(np.sum(np.sign(currents) != np.sign(expected)))


def both_on(time, first, second, start, stop, step=0.5e-12):
    """Time within start..stop during which both logical waveforms are true."""
    time = np.asarray(time, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start}..{stop} lies outside the waveform")
    grid = np.arange(start, stop, step)
    a = np.interp(grid, time, np.asarray(first, dtype=float)) > 0.5
    b = np.interp(grid, time, np.asarray(second, dtype=float)) > 0.5
    return float(np.sum(a & b) * step)


def threshold(vin, vout):
    """Input at which an inverter's output equals its input."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 2:
        raise MeasurementError("sweep arrays must be equal and 1-D")
    difference = vout - vin
    sign = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if sign.size != 1:
        raise MeasurementError(f"output meets the input {sign.size} times")
    k = int(sign[0])
    return float(vin[k] + difference[k] / (difference[k] - difference[k + 1]) * (vin[k + 1] - vin[k]))


def nearest(edges, time, limit):
    """Edge nearest to time, which must lie within limit of it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edges")
    k = int(np.argmin(np.abs(edges - time)))
    if abs(edges[k] - time) > limit:
        raise MeasurementError(f"no edge within {limit * 1e12:.0f} ps of {time * 1e9:.3f} ns")
    return float(edges[k])


def read_columns(path, count):
    """Columns of an ngspice wrdata file, as x, y pairs sharing the first x."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def sample_run(path):
    """True for a mismatch sample's model header, False for a corner's.

    The first line is "* CORNER" or "* CORNER sample K", and MC_MM_SWITCH
    must agree with it. Anything else raises."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read the model header {path}: {error}") from error
    lines = text.splitlines()
    title = re.fullmatch(r"\*\s*\w+(\s+sample\s+\d+)?\s*", lines[0]) if lines else None
    switches = re.findall(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if title is None or len(switches) != 1 or switches[0] not in ("0", "1"):
        raise MeasurementError(f"model header {path} names neither a corner nor a sample")
    sample = title.group(1) is not None
    if sample != (switches[0] == "1"):
        raise MeasurementError(f"model header {path}: its first line and MC_MM_SWITCH disagree")
    return sample


# ==============================================================================
# pump currents
# ==============================================================================
def pump_currents(vdd, bench=BENCH, step=0.01):
    """Static source and sink currents of the pump against vctrl, on the bias cell.

    Returns vctrl and the two magnitudes, source (pump up, the detector's dn)
    first. The detector is replaced by fixed levels on the switches, and
    vctrl is ramped up and down (benches/ramp.py).
    """
    folder = kit.workdir(bench)
    currents = {}
    for name, source_on in [("source", True), ("sink", False)]:
        up = vdd if source_on else 0
        dn = 0 if source_on else vdd
        deck = f"""pump {name} current against vctrl
.include {kit.header(bench)}
{kit.netlist(["bias", "cp"])}
.options method=trap

* ------------------------------------------------------------------ supply and controls
vdd    vdd      0  {vdd:g}
vbias  bias_en  0  {vdd:g}
ven    pump_en  0  {vdd:g}
vhold  hold     0  0
vup    pdn      0  {up:g}
vupb   pdn_b    0  {vdd - up:g}
vdn    pup      0  {dn:g}
vdnb   pup_b    0  {vdd - dn:g}

* ------------------------------------------------------------------ bias and pump
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
xcp    vdd 0 pdn pdn_b pup pup_b vctrl vc1 ib_cp pump_en hold  cp
vmeas  vctrl ramp 0
vramp  ramp  0 {ramp.pwl(0.0, vdd)}
rc1    vc1   0 1g

.control
set num_threads=1
{ramp.tran(0.0, vdd)}
wrdata {folder}/pump_{name}.txt i(vmeas) v(ramp)
.endc
.end
"""
        kit.run(deck, bench, f"pump_{name}")
        time, (current, level) = read_columns(folder / f"pump_{name}.txt", 2)
        try:
            v, current = ramp.sweep(time, level, current, 0.0, vdd, step)
        except ramp.MeasurementError as error:
            raise MeasurementError(f"pump {name} sweep: {error}") from None
        currents[name] = np.abs(current)
    return v, currents["source"], currents["sink"]


def buffer_cell():
    """The one-shot buffer, renamed, from the detector's schematic.

    An extracted detector is flat and has no buffer cell of its own, so the
    threshold is always taken on the schematic's devices."""
    text = (kit.ROOT / "circuits" / "pfd.spice").read_text()
    found = re.search(r"^\.subckt pfd_inv .*?^\.ends pfd_inv", text, re.M | re.S)
    if found is None:
        raise MeasurementError("circuits/pfd.spice has no subcircuit pfd_inv")
    return found.group(0).replace("pfd_inv", "threshold_inv")


def buffer_threshold(vdd, bench=BENCH):
    """Switching threshold of the buffer that follows node x in each channel."""
    folder = kit.workdir(bench)
    deck = f"""one-shot buffer threshold
.include {kit.header(bench)}
{buffer_cell()}
vdd    vdd  0  {vdd:g}
vin    a    0  {vdd / 2:g}
xbuf   vdd 0 a y  threshold_inv
.control
set num_threads=1
dc vin 0 {vdd:g} 1m
wrdata {folder}/threshold.txt v(y)
.endc
.end
"""
    kit.run(deck, bench, "threshold")
    vin, (vout,) = read_columns(folder / "threshold.txt", 1)
    return threshold(vin, vout)


# ==============================================================================
# transient deck
# ==============================================================================
def reference_pwl(vdd, edges, stop):
    """PWL points of ref: edges are (time of mid-swing, edge time) pairs."""
    points = [(0.0, 0.0)]
    for k, (time, edge) in enumerate(edges):
        gap = edges[k + 1][0] - time if k + 1 < len(edges) else PERIOD
        high = min(PERIOD / 2, gap / 2)
        if high < 2 * edge or time - edge / 2 <= points[-1][0]:
            raise MeasurementError(f"ref edge at {time * 1e9:.3f} ns leaves no room")
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd),
                   (time + high - edge / 2, vdd), (time + high + edge / 2, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-9), 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def transient_deck(vdd, vctrl, edges, stop, tag, probes="", options=PRECISE):
    """Deck of the detector, pump, filter, bias and counters with ref from a PWL.

    vctrl is held by a source on the filter, and the pump's output current
    is read through a zero-volt source in series. Returns the deck and the
    names of the waveforms it writes to tag.txt: ref_clk, fb_clk, the pump
    current, up and dn_b, then probes.
    """
    folder = kit.workdir(BENCH)
    p_bits = [(P >> k) & 1 for k in (2, 1, 0)]
    s_bits = [(S >> k) & 1 for k in (2, 1, 0)]
    statics = "\n".join(f"v{name}  {name}  0  {vdd * bit:g}" for name, bit in
                        zip(["p2", "p1", "p0", "s2", "s1", "s0"], p_bits + s_bits))
    names = ["v(ref_clk)", "v(fb_clk)", "i(vprobe)", "v(up)", "v(dn_b)"] + probes.split()
    deck = f"""detector and pump, {tag}
.include {kit.header(BENCH)}
{kit.netlist(["bias", "pfd", "cp", "lpf", "counters"])}
{kit.std_cells(LOADS)}
.options method=trap {options}

* ------------------------------------------------------------------ supply and controls
vdd    vdd      0  {vdd:g}
vbias  bias_en  0  {vdd:g}
ven    pump_en  0  {vdd:g}
vhold  hold     0  0
{statics}
vrst   rst_s    0  pwl(0 {vdd:g} {RESET_RELEASE:.4e} {vdd:g} {RESET_RELEASE + 100e-12:.4e} 0)
rrst   rst_s    div_rst  1k

* ------------------------------------------------------------------ reference
vref   ref_s    0  pwl({reference_pwl(vdd, edges, stop)})
rref   ref_s    ref_clk  {SOURCE_OHMS}
cwref  ref_clk  0  15f

* ------------------------------------------------------------------ fb from the counters
vclk   clk_s    0  pulse(0 {vdd:g} {CLOCK_PERIOD / 2:.4e} 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.4e} {CLOCK_PERIOD:.4e})
rclk   clk_s    clk  {SOURCE_OHMS}
xcnt   vdd 0 clk p2 p1 p0 s2 s1 s0 div_rst mc fb_clk  counters
cmc    mc       0  5f
cwfb   fb_clk   0  20f
xlogic fb_clk 0 0 0 vdd vdd fbq  sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------ detector, pump and filter
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
xpfd   vdd 0 ref_clk fb_clk vdd up up_b dn dn_b  pfd
xcp    vdd 0 dn dn_b up up_b pump_out vc1 ib_cp pump_en hold  cp
vprobe pump_out vctrl  0
vforce vctrl    0  {vctrl:.4f}
xlpf   vctrl vc1 0  lpf

* Start with fb low and both detector channels idle. Left to itself the
* operating point has fb high and dn on, and the pump's dummy node then takes
* several cycles to recover.
.ic v(xcnt.f)=0 v(xcnt.fbb)={vdd:g} v(xpfd.up_q_b)={vdd:g} v(xpfd.dn_q_b)={vdd:g}

.control
set num_threads=1
tran 2p {stop:.6e} 0 {MAX_STEP:g}
wrdata {folder}/{tag}.txt {" ".join(names)}
.endc
.end
"""
    return deck, names


def transient(vdd, vctrl, edges, stop, tag, probes="", options=PRECISE):
    """Time and waveforms of one transient_deck run."""
    deck, names = transient_deck(vdd, vctrl, edges, stop, tag, probes, options)
    kit.run(deck, BENCH, tag)
    return read_columns(kit.workdir(BENCH) / f"{tag}.txt", len(names))


def first_fb_edge(vdd, vctrl):
    """First fb_clk crossing of vdd/2 after reset, with ref held low.

    The counters' fb is strictly periodic from there, so the later runs
    place every ref edge from this one time. The placement is only nominal,
    since fb can land up to about 25 ps away in another run, and every
    figure uses the measured crossings.
    """
    stop = RESET_RELEASE + 3 * PERIOD
    time, waves = transient(vdd, vctrl, [], stop, "fb_edges")
    found = phase.crossings(time, waves[1], vdd / 2, "rise")
    if found.size < 3:
        raise MeasurementError(f"{found.size} fb edges, the counters did not run")
    spans = np.diff(found)
    if np.any(np.abs(spans / PERIOD - 1) > 1e-3):
        raise MeasurementError(f"fb period {spans.mean() * 1e9:.3f} ns, not {PERIOD * 1e9:g} ns")
    return float(found[0])


def slew(time, wave, vdd, around):
    """20 to 80 % rise time of the rising edge nearest to around."""
    low = nearest(phase.crossings(time, wave, 0.2 * vdd, "rise"), around, 1e-9)
    high = nearest(phase.crossings(time, wave, 0.8 * vdd, "rise"), around, 1e-9)
    if high <= low:
        raise MeasurementError("edge does not rise through 20 and 80 %")
    return high - low


# ==============================================================================
# runs
# ==============================================================================
def edge_pairs(time, waves, vdd, planned, fb):
    """Measured ref and fb crossings of vdd/2 for each planned pair."""
    ref_edges = phase.crossings(time, waves[0], vdd / 2, "rise")
    fb_found = phase.crossings(time, waves[1], vdd / 2, "rise")
    return [(nearest(ref_edges, t_ref, 100e-12), nearest(fb_found, t_fb, 100e-12))
            for t_ref, t_fb in zip(planned, fb)]


def charge_plan(first_fb, cases):
    """fb edges, ref edges and stop time of a charge run; cases are (error, edge) pairs.

    The aligned lead-in cycles go first, and each ref edge is placed from
    its own fb edge.
    """
    cases = [(0.0, REF_EDGE)] * LEAD_CYCLES + list(cases)
    fb = first_fb + np.arange(len(cases)) * PERIOD
    edges = [(t_fb - error, edge) for t_fb, (error, edge) in zip(fb, cases)]
    stop = fb[-1] + PERIOD / 2 + 1e-9
    return fb, edges, stop


def charge_figures(time, waves, vdd, edges, fb):
    """Per case the measured error (t_fb - t_ref), the net up charge of its
    cycle and the edge pairs, then the mean charge of the aligned lead-in
    cycles, from the waveforms of one charge run."""
    pairs = edge_pairs(time, waves, vdd, [t for t, _ in edges], fb)
    errors, charges = [], []
    for (t_ref, t_fb) in pairs:
        errors.append(t_fb - t_ref)
        charges.append(-integrate(time, waves[2], t_fb - PERIOD / 2, t_fb + PERIOD / 2))
    lead = float(np.mean(charges[:LEAD_CYCLES]))
    return (np.array(errors[LEAD_CYCLES:]), np.array(charges[LEAD_CYCLES:]), pairs[LEAD_CYCLES:],
            lead)


def charge_runs(vdd, first_fb, plans):
    """Charge runs with a phase error a cycle, one a plan of (tag, vctrl, cases).

    The runs are independent and go to ngspice at once. Every deck is
    written before the first run starts, because a development run rewrites
    the shared model header with each deck. Returns by tag the figures of
    charge_figures and the run's time and waveforms.
    """
    decks, placed = {}, {}
    for tag, vctrl, cases in plans:
        fb, edges, stop = charge_plan(first_fb, cases)
        probes = f"v(xpfd.{kit.inner('pfd', 'xup.x')}) v(xpfd.{kit.inner('pfd', 'xdn.x')})"
        decks[tag], names = transient_deck(vdd, vctrl, edges, stop, tag, probes)
        placed[tag] = (fb, edges, len(names))
    kit.run_all(decks, BENCH)

    results = {}
    for tag, (fb, edges, count) in placed.items():
        time, waves = read_columns(kit.workdir(BENCH) / f"{tag}.txt", count)
        results[tag] = charge_figures(time, waves, vdd, edges, fb) + (time, waves)
    return results


def zero_cycle(time, waves, vdd, t_fb):
    """Peak of node x in either channel and the switches' overlap, around one aligned edge."""
    start, stop = t_fb - 1e-9, t_fb + 3e-9
    inside = (time >= start) & (time <= stop)
    peak = float(max(np.max(waves[5][inside]), np.max(waves[6][inside])))
    sink_on = waves[3] > vdd / 2
    source_on = waves[4] < vdd / 2
    return peak, both_on(time, sink_on, source_on, start, stop)


def sign_plan(first_fb):
    """Ref edges and measuring windows over a whole period and at 10 % offset.

    The errors are stepped outward from zero, so the detector keeps its state,
    and each case's window holds its own pulse and none of the next. Returns
    the edges, the cases as (label, error or None, expected sign, start,
    stop, cycles) and the stop time.
    """
    edges, cases = [], []
    fb = first_fb
    for _ in range(LEAD_CYCLES):
        edges.append((fb, REF_EDGE))
        fb += PERIOD
    steps = []
    for sign in (1, -1):
        steps += [(sign * error * 1e-9, True) for error in SIGN_ERRORS_NS]
        steps += [(sign * 10e-9, False), (0.0, False)]
    for k, (error, measured) in enumerate(steps):
        edges.append((fb - error, REF_EDGE))
        if measured:
            after = steps[k + 1][0]
            start = min(fb - error, fb) - 0.25e-9
            stop = min(fb + PERIOD - after, fb + PERIOD) - 0.25e-9
            cases.append((f"{error * 1e9:+g} ns", error, -np.sign(error), start, stop, 1))
        fb += PERIOD

    # fb 10 % fast, then 10 % slow, each over one whole beat
    for label, ratio, expected in (("fb fast", 1 + OFFSET, 1.0), ("fb slow", 1 - OFFSET, -1.0)):
        start = fb
        ref_period = PERIOD * ratio
        for j in range(OFFSET_CYCLES):
            edges.append((start + j * ref_period, REF_EDGE))
        span = OFFSET_CYCLES * ref_period
        cases.append((label, None, expected, start - 0.25e-9, start - 0.25e-9 + span,
                      span / PERIOD))
        fb = start + round(span / PERIOD) * PERIOD
        edges.append((fb, REF_EDGE))
        fb += PERIOD
    return edges, cases, fb


def mean_current_curve(vdd, vctrl, first_fb=None, tag="sign"):
    """Mean pump current into vctrl at each phase error and frequency offset.

    Phase error is t_fb - t_ref, so a positive error should draw current out
    of vctrl. Returns (label, error in s or None, expected sign, current in A)
    for every case, errors over a whole period first, then fb 10 % fast and
    10 % slow.
    """
    if first_fb is None:
        first_fb = first_fb_edge(vdd, vctrl)
    edges, cases, stop = sign_plan(first_fb)
    time, waves = transient(vdd, vctrl, edges, stop, tag, options=COARSE)
    found = phase.crossings(time, waves[0], vdd / 2, "rise")
    if found.size < len(edges):
        raise MeasurementError(f"{found.size} ref edges of {len(edges)} reached the detector")
    result = []
    for label, error, expected, start, end, cycles in cases:
        current = integrate(time, waves[2], start, end) / (cycles * PERIOD)
        result.append((label, error, expected, current))
    return result


def level_figures(label, level, icp, run, failures, static_error=True, gain=True,
                  cases_ps=GAIN_ERRORS_PS):
    """Gain and static error of one vctrl from its charge run; a failed figure is listed.

    With static_error or gain False that figure is neither found nor printed.
    cases_ps are the run's phase errors in the order of the run.
    """
    errors, charges, pairs, lead, time, waves = run
    zero = cases_ps.index(0)
    others = [j for j in range(len(errors)) if j != zero]
    print(f"vctrl_{label}_v = {level:.3f}")
    print(f"icp_{label}_ua = {icp * 1e6:.3f}")
    for j in others:
        print(f"# {label}  error {errors[j] * 1e12:8.2f} ps  charge {charges[j] * 1e15:9.3f} fC")
    gain_error = static = None
    if gain:
        try:
            # The zero-error charge is averaged with the aligned lead-in cycle,
            # since a 10 ps error moves only about 0.2 fC.
            values = gains(errors[others] - errors[zero], charges[others], icp,
                           (charges[zero] + lead) / 2)
            print(f"# {label}  gains {' '.join(f'{g:.3f}' for g in values)}")
            gain_error = gain_error_pct(values)
            print(f"gain_{label} = {values.mean():.4f}")
            print(f"gain_error_pct_{label} = {gain_error:.2f}")
        except MeasurementError as failure:
            failures.append(f"gain at {label} vctrl: {failure}")
    if not static_error:
        return gain_error, None
    try:
        static = zero_crossing(errors, charges)
        print(f"static_error_ps_{label} = {static * 1e12:.2f}")
    except MeasurementError as failure:
        failures.append(f"static error at {label} vctrl: {failure}")
    return gain_error, static


def level_plans(levels, gain_only=False, cases_ps=GAIN_ERRORS_PS):
    """Charge run plans, (tag, vctrl, cases), of the three vctrl levels.

    Every level runs cases_ps, the gain cases unless given. In a full run the
    mid level leads with the slow and fast ref edges, so that its static
    error is found with them.
    """
    loop_cases = [(error * 1e-12, REF_EDGE) for error in cases_ps]
    slew_cases = [(error * 1e-12, SLOW_EDGE) for error in SLEW_ERRORS_PS]
    slew_cases += [(error * 1e-12, FAST_EDGE) for error in SLEW_ERRORS_PS]
    plans = []
    for label, level in levels:
        extra = slew_cases if label == "mid" and not gain_only else []
        plans.append((f"gain_{label}", level, extra + loop_cases))
    return plans


def arguments(argv=None):
    """Options of the bench."""
    parser = argparse.ArgumentParser(description="Detector and pump bench at one corner.")
    parser.add_argument("--gain", action="store_true",
                        help="gain error alone: control window, first fb edge and the three "
                             "levels' charge runs, without the slew cases, static error, "
                             "one-shot, overlap and sign curve")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    name, vdd, temp = kit.corner()
    sample = sample_run(kit.header(BENCH))
    print(f"# corner {name}, vdd {vdd:g} V, {temp:g} C")
    if options.gain:
        print("# gain only: slew cases, static error, one-shot, overlap and sign curve skipped")
        sample = False
    elif sample:
        print("# mismatch sample: static error alone, so gain, buffer threshold, one-shot, "
              "overlap and sign curve skipped and the +-1000 ps cases not run")
    cases_ps = SAMPLE_ERRORS_PS if sample else GAIN_ERRORS_PS
    corner_figures = not (options.gain or sample)
    failures = []

    # control window on the bias cell
    v, source, sink = pump_currents(vdd)
    low, high, middle = control_window(v, source, sink, start=0.85)
    span = high - low
    print(f"window_low_v = {low:.3f}")
    print(f"window_high_v = {high:.3f}")
    levels = [("low", low + 0.1 * span), ("mid", middle), ("high", high - 0.1 * span)]

    first_fb = first_fb_edge(vdd, middle)
    if corner_figures:
        vth = buffer_threshold(vdd)
        print(f"buffer_threshold_v = {vth:.4f}")

    # charge runs at three vctrl
    plans = level_plans(levels, options.gain, cases_ps)
    runs = charge_runs(vdd, first_fb, plans)

    # gain and static error at each
    gain_errors, statics, peaks, overlaps = [], [], [], []
    size = len(SLEW_ERRORS_PS)
    for (label, level), (tag, _, cases) in zip(levels, plans):
        k = int(np.argmin(np.abs(v - level)))
        icp = 0.5 * (source[k] + sink[k])
        errors, charges, pairs, lead, time, waves = runs[tag]
        first = len(cases) - len(cases_ps)
        run = (errors[first:], charges[first:], pairs[first:], lead, time, waves)
        gain_error, static = level_figures(label, level, icp, run, failures,
                                           static_error=not options.gain, gain=not sample,
                                           cases_ps=cases_ps)
        gain_errors.append(gain_error)
        if options.gain:
            continue
        statics.append(static)
        t_ref, t_fb = pairs[first + cases_ps.index(0)]
        if corner_figures:
            peak, overlap = zero_cycle(time, waves, vdd, t_fb)
            peaks.append(peak)
            overlaps.append(overlap)

        if label == "mid":
            print(f"ref_slew_ps = {slew(time, waves[0], vdd, t_ref) * 1e12:.1f}")
            print(f"fb_slew_ps = {slew(time, waves[1], vdd, t_fb) * 1e12:.1f}")
            for case, offset in (("ref_slow", 0), ("ref_fast", size)):
                part = slice(offset, offset + size)
                print(f"ref_slew_ps_{case} = {slew(time, waves[0], vdd, pairs[offset][0]) * 1e12:.1f}")
                try:
                    static = zero_crossing(errors[part], charges[part])
                    print(f"static_error_ps_{case} = {static * 1e12:.2f}")
                except MeasurementError as failure:
                    failures.append(f"static error with {case}: {failure}")
                    static = None
                statics.append(static)

    if not sample and None not in gain_errors:
        print(f"gain_error_pct = {max(gain_errors):.2f}")

    if not options.gain and None not in statics:
        print(f"static_error_ps = {max(abs(s) for s in statics) * 1e12:.2f}")

    if corner_figures:
        peak = max(peaks)
        print(f"one_shot_peak_v = {peak:.4f}")
        print(f"one_shot_margin_mv = {(vth - peak) * 1e3:.1f}")
        print(f"overlap_ps = {max(overlaps) * 1e12:.1f}")

        # sign over a whole period and at 10 % offset
        curve = mean_current_curve(vdd, middle, first_fb)
        for label, error, expected, current in curve:
            print(f"# mean current {label:>8}  {current * 1e6:8.3f} uA")
        print(f"wrong_sign_cases = {wrong_sign([c[2] for c in curve], [c[3] for c in curve])}")

    for failure in failures:
        print(f"pfdcp: {failure}", file=sys.stderr)
    return 1 if failures else 0


def child_cpu():
    """CPU time of the ngspice runs so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    start = child_cpu()
    try:
        status = main()
    except (MeasurementError, kit.SimulationError, ValueError) as failure:
        print(f"pfdcp: {failure}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {child_cpu() - start:.0f}")
    sys.exit(status)
