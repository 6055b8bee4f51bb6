# Divider bench: over its CPU budget

## 1. Failure

The divider bench is budgeted at 3 minutes of one core per corner. On the final circuits it took 640 s of ngspice CPU time at tt (`signoff sim`), and 583 s at ss and 689 s at ff (development runs), with the other benches of the project running on the same eight cores.

## 2. Cause

The bench simulates about 500 devices (bias cell, ring with six band banks, converter, prescaler, counters, the detector and the logic and output loads), and each time point costs 3 to 12 ms of CPU on the shared machine. The three count runs each cover about 900 VCO cycles, since every one of the 11 pairs needs its reset, its first fb edge and two whole fb periods, and a run's time step is set by its fastest case. A development run at tt showed the prescaler and counters taking about half of the time per point, the loads a quarter and the ring, converter and bias cell the rest.

## 3. Fix

The following cuts were made: two counted periods per pair, a reset of 11 VCO cycles, 25 time steps per cycle in the count runs (a step of at most 5 ps in the tuning run, where fb's edges are timed), one band for all target cases, and a two-point scan of the extreme bands in place of a scan of all 16. At tt a step of 20 ps against 5 ps moved the ring frequency by at most 0.4 %, so the count runs were not cut below 25 steps per cycle. The bench still takes two to four times its budget and is not fixed. Its minutes guard must allow for ff on a loaded machine.
