#!/usr/bin/env python3
# ==============================================================================
# sequence.py   Start of the synthesiser in the sequencer's order
# ==============================================================================
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import phase  # noqa: E402

BENCH = "sequence"

# ------------------------------------------------------------------ sequencer timing
F_REF      = 50e6
PERIOD     = 1 / F_REF
EDGE       = 100e-12
FIRST_EDGE = 10e-9       # first reference rise of each run
CLOCK_TO_Q = 200e-12     # outputs follow their reference edge by a register delay

# ------------------------------------------------------------------ time steps
# BIAS has no clock but ref_clk, so it runs on coarse steps. In HOLD the
# step is left to the truncation error above 50 ps, which moves single clk_div
# edges by a few per cent of a period. The rate is judged over groups of 32
# periods, where that error falls to about 0.2 %, well inside the tolerance.
BIAS_STEP = 1e-9
HOLD_STEP = 50e-12
GROUP     = 32            # clk_div periods in each judged rate

# ------------------------------------------------------------------ measure
TOLERANCE   = 0.01        # share of the steady rate
STEADY_TIME = 0.25e-6     # end of HOLD over which the steady rate is taken
MIN_STEADY  = 20          # clk_div periods needed in that span
BIAS_GAP    = 2e-3        # largest bias node step between the two runs

CASES = {"low": 0.0, "high": None}   # filter start, None for vdd

TOP        = kit.ROOT / "circuits" / "whexa.spice"
CELLS      = [cell for cell in kit.LEAVES if cell not in ("pfd", "phasewin", "counters")]
LEFT_OUT   = ["xpfd", "xwin", "xcnt", "cw_fb_clk"]
BIAS_NODES = ["ib_cp", "ib_vco", "ib_buf"]
LOADS      = ["sky130_fd_sc_hd__clkbuf_4"]


class MeasurementError(ValueError):
    pass


# ==============================================================================
# deck
# ==============================================================================
def sequencer():
    """BIAS and HOLD lengths and the reset divide ratio, from the logic's package."""
    sys.path.insert(0, str(kit.ROOT))
    try:
        from model import coldstart
        values = coldstart.constants()
    except (ImportError, ValueError) as error:
        raise kit.SimulationError(f"cannot read the sequencer's constants: {error}") from None
    finally:
        sys.path.remove(str(kit.ROOT))
    return values["BIAS_CYCLES"], values["HOLD_CYCLES"], values["P_RESET"], values["S_RESET"]


def start_top(text):
    """The synthesiser's top without the detector, phase window and counters.

    The pump stays off through BIAS and HOLD and clk_div is taken ahead of
    the divider, so these blocks do not act on the start. The pump's switch
    inputs are tied at the detector's rest levels and the prescaler's
    modulus input low.
    """
    ties = ["* ------------------------------------------------------------------ rest levels",
            "rtie_up    up          vss  1k", "rtie_up_b  up_b        vdd  1k",
            "rtie_dn    dn          vss  1k", "rtie_dn_b  dn_b        vdd  1k",
            "rtie_mc    mc          vss  1k", "rtie_fb    fb_clk      vss  1k",
            "rtie_win   phase_wide  vss  1k"]
    return kit.replace_instances(text, LEFT_OUT, ties)


def step_source(name, vdd, at, rising):
    low, high = (0, vdd) if rising else (vdd, 0)
    return (f"v{name:<8} d_{name:<8} 0  pwl(0 {low:g} {at:.6e} {low:g} {at + EDGE:.6e} {high:g})\n"
            f"r{name:<8} d_{name:<8} {name:<8} 1k")


def level_source(name, vdd, high):
    return (f"v{name:<8} d_{name:<8} 0  dc {vdd if high else 0:g}\n"
            f"r{name:<8} d_{name:<8} {name:<8} 1k")


