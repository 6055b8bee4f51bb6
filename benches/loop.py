#!/usr/bin/env python3
# ==============================================================================
# loop.py   Closed-loop phase-step bench on transistors
# ==============================================================================
import argparse
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import phase  # noqa: E402

BENCH = "loop"
BEHAVIOURAL = kit.ROOT / "benches" / "behavioural"
STAND_IN = BEHAVIOURAL / "osc_divider.spice"

# ------------------------------------------------------------------ loop setting
F_REF        = 50e6
P, S         = 4, 4
N            = 4 * P + S
PERIOD       = 1 / F_REF
STEP         = 0.5e-9      # reference leads the measured fb edge by this much
TOLERANCE    = 3e-4        # preset frequency error allowed
PUMP_OFF     = 5           # reference cycles with the pump off, while the ring settles
COMPARED     = 73          # compared cycles: index 0 to 72
SHORT_CYCLES = 10          # compared cycles of the run on transistors alone
LAST_CYCLES  = 20          # power window
SHORT_POWER  = 8           # power window of the run on transistors alone
CORRECTION_FLOOR = 25e-12  # smaller errors are not judged for their correction
MAX_STEP     = 20e-12      # 50 points a cycle at 1 GHz
SEARCH_RUNS  = 10
KVCO_STEP    = 15e-3       # deliberate vctrl step for Kvco
PLACEMENT_TOLERANCE = 50e-12   # reference carried over from an earlier pump-off run
RESET_RELEASE = 5e-9           # div_rst falls, and the counters start

LOADS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"]

# KLU takes the same time points as the default solver on these decks, in
# about 0.6 of its CPU time on the whole synthesiser. No deck here runs
# .noise, which KLU breaks.
SOLVER = ".options klu"

# The settling run has no ring, and its stand-in's fb edge is an ideal source
# whose 50 ps edge the default charge tolerance does not see, so a 200 ps
# step would straddle it. A charge tolerance of 1e-16 C, 360 times below the
# charge that fb_clk swings on its wire load, makes the step control resolve
# every edge, and the longest step can then be 200 ps.
SETTLING_OPTIONS  = ".options chgtol=1e-16"
SETTLING_MAX_STEP = 200e-12

# The settling run keeps these blocks on transistors and replaces the rest of
# the top by the oscillator-and-divider stand-in.
SETTLING_CELLS = ["bias", "pfd", "cp", "lpf", "phasewin"]
REPLACED       = ["xvco", "xbuf", "xpre", "xcnt", "cw_clk_div"]


class BenchError(RuntimeError):
    pass


# ==============================================================================
# deck
# ==============================================================================
def cells(behavioural):
    """Include lines: behavioural stand-ins for the named blocks, circuits for the rest."""
    if not behavioural:
        return kit.netlist(kit.LEAVES, kit.PARENTS)
    lines = []
    for cell in kit.LEAVES:
        folder = BEHAVIOURAL if cell in behavioural else kit.ROOT / "circuits"
        lines.append(f".include {folder / (cell + '.spice')}")
    lines += [f".include {kit.ROOT / 'circuits' / (parent + '.spice')}" for parent in kit.PARENTS]
    return "\n".join(lines)


def level(bit, vdd):
    return f"{vdd if bit else 0:g}"


