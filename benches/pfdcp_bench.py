#!/usr/bin/env python3
# ==============================================================================
# pfdcp_bench.py   Detector and pump gain, static error, window and hold
# ==============================================================================
"""An ideal 10 uA sink on ib_cp stands in for the bias cell in every deck here.
The loop filter is written from the PDK devices, since no filter cell is used."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

BENCH = "pfdcp"
PERIOD = 20e-9
FIRST_EDGE = 5e-9
EDGE = 80e-12
CYCLES = 3
ERRORS_PS = [-1000, -300, -100, -50, -20, -10, 0, 10, 20, 50, 100, 300, 1000]
ERRORS_EDGE_PS = [-1000, -100, -10, 0, 10, 100, 1000]
TOLERANCE = 0.05

FILTER_SEGMENT = "w=1.41 l=16.2"
FILTER = f"""xrf   vctrl  vc1  vss  sky130_fd_pr__res_high_po  {FILTER_SEGMENT}
xc1   vc1    vss  sky130_fd_pr__cap_mim_m3_1  w=132 l=132 m=10
xc2   vctrl  vss  sky130_fd_pr__cap_mim_m3_1  w=55.7 l=55.7"""


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------ measurements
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


def gains(errors_ps, charges, icp, offset_charge):
    """Equivalent time of each net charge, less the zero-error charge, over its error."""
    errors = np.asarray(errors_ps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasurementError("errors and charges must be equal and not empty")
    if np.any(errors == 0):
        raise MeasurementError("a gain needs a non-zero phase error")
    if icp <= 0:
        raise MeasurementError("pump current must be positive")
    return (charges - offset_charge) / icp / (errors * 1e-12)


def gain_error_pct(values):
    """Largest departure of any gain from the mean gain, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("gains missing or not finite")
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"mean gain {mean} is not positive")
    return float(np.max(np.abs(values / mean - 1)) * 100)


def zero_crossing(errors_ps, charges):
    """Phase error at which the net charge changes sign, by linear interpolation."""
    errors = np.asarray(errors_ps, dtype=float)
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


def control_window(vctrl, up_current, dn_current, tolerance=TOLERANCE, start=None):
    """Widest span in which both currents stay within tolerance of their values at its middle."""
    v = np.asarray(vctrl, dtype=float)
    up = np.abs(np.asarray(up_current, dtype=float))
    dn = np.abs(np.asarray(dn_current, dtype=float))
    if v.ndim != 1 or v.shape != up.shape or v.shape != dn.shape or v.size < 3:
        raise MeasurementError("sweep arrays must be equal and 1-D")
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


