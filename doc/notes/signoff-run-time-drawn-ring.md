# Sign-off run: over CI's time on the drawn ring

## 1. Failure

`.ci/run` on commits up to 137972e did not finish within the 7200 s that the project's CI allows. Its log ends after the spec group of `signoff run signoff/whexa.toml`, while the faults ran. In the sign-off run of commit 40e77c5 the spec group alone took 76 minutes on 8 cores, and its faults were still running 26 minutes later.

## 2. Cause

Three things set the time, read from development runs of `signoff sim signoff/whexa.toml BENCH --corner C` on commit 137972e, each alone on the machine but for the others named here (wall times):

- The faults run after the spec group, each on two jobs. pump_mirror_half reruns the model bench at every corner, so it lasts about as long as the model at ss and one other corner in a row. The model bench took 15:56 at tt and 26:49 at ss. At ss, 17.7 minutes of that went on the lock points (two rounds of 36 and 28 ring runs in one ngspice process, about 15 s a run), 2.3 on the band scan (20 runs) and 8.5 on the jitter estimate at three N.
- The benches were listed with the loop and the model last, so the two longest benches started only once earlier ones had ended. The loop bench took 29:07 at tt alone (18 minutes of it the step run) and 50 to 61 minutes in the sign-off run, where every core was busy.
- The release runs of signoff/pfdcp.toml (6 minutes) and signoff/vco.toml (3 minutes, 2:16 alone) ran before the synthesiser's, one after another.

The extracted ring costs no more time than its schematic: a band scan deck of two 44 ns runs took 15.4 s with the extracted ring and 15.9 s with the schematic, and 15.4 s with ngspice's default solver against 16.5 s with KLU.

## 3. Fix

- The model bench shares its band scan and each round of lock points among kit.RUN_JOBS (4) ngspice processes, run at once, and sweeps the pump beside the band scan. The noise bench runs its unkicked and kicked ring runs at once. The loop bench shares its band scan the same way. Each ngspice run keeps one thread.
- signoff/whexa.toml lists the loop and model benches first, and the faults with the longest reruns first. This had no effect that the run below shows: sign-off started the benches in the order of the rows that judge them (bands, loop, model, pfdcp, spur, logic, flow, then hold, standby, divider, divider_limits and phasewin by the project rows), and all four faults at once.
- `make signoff` starts the two release runs beside the synthesiser's and prints their output once each has ended.

The model bench at ss then took 12:18 in place of 26:49, and every one of its 276 printed figures was the same as before but the four CPU times (development runs at ss on commit 137972e and on the changed tree). At tt it took 5:19 in place of 15:56. The loop bench's band scan took 34 s in place of 97 s, with the same 16 frequencies to 0.1 MHz (development runs of loop.band_frequencies at tt before and after the change, outside sign-off). The CPU time of each bench is unchanged.

## 4. Whole run

`.ci/run` on a clean clone of commit 21c0f1f, with an empty HOME, ended with exit 0 after 4169 s (69.5 minutes) on 8 cores. The spec group of signoff/whexa.toml took 3364 s and its four faults 791 s, all four caught (pump_mirror_half by bandwidth_low, 0.866 MHz at ss). signoff/pfdcp.toml and signoff/vco.toml, run beside it, ended SIGNOFF PASS; with the cores shared their benches took 14:22 to 15:48 and 6:01 to 6:27. The spec group's last bench was divider_limits at ff, which started 41 minutes in and ran alone on the machine for its last 5 minutes. The bands bench took up to 26:45 and the pfdcp release bench up to 15:48, over half their guards of 50 and 30 minutes, so after the run those guards were raised to 55 and 35 minutes; that change was not run whole.

## 5. Not fixed

The loop bench's step run is one transient of the whole synthesiser over 78 reference cycles, which takes 18 minutes at tt alone, and the loop bench took 38:33 to 44:20 in the run above. The specification lets a behavioural settling run and ten reference cycles on transistors stand in where the transistor run would take over 30 minutes a corner; that split was not built.

divider_limits ran its extremes, its window's fast end and its rate sweep one after another, although the extremes do not depend on the other two. They now run at once (section 6).

## 6. Whole run with the finer count step

The divider count runs' step is now bounded at 36 ps, so that band 15 at ss counts every pair (doc/notes/divider-count-limits-timestep.md), and divider_limits runs its three parts at once. `.ci/run` on a clean clone of commit 1db24ce, with an empty HOME, ended with exit 0 after 4542 s (75.7 minutes) on 8 cores, with the spec group at 3478 s and the faults at 1048 s. divider_limits took 13.8 to 15.5 minutes and ended well before the loop bench at ff (51.0 minutes), which now sets the spec group's length. The faults took 257 s more than in the run of commit 21c0f1f, with the same four reruns, which was not analysed. The bands bench took up to 29.5 minutes, over half its guard of 55, so the guard was raised to 60 after the run.
