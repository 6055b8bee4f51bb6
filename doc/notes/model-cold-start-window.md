# Model bench: cold start refused a hold voltage inside the window

## 1. Failure

In the model bench at tt (`signoff sim`, schematic) the cold start printed no figure and stopped with "the hold voltage must lie inside the control window", although the pump's window of 0.25 to 1.535 V holds the hold voltage of 0.814 V.

## 2. Cause

The time loop's Corner had gained a second Kvco/N field (band 0 and band 15) while the bench was written. The bench passed its values by position, so every value after Kvco/N moved one field along and the hold voltage landed in the window's low end.

## 3. Fix

The bench passes the Corner by keyword. Its band scan now also runs bands 0 and 15 at 7.5 mV either side of the hold voltage, and Kvco/N of each end band is fref Kvco/f there, as the time loop defines it.
