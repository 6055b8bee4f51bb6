#!/usr/bin/env python3
# ==============================================================================
# bias_bench.py   Bias cell currents, start-up, compliance and power
# ==============================================================================
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

BENCH   = "bias"
OUTPUTS = ("cp", "vco", "buf")
TARGETS = {"cp": 10e-6, "vco": 20e-6, "buf": 20e-6}
SETTLE  = 0.01

# ------------------------------------------------------------------ run timing (s)
EN_RISE   = 0.5e-6
EN_FALL   = 4.5e-6
EN_AGAIN  = 6.0e-6
EN_STOP   = 10e-6
EDGE      = 100e-12
RAMP      = 1e-6
RAMP_STOP = 5e-6
AVERAGE   = 0.5e-6

# ------------------------------------------------------------------ crossings
# Development runs outside the sign-off corners: process, supply, temperature
# and passives.
CROSSINGS = {
    "slow_cold":      ("ss", 1.71, -40, "high"),
    "slow_cold_rlow": ("ss", 1.71, -40, "low"),
    "slow_hot_rlow":  ("ss", 1.89, 105, "low"),
    "fast_hot":       ("ff", 1.71, 105, "low"),
    "fast_hot_rhigh": ("ff", 1.71, 105, "high"),
    "fast_cold_rhigh": ("ff", 1.89, -40, "high"),
}


class MeasurementError(RuntimeError):
    pass


# ------------------------------------------------------------------ waveform measures
def read_columns(path, count):
    """Columns of a wrdata file holding count vectors, as (time, [vector, ...])."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    if not path.read_text().strip():
        raise MeasurementError(f"{path.name}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasurementError(f"{path.name}: expected {2 * count} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path.name}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def window_mean(time, values, start, stop):
    """Mean of a signal over [start, stop], weighted by the time steps."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples in {start:g} to {stop:g} s")
    t = time[inside]
    return float(np.trapezoid(values[inside], t) / (t[-1] - t[0]))


