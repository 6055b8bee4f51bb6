# Ring: slowest band too fast at the hold voltage at ff

## 1. Failure

The bands bench at ff (`signoff sim`, schematic) found band 15 at 984 MHz at the hold voltage of 0.835 V. The search keeps the band nearest N x 50 MHz at the hold voltage, so it takes band 15 for every N from 16 to 20, and for N = 16 that band is 23 % above the target. Kvco/N at the hold point of the searched band spans 99.4 to 127.6 MHz/V at ff, against 97.0 to 104.2 at tt and 92.5 to 107.4 at ss. The range rows are met, since band 15 reaches 759 MHz at 0.948 V inside the window.

## 2. Cause

The hold voltage sets about the same load overdrive at every corner, but the ring's frequency at that overdrive still moves with the corner. Band 0 at the hold voltage runs at 1221 MHz at ss and 2906 MHz at ff, a ratio of 2.38. To keep 0.8 to 1.2 GHz within reach at the hold voltage at both corners, the bands at the hold voltage must span about 1.5 x 2.38 = 3.6, and the bank spans 2.95 at ff (3.04 at tt, 3.18 at ss). With four binary bits the span is 1 + 15 s for a first step s, so a first step of at most 14 % cannot exceed 3.1.

## 3. Fix

None is made in this block, because it needs a change of the band plan (a fifth bit, or a bank that is not binary) and a new review of the loop-gain budget. The bench prints the searched band and Kvco/N for each N, so the effect of a change is seen at every corner.