def read_columns(path, count):
    """Columns of an ngspice wrdata file, as x, y pairs sharing the first x."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def figures(log, names):
    """Values printed as 'name = number' in an ngspice log, for each name asked."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip().lower() in names:
            try:
                found[parts[0].strip().lower()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not in the log: {', '.join(missing)}")
    return found


# ------------------------------------------------------------------ decks
def deck_top(title):
    # A 10 ps error moves only 0.25 fC a cycle, and reltol=1e-3 leaves about 0.04 fC of
    # integration error, so the decks run at reltol=1e-4.
    return f"""{title}
.include {kit.header(BENCH)}
{kit.netlist(['pfd', 'cp'])}
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
"""


def pump_sweep(vdd):
    """DC sweep of vctrl with the source steered to vctrl, then the sink."""
    folder = kit.workdir(BENCH)
    results = {}
    for name, up, dn in [("up", vdd, 0), ("dn", 0, vdd)]:
        deck = deck_top(f"pump {name} current against vctrl") + f"""
vdd    vdd  0  {vdd}
vup    up   0  {up}
vupb   up_b 0  {vdd - up}
vdn    dn   0  {dn}
vdnb   dn_b 0  {vdd - dn}
ven    en   0  {vdd}
vhold  hold 0  0
* ideal 10 uA sink in place of the bias cell
iib    ib_cp 0 10u
xcp    vdd 0 up up_b dn dn_b vctrl vc1 ib_cp en hold cp
vmeas  vctrl 0 0.9
xrf    vctrl vc1 0 sky130_fd_pr__res_high_po {FILTER_SEGMENT}
vr     rtest 0 1
xrt    rtest 0 0 sky130_fd_pr__res_high_po {FILTER_SEGMENT}
.control
set num_threads=1
op
print 1/i(vr) i(vdd)
dc vmeas 0 {vdd} 0.01
wrdata {folder}/sweep_{name}.txt i(vmeas)
.endc
.end
"""
        log = kit.run(deck, BENCH, f"sweep_{name}")
        found = figures(log, ["1/i(vr)", "i(vdd)"])
        v, (current,) = read_columns(folder / f"sweep_{name}.txt", 1)
        results[name] = current
        results["r_filter"] = -found["1/i(vr)"]
    return v, results["up"], -results["dn"], results["r_filter"]


def charge_run(vdd, vctrl, error_ps, tag):
    """One phase error at a forced vctrl; returns the net charge of the last cycle and supply currents."""
    folder = kit.workdir(BENCH)
    width = PERIOD / 2 - EDGE
    fb_edge = FIRST_EDGE + error_ps * 1e-12
    stop = FIRST_EDGE + CYCLES * PERIOD - 2e-9
    start = stop - PERIOD
    deck = deck_top(f"pfd and pump charge at {error_ps} ps") + f"""
vddp   vddp 0  {vdd}
vddc   vddc 0  {vdd}
* equal source impedance and edge rate on both inputs, as from the TSPC counter
vref   refs 0  pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {width} {PERIOD})
vfb    fbs  0  pulse(0 {vdd} {fb_edge} {EDGE} {EDGE} {width} {PERIOD})
rref   refs ref 150
rfb    fbs  fb  150
xpfd   vddp 0 ref fb up up_b dn dn_b pfd
ven    en   0  {vdd}
vhold  hold 0  0
iib    ib_cp 0 10u
xcp    vddc 0 up up_b dn dn_b vctrl vc1 ib_cp en hold cp
vmeas  vctrl 0 {vctrl}
{FILTER.replace('vss', '0')}
.tran 2p {stop + 0.5e-9} 0 20p
.control
set num_threads=1
run
wrdata {folder}/charge_{tag}.txt i(vmeas) i(vddp) i(vddc)
.endc
.end
"""
    kit.run(deck, BENCH, f"charge_{tag}")
    time, (probe, pfd_supply, cp_supply) = read_columns(folder / f"charge_{tag}.txt", 3)
    charge = integrate(time, probe, start, stop)
    pfd_power = -vdd * integrate(time, pfd_supply, start, stop) / PERIOD
    cp_power = -vdd * integrate(time, cp_supply, start, stop) / PERIOD
    return charge, pfd_power, cp_power


def hold_run(vdd):
    """Hold from 0 V on both filter nodes with the pump off, for 2 us."""
    folder = kit.workdir(BENCH)
    deck = deck_top("hold from 0 V") + f"""
vdd    vdd  0  {vdd}
vup    up   0  0
vupb   up_b 0  {vdd}
vdn    dn   0  0
vdnb   dn_b 0  {vdd}
ven    en   0  0
vhold  hold 0  pulse(0 {vdd} 10n 100p 100p 10u 20u)
iib    ib_cp 0 10u
xcp    vdd 0 up up_b dn dn_b vctrl vc1 ib_cp en hold cp
{FILTER.replace('vss', '0')}
.ic v(vctrl)=0 v(vc1)=0
.tran 1n 2.01u 0 2n
.control
set num_threads=1
run
meas tran vhold  find v(xcp.vhr)  at=2.01u
meas tran vctrl  find v(vctrl)    at=2.01u
meas tran vc1    find v(vc1)      at=2.01u
meas tran ihold  avg  i(vdd)      from=1.9u to=2.01u
.endc
.end
"""
    log = kit.run(deck, BENCH, "hold")
    return figures(log, ["vhold", "vctrl", "vc1", "ihold"])


# ------------------------------------------------------------------ main
def main():
    name, vdd, temp = kit.corner()
    print(f"# corner {name}, vdd {vdd:g} V, {temp:g} C, schematic")

    v, up, dn, r_filter = pump_sweep(vdd)
    low, high, middle = control_window(v, up, dn, start=0.85)
    k = int(np.argmin(np.abs(v - middle)))
    print(f"window_low_v = {low:.3f}")
    print(f"window_high_v = {high:.3f}")
    print(f"window_v = {high - low:.3f}")
    print(f"icp_up_ua = {up[k] * 1e6:.3f}")
    print(f"icp_dn_ua = {dn[k] * 1e6:.3f}")
    print(f"icp_mismatch_pct = {(up[k] / dn[k] - 1) * 100:.2f}")
    print(f"r_filter_kohm = {r_filter / 1e3:.4f}")
    print(f"icp_r_v = {0.5 * (up[k] + dn[k]) * r_filter:.4f}")
    for point in np.arange(0.3, vdd - 0.25, 0.1):
        j = int(np.argmin(np.abs(v - point)))
        print(f"# vctrl {v[j]:.2f} V  up {up[j] * 1e6:7.3f} uA  dn {dn[j] * 1e6:7.3f} uA")

    icp = 0.5 * (up[k] + dn[k])
    span = high - low
    levels = [("mid", middle), ("low", low + 0.1 * span), ("high", high - 0.1 * span)]
    worst_gain = 0.0
    worst_static = 0.0
    for label, level in levels:
        errors = ERRORS_PS if label == "mid" else ERRORS_EDGE_PS
        charges = []
        for error in errors:
            charge, pfd_power, cp_power = charge_run(vdd, level, error, f"{label}_{error}")
            charges.append(charge)
            if error == 0 and label == "mid":
                print(f"pfd_power_mw = {pfd_power * 1e3:.4f}")
                print(f"cp_power_mw = {cp_power * 1e3:.4f}")
        charges = np.array(charges)
        nonzero = [j for j, e in enumerate(errors) if e != 0]
        offset = charges[errors.index(0)]
        values = gains([errors[j] for j in nonzero], charges[nonzero], icp, offset)
        for j, g in zip(nonzero, values):
            print(f"# {label} {level:.3f} V  error {errors[j]:6d} ps  "
                  f"charge {charges[j] * 1e15:9.3f} fC  gain {g:.4f}")
        error_pct = gain_error_pct(values)
        static = zero_crossing(errors, charges)
        print(f"gain_{label} = {values.mean():.4f}")
        print(f"gain_error_pct_{label} = {error_pct:.2f}")
        print(f"static_error_ps_{label} = {static:.2f}")
        worst_gain = max(worst_gain, error_pct)
        worst_static = max(worst_static, abs(static))
    print(f"gain_error_pct = {worst_gain:.2f}")
    print(f"static_error_ps = {worst_static:.2f}")

    hold = hold_run(vdd)
    print(f"vhold_v = {hold['vhold']:.4f}")
    print(f"hold_error_vctrl_mv = {(hold['vctrl'] - hold['vhold']) * 1e3:.3f}")
    print(f"hold_error_vc1_mv = {(hold['vc1'] - hold['vhold']) * 1e3:.3f}")
    print(f"hold_power_mw = {-hold['ihold'] * vdd * 1e3:.4f}")


if __name__ == "__main__":
    main()
