# Oscillator: operating point not found at ff

## 1. Failure

Every band run at ff (-40 C) stopped with "Dynamic gmin stepping failed" while the ring was started from an initial condition on two ring nodes. The oscillator alone, with the same start, had no operating point at ff at all.

## 2. Cause

Started with en high, the operating point holds the balanced ring, the replica loop and the converter's cross-coupled pair at high gain, and the prescaler's clock at mid-supply. The solver needed gmin stepping to find it at ff, and a ring node forced by an initial condition made that fail.

## 3. Fix

The band bench starts each run with en low, so the operating point is the parked state, and raises en at 0.2 ns. The ring starts by itself because only the p side of each stage carries a parking pull-up, whose drain capacitance turns the common-mode fall into a differential step. It reaches its first clk_div edge 3 to 7 ns after en rises. A weak pull-up on the bank's off switches was tried first and rejected, since its gate capacitance slowed band 0 by 13 %.
