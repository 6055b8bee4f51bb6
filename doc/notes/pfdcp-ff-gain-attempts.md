# Detector gain at ff on the extracted detector and pump

## 1. Failure

With both cells drawn and extracted, the pfdcp bench missed detector_gain at ff: 27.52 % against 25 % (`signoff sim signoff/pfdcp.toml pfdcp --corner ff`, commit d173c47), where tt and ss gave 22.50 and 17.08 %. At the middle vctrl the gains at 10 ps were 1.76 and 1.64 and those at 1 ns 1.04 and 1.06, so the mean was pulled up by the small errors and the 1 ns gains lay 27 % below it.

## 2. Cause

This is the runt gain of the note on excess detector gain at small phase errors: node x of a channel is still rising when the reset arrives, so the leading channel, which has the phase error's extra time to rise, ends higher and falls later, and gains more than the error. The drawn pump loads the detector's outputs more than the schematic did, and at ff the reset loop is fastest against x's rise.

## 3. Attempts

Each attempt changed the detector's schematic and layout/pfd.py together, was drawn, and matched in `make layout` (Magic's extraction and the match of `signoff extract`). Each row is a development run of `signoff sim signoff/pfdcp.toml pfdcp` at each corner on a copy of the project with the extracted detector and pump; a blank cell was not run. Wrong sign counts the cases of the sign plan over a whole period.

| Attempt | Change from commit d173c47 | Corner | Gain error (%) | Static error (ps) | Overlap (ps) | Wrong sign |
|---|---|---|---|---|---|---|
| as drawn | | ff | 27.52 | 35.67 | 167 | 0 |
| 1 | delay inverter xpd1 and xnd1 at l = 0.25 | ff | 24.61 | 27.16 | 200 | 0 |
| 2 | the same at l = 0.35 | tt | 17.98 | 18.61 | 355 | 0 |
| | | ss | 10.69 | 25.85 | 534 | 1 |
| | | ff | 18.87 | 18.29 | 236 | 0 |
| 3 | the same at l = 0.50 | tt | 9.27 | 19.14 | 432.5 | 1 |
| | | ss | 9.26 | 27.32 | 660.5 | 1 |
| | | ff | 13.60 | 12.79 | 290 | 0 |
| 4 | xnd1 alone at l = 0.50, so only the reset's rise is later | tt | 14.14 | 20.02 | 383.5 | 0 |
| | | ss | 8.57 | 25.35 | 591 | 1 |
| | | ff | 17.27 | 14.55 | 249 | 0 |
| 5 | xnd1 alone at l = 0.80 | tt | 9.47 | 19.51 | 467 | 0 |
| | | ss | 6.27 | 32.30 | 704 | 1 |
| | | ff | 10.58 | 14.05 | 305 | 0 |
| 6 | as 4, with xnr1 and xnr2 at w = 0.84 | tt | 15.50 | 20.97 | 395 | 0 |
| | | ss | 10.76 | 32.75 | 601.5 | 1 |
| | | ff | 21.55 | 14.21 | 260 | 0 |
| 7 | as 6, with xpd1 at m = 2 | tt | 15.33 | 24.04 | 436 | 0 |
| | | ss | 13.45 | 39.10 | 654 | 1 |
| | | ff | 12.14 | 12.88 | 295 | 2 |
| 8 | phase buffer's PMOS (pfd_inv xp) at l = 0.30, which delays each pulse's end | tt | 19.32 | 22.10 | 330 | 0 |
| | | ss | 17.53 | 24.83 | 504.5 | 0 |
| | | ff | 28.54 | 32.54 | 208.5 | 1 |
| 9 | the same at l = 0.50 | tt | 20.88 | 27.33 | 385 | 0 |
| | | ss | 13.39 | 29.27 | 576 | 0 |
| | | ff | 43.07 | 27.22 | 254.5 | 0 |
| 10 | xnm at l = 0.30, which delays x's fall at each pulse's end | tt | 21.44 | 24.17 | 282.5 | 0 |
| | | ss | 15.92 | 25.49 | 447.5 | 0 |
| | | ff | 26.70 | 33.22 | 183.5 | 0 |
| 11 | xnm at l = 0.60 | tt | 24.46 | 21.21 | 312 | 0 |
| | | ss | 13.21 | 25.74 | 491.5 | 0 |
| | | ff | 25.13 | 29.26 | 201 | 0 |
| 12 | divider xnd at l = 2.0 | tt | 17.49 | 32.35 | 306 | 0 |
| | | ss | 14.04 | 35.40 | 457.5 | 0 |
| | | ff | 20.38 | 34.56 | 214.5 | 0 |
| 13 | divider xnd at l = 4.0 | ss | 13.78 | 38.48 | 480.5 | 0 |
| | | ff | 19.55 | 36.63 | 224 | 0 |
| 14 | modified inverter xpm1 and xpm2 at w = 3.0 | | | | | |

A later reset (attempts 1 to 7) removes the runt but loses the sign of the case at +19 ns at ss, where ref rises 1 ns after fb. A development deck of that sign plan at ss on the extracted cells, with the detector's inner nodes written out, timed the drawn cell as follows after the fb edge: rst rises at 444 ps, node A of the ref channel falls at 522 ps (xpa is on, since ref is low, and xna fights it), q_b of that channel rises at 635 ps, rst_0 falls at 698 ps, rst_1 rises at 776 ps, rst falls at 846 ps, and the ref edge arrives at 956 ps. The reset thus has 110 ps to spare at ss. Every transistor delay of the loop at ss is about twice that at ff, so each picosecond of overlap that the runt needs at ff costs about two at ss, and 60 ps at ff (for about 21 %) would take 120 ps there. Attempts 4 to 7 moved only the reset's rise, and the wider NOR pull-downs of attempts 6 and 7 added load to rst_0 and lengthened the rise as well.

Delaying the pulse's end instead (attempts 8 to 11) leaves the re-arm time alone but does not remove the runt, and a slower edge at the phase buffer (attempts 8 and 9) made the gain worse at ff. Attempt 14 does not fit the drawn row and failed the match in `make layout`, so it was not simulated.

## 4. Fix

Attempt 12: the voltage divider's NMOS xnd is drawn at 0.42/2.0 um in place of 0.42/1.0 um. It lets x rise faster against the divider, so that x is nearer full height when the reset arrives, and it does not touch the reset loop or the re-arm time. The cost is a higher one-shot: the peak lies 930 to 995 mV above the phase buffer's threshold, against 771 to 828 mV before, and pfd_one_shot stays open. The static error rose by about 6 to 10 ps at tt and ss, within the static_phase limit of 150 ps.
