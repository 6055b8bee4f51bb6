# Loop bench: CPU time

## 1. Cost

The loop bench finds the lock point at N = 20 and then makes the settling run and the short transistor run at once, with the model's pump sweep and detector run beside them. At tt it took 3236 s of ngspice CPU time and 40 minutes of wall time on two cores of its own (development run of `signoff sim signoff/whexa.toml loop --corner tt -j 1` at commit 48c349f, extracted detector, pump and ring). Its figures were those of the sign-off run of `.ci/run` on the same design, to the last digit.

The CPU time of each deck was read from its ngspice process, since ngspice's "Total analysis time" is wall-clock time in this build (a settling deck printed 139.7 s after 60.0 s of CPU). The analysis times in the logs of the sign-off run are therefore wall times under a load of 15 to 22. The table gives each deck's CPU time in the run above and in the same run on the branch (section 3).

| Deck | What it does | 48c349f (s) | 798cc45 (s) |
|---|---|---|---|
| bands | ring fixture at the hold voltage, 16 bands in 4 decks, then the 4 bands that the search counts | 421.5 | 70.6 |
| tune0, tune1 | whole synthesiser, pump off, to the 8th fb edge | 360.5, 301.9 | 222.0, 230.9 |
| kvco | ring fixture, 15 mV step of vctrl | 39.1 | 32.2 |
| short_edges | whole synthesiser, pump off, reference placed | 320.6 | not run |
| edges | settling deck, pump off, run twice and then once | 151.7 | 16.3 |
| step | settling run, 73 compared cycles | 715.4 | 171.3 |
| short_step | transistor run, 10 compared cycles | 605.6 | 439.4 |
| pump | pump current, 2 sweeps with gmin stepping at every point, of 281 and then 14 points | 206.9 | 7.0 |
| detector | detector and pump over 10 cycles | 112.8 | 65.0 |
| all | | 3236.2 | 1254.9 |

The whole synthesiser was simulated for about 750 ns in four runs, three of them with the pump off, and the settling deck took 78000 time points because its 20 ps step held in the quiet parts of every cycle too.

## 2. Changes

The bench now makes the runs listed below.

| Change | Runs at tt | Why the measurement is the same |
|---|---|---|
| The band search runs only the bands that the logic counts (kit.search_band with a function of the band) | 4 of 16 bands | The search reads the same frequency of each band it counts, so it keeps the same band |
| The whole synthesiser and the ring fixture run on KLU | every transistor deck | On 30 ns of the whole synthesiser KLU gave the same time points and fb edges within 1e-16 s, in a third of the time. Whole tune runs took about 0.6 of their former CPU time |
| Kvco is measured at the first preset, beside the first tune run, and each later preset is a Newton step on it | kvco beside tune0 | The step is the same 15 mV fixture run, 0.7 mV from the final preset at tt |
| Every tune run after the first has its reference where the step run will put it, and the transistor run takes its reference from the last one | tune0, tune1, no short_edges | See below |
| The settling run's pump-off run is placed from the stand-in's own edges | one edges run | The same check as for the tune runs |
| The settling decks run at a charge tolerance of 1e-16 C with a longest step of 200 ps | 19000 to 26000 time points | See below |
| The loop bench's pump sweep keeps to 14 points of the same 5 mV grid around the preset | 2 sweeps of 14 points | The currents at the preset are read from the same two grid points |
| The pump and detector runs start once the settling run ends, beside the transistor run | at most two runs at once | No figure depends on the order |

The reference's placement moves the fb edge through the idle pump by about 5 ps for each nanosecond (1.25 ns moved the sixth fb edge by 6.2 ps at tt in the sign-off run of `.ci/run` at commit 03bf73e). The next tune run's fb edge is predicted from the last by stretching its time after div_rst falls by the ratio of the two rates, and the transistor run takes the last tune run's placement where that run's own reference lay within 50 ps of it, so the step's first edge moves by at most 0.25 ps. At tt the prediction was 4.4 ps off, and the settling run's pump-off run lay 31.8 ps from its placement. Otherwise a further run is made.

The stand-in drives fb_clk from an ideal source, whose 50 ps edge the default charge tolerance does not see, so a longer step alone straddles it. At a 200 ps step and the default tolerance the settling deck's pump-off run moved its fb edges by up to 23 ps (development run of that deck from the same sign-off run). With a charge tolerance of 1e-16 C the step control resolves every edge. The settling deck of the run of commit 48c349f, rerun at these options with nothing else changed, gave errors within 1.78 ps of its own over all 73 cycles, 499.79 ps at the first edge (500.28) and 10.65 ps from cycle 40 on (10.74), in 202 s of CPU against 715 s.

## 3. Result

The table compares the run of commit 48c349f with a development run of the same command at commit 798cc45 (the branch cpu-loop), both alone on two cores. The machine's load from other jobs was 2 to 10 during the first and 13 to 17 during the second.

