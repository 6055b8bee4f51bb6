# Ring: no start at the slow end of the control window

## 1. Failure

Every band must start from a rising en within 50 ns at every vctrl of the pump's control window (ring_start, bands bench). On the drawn ring no band starts from en at the window's slow end, and from three quarters of the window the longest starts are 55.67, 75.76 and 42.18 ns at tt, ss and ff (doc/datasheet.md section 6.2.2).

Every figure below comes from development decks under build/dev/start (not committed), run with plain ngspice on the extracted ring (build/pex/vco.spice of commit 19dc713) inside kit.ring_fixture, so with the bias cell, converter, prescaler and output loads on their schematics, as the bands bench builds its runs. vctrl is a DC source with the bench's 6.2 pF, and en rises at 0.2 ns. A start is timed with bands.start_time against the differential amplitude over the last 30 % of the run. The bench takes that amplitude on its first plateau instead, and the two agree within 0.1 ns where both exist (55.70 against 55.67 ns at tt, 75.86 against 75.76 ns at ss, three quarters up).

The points come from the bands bench's window (pfdcp.control_window on the pump's DC sweep with the bench's 40 mV step, development run on the bias cell and extracted pump), and they are given in the table below.

| Point | tt (V) | ss (V) | ff (V) |
|---|---|---|---|
| Fast end | 0.320 | 0.360 | 0.280 |
| Hold voltage | 0.8144 | 0.7998 | 0.8490 |
| Three quarters up | 1.160 | 1.110 | 1.240 |
| Slow end | 1.440 | 1.360 | 1.560 |

## 2. Cause

### 2.1 Replica and tails after en

While en is low, vbn is held at vss and every ring node sits at vdd. At en's rise the park devices give a differential step of 2.2 mV (tt, band 15, slow end), which has decayed to 0.28 mV at 20 ns and 0.09 mV at 30 ns, before the tails conduct. At start-up the replica output rep is at vdd, so xa1 is off and the whole amplifier current must flow through xa2, whose gate is at vctrl. The table below gives vbn after en (band 15, the unchanged ring).

| Time after en (ns) | tt, 3/4 (V) | ss, 3/4 (V) | tt, slow end (V) | ss, slow end (V) |
|---|---|---|---|---|
| 4 | 0.378 | 0.319 | 0.055 | 0.069 |
| 8 | 0.642 | 0.588 | 0.125 | 0.161 |
| 20 | 0.746 | 0.722 | 0.323 | 0.400 |
| Settled | 0.746 | 0.718 | 0.6065 | 0.5842 |
| Within 2 % of settled from (ns) | 14.0 | 17.9 | 73.1 | 58.4 |

Three quarters up vbn rises at 80 to 95 mV/ns. At the slow end it rises at 16 mV/ns at tt and 20 mV/ns at ss, because xa2's gate is only 0.36 V (tt) below vdd there, beyond the 1.2 V up to which the amplifier was sized to stay in saturation (circuits/vco.spice). The tail nodes sit at 1.4 to 1.55 V, with the tails still off, until about 30 ns at tt and 25 ns at ss, and the ring's common mode falls 50 mV below vdd only at 52 ns (tt) and 38.5 ns (ss), against 9.5 and 10.6 ns three quarters up. vbn then overshoots to 0.664 V at 60 ns (tt) and 0.656 V at 45 ns (ss).

### 2.2 Loop gain at the operating point

The ring's small-signal loop gain was taken in AC runs on a copy of the extracted netlist in which stage 1's input gates (on out_p and out_n) are driven from sources at the closed ring's operating point (.op with en high), with dummy devices of the same size left on out_p and out_n as their gate load. H is the differential output over the differential drive. H is negative at low frequency, and the ring grows from a small state only where |H| exceeds 1 at 180 degrees of added lag.

The DC gain of a stage at the slow end is 3.85 at tt, 3.38 at ss and 3.94 at ff, above the 2 that three single-pole stages need. The extra poles of the loaded stage set the result instead. The table gives |H| at 180 degrees of added lag and the frequency there, for bands 0 and 15.

