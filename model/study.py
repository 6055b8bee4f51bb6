# ==============================================================================
# study.py   Loop filter choice over the gain and R C spread
# ==============================================================================
"""Run as python3 -m model.study from the repository's root."""
import dataclasses

import numpy as np

from .loop import Loop, bandwidth_hz, peaking_db, phase_margin_deg
from .step import Pump, step_errors

# ------------------------------------------------------------------ design point
F_REF          = 50e6
N              = 20
KVCO_OVER_N    = 100e6     # Hz/V, nominal at the hold point
ICP_R          = 0.10      # V, set by the pump's V/R reference
STEP           = 0.5e-9
SETTLE_CYCLE   = 40
CYCLES         = 73
GAIN_SPREAD    = (0.78, 1.26)
RC_SPREAD      = (0.74, 1.33)
GRID           = 5

CANDIDATES = [
    (4.0e3, 350e-12, 6.2e-12),
    (4.5e3, 700e-12, 6.25e-12),
    (4.5e3, 800e-12, 6.25e-12),
    (4.5e3, 1000e-12, 6.25e-12),
    (5.0e3, 700e-12, 6.25e-12),
]


@dataclasses.dataclass
class Spread:
    bandwidth_min_hz: float
    bandwidth_max_hz: float
    peaking_db: float
    phase_margin_deg: float
    late_error_s: float


def spread(r, c1, c2, kvco_over_n=KVCO_OVER_N, icp_r=ICP_R):
    """Worst figures of one filter over the loop gain and R C spread.

    Only Icp R, R C1 and R C2 enter the loop, so the gain factor scales Icp
    and the R C factor scales both capacitors.
    """
    bandwidths, peaks, margins, late = [], [], [], []
    for gain in np.linspace(*GAIN_SPREAD, GRID):
        for rc in np.linspace(*RC_SPREAD, GRID):
            icp = gain * icp_r / r
            loop = Loop(F_REF, N, icp, kvco_over_n * N, r, rc * c1, rc * c2)
            bandwidths.append(bandwidth_hz(loop))
            peaks.append(peaking_db(loop))
            margins.append(phase_margin_deg(loop))
            errors = step_errors(loop, Pump(icp, icp), STEP, CYCLES)
            late.append(np.max(np.abs(errors[SETTLE_CYCLE:])))
    return Spread(min(bandwidths), max(bandwidths), max(peaks), min(margins), max(late))


def main():
    print(f"{'R (kOhm)':>9} {'C1 (pF)':>8} {'C2 (pF)':>8} {'BW min':>7} {'BW max':>7} "
          f"{'peak (dB)':>9} {'PM (deg)':>8} {'late (ps)':>9}")
    for r, c1, c2 in CANDIDATES:
        worst = spread(r, c1, c2)
        print(f"{r / 1e3:9.2f} {c1 * 1e12:8.1f} {c2 * 1e12:8.2f} "
              f"{worst.bandwidth_min_hz / 1e6:7.2f} {worst.bandwidth_max_hz / 1e6:7.2f} "
              f"{worst.peaking_db:9.2f} {worst.phase_margin_deg:8.1f} {worst.late_error_s * 1e12:9.1f}")


if __name__ == "__main__":
    main()
