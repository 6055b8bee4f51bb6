# Hold buffer too slow at ss

## 1. Failure

At ss the hold path left vctrl 110 mV and vc1 120 mV below the hold voltage after 2 us, while tt settled within 1 mV.

## 2. Cause

The hold voltage falls to 0.63 V at ss. The NMOS input pair then left the tail source and its series enable switch in the linear region, so the tail and the output mirrors carried a fraction of their current. A PMOS-input version settled with 10 to 25 mV of error and was not kept.

## 3. Fix

The enable switch moved from the tail's drain to its gate, and the input pair was widened to 16 um low-threshold devices, which lowers their gate-source voltage. The output mirrors use 1 um channels for gain. After 2 us both nodes are within about 1 mV at tt and ff and within 2 mV at ss.
