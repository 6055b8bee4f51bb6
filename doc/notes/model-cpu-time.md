# Model bench: CPU time

## 1. Cost

The model bench finds the lock point of 18 cases (N = 16 to 24, each in the band that the search keeps and in the neighbour of its last comparison) on the ring fixture of the extracted ring, converter and prescaler, and builds the loop model from them. In `.ci/run` of the clamp it took 3495.9 s of CPU at tt and 3356.8 s at ff, and it did not end at ss. The fault pump_mirror_half reruns it at every corner, so each second counts about twice in the sign-off run.

A development run of `taskset -c 0,1 signoff sim signoff/whexa.toml model --corner tt -j 1` on commit 48c349f printed cpu_s = 3517.7 with every figure the same as in `.ci/run`. The cost of its parts was taken from development decks copied from that run and run with sign-off's start-up file on the same two cores. They are given in the next table.

| Part | Simulated | CPU time |
|---|---|---|
| ring fixture, default solver | 1 ns | 0.50 s (a 354 ns run took 175.6 s) |
| ring fixture, KLU | 1 ns | 0.41 s (30 ns: 16.2 and 19.7 s, 19.7 and 22.8 s in two pairs) |
| operating point of the ring fixture | one a run | 1.4 s |
| lock points, two rounds | 60 runs of 94 ns | about 2800 s |
| band scan | 20 runs of 44 ns | about 440 s |
| pump sweep, default solver | 562 DC points | 187 s |
| pump sweep, KLU | 562 DC points | 163 s |
| detector | 205 ns | about 55 s (wall time, run alone) |

Every point of the pump sweep starts dynamic gmin stepping, with the schematic pump as with the extracted one, and with or without the clamp. A larger itl2, rshunt, vntol, abstol or reltol did not stop it, so that cost was left as it is.

## 2. Change

The lock points now come from one ring run a band. vctrl steps through plateaus that span the first estimates of every case in the band, from 7.5 mV below the lowest to 7.5 mV above the highest, evenly spaced by at most 30 mV (a pair 15 mV apart for a band with one case). The first plateau is measured from 55 ns after en's rise, and each later one from 4 ns plus 250 ns/V of its step after the step. Each holds eight cycles of clk_div at 0.9 of the frequency that the band scan predicts there. A parabola through the plateaus (a line through a pair) gives each case's vctrl at N fref, and its slope there gives Kvco. For a parabola that slope equals the secant over 15 mV centred on the lock point, which the former pairs of runs measured. A lock point more than 7.5 mV beyond its plateaus starts another round from there, as before up to four. A band whose frequency does not fall as vctrl rises, or a parabola that misses a plateau by more than 0.3 %, leaves its cases without a lock point, so the rows fail.

The ring decks, the pump sweep and the detector run with KLU. On the ring fixture KLU gave the same clk_div edges as the default solver to within 2 fs over 30 ns, and on the pump sweep from 0.6 to 0.8 V the same currents to within 8 pA of 22 uA. The .noise decks keep the default solver.

At ss the noise estimate gives the ring 24 charge kicks in place of 32, and its ring transients run with KLU. The kicks are placed in bit-reversed shares of a 32-slot cycle, so the first 24 of a run with 32 kicks are exactly the kicks of a run with 24. Read from the runs of the development run at ss on commit eee2a02 (section 4), the first 24 kicks give an ISF rms within 0.7 % of all 32 at N = 16, 20 and 24, the ring's white noise within 0.42 % and its flicker noise within 0.9 %. The first 20 kicks moved the flicker noise by up to 16 %, so 24 is kept.

## 3. Accuracy

The ring's frequency settles slowly after its start and after each step of vctrl. In a development deck of band 5 at tt (eight plateaus of 40 ns, 15 mV apart), the mean frequency from 34 to 54 ns after en's rise lay 8e-4 below that from 54 to 74 ns, and 2.2e-4 below it from 50 to 60 ns. After a step of 15 mV (3 % of the frequency) it was within 3.4e-4 of its settled value from 6 to 10 ns after the step and within 1.2e-4 from 10 to 15 ns. The frequency over 8 cycles of a settled plateau scattered by 4.6e-5 rms, and by at most 1.2e-4. Over a plateau step of 30 mV (6 % of the frequency) these give Kvco to about 0.3 %. The former pairs of runs were measured from 34 ns after the start, where the start's drift still moved the frequency by up to 6e-4, and their lock points were accepted within 0.3 % of N fref, some 1.5 mV of vctrl.

## 4. Results

The next table gives the CPU time and the rows' figures of the development runs of `taskset -c 0,1 signoff sim signoff/whexa.toml model --corner C -j 1`, extracted detector, pump and ring. Other runs of the same bench shared the two cores, which lengthens the wall time but not the CPU time.

