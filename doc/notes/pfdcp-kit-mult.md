# Kit devices ignore mult=

## 1. Failure

The first hold run left vctrl and vc1 about 420 mV short of the hold voltage after 2 us, and the bench's C1 charged as if it were 35 pF.

## 2. Cause

In this PDK and ngspice, the MOSFET and MIM capacitor models accept mult= without a warning and ignore it. A test deck showed identical drain current for one device and the same device with mult=4, while m=4 gave four times the current and four times the capacitance.

## 3. Fix

Every multiplied kit device in the pump and bench uses m= instead. Other blocks that use mult= on kit devices (the loop filter's C1, for example) must be checked the same way.
