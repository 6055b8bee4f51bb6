# Pump layout: detector gain error on the extracted pump

## 1. Failure

The pfdcp bench at tt on the extracted pump misses the detector_gain limit of 25 %. With the committed detector (its outputs loaded by their 5 fF wire estimates), the bias, filter and counters on the schematic, the run `signoff sim build/dev/layout_cp_frozen.toml pfdcp --corner tt` gave 33.0 % and a static error of 69.5 ps at most, where the same configuration with the pump on the schematic (`--schematic`) gave 10.9 % and 16.6 ps. The excess lies at small phase errors, and the time that both switches conduct fell from 257.5 to 218 ps. At vctrl = 0.9 V the gain was about 1.7 at 10 ps of error and 1.06 at 1 ns.

## 2. Cause

The gain_mid deck of an earlier run was repeated with ngspice on variants of the extracted pump, with one detector netlist throughout. The table gives the gain between the errors of -11.5 and +8.5 ps and the mean offset charge of the compared cycles at vctrl = 0.9 V.

| Extracted pump | Gain at 10 ps | Offset (fC) |
|---|---|---|
| first drawing, no wiring capacitance | 1.19 | -0.15 |
| first drawing, all wiring | 1.24 | -2.06 |
| signal spines over the array | 1.80 | -1.83 |
| the same, without the wiring on the four inputs | 1.48 | -0.62 |
| signal spines over the array, inputs in matched pairs | 1.87 | -0.97 |
| the same, without the wiring on pc and nc | 1.48 | -0.18 |
| the same, without the wiring on the bias nets | 1.85 | -1.03 |
| cascodes and steering switches in one row | 1.91 | -0.81 |
| the same, with 17 fF more to ground on pc and nc | 1.53 | -1.28 |
| the same, without the coupling capacitance of pc and nc | 1.79 | -0.41 |

The charge at small errors depends on the charge shared between pc, nc and the steering switches at each edge, and on the edges that the detector delivers through the input wiring. The first drawing, with 33 fF of wiring on pc and nc and long spines to the left of the array, kept the gain near the schematic's but left a large offset.

A second series used the same deck (build/dev/cpgain_diag) on the drawing with cascodes and switches in one row. The pump on its schematic gives 1.22 and -0.06 fC in this deck. Each edit of the extracted netlist below was made by hand and is not a drawing.

| Extracted pump, edited netlist | Gain at 10 ps | Offset (fC) |
|---|---|---|
| as drawn (two fingers of half width per switch) | 1.91 | -0.81 |
| switches merged to one finger at the schematic's width | 1.92 | -0.72 |
| without coupling between the up and dn input pairs | 1.92 | -0.82 |
| without coupling inside each input pair (up to up_b, dn to dn_b) | 1.72 | -0.55 |
| coupling inside each pair and from pc, nc to vctrl, dummy moved to vss | 1.74 | -0.99 |
| the same, with 17 fF more to ground on pc and nc | 1.48 | -1.61 |
| the same, switches at twice the schematic's width | 2.08 | -0.73 |
| the same, switches at half the schematic's width | 1.55 | -0.97 |

The finger width of the switches does not matter here, and neither does coupling between the up and dn pairs. The excess follows the load that the detector's outputs drive. Coupling between the two complementary inputs of a pair counts twice because they switch in opposite directions, and larger switches add gate capacitance and overlap charge at each edge. Coupling from pc and nc into vctrl and the dummy node adds a smaller share.

## 3. Fix

The layout and the circuit were changed together:

- Each steering switch is drawn as one finger at the schematic's width.
- Every detector input track has an empty track on either side, and the input risers are spaced at 1.0 um, so that no two complementary inputs run side by side.
- pc and nc, like vctrl, run between grounded tracks.
- The steering switches are halved in circuits/cp.spice (xpsw and xpsd 1.0/0.15, xnsw and xnsd 0.50/0.15) to reduce the gate load on the detector.

