# Oscillator: replica loop starved at the top of the window

## 1. Failure

Band 15 at vctrl = 1.2 V measured 390, 259 and 197 MHz in three runs that reached 1.2 V from different earlier steps. A 100 ns run after a step from 0.9 V showed the frequency still drifting 20 ns later.

## 2. Cause

The replica amplifier's input pair was 4 um wide and its tail mirror had 0.15 V of overdrive. With both inputs at 1.2 V the tail was left with 80 mV across it and fell into triode, so the amplifier's current and gain collapsed and the replica loop slewed for tens of nanoseconds. A 0.85 pF decoupling capacitor on vbn made the slewing worse.

## 3. Fix

The pair is 16 um wide (lvt, L = 0.5 um), the tail mirror is sized for about 50 mV of overdrive at 40 uA, and the decoupling capacitor was removed, since the three tails' gates already hold vbn. The loop now settles within about 6 ns of a 0.3 V step. The bench waits 3 ns plus 15 ns per volt of step before it measures.