def deck(vdd, band, vctrl, t_stop, ref_delay, pump_on, control, behavioural=(), stop="",
         include=None):
    """Whole synthesiser at N = 20 with vctrl and vc1 preset.

    pump_on is the time at which pump_en rises, or None to keep the pump off.
    stop holds the lines of kit.stop_at, if any. include, where given,
    replaces the cells' include lines (the settling run's stand-in).
    """
    bits = [(band >> index) & 1 for index in (3, 2, 1, 0)]
    p_bits = [(P >> index) & 1 for index in (2, 1, 0)]
    s_bits = [(S >> index) & 1 for index in (2, 1, 0)]
    pump = (f"pulse(0 {vdd:g} {pump_on:.6e} 100p 100p 1 2)" if pump_on is not None
            else "dc 0")
    statics = [("bias_en", 1), ("hold", 0), ("bypass", 0)]
    statics += [(f"band{3 - index}", bit) for index, bit in enumerate(bits)]
    statics += [(f"p{2 - index}", bit) for index, bit in enumerate(p_bits)]
    statics += [(f"s{2 - index}", bit) for index, bit in enumerate(s_bits)]
    static_lines = "\n".join(
        f"v{name:<7} d_{name:<7} 0  dc {level(bit, vdd)}\nr{name:<7} d_{name:<7} {name:<7} 1k"
        for name, bit in statics)
    return f"""Whexa closed loop, N = {N}, band {band}
.include {kit.header(BENCH)}
{cells(behavioural) if include is None else include}
{kit.std_cells(LOADS)}

* ------------------------------------------------------------------ supply
vsup     vsup  0  dc {vdd:g}
rsup     vsup  vdd  0.2
vload    vload 0  dc {vdd:g}

* ------------------------------------------------------------------ controls
{static_lines}
vpump    d_pump   0  {pump}
rpump    d_pump   pump_en  1k
ven      d_en     0  pulse(0 {vdd:g} 1n 100p 100p 1 2)
ren      d_en     en       1k
vrst     d_rst    0  pulse({vdd:g} 0 {RESET_RELEASE:g} 100p 100p 1 2)
rrst     d_rst    div_rst  1k

* ------------------------------------------------------------------ reference
vref     d_ref  0  pulse(0 {vdd:g} {ref_delay:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rref     d_ref  ref_clk  50

* ------------------------------------------------------------------ synthesiser
xdut vdd 0 ref_clk bias_en en pump_en hold div_rst bypass band3 band2 band1 band0
+ p2 p1 p0 s2 s1 s0 clk_out fb_clk phase_wide whexa

* ------------------------------------------------------------------ loads
xout1  clk_out 0 0 vload vload out1 sky130_fd_sc_hd__clkbuf_4
xout2  clk_out 0 0 vload vload out2 sky130_fd_sc_hd__clkbuf_4
xout3  clk_out 0 0 vload vload out3 sky130_fd_sc_hd__clkbuf_4
xout4  clk_out 0 0 vload vload out4 sky130_fd_sc_hd__clkbuf_4
cwout  clk_out 0 100f
xlogic fb_clk  0 0 0 vload vload fbq sky130_fd_sc_hd__dfxtp_1
xwinff ref_clk phase_wide 0 0 vload vload pwq sky130_fd_sc_hd__dfxtp_1

.ic v(xdut.vctrl)={vctrl:.6f} v(xdut.vc1)={vctrl:.6f}
.options method=trap
{SOLVER if include is None else SETTLING_OPTIONS}
{stop}
.control
set num_threads=1
{control}
.endc
.end
"""


# ==============================================================================
# tuning
# ==============================================================================
def ring_deck(vdd, vctrl, control, behavioural=(), stop=""):
    """Ring fixture with vctrl from the bench. stop holds the lines of
    kit.stop_at, if any."""
    return f"""Whexa ring and converter, band scan
.include {kit.header(BENCH)}
{kit.ring_fixture(vdd, cells=cells(behavioural))}
vctrl    vctrl 0  dc {vctrl:.6f}
.options method=trap
{SOLVER}
{stop}
.control
set num_threads=1
{control}
.endc
.end
"""


def band_frequencies(vdd, vctrl, behavioural):
    """Oscillator frequency of a band at vctrl, from the fixture's run of the
    band scan that the model bench makes too, as a function of the band.

    The search calls it for the bands that the logic counts, five of the
    sixteen, and each band is run once.
    """
    found = {}

    def frequency(band):
        if band not in found:
            run = kit.RingRun(f"scan{band:02d}", band, vctrl)
            control = "\n".join(["set wr_singlescale", kit.ring_run_lines(run, vdd)])
            kit.run(ring_deck(vdd, vctrl, control, behavioural), BENCH, f"bands_{band:02d}")
            found[band] = kit.ring_run_frequency(run, kit.workdir(BENCH), vdd)
        return found[band]

    frequency.found = found
    return frequency


