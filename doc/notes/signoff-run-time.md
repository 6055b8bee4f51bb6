# Sign-off run: over its 80 minutes

## 1. Failure

The whole `signoff run signoff/whexa.toml` of commit 0c778ef took more than 110 minutes on 8 cores, against 80. From the file times of its run folders, the spec group took 70 minutes and the faults ran on for more than 40. Each fault runs its bench at three corners on two jobs, so the pump mirror fault took two model runs of 30 minutes in a row.

## 2. Cause

The model bench spent 41 % of its time at tt on the jitter estimate (3 N, each with three ring transients at 200 steps a cycle), although the jitter row is judged at ss only. The loop bench's band scan, Kvco, tuning and edge runs went on past the edges that they measure, to a fixed stop time. The divider bench, once split, still ran in each part the runs of the other: the pump sweep and the window's fast-end scan in --target, and the tuning run in --limits.

## 3. Fix

The following changes keep every run that a printed figure uses:

- The loop bench ends each band scan, Kvco, tuning and edge run at the edge that its measure needs (kit.stop_at, ngspice's autostop). Up to that edge the waveform is the same as in the full run, since the time step does not depend on the stop time. At tt the tuning waveforms, the reference placement and the step run's deck were identical to those of the run before the change.
- The noise bench's plain run, which only places the kicks, ends 5 cycles after the last kick's cycle.
- divider --target no longer sweeps the pump or scans the window's fast end, and divider_limits no longer runs the tuning curve. The first no longer prints window_low_v and window_high_v, the second target_band, tuning and fb_rise_ps.
- In sign-off the model bench estimates jitter at ss only (`--jitter-at ss`), the one corner of the jitter row. The jitter figures at tt and ff are no longer printed by sign-off.

The table gives the development runs (`signoff sim signoff/whexa.toml BENCH --corner C`, extracted detector and pump, the other blocks on their schematics) before and after the change, on a machine that the other runs shared, with a load of 3 to 18. Every printed figure was unchanged, except those named above that are no longer printed and cpu_s. The loop's figures at tt equal those of the sign-off run of commit 0c778ef. Its run before the change was stopped once the step run had begun, so only its preparation has a time before the change.

| Bench and corner | CPU before (s) | CPU after (s) | Wall before | Wall after |
|---|---|---|---|---|
| model, tt | 1337 | 665 | 22:43 | 11:06 |
| model, ss | 1300 | 1119 | 21:45 | 18:43 |
| divider (--target), tt | 336 | 248 | 5:37 | 4:08 |
| divider_limits, tt | not run | 548 | not run | 9:09 |
| loop, tt, preparation to the step run | not measured | not measured | 15:00 | 10:22 |
| loop, tt, whole bench | not run | 1606 | not run | 26:48 |

At ss the noise runs of each N took 22 s less, and the rest of the difference is the machine's load. In the loop's preparation, the band scan kept 14 468 of 48 492 time points, each tuning run about 8 000 of 10 100, the Kvco run 4 744 of 6 062 and the edge run 6 020 of 6 605.

The minutes guards are set to 3.4 times each changed bench's wall time above (twice the wall time in a whole run, taken as 1.7 times the time alone), scaled to its slowest corner by the sign-off run of commit 0c778ef: loop 105, model 65, divider 25 and divider_limits 40.

## 4. Estimate of the whole run

The estimate dispatches the benches in signoff's order on 8 jobs, with the wall times of the sign-off run of commit 0c778ef scaled by the ratios above (model 0.49 at tt and ff and 0.95 at ss, loop 0.92, divider 0.74, divider_limits 0.93 from the tuning run's share), and runs each fault's three corners on two jobs. The spec group then ends after 56 minutes, set by divider_limits at ff, which starts 38 minutes in. The faults take 26 minutes, set by the model at tt and ff in a row. The whole run comes to about 82 minutes, so it is still over 80. It is not fixed. Splitting divider_limits into two benches (the extremes, and the window's fast end with the rate sweep) would shorten the bench that sets the spec group's end, but was not estimated, and needs new project rows, since divider_count_limits and divider_margin name divider_limits.
