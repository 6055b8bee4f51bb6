# Bias cell: drifting supply current with trapezoidal integration

## 1. Failure

In the first enable run at tt, the supply current after en fell drifted to -9 uA over 1.4 us, although the operating point with en low gives 24 pA.

## 2. Cause

The trapezoidal method left an error in the current of the supply source while the cell discharged its nodes, and the error grew instead of decaying. The same deck with gear integration gave a positive current that decayed below 0.1 uA within 0.5 us.

## 3. Fix

Both transient runs of the bias bench use method=gear. Neither run measures a frequency, so the trapezoidal method brings nothing there.
