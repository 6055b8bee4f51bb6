# Oscillator: converter draws current when parked

## 1. Failure

With en low the converter drew 176 uA instead of the 20 uA of its bias input.

## 2. Cause

The second amplifier's output was parked low by an NMOS. The parked ring holds both converter inputs at vdd, so the input pair joined that output to the mirror's diode through the common source node, and the mirror drove about 156 uA into the pull-down.

## 3. Fix

Both amplifier outputs are parked high, which nothing opposes while the tails are off. Both squaring outputs are then low, so the cross-coupled pair gets a PMOS header that opens with en low. The parked current is now 20 uA at every corner.
