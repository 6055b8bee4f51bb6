# Logic: band switched one cycle after the pump was enabled

## 1. Failure

With an early set of typical-corner figures, model/coldstart.py declared lock at N = 16 one window later than the RTL in the cocotb testbench (9.42 us against 8.76 us). The two were meant to agree to a cycle.

## 2. Cause

The copy in Python applied each band on the edge on which the search chose it. The RTL registered its band output from the search's own band register, so band moved one reference cycle after the state. At the end of the search, hold fell and pump_en rose one cycle before band left the probed neighbour for the kept band, so the pump ran for a cycle in the wrong band. Each search step also settled for 7 cycles instead of 8 before its count began.

## 3. Fix

The band output is now registered from the next value of the search's band, computed beside the next state, so it moves on the same edge as hold and pump_en. Every lock case of the testbench now checks that its lock time agrees with model/coldstart.py to within 0.03 us, and all nine agree exactly.
