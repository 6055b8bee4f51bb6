# Detector enable for power-down

## 1. Failure

With bias_en, en, pump_en and hold low and ref_clk running, the detector drew 29.1, 16.9 and 60.7 uA at tt, ss and ff (standby bench, extracted detector), most of the power_down limit of 10 uA.

## 2. Cause

The detector had no enable. In power-down div_rst holds fb_clk low while ref_clk runs, so the first reference edge fires the up channel and no fb edge resets it. Its modified inverter then holds x high against the voltage divider, which conducts for as long as the chip is powered down. The dn channel's q_b is left floating with fb low, and at ff and -40 C it settles near 1.14 V (note on the detector and divider in power-down).

## 3. Fix

The detector has an input en, driven by the top's en, and a small inverter (0.84/0.42 um) makes en_b from it. The first gate of each input buffer is now a NOR of the input and en_b, so the stage's clock is held high while en is low. An NMOS of 0.42/0.15 um from node A to vss, gated by en_b, holds node A low, since the precharge device is off with its clock high. q_b is then held high by xpb, x is low, the reset is low and both pump switches are held off, whatever ref and fb do. With en high the NOR is an inverter with an extra series PMOS, and the rising edge of the input still passes one NMOS.

The series PMOS of the NOR were kept at the inverter's width (2.10 um, m = 2). A development deck drove the buffer's schematic devices with 20 and 300 ps ramps (20 to 80 %) into the stage's clock devices and 2 fF, and took each delay between vdd/2 crossings. Doubling both PMOS, which restores the pull-up of the inverter, added drain capacitance on ab and made the rising edge follow the input slew more, while at the inverter's width it stayed within 1.3 ps of the inverter at tt. Only the falling edge, which precharges node A, became slower. The table gives the delays in ps as rising and falling edge at each ramp.

| Corner | Ramp (ps) | Inverter | NOR, 2.10 um m = 2 | NOR, 4.20 um m = 2 |
|---|---|---|---|---|
| tt | 20 | 57.6, 51.6 | 58.9, 65.3 | 63.1, 58.6 |
| tt | 300 | 88.3, 86.9 | 89.3, 106.6 | 102.4, 86.6 |
| ss | 20 | 68.6, 68.9 | 70.4, 87.2 | 76.6, 79.0 |
| ss | 300 | 118.3, 100.9 | 119.9, 124.8 | 136.4, 102.4 |
| ff | 20 | 53.7, 39.6 | 54.7, 49.8 | 57.7, 43.8 |
| ff | 300 | 65.7, 74.3 | 65.4, 90.3 | 76.3, 71.2 |

The drawn cell (layout/pfd.py) gains an inverter slot at its left end, a slot for the NOR's second pair beside each input buffer and a slot for each node A device. en_b runs on a fifth channel track across the whole cell, which raises the cell from 56.3 x 10.9 to 65.7 x 11.3 um (741 um2) and its extracted wiring from 98.5 to 124.4 fF. The track lies beside both q_b nets, which now carry 10.9 and 11.6 fF against 8.7 and 9.4 fF before, 3.2 and 3.5 fF of it to en_b.

The table gives the figures of the pfdcp bench before and after, on the extracted detector and pump, from development runs of `signoff sim signoff/whexa.toml pfdcp -j 1 --samples 0 --corner CORNER` on commit a9fdcec and on branch issue13-pfden. The runs before gave the figures of the sign-off run of commit 0c778ef. The slope is the change of static error between ref edges of 180 and 12 ps (20 to 80 %) over the change of edge time. `signoff run --release` of a copy of signoff/pfdcp.toml whose port list of pfd holds en gave the same gain figures and ended SIGNOFF PASS.

| Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| Gain departure from its mean (%) | at most 25 | 18.49 | 16.34 | 14.28 | 12.47 | 21.01 | 19.07 |
| Static error, worst (ps) | at most 150 | 32.48 | 33.43 | 35.42 | 35.64 | 34.47 | 33.24 |
| Static error slope on ref's edge time (ps/ps) | | 0.22 | 0.24 | 0.29 | 0.31 | 0.13 | 0.15 |
| Wrong-sign cases | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Overlap at zero error (ps) | | 305.0 | 316.5 | 465.5 | 479.5 | 214.0 | 223.0 |
| Buffer threshold less one-shot peak (mV) | at least 0 | -983.1 | -968.5 | -931.8 | -923.1 | -994.8 | -980.6 |

The standby bench gave the detector's share below (development runs of `signoff sim signoff/whexa.toml standby --corner CORNER` on branch issue13-pfden, extracted detector and pump, other blocks on their schematics). It is leakage, and its sign is that of the current into the detector's supply pin.

| Corner | Before (uA) | After (uA) |
|---|---|---|
| tt | 29.081 | -0.0034 |
| ss | 16.934 | 0.0153 |
| ff | 60.679 | -0.0076 |

A development deck on the extracted detector alone (ref and fb through 50 Ohm with 60 ps edges, 10 fF on each output) raised en at several points of the reference cycle, with one input 1 ns ahead of the other. An edge that arrived at least 0.5 ns after en (1 ns at ss) gave a normal pulse in the first cycle, with the widths of every later cycle. An edge that arrived earlier, or before en, was not seen at all, with no runt, and the detector then paired the following edges one cycle apart, as after any missed edge. In the chip en rises on the reference edge that leaves BIAS, with ref_clk high and fb_clk held low, so the up channel arms when ref_clk falls 10 ns later, and the pump stays off until TRACK.

The steps of `make dead-zone` (benches/deadzone.py at tt, ss and ff on the extracted detector and pump, development run on branch issue13-pfden, without the plot) gave the narrowest pulses at node x that move charge in the table below, against the run of commit 263f070 before the enable.

| Channel | tt before, after (ps) | ss before, after (ps) | ff before, after (ps) |
|---|---|---|---|
| up (pump's sink) | 176, 176 | 206, 207 | 151, 151 |
| dn (pump's source) | 126, 127 | 156, 157 | 101, 101 |