| Corner | vctrl (V) | Band 0, abs(H) | Band 0 (MHz) | Band 15, abs(H) | Band 15 (MHz) |
|---|---|---|---|---|---|
| tt | 1.16 | 5.63 | 589.8 | 11.79 | 138.2 |
| tt | 1.32 | 2.75 | 302.5 | 10.17 | 59.0 |
| tt | 1.40 | 1.13 | 199.8 | 7.79 | 32.4 |
| tt | 1.44 | 0.57 | 158.7 | 6.42 | 22.4 |
| ss | 1.11 | 4.40 | 447.4 | 8.60 | 97.9 |
| ss | 1.28 | 1.87 | 219.1 | 6.11 | 40.8 |
| ss | 1.32 | 1.20 | 182.2 | 5.21 | 30.9 |
| ss | 1.36 | 0.72 | 144.7 | 4.35 | 22.4 |
| ff | 1.24 | 6.55 | 759.9 | 14.02 | 195.3 |
| ff | 1.48 | 1.15 | 240.2 | 9.86 | 40.8 |
| ff | 1.52 | 0.54 | 182.2 | 8.50 | 26.3 |
| ff | 1.56 | 0.20 | 132.0 | 6.61 | 16.2 |

Where the oscillation stays small, the AC runs agree with the transients (22.4 against 23.0 MHz in band 15 and 38.9 against 39.3 MHz in band 8, tt, slow end). Band 0's loop falls below unity at about 1.41 V at tt, 1.34 V at ss and 1.49 V at ff, inside the window. Band 8 at the slow end gives 2.13 at 38.9 MHz (tt) and 1.48 at 42.7 MHz (ss). The slow bands keep a gain above unity, but at 16 to 22 MHz. As vctrl rises, the frequency of the loop's 180 degrees falls in every band, and with it the gain there, which in the fast bands drops under one.

### 2.3 No full-swing cycle at the slow end

Two runs looked for a large-signal cycle at the slow end. In the first, the ring ran from en at three quarters up and vctrl was stepped to the slow end at 60 ns (80 ns for band 15 at ss). In the second, an NMOS of 1/0.15 um held n1n toward vss from 0.3 ns until 60 ns, after vbn had settled, so that band 0 was left with 0.39 V of differential output at tt (0.29 V at ss). Both gave the results of the table.

| Band | Step from 3/4, tt | Step from 3/4, ss | Released kick, tt | Released kick, ss |
|---|---|---|---|---|
| 0 | 658.5 MHz and 284 mV before, 4 mV from 10 to 40 ns after, then at rest | 500.3 MHz and 277 mV before, 6 mV from 10 to 40 ns after, then at rest | one transition, at rest within 25 ns | at rest |
| 8 | 257.8 MHz before, then 39.2 MHz at 110 mV | | | |
| 15 | 150.8 MHz before, then 23.0 MHz at 203 mV | 109.1 MHz before, then 23.2 MHz at 199 mV | 23 MHz, start of 278.29 ns | 23 MHz, start of 285.04 ns |

Band 0's swing shrinks smoothly toward the top of the window, with no sign of a second, larger cycle. The table gives band 0 at tt started from en, and at 1.40 and 1.42 V also after a step from three quarters up at 60 ns, which ended at the same state.

| vctrl (V) | Start from en (ns) | Amplitude (mV) | Frequency (MHz) |
|---|---|---|---|
| 1.32 | 37.99 | 157 | 323.9 |
| 1.36 | 49.13 | 113 | 258.3 |
| 1.40 | none, under the bench's 100 mV | 47 (44 after the step) | 200.8 (205.4 after the step) |
| 1.42 | none | 1.4 (at rest after the step) | 163.9 |

