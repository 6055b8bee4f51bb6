# Edges lost just after a reset

## 1. Failure

The pfdcp bench holds each phase error across a whole reference period and checks the sign of the mean pump current. At +19 ns (ref 19 ns ahead, so the next ref edge comes 1 ns after fb) the mean current was +10.1 uA at tt, where about -17 uA is right. At ss the same case gave +0.13 uA.

## 2. Cause

The reset one-shot held rst high for about 650 ps, because its first inverter has 1.0 um channels. Node A of a channel is held low while rst is high and can only precharge while its clock input is low. A ref edge 1 ns after the fb edge arrived before node A of the ref channel was high again, so it was lost and the detector paired the next edges the other way round. A wider precharge device (0.84 um with a 1.68 um reset device) did not help at ss, since the reset itself was still high.

## 3. Fix

The first reset inverter now has 0.5 um channels. In a development run at ss the cases at +-19 ns then gave -16.5 and +16.7 uA. The shorter reset shortens the one-shot, so the detector's gain at small errors rises by about 10 % at tt (see the note on excess detector gain at small phase errors).
