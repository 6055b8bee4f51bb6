# Excess detector gain at small phase errors

## 1. Failure

Once the one-shot crossed the buffer threshold, the gain at 10 ps was 1.44 while the gain at 1 ns was close to 1.0, a 40 % departure from the mean.

## 2. Cause

Node x was still rising when the reset arrived, so each one-shot was a runt whose height set its width at the pump. The leading channel had the phase error's extra time to rise, ended higher and fell later, so it gained more than the phase error itself (the variable pulse height acting on the wrong side).

## 3. Fix

The reset path gained two inverters, the first with 1.0 um channels, which delays the reset until x has reached its full height. The gain at 10 ps is now within 3 % of the gain at 1 ns at tt, at the cost of a longer one-shot (about 400 ps at the pump switches).
