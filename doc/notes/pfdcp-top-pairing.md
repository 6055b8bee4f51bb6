# Static error across the window in the top's pairing

## 1. Failure

In the top, the detector's up drives the pump's sink and its dn drives the source. With the phase buffers left as they were trimmed for the opposite pairing, the pfdcp bench at tt gave a static error of +47 ps at vctrl = 0.38 V, -9 ps at 0.89 V and -42 ps at 1.40 V.

## 2. Cause

In each phase buffer the pass gate leads the inverter by about 10 ps. In the top's pairing the inverters drove both main switches and the pass gates drove the dummy switches, so at every turn-on the dummy switch opened before its main switch closed. During that gap the source's cascode node rose toward vdd and the sink's fell toward vss, and each dumped charge into vctrl when its main switch closed. The source's share grows as vctrl falls and the sink's as vctrl rises, which gave the slope across the window.

## 3. Fix

The two buffers changed roles. The up buffer now has the extra inverter and takes up from its pass gate, and the dn buffer takes dn_b from its pass gate, so both main switches close before their dummies open. The same bench then gave -11, -15 and +3 ps at the three vctrl.