def ring_gain(vdd, band, vctrl, behavioural):
    """Kvco magnitude (Hz/V) of one band from a deliberate step of vctrl
    centred on vctrl, ring and converter alone."""
    bits = [(band >> index) & 1 for index in (3, 2, 1, 0)]
    alters = "\n".join(f"alter vband{3 - index} dc = {level(bit, vdd)}"
                       for index, bit in enumerate(bits))
    blocks = [alters]
    for name, volts in (("low", vctrl - KVCO_STEP / 2), ("high", vctrl + KVCO_STEP / 2)):
        blocks.append(f"""alter vctrl dc = {volts:.6f}
tran 1p 60n 0 {MAX_STEP:g}
meas tran span_{name} trig v(clk_div) val={vdd / 2:g} rise=10 targ v(clk_div) val={vdd / 2:g} rise=40
print span_{name}""")
    stop = kit.stop_at("v(clk_div)", vdd / 2, 40)
    log = kit.run(ring_deck(vdd, vctrl, "\n".join(blocks), behavioural, stop), BENCH, "kvco")
    f_low, f_high = (30 / kit.measure(log, f"span_{name}") for name in ("low", "high"))
    return (f_low - f_high) / KVCO_STEP


def fb_frequency(vdd, band, vctrl, estimate, behavioural, name, ref_delay=0.0):
    """Divided clock's frequency over fb edges 5 to 8, pump off.

    The ring's start draws vctrl down by about 1 mV, and the bank's plates
    take some 100 ns to settle, so the first four fb cycles are passed over.
    The run is long enough for eight fb edges at 0.85 of the estimated
    oscillator frequency. The record keeps ref_clk beside fb_clk, so that a
    run with its reference at ref_delay can place the step's reference.
    """
    t_stop = 20e-9 + 7.6 * N / (0.85 * estimate)
    control = f"""tran 1p {t_stop:.6e} 0 {MAX_STEP:g}
wrdata {name}.txt v(ref_clk) v(fb_clk)"""
    stop = kit.stop_at("v(fb_clk)", vdd / 2, 8)
    kit.run(deck(vdd, band, vctrl, t_stop, ref_delay, None, control, behavioural, stop), BENCH, name)
    t, waves = phase.read_wrdata(kit.workdir(BENCH) / f"{name}.txt", ["ref_clk", "fb_clk"])
    edges = phase.crossings(t, waves["fb_clk"], vdd / 2, "rise")
    if len(edges) < 8:
        raise BenchError(f"{name}: {len(edges)} fb edges, 8 are needed")
    return 3 / (edges[7] - edges[4])


def wrapped(delay):
    """A reference delay folded into one period around zero."""
    return (delay + PERIOD / 2) % PERIOD - PERIOD / 2


def predicted_delay(vdd, record, ref_delay, error, next_error=0.0):
    """Reference delay that puts the reference STEP ahead of the first fb edge
    after the pump-off cycles in the next pump-off run.

    record is a pump-off run's record with its reference at ref_delay and an
    fb rate error of error. The next run's fb edges are taken as this one's,
    stretched about the counters' start by the ratio of the two rates.
    """
    t_fb, lag = pump_off_edge(vdd, record, ref_delay)
    t_next = RESET_RELEASE + (t_fb - RESET_RELEASE) * (1 + error) / (1 + next_error)
    return (t_next - STEP - lag) % PERIOD


