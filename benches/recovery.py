#!/usr/bin/env python3
# ==============================================================================
# recovery.py   Loop restart from a stopped ring, on transistors
# ==============================================================================
import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit      # noqa: E402
import loop     # noqa: E402
import pfdcp    # noqa: E402
import phase    # noqa: E402

BENCH = "recovery"
OUT   = kit.ROOT / "build" / "recovery"

# ------------------------------------------------------------------ cases
CORNERS = ["tt", "ss_cold", "ff_hot", "tt_rc_high"]
BANDS   = [0, 15]
ENDS    = ["slow", "fast"]
P, S    = 4, 4
N       = 4 * P + S

# ------------------------------------------------------------------ timing
F_REF          = 50e6
PERIOD         = 1 / F_REF
EN_RISE        = 1e-9       # as in the loop bench's deck
LIMIT          = 3e-6       # from en's rise
HELD           = 0.1e-6     # run goes on past LIMIT, so a return at LIMIT is seen held
MAX_STEP       = 200e-12
STOP_EDGES     = 200        # full clk_div cycles before a recovered run may end
STOP_INSIDE    = 0.01       # and vctrl this far inside the window (V)
LONGEST_PERIOD = PERIOD     # every band runs far faster inside the window
FULL_SWING     = 0.1        # of vdd, from each rail
PRESET_MARGIN  = 0.10       # beyond the window's ends (V)
SWEEP_STEP     = 0.04       # pump sweep, as the bands bench
CLAMP_SWEEP_STEP = 0.005    # the clamp turns on within 20 mV
JOBS           = 2

PROBES = ["xdut.vctrl", "xdut.clk_div", "fb_clk"]


class BenchError(RuntimeError):
    pass


# ==============================================================================
# measurement
# ==============================================================================
def cycle_mean(time, values, period=PERIOD):
    """Mean of values over the period before each sample, or since the
    record's start for the first period."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    start = np.maximum(time - period, time[0])
    span = time - start
    mean = values.astype(float).copy()
    later = span > 0
    mean[later] = (integral[later] - np.interp(start[later], time, integral)) / span[later]
    return mean


def recovery_time(time, vctrl, clock, window, vdd, limit=LIMIT, longest=LONGEST_PERIOD,
                  swing=FULL_SWING, average=PERIOD):
    """Time from which vctrl stays inside window and clock runs at full swing
    to the end of the record, or None if that time is later than limit.

    vctrl is taken as its mean over the reference cycle before each point,
    so that the pump's pulses on the shunt capacitor, a few mV each, do not
    count as leaving the window while the loop rests against the clamp.
    A cycle of clock, from one rising crossing of vdd/2 to the next, counts
    when it lasts at most longest and reaches within swing vdd of each rail.
    The time is that of the first edge of the run of good cycles that lasts
    to the end, or the later return of vctrl into the window.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 2 or vctrl.shape != time.shape or clock.shape != time.shape:
        raise BenchError("time, vctrl and clock must be equal 1-D records of two or more points")
    if not (np.isfinite(time).all() and np.isfinite(vctrl).all() and np.isfinite(clock).all()):
        raise BenchError("record holds a non-finite value")
    if (np.diff(time) <= 0).any():
        raise BenchError("record time must rise")
    low, high = window
    if not (np.isfinite(low) and np.isfinite(high) and 0 <= low < high <= vdd):
        raise BenchError(f"window {low!r} to {high!r} V is not a window within the supply")
    if not (longest > 0 and 0 < swing < 0.5 and limit > 0 and average > 0):
        raise BenchError("limit, longest period, swing and average must be positive")

    # vctrl back inside the window for good
    vctrl = cycle_mean(time, vctrl, average)
    outside = np.nonzero((vctrl < low) | (vctrl > high))[0]
    if outside.size == 0:
        t_window = time[0]
    elif outside[-1] == time.size - 1:
        return None
    else:
        index = outside[-1]
        edge = low if vctrl[index] < low else high
        t_window = time[index] + (edge - vctrl[index]) / (vctrl[index + 1] - vctrl[index]) \
            * (time[index + 1] - time[index])

    # clock running at full swing for good
    edges = phase.crossings(time, clock, vdd / 2, "rise")
    if edges.size < 2 or time[-1] - edges[-1] > longest:
        return None
    good = np.diff(edges) <= longest
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        if good[index]:
            inside = (time >= start) & (time <= stop)
            good[index] = clock[inside].max() >= (1 - swing) * vdd and clock[inside].min() <= swing * vdd
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    t_clock = edges[0] if bad.size == 0 else edges[bad[-1] + 1]

    recovered = max(t_window, t_clock)
    return float(recovered) if recovered <= limit else None


def read_record(path):
    """Time, vctrl and clk_div of one case's wrdata file."""
    try:
        t, waves = phase.read_wrdata(path, PROBES)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return t, waves["xdut.vctrl"], waves["xdut.clk_div"], waves["fb_clk"]


