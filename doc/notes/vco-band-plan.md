# Ring: band plan against the drawn ring's load

## 1. Failure

At the hold voltage the bands must cover 0.8 to 1.2 GHz at tt, ss and ff with 5 % to spare at each end, so band 0 must run at 1260 MHz or more at ss and band 15 at 760 MHz or less at ff. The first band plan (2.235 um units, a 3.75 um fixed capacitor) gave band 0 at 1195 MHz at ss on its own schematic, and its bank spans about 3.0 at the hold voltage where the spread of the hold frequency from ss to ff (2.3 to 2.4) needs about 3.9.

## 2. Cause

The drawn ring loads each of its six nodes far more than the schematic. The first extraction of the ring (layout of branch issue14-layout, first bank) gave 0.547 of the schematic's frequency in band 0 and 0.801 in band 15 at the hold voltage at tt. A development deck of the schematic with a lumped 57 fF on each ring node reproduces both within 4 % (1066.8 MHz against 1050.0 MHz in band 0, 468.3 MHz against 487.4 MHz in band 15), so the drawn ring behaves as its schematic with about 57 fF more on every node. About half of it is coupling between the two nodes of a pair and between a stage's input and output, each about 8 fF in the extracted netlist, which the swing doubles.

## 3. Change

The bank units are now 2.85 um (1.6 um switch for the unit), and the fixed capacitor is removed, so band 0 runs on the ring's own and wiring capacitance. The table gives the hold frequencies of bands 0 and 15. The runs with 20 fF are development runs of `signoff sim signoff/whexa.toml bands` on a scratch copy whose vco.spice carries 20 fF on each ring node and 10 fF on vbn, without a fixed capacitor. The runs with 57 fF carry 57 fF on each ring node and 56 fF on vbn, the extracted vbn capacitance. The ss row with 57 fF comes from a development deck of the ring, bias, converter and prescaler at a fixed vctrl, because the bands bench stopped at ss with "band00_main after 3 runs: 2 cycles at 0.792 V".

| Load on each ring node | Corner | Band 0 (MHz) | Band 15 (MHz) | Steps (%) | Kvco/N, N = 16 to 24 (MHz/V) |
|---|---|---|---|---|---|
| 20 fF | tt | 2035.7 | 422.3 | 16.5 to 6.2 | 96.9 to 108.2 |
| 20 fF | ss | 1442.1 | 275.7 | 17.8 to 6.1 | 95.4 to 110.9 |
| 20 fF | ff | 3095.5 | 683.4 | 15.1 to 5.9 | 94.9 to 106.5 |
| 57 fF | tt | 1325.4 | 375.6 | 12.4 to 5.4 | 92.3 to 102.4 |
| 57 fF | ss | 950.6 | | | |
| 57 fF | ff | 1969.1 | 598.8 | 11.0 to 5.3 | 94.9 to 105.6 |

With 20 fF the plan covers 0.8 to 1.2 GHz at every corner with at least 14.6 % to spare (band 15 at ff). With the drawn ring's 57 fF, band 0 reaches only 950.6 MHz at ss, so no sizing of the bank alone meets the coverage. Band 0 at ss reaches 1260 MHz only while the drawn ring adds at most about 28 fF to each node.

## 4. Attempts

A 1.8 um fixed capacitor held band 0 at the fast end of the window at ff to 4958 to 5122 MHz with 20 fF on each node (development decks, 1.6 to 2.0 um), so that the divider keeps its 10 % margin over the ring, with band 0 at ss at 1247 to 1304 MHz. Without it the fast end reached 5453 MHz and the bands bench gave 5494.1 MHz (highest_mhz), under 3 % below the divider's exact count at ff. The capacitor was dropped once the drawn ring's load was known, because that load keeps band 0 far below the divider's limit (3657.8 MHz at ff with 57 fF).

Widening every ring and replica device by 1.2 or 1.4 (development decks at ss with 57 fF and a 1.8 um fixed capacitor for 1.4, none for 1.2) raised band 0 at the hold voltage from 950.6 to 1087.4 and from 874.7 to 1128.6 MHz, for 0.78 and 1.56 mW more at ss. Reaching 1260 MHz this way would need about 1.75 times the ring, which breaks the 9 mW power row, so the widths are unchanged.

## 5. Drawn ring in the compact floorplan

