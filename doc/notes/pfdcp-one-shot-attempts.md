# Reset one-shot held below the buffer threshold

## 1. Failure

The specification's detector holds the reset one-shot at node x below the threshold of the buffer that follows it, and shows no dead zone. The design had let the one-shot through since the dead zone found with the first cut (see the note on the PFD dead zone from a suppressed one-shot), so both pump switches conducted for about 400 ps at zero error and pfd_one_shot (threshold less peak, at least 0 mV) failed by about 920 mV.

Three attempts were made to meet pfd_one_shot and detector_gain together. All three share the present input buffers, phase buffers and a reset path whose first inverter has 0.5 um channels, and keep the modified inverter's series PMOS at 2.0/0.15 um and its q_b NMOS at 0.42/0.15 um. Only the voltage-divider NMOS (xnd, gate at vdd) changes. The figures are from the pfdcp bench, development runs on the schematic at each corner. A figure the bench could not form (net charge of one sign over every error tried) is shown as a dash.

The table gives, for each attempt and corner, the worst gain error, the worst static error, the one-shot margin, the overlap and the wrong-sign count.

| Attempt | Divider NMOS (um) | Corner | Gain error (%) | Static error (ps) | Margin (mV) | Overlap (ps) | Wrong sign |
|---|---|---|---|---|---|---|---|
| 1 | 0.42/0.50 | tt | 28.3 | 45.4 | -578 | 193 | 0 |
| 1 | 0.42/0.50 | ss | 14.5 | 47.2 | -643 | 305 | 0 |
| 1 | 0.42/0.50 | ff | 118.8 | - | -403 | 65 | 0 |
| 2 | 0.42/0.15 | tt | - | - | +205 | 0 | 10 |
| 2 | 0.42/0.15 | ss | 294.4 | - | -203 | 0 | 0 |
| 2 | 0.42/0.15 | ff | - | - | +442 | 0 | 6 |
| 3 | 0.42/0.30 | tt | 228.9 | - | -214 | 0 | 0 |
| 3 | 0.42/0.30 | ss | 65.5 | - | -408 | 177 | 0 |
| 3 | 0.42/0.30 | ff | - | - | +162 | 0 | 3 |

## 2. Cause

The divider sets both the one-shot's height and the level that x reaches when q_b stays low for a long pulse. A divider strong enough to hold the one-shot below about 0.87 V also holds a whole pulse close to or below that level, so the leading channel's buffer switches late or not at all. In attempt 2 at tt, x stayed at 0.67 V and no phase error up to 1 ns moved the pump, which also left 10 of the 14 whole-period cases with no current of the right sign. The divider's ratio and the buffer's threshold also move apart over corners. The 0.30 um divider held the one-shot 162 mV below the threshold at ff but let it 214 mV and 408 mV over at tt and ss.

Where the one-shot crosses the threshold only partly, the pump sees a runt whose width follows its height, and the leading channel gains more than the phase error. Attempt 1 crossed by 400 to 640 mV and still missed detector_gain at tt (28 %) and ff (119 %). Only a divider weak enough that x reaches nearly vdd in the one-shot gives a gain within 25 % at every corner, and that design cannot meet pfd_one_shot.

## 3. Fix

No attempt met both rows, so the detector keeps a divider weak enough for detector_gain at every corner, with the overlap cut as far as that row allows. The reset's first inverter was shortened from 1.0 to 0.5 um channels, and the divider went from 0.42/2.0 um to 0.42/1.0 um. The 0.5 um divider of attempt 1 is the next step and misses detector_gain.

The table compares the two weak dividers, from pfdcp bench runs on the schematic (0.42/2.0 um in development runs with the earlier 2.4/1.2 um dn pass gate, 0.42/1.0 um in `signoff sim` runs of the final detector).

| Divider NMOS (um) | Corner | Gain error (%) | Margin (mV) | Overlap (ps) |
|---|---|---|---|---|
| 0.42/2.0 | tt | 5.7 | -922 | 274 |
| 0.42/2.0 | ss | 6.1 | -879 | 392 |
| 0.42/2.0 | ff | 8.2 | -935 | 195 |
| 0.42/1.0 | tt | 12.1 | -775 | 260 |
| 0.42/1.0 | ss | 9.3 | -765 | 371 |
| 0.42/1.0 | ff | 14.3 | -737 | 170 |

pfd_one_shot stays open and is argued out of reach on these three attempts.

## 4. On the drawn detector

The drawn detector needed the divider back at 0.42/2.0 um, since the extracted wiring raised the gain error at ff to 27.5 % with 0.42/1.0 um (see the note on the ff gain attempts). The one-shot margin is then -982, -930 and -995 mV at tt, ss and ff (sign-off run of `.ci/run` on commit 31e5adc, extracted detector and pump). The row stays in signoff/pending as out of reach with -930 mV as its best figure, because the three attempts above show that no divider meets it together with detector_gain and detector_sign.