| Figure | 48c349f | 798cc45 |
|---|---|---|
| CPU time of the bench's ngspice runs (s) | 3236.2 | 1254.9 |
| cpu_s, printed by the bench (s) | not printed | 1257.2 |
| split_cpu_s (s) | 2108.9 | 700.5 |
| Wall time (s) | 2382 | 987 |
| Band, vctrl_v | 5, 0.83234 | 5, 0.83237 |
| preset_error_pct | 0.0076 | -0.0045 |
| kvco_over_n_mhz_per_v | 104.41 | 104.37 |
| step_ps (settling) | 500.283 | 499.705 |
| late_error_ps (settling) | 10.742 | 16.750 |
| held_cycles | 32 | 32 |
| model_error_pct | 4.01 | 4.21 |
| transistor_step_ps | 500.898 | 501.55 |
| count_errors, wrong_corrections | 0, 0 | 0, 0 |
| transistor_model_error_pct | 3.67 | 3.28 |
| power_mw | 7.021 | 7.020 |
| icp_up_ua, icp_dn_ua | 21.962, 21.961 | 21.962, 21.961 |
| detector_gain, static_error_ps | 1.1093, 9.90 | 1.1092, 9.92 |

The bench's CPU time fell to 39 % of its former value, and is still about 5 % above the 1200 s set for this bench at tt. Of it, 892 s went to the three runs of the whole synthesiser, which ran about 15 % slower per simulated nanosecond than in the first run of the branch under a lighter load. A first run of the branch at commit 20ad7c9, with a charge tolerance of 1e-17 C and the pump and detector runs started at once with the loop runs, took 1254.6 s (load about 10).

The preset moved by 0.03 mV, because the last tune run now has its reference where the step run puts it, as the runs that place the step always had. Its residual error went from 0.0076 % to -0.0045 %, both within the 0.03 % tolerance. The loop removes that residual through C1 with a time constant of some 150 reference cycles, so the late error depends on it. The model, given the same residual, moved by 8.6 and 7.0 ps at cycles 40 and 72, and the settling run by 6.7 and 5.9 ps. The settling run differed from the model's shift by at most 2.1 ps over every cycle, which is the 1.8 ps of the new step control and the placement. Over the preset's tolerance of 0.03 % the late error can move by some 20 ps in this way, so it is not known better than that from one run. A tighter preset (0.003 %) would take at most one more Newton step on the measured Kvco, since the second tune run at tt left 3 % of the first one's error (-0.150 % and then -0.0045 %).

## 4. Slow corner

At ss the bench was run once on the branch, at commit 798cc45 (development run of `signoff sim signoff/whexa.toml loop --corner ss -j 1`, alone on two cores, load 14 to 16). No baseline was run at ss. The table compares it with the sign-off run of `.ci/run` at commit 03bf73e, whose code and design are those of commit 48c349f, so its figures are the baseline's, while its CPU time was taken under a load of 15 to 22.

| Figure | `.ci/run`, 03bf73e | 798cc45 |
|---|---|---|
| CPU time, split_cpu_s (s) | 2566.3 | 802.0 |
| CPU time of the bench's ngspice runs (s) | | 1357.8 |
| Tune runs, pump-off runs of the transistor run | 2, 1 | 2, 0 |
| vctrl_v, preset_error_pct | 0.80690, -0.0250 | 0.80681, -0.0057 |
| kvco_over_n_mhz_per_v | 104.11 | 104.14 |
| step_ps, late_error_ps (settling) | 499.602, 28.143 | 499.713, 17.216 |
| model_error_pct | 4.56 | 4.53 |
| transistor_step_ps | 499.419 | 499.265 |
| count_errors, wrong_corrections | 0, 0 | 0, 0 |
| transistor_model_error_pct | 3.77 | 3.70 |
| power_mw | 5.230 | 5.231 |

The residual of the preset fell from -0.0250 % to -0.0057 %, and the late error with it. The model moved by -15.4 and -13.1 ps at cycles 40 and 72 and the settling run by -13.1 and -9.6 ps, within 3.8 ps of each other over every cycle. The tune runs' prediction of the placement was 4.5 ps off, and the settling run's pump-off run lay 35.5 ps from its placement.

At ff the bench was run once on the branch, at commit 049688d (development run, alone on two cores), and no earlier figures of this design exist there, since the loop bench at ff had not finished in the sign-off run of `.ci/run`. It took 1543.6 s of CPU (cpu_s) and 1342 s of wall time, with two tune runs and no pump-off run of its own for the transistor run. It gave a preset error of -0.0121 %, 499.912 ps at the first edge, 21.547 ps from cycle 40 on, model_error_pct 3.47, transistor_model_error_pct 2.58, no count error or wrong correction, and 10.049 mW, against the power row's 9 mW that holds at tt only.

## 5. Not run

The bench was not run within a whole sign-off run, and no baseline was run at ss or ff.
