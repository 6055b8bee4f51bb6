# Bias cell: ss model stops on the pull-up device

## 1. Failure

The bias bench stopped at the ss corner (105 C) before any analysis, with "Fatal: Pclm = -0.00102272 is not positive" for the start-up pull-up xpsu.

## 2. Cause

The pfet_01v8 bin that serves W = 0.42 um and L = 20 um gives a negative Pclm at 105 C in the ss model. The tt and ff corners accept the same device.

## 3. Fix

xpsu is 0.5 um wide and 20 um long, which no corner rejects and which still gives 0.47 to 0.89 uA of pull-up current over the corners.
