# Bands bench: frequency drift after the ring's start

## 1. Failure

The first version of the bands bench measured Kvco at the hold voltage on two plateaus straight after en rose. In band 0 at tt the period fell from 570 ps to 561 ps over 40 ns at a fixed vctrl, so the drift check failed (a change of 3.1e-3 between the two halves of the plateau). A 15 mV step changes the frequency by only about 3 %, so this drift would have moved Kvco by about a tenth.

## 2. Cause

With a band bit clear, the bottom plate of its capacitor sits on the weak 0.42/2 um pull-up. The common-mode fall of the ring's nodes at the start couples onto the plates, which then recover slowly through the pull-up. Band 15, whose plates are all switched to vss, showed no such tail at the same vctrl, which points to the plates of clear bits.

## 3. Fix

Each Kvco step now goes down, up and down again by 15 mV, and the two outer plateaus are averaged, which cancels a drift that is linear over the three plateaus. In band 10 at tt the two outer plateaus agreed within 0.02 %. Every plateau is still checked for drift, and one that drifts is run again with a longer settling time.
