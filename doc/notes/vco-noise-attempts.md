# Oscillator: replica-bias noise attempts

## 1. Failure

The noise bench estimated 22.6 to 24.2 ps rms of integrated jitter (10 kHz to 25 MHz, N = 20) at ss, against the specification's 15 ps. The replica-bias amplifier's noise on the ring's tail bias (vbn) gave 19.6 to 21.2 ps of it, as "Jitter at ss: replica tail noise on vbn" records in its section 1.

## 2. Cause

At 1 MHz vbn carried 32.6 nV/rtHz at ss, and the replica's tail xrt (6/0.5 um) gave 30.0 nV/rtHz of it, nearly all flicker. The amplifier's mirror (xa3, xa4 at 2/1 um) gave 6 to 7 nV/rtHz each and the replica's loads 5 nV/rtHz each. Every volt on vbn moves the ring by about 3.1 GHz, with no averaging over the three stages.

## 3. Fix

Each attempt was a development run of `WHEXA_CORNER=ss python3 benches/noise.py` on the schematic, with its own lock point at the hold voltage (0.7934 V, band 2). These runs were made with a detector that held both pump switches on for 547 ps at zero error, so their pump share is about 0.8 ps higher than with the present 292 ps. The table below lists the sizes of each attempt. The ring's stages are unchanged in every attempt (xin 8/0.15, xtail 24/0.5, loads 6/0.35 um).

| Attempt | Replica units (m) | xrt (um) | Amplifier current | Pair xa1, xa2 (um) | Mirror xa3, xa4 (um) |
|---|---|---|---|---|---|
| As built | 1 | 6/0.5 | 2 ib_vco | 16/0.5 | 2/1 |
| 1 | 4 | 12/1, with xtail 48/1 | 2 ib_vco | 16/0.5 | 8/4 |
| 2 | 16 | 6/0.5 | 4 ib_vco | 32/0.5 | 16/4 |
| 3 | 16 | 9/1 | 4 ib_vco | 32/0.5 | 16/4 |
| 4 | 16 | 9/1 | 4 ib_vco | 32/0.5 | 16/2 |

The replica's units are the former quarter-size half cell (xrin 2/0.15, xrd and xrc 1.5/0.35 um), repeated with m. The results are given in the next table. The first row is taken from "Jitter at ss: replica tail noise on vbn", section 1. Attempt 1 moved the bands by up to 39 % ("Oscillator: matched long tails moved the bands"), so it was not run through the noise bench.

| Attempt | vbn at 1 MHz (nV/rtHz) | Ring (ps) | Replica (ps) | Resistor (ps) | Pump (ps) | Total (ps) |
|---|---|---|---|---|---|---|
| As built | 32.6 | 11.0 | 21.2 | 3.6 | 1.7 | 24.2 |
| 1 | 11.5 | not run | not run | not run | not run | not run |
| 2 | 9.07 | 10.93 | 5.82 | 3.64 | 2.27 | 13.11 |
| 3 | 7.71 | 10.51 | 4.59 | 3.81 | 2.33 | 12.31 |
| 4 | 8.45 | 10.56 | 4.96 | 3.77 | 2.32 | 12.48 |

Two amplifier variants of attempt 2 were judged by the noise on vbn alone, from a .noise run at ss with the ring held. A 64/0.5 um pair gave 8.73 nV/rtHz against 9.07, too little for its capacitance. An 8/8 um mirror gave 16.6 nV/rtHz, because the bias block's noise (ib_vco) then reached vbn through the amplifier.

Attempt 3 settled a 0.1 V step of vctrl to 2 % of vbn's final value in 7.6 ns at ss, against 3.2 ns as built, because the replica's larger gates load vbn and the 4 um mirror adds a slow pole. Attempt 4 shortens the mirror to 2 um. Its replica tail stopped the ring at the bottom of the window (section 4), so attempt 5 is the one kept. At tt (hold voltage 0.8043 V, band 7, vctrl 0.7931 V) the same bench gave 10.22 ps, with 8.22 ps from the ring, 4.96 ps from the replica, 3.02 ps from the resistor and 1.74 ps from the pump, against 20.4 ps as built.

The ring's own devices now give most of the jitter. A .noise run of the held ring at ss showed the input pair's flicker (xin, 8/0.15 um) as the largest term during a transition, ahead of the tail and the loads. A longer input pair would load the previous stage and move the bands, so it was not tried.

