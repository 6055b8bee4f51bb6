# Sign-off run: time with the clamp and the start-order bench

## 1. Failure

The whole sign-off run must stay under 80 minutes on 8 cores, so that it fits the 2-hour limit of a CI machine about 1.5 times slower. With the clamp on vctrl (circuits/vclamp.spice), the sequence bench and the manual band's timeout (branch vctrl-clamp, commit 03bf73e), `.ci/run` on a clean clone with an empty HOME had finished only the model bench at tt after 60 minutes, with the bands, loop and model benches still running at every other corner, and a load of 16 to 22 on the 8 cores. After 92 minutes it had also finished the model bench at ff (3357 s of CPU) and the bands bench at every corner (ring_start 31.15, 46.32 and 20.31 ns and hold_coverage 40.58, 6.43 and 6.68 % at tt, ss and ff, all met), while the loop bench at every corner and the model bench at ss were still running and the sequence, divider, divider_limits, spur, hold, standby, phase window, logic and flow benches had not started. The sign-off run of commit 6de7ee9 had taken 74.4 minutes in all.

## 2. Cause

Three benches grew. The table gives their CPU time a corner.

| Bench | Before the clamp (s) | With the clamp (s) | Run |
|---|---|---|---|
| bands, tt | about 1100 | 3499 | `.ci/run` of commit 03bf73e |
| bands, ss | 1049 | 3081 | `.ci/run` of commit 03bf73e |
| bands, ff | about 1100 | 3874 | `.ci/run` of commit 03bf73e |
| sequence, ss (both starts) | none | 2027 | development run of `signoff sim`, steps of at most 50 ps |
| model, tt | 1046 to 2055 over the three corners | 3496 | `.ci/run` of commit 03bf73e |

The bands bench's rings now run at every point of the clamped window, where before the runs at the pump window's slow end found them stopped. Every bench that drives vctrl with the pump now also holds the clamp, and the model bench's growth was not traced further. The sequence bench adds two 2 us runs of the extracted ring a corner. Together they add an estimated 5 CPU hours to a run that already kept every core busy.

## 3. Fix

The benches were cut on branch vctrl-clamp, each alone on one or two cores of its own in development runs of `signoff sim` on the extracted cells (doc/notes/model-cpu-time.md, bands-cpu-time.md, loop-cpu-time.md, sequence-cpu-time.md and divider-cpu-time.md on that branch). The table gives the CPU time a corner before and after. The ss jitter estimate makes the model bench's ss run the longest.

| Bench | Before, tt (s) | After, tt (s) | After, ss (s) | After, ff (s) |
|---|---|---|---|---|
| model | 3517.7 | 959.6 | 2364.4 | not run |
| bands | 2886 | 1913 | 1966 | 2723 |
| loop | 3236.2 | 1254.9 | 1358 | 1544 |
| sequence | not run (2317.3 at ss) | 762.7 | 635.9 | 1655.9 |
| divider_limits | not measured alone | 2522 | not run | not run |
| divider | not measured alone | 1214 | not run | not run |

The model bench now takes its lock points from one run a band on vctrl plateaus, the loop bench counts only the bands that the search counts and places its reference from its tune runs, the bands bench sizes its runs so that none is repeated, and the sequence bench ends its HOLD runs once the rate has settled. Most of their ring decks run on KLU. Added over the three corners, with tt's figure standing in where a corner was not run and the model and divider benches counted twice for the faults that rerun them, these six benches still come to about 37 000 s of CPU, 77 minutes of all 8 cores, before the pfdcp bench's three corners and ten mismatch samples, the spur bench and the two release runs. The clamp therefore stays on branch vctrl-clamp.

Main takes the cuts of the model and loop benches without the clamp. On main's design the model bench took 801.7 s of CPU at tt with the same bandwidths, peaking and cold start as on the branch, and the loop bench 1264.5 s with every row met (development runs of `signoff sim` at tt on commit 01bc271, extracted detector, pump and ring).
