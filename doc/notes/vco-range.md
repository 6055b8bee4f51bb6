# Oscillator: band span short of a ratio of three

## 1. Failure

The first bank, with 2.0 um MIM units and a 4.0 um fixed capacitor on each ring node, gave 1625 MHz in band 0 and 616 MHz in band 15 at mid window (vctrl = 0.85 V, tt). The span of 2.64 falls short of the ratio near three that the band plan needs for 0.55 to 1.7 GHz.

## 2. Cause

The bank's unit was 0.11 of the node's total capacitance in band 0, where about 0.14 is needed for fifteen units to triple it.

## 3. Fix

The unit is now 2.235 um square and the fixed capacitor 3.75 um square. With the final converter loading the ring, the bands at tt span 1664 to 539 MHz at mid window (a ratio of 3.09), with the largest step 11.1 % in band 0, inside the 14 % allowed.
