# Ring layout: via3 spacing in the narrow bank capacitors

## 1. Failure

With every slot placed on the grid, the KLayout deck still reported 48 cases of via3.2 (via3 spacing under 0.2 um), all inside the bank capacitors of 2.235 um.

## 2. Cause

layout/passives.py centred the via3 array of a capacitor and snapped each cut to the 5 nm grid on its own. Where the first centre fell half-way between grid points, rounding moved alternate cuts in opposite directions and left gaps of 0.195 um. The pump's capacitors have whole-micron sides and never met the case.

## 3. Fix

The first centre is snapped once and the others are placed at whole pitches from it. The pump's layout is unchanged by this (the two GDS files compare equal), and the ring passed DRC in both decks.
