# Ring: a larger start state from en

## 1. Failure

Every band must start from a rising en within 50 ns at every vctrl of the pump's control window. With the bank of doc/notes/vco-band-plan.md the longest starts are 57.81, 71.25 and 39.58 ns at tt, ss and ff with 20 fF on each ring node, each in the run that starts at three quarters of the window (doc/notes/vco-start-window-clamp.md). At the ss_cold crossing the ring does not start there at all. The development run of `WHEXA_CORNER=ss_cold python3 benches/bands.py` on a scratch copy of commit a70c545 (schematic, 20 fF on each ring node and 10 fF on vbn) reported every band's slow run as stopped from en, and its longest start among the other runs was 28.42 ns (band 15 at the hold voltage of 0.543 V).

## 2. Cause

While en is low, vbn is held at vss and every ring node sits at vdd. The p-side pull-ups were meant to give a differential step as the common mode falls, but the step is lost before the tails conduct. In a development deck of band 15 at tt and 1.160 V (bias, ring, converter and prescaler on their schematics, 20 fF on each ring node and 10 fF on vbn), the differential output was 0.9 mV just after en and under 0.1 mV from 5 ns on. vbn reached 0.45 V at 4 ns and 0.60 V at 6 ns, and the ring's common mode left vdd only after 7 ns. The ring then grew from almost nothing and reached full swing near 25 ns.

A start from a large state still takes five full-swing cycles (START_CYCLES). Band 15 runs at 137.9 MHz at tt at 1.160 V and at 99.8 MHz at ss at 1.110 V, so those cycles alone take about 36 and 50 ns. At ss no kick can bring band 15 under 50 ns at three quarters of the window.

## 3. Attempts

Each attempt was a scratch copy of circuits/vco.spice with the same lumped loads. The first table gives development decks of band 15 at three quarters of the window (1.160 V at tt, 1.110 V at ss, 1.240 V at ff), with vctrl held for the whole run and the start timed as the bands bench times it.

| Change | Start at tt (ns) | Start at ss (ns) | Start at ff (ns) |
|---|---|---|---|
| none | 55.13 | 76.30 | |
| n-side outputs pulled to vss by 0.42/0.15 um NMOS on en_b | 45.64 | | |
| p-side park released through 38 kOhm and 128 fF from en | 56.08 | | |
| the same, 76 kOhm | 48.87 | 68.57 | |
| the same, 114 kOhm | 51.18 | 70.56 | |
| 200 fF MIM from en to vbn | 52.51 | | |
| 200 fF from en to vbn and the park through 76 kOhm and 128 fF | 47.47 | 56.09 | 28.55 |
| the same, 38 kOhm | | 64.68 | |
| the same, 19 kOhm | | 61.09 | |

The n-side pull-downs were not built. While en is low each one fights a stage's diode-connected loads, so it draws current in power-down, where the whole synthesiser must stay under 10 uA. Their current was not simulated. The delayed park holds the p side at vdd until the tails have pulled the n side down. The capacitor from en lifts vbn to 0.52 V within 0.3 ns of en at tt, where the amplifier alone takes about 4 ns. The starts move by about a ring period between neighbouring values, because the start is timed at a whole cycle.

The combined change (200 fF from en to vbn, the park gates on a node en_park behind a 76 kOhm res_high_po from en with 128 fF to vss) went through the bands bench. The figures are development runs of `signoff sim signoff/whexa.toml bands --corner C` on a scratch copy of commit a70c545 with the change, and of `WHEXA_CORNER=C python3 benches/bands.py` for the crossings, schematic with 20 fF on each ring node and 10 fF on vbn.

| Figure | tt | ss | ff | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Longest start (ns) | 47.46 | 55.96 | 28.55 | 56.59 | stopped |
| Run of the longest start | band 15, slow | band 15, slow | band 15, slow | band 8, at 0.360 V | |
| Band 0 at the hold voltage (MHz) | 1579.0 | 1128.4 | 2365.2 | | |
| Band 15 at the hold voltage (MHz) | 395.7 | 260.1 | 634.9 | | |
| Kvco/N, N = 16 to 24 (MHz/V) | 94.4 to 105.5 | 90.1 to 106.3 | 97.3 to 105.1 | 90.1 to 96.4 | |

At ss_cold the bench stopped with "band01_main after 3 runs: period drifts -4.2e-03 at 0.833 V". The park alone (76 kOhm, no capacitor on vbn) and the combined change with a 50 fF capacitor stopped on the same plateau with -4.1e-03, while the unchanged ring passed it. The cause was not found. The change is therefore not in the circuit.

The band frequencies at the hold voltage were not measured on the unchanged ring with the same loads, so the 1 % allowed for band 0 was not checked. The park devices keep their sizes and the added devices carry no current once the ring runs, but the capacitor from en adds 200 fF to vbn, which slows the replica loop and couples en's level onto the tails.

## 4. Open

The start row is not met. At ss, band 15 needs about 50 ns for its five cycles at three quarters of the window, and at ss_cold the ring stops there. Either the slow bands run faster at the top of the window, or the row is judged in cycles. The drift at ss_cold with the delayed park must be explained before that park is built.