### 3.1 Checks of attempt 4

The checks below are development runs on the schematic. The replica loop was checked with a step of vctrl by 0.1 V and back, 30 ns after en, in the started ring (bias, vco and cml2cmos). The table gives vbn's response, averaged over one ring cycle to remove the ring's ripple.

| Corner, band, vctrl | Overshoot (%) | Settling to 2 % (ns) | As built, settling to 2 % (ns) |
|---|---|---|---|
| ss, band 2, 0.7764 V | 7.4 to 8.6 | 4.9 to 5.1 | 3.0 to 3.2 |
| tt, band 6, 0.8214 V | 5.1 to 7.0 | 4.4 to 4.6 | 1.8 to 2.5 |

Each response has one overshoot and no ringing. The oscillator bench waits 3 ns plus 15 ns per volt of step before it measures, which is 4.5 ns for this step, so its wait may need to grow with this loop.

The supply current of the same deck (bias, vco and cml2cmos, band 6, vctrl 0.8214 V, 1.009 GHz, tt) averaged over 20 to 40 ns gave 6.68 mW, against 3.81 mW as built. Nearly all of the rise is the replica, which now draws four times a stage's current.

Every band was started by a rising en after bias_en at each corner and measured from 20 to 40 ns after en, at the hold voltage, in the same started ring. Every band oscillated at every corner. The table compares attempt 4 with the ring as built. At ss all 16 bands were compared, and at tt and ff bands 0, 2, 8 and 15.

| Corner | Hold voltage (V) | Band 0 (MHz) | Band 15 (MHz) | Change over the bands compared (%) | Kvco/N, band 2 (MHz/V) | Kvco/N as built (MHz/V) |
|---|---|---|---|---|---|---|
| ss | 0.7934 | 1196.8 | 377.5 | -1.6 to -1.5 | 108.9 | 100.8 |
| tt | 0.8043 | 1830.6 | 604.5 | +0.9 to +1.2 | 153.7 | 143.2 |
| ff | 0.8349 | 2968.6 | 1013.8 | +2.3 to +2.8 | 234.4 | 220.7 |

Kvco rises by 6 to 8 %. The 1 um replica tail moves vbn by 49 mV for a 0.1 V step of vctrl at tt, where the 0.5 um tail moved it by 44 mV, which accounts for most of the rise. The loop's bandwidth and cold start were not run again with this oscillator.

Away from the hold voltage the bands move further, most at the top of the control window. The table gives the same started-ring measure at tt, again for attempt 4 and as built.

| vctrl (V) | Band 0 (MHz) | Band 0 as built (MHz) | Band 15 (MHz) | Band 15 as built (MHz) |
|---|---|---|---|---|
| 0.6 | 2486.9 | 2464.1 | 872.2 | 860.6 |
| 1.0 | 1126.3 | 1176.9 | 344.7 | 361.6 |
| 1.2 | 527.7 | 630.4 | 223.1 | under 200 |

The oscillator bench's sweep over the window was not run with this oscillator, nor were ss and ff away from the hold voltage.

## 4. Attempt 5: replica tail of the ring's own unit

The bands bench (`signoff sim signoff/whexa.toml bands`, schematic) failed at every corner with attempt 4, because band 0 stopped at the bottom of the control window (0.28 V at tt and ss, 0.24 V at ff). The 9/1 um replica tail matches a 6/0.5 um unit only near the hold voltage. At the high currents of the window's bottom the replica needs more vbn than the ring's 24/0.5 um tails do, so the ring's tails take more current than the replica, the stages' low level falls until the input pairs leave saturation, and the loop gain of the ring drops below one. The ring would then stay stopped if vctrl ever reached the bottom of the window.

Attempt 5 keeps every other change of attempt 4 and draws the replica tail as sixteen units of the ring's own 6/0.5 um device, so the replica and the ring's tails track at every current. The bands bench then met range_low, range_high and band_overlap at tt, ss and ff, with every band oscillating from the bottom of the window, and Kvco/N at the hold point for N = 16 to 24 of 97.6 to 104.8, 92.2 to 107.3 and 99.8 to 127.9 MHz/V at tt, ss and ff, as before the change. A development run of benches/noise.py at ss gave 13.1 ps in all (ring 10.9, replica-bias amplifier 6.0, filter resistor 3.6, pump 1.8 ps), with vbn's noise at 9.6 nV/rtHz at 1 MHz.
