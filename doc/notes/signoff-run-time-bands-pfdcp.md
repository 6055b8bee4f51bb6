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

Not made in this run. Before the next sign-off run, the bands bench's sizing is to be brought to main and run at every corner, and the pfdcp bench must print its CPU time, so that the cost of its sample runs can be cut with evidence.
