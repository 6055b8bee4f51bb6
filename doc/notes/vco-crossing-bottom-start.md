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

No fix was in the circuit or bench at that time, and the case stood in signoff/pending until the bench change of section 4. A bench change that waits longer on the first plateau of a run that must not stop (doubling the wait on each of three attempts before a ring is called stopped) was tried outside the released bench. With it band 6 still fails at ff_hot, as it should.

The ring is unchanged so far. Doubling the widths of the ring tails and the replica tail units (48/0.5 um and 12/0.5 um) lowers the vbn needed for a given current. In development runs at ff_hot it held band 6 at 291 mV at 0.320 V, both when stepped from 0.953 V and when enabled there, band 15 at 324 mV, and the replica output at 0.482 V. It moved the bands at the hold voltage by 1.7 % (band 6), 2.1 % (band 0) and 3.3 % (band 15, 691.0 to 713.7 MHz). It also raised the jitter estimate at ss from 13.12 to 14.16 ps (ring share 10.90 to 12.01 ps, development runs of benches/noise.py on the schematic), above the 13 ps that the ring must keep, so it is not adopted. It has not been through the bands bench at every corner or the loop bench.

## 4. On the drawn pump

The drawn pump's control window at ff_hot is 0.360 to 1.360 V, with the hold voltage at 0.966 V. In `make crossings` on the extracted detector and pump (development run on the working tree on top of commit 32035ea) the bands bench stopped with "band04_fast: ring stopped at 0.360 V (61 mV amplitude)". Band 4 was late, not collapsed. Development runs of the ring alone at 0.360 V (bias, ring, converter and prescaler on their schematics) gave the figures below.

| Band | Run | Differential amplitude at 0.360 V | Frequency at 0.360 V |
|------|-----|-----------------------------------|----------------------|
| 4    | enabled at 0.360 V, 600 ns | 0.2 mV at 8 ns, 63 mV at 28 to 30 ns, 243 mV from 36 ns on | 2759 MHz |
| 6    | enabled at 0.360 V, 600 ns | 2.7 mV at 20 ns, 162 mV at 40 ns, 222 mV from about 50 ns on | 2463 MHz |
| 6    | running at 0.966 V (293 mV), stepped to 0.360 V | 222 mV | 2463 MHz |

The bands bench now reruns a first plateau on which the ring is below 100 mV but still growing, with a doubled wait (doc/notes/vco-bench-ss-cold-sizing.md). With that change it measured every band at ff_hot: 217.8 to 3550.8 MHz, least overlap 1077 %, no converter miss, and starts from en at 0.360 V of up to 183.6 ns (band 8) against 20.2 ns at the hold voltage. The ring keeps its swing at the bottom of the drawn pump's window, but with little loop gain to spare, and the ring itself is unchanged.

## 5. Attempts at more stage gain

The section 4 bench passes the crossing by waiting for the slow start, but the unchanged ring still has little gain at the bottom of the window. The attempts below were made on the ring's schematic in a scratch copy of the repository. Unless a figure says otherwise, it comes from a development run of the bands bench at ff_hot (`WHEXA_CORNER=ff_hot python3 benches/bands.py`) as it stood before the section 4 change. That bench took its hold voltage (0.953 V) and window (0.360 to 1.360 V) from the pump's schematic and stopped on the first band below 100 mV on its first plateau. On that bench the unchanged ring stopped at band 4 (61 mV at 0.360 V), and band 2 at ss and 0.793 V ran at 969.4 MHz (20 to 40 ns after en).

### 5.1 Clamp

The first idea was a clamp that keeps the tails in saturation at the bottom of the window. It was judged by a development deck in which an ideal source held vbn, with band 6 enabled at 0.320 V. The table gives the differential amplitude over the last 20 ns of a 60 ns run.

| vbn (V) | Tail drain (V) | Amplitude (mV) |
|---|---|---|
| 0.8 | 0.757 | none |
| 0.9 | 0.577 | none |
| 1.0 | 0.398 | none |
| 1.1 | 0.295 | 196 |
| 1.2 | 0.244 | 294 |
| 1.4 | 0.189 | 368 |

The replica loop gives 1.060 V there. The ring starts only with its tails deep in triode, because the loads with 1.39 V of gate drive need more current than the tails pass. A clamp that keeps the tails in saturation lowers that current and stops the ring, so it was not built. A longer tail of the same W/L would pass about the same current in triode, so it was not built either. Switching extra tail with the band bits was also left out. Every band from 4 up is late at the bottom of the window, so the extra tail would be on at the hold point of the bands that tt (band 6) and ff (band 14) take for N = 20.

### 5.2 Attempt 2: boost tail below 0.6 V

Each stage got a boost tail beside its own, and the replica got sixteen matching units. A select inverter on vctrl connects their gate (vbx) to vbn when vctrl is below its threshold and holds vbx at vss above it. At the hold voltage the boost devices carry no current.

With 24/0.5 um boost tails (replica units 6/0.5 um), band 0 stopped at 0.360 V (0 mV). The added gate load slowed vbn's rise after en, and the ring started about 12 ns after en against 8 to 10 ns unchanged, past the start of the first plateau. The boost tails' drain capacitance also raised band 2 at ss and 0.793 V to 1004.7 MHz (3.6 %).

With 8/0.15 um boost tails (replica units 2/0.15 um) the bench ran bands 0 to 7 at 0.360 V and stopped at band 8 (38 mV, 36.5 ns after en). The starts in the bottom run (first nanosecond above 100 mV) grew from 8 ns in band 0 to 24 ns in band 7. Band 8 got no start kick and grew by a factor of 2.2 every 3 ns. Boost tails of 16/0.15 and 24/0.15 um (single-band runs) raised that to 2.7 and 3.0 and still took 35 and 34 ns to 100 mV, because the 8/0.15 um input pair and its tail node limit the stage's gain there. Band 2 at ss ran at 982.5 MHz (1.4 %). This attempt was dropped.

