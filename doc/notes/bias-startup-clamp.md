# Bias cell: false operating point at slow and cold

## 1. Failure

At ss, -40 C and 1.71 V with high resistors, a development run outside the sign-off corners gave 0.37 uA on ib_cp instead of about 7 uA, with the start-up node at 1.66 V.

## 2. Cause

The start-up device was connected from pg to ng, so while on it tied the PMOS diode to the NMOS diode. At slow and cold the two threshold voltages add up to more than the supply, so the joined diodes carried only a subthreshold current. That left ng near 0.59 V, below the threshold of the sense device, so the start-up never released and the cell stayed in this state.

## 3. Fix

The start-up device now pulls pg to vss. This only adds current to the core, so the core is driven above the sense threshold and the false state no longer exists. The device is 0.42 um wide and 4 um long, which keeps the start-up overshoot of the outputs under 70 % at the sign-off corners. The crossing is kept in the bench as the case slow_cold (bias_bench.py --crossing slow_cold).