def lock_point(vdd, behavioural=()):
    """Band that the logic's search keeps at the hold voltage, and the preset in it.

    The preset is searched on the whole synthesiser with the pump off, until
    the divided clock is within TOLERANCE of the reference. Every run after
    the first has its reference where the step run will put it, so that the
    last run places the transistor run's reference too.
    """
    target = N * F_REF
    hold_v = kit.hold_voltage(BENCH, vdd)
    frequencies = band_frequencies(vdd, hold_v, behavioural)
    band, _ = kit.search_band(frequencies, N)
    if callable(frequencies):
        scanned = sorted(frequencies.found.items())
        estimate = frequencies(band)
    else:
        scanned = list(enumerate(frequencies))
        estimate = frequencies[band]
    print(f"# bands counted by the search at the hold voltage (MHz): "
          f"{', '.join(f'{b} {f / 1e6:.1f}' for b, f in scanned)}", file=sys.stderr)

    # The ring speeds up as vctrl falls; a first guess of 2 GHz/V at the ring.
    preset = hold_v + (estimate - target) / 2e9
    ref_delay = 0.0
    gain = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        for run in range(SEARCH_RUNS):
            if not 0.2 <= preset <= vdd - 0.2:
                raise BenchError(f"band {band} needs vctrl {preset:.3f} V, outside the pump's reach")
            if gain is None:
                gain = pool.submit(ring_gain, vdd, band, preset, behavioural)
            name = f"tune{run}"
            frequency = fb_frequency(vdd, band, preset, min(estimate, target), behavioural, name,
                                     ref_delay)
            kvco = gain.result()
            if not kvco > 0:
                raise BenchError(f"band {band} does not speed up as vctrl falls ({kvco:.3g} Hz/V)")
            error = frequency / F_REF - 1
            estimate = N * frequency
            record = kit.workdir(BENCH) / f"{name}.txt"

            # The step's reference comes from this run when it lay close enough.
            placed = run > 0 and abs(wrapped(
                predicted_delay(vdd, record, ref_delay, 0.0, 0.0) - ref_delay)) <= PLACEMENT_TOLERANCE
            if abs(error) <= TOLERANCE and placed:
                break
            ref_delay = predicted_delay(vdd, record, ref_delay, error)
            preset += error * target / kvco
        else:
            raise BenchError(f"no vctrl in band {band} within {TOLERANCE:.2%} of {F_REF / 1e6:g} MHz "
                             f"with its reference placed after {SEARCH_RUNS} runs")

    return {
        "band":         band,
        "vctrl":        preset,
        "preset_error": error,
        "hold_v":       hold_v,
        "kvco_over_n":  kvco / N,
        "tune_run":     name,
        "tune_delay":   ref_delay,
        "tune_runs":    run + 1,
    }


# ==============================================================================
# phase step
# ==============================================================================
def longest_step(include):
    """Longest time step of a run: the settling run's where include holds its stand-in."""
    return MAX_STEP if include is None else SETTLING_MAX_STEP


def first_fb_edge(vdd, band, vctrl, ref_delay, behavioural, include=None, tag=""):
    """First fb edge after the pump-off cycles, from a run with the pump off,
    and the delay of the reference's crossing behind its source edge."""
    start, end = (PUMP_OFF + 0.5) * PERIOD, (PUMP_OFF + 1.5) * PERIOD

    # The run stops at the first fb edge after start. ngspice passes over an
    # edge whose time step straddles start, so the limit lies a period past
    # the edges that are searched, and the stop always comes.
    t_stop = end + PERIOD
    control = f"""tran 1p {t_stop:.6e} 0 {longest_step(include):g}
wrdata {tag}fb_edges.txt v(ref_clk) v(fb_clk)"""
    stop = kit.stop_at("v(fb_clk)", vdd / 2, 1, after=start)
    kit.run(deck(vdd, band, vctrl, t_stop, ref_delay, None, control, behavioural, stop, include),
            BENCH, f"{tag}edges")
    return pump_off_edge(vdd, kit.workdir(BENCH) / f"{tag}fb_edges.txt", ref_delay)


def pump_off_edge(vdd, path, ref_delay):
    """First fb edge after the pump-off cycles in a pump-off run's record of
    ref_clk and fb_clk, and the reference crossing's delay behind its source."""
    start, end = (PUMP_OFF + 0.5) * PERIOD, (PUMP_OFF + 1.5) * PERIOD
    t, waves = phase.read_wrdata(path, ["ref_clk", "fb_clk"])
    edges = phase.crossings(t, waves["fb_clk"], vdd / 2, "rise")
    late = edges[(edges > start) & (edges <= end)]
    if not len(late):
        raise BenchError("no fb edge after the pump-off cycles")
    ref_edges = phase.crossings(t, waves["ref_clk"], vdd / 2, "rise")
    if not len(ref_edges):
        raise BenchError("no reference edge in the pump-off run")
    return float(late[0]), float(ref_edges[0] - ref_delay)


def place_reference(vdd, band, vctrl, behavioural, include=None, tag="", first=None,
                    ref_delay=0.0):
    """Source edge that puts the reference's crossing STEP ahead of the fb
    edge, found with the pump off.

    The detector's pulses reach vctrl through the idle pump, so the fb edge
    depends a little on where the reference edges fall, by about 5 ps for
    each nanosecond. A pump-off run with its reference at ref_delay places
    it, and where that run's own reference lay more than PLACEMENT_TOLERANCE
    away, a second run is made with the reference where the step run will
    put it. first, where given, is the first run's result, taken from
    another record of it.
    """
    t_fb, lag = first or first_fb_edge(vdd, band, vctrl, ref_delay, behavioural, include, tag)
    source = t_fb - STEP - lag
    if abs(wrapped(source - ref_delay)) > PLACEMENT_TOLERANCE:
        t_fb, lag = first_fb_edge(vdd, band, vctrl, source % PERIOD, behavioural, include, tag)
        source = t_fb - STEP - lag
    return source, t_fb - STEP


