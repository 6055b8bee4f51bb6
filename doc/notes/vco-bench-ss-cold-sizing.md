# Bands bench: no run sized where the ring stops at ss_cold

## 1. Failure

At the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high) the bands bench stopped in band 0's slow run, before any figure was printed. In `make crossings` on the extracted pump it ended with a Python error (max() of an empty sequence) while planning that run. The earlier record of this crossing (the sign-off pending list and the datasheet, schematic run of commit ff4a775) gives only the figures of a bench change tried in a development run (lowest 166.7 MHz, highest 2204.1 MHz, overlap 1219 %). That change is not in the repository, so the fix below was worked out again from the cause.

## 2. Cause

The hold voltage at ss_cold is 0.543 V, low in the pump's control window of 0.280 to 1.400 V (0.536 V on the schematic pump). The first band's slow run is guessed by extrapolating the hold-voltage run with its Kvco, and from so low a hold voltage both slow plateaus (1.120 and 1.400 V) extrapolate to a stopped ring. A run with no plateau expected to run gave the bench nothing to set its time step from.

With a time step taken from the floor instead, the run stopped again, on the start check: the ring really is stopped at 1.120 V. Development runs of band 0 alone (bias, ring, converter and prescaler on their schematics) gave the figures below.

| Run | vctrl (V) | Frequency (MHz) | Differential amplitude (mV) |
|---|---|---|---|
| Enabled at 1.120 V | 1.120 | none | decays from 1.5 to 0.02 within 14 ns of en |
| Enabled at 0.543 V, then stepped up | 0.543 | 1509 | 681 |
| | 0.800 | 800 | 462 |
| | 0.950 | 512 | 250 |
| | 1.120 | none | decays to 0.1 within 40 ns of the step |

So at ss_cold the ring stops somewhere between 0.95 and 1.12 V, below the three quarters of the window at which the slow run starts, whether it is enabled there or tuned there. The bench required the first plateau of every run to start, including one where it allows a stopped ring.

With both fixed, the bench stopped in band 15's hold-voltage run, whose two mid-window plateaus (0.833 and 0.847 V) held only two cycles in each of three attempts. The ring runs there below the 200 MHz floor, and every plateau's length was capped at four cycles of the floor, so a ring that must run but is slower than the floor could never be measured.

## 3. Fix

The bands bench (benches/bands.py) now handles each of these cases, and the tests in tests/test_bands.py cover them with a stand-in for the simulation.

| Case | Bench |
|---|---|
| No plateau of a run is expected to run | the run's time step is sized for a ring at the floor, and a ring that does run is repeated from what it showed |
| The ring stays stopped from en on a first plateau where it may stop | the plateau reads as stopped and the run has no start time; a comment line names each such run, and the start figures cover the runs that started |
| The ring is below 100 mV on a first plateau but still growing | it is late, not stopped, and the run is repeated with a doubled wait (from en to the end of the plateau, the amplitude over the last third is above 0.1 mV and twice that over the middle third) |
| A ring below the floor on a plateau where it must run | the plateau is lengthened past four cycles of the floor |

A plateau where the ring may stop and that runs below the floor still reads as slow, as before. Every change acts only where the bench used to stop, so at the corners it gives the same figures. Sign-off runs of the bands bench with the change (`signoff sim signoff/whexa.toml bands --corner tt`, ss and ff, extracted pump) gave every figure except cpu_s unchanged from the `.ci/run` of commit 31e5adc.

A development run of the changed bench at ss_cold (WHEXA_CORNER=ss_cold python3 benches/bands.py, extracted pump for the hold voltage and window) completed. It ran before the late-start test was moved from the first plateau's measured window to the whole plateau from en, and the final test, applied to the saved waveforms of its sixteen slow runs, finds no ring growing in any, so the final bench takes the same path there. Every band's ring was stopped at both slow plateaus (32 stopped points), so the range is taken over the other three points of each band. The lowest frequency, 166.7 MHz, is band 15 at 0.847 V, and the ring's true lowest in the window lies between there and the voltage at which it stops.

| Figure | ss_cold |
|---|---|
| Hold voltage, control window (V) | 0.543, 0.280 to 1.400 |
| Lowest, highest frequency in the window (MHz) | 166.7, 2120.6 |
| Least overlap of adjacent bands (% of step) | 1140 |
| Largest step between bands (%) | 14.81 |
| Longest start from en (ns) | 20.6 |
| Kvco/N at the hold point, N = 16 to 24 (MHz/V) | 98.2 to 108.0 |
| Converter misses | 0 |
| CPU time (s) | 421 |
