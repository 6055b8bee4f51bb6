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


def main():
    corner, vdd, temp = kit.corner()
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
