# Static error from unequal input edges

## 1. Failure

In the closed loop at tt, ref reached the detector with 60 ps edges (20 to 80 %) and fb with 101 ps, and the loop settled with fb 17 to 31 ps ahead of ref. That static error took up most of the lock row's margin.

## 2. Cause

The precharged stage evaluates once its clocked NMOS conducts well, which is well above vdd/2, so it saw the slower fb edge later than the crossing at vdd/2 that the loop measures. A first pair of input inverters (1.0/0.42 um, then 2.0/1.0 um) gave both inputs the same edge at the stage, but its own delay still followed the input slew. Alone, with the stage's load, it took 55 ps after a 20 ps input ramp and 105 ps after a 300 ps ramp at tt, and in the pfdcp bench the static error still moved by 0.31 ps for every ps of ref's 20 to 80 % time.

## 3. Fix

Both inputs pass through the same pfd_input buffer. Its first inverter is 4.2/1.5 um, which puts its threshold near vdd/2 and lets it switch its light load (1.0/0.5 um) quickly, so its delay moved by 19 ps between the same two ramps instead of 50. In the pfdcp bench at tt the static error now moves by 0.17 ps per ps of ref's edge time. With the loop's own edges it is within 4 ps at mid window and within 20 ps across the window at every corner.
