# Model bench: twice its time once every N and band is judged

## 1. Failure

The model bench was budgeted at 10 minutes of one core per corner, and took 717, 733 and 892 s of CPU time at tt, ss and ff before it judged every N in both bands of the search's last comparison (development runs of `signoff sim signoff/whexa.toml model` at commit 4e975d3, with other runs on the same eight cores). With 18 cases and the jitter at three N, its first run at tt took 1414 s.

## 2. Cause

Each case needs its own lock point, and each lock point two ring runs of about 85 ns with the converter, prescaler and output loads, which took 13 to 15 s each. Round 0 of 36 runs took 8.8 minutes of wall time at tt, and a second round for six cases another 2.5. The first run of a case stepped from the band's hold frequency by (f/target - 1)/2 V, which overshoots for a case a whole band away. The noise sources for each N take 145 to 235 s, most of it in the ring's plain, unkicked and kicked transients at 200 steps a cycle.

## 3. Fix

The first run of a case now steps by (1 - target/f) over the Kvco/f that the band scan measures at the hold voltage, interpolated between bands 0 and 15. The second round then held one case at tt and none at ff, against six at tt with the old step, but eight of 18 at ss. The noise runs of each N take the ring's period from its lock point in place of the pilot run, and N = 16 and 24 reuse the pump's overlap measured at N = 20, which saves about 55 s for each of them. The jitter at N = 20 moved by at most 0.012 ps. The bench still takes 1.3 to 1.9 times its former CPU time (1396, 1342 and 1163 s at tt, ss and ff, with 23.4, 22.5 and 19.5 minutes of wall time on the shared machine), and its minutes guard is raised from 25 to 50. It is not fixed.

## 4. Noise estimate run at once

The plain ring run of the noise estimate only places the kicks, so it runs at 100 steps a cycle, and the unkicked and kicked runs stay at 400. Its rises drift from those at 400 steps by up to 51 ps at N = 16 (4 % of the 1.25 ns cycle), so the kicks leave their even shares of the cycle. The fit reads each kick's phase from the kicked run, and at ss the largest gap between phases was 0.048 of a cycle at each N, against 1/32 for even shares. A gap above 3/32 stops the bench. After N = 20, the noise runs of N = 16 and 24 run at once, each under file names of its own (n16_, n24_).

The table gives two development runs of `signoff sim signoff/whexa.toml model --corner ss`, each held to three cores of the shared machine: commit 454508b, and the same commit with this change.

| Run | Bench wall time | Noise estimate, wall time | CPU time of ngspice | jitter_n16_ps | jitter_n20_ps | jitter_n24_ps |
|---|---|---|---|---|---|---|
| 454508b | 14.4 min | 8.1 min | 1608 s | 14.347 | 14.001 | 12.647 |
| with this change | 10.3 min | 4.7 min | 1433 s | 14.343 | 13.997 | 12.641 |

The jitter moved by at most 0.006 ps. Child CPU time is counted for the whole bench process, so noise_n16_cpu_s and noise_n24_cpu_s each include the other's runs. The bench was not run within a whole sign-off run, where every core is busy.
