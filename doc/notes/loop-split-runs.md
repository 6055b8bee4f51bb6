# Loop bench: over the specification's 30 minutes a corner

## 1. Failure

The loop bench ran the whole synthesiser on transistors over 5 pump-off and 73 compared reference cycles. It took 43.8, 40.3 and 51.0 minutes at tt, ss and ff in the sign-off run of commit 1db24ce, where every core was busy, and the loop at ff set the length of the spec group. The project's CI did not finish within its 7200 s on commit 9b1ec27, whose benches are those of commit b6a9f59, and the whole `.ci/run` of b6a9f59 took 82 minutes on this machine, so the CI machine is at least 1.46 times slower. The whole run must therefore stay well under an hour here.

## 2. Cause

The step run is one transient of the whole synthesiser at a time step of at most 20 ps, 50 points a cycle of the 1 GHz ring, over 1.56 us. It took 18 minutes at tt alone in the sign-off run of commit 21c0f1f. The ring, its converter and the prescaler set the time step, and they are there for every cycle although the settling is a matter of the detector, pump and filter.

## 3. Fix

The specification lets two runs serve in place of the closed loop where it takes over 30 minutes a corner, and the bench now makes them, at once, from the same lock point:

- The settling run keeps the bias cell, the extracted detector and pump, the filter and the phase window on transistors. The ring, converter, prescaler and counters are one behavioural stand-in (benches/behavioural/osc_divider.spice) that integrates the excess phase from vctrl and gives fb_clk with a 50 ps edge. Its frequency at the preset is the one that the bench's tune runs measured on the whole synthesiser, and its gain the one from the bench's 15 mV step of vctrl on the extracted ring, both at the run's corner. The bench writes the top for this run from circuits/whexa.spice, and stops if an instance that it replaces is missing.
- The transistor run is the old step run cut to 10 compared cycles. It counts the converter's clk_div edges between fb edges (row loop_count), checks that no error over 25 ps grows away from zero (row loop_correction) and gives the power over its last eight cycles. The model is compared with it over cycles 0 to 9 (row loop_agreement_transistors).

The whole loop on transistors remains a development run (`make loop-whole`).

## 4. Result

The loop bench took 13:28 at tt alone (development run of `signoff sim signoff/whexa.toml loop --corner tt`, extracted detector, pump and ring): 30 s of band scan, 4:50 of tune runs, then 3:25 for the settling run beside about 8 minutes for the transistor run's two pump-off runs and its step. The settling run gave 500.29 ps at the first compared edge and 10.79 ps from cycle 40 on, with the model within 3.83 % of the step. The transistor run gave 502.21 ps at its first edge, 20 ring cycles in each of its ten reference cycles, no wrong correction, the model within 3.8 %, and 6.985 mW.

## 5. Whole run

In the sign-off run of commit 6de7ee9 (`.ci/run` on a clean clone, 4461 s on 8 cores) the loop bench met every row at every corner and took 37.1, 35.5 and 40.6 minutes at tt, ss and ff, against 43.8, 40.3 and 51.0 minutes for the whole loop in the run of commit 1db24ce. With every core busy its lock point alone took 18 to 22 minutes a corner, so the split shortened the bench less than it did alone, and the whole run only from 4542 to 4461 s. The machine was short of cores rather than of parallel work.
