# Drawn resistors extract under the fixed-width model names

## 1. Failure

The drawn sky130_fd_pr__res_high_po passes LVS with the schematic's w and l, but Magic names the extracted device sky130_fd_pr__res_high_po_0p69 or sky130_fd_pr__res_high_po_1p41, with l only. An operating-point run through the ngspice library sections tt, hh and ll gave the fixed-width devices 1.7 to 9.6 % more resistance than the general model, which would have moved the pump's V/R current away from the filter resistor that it tracks.

## 2. Cause

The library sections describe the same device twice. The benches do not use them: their header includes the kit's combined models (models_resistors.spice with the corner's rescap file), in which both names give the same value. One resistor of each kind, 1 V across it (development run, benches/kit.py header):

| Resistor | Corner | General model (kOhm) | Fixed-width model (kOhm) |
|---|---|---|---|
| w = 0.69, l = 80 | tt | 38.204 | 38.204 |
| w = 0.69, l = 80 | ss | 44.797 | 44.797 |
| w = 1.41, l = 18.33 | tt | 4.499 | 4.499 |
| w = 1.41, l = 18.33 | ss | 5.307 | 5.307 |

## 3. Fix

The pump's resistors and the filter's zero resistor are written with the fixed-width names in their schematics, so the schematic, the extracted netlist and LVS name the same device. The filter keeps the pump's V/R segment exactly, and no figure moves.
