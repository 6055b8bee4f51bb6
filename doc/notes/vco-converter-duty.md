# Oscillator: converter duty cycle at the top of the range

## 1. Failure

The first converter, one mirror-loaded pair followed by inverters, gave clk_div a duty cycle of 28 % and a high level of 1.60 V with band 0 at vctrl = 0.5 V (2.7 GHz, tt). A pair of such amplifiers with swapped inputs and a cross-coupled inverter pair still gave 42.4 % at 2.86 GHz and 37.6 % at 4.5 GHz at ff.

## 2. Cause

Each amplifier's output falls late, because its mirror turns off slowly, so both amplifier outputs were high together for about a tenth of the period. Both squaring inverters then pulled low at once, and the cross-coupled pair can only correct an error of opposite sign in the two paths, never one common to both.

## 3. Fix

The squaring inverters are 2.5/0.75 um, which raises their threshold to the amplifiers' crossing. The en gate was also taken out of the path to clk_div, which the parked amplifier holds low by itself. The duty cycle is now 47.0 to 50.7 % over every band and control voltage at tt, ss and ff, from band 15 at ss (97 MHz) to band 0 at ff (4.5 GHz), with full swing.