The compact floorplan (doc/notes/layout-vco-floorplan.md) brought each ring node down to 29.6 to 30.4 fF of extracted wiring with this bank. On the extracted ring, band 0 runs at 1613.5, 1148.9 and 2298.6 MHz at the hold voltage at tt, ss and ff, and band 15 at 424.8, 277.9 and 669.2 MHz, so hold_coverage is 34.46, -4.26 and 16.35 % (development runs of `signoff sim signoff/whexa.toml bands --corner C` on commit ddf90c0, extracted ring, detector and pump). The divider keeps 18.76 % over the ring's fastest point at ff (divider_limits at ff, same commit), and the model bench at ss gives a least bandwidth of 1.773 MHz and 12.724 ps of jitter (commit ddf90c0).

## 6. Open

Hold coverage at ss is not met on the drawn ring, after the three attempts above: the bank alone with the first floorplan, the fixed capacitor and wider ring devices, and the compact floorplan with the wider bank. The hold frequency of band 0 spreads by 2.0 from ss to ff, and the ring's fastest point at ff moves with it, so band 0 cannot gain the 10 % that ss needs without taking the divider's margin at ff under 10 %. The spread must shrink first, by a control window clamped to follow the hold voltage or a faster prescaler. The row stands in signoff/pending.

Before the compact floorplan, the model bench at ss on the 57 fF copy (development run of `signoff sim signoff/whexa.toml model --corner ss`) showed the cost of a slow band 0: N = 22 to 24 lock in bands 0 and 1 at 0.57 to 0.72 V, below the hold voltage of 0.800 V, where the ring's gain is lower, so bandwidth_low was missed at 1.458 MHz (N = 24 in band 1) and cold start took 19.82 us of its 20 us. The ring start at the top of the window is covered in doc/notes/vco-start-window-clamp.md and doc/notes/vco-start-kick.md.

## 7. Narrower bank switches

In band 0 every switch is open, and each open switch's drain junction and the bottom plate's own wiring still load the ring node through the series capacitor. With 1.6 um of switch for each unit, the six banks put the junctions of 24 um of NMOS on every node. The fourth attempt halves the switches to 0.8 um a unit (0.8 to 6.4 um) and shrinks the unit to 2.72 um (2.72 x 2.72 um to 5.59 x 11.33 um), which holds band 15 at ff under 760 MHz against the higher resistance of the closed switches. The ring, replica and bias devices are unchanged, so the ring draws the same current. The drawn ring kept its floorplan, with one met2 patch that joins two pads of the narrowest switch for rule m2.2. The attempt is not built (section 7.3).

Section 6 held that band 0 could not rise by 10 % without taking the divider's margin at ff under 10 %. That does not hold, because the figure of 18.5 to 18.8 % is a lower bound only, because the rate sweep of divider_limits stops at 1.2 times the ring's fastest point, and an earlier schematic run found the prescaler counting exactly up to about 5.5 GHz at ff, a figure not repeated on the drawn ring. With the ring's fastest point at ff at 4346.8 MHz on this bank, a 5.5 GHz limit leaves 26.5 %.

### 7.1 Candidates