### 5.3 Attempt 3: boost pair below 0.6 V

Attempt 3 adds to each stage a boost pair (4/0.15 um) on its own boost tail (4/0.15 um), both half the width of the stage's pair with a tail of the pair's own length. The replica gets sixteen matching units of 1/0.15 um for each. The select is that of attempt 2. The select inverter's threshold, from a DC sweep, is 0.627, 0.647 and 0.660 V at ss, tt and ff, 0.600 V at ff_hot and 0.640 V at ss_cold, and vbx goes from 90 % to 10 % of vbn within 8 to 16 mV. An 8/0.15 um boost pair started band 8 at 6 ns, but its capacitance slowed band 2 at ss by 11.6 % (857.2 MHz). The 4/0.15 um pair started band 8 at 8 ns and slowed band 2 by 6.2 % (909.4 MHz).

The table gives the bands bench with attempt 3. The ff_hot column is the development run described above. The other columns are `signoff sim signoff/whexa.toml bands --corner X` on the extracted pump, run on commit 32035ea with attempt 3. The last column is the unchanged ring from the `.ci/run` of commit 31e5adc, as "Whexa datasheet" gives it in section 6.2. The corner runs and the model runs below were made before a 10 fF wire load was put on vbx, and the ff_hot runs with it.

| Figure | ff_hot | tt | ss | ff | Unchanged ring, tt, ss, ff |
|---|---|---|---|---|---|
| Hold voltage (V) | 0.953 | 0.814 | 0.800 | 0.848 | |
| Control window (V) | 0.360 to 1.360 | 0.32 to 1.44 | 0.36 to 1.36 | 0.28 to 1.56 | |
| Lowest frequency (MHz) | 211.0 | 195.9 | 178.6 | 275.5 | 201.5, 184.3, 284.2 |
| Highest frequency (MHz) | 3512.9 | 3130.6 | 2082.1 | 5089.7 | 3160.4, 2087.2, 5071.8 |
| Least overlap of adjacent bands (% of step) | 1251 | 1646 | 1424 | 1886 | 1407, 1252, 1580 |
| Longest start from en at the bottom of the window (ns) | 13.8 | 13.0 | 16.6 | 9.9 | |
| Longest start from en, every run (ns) | 28.6 | 44.5 | 59.0 | 32.5 | 43.4, 57.5, 31.6 |
| Kvco/N at the hold point, N = 16 to 24 (MHz/V) | 88.7 to 97.1 | 97.1 to 104.4 | 87.4 to 106.9 | 100.1 to 123.2 | 98.6 to 106.6, 94.5 to 107.3, 101.2 to 127.5 |
| Converter misses | 0 | 0 | 0 | 0 | |

The bench of section 4, with the hold voltage (0.966 V) and window taken from the extracted pump (development run on commit 3c262f2 with attempt 3), gave 211.0 to 3512.9 MHz at ff_hot, least overlap 1252 %, Kvco/N of 91.9 to 96.3 MHz/V, no converter miss and starts from en at 0.360 V of up to 13.8 ns. The unchanged ring gave 217.8 to 3550.8 MHz, 1077 % and 183.6 ns on the same bench (section 4).

The model bench at ss (`signoff sim signoff/whexa.toml model --corner ss`) was run on commit 32035ea with and without attempt 3. Its figures are given in the next table.

| Figure | Unchanged ring | Attempt 3 |
|---|---|---|
| Jitter estimate, 10 kHz to 25 MHz (ps) | 12.56 | 12.85 |
| Ring, replica, resistor, pump share (ps) | 10.48, 5.70, 3.47, 1.78 | 10.68, 5.96, 3.50, 1.79 |
| Band and vctrl for N = 20 | 2, 0.7789 V | 1, 0.8003 V |
| Band 0, 2 and 15 at the hold voltage (MHz) | 1194.1, 958.2, 375.5 | 1107.7, 898.7, 365.6 |
| vctrl for N = 24 (band 0) | 0.7974 V | 0.7587 V |
| Bandwidth over N = 16 to 24 (MHz) | 2.542 to 2.899 | 2.332 to 2.883 |
| Peaking (dB) | 0.213 | 0.211 |
| Cold start (us) | 14.06 | 14.06 |

Attempt 3 keeps every band running at the bottom of the window at ff_hot within 14 ns of en, where the unchanged ring needs up to 183.6 ns (section 4), and keeps the bands rows and the jitter row at the corners. It costs 6 to 7 % of frequency at the hold voltage in the fast bands at ss (2.6 % in band 15), from the boost pairs' capacitance, so ss reaches 1.15 and 1.2 GHz only below its hold voltage. The frequency steps where the select switches, monotonic in vctrl. In band 1 at ss (single-band runs) it ran at 1489.1 MHz at 0.615 V and 1364.6 MHz at 0.625 V, because without the boost the replica loop at ss is already out of regulation there (replica output 0.676 V at vctrl 0.625 V). The select inverter draws under 0.5 uA at the hold voltage.

Not run with attempt 3: the loop, divider and spur benches, the model bench at tt and ff, and the other crossings. At ss_cold the hold voltage (0.543 V) lies below the select threshold (0.640 V), so there the boost carries current at the lock point and adds its noise. The released circuit does not carry attempt 3. The unchanged ring already runs in every band at the bottom of the drawn pump's window (section 4), and the chip enables the ring only at the hold voltage, so the faster start at 0.360 V is not needed. Attempt 3 would add a step of about 8 % to the tuning curve inside the window, which the loop would meet as a jump in Kvco, and it has not been through the loop bench.
