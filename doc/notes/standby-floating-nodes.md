# Detector and divider drawing current in power-down

## 1. Failure

Once the pump's reference divider was switched (note on the pump reference divider in power-down), the standby bench still gave 33.0, 20.9 and 130.9 uA in all at tt, ss and ff against the power_down limit of 10 uA (development runs of `signoff sim signoff/whexa.toml standby`, extracted detector and pump). The detector drew 29.1, 16.9 and 60.7 uA, the phase window 3.9, 3.8 and 4.0 uA, and at ff (-40 C) the prescaler 18.4 uA and the counters 47.8 uA.

## 2. Cause

In power-down div_rst holds fb_clk low while ref_clk keeps running, since it clocks the control logic and its registers. The first reference edge fires the detector's up channel, and no fb edge ever resets it. Its q_b stays low, so the modified inverter holds x at 1.70 V (tt) against the voltage divider, a 0.42/2.0 um NMOS whose gate is tied to vdd, which conducts for as long as the chip is powered down. The dn channel's q_b is left floating with fb low, and in the DC solution at ff and -40 C it sits at 1.14 V.

The phase window's current is the switching current of its reference chain at 50 MHz, most of it in the slow inverters. The prescaler and counters are TSPC logic whose dynamic nodes float once clk_div stops. At ff and -40 C their DC solution leaves y1 to y3 of the prescaler at 1.15 V and internal nodes of the counters' flip-flops at 1.12 V, so the following gates conduct. At tt and ss the same nodes settle near a rail and both blocks draw under 0.1 uA.

## 3. Fix

The detector now has an enable, driven by the top's en, that holds both channels reset and idle while en is low (note on the detector enable for power-down). The prescaler's dynamic nodes are tied while en is low and the counters' while div_rst is high, and the phase window's reference input is gated by en (note on the divider's ties in power-down). With all three, the standby bench gives 0.0147, 0.183 and 0.0006 uA in all at tt, ss and ff, so power_down is met at every corner (development runs of `signoff sim signoff/whexa.toml standby --corner CORNER` on commit b6a9f59). The detector's share is -0.0060, 0.0153 and -0.0096 uA, leakage at the simulator's tolerance.