Every candidate was judged first on a development deck of kit.ring_fixture on the extracted ring (drawn and extracted from the candidate's vco.spice as make layout does), with vctrl held at the hold voltage of kit.hold_voltage (0.8144, 0.7998 and 0.8490 V at tt, ss and ff) and the frequency taken 24 to 44 ns after en. On the bank of commit 19dc713 the deck gave 1609.7, 1143.5 and 2293.6 MHz in band 0 and 425.3, 278.4 and 668.7 MHz in band 15 at tt, ss and ff, within 0.5 % of the bands bench. The fast-end column is the same deck with vctrl at the control window's fast end (0.32, 0.36 and 0.28 V at tt, ss and ff), where the bands bench starts every band from en. Ring scale multiplies the input pair, tails and loads, with the replica unchanged. The table gives every candidate.

| Candidate | Ring scale | Unit (um) | Switch for a unit (um) | Band 0, ss (MHz) | Band 15, ss (MHz) | Band 0, ff (MHz) | Band 15, ff (MHz) | Fast end |
|---|---|---|---|---|---|---|---|---|
| 19dc713 | 1.0 | 2.85 | 1.6 | 1143.5 | 278.4 | 2293.6 | 668.7 | not run |
| A | 1.0 | 2.85 | 0.8 | 1259.2 | 290.0 | 2506.2 | 691.6 | not run |
| A2 | 1.0 | 2.95 | 0.8 | 1250.8 | 274.1 | 2489.2 | 653.6 | bands 3, 6, 7 and 15 run at tt and ss |
| B | 1.0 | 2.85 | 0.42 | 1313.5 | 324.4 | 2605.4 | 747.6 | not run |
| C | 1.0 | 2.85 | 0.56 | 1284.0 | 303.7 | 2550.6 | 715.7 | not run |
| D | 1.15 | 2.95 | 0.6 | 1308.1 | 322.7 | 2602.8 | 757.4 | not run |
| E | 1.08 | 2.85 | 0.56 | 1272.5 | 322.7 | 2535.3 | 757.4 | not run |
| F | 1.0 | 2.85 | 0.5 | 1302.1 | 308.6 | 2585.6 | 725.9 | not run |
| G | 1.0 | 3.0 | 0.42 | 1300.4 | 318.3 | 2579.2 | 689.6 | not run |
| H | 1.0 | 2.95 | 0.46 | 1299.2 | 300.3 | 2578.4 | 696.3 | not run |
| I | 1.0 | 2.95 | 0.42 | 1304.8 | 308.8 | 2588.0 | 708.3 | band 3 stopped at tt, ss and ff |
| J | 1.0 | 2.95 | 1.6, 3.2, 1.68 and 3.36 um (bits 0 to 3) | 1280.9 | 291.7 | 2547.5 | 688.3 | bands 4 and 8 stopped at tt and ss |
| K | 1.0 | 2.85 | 0.6 | 1278.8 | 300.1 | 2541.6 | 709.9 | band 7 stopped at ss, band 3 above band 2 at tt |
| L | 1.0 | 2.85 | 0.5, nfet_01v8_lvt | 1308.5 | 305.2 | 2595.2 | 723.0 | band 7 stopped at tt and ss, band 3 at ss |
| M | 1.0 | 2.75 | 0.7 | 1274.7 | 311.4 | 2536.8 | 740.4 | bands 2, 3, 6, 7, 11 and 15 run at tt and ss, band 3 above band 2 at ss |
| N | 1.0 | 2.72 | 0.8 | 1270.9 | 312.9 | 2529.3 | 745.8 | bands 2, 3, 6, 7, 11 and 15 run at tt and ss, in order |

Halving the switches gave most of the gain, and narrower ones gave more in band 0 but stopped the ring at the fast end of the window. A closed switch in series with its capacitor damps the node most where the ring runs at several GHz, and development runs of `signoff sim signoff/whexa.toml bands` on candidate I stopped there (band02_fast at ss, band03_fast at tt and ff, ring stopped at 0 mV amplitude). Wider ring devices did not help. They lengthen the slices and add fingers, so E's ring nodes carried 32.5 to 33.5 fF of wiring against 29.6 to 30.4 fF, and E ran slower in band 0 than C with the same bank, for 0.07 mA more at ss. Low-vt switches of 0.5 um (L) also stopped the ring at the fast end. N is kept, because it is the fastest band 0 whose bands all start at the fast end and stay in order there.

### 7.2 Candidate N on the bands bench

The table gives development runs of `signoff sim signoff/whexa.toml bands --corner C` on candidate N, extracted ring and pump, before the met2 patch, which moves no node capacitance by more than 0.001 fF.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0 at the hold voltage (MHz) | 1785.5 | 1275.6 | 2534.0 |
| Band 15 at the hold voltage (MHz) | 475.3 | 312.3 | 746.5 |
| hold_coverage_pct | 40.59 | 6.30 | 6.69 |
| range_low, lowest_mhz | 175.6 | 159.2 | 224.4 |
| range_high, highest_mhz | 3006.9 | 2100.4 | 4346.8 |
| band_overlap, overlap_pct | 1014.2 | 955.3 | 1144.3 |
| Band steps (%) | 5.38 to 14.01 | 5.75 to 14.63 | 4.98 to 13.47 |
| Kvco/N, N = 16 to 24 (MHz/V) | 91.0 to 103.7 | 96.3 to 113.0 | 89.6 to 103.2 |
| Longest start from en in the hold, fast-end and three-quarter runs (ns) | 50.79 | 68.81 | 38.73 |

hold_coverage is met at every corner, with band 0 at ss and band 15 at ff the two ends that set it. ring_start is not given at any corner, as before, because no band starts from en at the slow end of the window (doc/datasheet.md section 6.2.2). The search keeps bands 1 to 4 at ss, 4 to 8 at tt and 8 to 13 at ff for N = 16 to 24.

The ring's supply current at tt at the hold voltage is 2.974 mA in band 5 (1037.8 MHz), the band nearest 1.0 GHz, against 2.975 mA in band 4 (982.2 MHz) with the bank of commit 19dc713 (the same development deck with a source in the ring's vdd). The bank draws no DC current, so the ring adds nothing to the power row. layout/node_caps.py gives 28.79 to 29.60 fF of wiring on the six ring nodes (2.80 % spread) and 123.09 fF on vbn, against 29.61 to 30.42 fF (2.74 %) and 124.50 fF with the bank of commit 19dc713. The drawn ring is 406.1 x 34.2 um.

