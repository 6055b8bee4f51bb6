# Bands bench: run time over the five-minute budget

## 1. Failure

The first complete version of the bands bench took 355 s of CPU at tt, against a budget of 5 minutes a corner on one core. Each band ran as one transient whose time step was set by its fastest plateau (3.3 GHz at the bottom of the window), so the slow plateaus near the top of the window carried up to fifty times more steps than they needed.

## 2. Cause

The pump's control window is far wider than the first bench assumed (0.28 to 1.52 V at tt instead of 0.5 to 1.2 V), so a band's frequency changes by a factor of five to twenty over it. A single time step cannot serve the whole window at 50 steps a cycle. Each run must also wait for the ring to start, which takes up to 66 ns after en.

## 3. Fix

Each band runs three transients, each started from a rising en and with its own time step: the hold voltage with both Kvco steps, the bottom of the window, and its top quarter. Each band's runs are sized from the band before it, scaled by the last measured step, and every plateau measures three cycles after two cycles of settling. The first band's other runs are extrapolated from its own hold-voltage run. The pump's DC sweep needs gmin stepping at every point under the sign-off start-up file, so the bench samples it every 40 mV.

The budget is still not met. The table gives cpu_s (the CPU time of the bench's ngspice runs) from the sign-off runs (`signoff sim`, schematic) on a machine shared by eight jobs.

| Corner | CPU (s) | Wall (s) |
|---|---|---|
| tt | 359 | 372 |
| ss | 322 | 335 |
| ff | 438 | 451 |

By the lengths of the runs, the three starts of each band take about half of it. The ff corner costs most, because its ring runs up to 5.2 GHz at the bottom of the window.
