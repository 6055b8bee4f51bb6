# Pump layout: net charge at zero phase error

## 1. Failure

The first pfdcp run at tt on the extracted pump (detector and other cells on the schematic) stopped with "static error with ref_slow: net charge never changes sign". At vctrl = 0.9 V every cycle carried about -2.1 fC more than its phase error asked, where the schematic carries -0.15 fC. The gain error reached 22.1 % and the static error 124.6 ps at vctrl = 1.4 V.

## 2. Cause

The gain_mid deck of that run was repeated with ngspice on variants of the extracted pump. The table gives the mean charge of the compared cycles at vctrl = 0.9 V. The first layout had every spine left of the array, and the second had the signal spines moved over the array.

| Layout | Wire capacitance kept | Offset (fC) |
|---|---|---|
| first | none | -0.15 |
| first | on pc and nc only | -1.04 |
| first | on dummy and vctrl only | -0.55 |
| first | all | -2.06 |
| second | all | -1.83 |
| second | all but that on up, up_b, dn and dn_b | -0.62 |

The four detector inputs ran from their pins to the steering switches on tracks of different length with different neighbours (4.4, 5.0, 7.2 and 5.8 fF). The unequal loads skew the complementary edges at each switch pair, so charge is left on vctrl every cycle. The long tracks to the spines left of the array also put 33 and 34 fF of wiring on pc and nc, which adds charge sharing at each switching edge.

## 3. Fix

The four inputs were first given the same length, each between two grounded tracks, and every spine other than those of the supplies, vctrl and vc1 was moved over the array next to its pins. The source and sink cascodes were put at the centre of their common-centroid rows. The inputs then carried 9.5, 10.2, 9.4 and 8.8 fF, pc and nc 16.1 and 15.0 fF, and the same deck gave -0.83 fC. The shields doubled the load on the inputs, so the final drawing drops them. It keeps each complementary pair at equal length with an empty track on either side (4.4 to 5.8 fF) and brings the steering switches into the cascode row. The same deck gave -0.81 fC on it before the input pins were put in the order that the chip wires them. With the committed detector the bench measures 20.3 ps of static error at vctrl = 0.9 V and 69.5 ps at most, within the static_phase limit of 150 ps.
