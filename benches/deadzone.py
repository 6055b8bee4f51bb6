#!/usr/bin/env python3
# ==============================================================================
# deadzone.py   Pump charge against pulse width at node x
# ==============================================================================
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
from time import monotonic

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import pfdcp  # noqa: E402

BENCH          = "dead-zone"
MeasurementError = pfdcp.MeasurementError

# ------------------------------------------------------------------ pulses
WIDTHS_PS      = [10, 15, 20, 30, 40, 50, 60, 75, 100, 125, 150, 175, 200, 225, 250, 300, 500, 1000]
EDGES_PS       = {"kit": 75, "fast": 5}   # 0 to 100 % ramps, so kit edges are 60 ps from 10 to 90 %
SOURCE_OHMS    = 50
MOVES          = 2e-12                    # threshold is Icp times this, 1 % of 200 ps
CHANNELS       = ("up", "dn")
SIGN           = {"up": -1, "dn": 1}      # up drives the sink, dn the source

# ------------------------------------------------------------------ timing
# A wide pulse leaves a tail of current that decays over about 8 ns, so
# every pulse gets a 40 ns slot and the empty windows come first.
SETTLE         = 10e-9
SLOT           = 40e-9
LEAD           = 1e-9                     # window opens this long before the pulse
EMPTY_SLOTS    = 2
MAX_STEP       = 50e-12


# ==============================================================================
# measurements
# ==============================================================================
def pulse_points(vdd, start, width, ramp):
    """PWL corners of one pulse made of a rising ramp and a falling ramp width later.

    The ramps are summed, so the pulse's area is vdd * width at any width.
    A pulse narrower than the ramp is a runt of height vdd * width / ramp."""
    if width <= 0 or ramp <= 0:
        raise MeasurementError("pulse width and ramp must be positive")
    top = min(width, ramp)
    height = vdd * top / ramp
    points = [(start - ramp / 2, 0.0), (start - ramp / 2 + top, height)]
    if width != ramp:
        points.append((start + ramp / 2 + width - top, height))
    points.append((start + width + ramp / 2, 0.0))
    return points


def pulse_pwl(vdd, pulses, stop):
    """PWL text of a train of (start, width, ramp) pulses from 0 V."""
    points = [(0.0, 0.0)]
    for start, width, ramp in pulses:
        shape = pulse_points(vdd, start, width, ramp)
        if shape[0][0] <= points[-1][0]:
            raise MeasurementError(f"pulse at {start * 1e9:.3f} ns overlaps the one before")
        points += shape
    points.append((max(stop, points[-1][0] + 1e-9), 0.0))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def window_charges(time, current, starts, length, empty):
    """Charge into vctrl in each window less the mean of the empty windows.

    Returns the net charges and the spread (largest departure from their
    mean) of the empty windows."""
    if len(empty) < 2:
        raise MeasurementError("at least two empty windows are needed")
    baseline = np.array([pfdcp.integrate(time, current, t, t + length) for t in empty])
    charges = np.array([pfdcp.integrate(time, current, t, t + length) for t in starts])
    mean = float(baseline.mean())
    return charges - mean, float(np.max(np.abs(baseline - mean)))