# ==============================================================================
# deck
# ==============================================================================
def windows(vdd):
    """The pump's own control window, and the window that the design keeps.

    The two are the same without the vctrl clamp. With it, the kept window
    reaches to where the clamp takes the whole of the pump's current, which
    is where the pump leaves vctrl when the loop pushes against the clamp.
    The 5 % window of that sweep ends a step or two inside those points.
    """
    sweep, source, sink = pfdcp.pump_currents(vdd, bench=BENCH, step=SWEEP_STEP)
    pump = pfdcp.control_window(sweep, source, sink)[:2]
    if "vclamp" not in kit.LEAVES:
        return pump, pump
    hold = kit.hold_voltage(BENCH, vdd)
    sweep, source, sink = pfdcp.pump_currents(vdd, bench=BENCH, step=CLAMP_SWEEP_STEP, clamp=True)
    return pump, held_limits(sweep, source, sink, hold)


def held_limits(sweep, source, sink, hold):
    """Lowest and highest vctrl that the pump can hold against the clamp,
    from the magnitudes of the pump's currents with the clamp on the node."""
    low, high, _ = pfdcp.control_window(sweep, source, sink, start=hold)
    sweep, source, sink = (np.asarray(values, dtype=float) for values in (sweep, source, sink))
    above, below = sweep > high, sweep < low
    if not above.any() or not below.any():
        raise BenchError("the clamped sweep does not reach past the window")
    return float(sweep[below][np.argmin(sink[below])]), float(sweep[above][np.argmin(source[above])])


def preset(window, end):
    """vctrl and vc1 preset for a case, beyond the window's end."""
    if end == "slow":
        return window[1] + PRESET_MARGIN
    if end == "fast":
        return max(window[0] - PRESET_MARGIN, 0.0)
    raise BenchError(f"end {end!r} is neither slow nor fast")


def stop_lines(vdd, window, end):
    """Measures that end a run once vctrl is STOP_INSIDE inside the window
    and clk_div has made STOP_EDGES rising edges.

    ngspice's autostop ends the run when every .meas is complete, so a case
    that never recovers runs its whole length.
    """
    if end == "slow":
        enter = f"when v(xdut.vctrl)={window[1] - STOP_INSIDE:.4f} fall=1"
    else:
        enter = f"when v(xdut.vctrl)={window[0] + STOP_INSIDE:.4f} rise=1"
    return (f".meas tran entered {enter}\n"
            f".meas tran clocked when v(xdut.clk_div)={vdd / 2:g} rise={STOP_EDGES}\n"
            f".options autostop")


def deck(vdd, band, vctrl, name, stop=""):
    """Whole synthesiser in TRACK with vctrl and vc1 preset, the loop bench's
    deck with the pump on from the start and the ring started from en's rise."""
    if (P, S) != (loop.P, loop.S):
        raise BenchError(f"the loop bench's deck divides by {loop.N}, not {N}")
    columns = " ".join(f"v({probe})" for probe in PROBES)
    t_stop = EN_RISE + LIMIT + HELD
    control = f"""save {columns}
tran {MAX_STEP:g} {t_stop:.6e}
wrdata {name}.txt {columns}"""
    return loop.deck(vdd, band, vctrl, t_stop, PERIOD / 2, 0.0, control, stop=stop)


# ==============================================================================
# runs
# ==============================================================================
def case_name(corner, band, end):
    return f"{corner}_band{band:02d}_{end}"


def run_case(case):
    """One ngspice run, with its wall and CPU time."""
    folder = OUT / case["corner"]
    started = time.monotonic()
    with open(folder / f"{case['name']}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{case['name']}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    case["wall_s"] = time.monotonic() - started
    case["cpu_s"] = usage.ru_utime + usage.ru_stime
    text = (folder / f"{case['name']}.log").read_text()
    # The stop measures fail by design in a case that never recovers.
    failures = [line for line in kit.failures(text)
                if "entered" not in line and "clocked" not in line]
    if process.returncode != 0 or failures:
        case["error"] = f"ngspice failed, see {folder / (case['name'] + '.log')}"
    return case


def judge(case):
    """Recovery time of a finished case from its record, kept beside it."""
    if not case.get("error"):
        try:
            t, vctrl, clock, _ = read_record(OUT / case["corner"] / f"{case['name']}.txt")
            recovered = recovery_time(t - EN_RISE, vctrl, clock, case["window"], case["vdd"])
            case["recovered_us"] = None if recovered is None else recovered * 1e6
            case["end_us"] = float(t[-1] - EN_RISE) * 1e6
            case["end_vctrl"] = float(vctrl[-1])
            case["end_mhz"] = end_frequency(t, clock, case["vdd"])
        except BenchError as error:
            case["error"] = str(error)
    (OUT / case["corner"] / f"{case['name']}.json").write_text(json.dumps(case, indent=1))
    return case


def collected():
    """Every case kept under OUT, judged again from its record and window, in
    corner, band and end order."""
    cases = [json.loads(path.read_text()) for path in sorted(OUT.glob("*/*.json"))]
    cases = [case if case.get("error") else judge(case) for case in cases]
    if not cases:
        raise BenchError(f"no case results under {OUT}")
    order = {name: index for index, name in enumerate(list(kit.CORNERS))}
    return sorted(cases, key=lambda case: (order.get(case["corner"], 99), case["band"],
                                           ENDS.index(case["end"])))


def end_frequency(t, clock, vdd):
    """Ring frequency over the record's last 100 ns, or 0 if it is stopped."""
    edges = phase.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges >= t[-1] - HELD]
    return 0.0 if edges.size < 2 else (edges.size - 1) / (edges[-1] - edges[0]) / 1e6


