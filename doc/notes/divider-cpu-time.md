# Divider benches: CPU time

## 1. Cost

The divider benches count every legal P, S pair on the bias cell, the extracted ring, the converter, the prescaler, the counters and the top's loads (622 transistors), and nearly every time point of a count run is taken at the run's maximum step. A run's CPU time is therefore close to its simulated ring cycles times its points a cycle. In the sign-off run of commit 5c1c7b5, divider_limits took 2534, 2888 and 2649 s of CPU at tt, ss and ff and divider 1187, 1079 and 1535 s, and the fault divider_swallow_load reruns divider at every corner.

Each count case spent 11 ring cycles under reset and was then given 1.05 (10 + 3N) cycles from the release, while the first fb edge came at most N - 2 cycles after the release in all 108 cases of that run, and the third at least 14 cycles before the case ended.

The next table gives the CPU time and the points of each ngspice run at tt, before and after the change. Both benches ran at once in development runs of `taskset -c 2,3 signoff sim signoff/whexa.toml BENCH --corner tt -j 1` with the extracted detector, pump and ring, on commit e4536e7 (before) and on commit 1b05ac9 (after), whose bench differs from the present one by a comment only. The CPU time of each run was read from its process. The pump's DC sweeps are counted apart, because they are being replaced for every bench.

| Run | Bench | Before: step, points, CPU (s) | After: step, points, CPU (s) |
|---|---|---|---|
| pump source and sink currents, DC | divider_limits | 2 x 46 points, 19.1 | 2 x 46 points, 21.0 |
| scan | divider_limits | 10 ps, 6626, 91.1 | 20 ps, 3328, 72.4 |
| count at the window's fast end | divider_limits | 13.0 ps, 9780, 194.7 | 13.2 ps, 8923, 197.6 |
| rate sweep | divider_limits | 11.2 ps, 26103, 386.1 | 11.2 ps, 22816, 381.3 |
| count in band 0 at the hold voltage | divider_limits | 22.4 ps, 25898, 584.4 | 22.4 ps, 22835, 584.7 |
| count in band 15 at the hold voltage | divider_limits | 36 ps, 58733, 1282.4 | 36 ps, 21731 and 30804 at once, 510.1 and 713.2 |
| scan | divider | 10 ps, 5820, 81.3 | 20 ps, 2922, 54.1 |
| tuning curve | divider | 5 ps, 19856, 295.4 | unchanged, 19856, 339.7 |
| count at the targets | divider | 33.3 ps, 31349, 843.3 | 33.3 ps, 27440, 681.5 |

The transients of divider_limits fell from 127140 to 110437 points (13.1 %) and those of divider from 57025 to 50218 (11.9 %). The CPU time fell by less, because the split band 15 count ran five ngspice processes on the two cores in place of four, and every point cost more. The tuning run, the same deck in both, took 15 % more CPU after the change. At the cost a point of the run before, the runs after would have taken about 2240 s for divider_limits and 1075 s for divider.

## 2. Change

The following changes were made to benches/divider.py.

- A case is held under reset for 8 ring cycles in place of 11. The code still changes 3 cycles after rst rises, so rst stays high for a whole prescaler period (5 cycles) after the change. In that period the counters' ties set mc to the new code, and the counters load it on the first edge after the release ("Divider: TSPC prescaler and pulse-swallow counters", section 1.3).
- A case ends 1.04 (3 + 3N) cycles after its release, at the frequency that the scan or the target gives. The retiming flip-flop takes the release on the next prescaler edge, and the first fb edge follows P - 1 prescaler periods later, of which at most S are of 5 cycles. The first edge therefore comes at most N + 2 cycles after the release, fb's own delay included, and the third at most 3N + 2. The window holds that bound with at least 5 % of the frequency to spare.
- The sweep holds its start rate for N + 3 cycles after the release in place of N + 10, with the same 8 cycles of reset, and its first reset comes 10 ns after time zero in place of 40 ns. The sine drive has no ring to start, and en rises at 1 ns. The sweep's steps and top are unchanged.
- The scan steps at 20 ps in place of 10 ps. It only places the count windows, sets the count runs' steps and picks the target band.
- Band 15 is counted in two transients at once (5 and 6 pairs), each with its own 40 ns start, at the step of the whole set. Its 11 pairs had taken half of divider_limits, so the bench's wall time was that run's.

The pairs, the bands, the periods counted, the steps of the count runs, the tuning run and the target's tolerance are unchanged.

## 3. Accuracy

In the development runs after the change at tt (section 1) the first fb edge came at most N - 1 cycles after the release (P, S = 4, 1 and 5, 1 in band 0), and every case ended at least 6 cycles after its third fb edge, 10 % of its window. No case was short of its two periods, and none showed a runt.

The count windows are now shorter, so each case's frequency is a mean over fewer cycles. This moved the band frequencies by at most 0.4 MHz (0.013 %), against the 1 % that the target cases allow.

The count limits are lower bounds in both runs, since both pairs counted every period up to the top of the sweep. Such a bound is the highest mean rate of a whole fb period in the sweep, and a period can span two of its 1 % steps. With the shorter hold the periods fall differently on the steps. Before the change the fastest whole period lay in the 17th step (1.184 times the start), and after it the fastest reaches into the 18th, the top (1.190 times the start). count_margin_pct therefore rose from at least 18.43 to at least 19.01 %, less than one step.

