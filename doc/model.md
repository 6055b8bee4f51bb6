# Phase-domain model

## 1. Design

The model describes the loop at one lock point from figures that block simulations give at the corner being judged. It is a Python package (model/) on NumPy and SciPy with two parts: a linear loop in the frequency domain and a cycle-by-cycle phase step in the time domain. benches/model.py measures the parameters and runs both, as the sign-off benches `model` and `loop`.

### 1.1 Linear loop

The pump drives the filter impedance Z(s), which is R in series with C1, shunted by C2. The ring integrates vctrl with the gain Kvco (Hz/V at the ring), and the detector samples the phase error once a reference period, which is taken as a delay of half a period. The open loop is therefore

    A(s) = g Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s T / 2)

where g is the detector gain and T = 1/fref. The closed loop is A/(1 + A) and the error transfer 1/(1 + A). The -3 dB bandwidth is the lowest frequency at which |A/(1 + A)| falls through -3 dB, and the peaking is the largest gain of A/(1 + A) above 0 dB. Both are taken on a logarithmic grid from 1 kHz to fref/2.

### 1.2 Phase step

The phase step is computed one reference cycle at a time, with each pump pulse treated exactly. Reference edges fall at k T. Before the step the loop is locked with vctrl = vc1, and the step places fb edge 0 a time of 0.5 ns after reference edge 0. In every cycle the earlier edge starts a pulse of width g (e - e0), where e is the ref-to-fb error t_fb - t_ref and e0 is the static error. A positive width sinks the pump's down current and a negative width sources its up current. While a constant current I flows, the filter follows its exact solution. The total charge C1 vc1 + C2 vctrl grows as I t, and the difference vctrl - vc1 relaxes toward I R C1/(C1 + C2) with the time constant R C1 C2/(C1 + C2). The divided phase advances at the rate (f_lock - Kvco (vctrl - v_lock))/N, so the ring speeds up as vctrl falls. The fb edge is the time at which the divided phase completes its cycle. When the reference leads, that time depends on the pulse it ends, and it is found by root search (scipy.optimize.brentq) on the exact phase.

The result is the error of each compared cycle, index 0 at the step, as the transistor loop bench reports it.

## 2. Parameters

Every parameter comes from a short simulation in the same run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. No result is shared between benches or kept between runs. The table lists each parameter and the deck that measures it.

| Parameter | Deck | Method |
|---|---|---|
| Hold voltage | bias and cp, hold high | operating point (kit.hold_voltage) |
| Band frequency at the hold voltage | bias, vco and cml2cmos, loaded by the prescaler and four clkbuf_4 with 100 fF | transient per band, ring started by a rising en after bias_en, clk_div cycles from 25 to 45 ns |
| Bands for each N | from the band scan | the logic's search rule (section 2.1) on the counts that each band gives at the hold voltage: the band kept, and the other band of the last comparison |
| Lock point and Kvco of each case | same ring deck | runs at vctrl +-7.5 mV, 40 clk_div cycles after 35 ns. The mean of the two is within 0.3 % of N fref, and their difference over 15 mV is Kvco |
| Icp up and down, control window | bias, cp and lpf, en high | vctrl ramped from 0.2 V to 0.2 V below vdd and back at 1 V/us with the pump steered to vctrl, the mean of the two ramps read at each lock point (benches/ramp.py). The window is the span around the hold voltage over which both currents stay within 5 % of their values there |
| Detector gain and static error | bias, pfd, cp and lpf wired as in the top, vctrl held at the N = 20 lock point | net charge per cycle at 0, +-100 and +-300 ps, each held two cycles, 100 ps edges through 50 Ohm. A straight-line fit gives the gain and the error of zero charge |
| R, C1, C2 | lpf | R from the DC current, C1 and C2 from the 1 kHz admittance with the other node grounded |
| Noise sources | benches/noise.py at the lock points of N = 16, 20 and 24 in the kept band | measure_sources, then model.noise.jitter_s. The ring's period is taken from the lock point in place of the pilot run, and the pump's overlap at zero error is measured at N = 20 and used at all three. The three N run at once, each with its own file names, beside the overlap run at N = 20 |
| Cold start | model.coldstart with the measured band ends, Kvco/N of bands 0 and 15, window, Icp, R, C1, C2 | longest over N = 16 to 24 |