def prepare(corners, bands, ends):
    """Window of each corner and the decks of its cases."""
    cases = []
    for corner in corners:
        os.environ["WHEXA_CORNER"] = corner
        _, vdd, _ = kit.corner()
        pump, window = windows(vdd)
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        for band in bands:
            for end in ends:
                name = case_name(corner, band, end)
                vctrl = preset(pump, end)
                (folder / f"{name}.sp").write_text(
                    deck(vdd, band, vctrl, name, stop_lines(vdd, window, end)))
                cases.append({"name": name, "corner": corner, "band": band, "end": end,
                              "vdd": vdd, "window": list(window), "preset": vctrl})
    return cases


# ==============================================================================
# table
# ==============================================================================
def verdict(case):
    if case.get("error"):
        return f"FAILED TO RUN: {case['error']}"
    if case["recovered_us"] is None:
        return f"NOT RECOVERED within {LIMIT * 1e6:g} us"
    return "recovered"


def table(cases):
    lines = ["| Corner | Band | End | Window (V) | Preset (V) | Returned (us) | vctrl at end (V) "
             "| Ring at end (MHz) | Run ends (us) | Wall (s) | CPU (s) | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        returned = case.get("recovered_us")
        lines.append(
            f"| {case['corner']} | {case['band']} | {case['end']} "
            f"| {case['window'][0]:.3f} to {case['window'][1]:.3f} | {case['preset']:.3f} "
            f"| {'none' if returned is None else f'{returned:.3f}'} "
            f"| {case['end_vctrl']:.3f} | {case['end_mhz']:.1f} | {case['end_us']:.3f} "
            f"| {case.get('wall_s', 0):.0f} | {case.get('cpu_s', 0):.0f} | {verdict(case)} |"
            if not case.get("error") else
            f"| {case['corner']} | {case['band']} | {case['end']} "
            f"| {case['window'][0]:.3f} to {case['window'][1]:.3f} | {case['preset']:.3f} "
            f"| | | | | {case.get('wall_s', 0):.0f} | {case.get('cpu_s', 0):.0f} | {verdict(case)} |")
    return "\n".join(lines)


def main(argv=None):
    global OUT
    parser = argparse.ArgumentParser(description="Restart of the loop from a ring stopped "
                                                 "beyond either end of the control window.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--bands", default=",".join(map(str, BANDS)))
    parser.add_argument("--ends", default=",".join(ENDS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=pathlib.Path, default=OUT,
                        help="folder of the cases' decks, records and summary")
    parser.add_argument("--table", action="store_true",
                        help="judge every case kept under --out again from its record and print "
                             "the table, running none")
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]
    bands = [int(band) for band in arguments.bands.split(",") if band]
    ends = [end for end in arguments.ends.split(",") if end]
    unknown = set(corners) - set(kit.CORNERS)
    if unknown or set(ends) - set(ENDS) or not all(0 <= band < kit.BANDS for band in bands):
        parser.error("unknown corner, band or end")
    if arguments.jobs < 1:
        parser.error("--jobs must be positive")
    OUT = arguments.out.resolve()

    try:
        if arguments.table:
            finished = collected()
        else:
            cases = prepare(corners, bands, ends)
            with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                finished = list(pool.map(lambda case: judge(run_case(case)), cases))
    except (BenchError, kit.SimulationError, pfdcp.MeasurementError) as failure:
        print(f"recovery: {failure}", file=sys.stderr)
        return 1

    text = table(finished)
    (OUT / "summary.txt").write_text(text + "\n")
    print(text)
    missed = [case["name"] for case in finished if verdict(case) != "recovered"]
    if missed:
        print(f"recovery: not recovered or not run: {', '.join(missed)}")
        return 1
    print("recovery: every case recovered")
    return 0


if __name__ == "__main__":
    sys.exit(main())
