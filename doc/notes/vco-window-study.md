# Ring: a control window in which every band runs

## 1. Problem

The drawn ring stops inside the pump's control window. Band 0's small-signal loop gain falls under one above about 1.41, 1.34 and 1.49 V at tt, ss and ff, while the pump's window reaches 1.47, 1.38 and 1.56 V, and from three quarters up that window the slowest band starts in 50.8, 68.8 and 38.7 ns (bands bench, sign-off run of commit 6de7ee9). At ff, 105 C and 1.71 V band 4 does not start at 1.36 V, and at tt with the passives high band 0 does not run at 0.28 V (make crossings on commit 7af0621). A ring stopped at the fast end gives no fb edges, so the detector keeps driving it faster and it stays stopped.

Three ways to keep vctrl where every band runs were compared:

- a clamp on vctrl whose levels track the hold voltage,
- a change to the ring that keeps its loop gain over the pump's whole window,
- a window comparator whose outputs whexa_ctrl acts on, by a return to HOLD and a band step.

Every figure in this note comes from development runs (build/dev/study, not committed) on the bias cell, the extracted pump and the extracted ring, with the clamp on its schematic.

## 2. Levels that track the hold voltage

The hold voltage is 5/8 vdd less the Vgs of an lvt PMOS in its own well at about 3 uA, so it follows the ring loads' threshold. The clamp places a copy of that device, at the same current density, as a follower on vctrl, and compares the follower's source with taps of a resistor string at 0.72 vdd and vdd/2. Each window edge therefore lies a fixed share of vdd from the hold voltage, whatever the threshold does.

The table gives the pump's window and the clamped window from DC sweeps in 10 mV steps, each the span over which the source and sink currents stay within 5 % of their values at the window's middle (pfdcp.control_window). The clamp's own current was swept with vctrl forced, and its levels are where it carries 25 uA, about the pump current.

| Corner | Hold voltage (V) | Pump's window (V) | Clamped window (V) | Clamp at 25 uA (V) | Below hold (V) | Above hold (V) |
|---|---|---|---|---|---|---|
| tt | 0.8144 | 0.300 to 1.470 | 0.580 to 0.990 | 0.560 and 1.005 | 0.234 | 0.176 |
| ss | 0.7998 | 0.350 to 1.380 | 0.580 to 0.970 | 0.550 and 0.990 | 0.220 | 0.170 |
| ff | 0.8490 | 0.270 to 1.560 | 0.590 to 1.020 | 0.575 and 1.035 | 0.259 | 0.171 |
| ss, -40 C | 0.5428 | 0.250 to 1.400 | 0.310 to 0.700 | 0.255 and 0.720 | 0.233 | 0.157 |
| ff, 105 C, 1.71 V | 0.9661 | 0.360 to 1.360 | 0.780 to 1.160 | 0.755 and 1.180 | 0.186 | 0.194 |
| tt, passives high | 0.8266 | 0.280 to 1.500 | 0.590 to 1.000 | 0.575 and 1.010 | 0.237 | 0.173 |
| tt, passives low | 0.7977 | 0.330 to 1.440 | 0.570 to 0.980 | 0.555 and 0.990 | 0.228 | 0.182 |

The clamped window lies inside the pump's at every corner and crossing. Over these seven cases the hold voltage moves by 0.42 V and the window's offsets from it by under 0.08 V. The clamp leaks under 3 pA at the hold voltage +-0.1 V and draws 15 to 24 uA from vdd while en is high.

## 3. Options

### 3.1 Clamp

The table gives starts from en (kit.ring_fixture, vctrl a DC source, start counted as in the bands bench) at the clamped window's points at tt, ss, ff and the four crossings. Band 15 is the slowest to start and band 0 the band that stopped at the ends of the pump's window. The fast end is taken at the clamp's 25 uA level, the lowest vctrl that the clamp allows.

| Case | Band | vctrl (V) | Start (ns) |
|---|---|---|---|
| tt, slow end | 15 | 0.990 | 31.24 |
| tt, three quarters up | 15 | 0.887 | 24.07 |
| ss, slow end | 15 | 0.970 | 46.42 |
| ss, three quarters up | 15 | 0.873 | 35.44 |
| ss, slow end | 0 | 0.970 | 15.11 |
| ff, slow end | 15 | 1.020 | 20.38 |
| ff, three quarters up | 15 | 0.912 | 17.70 |
| ff, fast end | 0 | 0.590 | 9.48 |
| ff, slow end | 0 | 1.020 | 9.47 |
| ss, -40 C, slow end | 15 | 0.700 | 33.76 |
| ss, -40 C, three quarters up | 15 | 0.603 | 29.56 |
| ss, -40 C, fast end | 0 | 0.270 | 13.60 |
| ss, -40 C, slow end | 0 | 0.700 | 13.73 |
| ff, 105 C, 1.71 V, slow end | 15 | 1.160 | 33.50 |
| ff, 105 C, 1.71 V, three quarters up | 15 | 1.065 | 26.41 |
| ff, 105 C, 1.71 V, fast end | 0 | 0.755 | 8.20 |
| ff, 105 C, 1.71 V, slow end | 0 | 1.160 | 12.28 |
| tt, passives high, slow end | 15 | 1.000 | 35.97 |
| tt, passives high, three quarters up | 15 | 0.897 | 27.57 |
| tt, passives high, fast end | 0 | 0.575 | 11.63 |
| tt, passives high, slow end | 0 | 1.000 | 12.38 |
| tt, passives low, slow end | 15 | 0.980 | 24.25 |
| tt, passives low, three quarters up | 15 | 0.877 | 20.91 |
| tt, passives low, fast end | 0 | 0.555 | 8.87 |
| tt, passives low, slow end | 0 | 0.980 | 10.82 |

