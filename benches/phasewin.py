#!/usr/bin/env python3
# ==============================================================================
# phasewin.py   Phase window threshold, false sets and release
# ==============================================================================
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
from waveform import (MeasurementError, check_waveform, falling_edges,  # noqa: E402
                      rising_edges)

BENCH = "phasewin"

# ------------------------------------------------------------------ stimulus
PERIOD = 20e-9
OVERLAP = 0.4e-9           # both outputs high together at the end of every pulse
DETECTOR_DELAY = 0.2e-9    # ref edge to the start of an up pulse
PULSE_EDGE = 50e-12
REF_EDGE = 100e-12
LEAD_CYCLES = 4
HITS = 2                   # wide cycles in a step
REST = 4                   # short cycles after a step
TRAIN = 8                  # cycles of the longest pulse that must not set
SHORT_NS = 0.4
FALSE_LIMIT_NS = 1.0
STEP_NS = 0.25
# An up pulse of 12 ns outlasts the clear after the falling ref edge, which is the
# slowest release.
WIDTHS_NS = sorted({0.4, 1.0, 2.0, 3.0, 4.0, 6.0, 10.0, 12.0}
                   | {round(1.0 + STEP_NS * k, 2) for k in range(21)})
SIGNS = {"up": 1, "dn": -1}


# ------------------------------------------------------------------ schedule
def schedule():
    """Widths of every cycle, signed (+ up leads, - dn leads), and the steps they form.

    A step is (sign, width_ns, first cycle, last cycle). Every cycle outside a
    step carries the short overlap pulse on both outputs.
    """
    cycles = [SHORT_NS] * LEAD_CYCLES
    steps = []
    for name, sign in SIGNS.items():
        runs = [(FALSE_LIMIT_NS, TRAIN)] + [(width, HITS) for width in WIDTHS_NS]
        for width, hits in runs:
            steps.append((name, width, len(cycles), len(cycles) + hits - 1))
            cycles += [sign * width] * hits + [SHORT_NS] * REST
    return cycles, steps


def pulse_times(cycles, start):
    """Start and end of the up and dn pulse of each cycle, at mid-swing."""
    up, dn = [], []
    for k, width_ns in enumerate(cycles):
        edge = start + k * PERIOD + DETECTOR_DELAY
        width = abs(width_ns) * 1e-9
        if width_ns > 0:
            up.append((edge, edge + width))
            dn.append((edge + width - OVERLAP, edge + width))
        else:
            up.append((edge, edge + OVERLAP))
            dn.append((edge + OVERLAP - width, edge + OVERLAP))
    return up, dn


def pwl(pulses, vdd):
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise - PULSE_EDGE / 2:.5e} 0", f"{rise + PULSE_EDGE / 2:.5e} {vdd:g}",
                   f"{fall - PULSE_EDGE / 2:.5e} {vdd:g}", f"{fall + PULSE_EDGE / 2:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------ measures
def captures(time, clock, q, vdd):
    """Rising clock edges and the level that the flip-flop holds after each one.

    The output is read half a period after each edge, and a level between
    20 % and 80 % of vdd there is an error, not a guess.
    """
    time, clock = check_waveform(time, clock)
    time, q = check_waveform(time, q)
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 2:
        raise MeasurementError("fewer than two clock edges")
    half = 0.5 * float(np.median(np.diff(edges)))
    edges = edges[edges + half <= time[-1]]
    levels = np.interp(edges + half, time, q)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasurementError("flip-flop output between levels half a period after an edge")
    return edges, levels > vdd / 2


def judge(steps, ends, starts, edges, captured):
    """Whether each step sets the flag, and the edges that still see it afterwards.

    ends and starts give the time of the last pulse end and the first pulse
    start of each step. A step sets when the flip-flop captures a high at the
    first edge after its last wide pulse ends. Its release is the count of
    consecutive high captures from that edge on, stopped by the next step.
    """
    edges = np.asarray(edges, dtype=float)
    captured = np.asarray(captured, dtype=bool)
    if edges.shape != captured.shape or edges.size == 0:
        raise MeasurementError("edges and captures must be equal and non-empty")
    if not len(steps) == len(ends) == len(starts):
        raise MeasurementError("steps, ends and starts must be equal in length")
    results = []
    for index, (step, end, start) in enumerate(zip(steps, ends, starts)):
        following = np.nonzero(edges > end)[0]
        if following.size == 0:
            raise MeasurementError(f"no clock edge after step {step}")
        first = following[0]
        stop = starts[index + 1] if index + 1 < len(steps) else np.inf
        seen = bool(np.any(captured[(edges > start) & (edges <= edges[first])]))
        release = 0
        for k in range(first, edges.size):
            if edges[k] > stop or not captured[k]:
                break
            release += 1
        results.append({"sign": step[0], "width_ns": step[1], "seen": seen,
                        "sets": bool(captured[first]), "release": release})
    return results


