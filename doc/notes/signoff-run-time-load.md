# Sign-off run: pump sweeps and a machine short of cores

## 1. Failure

In the sign-off run of commit 5c1c7b5 each of the pfdcp bench's pump sweeps took 70 to 85 s, two a run, and the bench's 13 runs in the synthesiser's configuration, its 3 in the detector's and the bands, model, divider_limits and vco benches each swept the pump at every corner. The same benches' CPU times were also well above those of development runs of the same decks: the bands bench took 2537 s of CPU at tt there, and 1913 s in a development run alone on branch vctrl-clamp.

## 2. Cause

Sign-off's start-up file sets ngbehavior=hsa. In that mode every point of a DC sweep of the pump starts again from dynamic gmin stepping, so a 181-point sweep of the source current (pfdcp bench at tt, deck pump_source of that run) took 31.6 s of CPU alone. Without the start-up file the same deck took 2.2 s, with gmin stepping at 3 points. An iteration limit of 1000 for DC transfer curves raised the time to 174 s and left every point stepped, so Newton's method does not converge from the previous point at all. A loop of `op` runs with `alter` behaved the same way. A transient ramp of the same source under the start-up file took 1.9 s.

The machine has 8 cores. Sign-off runs up to 8 benches at once, and most benches start 3 or 4 ngspice runs of their own at once, so that up to 24 ngspice processes shared the cores. The same 31.6 s deck took 45.0 s of CPU with 8 copies at once and 53.4 s with 16, so with more processes than cores the machine did 15 % less work in the same time.

## 3. Fix

- The pump's static currents come from a transient (benches/ramp.py). vctrl is held for 200 ns, ramped at 1 V/us to the top of the sweep, held, ramped back and held. Each inner point is the mean of the two ramps, in which the currents of the capacitors on vctrl cancel, and the ends are taken from the holds. The sweep fails where the two ramps part by more than 5 % of the largest current. In the model bench's deck the filter stays on vctrl, so the current is read between the pump's output and vctrl, where the filter's current does not pass.
- Every ngspice run of the benches holds one of 8 machine-wide slots (kit.core_slot, a lock file each), so at most 8 run at once whatever sign-off and the benches start. A bench's own parallel runs still fill cores that sign-off leaves idle.

## 4. Results

The table compares the two methods on the pump at tt, extracted pump (development runs on commit f62d19c against the sign-off run of commit 5c1c7b5).

| Sweep | CPU, DC (s) | CPU, ramp (s) | Largest difference (nA) | Full scale (uA) |
|---|---|---|---|---|
| pfdcp source, 0 to 1.8 V in 10 mV | 31.6 alone, 84 in sign-off | 3.4 | 7.3 | 22.0 |
| pfdcp sink, 0 to 1.8 V in 10 mV | 79 in sign-off | 3.4 | 12.6 | 22.0 |
| model source and sink, 0.2 to 1.6 V in 5 mV | not printed | 10.0 for both | 12.0 | 22.0 |

The two ramps parted by up to 0.37 uA. The pfdcp bench's control window at tt stayed at 0.300 to 1.470 V, and its gain figures at tt (pfdcp bench with --gain) were the same to every printed digit.

## 5. Sign-off run

`.ci/run` on a clean clone of commit 29c83da, with an empty HOME, ran the spec group of signoff/whexa.toml in 4192 s, against 6025 s on commit 5c1c7b5, with at most 8 ngspice processes at once. The table gives the CPU time that the benches printed in the two runs.

| Bench | tt, 5c1c7b5 | tt, 29c83da | ss, 5c1c7b5 | ss, 29c83da | ff, 5c1c7b5 | ff, 29c83da |
|---|---|---|---|---|---|---|
| bands | 2537 | 1536 | 2546 | 1526 | 2897 | 1920 |
| loop | 1413.8 | 1171.2 | 1352.7 | 1157.2 | 1549.0 | 1319.8 |
| model | 947.0 | 562.0 | 2370.1 | 1562.9 | 1190.3 | 701.5 |
| divider | 1187 | 942 | 1079 | 865 | 1535 | 1223 |
| divider_limits | 2534 | 1946 | 2888 | 2134 | 2649 | 2059 |
| pfdcp | not printed | 574 | not printed | 521 | not printed | 627 |

The pfdcp bench's ten mismatch samples took 396 to 482 s each. The phasewin bench at tt started near the end of the spec group, when the divider benches held every slot, and its runs waited past the bench's 5-minute guard, so its five rows gave no figure and the spec group ended in error. A slot goes to whichever waiting run asks first after it is freed, so a bench of short runs can wait long behind benches that keep several runs queued. The short benches' guards are now 15 minutes (commit dcf7179). The run was stopped during its faults, so its whole length was not measured.

The last bench of the spec group was divider_limits at ss, and in its last minutes the second part of its band 15 count was the only ngspice run on the machine. That count now runs in three parts at once.
