# Detector layout: reset loop too slow for an edge 1 ns after the later input

## 1. Failure

The first drawn detector passed DRC, LVS and extraction, but the pfdcp bench at tt on the extracted cell gave wrong_sign_cases = 1. The failing case is the +19 ns step of the sign plan, where ref rises 1 ns after the previous fb edge. Its mean pump current was +9.8 uA where about -20 uA is expected, so that ref edge was missed. The same bench on the schematic passed every case. The switches' overlap at zero error rose from 227 ps on the schematic to 531 ps on the extracted cell.

## 2. Cause

The schematic carries no wire load on the nodes of the reset loop (its only estimate, 2 fF on rst, has been removed). The drawn cell adds about 2 to 10 fF of wiring to each of them. The table gives the extracted wiring of the loop's nodes in the first floorplan (Magic, capacitance only, sum of all coupling).

| Net | Wiring (fF) | Driver |
|---|---|---|
| rst | 10.3 | nd2 0.42/0.15, pd2 0.84/0.15 |
| up_q_b, dn_q_b | 8.4, 8.8 | pb 0.84/0.15, nb1 and nb2 0.84/0.15 |
| rst_0 | 3.0 | NOR, pr1 and pr2 0.84/0.15 in series |
| rst_1 | 1.8 | pd1 and nd1 0.42/0.50 |
| xup_a, xdn_a | 2.8 | pa 0.42/0.15 |

These loads roughly double the delay of every stage in the loop. After the later edge the loop must assert rst, pull node A low, return q_b high, release rst and precharge node A through pa before the next edge. With the extracted wiring this round trip takes longer than 1 ns, so the stage is not armed when ref rises.

## 3. Fix

Three floorplans were drawn and each was run through drc, lvs and pex (all passed) and the pfdcp bench at tt. The bench runs used a development copy of benches/pfdcp.py whose threshold deck holds pfd_inv's two devices (note "Detector layout: pfdcp bench cannot find pfd_inv in the extracted cell"). The sizes are those of circuits/pfd.spice in every attempt. The table gives the results on the extracted detector, with the pump and bias cell as schematics.

| Attempt | Floorplan | rst (fF) | q_b (fF) | Overlap (ps) | Gain error (%) | Static error (ps) | Wrong-sign cases |
|---|---|---|---|---|---|---|---|
| schematic | no wiring | 0 | 0 | 227 | 9.13 | 16.0 | 0 |
| 1 | phase buffers and reset between the stages, rst and q_b on adjacent tracks | 10.3 | 8.4, 8.8 | 531.5 | 8.21 | 28.99 | 1 |
| 2 | as 1, two tracks of short nets between rst and q_b | 9.3 | 7.2, 7.8 | 525 | 12.13 | 28.44 | 1 |
| 3 | stages face the reset, phase buffers at the two ends | 6.9 | 5.7, 6.6 | 510.5 | 8.56 | 22.57 | 1 |

Shortening rst and q_b by a third saved only 21 ps, so a wiring change alone will not recover the missing margin. The cell keeps floorplan 2, because its four outputs leave within 14.4 um of each other in the pump's order, while floorplan 3 spreads them over 47 um. The reset loop must be retimed on the extracted netlist, for example with shorter delay inverters (xpd1 and xnd1) or a stronger reset driver and precharge (xnd2, xpd2 and xpa). Those circuit changes were made next, and their attempts are in the note on the drawn detector's reset timing.
