# Phase window threshold set too short by the timer resistor

## 1. Failure

The first cut of the phase window used a timer resistor of res_high_po 0.69/40 um with the 7 x 7 um cap_mim_m3_1. Its phase window bench (benches/phasewin.py, development run on the schematic at tt) set the flag at 2.0 ns, with pulses of 1.75 ns still passing. The threshold is meant to sit near 3 ns at tt, so that it stays inside 1.5 to 5 ns at ss and ff.

## 2. Cause

The resistor was about half as long as R C ln 2 asks for, which is near 43 kOhm for 3 ns with a 100 fF capacitor. At the final length the threshold moves from 2.75 ns at tt to 4.0 ns at ss and 2.0 ns at ff, so a threshold of 2.0 ns at tt leaves the fast corner close to the 1.5 ns floor.

## 3. Fix

The resistor was lengthened to 60 um. The same bench now gives the thresholds below (resolution 0.25 ns, development runs on the schematic).

| Corner | Threshold (ns) |
|---|---|
| tt | 2.75 |
| ss | 4.0 |
| ff | 2.0 |
