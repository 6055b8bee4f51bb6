# Counters: fb edge slower than the reference

## 1. Failure

In the first closed loop the rising edge of fb took 101, 118 and 91 ps (20 to 80 %) at tt, ss and ff, against 60 ps on ref. Once the detector gained its input buffer (a 4.2/1.5 um inverter on each input), the counters' single 2.0/1.0 um output inverter gave 125 ps at tt. That figure comes from a development run of the counters alone, clocked at 333 MHz through 100 Ohm and loaded as in the top by the detector, one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF of route.

## 2. Cause

The fb inverter was driven straight from the minimum-size qb of the fb flip-flop, so its input edge was slow, and it was too small for about 35 fF of load.

## 3. Fix

fb is now driven by a three-stage taper (0.84/0.42, 2.0/1.0 and 4.4/2.2 um), so it keeps the sense of the single inverter. The same run gave 59.5, 70.3 and 50.4 ps at tt, ss and ff. A CMOS driver's edge follows the corner while the reference's does not, so the final stage centres the spread on 60 ps, and the detector's identical input buffers absorb the rest. The clock-to-fb delay grew from about 227 to 253 ps at tt, which is the same in every period and so moves no count.