def figures(results):
    """Threshold of each sign, false and missed sets, and the slowest release."""
    if not results:
        raise MeasurementError("no steps")
    out = {}
    for sign in SIGNS:
        own = [r for r in results if r["sign"] == sign]
        setting = [r["width_ns"] for r in own if r["sets"]]
        if not setting:
            raise MeasurementError(f"no {sign} step sets the flag")
        least = min(setting)
        out[f"threshold_{sign}_ns"] = least
        out[f"missed_{sign}"] = sum(1 for r in own if r["width_ns"] > least and not r["sets"])
    out["threshold_min_ns"] = min(out[f"threshold_{sign}_ns"] for sign in SIGNS)
    out["threshold_max_ns"] = max(out[f"threshold_{sign}_ns"] for sign in SIGNS)
    out["missed_sets"] = sum(out.pop(f"missed_{sign}") for sign in SIGNS)
    out["false_sets"] = sum(1 for r in results
                            if r["width_ns"] <= FALSE_LIMIT_NS and (r["seen"] or r["sets"]))
    out["release_cycles"] = max(r["release"] for r in results)
    return out


def release_delay(edges, falls):
    """Least time from a rising clock edge to a later fall of the flag.

    This is the margin against skew between the window's ref and the logic's
    clock. Falls before the first edge are not judged.
    """
    edges = np.asarray(edges, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("clock edges missing or out of order")
    falls = falls[falls > edges[0]]
    if falls.size == 0:
        raise MeasurementError("the flag never falls after a clock edge")
    previous = edges[np.searchsorted(edges, falls, side="left") - 1]
    return float(np.min(falls - previous))


# ------------------------------------------------------------------ deck
def deck(cycles, vdd):
    start = LEAD_CYCLES * PERIOD
    stop = (len(cycles) + 1) * PERIOD
    up, dn = pulse_times(cycles, 0.0)
    return f"""phase window over stepped detector pulse widths
.include {kit.header(BENCH)}
{kit.netlist(["phasewin"])}
{kit.std_cells(["sky130_fd_sc_hd__dfxtp_1"])}

* ------------------------------------------------------------------ supply and enable
vsup   vdd  0  pwl(0 0 1n {vdd:g})
ven    en_src  0  pwl(0 0 1n {vdd:g})
ren    en_src  en  1k

* ------------------------------------------------------------------ reference
* The first rising edge falls at t = 0 of the pulse schedule, one period in.
vref   ref_src  0  pulse(0 {vdd:g} {PERIOD - REF_EDGE / 2:.5e} {REF_EDGE:.3e} {REF_EDGE:.3e} {PERIOD / 2 - REF_EDGE:.5e} {PERIOD:.5e})
rref   ref_src  ref  100
cw_ref ref  0  15f

* ------------------------------------------------------------------ detector outputs
* The schedule is shifted by one period so that the supply is up before the first edge.
vup    up_src  0  {pwl([(a + PERIOD, b + PERIOD) for a, b in up], vdd)}
rup    up_src  up  300
cw_up  up  0  5f
vdn    dn_src  0  {pwl([(a + PERIOD, b + PERIOD) for a, b in dn], vdd)}
rdn    dn_src  dn  300
cw_dn  dn  0  5f

* ------------------------------------------------------------------ device and load
xwin   vdd 0 up dn ref en phase_wide  phasewin
xff    ref phase_wide 0 0 vdd vdd q  sky130_fd_sc_hd__dfxtp_1

.options method=trap
.tran 10p {stop + PERIOD:.5e} 0 50p
.control
set num_threads=1
set wr_singlescale
run
wrdata phasewin.txt v(ref) v(up) v(dn) v(phase_wide) v(q)
.endc
.end
"""


def main():
    corner, vdd, temp = kit.corner()
    print(f"corner: {corner}")
    print(f"vdd_v = {vdd:g}")
    print(f"temp_c = {temp:g}")

    cycles, steps = schedule()
    kit.run(deck(cycles, vdd), BENCH, "phasewin")
    data = np.loadtxt(kit.workdir(BENCH) / "phasewin.txt")
    if data.ndim != 2 or data.shape[1] != 6:
        raise MeasurementError("phasewin.txt does not hold five signals")
    time, ref, q = data[:, 0], data[:, 1], data[:, 5]

    up, dn = pulse_times(cycles, PERIOD)
    starts = [min(up[first][0], dn[first][0]) for _, _, first, _ in steps]
    ends = [max(up[last][1], dn[last][1]) for _, _, _, last in steps]
    edges, captured = captures(time, ref, q, vdd)
    results = judge(steps, ends, starts, edges, captured)
    for r in results:
        print(f"step {r['sign']} {r['width_ns']:5.2f} ns: sets {int(r['sets'])}, release {r['release']}")
    print(f"threshold_step_ns = {STEP_NS:g}")
    for name, value in figures(results).items():
        print(f"{name} = {value:g}")
    delay = release_delay(edges, falling_edges(time, data[:, 4], vdd / 2))
    print(f"release_delay_ns = {1e9 * delay:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"phasewin: {error}", file=sys.stderr)
        sys.exit(1)