No full-swing cycle exists at the slow end on the drawn ring, so no start from en can reach one. The fast bands come to rest, and the slow bands settle into a slow oscillation of about 200 mV that grows out of the small-signal loop. Band 15 at 23 MHz needs about 200 ns for the five cycles that a start counts. The bench's own measure_run on band 15's slow run (three quarters up, then the slow end, with the bench's stop and start rules) returned SLOW on both plateaus at tt and ss, with starts of 55.66 and 75.84 ns. The lowest frequencies that the bench prints (160.3, 170.9 and 205.0 MHz) are therefore not band 15 at the slow end. The bench run that gave them was not kept, so their plateau was not identified.

## 3. Attempts

### 3.1 Kick on one node

The kick suggested for this failure was tried with an ideal gate pulse, before any pulse circuit was drawn. An NMOS of 1/0.15 um from n1n to vss, outside the ring cell, was driven high from 0.3 ns to a release time by a PWL source. While the tails are still off, the held node also pulls n1p down through the input pair and the shared tail node (0.94 V on n1p against 0.75 V on n1n at a release of 20 ns at the slow end, tt), and stages 2 and 3 cannot pass the state on, so a release before vbn has settled leaves under 1 mV between ring_p and ring_n. The table gives band 15's start three quarters up against the release time.

| Release (ns) | tt start (ns) | ss start (ns) |
|---|---|---|
| none | 55.70 | 75.86 |
| 6 | 44.44 | 52.82 |
| 9 | 45.29 | 52.72 |
| 12 | 44.98 | 56.31 |
| 15 | 49.77 | 62.26 |

The best release took 23 ns off the start at ss, but band 15 there runs at 109.0 MHz, and the starts after releases at 6 and 9 ns came 46.8 and 43.7 ns (5.1 and 4.8 periods) after the release. A start within 50 ns would need the release by about 5 ns, when vbn is near 0.4 V of its settled 0.718 V. A faster vbn was then added to the kick. A 200 fF capacitor from en to vbn, added to a copy of the extracted ring as in doc/notes/vco-start-kick.md, lifted vbn to 0.50 V within 1 ns of en at ss, three quarters up. The table gives band 15's start there (the ideal kick alone, released at 4 ns, gave 52.24 ns).

| Capacitor from en to vbn | Release (ns) | ss start (ns) |
|---|---|---|
| 200 fF | none | 71.61 |
| 200 fF | 4 | 50.06 |
| 200 fF | 6 | 50.15 |
| 400 fF | 4 | 50.19 |

The start stays just over 50 ns at releases of 4 and 6 ns, because five full-swing cycles at 109.0 MHz take about 46 ns once the ring is at full swing. At the slow end the kick cannot help (section 2.3). Releases at 20 ns left bands 0 and 15 as without a kick.

### 3.2 Starts with and without the kick

The table gives the start of bands 0, 8 and 15 at the four points. Each cell holds the unchanged ring first and the ideal kick released at 9 ns second. "None" marks a ring that came to rest, and "over 300" a run of 300 ns that ended before the fifth cycle, with the oscillation that it settled into in parentheses.

| Point | Band | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|---|
| Fast end | 0 | 11.95, 10.68 | 12.88, 11.18 | 11.40, 10.11 |
| Fast end | 8 | 18.41, 13.32 | 22.55, 14.77 | 16.78, 11.91 |
| Fast end | 15 | 22.14, 14.74 | 28.97, 17.98 | 18.91, 13.31 |
| Hold voltage | 0 | 10.63, 12.09 | 11.87, 12.60 | 9.35, 11.03 |
| Hold voltage | 8 | 16.80, 17.08 | 23.51, 19.17 | 13.16, 14.24 |
| Hold voltage | 15 | 23.39, 21.82 | 34.22, 26.46 | 17.61, 15.90 |
| Three quarters up | 0 | 18.19, 16.82 | 22.15, 20.24 | 15.60, 14.80 |
| Three quarters up | 8 | 37.03, 30.33 | 49.40, 34.85 | 28.80, 24.17 |
| Three quarters up | 15 | 55.70, 45.28 | 75.86, 52.72 | 42.13, 39.77 |
| Slow end | 0 | none, none | none, none | none, none |
| Slow end | 8 | 280.66, 226.48 (39 MHz, 110 mV) | over 300, over 300 (43 MHz, 91 mV) | over 300, over 300 (28 MHz, 102 mV) |
| Slow end | 15 | 367.09 in a 400 ns run, over 300 (23 MHz, 203 mV) | 355.25 in a 400 ns run, over 300 (23 MHz, 199 mV) | over 300, over 300 (157 mV) |

Band 8's slow-end oscillation at ss stays under the bench's 100 mV start threshold, so the bench would count no start there either. With the kick every start at the fast end, at the hold voltage and three quarters up is within 50 ns at tt and ff, and at ss band 15 three quarters up stays at 52.72 ns. The fast bands at the hold voltage start before the release, so the kick delays them by up to 1.68 ns (band 0 at ff).

## 4. Status

No start circuit is built, and circuits/vco.spice is unchanged. At the slow end the ring has no full-swing cycle to start into in any band at any corner, so no kick timed from en can meet ring_start, and even three quarters up the ideal kick leaves band 15 at ss 2.7 ns over the limit, and 0.06 ns over it with a capacitor from en onto vbn as well. Since the circuit was not changed, neither `signoff run --release signoff/vco.toml` nor `signoff sim signoff/whexa.toml bands --corner ss` was run for this note, and the crossings ss_cold and ff_hot were not run.

ring_start can be met only by a ring that oscillates at full swing over the whole window. Band 0 must keep a full swing to the window's top (today its swing falls under the bench's 100 mV above about 1.37 V at tt, and its small-signal loop gain under one above about 1.41 V at tt and 1.34 V at ss), and band 15 must run well above 100 MHz there (five cycles in 50 ns), with a replica that sets vbn within a few nanoseconds at that vctrl. That means a change to the loads or to the window itself (a clamp that tracks the hold voltage, doc/notes/vco-start-window-clamp.md), which moves the running ring's frequency near the top of the window.