| Run | cpu_s | bandwidth_min_mhz | bandwidth_max_mhz | peaking_db | cold_start_us | jitter_ps |
|---|---|---|---|---|---|---|
| tt, commit 48c349f (before) | 3517.7 | 2.505 | 3.167 | 0.249 | 11.50 | not estimated at tt |
| tt, commit eee2a02 (12 cycles a plateau, pump and detector on the default solver) | 1025.0 | 2.499 | 3.155 | 0.249 | 11.50 | not estimated at tt |
| tt, commit b038e21 | 959.6 | 2.497 | 3.153 | 0.249 | 11.50 | not estimated at tt |
| ss, commit eee2a02 (12 cycles a plateau, noise estimate as before) | 2975.2 | 2.279 | 3.240 | 0.346 | 14.70 | 14.304 (N = 16) |
| ss, commit b038e21 | 2364.4 | 2.276 | 3.238 | 0.345 | 14.70 | 14.308 (N = 16) |

At tt the 18 lock points of commit b038e21 lie within 1.8 mV of vctrl of those before, 16 of them within 0.7 mV. Kvco moved by 0.14 to 0.53 % in 17 cases and by 1.0 % at N = 24 in band 3. Within each band the fitted Kvco (N times kvco_n) now varies smoothly with vctrl (2234, 2230, 2227 and 2224 MHz/V for N = 21 to 24 in band 4), where the former pairs scattered by up to 0.7 % (2590 and 2604 MHz/V for N = 23 and 24 in band 3, now 2580 and 2577 MHz/V). Eight cycles a plateau in place of 12 moved Kvco by at most 0.17 %. The band scan, window, filter, pump currents, detector and cold start are unchanged. At ss every case found its lock point in one round of five band runs, as at tt in one of six.

At ss the 24 kicks and KLU moved the jitter at N = 16, 20 and 24 by +0.004, -0.002 and -0.006 ps (14.308, 14.032 and 12.719 ps), and every noise source by at most 0.6 %. The noise estimate's CPU time fell from about 2020 to about 1420 s. The detail figures noise_nN_node_capacitance_ff and noise_nN_isf_rms rose by 14 to 17 %, because the node capacitance is taken from the largest voltage step over the kicks, and 24 kicks reach a smaller largest step than 32. Neither figure enters the jitter. The bench at ss stays above its aim of 2000 s, and 20 kicks, which would bring it near that aim, moved the flicker noise too far.

## 5. Not run

The bench was not run at ff (a run was stopped during its band scan, to leave the two cores to the runs at ss), nor before the change at ss, where `.ci/run` did not end it. The fault pump_mirror_half, the loop bench (which shares the pump sweep and detector) and the whole sign-off run were not run.

## 6. Noise estimate at ss: cost

At ss the bench also estimates the jitter at the lock points of N = 16, 20 and 24. In the sign-off run of commit 5c1c7b5 these runs took about 1530 s of the bench's 2370.1 s of CPU time (noise_n20_cpu_s = 595.1, and 937.7 s for N = 16 and 24 together) and 23.1 of its 35.8 minutes of wall time, since N = 20 ran first and the other two after it. The fault pump_mirror_half reruns the bench, so its ss run sets the length of the fault phase.

The decks of N = 20 were taken from that run's folder and run again with sign-off's start-up file, two at once on cores 4 and 5. They are given in the next table. The unkicked run wrote the same waveform as in the sign-off run, to the last digit.

| Deck | Analysis | CPU time (s) |
|---|---|---|
| n20_noise_plain | transient of 128 ns, 100 steps a cycle | 35.4 |
| n20_noise_unkicked | transient of 129 ns, 400 steps a cycle | 107.0 |
| n20_noise_kicked | as the unkicked run, with 24 kicks | 118.3 |
| n20_noise_vbn | two transients of 41 ns at 5 ps | 39.7 |
| n20_noise_overlap | detector and pump, 90 ns at 2 ps | 74.3 |
| n20_noise_bias | .noise at 16 bias points, 61 frequencies each | 3.0 |
| n20_noise_vbn_spectrum | operating point and .noise | 1.7 |
| n20_noise_pump | operating point and .noise | 0.9 |

The .noise runs take 5.6 s of 380 s, so sharing the runs that do not depend on N, or fewer spectrum points, would save little. They are left as they were.

## 7. Noise estimate at ss: change

The three N now run at once, each under file names of its own, and the pump's overlap run at N = 20 runs beside them. Each N waits for the overlap only after its own runs have ended, and N = 16 and 24 use it as before. A failed N no longer stops the others, so every N that ends is shown before the bench fails. This adds up to three ngspice processes to the bench, seven at once during the noise runs in place of four.

The ring runs keep only the vectors that they write (`save`). The plain and unkicked runs of N = 20 then wrote the same waveforms to the last digit, and the kicked run's memory fell from 400 to 158 MB. It saves CPU time in the plain run, but in the kicked run it was within the scatter of two pairs (section 8).

The replica gain is taken from the frequency over 20 to 30 ns after en in place of 20 to 40 ns, at a largest step of 10 ps in place of 5 ps. The low and high runs differ only in vbn, so the coarser step's shift of the ring's frequency (2.2e-4 at N = 20) cancels in their difference. From the sign-off run's own waveforms the shorter window alone moved the gain by +0.05 % at N = 20.

The overlap run measures one cycle after the first in place of three. In the sign-off run's waveform each of the three cycles after the first gave 444.8 ps, and the first 446.8 ps.

