# Mismatch samples beyond the slew cases' span

## 1. Failure

In the sign-off run of the drawn detector and pump, 3 of the 10 mismatch samples at tt (1, 6 and 9) gave no static_phase_mismatch figure: the pfdcp bench stopped with "net charge never changes sign" in its cases with ref's edges at 180 and 12 ps.

## 2. Cause

Those cases searched only 0 and +-50 ps of phase error. With equal edges the three samples gave -41.3, 31.2 and -51.1 ps, so with unequal edges their static error lay outside +-50 ps, while the limit is 150 ps.

## 3. Fix

The slew cases now run at 0, +-50 and +-150 ps (SLEW_ERRORS_PS in benches/pfdcp.py), which spans the limit; a sample beyond 150 ps still stops the bench and fails. In `.ci/run` of commit 31e5adc all ten samples gave a figure, 19.9 to 79.7 ps.
