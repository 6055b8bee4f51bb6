# Sign-off run: bands and pfdcp benches at full load

## 1. Failure

`.ci/run` on a clean clone of commit 5c1c7b5, with an empty HOME, had not ended after 114 minutes on 8 cores, with its four faults still running, far past the 80 minutes that the CI machine's two hours allow. Its spec group ended SIGNOFF OPEN after 6025 s, every row met but ring_start and pfd_one_shot. The model and loop benches had been cut before it (doc/notes/model-cpu-time.md, doc/notes/loop-cpu-time.md), and there they took 947.0, 2370.1 and 1190.3 s and 1413.8, 1352.7 and 1549.0 s of CPU at tt, ss and ff. The divider benches started only 64 minutes into the run, and the faults after them.

## 2. Cause

Two benches held most of the machine. The table gives their wall time a run in this run, from the run folders' file times, and the bands bench's CPU time.

| Bench | Runs | Wall a run (min) | CPU a run (s) |
|---|---|---|---|
| bands | tt, ss, ff | 50 to 52 | 2537, 2546, 2897 |
| pfdcp | tt, ss, ff and ten samples at tt | 10 to 17 | not printed |

The circuits and the bands bench are those of the sign-off run of commit 6de7ee9, for which the datasheet gave 1093, 1049 and 1211 s of CPU and 24 to 26 minutes a corner. Why the same bench took over twice the CPU time was not traced. On branch vctrl-clamp the same bench, with the clamp, repeated 12 of its 76 ring runs at tt, and sizing its runs so that none is repeated cut it from 2886 to 1913 s (doc/notes/bands-cpu-time.md on that branch). That change was not brought to main, because it had not been run without the clamp. The pfdcp bench prints no CPU time. Each of its thirteen runs makes the whole bench, sign curve and one-shot included, although the row static_phase_mismatch reads only the static error at the ten samples.

## 3. Fix

- The bands bench sizes its runs as on branch vctrl-clamp, without the clamp (commit d95bd21). The first band waits 16 ns for its start, and every later band takes the larger of the last two band steps for the low guess of each plateau and the band before it as the bound of its time step, so no run is repeated.
- The pfdcp bench prints its CPU time, and a mismatch sample measures only the static error, which is all that static_phase_mismatch reads (doc/notes/pfdcp-cpu-time.md).
- The pump's static currents come from a transient ramp, and every ngspice run holds one of eight machine-wide slots (doc/notes/signoff-run-time-load.md).

## 4. Results

The table gives the bands bench's development runs on commit d95bd21 (`signoff sim signoff/whexa.toml bands --corner CORNER`, extracted ring and pump), each beside the sign-off run of commit 5c1c7b5. The run at tt had its four runs at once on two cores, and those at ss and ff ran together, eight runs on the same two cores, so their CPU times hold the cost of that sharing.

| Figure | tt, 5c1c7b5 | tt, d95bd21 | ss, 5c1c7b5 | ss, d95bd21 | ff, 5c1c7b5 | ff, d95bd21 |
|---|---|---|---|---|---|---|
| cpu_s | 2537 | 1673 | 2546 | 2474 | 2897 | 2884 |
| highest_mhz | 3006.7 | 3006.2 | 2100.2 | 2100.7 | 4346.5 | 4346.5 |
| overlap_pct | 1013.8 | 1013.6 | 954.8 | 955.0 | 1143.8 | 1144.2 |
| hold_margin_high_pct | 48.78 | 48.75 | 6.29 | 6.18 | 111.15 | 111.16 |
| kvco_n_min (MHz/V) | 91.0 | 91.4 | 96.1 | 95.6 | 89.6 | 89.3 |

Every other rate, gain and step moved by at most 3.4 %. The largest moves are in band 0, whose first run now waits longer for its start (band00_low_mhz 731.0 to 715.4 MHz at tt, band00_step_pct 9.47 to 9.15 % at ss). kvco_outer_pct_max, a difference of a few tenths of a percent, went from 0.394 to 0.440 % at tt, 0.484 to 0.453 % at ss and 0.243 to 0.255 % at ff.
