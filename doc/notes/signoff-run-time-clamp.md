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

Not made. The clamp, the sequence bench, the manual band's timeout and the recovery runs are held on branch vctrl-clamp, and main keeps the design of the last sign-off run. Before they return, the benches that take most CPU (the model bench's lock points, the bands bench, divider_limits and the loop bench's lock point) must be made cheaper, and the cost of the clamp in each deck measured.
