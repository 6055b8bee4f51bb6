# Detector layout: pfdcp bench cannot find pfd_inv in the extracted cell

## 1. Failure

`signoff sim` of the pfdcp bench at tt on the extracted detector stopped before any transient. ngspice reported "unknown subckt: xbuf vdd 0 a y pfd_inv" in the threshold deck, and the bench exited with 1, so detector_gain had no value.

## 2. Cause

The threshold deck of benches/pfdcp.py instantiates the one-shot buffer pfd_inv from the detector's netlist. The extracted netlist is flat and holds only the subcircuit pfd, so pfd_inv no longer exists once the detector is drawn.

## 3. Fix

The threshold deck takes the buffer from the detector's schematic, renamed threshold_inv, and includes no cell netlist, so it runs the same on a schematic and an extracted detector (benches/pfdcp.py, buffer_cell). The buffer threshold is a property of the two devices alone, so the schematic's devices give the drawn cell's value.
