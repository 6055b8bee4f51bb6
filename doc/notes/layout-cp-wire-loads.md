# Pump layout: LVS refuses the estimated wire loads

## 1. Failure

The lvs check of the drawn pump failed with "the schematic holds ideal elements, which can't be drawn" for cw_vctrl, cw_hbus, cw_dummy, cw_pd and cw_vbn, while DRC and extraction passed.

## 2. Cause

The five cw_* capacitors at the end of circuits/cp.spice were estimates of wire load for the schematic simulations. A layout has no device to match them, and the extracted netlist carries the real wire capacitance in their place.

## 3. Fix

The match was first run against a copy of the schematic without the cw_* lines, where it matched uniquely with 80 devices and 48 nets. The capacitors have since been deleted from circuits/cp.spice, and the lvs check of the pump passes on the schematic itself.
