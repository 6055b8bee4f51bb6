# Clamp: slow to engage at ss and -40 C

## 1. Failure

The first clamp let vctrl run 80 mV past its top level at ss and -40 C before it held. With the pump's source held on from the hold voltage (0.543 V), vctrl rose to 0.8135 V, against a level of 0.720 V at 25 uA, and came back to 0.764 V only 11 us later. At tt the same run gave 1.042 V against 1.005 V (development runs on the bias cell, the extracted pump, the filter and the clamp's schematic of commit a77fef0).

## 2. Cause

Each amplifier's output starts at its rail, and the clamp device conducts only once the output has travelled to its threshold, near 0.8 V for the NMOS at ss and -40 C. The first amplifiers had an lvt pair of 4/0.5 um and 2 pF on each output, chosen so that the loop crosses unity well below the 5.7 MHz pole of C2 and the zero resistor. With that capacitance the output rose at only about 0.14 V/us while vctrl crept past the level.

## 3. Fix

The input pair is now 1/1 um and each output carries 0.5 pF. The narrower pair has a lower gm, which keeps the loop's crossing below that pole with a quarter of the capacitance. The same run then gave a highest vctrl of 0.732 V at ss and -40 C and 1.016 V at tt, with no ringing, and the control window on the 10 mV grid did not move at tt, ss, ff or any crossing (doc/notes/vco-window-study.md).