def phase_step(vdd, band, vctrl, compared, behavioural=(), include=None, tag="", probes=(),
               power_cycles=None, first=None, ref_delay=0.0):
    """Reference STEP ahead of fb from the preset vctrl, the pump enabled half
    a period before the first compared reference edge.

    Returns the per-cycle errors with the run's edges, probes and log. Where
    power_cycles is given, the supply current is averaged over the run's
    last power_cycles reference periods.
    """
    source, t_ref = place_reference(vdd, band, vctrl, behavioural, include, tag, first, ref_delay)
    ref_delay = source % PERIOD
    pump_on = t_ref - PERIOD / 2
    t_stop = t_ref + (compared - 1) * PERIOD + PERIOD / 4
    columns = " ".join(f"v({probe})" for probe in probes)
    control = [f"tran 1p {t_stop:.6e} 0 {longest_step(include):g}",
               f"wrdata {tag}loop_edges.txt v(ref_clk) v(fb_clk) {columns}".rstrip(),
               f"wrdata {tag}loop_vctrl.txt v(xdut.vctrl)"]
    if power_cycles:
        control += [f"meas tran isupply avg i(vsup) from={t_stop - power_cycles * PERIOD:.6e} "
                    f"to={t_stop:.6e}",
                    "print isupply"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = kit.run(deck(vdd, band, vctrl, t_stop, ref_delay, pump_on, "\n".join(control),
                       behavioural, include=include), BENCH, f"{tag}step")
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    t, waves = phase.read_wrdata(kit.workdir(BENCH) / f"{tag}loop_edges.txt",
                                 ["ref_clk", "fb_clk", *probes])
    ref_edges = phase.crossings(t, waves["ref_clk"], vdd / 2, "rise")
    fb_all = phase.crossings(t, waves["fb_clk"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_ref - PERIOD / 4]
    fb_edges = fb_all[fb_all > t_ref - PERIOD / 2]
    errors = phase.phase_errors(ref_edges, fb_edges, PERIOD)
    return {
        "errors":    errors,
        "times":     ref_edges[:len(errors)] - t_ref,
        "fb_all":    fb_all,
        "fb_edges":  fb_edges[:len(errors)],
        "time":      t,
        "waves":     waves,
        "log":       log,
        "cpu_s":     cpu_s,
    }


def step_run(vdd, band, vctrl, behavioural=()):
    """The whole loop on transistors (or the named stand-ins) over COMPARED cycles."""
    run = phase_step(vdd, band, vctrl, COMPARED, behavioural, power_cycles=LAST_CYCLES)
    figures = phase.loop_figures(run["errors"])
    if figures["compared_cycles"] < 70:
        raise BenchError(f"{figures['compared_cycles']} compared cycles, 70 are needed")
    figures["power_mw"] = -kit.measure(run["log"], "isupply") * vdd * 1e3
    figures["cpu_s"] = run["cpu_s"]
    figures["errors"] = run["errors"]
    record(run["errors"], run["times"])
    return figures


# ==============================================================================
# two runs in place of the whole loop
# ==============================================================================
def settling_top(text, f0, v0, kvco):
    """Text of the synthesiser's top with the ring, converter, prescaler and
    counters replaced by the oscillator-and-divider stand-in."""
    for name, value in (("f0", f0), ("kvco", kvco)):
        if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
            raise BenchError(f"the stand-in needs a positive {name}, not {value!r}")
    if not (isinstance(v0, (int, float)) and np.isfinite(v0)):
        raise BenchError(f"the stand-in needs a finite v0, not {v0!r}")

    kept, removed, dropping = [], set(), False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = line.split()
        dropping = bool(words) and words[0].lower() in REPLACED
        if dropping:
            removed.add(words[0].lower())
        else:
            kept.append(line)
    missing = [name for name in REPLACED if name not in removed]
    if missing:
        raise BenchError(f"the top has no {', '.join(missing)} to replace")
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise BenchError(f"the top has {len(ends)} .ends lines, one is expected")

    instance = (f"xosc   vdd vss vctrl ib_vco ib_buf fb_clk clk_out  osc_divider f0={f0:.9e} v0={v0:.6f} "
                f"kvco={kvco:.6e} n={N}")
    kept.insert(ends[0], instance)
    return "\n".join(kept) + "\n"


def settling_cells(point):
    """Include lines of the settling run, its top written to the run folder."""
    f0 = N * F_REF * (1 + point["preset_error"])
    text = (kit.ROOT / "circuits" / "whexa.spice").read_text()
    path = kit.workdir(BENCH) / "whexa_settling.spice"
    path.write_text(settling_top(text, f0, point["vctrl"], point["kvco_over_n"] * N))
    return "\n".join([kit.netlist(SETTLING_CELLS), f".include {STAND_IN}", f".include {path}"])


def division_counts(clock_edges, fb_edges):
    """Clock edges in each interval (fb[k], fb[k + 1]] of consecutive fb edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for label, edges in (("clock", clock_edges), ("fb", fb_edges)):
        if edges.ndim != 1 or not np.isfinite(edges).all() or (np.diff(edges) <= 0).any():
            raise BenchError(f"{label} edges must be finite and strictly increasing")
    if len(fb_edges) < 2:
        raise BenchError(f"{len(fb_edges)} fb edges, two are needed for a count")
    return (np.searchsorted(clock_edges, fb_edges[1:], side="right")
            - np.searchsorted(clock_edges, fb_edges[:-1], side="right"))


def wrong_corrections(errors, floor=CORRECTION_FLOOR):
    """Cycles whose error grew away from zero, of those larger than floor."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.isfinite(errors).all():
        raise BenchError("errors must be a finite list of at least two cycles")
    change = np.diff(errors) * np.sign(errors[:-1])
    return int(np.count_nonzero((np.abs(errors[:-1]) > floor) & (change > 0)))


def stand_in_delay(point, lag=50e-12):
    """Reference delay of the settling run's pump-off run, from the
    stand-in's fb edges at whole multiples of N cycles of f0.

    vctrl drifts a little with the pump off, which moved the edge after
    the pump-off cycles by 24 to 38 ps from this at the sign-off corners,
    and lag is about the reference's rise to its crossing.
    """
    period = N / (N * F_REF * (1 + point["preset_error"]))
    start = (PUMP_OFF + 0.5) * PERIOD
    t_fb = (np.floor(start / period) + 1) * period
    return (t_fb - STEP - lag) % PERIOD


def settling_run(vdd, point):
    """Phase step over COMPARED cycles, oscillator and dividers behavioural,
    fitted to the lock point's transistor runs."""
    run = phase_step(vdd, point["band"], point["vctrl"], COMPARED, include=settling_cells(point),
                     ref_delay=stand_in_delay(point))
    figures = phase.loop_figures(run["errors"])
    if figures["compared_cycles"] < 70:
        raise BenchError(f"settling run: {figures['compared_cycles']} compared cycles, "
                         f"70 are needed")
    figures["cpu_s"] = run["cpu_s"]
    figures["errors"] = run["errors"]
    record(run["errors"], run["times"])
    return figures


def transistor_run(vdd, point, behavioural=()):
    """The same step over SHORT_CYCLES cycles with every block on transistors:
    the divider's count and the sign of each correction.

    The last tune run of the lock point is the pump-off run of this one,
    the same deck with the reference already where this run puts it, so
    its record places the reference and no pump-off run is repeated.
    """
    first, ref_delay = None, point.get("tune_delay", 0.0)
    if point.get("tune_run"):
        first = pump_off_edge(vdd, kit.workdir(BENCH) / f"{point['tune_run']}.txt", ref_delay)
    run = phase_step(vdd, point["band"], point["vctrl"], SHORT_CYCLES, behavioural, tag="short_",
                     probes=["xdut.clk_div"], power_cycles=SHORT_POWER, first=first,
                     ref_delay=ref_delay)
    errors = run["errors"]
    if len(errors) != SHORT_CYCLES:
        raise BenchError(f"transistor run: {len(errors)} compared cycles, {SHORT_CYCLES} are needed")
    first = int(np.searchsorted(run["fb_all"], run["fb_edges"][0]))
    if first < 1:
        raise BenchError("transistor run: no fb edge before the first compared one")
    clock = phase.crossings(run["time"], run["waves"]["xdut.clk_div"], vdd / 2, "rise")
    counts = division_counts(clock, run["fb_all"][first - 1:first + SHORT_CYCLES])
    return {
        "step_ps":           float(errors[0] * 1e12),
        "counts":            counts,
        "count_errors":      int(np.count_nonzero(counts != N)),
        "wrong_corrections": wrong_corrections(errors),
        "power_mw":          -kit.measure(run["log"], "isupply") * vdd * 1e3,
        "cpu_s":             run["cpu_s"],
        "errors":            errors,
    }


def split_runs(vdd, point, behavioural=(), settled=None):
    """Settling run and transistor run, at once. settled, where given, is an
    event that is set once the settling run has ended, well or not."""
    def settle():
        try:
            return settling_run(vdd, point)
        finally:
            if settled is not None:
                settled.set()

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle)
        transistors = pool.submit(transistor_run, vdd, point, behavioural)
        concurrent.futures.wait([settling, transistors])
    figures = settling.result(), transistors.result()
    figures[0]["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures


def record(errors, times):
    """Per-cycle error for the datasheet's plot, in the run folder."""
    path = kit.workdir(BENCH) / "loop_errors.csv"
    rows = ["cycle,time_ns,error_ps"]
    rows += [f"{index},{time * 1e9:.4f},{error * 1e12:.3f}"
             for index, (time, error) in enumerate(zip(times, errors))]
    path.write_text("\n".join(rows) + "\n")


# ==============================================================================
# main
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop phase step at one corner.")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole loop over every compared cycle on transistors, "
                             "in place of the settling run and the short transistor run")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks, or all, to replace by behavioural "
                             "models in the transistor runs (development only)")
    arguments = parser.parse_args(argv)
    stand_ins = sorted(path.stem for path in BEHAVIOURAL.glob("*.spice") if path.stem in kit.LEAVES)
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    if behavioural == ["all"]:
        behavioural = stand_ins
    unknown = set(behavioural) - set(stand_ins)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")

    name, vdd, temp = kit.corner()
    try:
        point = lock_point(vdd, behavioural)
        print_lock_point(point)
        if arguments.whole:
            print_figures(step_run(vdd, point["band"], point["vctrl"], behavioural))
        else:
            print_split(*split_runs(vdd, point, behavioural))
    except (BenchError, kit.SimulationError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


def print_lock_point(point):
    print(f"band = {point['band']}")
    print(f"hold_v = {point['hold_v']:.5f}")
    print(f"vctrl_v = {point['vctrl']:.5f}")
    print(f"preset_error_pct = {point['preset_error'] * 100:.4f}")
    print(f"kvco_over_n_mhz_per_v = {point['kvco_over_n'] / 1e6:.2f}")
    print(f"tune_runs = {point['tune_runs']}")


def print_figures(figures):
    for key in ("step_ps", "late_error_ps", "held_cycles", "compared_cycles", "power_mw", "cpu_s"):
        value = figures[key]
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


def print_split(settling, transistors):
    print("note: step_ps, late_error_ps and held_cycles come from the settling run, with the "
          "oscillator and dividers behavioural and fitted to this corner's transistor runs")
    print(f"note: power_mw, count_errors and wrong_corrections come from {SHORT_CYCLES} reference "
          f"cycles on transistors alone, started at the lock point")
    for key in ("step_ps", "late_error_ps", "held_cycles", "compared_cycles"):
        value = settling[key]
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"transistor_step_ps = {transistors['step_ps']:.3f}")
    print(f"# ring cycles a reference cycle, transistor run: "
          f"{' '.join(str(count) for count in transistors['counts'])}")
    print(f"count_errors = {transistors['count_errors']}")
    print(f"wrong_corrections = {transistors['wrong_corrections']}")
    print(f"power_mw = {transistors['power_mw']:.3f}")
    print(f"split_cpu_s = {settling['cpu_s']:.1f}")


if __name__ == "__main__":
    sys.exit(main())