The control window given to the cold start is the same span. The cold start's detector is an ideal three-state detector scaled by the measured gain. The pfdcp bench's wide-range curve (errors over a whole reference period and a 10 % frequency offset each way) is used only to confirm its sign through the row detector_sign, and is not yet read into the cold start.

### 2.1 Cases

The logic searches the band at the hold voltage by counting fb_clk edges over 32 reference cycles (Whexa datasheet, section 3.3). A window holds one of the two whole numbers around 32 f/(N fref), depending on where the edges fall, so the bench gives each band the nearer one, which is the likelier. It then steps the logic's rule through these counts. One bit is decided a step from band 8, and the trial bit is kept while the count is above 32. The search then compares the slowest band that counts above 32 with its slower neighbour, keeps the count nearer 32, and keeps the faster band on a tie. If no band counts above 32, bands 0 and 1 are compared. If every band does, band 15 is kept alone.

A window can hold one edge more or fewer than the bench's count, so the chip can keep either band of the last comparison. The bench therefore judges the loop at every N in both of them, 18 cases at most. Each case has its own lock point, Kvco and pump current. The first run of a case steps from the band's frequency at the hold voltage with Kvco/f interpolated between the end bands' values there.

A case whose lock point lies outside the control window, needs vctrl within 0.2 V of a rail, or does not converge in four rounds is printed as a note. bandwidth_min_mhz, bandwidth_max_mhz and peaking_db are then not printed, so their rows fail. The jitter row takes the worst of N = 16, 20 and 24, each in its kept band, and fails in the same way if one of them has no lock point.

## 3. Loop filter

The filter was chosen with the model alone (python3 -m model.study) at N = 20, Kvco/N = 100 MHz/V and Icp R = 0.10 V, which the pump's V/R reference sets. The loop gain Icp R Kvco/N was moved from 0.78 to 1.26 of nominal and R C from 0.74 to 1.33, on a 5 by 5 grid. The late error is the largest phase error from cycle 40 to cycle 72 after the 0.5 ns step, with no static error. The table gives the worst value of each figure over the grid.

| R (kOhm) | C1 (pF) | C2 (pF) | Bandwidth (MHz) | Peaking (dB) | Phase margin (deg) | Late error (ps) |
|---|---|---|---|---|---|---|
| 4.0 | 350 | 6.2 | 1.75 to 3.24 | 0.82 | 60.1 | 39.1 |
| 4.5 | 700 | 6.25 | 1.71 to 3.24 | 0.40 | 59.1 | 22.4 |
| 4.5 | 800 | 6.25 | 1.70 to 3.24 | 0.35 | 59.3 | 20.0 |
| 4.5 | 1000 | 6.25 | 1.69 to 3.24 | 0.28 | 59.4 | 16.6 |
| 5.0 | 700 | 6.25 | 1.73 to 3.24 | 0.48 | 57.4 | 20.6 |

R = 4.5 kOhm, C1 = 700 pF and C2 = 6.25 pF is chosen. Against the first cut it removes 17 ps of the tail, which leaves 28 ps of the lock row's 50 ps for static error at the worst gain. The bandwidth is set by Icp R Kvco/N and hardly depends on the filter. A larger C1 shortens the tail further, but it slows the hold path's settling of vc1, which is already the slowest part of the 2 us hold at ss.

## 4. Results

