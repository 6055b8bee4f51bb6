# Ring layout: coupling between the ring's tracks

## 1. Failure

The first drawn ring passed DRC, LVS and extraction, but each ring node carried 84.2 to 85.1 fF of extracted wiring capacitance. Of the 85.1 fF on n1p, 27.3 fF went to n1n and 27.3 fF to vbn, the two tracks beside it.

## 2. Cause

The six ring nodes run on met1 tracks across the whole ring, about 260 um, so that they are drawn alike. At the channel's plain pitch of 0.4 um only 0.14 um of oxide lies between two tracks, and that coupling was a third of each node's load. The coupling between n1p and n1n, which swing in opposite directions, counts twice in the ring's delay.

## 3. Fix

Two empty tracks now lie between each pair of ring tracks and between the ring and its static neighbours vbn and en. Each node carries 55.1 to 56.6 fF, of which 9.3 fF goes to each neighbour. Four empty tracks took the nodes only to 53.1 to 55.3 fF, because the rest is the tracks' capacitance to the substrate, so two were kept. The stages' tails were then moved out of the ring to the end of the slices, which shortened the tracks by about 37 um and left 51.9 to 53.2 fF on each node.
