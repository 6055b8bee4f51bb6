# Divider limits: miscounts in band 15 at ss from the count run's time step

## 1. Failure

divider_count_limits gave 5 miscounts at ss on the drawn ring, all in band 15 at the hold voltage (276.8 MHz), with fb periods one to five clock cycles short of N = 4P + S (sign-off run of commit 40e77c5, and the run of `.ci/run` on commit 21c0f1f: P, S = 4, 4; 5, 2; 5, 3; 5, 4 and 6, 0). tt and ff gave none, and on the schematic ring the row was met at every corner.

## 2. Cause

The count runs set their time step to a 25th of the period of their fastest case. In band 15 at ss that period is 3.6 ns, so the step may grow to 144 ps, while the prescaler's dynamic stages switch in a few tens of picoseconds whatever the clock's rate. The runs below are development runs of benches/divider.py's count_run at ss, on the working tree of commit e3b96f5, outside sign-off, with the extracted detector, pump and ring and the other blocks on their schematics, band 15 at the hold voltage (0.7998 V) and the step set by the number of steps a cycle:

| Steps a cycle | Pairs | Miscounted | Ring (MHz) | Wall (s) |
|---|---|---|---|---|
| 25 | the five above | 1 (5, 3) | 277.0 | 123 |
| 50 | the five above | 0 | 278.0 | 189 |
| 100 | the five above | 0 | 278.3 | 226 |
| 200 | the five above | 0 | 278.3 | 455 |
| 25 | all 11 legal pairs | 5 | 277.0 to 277.1 | 287 |
| 100 | all 11 legal pairs | 0 | 278.3 | 514 |

At 25 steps a cycle other pairs miscount than in the sign-off run (4, 0; 4, 1; 5, 0; 5, 1; 5, 3), as a numerical error would, and from 50 steps a cycle on none does; the ring's frequency also settles only from 100 steps a cycle. The miscounts therefore come from the step and not from the divider. The waveforms of the prescaler's inner nodes were not recorded.

## 3. Fix

The count runs' step is now also bounded by 36 ps (COUNT_STEP_MAX_S in benches/divider.py), about 100 steps a cycle at 277 MHz, so the band 15 runs are stepped as finely as the runs near 1.1 GHz. Runs at 1.1 GHz and faster keep their 25 steps a cycle. The divider_limits bench runs its three independent parts at once after the scan: the count at the window's fastest point followed by the rate sweep, the count in band 15 and the count in band 0, each in its own ngspice process with its own waveform file.

The table gives development runs of `signoff sim signoff/whexa.toml divider_limits --corner C` on the changed tree, extracted detector, pump and ring, both corners at once with other development runs on the machine. tt was not run.

| Figure | ss | ff |
|---|---|---|
| Band 15 at the hold voltage (MHz) | 278.1 | 668.8 |
| Count errors of 25 (row divider_count_limits) | 0 | 0 |
| Margin over the ring's fastest point (%, row divider_margin) | at least 18.49 | at least 18.55 |
| CPU time (s) | 942 | 910 |
| Wall time (min) | 9.9 | 8.6 |

The wall times compare with 10.9 and 15.0 minutes in the run of `.ci/run` on commit 21c0f1f, where every core was busy.
