# Hold voltage did not hold the ring's overdrive

## 1. Failure

The band search runs at the hold voltage, so the loop's gain is Kvco/N at that voltage in the searched band. A diode-connected pfet_01v8_lvt replica (0.42/0.35 um) fed with 15 uA from the bias cell gave 0.809, 0.638 and 0.969 V at tt, ss and ff. At ss this left the ring's loads about 0.66 V of overdrive and Kvco/N near 75 MHz/V. At ff the sweep below puts Kvco/N near 125 MHz/V at 0.969 V, so the loop gain moved well outside its share of the budget at both ends.

## 2. Cause

The replica ran at a fixed current density of 36 uA per um, deep in strong inversion. Its gate-source voltage then followed mobility rather than threshold. At ss (hot, low mobility) it grew by 80 mV while vdd fell by 90 mV, so the hold voltage fell by 170 mV. The ring does not run at a fixed current: its replica loop sets the tail current at which the load's low level equals vctrl, so its frequency follows the loads' overdrive, not a current.

Stepped vctrl sweeps of one band at each corner (benches/spur.py ring runs, schematic) found Kvco/N = 100 MHz/V at about 0.796 V (tt), 0.794 V (ss) and 0.845 V (ff). Kvco/N rises by about 18 MHz/V for every 100 mV of vctrl, so the hold voltage must sit within about 50 mV of those points.

## 3. Fix

The hold voltage is now one threshold-tracking Vgs below a fixed share of vdd. An eight-segment res_high_po divider, switched on by hold, puts 5/8 vdd at vhr. The hold buffer holds the source of a low-threshold PMOS (4/0.35 um, own well, about 3 uA) at vhr, and the PMOS's gate is the hold bus. At this low current density the PMOS's Vgs moves with its threshold, which falls when hot and rises when cold. A first cut used 3/5 vdd, but once the buffer's offset was removed (note "Hold path too slow for the larger C1") the voltages fell by about 55 mV, and 5/8 vdd restored them.

The table gives the result at the hold voltage from kit.hold_voltage (development runs on the schematic). Kvco comes from a 15 mV step about the hold voltage in the band nearest 1 GHz, after 70 ns of ring start-up (benches/spur.py --target-mhz 1000 --kvco-only).

| Corner | Hold voltage (V) | Band | Band at hold (MHz) | Kvco (MHz/V) | Kvco/N, N = 20 (MHz/V) | Against tt |
|---|---|---|---|---|---|---|
| tt | 0.8043 | 7 | 966.0 | 1999.5 | 99.98 | 0 % |
| ss | 0.7934 | 2 | 976.7 | 1986.3 | 99.31 | -0.7 % |
| ff | 0.8349 | 15 | 985.4 | 2058.7 | 102.93 | +2.9 % |

The pump's control window (both currents within 5 % of their mid-window value, pump_sweep of benches/pfdcp_bench.py with an ideal 10 uA on ib_cp) is 0.26 to 1.53 V at tt, 0.28 to 1.44 V at ss and 0.23 to 1.62 V at ff, so every hold voltage has more than 0.5 V of room on each side. Only the three sign-off corners were run; the crossings of process and temperature were not.
