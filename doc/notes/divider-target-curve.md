# Divider bench: 800 MHz outside the tuning curve at ss

## 1. Failure

In the run of `.ci/run` on commit acfaba9 the divider bench stopped at ss with "800.0 MHz is outside the tuning curve", so divider_count had no figure there and the planted fault divider_swallow_load could not be judged. The bench's tuning curve of band 1 ran from 808.3 MHz at 0.16 V above the hold voltage to 1523.9 MHz at 0.16 V below it.

## 2. Cause

The bench puts every legal P and S pair at N x 50 MHz in one band, the band nearest 1 GHz, and takes each pair's vctrl from a tuning curve of five points 0.08 V apart around the hold voltage. The narrower bank switches of commit f2d3f8d raised band 0 at ss from 1148.9 to 1275.5 MHz at the hold voltage, so the band nearest 1 GHz moved to band 1, which is faster at the hold voltage (1175.7 MHz) and needs more than 0.16 V to fall to 800 MHz.

## 3. Fix

The tuning curve now has seven points, 0.24 V either side of the hold voltage at the same 0.08 V spacing, which stays inside the control window at every corner (0.36 to 1.36 V at ss). A development run of `signoff sim signoff/whexa.toml divider --corner ss` on the changed tree gave no miscount, targets from 793.2 to 1192.7 MHz within 0.853 % of N x 50 MHz, in 4:39.