def deck(vdd, part, filter_volts, name):
    """Deck of one part of the start, "bias" or "hold", from the reference
    edge that begins it. filter_volts holds vctrl and vc1 at that edge."""
    bias_cycles, hold_cycles, p_reset, s_reset = sequencer()
    switch = FIRST_EDGE + CLOCK_TO_Q
    if part == "bias":
        stop = FIRST_EDGE + bias_cycles * PERIOD
        controls = [step_source("bias_en", vdd, switch, True), level_source("en", vdd, False),
                    step_source("hold", vdd, switch, True), level_source("div_rst", vdd, True)]
        analysis = f"tran 1p {stop:.6e} 0 {BIAS_STEP:g}"
        outputs = [f"meas tran end_{node} find v(xdut.{node}) at={stop:.6e}"
                   for node in ["vctrl", "vc1"] + BIAS_NODES]
    elif part == "hold":
        stop = FIRST_EDGE + hold_cycles * PERIOD
        controls = [level_source("bias_en", vdd, True), step_source("en", vdd, switch, True),
                    level_source("hold", vdd, True), step_source("div_rst", vdd, switch, False)]
        analysis = f"tran 1p {stop:.6e} 0 {HOLD_STEP:g}"
        outputs = [f"meas tran begin_{node} find v(xdut.{node}) at={FIRST_EDGE / 2:.6e}"
                   for node in BIAS_NODES]
        outputs += [f"meas tran end_vctrl find v(xdut.vctrl) at={stop:.6e}",
                    f"wrdata {name}.txt v(xdut.clk_div) v(xdut.vctrl)"]
    else:
        raise kit.SimulationError(f"the start has a bias and a hold part, not {part!r}")

    statics = {"pump_en": 0, "bypass": 0, "band3": 0, "band2": 0, "band1": 0, "band0": 0}
    statics.update({f"p{bit}": (p_reset >> bit) & 1 for bit in range(3)})
    statics.update({f"s{bit}": (s_reset >> bit) & 1 for bit in range(3)})
    static_lines = "\n".join(level_source(signal, vdd, high) for signal, high in statics.items())
    top = kit.workdir(BENCH) / "whexa_start.spice"
    top.write_text(start_top(TOP.read_text()))
    outputs = "\n".join(outputs)
    return f"""Whexa start in the sequencer's order, {part}
.include {kit.header(BENCH)}
{kit.netlist(CELLS)}
.include {top}
{kit.std_cells(LOADS)}

* ------------------------------------------------------------------ supply
vsup     vsup   0  dc {vdd:g}
rsup     vsup   vdd  0.2
vload    vload  0  dc {vdd:g}

* ------------------------------------------------------------------ sequencer outputs
{chr(10).join(controls)}
{static_lines}

* ------------------------------------------------------------------ reference
vref     d_ref  0  pulse(0 {vdd:g} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref     d_ref  ref_clk  50

* ------------------------------------------------------------------ synthesiser
{kit.TOP_INSTANCE}

* ------------------------------------------------------------------ loads
{kit.OUTPUT_LOADS}

.ic v(xdut.vctrl)={filter_volts[0]:.6f} v(xdut.vc1)={filter_volts[1]:.6f}
.options method=trap
.control
set num_threads=1
{analysis}
{outputs}
.endc
.end
"""


