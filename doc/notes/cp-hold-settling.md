# Hold path too slow for the larger C1

## 1. Failure

With C1 at 700 pF, the hold bench (benches/hold.py, development runs on the schematic) left vctrl 127 mV and vc1 134 mV below the hold voltage at tt after 2 us, and 146 and 157 mV at ss. A first widening of the buffer's tail to 200 uA still left 7.2 mV on vc1 at ss.

## 2. Cause

There were three causes, found in that order.

1. The buffer's output mirrors gave about 300 uA, which needs 2 us to carry 700 pF to 0.8 V.
2. With its tail raised to 200 uA, the buffer's PMOS diode loads (8/1 um) needed a source-gate voltage of 1.55 V, so the input pair and the tail sat in the linear region. The buffer had little gain, crept toward its target and left a 63 mV offset at DC.
3. Once the buffer slewed, vc1 was left behind its 10/0.15 um hold switch, an estimated 250 ohm at ss with 0.92 V of gate drive, so vc1 settled with a time constant near 0.2 us.

## 3. Fix

The tail carries 200 uA (20 copies of the 10 uA diode), the input pair is two 16/0.5 um lvt devices on each side, the diode loads are 40/0.5 um, and the output mirrors are 10 times the loads, so the bus can source or sink 1 mA. The vc1 switch is eight 10/0.15 um devices. Both nodes are now within 1 mV of the hold voltage 1.1 us after hold rises at ss. With hold high the bias cell and pump draw 2.5 mW at tt. The buffer, its divider and the replica draw nothing while hold is low.

The table gives the hold bench's figures 2 us after hold rises (development runs on the schematic, target from kit.hold_voltage).

| Corner | Hold voltage (V) | vctrl less hold (mV) | vc1 less hold (mV) | Supply during hold (mW) |
|---|---|---|---|---|
| tt | 0.8043 | 0.006 | 0.006 | 2.51 |
| ss | 0.7934 | -0.000 | -0.001 | 2.31 |
| ff | 0.8349 | 0.000 | 0.000 | 2.74 |
