# Ring: swing collapses at the bottom of the window at ff_hot

## 1. Failure

At the ff_hot crossing (ff, 1.71 V, 105 C, res and cap low) the bands bench stopped with "band00_fast: ring stopped at 0.320 V (11 mV amplitude)". The hold voltage there is 0.953 V and the pump's control window is 0.320 to 1.400 V. A ring stopped at the bottom of the window would be a lock-up in the closed loop, because the detector's up pulses drive the pump's sink and hold vctrl low.

## 2. Cause

Two faults met here. Band 0 was not stopped but late. Enabled with vctrl already at 0.320 V, it needs 13.85 ns after en to reach five full-swing cycles, while the bench measured its first plateau from about 10 ns and called any plateau below 100 mV a stop at once. The same band takes 8.90 ns from the hold voltage. The start at 0.320 V is the same with the replica bias before and after the change to sixteen replica units.

The slower bands show the real fault. The runs below are development runs of bias, vco, cml2cmos and the prescaler load on the schematic. Where two amplitudes are given, they come from two consecutive 25 ns plateaus after the step.

| Band | Run | Differential amplitude at 0.320 V | Frequency at 0.320 V |
|------|-----|-----------------------------------|----------------------|
| 0    | enabled at 0.320 V | 354 mV | 3662 MHz |
| 6    | enabled at 0.320 V (bands bench, 860 ns) | 61 mV, settled after 600 ns | 2577 MHz |
| 6    | running at 0.953 V (300 mV), stepped to 0.320 V | 94 mV, then 68 mV | 2572 MHz |
| 15   | running at 0.953 V (327 mV), stepped to 0.320 V | 158 mV, then 151 mV | 1615 MHz |

The converter still gave one clk_div edge per ring cycle in every row, but a ring whose loop gain barely exceeds one is left with no margin. The cause is the replica loop, which is out of regulation at the bottom of the window. The amplifier's output vbn cannot rise above its own source node, and that node sits one PMOS source-gate voltage above the replica output. In a DC operating point at 0.320 V, vbn is 1.060 V, 44 mV below the amplifier's source, the replica output is 0.616 V instead of 0.320 V (0.602 V with the former replica), and each ring tail has 0.326 V across it against a saturation voltage of 0.379 V. The stage current is capped while the loads, with 1.39 V of gate drive on their vctrl halves, keep getting stronger, so the stage gain falls toward one. Regulation is lost between 0.60 V (replica output 0.645 V) and the hold voltage.

## 3. Fix

No fix is in the released circuit or bench, and the case stands in signoff/pending. A bench change that waits longer on the first plateau of a run that must not stop (doubling the wait on each of three attempts before a ring is called stopped) was tried outside the released bench. With it band 6 still fails at ff_hot, as it should.

The ring is unchanged so far. Doubling the widths of the ring tails and the replica tail units (48/0.5 um and 12/0.5 um) lowers the vbn needed for a given current. In development runs at ff_hot it held band 6 at 291 mV at 0.320 V, both when stepped from 0.953 V and when enabled there, band 15 at 324 mV, and the replica output at 0.482 V. It moved the bands at the hold voltage by 1.7 % (band 6), 2.1 % (band 0) and 3.3 % (band 15, 691.0 to 713.7 MHz). It also raised the jitter estimate at ss from 13.12 to 14.16 ps (ring share 10.90 to 12.01 ps, development runs of benches/noise.py on the schematic), above the 13 ps that the ring must keep, so it is not adopted. It has not been through the bands bench at every corner or the loop bench.

## 4. On the drawn pump

The drawn pump's control window at ff_hot is 0.360 to 1.360 V, with the hold voltage at 0.966 V. In `make crossings` on the extracted detector and pump (development run on the working tree on top of commit 32035ea) the bands bench stopped with "band04_fast: ring stopped at 0.360 V (61 mV amplitude)". Band 4 was late, not collapsed. Development runs of the ring alone at 0.360 V (bias, ring, converter and prescaler on their schematics) gave the figures below.

| Band | Run | Differential amplitude at 0.360 V | Frequency at 0.360 V |
|------|-----|-----------------------------------|----------------------|
| 4    | enabled at 0.360 V, 600 ns | 0.2 mV at 8 ns, 63 mV at 28 to 30 ns, 243 mV from 36 ns on | 2759 MHz |
| 6    | enabled at 0.360 V, 600 ns | 2.7 mV at 20 ns, 162 mV at 40 ns, 222 mV from about 50 ns on | 2463 MHz |
| 6    | running at 0.966 V (293 mV), stepped to 0.360 V | 222 mV | 2463 MHz |

The bands bench now reruns a first plateau on which the ring is below 100 mV but still growing, with a doubled wait (doc/notes/vco-bench-ss-cold-sizing.md). With that change it measured every band at ff_hot: 217.8 to 3550.8 MHz, least overlap 1077 %, no converter miss, and starts from en at 0.360 V of up to 183.6 ns (band 8) against 20.2 ns at the hold voltage. The ring keeps its swing at the bottom of the drawn pump's window, but with little loop gain to spare, and the ring itself is unchanged.