At 20 ps the scan read band 15 at the hold voltage 0.02 % lower than at 10 ps (475.79 against 475.88 MHz at tt), band 0 there 0.33 % lower (1782.63 against 1788.59 MHz) and band 0 at the window's fast end 0.95 % lower (3040.58 against 3069.62 MHz). The count run at the fast end measured 2995.4 MHz, so the scan at 10 ps had already lain 2.5 % above it. The count runs take their steps from the scan, so the step at the window's fast end grew by 1.0 % (13.03 to 13.16 ps) and that in band 0 at the hold voltage by 0.3 %. The target band is the band nearest 1 GHz from the two extreme bands. The extreme bands of the sign-off run of commit 5c1c7b5, each moved by 1 % either way, give band 4 at tt and band 1 at ss whatever the move, and band 10 at ff unless band 15 reads 1 % low, 50 times the scan's change at tt.

## 4. Results

The next table gives the figures of the development runs of section 1 at tt, with the extracted detector, pump and ring.

| Figure | Before (commit e4536e7) | After (commit 1b05ac9) |
|---|---|---|
| divider_limits cpu_s | 2563 | 2485 |
| divider_limits count_errors, of 25 | 0 | 0 |
| window_min_mhz, window_max_mhz | 2995.4, 2995.7 | 2995.0, 2995.4 |
| slowest_min_mhz, slowest_max_mhz | 475.4, 475.4 | 475.4, 475.4 |
| fastest_min_mhz, fastest_max_mhz | 1777.8, 1778.2 | 1777.6, 1778.2 |
| ring_middle_v, ring_amplitude_v | 1.212, 0.344 | 1.212, 0.344 |
| count_limit_p4_s0_mhz, count_limit_p5_s4_mhz | at least 3547.9, at least 3558.2 | at least 3565.0, at least 3572.5 |
| count_margin_pct | at least 18.43 | at least 19.01 |
| clk_div_rise_ps_ring, clk_div_rise_ps_sine | 38.2, 37.8 | 38.2, 37.8 |
| divider cpu_s | 1223 | 1078 |
| divider count_errors, of 11 | 0 | 0 |
| target_band, target_error_pct | 4, 0.788 | 4, 0.787 |
| target_min_mhz, target_max_mhz | 794.0, 1194.0 | 794.0, 1193.9 |
| prescaler_power_mw, counters_power_mw, fb_rise_ps | 0.246, 0.079, 63.6 | 0.246, 0.079, 63.6 |

The figures before are the same as those of the sign-off run of commit 5c1c7b5 at tt.

divider_limits was also run at ss after the change on the same two cores, for its first 9 minutes beside the end of divider's run at tt (`taskset -c 2,3 signoff sim signoff/whexa.toml divider_limits --corner ss -j 1`, commit 1b05ac9, extracted detector, pump and ring). The next table compares it with the sign-off run of commit 5c1c7b5 at ss, whose CPU time was measured under heavier load and is an upper bound.

| Figure | Sign-off run, commit 5c1c7b5 | Development run, commit 1b05ac9 |
|---|---|---|
| cpu_s | 2888 | 2489 |
| points of the transients | 152074 | 132653 |
| band 15 count, points | 86073 | 31484 and 44854 at once (597.1 and 800.0 s) |
| count_errors, of 25 | 0 | 0 |
| window_min_mhz, window_max_mhz | 2093.6, 2094.7 | 2093.3, 2094.6 |
| slowest_min_mhz, fastest_min_mhz, fastest_max_mhz | 312.6, 1270.1, 1271.2 | 312.6, 1269.8, 1271.2 |
| count_limit_p4_s0_mhz, count_limit_p5_s4_mhz | at least 2483.5, at least 2489.8 | at least 2490.9, at least 2496.8 |
| count_margin_pct | at least 18.56 | at least 18.92 |
| clk_div_rise_ps_ring, clk_div_rise_ps_sine | 47.5, 46.9 | 47.5, 46.9 |

At ss too the first fb edge came at most N - 1 cycles after the release, and every case ended at least 6 cycles after its third fb edge.

## 5. Targets in three runs

The fault divider_swallow_load reruns divider at every corner on two of sign-off's jobs, so two corners run at once and the third after them, and the bench's wall time counts twice in the fault phase. The target set is therefore counted in three transients at once (3, 4 and 4 pairs, commit 29c83da), each with its own 40 ns start at the step of the whole set. In the sign-off run of commit 5c1c7b5 the target errors of the 11 cases, read again from its target runs, lay from -0.75 to -0.50 % at tt, -0.85 to -0.61 % at ss and -0.51 to -0.43 % at ff, and the first case, the only one after a fresh start, was not the worst at any corner, so a part's fresh start was not expected to leave the 1 % tolerance.

A development run of `signoff sim signoff/whexa.toml divider --corner ss` on commit 29c83da, alone on the machine with its runs in the machine-wide slots, took 9.3 minutes and 956 s of CPU. It gave count_errors 0 of 11, target_error_pct 0.906 (0.853 in the sign-off run of commit 5c1c7b5), target_min_mhz 792.9, target_max_mhz 1192.7, prescaler_power_mw 0.228, counters_power_mw 0.074 and fb_rise_ps 74.9, with the extracted detector, pump and ring. The target error met its tolerance at the first pass.

## 6. Not run

Neither bench was run at ff after the change, and divider was run at ss only with its targets in three runs (section 5). Neither bench was run before the change at ss or ff other than in the sign-off run of commit 5c1c7b5. The fault divider_swallow_load and the whole sign-off run were not run.

The step of the count runs was not changed. A step of 50 points a cycle in band 15 would halve its run at ss, where its 36 ps bound gives 89, but the time-step study ("Divider limits: miscounts in band 15 at ss from the count run's time step", section 2) ran that step on five pairs only.
