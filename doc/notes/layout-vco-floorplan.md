# Ring layout: tracks across the whole ring

## 1. Failure

The first drawn ring passed DRC, LVS and extraction, but ran at 0.547 of its schematic in band 0 at the hold voltage at tt (1050.0 against 1919.2 MHz). Each of the six ring nodes carried 51.9 to 53.2 fF of extracted wiring capacitance, which left band 0 at the hold voltage out of reach of 1.2 GHz at ss at the ring's power.

## 2. Cause

Each ring node ran on a met1 track across all six slices, about 200 um, so that the six were drawn alike. A node only needs to reach its own slice and one gate in the next slice of its cycle, and most of each track served neither. Of the 53.2 fF on n1p, 16.4 fF went to vss and 15.8 fF to the two tracks beside it. A further 8 fF went from the met4 over the capacitors' top plates to their own bottom plates, which Magic extracts as wiring.

## 3. Fix

The ring is drawn as two groups of three slices, one for each cycle of its nodes (n1p, n2n, out_p and n1n, n2p, out_n). Each node's track ends at the last core of its group, so the six tracks are alike and about a third as long as before, and the two groups share the three ring tracks. Each slice starts with its node's core and strap. The capacitors lie under the slice wherever they cover their switches, not under slots of their own width. The ports are brought out at the cell's bottom edge, so the straps stop at their tracks. The top plates are contacted by one column of via3 each, which took the coupling to the bottom plates from 4.11 to 1.64 fF on n1p's largest capacitor.

Figures from layout/node_caps.py on the extracted layout of branch issue14-compact:

| Step | Wiring on each ring node (fF) | Spread |
|---|---|---|
| Tracks across the whole ring | 51.9 to 53.2 | 2.5 % |
| Tracks over one group of slices | 36.6 to 37.5 | 2.4 % |
| One column of via3 on each top plate | 31.3 to 32.2 | 2.8 % |
| Capacitors under their neighbours' slots, slot gap 1.3 um, core first in each slice | 28.1 to 28.9 | 2.9 % |

A floorplan with the three cores of a group side by side, so that the tracks span only the cores, was tried with the capacitors joined to their cores on met5 bars as wide as the group. The bars cost more than the tracks saved (43.1 to 51.7 fF), because a bar of that length carries about as much capacitance as a met1 track.

In development runs of `signoff sim` at tt of a copy of signoff/vco.toml running `python3 benches/vco.py --factor`, on the extracted layout and with `--schematic`, band 0 at the hold voltage ran at 1346.8 against 1928.1 MHz (0.699), band 0 at the window's fast end at 2316.3 against 3459.6 MHz (0.670) and band 15 at the hold voltage at 560.3 against 608.2 MHz (0.921). `signoff run --release signoff/vco.toml` passes on this layout.

The target of 20 fF on each ring node is not reached. On n1p there remain 9.7 fF to vss, 7.6 fF to the ring tracks and vbn, 3.9 fF to its own bottom plates and about 7 fF to the tails, vdd, vctrl, en and the bands. A floorplan with each group's cores side by side and the capacitors over them would shorten the tracks further.
