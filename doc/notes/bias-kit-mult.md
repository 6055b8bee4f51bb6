# Bias cell: kit multiplier ignored

## 1. Failure

The first netlist of the bias cell gave 0.46 uA on every output at tt instead of 10 and 20 uA, with the start-up node held high.

## 2. Cause

The core's wide device (xmn2) was written as four units with mult=4. In the SKY130 models used here, mult= is a parameter of the device subcircuit that reaches only the mismatch terms and never the transistor, so xmn2 had the same width as xmn1. With a ratio of one the beta multiplier has no operating point other than zero, and the start-up branch held the cell in a partial state. The same holds for sky130_fd_pr__res_high_po, whose resistance did not change with mult=2 in a one-resistor check.

## 3. Fix

Every device in circuits/bias.spice is written with its total width and no mult=. The netlist test of the circuits rejects mult= in every block.
