# Drawn detector: reset loop retimed for its wiring

## 1. Failure

The drawn detector passed DRC, LVS and extraction, but in the pfdcp bench at tt (extracted detector, pump on its schematic) the switches' overlap at zero error rose from 227 to 525 ps. The +19 ns case of the sign plan, where ref rises 1 ns after the previous fb edge, gave +9.8 uA where about -20 uA is expected. Gain error and static error were 12.1 % and 28.4 ps, against 9.1 % and 16.0 ps on the schematic.

## 2. Cause

Every node of the reset loop carries 2 to 10 fF of drawn wiring (rst 10.4 fF, q_b 8.6 and 9.3 fF, node A 4.4 fF in the final cell). A development deck built on the bench's own transient (detector, pump, filter, bias and counters at vctrl = 0.85 V) timed each node around one aligned edge. On the first drawn cell each stage of the loop took about twice as long as on the schematic. The reset fell 1311 ps after the aligned edge, after the next ref edge at 1.0 ns had already arrived, so node A was still low and that edge was lost.

Widening the loop's drivers and shortening the delay inverter's channels restored the overlap and the re-arm time, but raised the gain at small errors. With the loop fast and q_b still falling slowly (it drives the modified inverter's two 2.0 um gates), node x of the later channel had not reached full height when the reset arrived. This is the runt gain of the note on excess detector gain at small phase errors. A longer delay inverter NMOS brought the gain back but lengthened the one-shot, and at ss the deck then lost the edge 1.0 ns after fb. A faster fall of q_b (xnb1 and xnb2 doubled) raised x sooner without lengthening the one-shot.

The timing deck placed the 1.0 ns edge after an aligned cycle, in which ref is still high during the reset. In the bench's sign plan that edge follows a 15 ns lead of ref, so ref is low during the reset and the precharge device xpa is on while xna pulls node A low. In that sign run at ss the reset of attempt 3 ended about 1.05 ns after the fb edge, and the ref edge at 0.98 ns was lost. The bench's own sign plan, run as a development deck on a copy of the extracted netlist, showed the same miss (+7.9 uA), and a stronger xna, xpd1 and xnd2 in that copy gave -16.5 uA.

## 3. Fix

The table gives the sizes of each attempt as changes from the schematic before this work. Every attempt also writes the devices that were already drawn as fingers (input buffer, phase buffers) with their finger width and m, since the kit's models are binned by finger width. Every attempt was drawn in layout/pfd.py and passed drc, lvs and pex.

| Attempt | Sizes (um) |
|---|---|
| 1 | xpd1 0.84/0.15, xnd1 0.42/0.15, xpd2 1.68/0.15 m=2, xnd2 0.42/0.15 m=3, xpr1 and xpr2 1.68/0.15, xpa 1.26/0.15, xpb 1.26/0.15 m=2, xna 0.84/0.15 m=2, xnb1 and xnb2 1.00/0.15 |
| 2 | as 1, with xnd1 0.42/0.35 |
| 3 | as 1, with xnb1 and xnb2 1.00/0.15 m=2 |
| 4 | as 3, with xpd1 1.68/0.15, xnd2 0.84/0.15 m=2 and xna 1.00/0.15 m=2 |

The timing deck gave the following figures at tt on each extracted cell. Overlap and re-arm time are taken at vctrl = 0.85 V, and the re-arm time is the time at which node A of the ref channel is high again after the aligned edge. The gain ratio is the gain at 10 ps over the gain at 1 ns, at vctrl = 0.895 V.

| Cell | Overlap (ps) | Gain ratio | Re-arm (ps) | Edge 1.0 ns after an aligned fb at tt, ss |
|---|---|---|---|---|
| schematic before this work | 224 | 1.147 | 683 | kept, kept |
| first drawn cell | 524 | | later than 1311 | lost, lost |
| 1 | 227 | 1.253 | 776 | kept, kept |
| 2 | 286 | 1.124 | 839 | kept, lost |
| 3 | 248 | 1.144 | 759 | kept, kept |

The pfdcp bench gave the figures below, from `signoff sim build/dev/pfdret.toml pfdcp` (extracted detector, pump, bias, filter and counters on their schematics). The schematic figures come from development runs of the same bench on the detector's schematic before this work, without wire loads.

| Detector | Corner | Gain error (%) | Static error (ps) | One-shot peak (V) | Margin (mV) | Overlap (ps) | Wrong sign |
|---|---|---|---|---|---|---|---|
| schematic | tt | 9.13 | 16.00 | 1.644 | -772.3 | 227.0 | 0 |
| schematic | ss | 7.00 | 21.96 | 1.632 | -764.2 | 336.5 | 0 |
| schematic | ff | 12.63 | 12.06 | 1.609 | -727.1 | 154.0 | 0 |
| first drawn cell | tt | 12.13 | 28.44 | | | 525 | 1 |
| 1 | tt | 14.54 | 27.32 | 1.694 | -822.0 | 233.0 | 0 |
| 2 | tt | 8.43 | 26.85 | 1.712 | -839.4 | 294.5 | 0 |
| 3 | tt | 12.85 | 25.59 | 1.690 | -817.9 | 250.5 | 0 |
| 3 | ss | 10.92 | 31.85 | 1.685 | -816.7 | 382.5 | 1 |
| 3 | ff | 13.92 | 16.20 | 1.633 | -751.8 | 170.5 | 0 |
| 4 | tt | 10.27 | 24.30 | 1.700 | -828.2 | 270.0 | 0 |
| 4 | ss | 7.95 | 28.55 | 1.691 | -823.2 | 407.5 | 0 |
| 4 | ff | 12.29 | 16.60 | 1.653 | -771.8 | 187.0 | 0 |

The detector keeps attempt 4. It has no wrong-sign case at any corner, and its gain error is within 1.2 points of the schematic's. Its overlap at tt is 270 ps, 43 ps more than the schematic's, and its static error stays 5 to 8 ps above the schematic's at every corner. The static error was already 28.4 ps on the first drawn cell, where the two halves' wiring differs (dn_n1 5.7 fF against 2.7 fF on up_n1, dn_q_b 9.3 fF against 8.6 fF on up_q_b), and the retiming did not address it. The one-shot peak is 40 to 60 mV higher than on the schematic, so pfd_one_shot stays open as before.