The table gives the model bench's figures over N = 16 to 24, each N in both bands of the search's last comparison, from development runs of `signoff sim signoff/whexa.toml model --corner X` on branch issue13-model, with the detector and pump extracted and the other blocks on their schematics. The datasheet, section 7, gives the figure of every case.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least bandwidth (MHz) | at least 1.5 | 2.761 | 2.374 | 2.864 |
| Greatest bandwidth (MHz) | at most 4.0 | 3.176 | 3.039 | 3.729 |
| Greatest peaking (dB) | at most 2.0 | 0.235 | 0.253 | 0.288 |
| Integrated jitter, worst of N = 16, 20 and 24 (ps rms) | at most 15 at ss | 10.81 | 13.09 | 10.36 |
| Cold start, longest over N (us) | under 20 (stretch) | 11.50 | 14.06 | 12.62 |
| Cases judged, cases without a lock point in the window | | 18, 0 | 18, 0 | 15, 0 |
| R, C1, C2 (kOhm, pF, pF) | | 4.50, 700.0, 6.27 | 5.31, 785.4, 7.04 | 3.77, 619.1, 5.55 |
| Hold voltage (V) | | 0.814 | 0.800 | 0.848 |
| Control window (V) | | 0.300 to 1.475 | 0.345 to 1.380 | 0.265 to 1.570 |
| Kvco/N over every case (MHz/V) | | 100.0 to 112.4 | 91.8 to 115.1 | 100.6 to 123.5 |
| Icp, mean of up and down at the N = 20 lock point (uA) | | 21.93 | 17.65 | 27.48 |
| Detector gain | | 1.116 | 1.111 | 1.118 |
| Static error (ps) | | 8.8 | 5.3 | 14.3 |
| CPU time of the bench (s) | | 1390 | 1336 | 1157 |

At ff every band counts above 32 for N = 16 to 18 at the hold voltage (band 15 gives 952.9 MHz), so these N keep band 15 with no neighbour. N = 16 locks there 16 % below the band's hold frequency with Kvco/N = 123.5 MHz/V, which gives the greatest bandwidth.

The jitter is an estimate from simulated sensitivities and device noise, since ngspice's devices are silent in a transient. At ss the worst is N = 16 in band 4 at 13.09 ps, where the ring's own devices give 10.9 ps, the replica-bias amplifier's noise on the ring's tail bias (vbn) 6.0 ps, the filter resistor 3.5 ps and the pump 1.8 ps, with 0.2 to 0.3 ps each from the assumed detector, divider and reference floors. N = 20 gives 12.57 ps and N = 24 12.45 ps. The replica bias was enlarged for this row (doc/notes/vco-noise-attempts.md), when its noise gave 19.6 of 22.6 ps. The ring's own flicker, chiefly of its input pairs, now leads. The noise runs take 145 to 235 s of CPU time for each N, most of it in the ring's three transients for the ISF.

## 5. Agreement with transistors

The loop bench (`python3 benches/model.py --loop`) takes the N = 20 lock point from benches/loop.py, measures Icp, the detector's gain and static error and the filter there, and runs the model's step while the settling run and the run on transistors alone go (doc/datasheet.md section 5). model_error_pct is the largest difference of the model's error and the settling run's over cycles 0 to 40, as a share of the 0.5 ns step, and transistor_model_error_pct the same against the run on transistors alone over cycles 0 to 9. The model's and the settling run's errors are written to step_errors.csv in the run folder.

The table compares the two at tt, from the loop bench in `signoff sim signoff/whexa.toml loop model --corner tt,ss,ff` on the schematic (band 6, vctrl 0.8185 V, Kvco/N 105.5 MHz/V, Icp 21.96 uA, detector gain 1.053, static error -2.6 ps).

| Cycle | Model (ps) | Transistors (ps) |
|---|---|---|
| 0 | 499.1 | 499.8 |
| 4 | 232.8 | 243.6 |
| 8 | 65.5 | 68.7 |
| 12 | 16.9 | 15.8 |
| 20 | 7.2 | 13.5 |
| 40 | 6.5 | 12.6 |
| 72 | 4.8 | 11.6 |

model_error_pct is 2.39 % at tt, 1.53 % at ss and 2.83 % at ff, against the specification's 20 %. From cycle 40 on the transistors stay about 6 ps above the model at tt, which is a share of the static error that the detector's fit at equal edges does not see. The transistor step took 794, 745 and 862 s of CPU time at tt, ss and ff.

## 6. Limits of the model

Kvco is taken as constant over the few millivolts that vctrl moves after a 0.5 ns step, and the pump currents as constant during a pulse. The time both pump switches conduct at zero error enters only through the fitted gain and static error. The static error is measured with equal 100 ps edges on both inputs, so an edge-rate difference in the loop is not in it. Noise is measured at N = 16, 20 and 24 in the band kept, so the jitter of the other N and of the neighbouring bands is not computed. The pump's overlap at zero error is measured at N = 20 and used for the other two.