def dead_zone(widths, charges, level):
    """Narrowest width from which every wider pulse moves charge.

    A pulse moves charge when its charge in the channel's own direction is at
    least level. The crossing is interpolated linearly between the two widths
    around it. Returns the width and whether the narrowest width tried
    already moves charge (the width is then an upper bound)."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.ndim != 1 or widths.shape != charges.shape or widths.size < 2:
        raise MeasurementError("widths and charges must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a width or charge is not finite")
    order = np.argsort(widths)
    widths, charges = widths[order], charges[order]
    if np.any(np.diff(widths) <= 0):
        raise MeasurementError("a width is repeated")
    if level <= 0:
        raise MeasurementError("the threshold must be positive")
    below = np.nonzero(charges < level)[0]
    if below.size == 0:
        return float(widths[0]), True
    k = int(below[-1])
    if k == widths.size - 1:
        raise MeasurementError("the widest pulse moves no charge")
    span = charges[k + 1] - charges[k]
    return float(widths[k] + (level - charges[k]) / span * (widths[k + 1] - widths[k])), False


def read_current(path):
    """Time and pump current of a run's wrdata file; a missing or garbled file raises."""
    time, (current,) = pfdcp.read_columns(path, 1)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError(f"{path} holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return time, current


def read_figures(path):
    """{name: value} of the 'name = number' lines of a run's log; a run without them raises."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match is None:
            raise MeasurementError(f"{path}: unexpected line: {line.strip()}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: bad number: {line.strip()}") from None
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def curves(figures):
    """{(channel, edge): (widths, charges in fC)} from one corner's figures."""
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(r"charge_fc_(up|dn)_(\w+?)_(\d+)ps", name)
        if match:
            channel, edge, width = match.group(1), match.group(2), int(match.group(3))
            found.setdefault((channel, edge), {})[width] = value
    missing = [f"{ch} {edge}" for ch in CHANNELS for edge in EDGES_PS if (ch, edge) not in found]
    if missing:
        raise MeasurementError(f"no charges of {', '.join(missing)}")
    result = {}
    for key, points in found.items():
        if sorted(points) != sorted(WIDTHS_PS):
            raise MeasurementError(f"{key[0]} {key[1]} has widths {sorted(points)}")
        widths = sorted(points)
        result[key] = (widths, [points[w] for w in widths])
    return result


# ==============================================================================
# deck
# ==============================================================================
def driven_detector():
    """The detector's netlist renamed pfd_driven, with node x of each channel as a port.

    Node x lies inside the flat extracted detector, so a source can reach it
    only through a port. The body is copied unchanged."""
    path = pathlib.Path(os.environ.get("SIGNOFF_NETLIST") or kit.source("pfd"))
    text = path.read_text()
    found = re.search(r"^\.subckt\s+pfd\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if found is None:
        raise MeasurementError(f"no subcircuit pfd in {path}")
    body = found.group(0)
    nodes = [kit.inner("pfd", f"x{channel}.x") for channel in CHANNELS]
    if any("." in node for node in nodes):
        raise MeasurementError("node x is inside a subcircuit: the detector must be the extracted one")
    lines = body.split("\n")
    last = 0
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[0] = re.sub(r"^\.subckt\s+pfd\b", ".subckt pfd_driven", lines[0], flags=re.I)
    lines[last] += " " + " ".join(nodes)
    lines[-1] = ".ends pfd_driven"
    return "\n".join(lines)


def plan():
    """Pulses and windows of one channel's run.

    Returns the pulses as (start, width, ramp), the measured cases as
    (edge, width, window start), the empty windows and the stop time."""
    pulses, cases, empty = [], [], []
    slot = SETTLE
    for _ in range(EMPTY_SLOTS):
        empty.append(slot - LEAD)
        slot += SLOT
    for edge, ramp_ps in EDGES_PS.items():
        for width_ps in WIDTHS_PS:
            pulses.append((slot, width_ps * 1e-12, ramp_ps * 1e-12))
            cases.append((edge, width_ps, slot - LEAD))
            slot += SLOT
    return pulses, cases, empty, slot


def transient(vdd, vctrl, channel):
    """Bias, detector, pump and filter with node x of one channel driven.

    The source overpowers the modified inverter's NMOS, which holds x low
    while the detector is idle. Returns time and the pump's current into vctrl."""
    folder = kit.workdir(BENCH)
    pulses, _, _, stop = plan()
    train = pulse_pwl(vdd, pulses, stop)
    drive = {"up": "0", "dn": "0"}
    drive[channel] = f"pwl({train})"
    tag = f"pulses_{channel}"
    deck = f"""pump charge against pulse width at node x, {channel}
.include {kit.header(BENCH)}
{kit.netlist(["bias", "cp", "lpf"])}
{driven_detector()}
.options method=trap {pfdcp.PRECISE}

* ------------------------------------------------------------------ supply and controls
vdd    vdd      0  {vdd:g}
vbias  bias_en  0  {vdd:g}
ven    pump_en  0  {vdd:g}
vhold  hold     0  0
vref   ref_clk  0  0
vfb    fb_clk   0  0

* ------------------------------------------------------------------ pulses on node x
vxup   xup_s    0  {drive["up"]}
rxup   xup_s    up_x  {SOURCE_OHMS}
vxdn   xdn_s    0  {drive["dn"]}
rxdn   xdn_s    dn_x  {SOURCE_OHMS}

* ------------------------------------------------------------------ detector, pump and filter
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
xpfd   vdd 0 ref_clk fb_clk vdd up up_b dn dn_b up_x dn_x  pfd_driven
xcp    vdd 0 dn dn_b up up_b pump_out vc1 ib_cp pump_en hold  cp
vprobe pump_out vctrl  0
vforce vctrl    0  {vctrl:.4f}
xlpf   vctrl vc1 0  lpf

* both channels idle
.ic v(xpfd.up_q_b)={vdd:g} v(xpfd.dn_q_b)={vdd:g}

.control
set num_threads=1
tran 1p {stop:.6e} 0 {MAX_STEP:g}
wrdata {folder}/{tag}.txt i(vprobe)
.endc
.end
"""
    kit.run(deck, BENCH, tag)
    return read_current(folder / f"{tag}.txt")


def channel_charges(vdd, vctrl, channel):
    """Net charge of every pulse of one channel, in its own direction, and the empty spread."""
    time, current = transient(vdd, vctrl, channel)
    _, cases, empty, _ = plan()
    charges, spread = window_charges(time, current, [start for _, _, start in cases], SLOT, empty)
    return cases, SIGN[channel] * charges, spread


# ==============================================================================
# summary
# ==============================================================================
def figure(figures, name):
    """One named figure of a corner's log; a missing one raises."""
    if name not in figures:
        raise MeasurementError(f"the log has no {name}")
    return figures[name]


def table(folder, corners=("tt", "ss", "ff")):
    """Markdown tables of charge against width and of the dead zone, from each corner's log."""
    folder = pathlib.Path(folder)
    logs = {corner: read_figures(folder / f"{corner}.log") for corner in corners}
    runs = {corner: curves(figures) for corner, figures in logs.items()}
    columns = " | ".join(f"{c} up | {c} dn" for c in corners)
    rule = "|---|" + "---|---|" * len(corners)
    lines = ["| Width (ps) | " + columns + " |", rule]
    for k, width in enumerate(WIDTHS_PS):
        row = [f"{abs(q) if abs(q) < 5e-4 else q:.3f}"
               for q in (runs[c][(ch, "kit")][1][k] for c in corners for ch in CHANNELS)]
        lines.append(f"| {width} | " + " | ".join(row) + " |")
    lines += ["", "| Quantity | " + columns + " |", rule]
    row = [f"{figure(logs[c], f'threshold_fc_{ch}'):.3f}" for c in corners for ch in CHANNELS]
    lines.append("| Threshold (fC) | " + " | ".join(row) + " |")
    for edge in EDGES_PS:
        row = []
        for c in corners:
            for ch in CHANNELS:
                width = figure(logs[c], f"dead_zone_ps_{ch}_{edge}")
                bound = figure(logs[c], f"dead_zone_bound_{ch}_{edge}")
                row.append(f"{'at most ' if bound else ''}{width:.0f}")
        lines.append(f"| Dead zone, {edge} edges (ps) | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Pump charge against pulse width at node x.")
    parser.add_argument("--jobs", type=int, default=2, help="concurrent ngspice runs")
    parser.add_argument("--table", metavar="FOLDER", help="summarise the corner logs in FOLDER")
    args = parser.parse_args()
    if args.table:
        print(table(args.table), end="")
        return 0

    started = monotonic()
    name, vdd, temp = kit.corner()
    print(f"# corner {name}, vdd {vdd:g} V, {temp:g} C, node x driven through {SOURCE_OHMS} Ohm")

    # lock point as in the pfdcp bench
    v, source, sink = pfdcp.pump_currents(vdd, bench=BENCH)
    low, high, middle = pfdcp.control_window(v, source, sink, start=0.85)
    k = int(np.argmin(np.abs(v - middle)))
    icp = {"up": sink[k], "dn": source[k]}
    print(f"vctrl_v = {middle:.3f}")
    print(f"icp_sink_ua = {icp['up'] * 1e6:.3f}")
    print(f"icp_source_ua = {icp['dn'] * 1e6:.3f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = dict(zip(CHANNELS, pool.map(lambda ch: channel_charges(vdd, middle, ch), CHANNELS)))

    for channel in CHANNELS:
        cases, charges, spread = runs[channel]
        level = MOVES * icp[channel]
        print(f"threshold_fc_{channel} = {level * 1e15:.4f}")
        print(f"empty_spread_fc_{channel} = {spread * 1e15:.4f}")
        for (edge, width, _), charge in zip(cases, charges):
            print(f"charge_fc_{channel}_{edge}_{width}ps = {charge * 1e15:.4f}")
        for edge in EDGES_PS:
            picked = [(w, q) for (e, w, _), q in zip(cases, charges) if e == edge]
            width, bound = dead_zone([w for w, _ in picked], [q for _, q in picked], level)
            print(f"dead_zone_ps_{channel}_{edge} = {width:.2f}")
            print(f"dead_zone_bound_{channel}_{edge} = {int(bound)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    print(f"wall_s = {monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, kit.SimulationError, ValueError) as failure:
        print(f"deadzone: {failure}", file=sys.stderr)
        sys.exit(1)