The clamp was also run on the loop filter with the pump held on, sourcing from 0.5 to 12 us and sinking from 16 to 30 us, starting from the hold voltage. The table gives vctrl's furthest excursion and where it settled.

| Case | Level at 25 uA, top (V) | Highest (V) | Settled, top (V) | Lowest (V) | Settled, bottom (V) |
|---|---|---|---|---|---|
| tt | 1.005 | 1.016 | 1.002 | 0.545 | 0.568 |
| ss | 0.990 | 0.997 | 0.984 | not reached by 30 us | |
| ff | 1.035 | 1.048 | 1.033 | 0.556 | 0.579 |
| ss, -40 C | 0.720 | 0.732 | 0.713 | not reached by 30 us | |
| ff, 105 C, 1.71 V | 1.185 | 1.191 | 1.180 | 0.741 | 0.759 |
| tt, passives high | 1.015 | 1.024 | 1.010 | not reached by 30 us | |
| tt, passives low | 0.995 | 1.007 | 0.993 | 0.532 | 0.554 |

vctrl settles without ringing, with under 1.2 mV of movement over the last 2 us of each plateau that it reached. The first amplifiers (lvt pair of 4/0.5 um, 2 pF on each gate) let vctrl pass the top level by 80 mV at ss and -40 C before the pull-down conducted, because the amplifier slewed the gate at about 0.14 V/us toward a threshold near 0.8 V. A pair of 1/1 um and 0.5 pF brought that to 12 mV and moved no window edge on the 10 mV grid.

With the pump fully on, vctrl settles up to 21 mV beyond the window that the 5 % rule gives and passes it by up to 39 mV for about 1 us. The ring starts of the bands bench are taken at the window's edges as the rule gives them.

### 3.2 Ring that runs over the pump's whole window

Band 0 would need a loop gain over one up to 1.47, 1.38 and 1.56 V at tt, ss and ff, where it is 0.57 at 1.44 V (tt), 0.72 at 1.36 V (ss) and 0.20 at 1.56 V (ff) today (AC runs of "Ring: no start at the slow end of the control window", section 2.2), and band 15 would need about 100 MHz or more at the window's top to give five cycles in 50 ns, where it settles at 23 MHz. Near the top the loads have under 0.1 V of overdrive left, so any load that keeps the gain there also moves the frequency at the hold voltage, the band plan, Kvco and hold_coverage, which is met at ss with only 6.29 %. The crossings widen the window further (0.25 to 1.50 V), and the fast end at tt with the passives high would need band 0 to run at 0.28 V as well. Every change would have to be drawn again and the band plan, noise and divider margin rerun. This option was not pursued beyond these figures.

### 3.3 Window comparator

A comparator needs the same follower, string and amplifiers as the clamp, so its thresholds are those of section 2, and it adds logic in whexa_ctrl. The logic acts only after its synchroniser, and HOLD then needs up to 0.6 us to bring vctrl back, while the pump keeps moving vctrl. With the pump held on, vctrl moves 31 mV/us at tt on C1 and jumps by Icp R (0.10 V) at once, so vctrl would pass the threshold by about 0.12 V before HOLD takes it back, and ring_start would have to hold over that wider span. Each crossing would also cost a return to HOLD and a new search (cold starts of up to 14 us at ss, model bench), and a band step is wrong in manual band, where the band is fixed. The clamp keeps vctrl inside the window without leaving TRACK.

## 4. Choice

The clamp was built (circuits/vclamp.spice), because it keeps vctrl inside a window of about 0.4 V around the hold voltage at every corner and crossing, needs no change to the drawn ring or to the logic, and lets the loop go on tracking while it acts. Its window holds the lock points with room for the search's reach, which is about 0.11 to 0.14 V for the 25 % that cal_fail allows, since d ln f/dV is about 2 /V.

## 5. Result

The bands bench at ss with the clamp gave a window of 0.580 to 0.970 V, ring_start 46.32 ns (band 15 at the slow end) and no stopped point (development run of `signoff sim` on commit a77fef0 with the 10 mV sweep). From its tuning curves the lock points of N = 16 to 24 in both bands of the search's last comparison lie between 0.724 and 0.867 V, 0.144 V above the window's bottom and 0.103 V below its top at the least. The window reaches 0.220 V below and 0.170 V above the hold voltage there, beyond the search's reach of 0.11 to 0.14 V. The hold bench at tt gave a hold error of 0 mV and 2.798 mW, and the standby bench at tt 0.0154 uA in all, 0.0004 uA of it in the clamp (development runs of `signoff sim` on commit ace7cdf). divider_limits at tt counted every pair with no error at the clamped window's fast end (0.580 V, band 0 at 2431.0 MHz) and gave a margin of 18.44 % (development run of `signoff sim` on commit ace7cdf).

The bands bench at tt stopped at its 60 minute guard after 13 of 16 bands, on a machine shared with other runs, and the run at ff was stopped by hand to free the cores, so ring_start at tt and ff rests on the development decks of section 3.1.