The following were tried on the sign-off run's waveforms and not taken.

- Kicks 3 cycles apart. The delay after a kick still creeps for 2 to 3 cycles (2043, 2049 and 2053 fs at 1.7, 2.2 and 2.7 cycles after kick 3 of N = 16), and the crossings from 1.5 to 3 cycles after each kick gave the ISF rms 0.46 % lower at N = 16.
- Kicks placed by the lock point's period without the plain run. The largest gap between phases rose from 0.059 to between 0.092 and 0.102 of a cycle, near the limit of 0.125.
- The kicked run alone, with a polynomial for the ring's drift and a step at each kick in place of the unkicked run. The ISF rms stayed within 0.4 %, but the mean ISF moved from -0.0011 to between -0.0006 and -0.0007 rad/fC at N = 16, because an equal shift at every kick cannot be told from a change of the ring's frequency. The mean ISF sets the flicker upconversion.
- 200 steps a cycle, which stopped a ring run at a kick's breakpoint (the note "Noise estimate: time step too small at a kick's breakpoint", section 1).

## 8. Noise estimate at ss: results

The next table compares the changed decks of N = 20 with those of the sign-off run, each pair run at once on cores 4 and 5. The machine's load from other runs differed between pairs, so only the two figures of a row compare.

| Deck | Before | CPU before (s) | After | CPU after (s) |
|---|---|---|---|---|
| n20_noise_plain | all vectors kept | 33.9 | two vectors kept | 29.2 |
| n20_noise_unkicked | all vectors kept | 106.3 | six vectors kept | 97.5 |
| n20_noise_kicked | all vectors kept | 151.8, 162.7 | six vectors kept | 154.1, 158.8 |
| n20_noise_vbn | 2 x 41 ns at 5 ps | 52.6 | 2 x 31 ns at 10 ps | 20.7 |
| n20_noise_overlap | 90 ns | 85.5 | 50 ns | 39.0 |

The next table gives the bench's figures at ss from three runs, each with the detector, pump and ring extracted: the sign-off run of commit 5c1c7b5, and two development runs of `taskset -c 4,5 signoff sim signoff/whexa.toml model --corner ss -j 1`, one with the benches of commit e4536e7 (before) and one on commit 4a00317 (after). The run before gave every figure of the sign-off run but cpu_s. Every figure not in the table, including each N's ISF, node capacitance and swing, ring and replica noise, pump noise and on-time and the jitter of the ring, resistor, pump, detector and reference, is the same in all three runs to its printed digits.

| Figure | Sign-off run | Before | After |
|---|---|---|---|
| jitter_ps | 14.308 | 14.308 | 14.308 |
| jitter_n16_ps | 14.308 | 14.308 | 14.308 |
| jitter_n20_ps | 14.032 | 14.032 | 14.031 |
| jitter_n24_ps | 12.719 | 12.719 | 12.718 |
| noise_n16_replica_gain_mhz_per_v | 2575.586 | 2575.586 | 2575.704 |
| noise_n20_replica_gain_mhz_per_v | 3351.822 | 3351.822 | 3350.970 |
| noise_n24_replica_gain_mhz_per_v | 3482.640 | 3482.640 | 3480.746 |
| noise_n16_jitter_replica_ps | 5.990 | 5.990 | 5.991 |
| noise_n20_jitter_replica_ps | 6.232 | 6.232 | 6.230 |
| noise_n24_jitter_replica_ps | 5.720 | 5.720 | 5.717 |
| noise_n20_pump_on_time_ps | 444.800 | 444.800 | 444.800 |
| cpu_s | 2370.1 | 2213.2 | 2334.0 |
| CPU time of the noise runs (s) | about 1530 | about 1390 | about 1510 |
| wall time of the bench (min) | 35.8 | 21.2 | 20.4 |
| wall time of the noise runs (min) | 23.1 | 13.7 | 12.8 |

The replica gain moved by at most 0.054 % and the jitter by at most 0.001 ps, against the 0.69 ps between jitter_ps and its limit of 15 ps.

On two cores the change saved no CPU time, because the runs that it puts side by side share the two cores. In the run after, the six ring runs of 400 steps a cycle ran together for 10 minutes, each at a third of a core, which is about 195 s of CPU each. In the run before, the pair of N = 20 ran for 2.7 minutes with a core each, and the four runs of N = 16 and 24 for 6.1 minutes at half a core each. The decks' own savings (section 7) add up to about 45 s a lock point and 46 s for the overlap, less than that rise. The wall time fell by less than a minute, since both runs kept the two cores busy. The bench is meant for 8 cores, where the three N can take cores that sign-off leaves idle in its fault phase, and where a limit of one ngspice process a core would keep each run near its CPU time in a pair.

## 9. Noise estimate at ss: not run

The bench was run at ss only, where it estimates the jitter. At tt and ff its runs are unchanged. Neither development run was repeated, and the decks' CPU times of section 8 come from one or two pairs each. The fault pump_mirror_half, the loop bench and the whole sign-off run were not run, nor the bench with a limit of one ngspice process a core.
