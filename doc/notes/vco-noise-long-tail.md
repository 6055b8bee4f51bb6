# Oscillator: matched long tails moved the bands

## 1. Failure

The ring's tails (xtail) were lengthened to 48/1 um and the replica's tail (xrt) to 12/1 um with m=4, so that replica and stage stayed matched, to lower the flicker on vbn. The replica was made full size (m=4 on xrin, xrd and xrc) and the amplifier's mirror 8/4 um. At ss the noise on vbn fell from 32.6 to 11.5 nV/rtHz at 1 MHz, but the bands at the hold voltage (0.7934 V) moved far from their plan. Band 2 went from 975 to 1135 MHz and band 15 from 383 to 534 MHz, and at tt band 15 went from 598 to 757 MHz. The runs were development runs of the started ring (bias, vco and cml2cmos) on the schematic.

## 2. Cause

With the matched 1 um tails the replica loop set vbn 45 mV lower (0.804 V against 0.849 V at ss and vctrl = 0.7811 V), yet the ring ran faster, so each stage drew more current than before at the same vctrl. The stage's tail works at a lower drain voltage than the replica's, and the 0.5 um device loses more of its current there than the 1 um one. The old bands therefore rest on a stage current below the replica's nominal ratio. This explanation was not checked with a separate DC sweep of the two tails.

## 3. Fix

The ring's tails stay at 24/0.5 um. Only the replica's tail is lengthened, and its width is set so that it gives the vbn of the former 6/0.5 um unit. At vctrl = 0.80 V, 9/1 um units set vbn 4.4 mV above the former value at tt, 3.7 mV below at ss and 9.1 mV above at ff (10/1 um units gave 8.5 to 19.5 mV below). With the rest of the final replica the bands then stay within 2.8 % of their former frequencies, as listed in "Oscillator: replica-bias noise attempts".
