# Noise runs: input source without an AC value

## 1. Failure

Every .noise analysis of the ring's bias points stopped with "Noise input source vctrl has no AC value" and "noise simulation(s) aborted". The deck then failed on the missing onoise_spectrum vector.

## 2. Cause

ngspice needs an AC magnitude on the source named as the input of .noise, even when only the output noise is used.

## 3. Fix

vctrl carries ac 1 in every ring deck, and the pump deck's up source likewise. The AC value has no effect on the transient and DC runs.
