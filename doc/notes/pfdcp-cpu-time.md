# Pfdcp bench: CPU time

## 1. Cost

The pfdcp bench runs thirteen times in `signoff run signoff/whexa.toml` (tt, ss, ff and the ten mismatch samples of static_phase_mismatch at tt) and three more times in its gain mode in signoff/pfdcp.toml. Each run makes two pump sweeps on the bias cell, one run of the counters alone for the first fb edge (fb_edges), the buffer threshold, three charge runs at once (gain_low, gain_mid and gain_high, at reltol=1e-4 and chgtol=3e-15, of 14, 24 and 14 reference cycles) and the sign curve at reltol=1e-3.

The bench now prints the CPU time of its ngspice runs as cpu_s. The CPU time of each deck was read from its ngspice process on the machine, since the logs give no analysis time. The table gives it for the baseline, development runs of `taskset -c 0,1 signoff sim signoff/whexa.toml pfdcp --corner tt --samples 2 -j 1` at commit 79eee27 on the extracted detector and pump, in which the tt corner and samples 1 and 2 were run one after another. signoff refuses `--samples 1`, so two samples were run.

| Deck | tt (s) | Sample 1 (s) | Sample 2 (s) | Time points at tt |
|---|---|---|---|---|
| pump_source, pump_sink | 50.0, 42.9 | 31.2, 27.1 | 36.4, 35.8 | |
| fb_edges | 35.2 | 22.4 | 23.7 | 1415 |
| threshold | 0.3 | 0.5 | 0.3 | |
| gain_low | 136.9 | 105.9 | 140.6 | 7642 |
| gain_mid | 209.7 | 199.9 | 242.5 | 12956 |
| gain_high | 139.4 | 119.1 | 138.1 | 7629 |
| sign | 121.1 | 117.5 | 175.0 | 8152 |
| all (cpu_s) | 737 | 625 | 794 | |

The load average of the machine was 8 to 11 during the tt run and 7 to 14 during sample 2, and rose from about 1 to 10 during sample 1. The same decks took up to 40 % more CPU time under the heavier load (section 4), so CPU times of different runs are compared here only through the decks they make and their time points. The pump sweeps are left as they are, since they are being replaced by a transient ramp, and are counted apart.

## 2. Sample runs

The row static_phase_mismatch reads only static_error_ps in a sample run, and every other figure of the bench is judged at the corners alone. The bench tells the two kinds of run from the model header. A sample's header begins with the line "* tt sample K" and sets MC_MM_SWITCH=1, and a corner's begins with "* CORNER" and sets MC_MM_SWITCH=0. A header that cannot be read, whose first line is neither, whose MC_MM_SWITCH is missing, repeated or not 0 or 1, or whose two parts disagree fails the run. SIGNOFF_SEED is not used, because it is set in both kinds of run (empty in a corner run of `signoff sim` and 1 in sample 1). The gain mode reads the header in the same way and ignores the sample.

In a sample run the bench skips the buffer threshold and the sign curve, and so the one-shot margin, and finds neither the gains nor the overlap. It says so on a '#' line of its output. The charge runs stop before the ±1000 ps cases, which are the last two of every level's gain cases. Every case that is kept is therefore simulated exactly as before, so the static error is the same to the last digit wherever the charge changes sign within ±300 ps. Beyond that the row fails in either case, since its limit is 150 ps, and the shorter run fails with "net charge never changes sign". The slow and fast ref edge cases at mid (0, ±50 and ±150 ps) are kept whole. A corner run makes the same decks as before, byte for byte.

The static error of every run folder of the sign-off run of commit 5c1c7b5 was computed from its wave files with the bench's own functions, first from the full case list and then from shorter lists. The table gives the worst static error and, in parentheses, the largest change of any of its five figures (low, mid, high, ref_slow and ref_fast). The full list gave every printed figure to the last digit.

| Run | Full list (ps) | Without ±1000 | Without ±300, ±1000 | Without ±20 | Without ±100, ±300, ±1000 |
|---|---|---|---|---|---|
| tt | 33.70 | 33.70 (0.00) | 33.70 (0.00) | 33.70 (0.67) | 33.70 (0.00) |
| ss | 36.37 | 36.37 (0.00) | 36.37 (0.00) | 36.37 (0.26) | 36.37 (0.00) |
| ff | 32.96 | 32.96 (0.00) | 32.96 (0.00) | 32.97 (0.07) | 32.96 (0.00) |
| sample 1 | 55.02 | 55.02 (0.00) | 55.02 (0.00) | 55.02 (0.18) | 55.02 (0.00) |
| sample 2 | 26.10 | 26.10 (0.00) | 26.10 (0.00) | 26.10 (0.00) | 26.10 (0.00) |
| sample 3 | 43.15 | 43.15 (0.00) | 43.15 (0.00) | 43.15 (0.65) | 43.15 (0.00) |
| sample 4 | 26.21 | 26.21 (0.00) | 26.21 (0.00) | 25.94 (0.27) | 26.21 (0.00) |
| sample 5 | 81.70 | 81.70 (0.00) | 81.70 (0.00) | 81.70 (0.45) | no sign change |
| sample 6 | 28.40 | 28.40 (0.00) | 28.40 (0.00) | 28.40 (0.00) | 28.40 (0.00) |
| sample 7 | 25.42 | 25.42 (0.00) | 25.42 (0.00) | 25.42 (0.00) | 25.42 (0.00) |
| sample 8 | 42.78 | 42.78 (0.00) | 42.78 (0.00) | 42.78 (0.15) | 42.78 (0.00) |
| sample 9 | 25.16 | 25.16 (0.00) | 25.16 (0.00) | 25.16 (0.00) | 25.16 (0.00) |
| sample 10 | 55.14 | 55.14 (0.00) | 55.14 (0.00) | 55.14 (0.01) | no sign change |

