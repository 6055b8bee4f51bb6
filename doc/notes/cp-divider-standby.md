# Pump reference divider drawing current in power-down

## 1. Failure

With bias_en, en, pump_en and hold low, the pump still drew 5.16 uA at tt (standby bench, development run on the extracted pump), and 4.5 to 6.2 uA over corners in DC runs of the bias cell and the pump alone.

## 2. Cause

The reference divider (nine res_high_po segments of 0.69/80 um, xrd1 to xrd9) ran from vdd to vss with nothing in series, so it conducted whatever the enables did. The hold reference's divider already had its own switch (xnhr), gated by hold.

## 3. Fix

An NMOS of 40/0.15 um (xnrs) now sits at the foot of the string. Its gate is a small diode (xnrg) fed about 2 uA from ib_cp, so the string conducts whenever the bias cell runs and the reference is settled before hold or pump_en rise, as it was before. With the bias cell off, the diode's node falls to 0.17 to 0.29 V and the switch leaks only. The switch drops about 0.6 mV, which raises vref and Icp by 0.12 %.

Three other switches were tried in development runs.

| Switch | Result |
|---|---|
| NMOS at the foot, gated by en or by hold (two in parallel) | with the string off, vref floats up to vdd and the reference amplifier drives the masters fully on, so at the next rise of en the source current was 35 % high for 60 ns (schematic, tt, vctrl held at 0.9 V). The chip raises hold 2 us before pump_en, but the loop bench raises pump_en with hold low, so the transient would fall on its phase step. |
| PMOS at the top, gated by en_b or hold_b | no source current for the first 20 ns after en, for the same reason |
| NMOS at the foot, gated by ntail | 60 fF more on the pump's NMOS bias diode raised the gain error at tt from 17.5 to 20.4 % (pfdcp bench, extracted cells), so the switch was given its own diode |

The table gives the supply current of the bias cell and the pump together with every enable low, and vref with the bias and en on, from DC operating points of their schematics at 1.8 V with each corner's models and temperature (development runs before and after the switch). Before the switch vref was 400.00 mV in each case.

| Models, temperature | Before (uA) | After (nA) | vref after (mV) |
|---|---|---|---|
| tt, 27 C | 5.24 | 1.8 | 400.48 |
| ss, 105 C | 4.47 | 33.6 | 400.49 |
| ff, -40 C | 6.22 | 1.0 | 400.46 |
| ff, 105 C | 5.79 | 47.6 | 400.43 |
