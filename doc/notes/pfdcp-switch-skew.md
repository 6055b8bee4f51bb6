# Static phase error from true and complement skew

## 1. Failure

With both phase buffers built alike (true output from an inverter, complement through a pass gate), the net charge at zero phase error was equivalent to 90 to 110 ps of dn current at tt, and it moved with vctrl.

## 2. Cause

The pass gate switches about 10 ps ahead of the inverter. The PMOS steering pair conducts only well below mid-supply and the NMOS pair only well above it, so each pair is briefly off at every transition. With the complement leading, the PMOS pair loses that time at turn-off while the NMOS pair gains it at turn-on, because the sink keeps discharging its cascode node, which vctrl then refills. A test with ideal drive showed about 2 ps of error per picosecond of skew.

## 3. Fix

The dn buffer has one more inverter in front of the same pass gate and inverter, so there the true output leads. Both pairs then lose the same time and the skew cancels. The width of the up pass gate (2.4/1.2 um) trims the remaining offset.