`signoff run --release signoff/vco.toml` on the layout with the met2 patch ended SIGNOFF PASS. DRC, LVS and extraction pass, the vco bench gives range_high of 3097.1, 2171.9 and 4348.1 MHz at tt, ss and ff on the extracted ring, and the cell's area is 13 893 um2.

The spur bench was not run on this bank. The runs of the other benches are in section 7.3.

### 7.3 Not built

Candidate N was run further on the working tree with every other block as committed, in development runs of `signoff sim signoff/whexa.toml BENCH --corner C`, extracted detector, pump and ring, and then left out of the circuit.

| Bench and corner | Result |
|---|---|
| divider_limits, ff | 0 count errors, divider_margin at least 18.43 %, ring's fastest point 4346.8 MHz at the window's fast end |
| model, ss | jitter at N = 20 (band 2) 14.00 ps, of which the ring 11.90, the replica amplifier 6.19, the filter resistor 3.55 and the pump 1.84 ps; the bench then stopped in the noise estimate of the next lock point (band 4, vctrl 0.789 V), see below |
| loop, tt | stopped by hand before it ended |
| loop, ss | lock 8.13 ps from cycle 40 (27.9 ps on the bank of commit 19dc713), 499.44 ps at the first compared edge, model agreement 4.08 %, 32 cycles after cycle 40, in band 2 with Kvco/N 104.0 MHz/V |
| spur, ss | -78.34 dBc in band 1 |

The jitter at N = 20 rose from 12.62 ps on the bank of commit 19dc713 (sign-off run of commit b6a9f59) to 14.00 ps, within 7 % of the 15 ps row, and the row takes the worst of N = 16, 20 and 24, which had been N = 16 by 0.5 ps. The ring's share rose from about 10.9 to 11.9 ps, as the closed switches' resistance leads one to expect.

Both ring transients of the noise estimate at band 4 and 0.789 V stopped at 129.94 ns with "Timestep too small", each naming another node (vband3, the bias cell's enable, a converter device). The stop falls on a breakpoint of the kick source, which the unkicked run carries at zero so that both runs share their time points. The same deck ran to its end without the kick source, and with the source's breakpoints shifted by 0.7 ps it stopped at the shifted breakpoint. Series resistors on the band sources, minbreak = 1e-13 or 1e-12, itl4 = 50, reltol = 1e-4, abstol = 1e-14, gmin = 1e-13, vntol = 1e-7, trtol = 1, gear integration and a tenfold first step each stopped at the same point (development decks copied from the model bench's run, plain ngspice). With the largest step cut from 6.25 ps (a 200th of the 1.25 ns period, the bench's STEPS) to 3 ps the run ended, and the step points before the stop lay every 6.25 ps up to the breakpoint itself. So the stop comes from the time step and the kick's breakpoints together, but why that one breakpoint fails was not found.

The model bench at ss was then run again on candidate N with the noise bench's STEPS raised from 200 to 400 in the run's own clone (development run of `signoff sim signoff/whexa.toml model --corner ss` on commit 317c4e5 with that one change, not committed). Every noise run ended, and every model row was met. The jitter is 14.35 ps at N = 16 (band 4), of which the ring gives 12.40 ps, 14.00 ps at N = 20 and 12.65 ps at N = 24, so the row keeps 4.4 % of its 15 ps. bandwidth_low is 2.323 MHz (1.773 on the bank of commit 19dc713, where N = 23 and 24 locked in band 0 below the hold voltage), bandwidth_high 3.215 MHz, peaking 0.332 dB and cold start 14.7 us. The N = 20 figure equals that of the run at 200 steps a cycle within 0.001 ps.

The loop and spur rows at ss came from development runs of `signoff sim` on commit 317c4e5. The bank of commit 19dc713 stays in circuits/vco.spice, and hold_coverage stays in signoff/pending, because candidate N needs the noise bench's finer step with it, leaves the jitter row 4.4 % of margin, and was not run in a whole sign-off run, nor in the loop bench at tt and ff or the divider bench, before the session's time ran out. Built together with the finer step, it meets every row that was run on it. The ring's and the replica's noise must fall for the jitter to regain its margin.

## 8. Built

Candidate N was built with the noise estimate at 400 steps a cycle and the divider bench's wider tuning curve (doc/notes/divider-target-curve.md). In the sign-off run of commit 6de7ee9 hold_coverage was 40.59, 6.29 and 6.69 % at tt, ss and ff, every other row of the bands, model, loop, spur and divider benches was met at every corner, and the jitter at ss was 14.34 ps. hold_coverage has left signoff/pending.
