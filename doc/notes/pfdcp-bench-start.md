# Detector and pump bench start-up

## 1. Failure

The first cut of the pfdcp bench gave gains from -14 to +13 at 10 to 50 ps errors, and a static error that drifted by tens of ps between consecutive cycles at the same vctrl.

## 2. Cause

The counters' operating point has fb high, so the fb channel fired as the transient began and the pump sourced 22 uA for the 17 ns before the first fb edge. During that time the sink ran into the dummy node alone and pulled it 170 to 460 mV below vctrl. The dummy-node buffer takes several reference cycles to recover, and meanwhile every cycle's charge sharing differed. Raising pump_en after the first edges only moved the disturbance to the enable.

## 3. Fix

The bench starts with initial conditions on the counters' output flip-flop (fb low) and on both q_b nodes of the detector (idle). The per-cycle charge at zero error is then steady to within 0.002 fC from the first cycle. The charge runs also use reltol = 1e-4 with chgtol = 3e-15, since the default chgtol (10 fC) left 0.016 fC of scatter per cycle, which is 7 % of the charge at a 10 ps error.
