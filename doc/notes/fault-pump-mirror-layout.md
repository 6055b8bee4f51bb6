# Planted pump fault: schematic and layout out of step

## 1. Failure

In `.ci/run` of commit d173c47 the fault pump_mirror_half was not caught: "no item of spec:bandwidth_low went from pass to fail", since every run of the model bench gave no value. signoff refused the extracted pump: "build/pex/cp.spice is not an extraction of this cell: xpm is pfet_01v8 W=40 L=1 in the schematic and W=20 L=1 in the layout".

## 2. Cause

The fault's patch changed only circuits/cp.spice. Once the pump was drawn, every bench simulates its extracted netlist, which signoff first matches against the schematic; the patched schematic no longer matched the unpatched layout.

## 3. Fix

The patch makes the same slip in layout/cp.py (four fingers for each unit of the master xpm where its copies have two), and the fault builds the copy with `make layout`. A development run of the model bench at tt on a patched copy gave bandwidth_low 1.438 MHz against its 1.5 MHz limit. In `.ci/run` of commit 31e5adc the fault was caught with the other two.