# ==============================================================================
# measure
# ==============================================================================
def start_time(t, clk_div, threshold, entry, steady_from, tolerance=TOLERANCE, min_steady=MIN_STEADY,
               group=GROUP):
    """Start of one case, timed from the reference edge that enters HOLD.

    Returns the time to the end of the first group of clk_div periods from
    which the rate of every later group (each group periods long, one
    starting at each rise) stays within tolerance of the steady rate, the
    steady rate (the mean from steady_from to the end of the record) and the
    time to clk_div's first rise.
    """
    t = np.asarray(t, dtype=float)
    clk_div = np.asarray(clk_div, dtype=float)
    if t.ndim != 1 or t.size < 2 or clk_div.shape != t.shape:
        raise MeasurementError("time and clk_div must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(clk_div))):
        raise MeasurementError("the record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise")
    if not (t[0] <= entry < steady_from < t[-1]):
        raise MeasurementError("HOLD's entry and the steady span must lie inside the record, in order")
    if not (0 < tolerance < 1):
        raise MeasurementError(f"tolerance {tolerance!r} is not a share")
    if not (isinstance(group, int) and group >= 1):
        raise MeasurementError(f"group {group!r} is not a count of periods")

    rises = phase.crossings(t, clk_div, threshold, "rise")
    rises = rises[rises > entry]
    if rises.size < group + 1:
        raise MeasurementError("clk_div does not run after HOLD's entry")

    # steady rate
    steady = rises[rises >= steady_from]
    if steady.size - 1 < min_steady:
        raise MeasurementError(f"{max(steady.size - 1, 0)} clk_div periods in the steady span, "
                               f"{min_steady} needed")
    rate = (steady.size - 1) / (steady[-1] - steady[0])
    if t[-1] - rises[-1] > 2 / rate:
        raise MeasurementError("clk_div stops before the end of the record")

    # last group outside the tolerance
    rates = group / (rises[group:] - rises[:-group])
    outside = np.nonzero(np.abs(rates / rate - 1) > tolerance)[0]
    if outside.size and outside[-1] == rates.size - 1:
        raise MeasurementError("clk_div's last periods are not within the tolerance")
    first = outside[-1] + 1 if outside.size else 0
    return rises[first + group] - entry, rate, rises[0] - entry


def worst_case(times):
    """Name and value of the longest start of {case: seconds}."""
    if not times:
        raise MeasurementError("no case gave a start")
    for name, value in times.items():
        if not (isinstance(value, float) and np.isfinite(value) and value >= 0):
            raise MeasurementError(f"case {name} gives the start {value!r}")
    name = max(times, key=times.get)
    return name, times[name]


# ==============================================================================
# main
# ==============================================================================
def main():
    name, vdd, temp = kit.corner()
    bias_cycles, hold_cycles, _, _ = sequencer()
    end = FIRST_EDGE + hold_cycles * PERIOD
    starts = {case: (vdd if volts is None else volts) for case, volts in CASES.items()}
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.monotonic()

    # BIAS, then HOLD from the state that BIAS left
    try:
        bias_logs = kit.run_all({f"bias_{case}": deck(vdd, "bias", (volts, volts), f"bias_{case}")
                                 for case, volts in starts.items()}, BENCH, jobs=len(starts))
        held = {case: (kit.measure(bias_logs[f"bias_{case}"], "end_vctrl"),
                       kit.measure(bias_logs[f"bias_{case}"], "end_vc1")) for case in starts}
        hold_logs = kit.run_all({f"hold_{case}": deck(vdd, "hold", held[case], f"hold_{case}")
                                 for case in starts}, BENCH, jobs=len(starts))
    except kit.SimulationError as failure:
        print(f"sequence: {failure}", file=sys.stderr)
        return 1
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    wall_s = time.monotonic() - wall

    # each case's start
    times, failed = {}, False
    for case in starts:
        try:
            # HOLD must begin where BIAS ended
            gap = max(abs(kit.measure(hold_logs[f"hold_{case}"], f"begin_{node}")
                          - kit.measure(bias_logs[f"bias_{case}"], f"end_{node}")) for node in BIAS_NODES)
            if gap > BIAS_GAP:
                raise MeasurementError(f"the bias nodes move by {gap * 1e3:.2f} mV between BIAS and HOLD")
            t, waves = phase.read_wrdata(kit.workdir(BENCH) / f"hold_{case}.txt",
                                         ["xdut.clk_div", "xdut.vctrl"])
            settle, rate, ring = start_time(t, waves["xdut.clk_div"], vdd / 2, FIRST_EDGE,
                                            end - STEADY_TIME)
        except (MeasurementError, kit.SimulationError, ValueError) as failure:
            print(f"sequence: filter from {starts[case]:g} V: {failure}", file=sys.stderr)
            failed = True
            continue
        times[case] = settle
        print(f"start_{case}_us = {settle * 1e6:.4f}")
        print(f"ring_start_{case}_ns = {ring * 1e9:.2f}")
        print(f"steady_{case}_mhz = {rate * 1e-6:.2f}")
        print(f"vctrl_bias_end_{case} = {held[case][0]:.4f}")
        print(f"vctrl_hold_end_{case} = {kit.measure(hold_logs[f'hold_{case}'], 'end_vctrl'):.4f}")
        print(f"bias_gap_{case}_mv = {gap * 1e3:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"wall_s = {wall_s:.1f}")
    if failed:
        return 1

    _, value = worst_case(times)
    print(f"start_sequence_us = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