The extracted wiring is compared below with the drawing before this work (capacitance in fF, read from the extracted netlists).

| Net | Before, total | Before, to vctrl and dummy or to its pair | Now, total | Now, to vctrl and dummy or to its pair |
|---|---|---|---|---|
| pc | 18.5 | 5.9 | 13.0 | 2.6 |
| nc | 14.9 | 5.8 | 11.9 | 2.6 |
| up, up_b | 4.9, 5.8 | 2.0 | 3.4, 3.5 | 1.0 |
| dn, dn_b | 5.4, 4.7 | 2.1 | 3.4, 3.3 | 1.1 |

The drawing passes drc, lvs and pex in `signoff run build/dev/cpgain.toml --only drc,lvs,pex` (33 263 um2). The switch size was chosen in the deck above, on the extracted netlist of the new drawing with the switches at their former size and on two edits of it. Only the halved switches were then drawn.

| Extracted pump, new drawing | Gain at 10 ps | Offset (fC) |
|---|---|---|
| switches at their former size (2.0 and 1.0 um), as drawn | 1.82 | -0.63 |
| switches halved, netlist edited | 1.60 | -0.69 |
| switches at 0.42 of their former size, netlist edited | 1.55 | -0.71 |

The pfdcp bench was run at tt with the detector of build/dev/pfd_frozen.spice (the committed detector without its wire loads) in both runs, the pump extracted (`signoff sim build/dev/cpgain.toml pfdcp --corner tt`) and on its schematic (`--schematic`), both with the halved switches. The table gives their figures.

| Figure at tt | Extracted pump | Schematic pump |
|---|---|---|
| gain_error_pct | 18.77 | 10.30 |
| gain_error_pct at low, mid, high vctrl | 12.70, 18.77, 17.47 | 5.98, 10.30, 7.89 |
| static_error_ps | 29.95 | 15.67 |
| overlap_ps | 223 | 225.5 |
| icp_mid_ua | 21.934 | 21.946 |
| wrong_sign_cases | 0 | 0 |
| window_low_v, window_high_v | 0.30, 1.47 | 0.28, 1.48 |

With the same detector and the switches at their former size, the schematic pump gave 9.13 %, 16.0 ps and a window of 0.26 to 1.53 V. The smaller switches therefore cost about 50 mV at the top of the pump's window, where the NMOS switch has the least gate drive, and 1.2 % of gain error on the schematic.

The same bench at ss and ff on the extracted pump (`signoff sim build/dev/cpgain.toml pfdcp --corner ss` and `--corner ff`) gave the figures below, beside the schematic pump's with the same detector.

| Figure | ss, extracted | ss, schematic | ff, extracted | ff, schematic |
|---|---|---|---|---|
| gain_error_pct | 15.03 | 9.67 | 26.59 | 11.52 |
| gain_error_pct at low, mid, high vctrl | 11.53, 15.03, 13.07 | 7.26, 7.38, 9.67 | 15.86, 23.35, 26.59 | 11.52, 11.45, 9.76 |
| static_error_ps | 32.34 | 21.21 | 35.22 | 10.54 |
| overlap_ps | 350.5 | 329 | 140 | 155 |
| icp_mid_ua | 17.655 | 17.667 | 27.49 | 27.505 |
| wrong_sign_cases | 0 | 0 | 0 | 0 |
| window_low_v, window_high_v | 0.35, 1.38 | 0.32, 1.39 | 0.27, 1.57 | 0.26, 1.57 |

The detector_gain row is met at tt and ss and missed at ff (26.59 % against 25 %), where the overlap of the two switches is shortest (140 ps against 155 ps on the schematic) and the extracted pump's excess is largest at the top of the window. The ff miss is not fixed. The quick deck showed that a further cut of the switches buys little (1.55 at 0.42 of the first width), so the next candidates are local inverters in the pump that drive the switch gates, so that the detector sees one small gate per input, or a longer overlap from the detector at ff.
