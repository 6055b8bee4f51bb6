#!/usr/bin/env python3
# ==============================================================================
# hold.py   Hold path settling from empty filter capacitors
# ==============================================================================
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import phase  # noqa: E402

BENCH = "hold"

# ------------------------------------------------------------------ sequence
BIAS_ON   = 10e-9
HOLD_ON   = 1.01e-6     # the sequencer waits 1 us for the bias
HOLD_TIME = 2e-6
EDGE      = 100e-12
MAX_STEP  = 2e-9


class MeasurementError(ValueError):
    pass


# ==============================================================================
# measure
# ==============================================================================
def settling_error(t, waves, target, at):
    """Signed distance of each wave from target at time at, and the larger magnitude."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must be a rising 1-D array of two or more points")
    if not t[0] <= at <= t[-1]:
        raise MeasurementError(f"{at:g} s lies outside the record")
    if not np.isfinite(target):
        raise MeasurementError("target is not finite")
    if not waves:
        raise MeasurementError("no waves given")
    errors = {}
    for name, volts in waves.items():
        volts = np.asarray(volts, dtype=float)
        if volts.shape != t.shape or not np.all(np.isfinite(volts)):
            raise MeasurementError(f"{name} does not match the time axis or is not finite")
        errors[name] = float(np.interp(at, t, volts)) - target
    return errors, max(abs(value) for value in errors.values())


# ==============================================================================
# deck
# ==============================================================================
def deck(vdd):
    stop = HOLD_ON + HOLD_TIME
    statics = [("up", 0), ("up_b", vdd), ("dn", 0), ("dn_b", vdd), ("en", 0)]
    static_lines = "\n".join(f"v{name:<6} d_{name:<6} 0  dc {level:g}\n"
                             f"r{name:<6} d_{name:<6} {name:<6} 1k" for name, level in statics)
    return f"""Whexa hold settling from 0 V
.include {kit.header(BENCH)}
{kit.netlist(["bias", "cp", "lpf"])}

* ------------------------------------------------------------------ supply and controls
vsup     vdd     0  dc {vdd:g}
vbias    d_bias  0  pulse(0 {vdd:g} {BIAS_ON:g} {EDGE:g} {EDGE:g} 1 2)
rbias    d_bias  bias_en 1k
vhold    d_hold  0  pulse(0 {vdd:g} {HOLD_ON:g} {EDGE:g} {EDGE:g} 1 2)
rhold    d_hold  hold    1k
{static_lines}

* ------------------------------------------------------------------ devices
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xcp    vdd 0 up up_b dn dn_b vctrl vc1 ib_cp en hold  cp
xlpf   vctrl vc1 0  lpf
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k

.ic v(vctrl)=0 v(vc1)=0
.options method=trap
.control
set num_threads=1
tran 1n {stop + 10e-9:.6e} 0 {MAX_STEP:g}
wrdata hold_waves.txt v(vctrl) v(vc1)
meas tran isupply avg i(vsup) from={stop - 100e-9:.6e} to={stop:.6e}
print isupply
.endc
.end
"""


# ==============================================================================
# main
# ==============================================================================
def main():
    name, vdd, temp = kit.corner()
    try:
        # The target is the DC hold voltage that every bench standing for the band
        # search takes as its operating point, so the error is what the search sees.
        target = kit.hold_voltage(BENCH, vdd)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = kit.run(deck(vdd), BENCH, "hold")
        cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        t, waves = phase.read_wrdata(kit.workdir(BENCH) / "hold_waves.txt", ["vctrl", "vc1"])
        errors, worst = settling_error(t, waves, target, HOLD_ON + HOLD_TIME)
        power = -kit.measure(log, "isupply") * vdd
    except (MeasurementError, kit.SimulationError, ValueError) as failure:
        print(f"hold: {failure}", file=sys.stderr)
        return 1
    print(f"hold_v = {target:.4f}")
    print(f"vctrl_error_mv = {errors['vctrl'] * 1e3:.3f}")
    print(f"vc1_error_mv = {errors['vc1'] * 1e3:.3f}")
    print(f"error_mv = {worst * 1e3:.3f}")
    print(f"hold_power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