def settle_time(time, values, start, stop, final, tolerance=SETTLE):
    """Time after start at which the signal enters final +- tolerance and stays until stop.

    The signal must lie outside the band somewhere in the window, or there is
    nothing to time, and inside it at stop.
    """
    if final == 0 or not np.isfinite(final):
        raise MeasurementError("final value must be finite and non-zero")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = values[inside]
    outside = np.abs(v - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasurementError("signal has not settled by the end of the window")
    if not outside.any():
        raise MeasurementError("signal never leaves the band in the window")
    last = np.flatnonzero(outside)[-1]
    edge = final + np.sign(v[last] - final) * tolerance * abs(final)
    crossing = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(crossing - start)


def drop_time(time, values, start, stop, level):
    """Time after start at which |signal| falls to level and stays below it until stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = np.abs(values[inside])
    above = v > level
    if above[-1]:
        raise MeasurementError("signal has not fallen to the level by the end of the window")
    if not above.any():
        raise MeasurementError("signal is already below the level at start")
    last = np.flatnonzero(above)[-1]
    crossing = t[last] + (level - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(crossing - start)


def figure(log, name):
    """Value printed by ngspice as 'name = value'. A missing one raises."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name.lower() and words[1] == "=":
            return float(words[2])
    raise MeasurementError(f"ngspice printed no {name}")


# ------------------------------------------------------------------ decks
def crossing_header(folder, process, vdd, temp, rescap):
    """Model header like kit.header, for a process, supply, temperature and passives."""
    models = kit.MODELS
    continuous = models / "continuous"
    passives = "typical" if rescap == "nom" else rescap
    lines = [f"* {process} {vdd:g} V {temp:g} C, passives {rescap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{rescap}.spice",
             f".include {continuous}/parameters_cap_{rescap}.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {models}/rescap/res_{passives}__cap_{passives}__lin.spice",
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def loads():
    # Each user takes its current into a diode-connected PMOS from vdd, sized for
    # about 0.3 V of overdrive. 100 fF stands for the route to the user.
    lines = []
    for out, width in (("cp", 4), ("vco", 8), ("buf", 8)):
        area = 0.29 * width
        perimeter = 2 * (width + 0.29)
        lines += [f"vm_{out}  a_{out}  ib_{out}  0",
                  f"xl_{out}  a_{out}  a_{out}  vdd  vdd  sky130_fd_pr__pfet_01v8  w={width} l=1 "
                  f"as={area:.3g} ad={area:.3g} ps={perimeter:.4g} pd={perimeter:.4g}",
                  f"cr_{out}  a_{out}  0  100f"]
    return "\n".join(lines)


def deck(title, header, body, control):
    return "\n".join([title, f".include {header}", kit.netlist(["bias"]), "", body, "",
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])


def dc_deck(header, vdd):
    body = "\n".join([
        f"vdd   vdd     0   {vdd}",
        f"ven   en_src  0   {vdd}",
        "ren   en_src  en  200",
        "xdut  vdd 0 en ib_cp ib_vco ib_buf bias",
        loads(),
    ])
    control = ["op"]
    control += [f"let on_{out} = i(vm_{out})" for out in OUTPUTS]
    control += [f"let pin_{out} = v(ib_{out})" for out in OUTPUTS]
    control += ["let on_supply = -i(vdd)",
                "print on_cp on_vco on_buf on_supply pin_cp pin_vco pin_buf",
                "alter ven dc = 0",
                "op"]
    control += [f"let off_{out} = i(vm_{out})" for out in OUTPUTS]
    control += ["let off_supply = -i(vdd)",
                "print off_cp off_vco off_buf off_supply"]
    return deck("bias currents, loaded, en high and low", header, body, "\n".join(control))


def compliance_deck(header, vdd, pins):
    body = "\n".join([
        f"vdd   vdd  0  {vdd}",
        f"ven   en   0  {vdd}",
        "xdut  vdd 0 en ib_cp ib_vco ib_buf bias",
        f"vpin  pin  0  {pins[0]}",
    ] + [f"vm_{out}  pin  ib_{out}  0" for out in OUTPUTS])
    control = []
    for k, pin in enumerate(pins):
        control += [f"alter vpin dc = {pin}", "op"]
        control += [f"let pin{k}_{out} = i(vm_{out})" for out in OUTPUTS]
        control += [f"print pin{k}_cp pin{k}_vco pin{k}_buf"]
    return deck("bias output compliance", header, body, "\n".join(control))


# Gear integration in both transient runs, because trap left a supply current
# that drifted to -9 uA once the cell was off.
def enable_deck(header, vdd):
    high = EN_FALL - EN_RISE
    body = "\n".join([
        f"vdd   vdd     0   {vdd}",
        f"ven   en_src  0   pulse(0 {vdd} {EN_RISE} {EDGE} {EDGE} {high} {EN_AGAIN - EN_RISE})",
        "ren   en_src  en  200",
        "xdut  vdd 0 en ib_cp ib_vco ib_buf bias",
        loads(),
        ".options method=gear",
        f".tran 1n {EN_STOP} 0 2n",
    ])
    control = "\n".join(["run",
                         "let supply = -i(vdd)",
                         "wrdata enable.txt i(vm_cp) i(vm_vco) i(vm_buf) supply"])
    return deck("bias start-up and shut-down from en", header, body, control)


def ramp_deck(header, vdd):
    body = "\n".join([
        f"vdd   vdd  0   pwl(0 0 {RAMP} {vdd})",
        "ren   vdd  en  200",
        "xdut  vdd 0 en ib_cp ib_vco ib_buf bias",
        loads(),
        ".options method=gear",
        f".tran 1n {RAMP_STOP} 0 2n",
    ])
    control = "\n".join(["run", "wrdata ramp.txt i(vm_cp) i(vm_vco) i(vm_buf)"])
    return deck("bias start-up from a supply ramp, en tied high", header, body, control)


# ------------------------------------------------------------------ measurement
def measure(bench, header, vdd):
    folder = kit.workdir(bench)
    figures = {}

    # loaded currents and power
    log = kit.run(dc_deck(header, vdd), bench, "dc")
    on = {out: figure(log, f"on_{out}") for out in OUTPUTS}
    for out in OUTPUTS:
        if not 0 < on[out] < 10 * TARGETS[out]:
            raise MeasurementError(f"ib_{out} = {on[out]:g} A is not a plausible current")
        figures[f"ib_{out}_ua"] = on[out] * 1e6
    figures["power_uw"] = figure(log, "on_supply") * vdd * 1e6
    figures["pin_min_v"] = min(figure(log, f"pin_{out}") for out in OUTPUTS)
    figures["off_na"] = max(abs(figure(log, f"off_{out}")) for out in OUTPUTS) * 1e9
    figures["off_supply_na"] = figure(log, "off_supply") * 1e9

    # compliance
    pins = {"low": 0.5, "high": round(vdd - 0.4, 3), "top": vdd}
    log = kit.run(compliance_deck(header, vdd, list(pins.values())), bench, "compliance")
    worst = 0.0
    for k, label in enumerate(pins):
        for out in OUTPUTS:
            current = figure(log, f"pin{k}_{out}")
            figures[f"ib_{out}_{label}_pin_ua"] = current * 1e6
            worst = max(worst, abs(current / on[out] - 1))
    figures["compliance_error_pct"] = worst * 100

    # start-up and shut-down from en
    kit.run(enable_deck(header, vdd), bench, "enable")
    time, waves = read_columns(folder / "enable.txt", 4)
    startup, restart, shutdown, overshoot = [], [], [], []
    for wave in waves[:3]:
        final = window_mean(time, wave, EN_FALL - AVERAGE, EN_FALL)
        again = window_mean(time, wave, EN_STOP - AVERAGE, EN_STOP)
        startup.append(settle_time(time, wave, EN_RISE + EDGE / 2, EN_FALL, final))
        shutdown.append(drop_time(time, wave, EN_FALL + EDGE * 1.5, EN_AGAIN, SETTLE * final))
        restart.append(settle_time(time, wave, EN_AGAIN + EDGE / 2, EN_STOP, again))
        during = (time > EN_RISE) & (time < EN_FALL)
        overshoot.append(np.max(wave[during]) / final - 1)
    figures["startup_en_ns"] = max(startup) * 1e9
    figures["restart_en_ns"] = max(restart) * 1e9
    figures["shutdown_ns"] = max(shutdown) * 1e9
    figures["overshoot_pct"] = max(overshoot) * 100
    figures["peak_supply_ua"] = float(np.max(waves[3])) * 1e6

    # start-up from a supply ramp, timed from the ramp's start
    kit.run(ramp_deck(header, vdd), bench, "ramp")
    time, waves = read_columns(folder / "ramp.txt", 3)
    ramp = []
    for wave in waves:
        final = window_mean(time, wave, RAMP_STOP - AVERAGE, RAMP_STOP)
        ramp.append(settle_time(time, wave, 0.0, RAMP_STOP, final))
    figures["startup_ramp_ns"] = max(ramp) * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser(description="Bias cell bench")
    parser.add_argument("--crossing", choices=sorted(CROSSINGS),
                        help="development run at a crossing instead of $WHEXA_CORNER")
    args = parser.parse_args()

    if args.crossing:
        process, vdd, temp, rescap = CROSSINGS[args.crossing]
        bench = f"{BENCH}_{args.crossing}"
        header = crossing_header(kit.workdir(bench), process, vdd, temp, rescap)
        print(f"# crossing {args.crossing}: {process}, {vdd:g} V, {temp:g} C, passives {rescap}")
    else:
        name, vdd, temp = kit.corner()
        bench = BENCH
        header = kit.header(bench)
        print(f"# corner {name}, {vdd:g} V, {temp:g} C")

    for key, value in measure(bench, header, vdd).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
