# Drawn configuration: undrawn fixtures held its row on the schematic

## 1. Failure

The first whole run of signoff/pfdcp.toml judged detector_gain twice, once as the row and once as an item detector_gain/schematic, and failed the row at every corner with "bias, lpf, counters has no layout yet", whatever its figure.

## 2. Cause

The configuration listed the bias cell, the filter and the counters as cells without a layout, because the pfdcp bench needs them to feed the detector and pump. A row whose bench uses a cell without a layout is held to the schematic until that layout exists, so the row could never be met on the drawn cells alone.

## 3. Fix

The configuration lists only pfd and cp, and its pfdcp bench names only those two. benches/kit.py takes any cell that the sign-off netlist does not define from its schematic in circuits/, so the bias cell, filter and counters are bench fixtures there, as the flip-flop load already was. In signoff/whexa.toml every cell is listed, so nothing changes for its benches.