Only the first shorter list is kept. Dropping ±300 ps as well agrees on these runs, but it would leave a sample between 100 and 150 ps, which meets the row, without a sign change. Dropping a case from the middle of the list moves every later case one cycle earlier, after another error, so the wave files cannot show what such a run gives, and the ±20 ps column is only the interpolation's share of it. The kept list drops 2 of 14 cycles at low and high and 2 of 24 at mid, which takes 15 % of the time points of gain_low and gain_high and 9 % of gain_mid (6455, 11737 and 6451 against 7600, 12880 and 7598 in sample 1).

## 3. KLU

The charge decks were run once on KLU (`.options klu`) at commit bd52f32, in a development run of the same command whose sample runs were stopped after the tt run. It gave about the same time points (7624, 12972 and 7624), but moved the measured phase errors by up to 0.42 ps and the charges by up to 0.026 fC, since the time steps near the edges differ. The table compares the figures that decide it with the sign-off run of commit 5c1c7b5.

| Figure | 5c1c7b5 | KLU | Difference |
|---|---|---|---|
| gain_error_pct | 16.06 | 16.06 | 0 |
| gain_error_pct_low, _high | 8.76, 15.42 | 8.08, 15.73 | -0.68, +0.31 |
| static_error_ps | 33.70 | 33.71 | +0.01 |
| static_error_ps_low | 3.32 | 3.71 | +0.39 |
| one_shot_margin_mv | -969.2 | -969.4 | -0.2 |
| overlap_ps | 319.5 | 314.0 | -5.5 |

overlap_ps moved by 55 times its printed precision and one_shot_margin_mv by twice its, and the gain at -10 ps at the low level fell from 1.106 to 1.033, so KLU is not used. Its charge runs took 146.8, 236.9 and 144.7 s of CPU under a load of 9 to 16, against 182.9, 304.6 and 181.8 s for the same decks on the default solver under 12 to 16 (section 4), so it may well save 15 to 20 %, but not on these figures.

## 4. Result

The table compares the baseline with a development run of the same command at commit d513208. The load average was 12 to 17 during the second run.

| Figure | tt, 79eee27 | tt, d513208 | Sample 1, 79eee27 | Sample 1, d513208 | Sample 2, 79eee27 | Sample 2, d513208 |
|---|---|---|---|---|---|---|
| cpu_s (s) | 737 | 914 | 625 | 593 | 794 | 637 |
| Pump sweeps and fb_edges (s) | 128.1 | 112.6 | 80.7 | 115.9 | 95.9 | 94.1 |
| Charge runs (s) | 486.0 | 669.3 | 424.9 | 475.4 | 521.2 | 541.0 |
| Sign curve and threshold (s) | 121.4 | 130.7 | 118.0 | not run | 175.3 | not run |
| gain_error_pct | 16.06 | 16.06 | 15.52 | not found | 18.96 | not found |
| static_error_ps | 33.70 | 33.70 | 55.02 | 55.02 | 26.10 | 26.10 |
| one_shot_margin_mv | -969.2 | -969.2 | -981.8 | not found | -951.1 | not found |
| overlap_ps | 319.5 | 319.5 | 330.0 | not found | 300.5 | not found |
| wrong_sign_cases | 0 | 0 | 0 | not found | 0 | not found |

Every figure that both runs print is the same to the last digit, in the corner run and in both samples, and the baseline's are those of the sign-off run of commit 5c1c7b5. The corner run is unchanged, and its CPU time rose from 737 to 914 s with the load alone. A sample run now makes the pump sweeps, fb_edges and the three shorter charge runs. Under the baseline's own load, sample 1 would take about 454 s in place of 625 s and sample 2 about 553 s in place of 794 s (the baseline's decks less the threshold and the sign curve, with its charge runs scaled by their time points), so 27 to 30 % less, and 30 % less without the pump sweeps (396 s in place of 565 s for sample 1). Over the ten samples of the sign-off run this saves some 1700 to 2400 s of CPU. Measured under the heavier load of the second run, samples 1 and 2 took 593 and 637 s.

The gain mode of signoff/pfdcp.toml was run once at tt at commit d513208 (development run of `taskset -c 0,1 signoff sim signoff/pfdcp.toml pfdcp --corner tt -j 1`, load 12 to 16). It makes the same decks as before and gave gain_error_pct 16.18, as in the sign-off run of commit 5c1c7b5, in 546 s of CPU.

## 5. Not run

Only tt and samples 1 and 2 were run, in development runs of `signoff sim`, and neither ss nor ff, nor the whole sign-off run. No baseline and branch runs were made under the same load, so the saving of a sample run is estimated from the decks it no longer makes and the time points of its charge runs.
