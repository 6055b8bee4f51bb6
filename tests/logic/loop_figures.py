#!/usr/bin/env python3
# ==============================================================================
# loop_figures.py   Block figures typed into the time-loop case files
# ==============================================================================
"""Development run at the corner in $WHEXA_CORNER, on the schematic."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import filter_bench  # noqa: E402
import kit           # noqa: E402
import loop          # noqa: E402
import pfdcp         # noqa: E402

STEP_V = 0.05
F_REF = 50e6
SWEEP_V = 0.01


def signed_currents(vdd, clamp):
    """vctrl and the signed currents into it with the pump sourcing and sinking."""
    v, source, sink = pfdcp.pump_currents(vdd, bench="loop_figures", step=SWEEP_V, clamp=clamp)
    folder = kit.workdir("loop_figures")
    signed = [pfdcp.read_columns(folder / f"pump_{name}.txt", 1)[1][0] for name in ("source", "sink")]
    if not (np.allclose(np.abs(signed[0]), source) and np.allclose(np.abs(signed[1]), sink)):
        raise pfdcp.MeasurementError("pump records changed under the sweep")
    return v, source, sink, signed


def pump_curve(vdd):
    """Signed currents into vctrl of the pump alone and of the clamp alone,
    at every SWEEP_V, with the window that the pump's own sweep gives.

    vctrl is forced, so the clamp's current is the same with either switch
    on, and it is taken as the difference of the two sweeps."""
    v, source, sink, pump = signed_currents(vdd, clamp=False)
    low, high, _ = pfdcp.control_window(v, source, sink, start=0.85)
    clamped_v, _, _, both = signed_currents(vdd, clamp=True)
    if not np.allclose(clamped_v, v):
        raise pfdcp.MeasurementError("the two sweeps differ in vctrl")
    clamp = both[0] - pump[0]
    spread = float(np.max(np.abs(clamp - (both[1] - pump[1]))))
    print(f"# pump window {low:.3f} to {high:.3f} V on this sweep")
    print(f"# clamp current differs by {spread * 1e6:.3f} uA at most between the two switches")
    print("pump_v         = [" + ", ".join(f"{x:.2f}" for x in v) + "]")
    print("pump_source_ua = [" + ", ".join(f"{x * 1e6:.2f}" for x in pump[0]) + "]")
    print("pump_sink_ua   = [" + ", ".join(f"{x * 1e6:.2f}" for x in pump[1]) + "]")
    print("clamp_ua       = [" + ", ".join(f"{x * 1e6:.2f}" for x in clamp) + "]")


def main():
    corner, vdd, temp = kit.corner()
    if "--pump" in sys.argv[1:]:
        print(f"# corner {corner}, vdd {vdd:g} V, {temp:g} C, pump as drawn where extracted")
        pump_curve(vdd)
        return 0
    print(f"# corner {corner}, vdd {vdd:g} V, {temp:g} C, schematic")

    # hold voltage and tuning there
    hold = kit.hold_voltage("loop_figures", vdd)
    print(f"hold_v = {hold:.4f}")
    scans = [loop.band_frequencies(vdd, hold + offset, ()) for offset in (-STEP_V, 0, STEP_V)]
    for band in (0, 15):
        below, at, above = (scan[band] for scan in scans)
        slope = (below - above) / (2 * STEP_V)
        print(f"band{band:02d}_hold_mhz = {at / 1e6:.1f}")
        print(f"band{band:02d}_kvco_per_n_mhz_per_v = {F_REF * slope / at / 1e6:.1f}")

    # pump
    v, up, dn = pfdcp.pump_currents(vdd, bench="loop_figures")
    low, high, middle = pfdcp.control_window(v, up, dn, start=0.85)
    k = int(np.argmin(np.abs(v - middle)))
    print(f"window_low_v = {low:.3f}")
    print(f"window_high_v = {high:.3f}")
    print(f"icp_ua = {0.5 * (abs(up[k]) + abs(dn[k])) * 1e6:.2f}")

    # filter
    filter_bench.main()
    return 0


if __name__ == "__main__":
    sys.exit(main())
